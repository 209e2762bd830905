* tran: the whole circuit in transient, 20 MHz tone at maximum gain (code 12)
* The tone is 94 mVppd differential (about 300 mVppd at the output). The deck checks that gp and gn
* sit within 5 mV of vgate (one-period averages) when the window opens at 0.15 us, and writes
* tran.raw; tools/spectrum.py (post script) prints gain_db, the tone's gain over 0.15-0.55 us.
.param vdd=1.8 code=12 vid=0.047
.include benches/fixture.spice
.include benches/pins_code.spice
.include netlist/agrella.spice
Vsp sp cm dc 0 sin(0 {vid/2} 20e6)
Vsn sn cm dc 0 sin(0 {-vid/2} 20e6)
.control
save v(outp) v(outn) v(sp) v(sn) v(xdut.gp) v(xdut.gn) v(xdut.vgate)
tran 0.1n 0.55u 0 0.1n
meas tran gpa avg v(xdut.gp) from=0.15u to=0.2u
meas tran gna avg v(xdut.gn) from=0.15u to=0.2u
meas tran vga avg v(xdut.vgate) from=0.15u to=0.2u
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
let dgmv = 1000 * max(dgp, dgn)
echo "gate_offset_mv = $&dgmv"
write tran.raw v(outp) v(outn) v(sp) v(sn)
.endc
.end
