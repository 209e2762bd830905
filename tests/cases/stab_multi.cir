* stab_multi.cir: a loop whose gain falls through unity twice, for the test of the loop-gain
* method (tests/test_stab_method.py): the method must report the lesser of the two margins.
* Included by tests/cases/stab_multi_*.sp, which set the parameters.
* a (loop input, loaded by Ra || Ca) -> G1 (inverting) into n1, loaded by R1 and by C1 in series
* with a parallel tank Rt || Lt || Ct (so |Z1| rises again near the tank's resonance) -> G2 into
* o (R2 || C2) -> back to a. Joined, T = gm1 Z1 gm2 Zo,
*     Z1 = R1 || (1/(s C1) + Zt),  Zt = Rt || s Lt || 1/(s Ct),
*     Zo = Ro / (1 + s Ro (C2 + Ca)),  Ro = R2 || Ra.
* One probe, + node o.
G1 n1 0 a 0 {gm1}
R1 n1 0 {r1}
C1 n1 m {c1}
Rt m 0 {rt}
Lt m 0 {lt}
Ct m 0 {ct}
G2 0 o n1 0 {gm2}
R2 o 0 {r2}
C2 o 0 {c2}
Ra a 0 {ra}
Ca a 0 {ca}
Vi o a dc 0 ac 0
Ii 0 o dc 0 ac 0
.control
set num_threads=1
* The same sweep density as benches/stab.sp (20 points a decade).
alter @vi[acmag] = 1
ac dec 20 1e3 1e11
set tian_p1 = $curplot
let tian_vp = v(o)
let tian_ip = i(vi)
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 20 1e3 1e11
let tian_vp = v(o)
let tian_ip = i(vi)
let tian_s = 0
set tian_name = "two crossings"
.include ../../benches/tian.ctl
echo "crossings = $&tian_nx"
echo "pm_deg = $&tian_pm"
echo "ugf_hz = $&tian_ugf"
.endc
