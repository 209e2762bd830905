* codes
* ------------------------------------------------------------------------------
* codes.sp  whole circuit stepped through every code by the logic
* ------------------------------------------------------------------------------
.param vdd=1.8 vid=0.047 tc=350n
.include benches/fixture.spice
.include benches/nodeset.spice
.include netlist/agrella.spice
* The tone starts at 100 ns (two whole periods), after the gate switches have opened: closed
* during the tone, they would leave its value at the opening on the coupling caps.
Vsp sp cm dc 0 sin(0 {vid/2} 20e6 100n)
Vsn sn cm dc 0 sin(0 {-vid/2} 20e6 100n)
* ---- Gain and servo pins from the gain logic ----
* Clock: 250 MHz, 200 ps edges, rising through vdd/2 at 1 ns + k*4 ns, so that no edge falls
* within 0.9 ns of a code change (n*tc is 0 or 2 ns past a multiple of 4 ns). It runs in bursts,
* over the first 64 ns (the short windows) and within 8 ns of each code change, and rests low
* between them: the logic only counts inside its windows, and every clock edge is a breakpoint
* that cuts ngspice's step.
Vclk clk 0 pwl(0 0 0.9n 0 1.1n {vdd} 2.9n {vdd} 3.1n 0 4.9n 0 5.1n {vdd} 6.9n {vdd} 7.1n 0 8.9n 0
+ 9.1n {vdd} 10.9n {vdd} 11.1n 0 12.9n 0 13.1n {vdd} 14.9n {vdd} 15.1n 0 16.9n 0 17.1n {vdd}
+ 18.9n {vdd} 19.1n 0 20.9n 0 21.1n {vdd} 22.9n {vdd} 23.1n 0 24.9n 0 25.1n {vdd} 26.9n {vdd}
+ 27.1n 0 28.9n 0 29.1n {vdd} 30.9n {vdd} 31.1n 0 32.9n 0 33.1n {vdd} 34.9n {vdd} 35.1n 0 36.9n 0
+ 37.1n {vdd} 38.9n {vdd} 39.1n 0 40.9n 0 41.1n {vdd} 42.9n {vdd} 43.1n 0 44.9n 0 45.1n {vdd}
+ 46.9n {vdd} 47.1n 0 48.9n 0 49.1n {vdd} 50.9n {vdd} 51.1n 0 52.9n 0 53.1n {vdd} 54.9n {vdd}
+ 55.1n 0 56.9n 0 57.1n {vdd} 58.9n {vdd} 59.1n 0 60.9n 0 61.1n {vdd} 62.9n {vdd} 63.1n 0 344.9n 0
+ 345.1n {vdd} 346.9n {vdd} 347.1n 0 348.9n 0 349.1n {vdd} 350.9n {vdd} 351.1n 0 352.9n 0
+ 353.1n {vdd} 354.9n {vdd} 355.1n 0 356.9n 0 357.1n {vdd} 358.9n {vdd} 359.1n 0 692.9n 0
+ 693.1n {vdd} 694.9n {vdd} 695.1n 0 696.9n 0 697.1n {vdd} 698.9n {vdd} 699.1n 0 700.9n 0
+ 701.1n {vdd} 702.9n {vdd} 703.1n 0 704.9n 0 705.1n {vdd} 706.9n {vdd} 707.1n 0 1044.9n 0
+ 1045.1n {vdd} 1046.9n {vdd} 1047.1n 0 1048.9n 0 1049.1n {vdd} 1050.9n {vdd} 1051.1n 0 1052.9n 0
+ 1053.1n {vdd} 1054.9n {vdd} 1055.1n 0 1056.9n 0 1057.1n {vdd} 1058.9n {vdd} 1059.1n 0 1392.9n 0
+ 1393.1n {vdd} 1394.9n {vdd} 1395.1n 0 1396.9n 0 1397.1n {vdd} 1398.9n {vdd} 1399.1n 0 1400.9n 0
+ 1401.1n {vdd} 1402.9n {vdd} 1403.1n 0 1404.9n 0 1405.1n {vdd} 1406.9n {vdd} 1407.1n 0 1744.9n 0
+ 1745.1n {vdd} 1746.9n {vdd} 1747.1n 0 1748.9n 0 1749.1n {vdd} 1750.9n {vdd} 1751.1n 0 1752.9n 0
+ 1753.1n {vdd} 1754.9n {vdd} 1755.1n 0 1756.9n 0 1757.1n {vdd} 1758.9n {vdd} 1759.1n 0 2092.9n 0
+ 2093.1n {vdd} 2094.9n {vdd} 2095.1n 0 2096.9n 0 2097.1n {vdd} 2098.9n {vdd} 2099.1n 0 2100.9n 0
+ 2101.1n {vdd} 2102.9n {vdd} 2103.1n 0 2104.9n 0 2105.1n {vdd} 2106.9n {vdd} 2107.1n 0 2444.9n 0
+ 2445.1n {vdd} 2446.9n {vdd} 2447.1n 0 2448.9n 0 2449.1n {vdd} 2450.9n {vdd} 2451.1n 0 2452.9n 0
+ 2453.1n {vdd} 2454.9n {vdd} 2455.1n 0 2456.9n 0 2457.1n {vdd} 2458.9n {vdd} 2459.1n 0 2792.9n 0
+ 2793.1n {vdd} 2794.9n {vdd} 2795.1n 0 2796.9n 0 2797.1n {vdd} 2798.9n {vdd} 2799.1n 0 2800.9n 0
+ 2801.1n {vdd} 2802.9n {vdd} 2803.1n 0 2804.9n 0 2805.1n {vdd} 2806.9n {vdd} 2807.1n 0 3144.9n 0
+ 3145.1n {vdd} 3146.9n {vdd} 3147.1n 0 3148.9n 0 3149.1n {vdd} 3150.9n {vdd} 3151.1n 0 3152.9n 0
+ 3153.1n {vdd} 3154.9n {vdd} 3155.1n 0 3156.9n 0 3157.1n {vdd} 3158.9n {vdd} 3159.1n 0 3492.9n 0
+ 3493.1n {vdd} 3494.9n {vdd} 3495.1n 0 3496.9n 0 3497.1n {vdd} 3498.9n {vdd} 3499.1n 0 3500.9n 0
+ 3501.1n {vdd} 3502.9n {vdd} 3503.1n 0 3504.9n 0 3505.1n {vdd} 3506.9n {vdd} 3507.1n 0 3844.9n 0
+ 3845.1n {vdd} 3846.9n {vdd} 3847.1n 0 3848.9n 0 3849.1n {vdd} 3850.9n {vdd} 3851.1n 0 3852.9n 0
+ 3853.1n {vdd} 3854.9n {vdd} 3855.1n 0 3856.9n 0 3857.1n {vdd} 3858.9n {vdd} 3859.1n 0 4192.9n 0
+ 4193.1n {vdd} 4194.9n {vdd} 4195.1n 0 4196.9n 0 4197.1n {vdd} 4198.9n {vdd} 4199.1n 0 4200.9n 0
+ 4201.1n {vdd} 4202.9n {vdd} 4203.1n 0 4204.9n 0 4205.1n {vdd} 4206.9n {vdd} 4207.1n 0)
* Reset: low from the start (the logic clears asynchronously), released at 10 ns between edges.
Vrst rst_n 0 pwl(0 0 10n 0 {10n+200p} {vdd})
* code[3:0] = n from n*tc, 200 ps edges: c0 rises at odd n and falls at even n, and so on.
Vc0 c0 0 pwl(0 0 {1*tc} 0 {1*tc+200p} {vdd} {2*tc} {vdd} {2*tc+200p} 0 {3*tc} 0 {3*tc+200p} {vdd}
+ {4*tc} {vdd} {4*tc+200p} 0 {5*tc} 0 {5*tc+200p} {vdd} {6*tc} {vdd} {6*tc+200p} 0 {7*tc} 0
+ {7*tc+200p} {vdd} {8*tc} {vdd} {8*tc+200p} 0 {9*tc} 0 {9*tc+200p} {vdd} {10*tc} {vdd}
+ {10*tc+200p} 0 {11*tc} 0 {11*tc+200p} {vdd} {12*tc} {vdd} {12*tc+200p} 0)
Vc1 c1 0 pwl(0 0 {2*tc} 0 {2*tc+200p} {vdd} {4*tc} {vdd} {4*tc+200p} 0 {6*tc} 0 {6*tc+200p} {vdd}
+ {8*tc} {vdd} {8*tc+200p} 0 {10*tc} 0 {10*tc+200p} {vdd} {12*tc} {vdd} {12*tc+200p} 0)
Vc2 c2 0 pwl(0 0 {4*tc} 0 {4*tc+200p} {vdd} {8*tc} {vdd} {8*tc+200p} 0 {12*tc} 0 {12*tc+200p} {vdd})
Vc3 c3 0 pwl(0 0 {8*tc} 0 {8*tc+200p} {vdd})
* Servo on, no power-down
Vdon dcoc_on 0 {vdd}
Vpd  pd 0 0
* The logic's inputs, sensed at vdd/2; 10 ps in the bridge (XSPICE's default is 1 ns).
ain [clk rst_n pd dcoc_on c3 c2 c1 c0] [dclk drst dpd ddon dc3 dc2 dc1 dc0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* The gain logic: one input vector {clk, rst_n, pd, dcoc_on, code[3:0]} and one output vector
* {fast, dcoc_fast, dcoc_en, g[11:0]}, each MSB first (tb/agrella_gainctl_cosim.sv). delay: clock
* to pin of the routed block, 0.83 to 0.88 ns at tt (OpenSTA on a run of flow/run.sh, no
* derate); d_cosim's default is 1 ns.
* The short build (N_WAKE 8, N_ACQ 10 cycles): the default 10 us wake window would cover the
* whole run. The windows start at the first edge after reset (13 ns) and end by 53 ns, before
* the tone and the first read window, so every code change below is made with no window
* (review R17).
alogic [dclk drst dpd ddon dc3 dc2 dc1 dc0]
+ [dfast ddfast dden dg11 dg10 dg9 dg8 dg7 dg6 dg5 dg4 dg3 dg2 dg1 dg0] gainctl
.model gainctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/agrella_gainctl_short.vvp"] delay=0.85n
* The pins' drive: 0 to vdd with 200 ps edges (unknown bits after reset are the reset test's).
aout [dg0 dg1 dg2 dg3 dg4 dg5 dg6 dg7 dg8 dg9 dg10 dg11 dden ddfast dfast]
+ [gsrc0 gsrc1 gsrc2 gsrc3 gsrc4 gsrc5 gsrc6 gsrc7 gsrc8 gsrc9 gsrc10 gsrc11 dsrc_en dsrc_fast fsrc]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.options klu
.control
save v(fsrc) v(dsrc_fast) v(dsrc_en) v(outp) v(outn) v(sp) v(sn) v(xdut.gp) v(xdut.gn) v(xdut.vgate) v(xdut.xcore.a0p) v(xdut.xcore.a0n)
tran 0.2n 4.55u 0 0.5n
let gc_t0 = 0.15u
let gc_t1 = 0.2u
set gc_tag = codes
.include benches/gate_check.ctl
let vocm = (v(outp) + v(outn)) / 2
let exc = 0
let uns = 0
let k = 1
while k < 13
  let t0 = k * 350e-9
  let t1 = t0 + 100e-9
  let t2 = t0 + 150e-9
  let t3 = t0 + 350e-9
  meas tran cmx_$&k max vocm from=$&t0 to=$&t2
  meas tran cmn_$&k min vocm from=$&t0 to=$&t2
  meas tran cmlx_$&k max vocm from=$&t1 to=$&t2
  meas tran cmln_$&k min vocm from=$&t1 to=$&t2
  meas tran cmm_$&k avg vocm from=$&t2 to=$&t3
  let exc = max(exc, max(abs(cmx_$&k - 0.9), abs(cmn_$&k - 0.9)))
  let uns = max(uns, max(abs(cmlx_$&k - cmm_$&k), abs(cmln_$&k - cmm_$&k)))
  let k = k + 1
