* stab_three.cir: a three-pole loop, for the test of the loop-gain method
* (tests/test_stab_method.py). Included by tests/cases/stab_negative.sp, which sets the
* parameters so that the phase at unity gain lies below -180 deg (a negative margin).
* a (loaded by Ra || Ca) -> G1 (inverting) into R1 || C1 at n1 -> G2 into R2 || C2 at n2
* -> G3 into R3 || C3 at o -> back to a. Joined, T = gm1 Z1 gm2 Z2 gm3 Zo,
*     Zk = Rk / (1 + s Rk Ck),  Zo = Ro / (1 + s Ro (C3 + Ca)),  Ro = R3 || Ra.
* One probe, + node a (the loop's input side).
G1 n1 0 a 0 {gm1}
R1 n1 0 {r1}
C1 n1 0 {c1}
G2 0 n2 n1 0 {gm2}
R2 n2 0 {r2}
C2 n2 0 {c2}
G3 0 o n2 0 {gm3}
R3 o 0 {r3}
C3 o 0 {c3}
Ra a 0 {ra}
Ca a 0 {ca}
Vi a o dc 0 ac 0
Ii 0 a dc 0 ac 0
.control
set num_threads=1
* The same sweep density as benches/stab.sp (20 points a decade).
alter @vi[acmag] = 1
ac dec 20 1e3 1e11
set tian_p1 = $curplot
let tian_vp = v(a)
let tian_ip = i(vi)
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 20 1e3 1e11
let tian_vp = v(a)
let tian_ip = i(vi)
let tian_s = 0
set tian_name = "three poles"
.include ../../benches/tian.ctl
echo "pm_deg = $&tian_pm"
echo "ugf_hz = $&tian_ugf"
.endc
