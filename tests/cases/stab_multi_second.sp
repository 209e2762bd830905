Test of the loop-gain method: two unity-gain crossings, the second with the lesser margin
* Analytic answers: tests/test_stab_method.py computes them from the .param line below.
.param gm1=1m r1=100k c1=0.5p rt=10k lt=795.775n ct=31.831f gm2=2m r2=1k ra=1k c2=1p ca=0.2p
.include stab_multi.cir
.end
