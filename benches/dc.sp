* dc: output common mode and offset at codes 0 and 12, no signal
* ------------------------------------------------------------------------------
* dc.sp  output DC levels at the lowest and highest codes
* ------------------------------------------------------------------------------
.param vdd=1.8 code=0
.include benches/fixture.spice
.include benches/nodeset.spice
.include benches/pins_code.spice
.include netlist/agrella.spice
* Servo off: the untrimmed offset (the later .param wins)
.param dcoc=0
Vsp sp cm dc 0
Vsn sn cm dc 0
.options klu
.control
save v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.vgate)
let cmerr = 0

* One transient a code, each from its own operating point. A transient, not .op alone: a
* failed operating point would silently pass for one.
foreach c 0 12
  alterparam code = $c
  reset
  tran 2n 0.5u 0 10n
  let gc_t0 = 0.3u
  let gc_t1 = 0.5u
  set gc_tag = c$c
.include benches/gate_check.ctl
  meas tran op_c$c avg v(outp) from=0.3u to=0.5u
  meas tran on_c$c avg v(outn) from=0.3u to=0.5u
  let cmv = 1000 * ((op_c$c + on_c$c) / 2 - 0.9)
  let osv = 1000 * (op_c$c - on_c$c)
  echo "vocm_c{$c}_mv = $&cmv"
  echo "vos_c{$c}_mv = $&osv"
  let cmerr = max(cmerr, abs(cmv))
end

* Untrimmed offset: the highest code's
echo "vos_mv = $&osv"
echo "vocm_err_mv = $&cmerr"
.endc
.end
