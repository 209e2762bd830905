* ------------------------------------------------------------------------------
* agrella.spice  top level of one channel
* ------------------------------------------------------------------------------

* The core's d1p/d1n, the replica's vgr and the servo's vig are loop-break pins: joined here, and joined
* through Tian probes in the stab bench's own top level (benches/stab_top.spice).
.subckt agrella vdd vss inp inn outp outn ibias g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 dcoc_en dcoc_fast fast
Xin   inp inn gp gn vgate vcmi vss vdd fast agrella_input
Xrep  vdd vss vbp vgate vcasn vbn vgate agrella_replica
Xcore vdd vss gp gn outp outn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 vbp vcasn vbn y1p y1n y1p y1n gl0 gl1 gl2 gl3 gl4 gl5 gl6 gl7 gl8 gl9 gl10 gl11 agrella_core
Xload vdd vss outp outn gl0 gl1 gl2 gl3 gl4 gl5 gl6 gl7 gl8 gl9 gl10 gl11 vbp vcmfb agrella_load
Xcmfb vdd vss outp outn vcmi vcmfb vbn agrella_cmfb
Xbias vdd vss ibias vbp vbn agrella_bias
Xdcoc vdd vss outp outn dcoc_en dcoc_fast vbn vbp vint vint agrella_dcoc
.ends agrella
