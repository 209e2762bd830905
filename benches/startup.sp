* startup: the supply ramps from 0 V to vdd in 1 us with the bias current, the pins at code 12;
* the gate network (1 Mohm, 16 pF) needs >= 5 tau at the corner plus 20 % (about 120 us, review
* R5), then a 20 MHz tone of 94 mVppd differential plays from 120 us.
* Figures: settle_us, the time at which gp and gn are last 5 mV away from vgate before the tone
* starts (a gate that never comes within 5 mV makes the measure fail); the deck fails if
* they are not within 5 mV when the window opens (120.15 us); gain_db (post script
* tools/spectrum.py), the tone's gain over 120.15-120.55 us.
.param vdd=1.8 code=12 vid=0.047 vdd0=0 tramp=1u
.include benches/fixture.spice
.include benches/pins_code.spice
.include netlist/agrella.spice
Vsp sp cm dc 0 sin(0 {vid/2} 20e6 120u)
Vsn sn cm dc 0 sin(0 {-vid/2} 20e6 120u)
.control
save v(outp) v(outn) v(sp) v(sn) v(xdut.gp) v(xdut.gn) v(xdut.vgate)
tran 1n 120.55u 0 5n
let dp = v(xdut.gp) - v(xdut.vgate)
let dn = v(xdut.gn) - v(xdut.vgate)
meas tran tsp when dp=-5e-3 cross=last to=119.9u
meas tran tsn when dn=-5e-3 cross=last to=119.9u
meas tran gpa avg v(xdut.gp) from=120.15u to=120.2u
meas tran gna avg v(xdut.gn) from=120.15u to=120.2u
meas tran vga avg v(xdut.vgate) from=120.15u to=120.2u
let dgp = abs(gpa - vga)
let dgn = abs(gna - vga)
if dgp > 5e-3
  echo "gate gp is not settled at the window: the run is void"
  let void = gate_not_settled_gp
end
if dgn > 5e-3
  echo "gate gn is not settled at the window: the run is void"
  let void = gate_not_settled_gn
end
let tsus = max(tsp, tsn) * 1e6
echo "settle_us = $&tsus"
write startup.raw v(outp) v(outn) v(sp) v(sn)
.endc
.end
