* sfdr: SFDR of a 20 MHz tone sized for 300 mVppd at the output, at codes 0, 6 and 12
* Per code: an .ac run measures the code's gain at 20 MHz, the tone is sized from it for
* 300 mVppd differential at the output (review R9), then a transient of 0.55 us is written
* to sfdr_c<code>.raw; tools/spectrum.py (post script) reads the last 8 periods (0.15-0.55 us)
* and prints sfdr_min_dbc (worst code), sfdr_low_dbc (code 0) and vout_mvppd_code_<code>.
* The deck checks that gp and gn sit within 5 mV of vgate (one-period averages) when the window
* opens. The devices' saturation margins over the same tone (M1, M2, the I1 source, the output
* cascode: reviews R2 and R12) are printed by the windows bench, which reads the core's devices by
* their schematic names; this deck reads only nets, so it runs on the extracted core as well.
.param vdd=1.8 code=12 vid=0.1
.include benches/fixture.spice
.include benches/pins_code.spice
.include netlist/agrella.spice
Vsp sp cm dc 0 ac 0.5 sin(0 {vid/2} 20e6)
Vsn sn cm dc 0 ac 0.5 180 sin(0 {-vid/2} 20e6)
.control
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
  save v(outp) v(outn) v(sp) v(sn) v(xdut.gp) v(xdut.gn) v(xdut.vgate)
  tran 0.1n 0.55u 0 0.1n
  let gc_t0 = 0.15u
  let gc_t1 = 0.2u
  set gc_tag = c$c
.include benches/gate_check.ctl
  set rawname = sfdr_c{$c}.raw
  write $rawname v(outp) v(outn)
end
.endc
.end
