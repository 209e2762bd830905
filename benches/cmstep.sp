* cmstep
* ------------------------------------------------------------------------------
* cmstep.sp  output common mode after gain changes
* ------------------------------------------------------------------------------
.param vdd=1.8
.include benches/fixture.spice
.include benches/pins_servo.spice
.include netlist/agrella.spice
Vsp sp cm dc 0
Vsn sn cm dc 0
* g0..g10 rise at 0.3 us and fall at 1.2 us; g11 also falls at 0.6 us and rises at 0.9 us.
Vgs0 gsrc0 0 pwl(0 0 0.3u 0 0.3002u {vdd} 1.2u {vdd} 1.2002u 0)
Vgs1 gsrc1 0 pwl(0 0 0.3u 0 0.3002u {vdd} 1.2u {vdd} 1.2002u 0)
Vgs2 gsrc2 0 pwl(0 0 0.3u 0 0.3002u {vdd} 1.2u {vdd} 1.2002u 0)
Vgs3 gsrc3 0 pwl(0 0 0.3u 0 0.3002u {vdd} 1.2u {vdd} 1.2002u 0)
Vgs4 gsrc4 0 pwl(0 0 0.3u 0 0.3002u {vdd} 1.2u {vdd} 1.2002u 0)
Vgs5 gsrc5 0 pwl(0 0 0.3u 0 0.3002u {vdd} 1.2u {vdd} 1.2002u 0)
Vgs6 gsrc6 0 pwl(0 0 0.3u 0 0.3002u {vdd} 1.2u {vdd} 1.2002u 0)
Vgs7 gsrc7 0 pwl(0 0 0.3u 0 0.3002u {vdd} 1.2u {vdd} 1.2002u 0)
Vgs8 gsrc8 0 pwl(0 0 0.3u 0 0.3002u {vdd} 1.2u {vdd} 1.2002u 0)
Vgs9 gsrc9 0 pwl(0 0 0.3u 0 0.3002u {vdd} 1.2u {vdd} 1.2002u 0)
Vgs10 gsrc10 0 pwl(0 0 0.3u 0 0.3002u {vdd} 1.2u {vdd} 1.2002u 0)
Vgs11 gsrc11 0 pwl(0 0 0.3u 0 0.3002u {vdd} 0.6u {vdd} 0.6002u 0 0.9u 0 0.9002u {vdd} 1.2u {vdd} 1.2002u 0)
.control
save v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.vgate)
tran 0.1n 1.5u 0 0.1n
let gc_t0 = 0.2u
let gc_t1 = 0.25u
set gc_tag = cmstep
.include benches/gate_check.ctl
let cmerr = abs((v(outp) + v(outn)) / 2 - 0.9)
let pk = 0
let a20 = 0
let st = 0
let k = 0
foreach ev jup sdn sup jdn
  let t0 = 0.3u + k * 0.3u
  let t20 = t0 + 20n
  let t1 = t0 + 299n
  meas tran pk_$ev max cmerr from=$&t0 to=$&t1
  meas tran a20_$ev max cmerr from=$&t20 to=$&t1
  let pkmv = 1000 * pk_$ev
  let a20mv = 1000 * a20_$ev
  let stns = 0
  if pk_$ev > 0.06
    if a20_$ev < 0.06
      meas tran tl_$ev when cmerr=0.06 fall=last from=$&t0 to=$&t1
      let stns = (tl_$ev - t0) * 1e9
    else
      let stns = 299
    end
  end
  echo "cm_peak_{$ev}_mv = $&pkmv"
  echo "cm_20ns_{$ev}_mv = $&a20mv"
  echo "cm_settle_{$ev}_ns = $&stns"
  let pk = max(pk, pkmv)
  let a20 = max(a20, a20mv)
  let st = max(st, stns)
  let k = k + 1
end
echo "cm_peak_mv = $&pk"
echo "cm_20ns_mv = $&a20"
echo "cm_settle_ns = $&st"
.endc
.end
