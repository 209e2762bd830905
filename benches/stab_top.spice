* ------------------------------------------------------------------------------
* stab_top.spice  top level with loop probes for stab
* ------------------------------------------------------------------------------
.subckt agrella vdd vss inp inn outp outn ibias g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 dcoc_en dcoc_fast fast
Xin   inp inn gp gn vgate vcmi vss vdd fast agrella_input
Xrep  vdd vss vbp vgate vcasn vbn vgr agrella_replica
Xcore vdd vss gp gn outp outn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 vbp vcasn vbn d1p d1n y1p y1n gl0 gl1 gl2 gl3 gl4 gl5 gl6 gl7 gl8 gl9 gl10 gl11 agrella_core
Xload vdd vss outp outn gl0 gl1 gl2 gl3 gl4 gl5 gl6 gl7 gl8 gl9 gl10 gl11 vbp vcmfbl agrella_load
Xcmfb vdd vss outp outn vcmi vcmfb vbn agrella_cmfb
Xbias vdd vss ibias vbp vbn agrella_bias
Xdcoc vdd vss outp outn dcoc_en dcoc_fast vbn vbp vint vig agrella_dcoc
* Follower loop probes (one per half; the deck drives them in opposite or in equal phase).
Vfp y1p d1p dc 0 ac 0
Ifp 0 y1p dc 0 ac 0
Vfn y1n d1n dc 0 ac 0
Ifn 0 y1n dc 0 ac 0
* Replica servo loop probe.
Vrp vgate vgr dc 0 ac 0
Irp 0 vgate dc 0 ac 0
* Output common-mode loop probe.
Vcp vcmfb vcmfbl dc 0 ac 0
Icp 0 vcmfb dc 0 ac 0
* DC-offset servo loop probe.
Vdp vint vig dc 0 ac 0
Idp 0 vint dc 0 ac 0
.ends agrella
