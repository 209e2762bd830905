* transistor
* ------------------------------------------------------------------------------
* transistor.sp  block runs that the model is fitted to
* ------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.param code=12 sac=0.5 zac=0 vid=0
.include @ROOT@/benches/fixture.spice
.include @ROOT@/benches/nodeset.spice
.include @ROOT@/benches/pins_code.spice
.include @ROOT@/netlist/agrella.spice
Vsp sp cm dc 0 ac {sac} sin(0 {vid/2} 20e6)
Vsn sn cm dc 0 ac {sac} 180 sin(0 {-vid/2} 20e6)
* The output impedance probe: a differential current zac into outp and out of outn (0 but in zout),
* and a DC current ios the same way (0 but in the servo's knee and range runs).
.param ios=0
Izp 0 outp dc {ios} ac {zac}
Izn 0 outn dc {-ios} ac {zac} 180
* The load resistor alone: a second agrella_load with its PMOS sources and switches off.
Xrl vdd 0 lp ln vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd agrella_load
Vlp lp 0 dc 0.9 ac 0.5
Vln ln 0 dc 0.9 ac 0.5 180
.control
set wr_singlescale
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12
  alterparam code = $c
  reset
  op
  set rawname = op_c{$c}.raw
  write $rawname v(outp) v(outn) i(vdd) v(ibias) v(xdut.vgate)
  ac dec 20 1e3 2e9
  set rawname = ac_c{$c}.raw
  if $c = 12
    write $rawname v(outp) v(outn) v(sp) v(sn) v(inp) v(inn) v(xdut.gp) v(xdut.gn) v(xdut.xcore.xp) v(xdut.xcore.xn)
    write rl.raw v(lp) v(ln) i(vlp)
  else
    write $rawname v(outp) v(outn) v(sp) v(sn)
  end
end
alterparam sac = 0
alterparam zac = 0.5
foreach c 0 12
  alterparam code = $c
  reset
  ac dec 20 1e5 2e9
  set rawname = zout_c{$c}.raw
  write $rawname v(outp) v(outn)
end
* servo and gate switches at code 12: the loop open, the gate switches closed, the loop closed in
* both modes, from 10 Hz, and normal mode again with @IKNEE@ A forced into the outputs; then
* the servo against @IFORCE@ A, beyond its range
alterparam sac = 0.5
alterparam zac = 0
alterparam code = 12
alterparam dcoc = 0
reset
ac dec 10 10 1e7
write hp_off.raw v(outp) v(outn) v(sp) v(sn)
alterparam gatefast = 1
reset
ac dec 10 10 1e7
write hp_gate.raw v(outp) v(outn) v(sp) v(sn)
alterparam gatefast = 0
alterparam dcoc = 1
reset
ac dec 10 10 1e7
write hp_on.raw v(outp) v(outn) v(sp) v(sn)
alterparam dcocfast = 1
reset
ac dec 10 10 1e7
write hp_fast.raw v(outp) v(outn) v(sp) v(sn)
alterparam dcocfast = 0
alterparam ios = @IKNEE@
reset
ac dec 10 10 1e7
write hp_knee.raw v(outp) v(outn) v(sp) v(sn)
alterparam ios = @IFORCE@
reset
op
write range.raw v(outp) v(outn)
alterparam ios = 0
* .noise at code 12 (the default sparse solver: KLU breaks .noise); the spectrum is the plot before
* the integrated one
reset
noise v(outp, outn) Vsp dec 10 1e5 1e9
setplot previous
write noise.raw onoise_spectrum
* the tone: gain at 20 MHz at code 0, then 150 mV differential peak at the output
alterparam code = 0
reset
ac lin 1 20e6 20e6
let g20 = mag(v(outp) - v(outn)) / mag(v(sp) - v(sn))
let vidnew = 0.15 / g20
alterparam vid = $&vidnew
reset
save v(outp) v(outn) v(inp) v(inn) v(xdut.gp) v(xdut.gn) v(xdut.vgate)
tran 0.1n 0.55u 0 0.5n
let gc_t0 = 0.15u
let gc_t1 = 0.2u
set gc_tag = c0
.include @ROOT@/benches/gate_check.ctl
write tone_c0.raw v(outp) v(outn) v(inp) v(inn)
echo "model bench: transistor runs done"
.endc
.end
