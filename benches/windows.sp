* windows: saturation margins (Vds - Vdsat) of the devices at the edge of the signal path, over a
* 20 MHz tone sized for 300 mVppd at the output, at codes 0, 6 and 12 (reviews R2, R3 and R12).
* The deck reads the core's devices by their schematic names, which the extracted core does not keep
* (its devices are renumbered): it runs on the schematic (signoff sim ... --schematic), from the
* design configuration (make windows), at the specification's corners and the crossings.
* Per code: an .ac run measures the gain at 20 MHz and sizes the tone (as the sfdr bench does), then
* a transient of 0.55 us; the margins are the least over 0.15-0.55 us of
*   win_m1   follower M1p/M1n (nfet_01v8_lvt)
*   win_m2   feedback unit M2p_0/M2n_0 (nfet_01v8)
*   win_i1   I1 source unit MI1p_0/MI1n_0 (pfet_01v8_lvt): |Vds| - |Vdsat| at y1's peak
*   win_cas  always-on output cascode MCOp_ao/MCOn_ao (nfet_01v8_lvt), at the output's trough
* printed per code as win_X_cC (mV) and as win_X_mv, the least over the codes. compliance_mv is the
* same cascode's margin from the operating point at code 12 with the output at its 0.825 V trough
* (0.825 - V_B - Vdsat, review R3). The deck checks that gp and gn sit within 5 mV of vgate.
.param vdd=1.8 code=12 vid=0.1
.include benches/fixture.spice
.include benches/pins_code.spice
.include netlist/agrella.spice
Vsp sp cm dc 0 ac 0.5 sin(0 {vid/2} 20e6)
Vsn sn cm dc 0 ac 0.5 180 sin(0 {-vid/2} 20e6)
.control
* Running least margins, made before any analysis (in the constants plot, which every plot sees).
let win1 = 1e6
let win2 = 1e6
let wini = 1e6
let winc = 1e6
op
let vb = v(xdut.xcore.boaop)
let vdsc = @m.xdut.xcore.xmcop_ao.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let comp = 1000 * (0.825 - vb - vdsc)
echo "compliance_mv = $&comp"
foreach c 0 6 12
  alterparam code = $c
  alterparam vid = 0.1
  reset
  ac lin 1 20e6 20e6
  let g20 = mag(v(outp) - v(outn)) / mag(v(sp) - v(sn))
  let vidnew = 0.15 / g20
  alterparam vid = $&vidnew
  reset
  save v(xdut.gp) v(xdut.gn) v(xdut.vgate)
  save @m.xdut.xcore.xm1p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xm1n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xm1n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  save @m.xdut.xcore.xm2p_0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm2p_0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm2n_0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm2n_0.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xdut.xcore.xmi1p_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xmi1p_0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xmi1n_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xmi1n_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  save @m.xdut.xcore.xmcop_ao.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xmcop_ao.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xmcon_ao.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xmcon_ao.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  tran 0.1n 0.55u 0 0.1n
  let gc_t0 = 0.15u
  let gc_t1 = 0.2u
  set gc_tag = w$c
.include benches/gate_check.ctl
  let tt = time
  let sel = (tt ge 0.15u)
  let w1p = @m.xdut.xcore.xm1p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let w1n = @m.xdut.xcore.xm1n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xm1n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let w2p = @m.xdut.xcore.xm2p_0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xm2p_0.msky130_fd_pr__nfet_01v8[vdsat]
  let w2n = @m.xdut.xcore.xm2n_0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xm2n_0.msky130_fd_pr__nfet_01v8[vdsat]
  let wip = abs(@m.xdut.xcore.xmi1p_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmi1p_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let win = abs(@m.xdut.xcore.xmi1n_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmi1n_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let wcp = @m.xdut.xcore.xmcop_ao.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xmcop_ao.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let wcn = @m.xdut.xcore.xmcon_ao.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xmcon_ao.msky130_fd_pr__nfet_01v8_lvt[vdsat]
* Outside the window each margin is lifted by 10 V, so that the least falls inside it.
  let lift = 10 * (1 - sel)
  let m1 = 1000 * min(vecmin(w1p + lift), vecmin(w1n + lift))
  let m2 = 1000 * min(vecmin(w2p + lift), vecmin(w2n + lift))
  let mi = 1000 * min(vecmin(wip + lift), vecmin(win + lift))
  let mc = 1000 * min(vecmin(wcp + lift), vecmin(wcn + lift))
  echo "win_m1_c$c = $&m1"
  echo "win_m2_c$c = $&m2"
  echo "win_i1_c$c = $&mi"
  echo "win_cas_c$c = $&mc"
  let win1 = min(win1, m1)
  let win2 = min(win2, m2)
  let wini = min(wini, mi)
  let winc = min(winc, mc)
end
echo "win_m1_mv = $&win1"
echo "win_m2_mv = $&win2"
echo "win_i1_mv = $&wini"
echo "win_cas_mv = $&winc"
.endc
.end
