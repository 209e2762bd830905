* dcoc: residual offset of the DC-offset servo
* ------------------------------------------------------------------------------
* dcoc.sp  servo residual offset
* ------------------------------------------------------------------------------
.param vdd=1.8 code=12
.include benches/fixture.spice
.include benches/nodeset.spice
.include benches/pins_code.spice
.include netlist/agrella.spice
Vsp sp cm dc 0
Vsn sn cm dc 0
.options klu
.control
save v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.vgate) v(xdut.vint) v(xdut.xdcoc.vref)

* Results live in the const plot: each transient starts a plot of its own.
let residual = 0

* Residual, loop on, codes 0 and 12. The loop takes tens of us to settle from a step, far longer
* than these transients: each starts from the loop's own operating point and shows that it holds.
foreach c 0 12
  alterparam code = $c
  alterparam dcoc = 1
  reset
  tran 2n 0.5u 0 10n
  let gc_t0 = 0.3u
  let gc_t1 = 0.5u
  set gc_tag = c$c
.include benches/gate_check.ctl
  meas tran op_c$c avg v(outp) from=0.3u to=0.5u
  meas tran on_c$c avg v(outn) from=0.3u to=0.5u
  meas tran vi_c$c avg v(xdut.vint) from=0.3u to=0.5u
  meas tran vr_c$c avg v(xdut.xdcoc.vref) from=0.3u to=0.5u
  let vod = 1000 * (op_c$c - on_c$c)
  let vint_ref = 1000 * (vi_c$c - vr_c$c)
  echo "residual_c{$c}_mv = $&vod"
  echo "vint_ref_c{$c}_mv = $&vint_ref"
  let residual = max(residual, abs(vod))
end
echo "residual_mv = $&residual"

.endc
.end
