* ------------------------------------------------------------------------------
* fixture.spice  application fixture shared by the benches
* ------------------------------------------------------------------------------
* Supply and bias ramp from vdd0 in tramp: the startup bench sets vdd0 = 0 after including this.
.param vdd0={vdd} tramp=1n
* A first guess for the operating point: the 1 Mohm res_xhigh_po gate resistors' voltage
* coefficient can overflow when Newton starts far away.
.nodeset v(xdut.vgate)=1.3 v(xdut.gp)=1.3 v(xdut.gn)=1.3
Vdd  vdd 0 pwl(0 {vdd0} {tramp} {vdd})
Ibias vdd ibias pwl(0 {20u*vdd0/vdd} {tramp} 20u)
Vcm  cm 0 0.9
* The differential source: two legs of 100 ohm, driven in opposite phase.
Rsp  sp inp 100
Rsn  sn inn 100
* Gain pins through 1 kohm.
Rg0  gsrc0 g0 1k
Rg1  gsrc1 g1 1k
Rg2  gsrc2 g2 1k
Rg3  gsrc3 g3 1k
Rg4  gsrc4 g4 1k
Rg5  gsrc5 g5 1k
Rg6  gsrc6 g6 1k
Rg7  gsrc7 g7 1k
Rg8  gsrc8 g8 1k
Rg9  gsrc9 g9 1k
Rg10 gsrc10 g10 1k
Rg11 gsrc11 g11 1k
* Servo and gate-switch pins through 1 kohm, as the gain pins.
Rden  dsrc_en dcoc_en 1k
Rdfs  dsrc_fast dcoc_fast 1k
Rfast fsrc fast 1k
Xdut vdd 0 inp inn outp outn ibias g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 dcoc_en dcoc_fast fast agrella
* The next stage: 200 fF on each output.
Cl1  outp 0 200f
Cl2  outn 0 200f
