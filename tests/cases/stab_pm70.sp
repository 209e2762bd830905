Test of the loop-gain method: two-pole loops, differential phase margin near 70 deg
* Analytic answers: tests/test_stab_method.py computes them from the .param line below.
.param gm1=1m r1=100k c1=0.35p gm2=2m r2=1k ra=1k c2=1p ca=0.2p rc=1k
.include stab_loops.cir
.end
