* sfdr: SFDR of a 20 MHz tone sized for 300 mVppd at the output, at codes 0, 6 and 12
* Per code: an .ac run measures the code's gain at 20 MHz, the tone is sized from it for
* 300 mVppd differential at the output (review R9), then a transient of 0.55 us is written
* to sfdr_c<code>.raw; tools/spectrum.py (post script) reads the last 8 periods (0.15-0.55 us)
* and prints sfdr_min_dbc (worst code), sfdr_low_dbc (code 0) and vout_mvppd_code_<code>.
* The deck prints win_m1_mv and win_m2_mv: the least Vds - Vdsat of the followers M1 and of
* one unit of each feedback device M2 over the whole transient, worst over codes (review R2), and
* checks that gp and gn sit within 5 mV of vgate (one-period averages) when the window opens.
.param vdd=1.8 code=12 vid=0.1
.include benches/fixture.spice
.include benches/pins_code.spice
.include netlist/agrella.spice
Vsp sp cm dc 0 ac 0.5 sin(0 {vid/2} 20e6)
Vsn sn cm dc 0 ac 0.5 180 sin(0 {-vid/2} 20e6)
.control
let win1 = 10
let win2 = 10
foreach c 0 6 12
  alterparam code = $c
  alterparam vid = 0.1
  reset
  ac lin 1 20e6 20e6
  let g20 = mag(v(outp) - v(outn)) / mag(v(sp) - v(sn))
  let vidnew = 0.15 / g20
  echo "gain20_code_$c = $&g20"
  alterparam vid = $&vidnew
  reset
  save v(outp) v(outn) v(sp) v(sn) v(xdut.gp) v(xdut.gn) v(xdut.vgate) @m.xdut.xcore.xm1p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xm1n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xm1n.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xm2p_0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm2p_0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm2n_0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm2n_0.msky130_fd_pr__nfet_01v8[vdsat]
  tran 0.1n 0.55u 0 0.1n
  let gc_t0 = 0.15u
  let gc_t1 = 0.2u
  set gc_tag = c$c
.include benches/gate_check.ctl
  let w1p = @m.xdut.xcore.xm1p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let w1n = @m.xdut.xcore.xm1n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xm1n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let w2p = @m.xdut.xcore.xm2p_0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xm2p_0.msky130_fd_pr__nfet_01v8[vdsat]
  let w2n = @m.xdut.xcore.xm2n_0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xm2n_0.msky130_fd_pr__nfet_01v8[vdsat]
  let win1 = min(win1, min(vecmin(w1p), vecmin(w1n)))
  let win2 = min(win2, min(vecmin(w2p), vecmin(w2n)))
  set rawname = sfdr_c{$c}.raw
  write $rawname v(outp) v(outn)
end
let w1mv = win1 * 1000
let w2mv = win2 * 1000
echo "win_m1_mv = $&w1mv"
echo "win_m2_mv = $&w2mv"
.endc
.end
