* model_dcoc
* ------------------------------------------------------------------------------
* model_dcoc.sp  DC-offset settling and wake-up records on the model
* ------------------------------------------------------------------------------
.param vdd=@VDD@ code=12 dcocfast=0 en0=0 ton=@TON@
.temp @TEMP@
.include @ROOT@/benches/fixture.spice
.include @ROOT@/model/agrella_model.spice
.include @CARD@
Vsp sp cm 0
Vsn sn cm 0

* Gain pins as pins_code.spice, whose servo sources are held: dcoc_en steps here
Vgs0  gsrc0 0 {code>0 ? vdd : 0}
Vgs1  gsrc1 0 {code>1 ? vdd : 0}
Vgs2  gsrc2 0 {code>2 ? vdd : 0}
Vgs3  gsrc3 0 {code>3 ? vdd : 0}
Vgs4  gsrc4 0 {code>4 ? vdd : 0}
Vgs5  gsrc5 0 {code>5 ? vdd : 0}
Vgs6  gsrc6 0 {code>6 ? vdd : 0}
Vgs7  gsrc7 0 {code>7 ? vdd : 0}
Vgs8  gsrc8 0 {code>8 ? vdd : 0}
Vgs9  gsrc9 0 {code>9 ? vdd : 0}
Vgs10 gsrc10 0 {code>10 ? vdd : 0}
Vgs11 gsrc11 0 {code>11 ? vdd : 0}

* Servo pins: dcoc_en from en0 to high at ton, dcoc_fast from dcocfast, the gate switches open
Vden  dsrc_en 0 pwl(0 {en0*vdd} {ton} {en0*vdd} {ton+1n} {vdd})
Vdfs  dsrc_fast 0 {dcocfast*vdd}
Vfast fsrc 0 0

* Wake-up start: the coupling capacitors hold the input common mode, the gates are at 0 V
.ic v(inp)=0.9 v(inn)=0.9

.control
pre_osdi @OSDI@

* settling from the operating point with dcoc_en low, normal and fast mode, every code
foreach c @CODES@
  alterparam code = $c
  alterparam dcocfast = 0
  reset
  save v(outp) v(outn)
  tran @TSTEP_N@ @TSTOP_N@ 0 @TMAX_N@
  set rawname = settle_normal_c{$c}.raw
  write $rawname v(outp) v(outn)
  alterparam dcocfast = 1
  reset
  save v(outp) v(outn)
  tran @TSTEP_F@ @TSTOP_F@ 0 @TMAX_F@
  set rawname = settle_fast_c{$c}.raw
  write $rawname v(outp) v(outn)
end

* wake-up in normal mode at code @WAKE_CODE@: every node from 0 V (uic), the supply and the bias
* ramp in @TRAMP@ s, dcoc_en high throughout, no fast window
alterparam code = @WAKE_CODE@
alterparam dcocfast = 0
alterparam en0 = 1
alterparam vdd0 = 0
alterparam tramp = @TRAMP@
reset
save v(outp) v(outn) v(n.xdut.nva#gp) v(n.xdut.nva#gn)
tran @TSTEP_W@ @TSTOP_W@ 0 @TMAX_W@ uic
write wake.raw v(outp) v(outn) v(n.xdut.nva#gp) v(n.xdut.nva#gn)
echo "dcoc: model runs done"
.endc
.end
