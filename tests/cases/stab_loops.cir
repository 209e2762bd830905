* stab_loops.cir: loops with a known loop gain, for the test of the loop-gain method
* (tests/test_stab_method.py). Included by the decks tests/cases/stab_*.sp, which set the
* parameters. Plain G, R and C elements (ideal elements are fine in a test of the method).
*
* Each half is a two-pole loop: a (loop input) -> G1 (inverting, into R1 || C1 at n1) -> G2
* (into R2 || C2 at o) -> back to a, which is loaded by Ra || Ca. Joined, its loop gain is
*     T = gm1 Z1 gm2 Zo,  Z1 = R1 / (1 + s R1 C1),  Zo = Ro / (1 + s Ro (C2 + Ca)),
* with Ro = R2 || Ra for a lone half and in the common mode, and Ro = R2 || Ra || Rc/2 in the
* differential mode (Rc couples the halves' o nodes, and carries no common-mode current).
* Both sides of each break are loaded (Ro counts R2 and Ra), so that a method which ignores the
* loading on either side reads a wrong T.
*
* Pair p/n, broken between o (the probe's + node, fed by the current source) and a.
G1p n1p 0 ap 0 {gm1}
R1p n1p 0 {r1}
C1p n1p 0 {c1}
G2p 0 op n1p 0 {gm2}
R2p op 0 {r2}
C2p op 0 {c2}
Rap ap 0 {ra}
Cap ap 0 {ca}
Vip op ap dc 0 ac 0
Iip 0 op dc 0 ac 0
G1n n1n 0 an 0 {gm1}
R1n n1n 0 {r1}
C1n n1n 0 {c1}
G2n 0 on n1n 0 {gm2}
R2n on 0 {r2}
C2n on 0 {c2}
Ran an 0 {ra}
Can an 0 {ca}
Vin on an dc 0 ac 0
Iin 0 on dc 0 ac 0
Rc op on {rc}
* A lone half, broken the other way round: the probe's + node is the loop's input a.
G1s n1s 0 as 0 {gm1}
R1s n1s 0 {r1}
C1s n1s 0 {c1}
G2s 0 os n1s 0 {gm2}
R2s os 0 {r2}
C2s os 0 {c2}
Ras as 0 {ra}
Cas as 0 {ca}
Vis as os dc 0 ac 0
Iis 0 as dc 0 ac 0
.control
set num_threads=1
* The same sweep density as benches/stab.sp (20 points a decade).
* Differential mode: the n probe in opposite phase.
alter @vip[acmag] = 1
alter @vin[acmag] = 1
alter @vin[acphase] = 180
ac dec 20 1e3 1e11
set tian_p1 = $curplot
let tian_vp = v(op)
let tian_ip = i(vip)
let tian_vn = v(on)
let tian_in = i(vin)
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
alter @iin[acphase] = 180
ac dec 20 1e3 1e11
let tian_vp = v(op)
let tian_ip = i(vip)
let tian_vn = v(on)
let tian_in = i(vin)
let tian_s = -1
set tian_name = "pair, differential mode"
.include ../../benches/tian.ctl
echo "pm_dm_deg = $&tian_pm"
echo "ugf_dm_hz = $&tian_ugf"
* Common mode: both probes in phase.
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @iin[acphase] = 0
alter @vip[acmag] = 1
alter @vin[acmag] = 1
alter @vin[acphase] = 0
ac dec 20 1e3 1e11
set tian_p1 = $curplot
let tian_vp = v(op)
let tian_ip = i(vip)
let tian_vn = v(on)
let tian_in = i(vin)
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 20 1e3 1e11
let tian_vp = v(op)
let tian_ip = i(vip)
let tian_vn = v(on)
let tian_in = i(vin)
let tian_s = 1
set tian_name = "pair, common mode"
.include ../../benches/tian.ctl
echo "pm_cm_deg = $&tian_pm"
echo "ugf_cm_hz = $&tian_ugf"
* The lone half, one probe.
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @vis[acmag] = 1
ac dec 20 1e3 1e11
set tian_p1 = $curplot
let tian_vp = v(as)
let tian_ip = i(vis)
alter @vis[acmag] = 0
alter @iis[acmag] = 1
ac dec 20 1e3 1e11
let tian_vp = v(as)
let tian_ip = i(vis)
let tian_s = 0
set tian_name = "lone half"
.include ../../benches/tian.ctl
echo "pm_se_deg = $&tian_pm"
echo "ugf_se_hz = $&tian_ugf"
.endc
