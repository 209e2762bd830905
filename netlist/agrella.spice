* agrella: one channel of the Agrella baseband variable-gain amplifier (hand-written top level).
* Instances of the six leaf blocks only; each block's netlist is written by xschem
* (make netlist -> build/netlist/CELL.spice) and supplied by signoff from [library].
*
* Pins: vdd vss supply; inp inn differential input (AC-coupled inside, 0.9 V CM expected);
* outp outn differential output (0.9 V CM); ibias 20 uA sunk from a reference;
* g0..g11 thermometer gain pins (g[j] high routes segment 12-j to the load; code n raises g0..g(n-1),
* gain = -2 + n dB).
*
* Loop-break pins: the core brings each follower's drain out as d1p/d1n beside its load node y1p/y1n,
* and the replica brings its follower's gate out as vgr beside its servo output vgate. They are joined
* here; the stab bench joins them through its loop probes (Tian's method) instead.
* Inner nets (probed by the benches): gp gn (follower gates), vgate (gate level from the replica),
* vcmi (input common mode), vbp vbn (bias lines), vcasn (cascode gate), vcmfb (CMFB trim gate).
.subckt agrella vdd vss inp inn outp outn ibias g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11
Xin   inp inn gp gn vgate vcmi vss agrella_input
Xrep  vdd vss vbp vgate vcasn vbn vgate agrella_replica
Xcore vdd vss gp gn outp outn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 vbp vcasn vbn y1p y1n y1p y1n gl0 gl1 gl2 gl3 gl4 gl5 gl6 gl7 gl8 gl9 gl10 gl11 agrella_core
Xload vdd vss outp outn gl0 gl1 gl2 gl3 gl4 gl5 gl6 gl7 gl8 gl9 gl10 gl11 vbp vcmfb agrella_load
Xcmfb vdd vss outp outn vcmi vcmfb vbn agrella_cmfb
Xbias vdd vss ibias vbp vbn agrella_bias
.ends agrella
