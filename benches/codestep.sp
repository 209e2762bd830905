* codestep
* ------------------------------------------------------------------------------
* codestep.sp  12 -> 11 with the servo running
* ------------------------------------------------------------------------------
.param vdd=1.8 vlow=0.0235 vhigh=0.0235 tchange=5u
.include benches/fixture.spice
.include benches/nodeset.spice
.include benches/pins_servo.spice
.include netlist/agrella.spice

* Content at the input
* 200 kHz and 20 MHz, each 150 mVppd at the output at code 12: together the 300 mVppd full scale.
Vsp sp sl dc 0 sin(0 {vhigh/2} 20e6)
Vsn sn sm dc 0 sin(0 {-vhigh/2} 20e6)
Vlp sl cm dc 0 sin(0 {vlow/2} 200e3)
Vln sm cm dc 0 sin(0 {-vlow/2} 200e3)

* Gain pins
* Code 12, then g11 falls at tchange (200 ps edge): code 11.
Vgs0  gsrc0 0 {vdd}
Vgs1  gsrc1 0 {vdd}
Vgs2  gsrc2 0 {vdd}
Vgs3  gsrc3 0 {vdd}
Vgs4  gsrc4 0 {vdd}
Vgs5  gsrc5 0 {vdd}
Vgs6  gsrc6 0 {vdd}
Vgs7  gsrc7 0 {vdd}
Vgs8  gsrc8 0 {vdd}
Vgs9  gsrc9 0 {vdd}
Vgs10 gsrc10 0 {vdd}
Vgs11 gsrc11 0 pwl(0 {vdd} {tchange} {vdd} {tchange+200p} 0)
.options klu

.control
save outp outn xdut.vint

* 2 ns steps: the peak of the 20 MHz content is read to within 1 %, and 30 us stays affordable.
tran 2n 30u 0 2n
let vod = v(outp,outn) * 1000
let avod = abs(vod)
meas tran pk_before max avod from=0 to=5u
meas tran pk_after max avod from=5u to=30u
echo "peak_before_mv = $&pk_before"
echo "peak_after_mv = $&pk_after"

* Offset: the mean over each whole period of the 200 kHz content; the change is at 5 us
meas tran os_0 avg vod from=0 to=5u
meas tran os_1 avg vod from=5u to=10u
meas tran os_2 avg vod from=10u to=15u
meas tran os_3 avg vod from=15u to=20u
meas tran os_4 avg vod from=20u to=25u
meas tran os_5 avg vod from=25u to=30u
echo "offset_before_mv = $&os_0"
echo "offset_5us_mv = $&os_1"
echo "offset_10us_mv = $&os_2"
echo "offset_15us_mv = $&os_3"
echo "offset_20us_mv = $&os_4"
echo "offset_25us_mv = $&os_5"
let late = max(abs(os_4), abs(os_5))
echo "offset_late_mv = $&late"
.endc
.end
