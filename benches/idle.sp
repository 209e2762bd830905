* idle
* ------------------------------------------------------------------------------
* idle.sp  supply current over the codes, no signal
* ------------------------------------------------------------------------------
.param vdd=1.8 tc=200n
.include benches/fixture.spice
.include benches/pins_servo.spice
.include benches/nodeset.spice
.include netlist/agrella.spice
Vsp sp cm dc 0
Vsn sn cm dc 0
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
.options klu
.control
save v(outp) v(outn) i(Vdd) v(xdut.gp) v(xdut.gn) v(xdut.vgate)
tran 1n 2.6u 0 1n
let gc_t0 = 0.1u
let gc_t1 = 0.2u
set gc_tag = idle
.include benches/gate_check.ctl
let idd = 0
let iddn = 1
let cmx = 0
let k = 0
while k < 13
  let t0 = k * 200e-9 + 100e-9
  let t1 = t0 + 100e-9
  meas tran ia_$&k avg i(Vdd) from=$&t0 to=$&t1
  meas tran cp_$&k avg v(outp) from=$&t0 to=$&t1
  meas tran cn_$&k avg v(outn) from=$&t0 to=$&t1
  let idd = max(idd, -ia_$&k)
  let iddn = min(iddn, -ia_$&k)
  let cmx = max(cmx, abs((cp_$&k + cn_$&k) / 2 - 0.9))
  let k = k + 1
end
let iddma = idd * 1000
let iddnma = iddn * 1000
let vosmv = (cp_12 - cn_12) * 1000
let cmmv = cmx * 1000
echo "idd_ma = $&iddma"
echo "idd_min_ma = $&iddnma"
echo "vos_mv = $&vosmv"
echo "vocm_idle_mv = $&cmmv"

* Output common mode against the input common mode, code 0 (the pins' level at t = 0)
dc Vcm 0.8 1.0 0.05
let vocm_dc = (v(outp) + v(outn)) / 2
let k = 0
while k < length(vocm_dc)
  let vicm = 800 + 50 * k
  let vo = vocm_dc[k]
  echo "vocm_vicm_$&vicm = $&vo"
  let k = k + 1
end
.endc
.end