end
meas tran a0x max v(xdut.xcore.a0p) from=0.3u to=0.4u
meas tran a0y min v(xdut.xcore.a0p) from=0.3u to=0.4u
meas tran a0m avg v(xdut.xcore.a0p) from=0.2u to=0.3u
let aglitch = 1000 * max(a0x - a0m, a0m - a0y)
let excmv = 1000 * exc
let unsmv = 1000 * uns
echo "cm_excursion_mv = $&excmv"
echo "cm_unsettled_mv = $&unsmv"
echo "node_a_glitch_mv = $&aglitch"
* Windows: both end before the first read window, and none opens after it
meas tran wfast when v(fsrc)=0.5 fall=1
meas tran wdfast when v(dsrc_fast)=0.5 fall=1
meas tran fastmax max v(fsrc) from=0.15u to=4.55u
meas tran dfastmax max v(dsrc_fast) from=0.15u to=4.55u
meas tran enmin min v(dsrc_en) from=0.15u to=4.55u
let wend = 1e9 * max(wfast, wdfast)
let wlate = max(fastmax, dfastmax)
echo "window_end_ns = $&wend"
echo "window_after_v = $&wlate"
echo "dcoc_en_min_v = $&enmin"
write codes.raw v(outp) v(outn) v(sp) v(sn)
.endc
.end
