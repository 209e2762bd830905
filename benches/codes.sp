* codes: the whole circuit stepped through all 13 codes by its gain pins in one transient run
* Code n holds from n*tc to (n+1)*tc (tc = 350 ns): pin g(n-1) rises at n*tc with a 200 ps edge
* through the fixture's 1 kohm. A 20 MHz tone of 94 mVppd differential plays throughout; the gain
* of each code is read over its last 4 periods (after 150 ns for the common mode to settle) by
* tools/spectrum.py (post script), which prints gain_db_<n>, step_min_db, step_max_db and
* step_err_db (the largest |step - 1 dB|). The deck prints the output common mode's largest
* excursion from 0.9 V after a step (cm_excursion_mv), its largest deviation from the code's mean
* in the 50 ns before the gain window (cm_unsettled_mv), the largest excursion of the smallest
* segment's switch node while the pins move (node_a_glitch_mv: both switches off would let it fly),
* and checks that gp and gn sit within 5 mV of vgate when the first window opens.
.param vdd=1.8 vid=0.047 tc=350n
.include benches/fixture.spice
.include netlist/agrella.spice
Vsp sp cm dc 0 sin(0 {vid/2} 20e6)
Vsn sn cm dc 0 sin(0 {-vid/2} 20e6)
Vgs0 gsrc0 0 pwl(0 0 {1*tc} 0 {1*tc+200p} {vdd})
Vgs1 gsrc1 0 pwl(0 0 {2*tc} 0 {2*tc+200p} {vdd})
Vgs2 gsrc2 0 pwl(0 0 {3*tc} 0 {3*tc+200p} {vdd})
Vgs3 gsrc3 0 pwl(0 0 {4*tc} 0 {4*tc+200p} {vdd})
Vgs4 gsrc4 0 pwl(0 0 {5*tc} 0 {5*tc+200p} {vdd})
Vgs5 gsrc5 0 pwl(0 0 {6*tc} 0 {6*tc+200p} {vdd})
Vgs6 gsrc6 0 pwl(0 0 {7*tc} 0 {7*tc+200p} {vdd})
Vgs7 gsrc7 0 pwl(0 0 {8*tc} 0 {8*tc+200p} {vdd})
Vgs8 gsrc8 0 pwl(0 0 {9*tc} 0 {9*tc+200p} {vdd})
Vgs9 gsrc9 0 pwl(0 0 {10*tc} 0 {10*tc+200p} {vdd})
Vgs10 gsrc10 0 pwl(0 0 {11*tc} 0 {11*tc+200p} {vdd})
Vgs11 gsrc11 0 pwl(0 0 {12*tc} 0 {12*tc+200p} {vdd})
.control
save v(outp) v(outn) v(sp) v(sn) v(xdut.gp) v(xdut.gn) v(xdut.vgate) v(xdut.xcore.a0p) v(xdut.xcore.a0n)
tran 0.2n 4.55u 0 0.2n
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
write codes.raw v(outp) v(outn) v(sp) v(sn)
.endc
.end
