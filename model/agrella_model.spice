* agrella (model): the Verilog-A model agrella_va in place of the six blocks, with the top level's
* ports (netlist/agrella.spice), so that the benches' fixture takes it unchanged.
* Needs the compiled model loaded first: "pre_osdi build/model/agrella.osdi" in the deck's
* .control section (make model builds it), and a card .model agrella_fit agrella_va (...), which
* tools/model_bench.py fits at each corner and writes as agrella_fit.spice in its run folder.
.subckt agrella vdd vss inp inn outp outn ibias g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11
Nva vdd vss inp inn outp outn ibias g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 agrella_fit
.ends agrella
