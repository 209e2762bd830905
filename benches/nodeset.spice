* ------------------------------------------------------------------------------
* nodeset.spice  operating-point guesses for the bias, gate and output nodes
* ------------------------------------------------------------------------------
* Levels of the extracted core at code 12, chosen by the supply: tt at 1.8 V, ss_cold at 1.62 V,
* ff_cold at 1.98 V (the offset servo's integrator and reference: the mean of both corners of each
* process). With the fixture's gate guesses alone, Newton failed at most codes and gmin
* stepping took about 6 s an operating point; close guesses let it converge directly. The gates
* must be guessed within about 10 mV, so the hot corners, whose levels differ, still fall back on
* gmin stepping. They are guesses only: the solution does not depend on them. Not for the startup
* bench, whose operating point is at 0 V.
.param ns_gate  = {vdd < 1.7 ? 1.333 : (vdd > 1.9 ? 1.246 : 1.267)}
.param ns_vbp   = {vdd < 1.7 ? 0.754 : (vdd > 1.9 ? 1.257 : 1.095)}
.param ns_vbn   = {vdd < 1.7 ? 0.804 : (vdd > 1.9 ? 0.757 : 0.750)}
.param ns_vcasn = {vdd < 1.7 ? 1.466 : (vdd > 1.9 ? 1.309 : 1.336)}
.param ns_y1    = {vdd < 1.7 ? 1.142 : (vdd > 1.9 ? 1.047 : 1.102)}
.param ns_vcmfb = {vdd < 1.7 ? 0.600 : (vdd > 1.9 ? 1.079 : 0.890)}
.param ns_vref  = {vdd < 1.7 ? 1.270 : (vdd > 1.9 ? 1.120 : 1.203)}
.param ns_vc    = {vdd < 1.7 ? 1.052 : (vdd > 1.9 ? 0.935 : 0.998)}
.nodeset v(xdut.vgate)={ns_gate} v(xdut.gp)={ns_gate} v(xdut.gn)={ns_gate}
+ v(xdut.vbp)={ns_vbp} v(xdut.vbn)={ns_vbn} v(xdut.vcasn)={ns_vcasn} v(xdut.y1p)={ns_y1}
+ v(xdut.y1n)={ns_y1} v(xdut.vcmfb)={ns_vcmfb} v(outp)=0.9 v(outn)=0.9
+ v(xdut.vint)={ns_vref} v(xdut.xdcoc.vref)={ns_vref} v(xdut.xdcoc.vc)={ns_vc}
