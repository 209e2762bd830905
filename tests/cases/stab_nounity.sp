Test of the loop-gain method: loops whose gain never reaches unity (the run must fail)
* Low-frequency loop gain gm1 r1 gm2 Ro = 0.1 (common mode) and less: |T| never crosses 1.
.param gm1=1m r1=100k c1=0.1p gm2=2u r2=1k ra=1k c2=1p ca=0.2p rc=1k
.include stab_loops.cir
.end
