* The stab bench's own top level (bench side, outside the IP): a stand-in for the subcircuit
* agrella of netlist/agrella.spice, with the same name, ports, block instances and net names, so
* that benches/fixture.spice (which instantiates agrella as Xdut) drives it unchanged and inner
* nets read as in every other bench (xdut.vcmfb, xdut.vgate, xdut.xrep.s1, xdut.y1p, ...).
* benches/stab.sp includes this file in place of netlist/agrella.spice; no deck includes both.
* tests/test_stab_method.py checks that its instances match netlist/agrella.spice's.
* Where agrella joins a loop-break pin to its partner, this top level joins them through a loop
* probe for Tian's method instead (M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for
* small-signal stability", IEEE Circuits and Devices Magazine, 2001): a series voltage source
* (0 V DC) and a shunt current source (0 A DC) into its + node. Both carry no DC, so the operating
* point is that of agrella; each has AC 0 until the deck's .control alters it. No probe stands
* inside a block: every probe sits in a joint between two blocks' pins.
*
* Break points (the + node of each series source is the node that the current source feeds and
* that the deck reads):
*   follower loop, each half: core pin y1p/y1n (I1 source and level shift) | core pin d1p/d1n
*     (follower M1's drain)               Vfp y1p d1p, Ifp -> y1p;  Vfn y1n d1n, Ifn -> y1n
*   replica servo loop: replica output vgate (also feeds agrella_input's gate resistors) |
*     replica pin vgr (its follower's gate)                          Vrp vgate vgr, Irp -> vgate
*   output common-mode loop: CMFB output vcmfb | the load's trim gates vcmfbl
*                                                                   Vcp vcmfb vcmfbl, Icp -> vcmfb
.subckt agrella vdd vss inp inn outp outn ibias g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11
Xin   inp inn gp gn vgate vcmi vss agrella_input
Xrep  vdd vss vbp vgate vcasn vbn vgr agrella_replica
Xcore vdd vss gp gn outp outn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 vbp vcasn vbn d1p d1n y1p y1n gl0 gl1 gl2 gl3 gl4 gl5 gl6 gl7 gl8 gl9 gl10 gl11 agrella_core
Xload vdd vss outp outn gl0 gl1 gl2 gl3 gl4 gl5 gl6 gl7 gl8 gl9 gl10 gl11 vbp vcmfbl agrella_load
Xcmfb vdd vss outp outn vcmi vcmfb vbn agrella_cmfb
Xbias vdd vss ibias vbp vbn agrella_bias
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
.ends agrella
