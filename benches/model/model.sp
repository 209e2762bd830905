* model
* ------------------------------------------------------------------------------
* model.sp  Verilog-A model runs of the model bench
* ------------------------------------------------------------------------------
.param vdd=@VDD@ code=12 sac=0.5 vid=0
.temp @TEMP@
.include @ROOT@/benches/fixture.spice
.include @ROOT@/benches/pins_code.spice
.include @ROOT@/model/agrella_model.spice
.include @CARD@
Vsp sp cm dc 0 ac {sac} sin(0 {vid/2} 20e6)
Vsn sn cm dc 0 ac {sac} 180 sin(0 {-vid/2} 20e6)
* a DC current ios into outp and out of outn (0 but in the servo's knee and range runs)
.param ios=0
Izp 0 outp dc {ios}
Izn 0 outn dc {-ios}
.control
pre_osdi @OSDI@
set wr_singlescale
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12
  alterparam code = $c
  reset
  op
  set rawname = model_op_c{$c}.raw
  write $rawname v(outp) v(outn) i(vdd) v(ibias)
  ac dec 20 1e3 2e9
  set rawname = model_ac_c{$c}.raw
  write $rawname v(outp) v(outn) v(sp) v(sn)
end
* servo and gate switches at code 12, as the transistor runs
alterparam code = 12
alterparam dcoc = 0
reset
ac dec 10 10 1e7
write model_hp_off.raw v(outp) v(outn) v(sp) v(sn)
alterparam gatefast = 1
reset
ac dec 10 10 1e7
write model_hp_gate.raw v(outp) v(outn) v(sp) v(sn)
alterparam gatefast = 0
alterparam dcoc = 1
reset
ac dec 10 10 1e7
write model_hp_on.raw v(outp) v(outn) v(sp) v(sn)
alterparam dcocfast = 1
reset
ac dec 10 10 1e7
write model_hp_fast.raw v(outp) v(outn) v(sp) v(sn)
alterparam dcocfast = 0
alterparam ios = @IKNEE@
reset
ac dec 10 10 1e7
write model_hp_knee.raw v(outp) v(outn) v(sp) v(sn)
alterparam ios = @IFORCE@
reset
op
write model_range.raw v(outp) v(outn)
alterparam ios = 0
reset
noise v(outp, outn) Vsp dec 10 1e5 1e9
setplot previous
write model_noise.raw onoise_spectrum
alterparam code = 0
reset
ac lin 1 20e6 20e6
let g20 = mag(v(outp) - v(outn)) / mag(v(sp) - v(sn))
let vidnew = 0.15 / g20
alterparam vid = $&vidnew
reset
save v(outp) v(outn) v(inp) v(inn)
tran 0.1n 0.55u 0 0.1n
write model_tone_c0.raw v(outp) v(outn) v(inp) v(inn)
echo "model bench: model runs done"
.endc
.end
