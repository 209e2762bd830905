* startup
* ------------------------------------------------------------------------------
* startup.sp  wake-up from the supply ramp, driven by the gain logic
* ------------------------------------------------------------------------------
.param vdd=1.8 vid=0.047
.include benches/fixture.spice
.include netlist/agrella.spice
* After the fixture: the supply and the bias current start from 0 (the later .param wins).
.param vdd0=0 tramp=1u
* The tone starts at 17 us: the wake window (gate switches closed) ends at 11.2 us and the
* servo's fast window at 16.2 us (printed as fast_end_us and dcoc_fast_end_us).
Vsp sp cm dc 0 sin(0 {vid/2} 20e6 17u)
Vsn sn cm dc 0 sin(0 {-vid/2} 20e6 17u)

* ---- Gain and servo pins from the gain logic ----
* Reset is released at 1.202 us, after the ramp; code 12, servo on, no power-down.
Vrst rst_n 0 pwl(0 0 1.202u 0 {1.202u+200p} {vdd})
Vdon dcoc_on 0 {vdd}
Vpd  pd 0 0
Vc3  c3 0 {vdd}
Vc2  c2 0 {vdd}
Vc1  c1 0 0
Vc0  c0 0 0
* Clock: 250 MHz from a digital oscillator (d_osc at a fixed control level), so that its edges
* stay events of the logic. A clock source on an analog node put a breakpoint at every edge of
* the 15 us of windows: 80,000 time points where this run takes a few hundred.
Vosc osc 0 1
aclk osc dclk clock
.model clock d_osc cntl_array=[0 1] freq_array=[250e6 250e6] duty_cycle=0.5 init_phase=180
+ rise_delay=10p fall_delay=10p
* The logic's inputs, sensed at vdd/2; 10 ps in the bridge (XSPICE's default is 1 ns).
ain [rst_n pd dcoc_on c3 c2 c1 c0] [drst dpd ddon dc3 dc2 dc1 dc0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* The gain logic with its default windows (tb/agrella_gainctl_cosim.sv), clock to pin 0.85 ns.
alogic [dclk drst dpd ddon dc3 dc2 dc1 dc0]
+ [dfast ddfast dden dg11 dg10 dg9 dg8 dg7 dg6 dg5 dg4 dg3 dg2 dg1 dg0] gainctl
.model gainctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/agrella_gainctl.vvp"] delay=0.85n
aout [dg0 dg1 dg2 dg3 dg4 dg5 dg6 dg7 dg8 dg9 dg10 dg11 dden ddfast dfast]
+ [gsrc0 gsrc1 gsrc2 gsrc3 gsrc4 gsrc5 gsrc6 gsrc7 gsrc8 gsrc9 gsrc10 gsrc11 dsrc_en dsrc_fast fsrc]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* Step control
* Nothing is read before the tone, so the step may grow to 100 ns. From 16.9 us a breakpoint
* every 2.5 ns (Vbrk) holds the step under 2.5 ns for the tone: ngspice cuts the step after each
* breakpoint, and the transient's own step limit cannot change within one run.
Vbrk brk 0 pwl(0 0 2.5n 1 5n 0) r=0 td=16.9u
Rbrk brk 0 1k
.options klu

.control
save v(outp) v(outn) v(sp) v(sn) v(xdut.gp) v(xdut.gn) v(xdut.vgate) v(fsrc) v(dsrc_fast)
tran 5n 17.55u 0 100n

* Gates within 5 mV of vgate, and the output offset within 2 mV, from the supply ramp: the last
* time point outside each band before the tone (the run's end there if never inside).
let adp = abs(v(xdut.gp) - v(xdut.vgate))
let adn = abs(v(xdut.gn) - v(xdut.vgate))
let vod = abs(v(outp) - v(outn))
let early = time lt 16.9e-6
let tsp = vecmax(time * early * (adp gt 5e-3))
let tsn = vecmax(time * early * (adn gt 5e-3))
let tos = vecmax(time * early * (vod gt 2e-3))
meas tran tfast when v(fsrc)=0.5 fall=last
meas tran tdfast when v(dsrc_fast)=0.5 fall=last

let gc_t0 = 17.15u
let gc_t1 = 17.2u
set gc_tag = startup
.include benches/gate_check.ctl
let tsus = max(tsp, tsn) * 1e6
let tosus = tos * 1e6
let tfus = tfast * 1e6
let tdfus = tdfast * 1e6
echo "settle_us = $&tsus"
echo "offset_settle_us = $&tosus"
echo "fast_end_us = $&tfus"
echo "dcoc_fast_end_us = $&tdfus"
write startup.raw v(outp) v(outn) v(sp) v(sn)
.endc
.end
