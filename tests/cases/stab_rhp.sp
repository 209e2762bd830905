Test of the loop-gain method: loops with two right-half-plane poles (the run must fail)
* r1 < 0 and r2, ra, rc < 0 put both poles of each loop in the right half plane, while the
* low-frequency loop gain gm1 r1 gm2 Ro stays positive: the phase of T rises towards +180 deg
* instead of falling, and its margin at the crossing would read above 180 deg.
.param gm1=1m r1=-100k c1=0.1p gm2=2m r2=-1k ra=-1k c2=1p ca=0.2p rc=-1k
.include stab_loops.cir
.end
