Test of the loop-gain method: a three-pole loop with a negative phase margin
* Three equal poles near 1.6 MHz and a low-frequency loop gain of 100: the phase is near
* -232 deg at unity gain, a margin near -52 deg, which must be read as such (the phase unwrapped
* from its low-frequency value, not taken modulo 360 deg).
* Analytic answers: tests/test_stab_method.py computes them from the .param line below.
.param gm1=1m r1=10k c1=10p gm2=1m r2=10k c2=10p gm3=2m r3=1k ra=1k c3=199p ca=1p
.include stab_three.cir
.end
