* ------------------------------------------------------------------------------
* agrella_dcoc_removed.spice  the offset servo taken out
* ------------------------------------------------------------------------------
* Nothing on the outputs: no sense network, no injection drains. Only the loop-break node is
* held, so that the top level still solves.
.subckt agrella_dcoc vdd vss outp outn dcoc_en dcoc_fast vbn vbp vint vig
Rhold vint vss 1meg
.ends agrella_dcoc
