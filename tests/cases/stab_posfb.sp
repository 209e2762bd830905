Test of the loop-gain method: positive-feedback loops (the run must fail)
* gm2 < 0 turns each loop's sign: T is negative at low frequency.
.param gm1=1m r1=100k c1=0.1p gm2=-2m r2=1k ra=1k c2=1p ca=0.2p rc=1k
.include stab_loops.cir
.end
