* ------------------------------------------------------------------------------
* agrella_model.spice  Verilog-A model in place of the six blocks
* ------------------------------------------------------------------------------

.subckt agrella vdd vss inp inn outp outn ibias g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 dcoc_en dcoc_fast fast
Nva vdd vss inp inn outp outn ibias g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 dcoc_en dcoc_fast fast agrella_fit
.ends agrella
