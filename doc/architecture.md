# Agrella: blocks and ports as built

This page records the blocks as the schematics draw them. The plan they follow is the project's
architecture and budget document (blocks, ports, budgets), revised after the design review; where
the built blocks differ from the plan's port table, the difference and its reason are given here.

| cell | ports (in order) | differs from the plan |
|---|---|---|
| `agrella_input` | inp inn gp gn vgate vcmi vss vdd fast | `vdd` supplies the inverter of the fast-settle gates |
| `agrella_replica` | vdd vss vbp vgate vcasn vbn vgr | `vbn` feeds the replica's level-shift sink; `vgr` is the replica follower's gate, a loop-break pin joined to `vgate` in the top level |
| `agrella_core` (drawn: `layout/agrella_core.tcl`) | vdd vss gp gn outp outn g0..g11 vbp vcasn vbn d1p d1n y1p y1n gl0..gl11 | `vbn` feeds the level-shift sinks; `d1p d1n` (the followers' drains) and `y1p y1n` (their load nodes: I1 source and level shift) are loop-break pins, joined in the top level; `gl0..gl11` drive the load's partner switches from each segment's own driver (review R14) |
| `agrella_load` | vdd vss outp outn gl0..gl11 vbp vcmfb | the partners' switch gates `gl0..gl11` come from the core's segment drivers, not from the gain pins (review R14: one driver per segment for the segment and its partners); `vss` for the resistors' bodies and the estimated wire loads |
| `agrella_cmfb` | vdd vss outp outn vcmi vcmfb vbn | none |
| `agrella_bias` | vdd vss ibias vbp vbn | none |
| `agrella_dcoc` | vdd vss outp outn dcoc_en dcoc_fast vbn vbp vint vig | `vint` (the integrator's output) and `vig` (the injection pair's gate) are a loop-break pair, joined in the top level |
| `agrella` (top, `netlist/agrella.spice`) | vdd vss inp inn outp outn ibias g0..g11 dcoc_en dcoc_fast fast | none |

## Loop-break pins
No probe or ideal element sits inside a block. The four feedback loops that the benches measure
by Tian's method each pass through a joint between blocks, where the bench's own top level
(`benches/stab_top.spice`) puts its injection sources instead of the top level's plain joint:
- the follower loop (X -> M1 -> Y1 -> level shift -> Y2 -> M2 -> X), at the followers' drains
  (`d1p`-`y1p`, `d1n`-`y1n`), driven differentially and in common mode;
- the replica servo loop, at the replica follower's gate (`vgate`-`vgr`);
- the output common-mode loop, at the CMFB output (`vcmfb` between `agrella_cmfb` and `agrella_load`);
- the DC-offset servo loop, at the integrator's output (`vint`-`vig`), measured by the servo's
  own bench (`benches/dcoc_loop.sp`); the other three by the stab bench.

## The drawn core
`layout/agrella_core.tcl` (Magic's device generators, painted wires; `make layout`) draws the core
as its schematic stands; `signoff/agrella_core.toml` signs it off (DRC, LVS, C extraction and the
bandwidth row on the extracted core), and `signoff/agrella.toml` simulates every bench with the
extracted core in place of its schematic. Floorplan (`doc/layout.png`): the p half on the left,
the n half its mirror image; at the top the I1 PMOS array (both sides' 122 units in cross quads
about the centre, a ring of dummies, rows flipped in pairs so that y1p and y1n share channels
separated by a vdd track); below it M1p and M1n, each in its own isolated p-well over deep n-well
with its body on x, the two RS strips and the two CSX MIMs between them, point-symmetric; the
level-shift resistors and MIMs mirrored at the sides; in the centre the M2/M3 array (320 units in
cross quads, each side's and each segment's units centred on the array's centre, the odd groups'
centre-row units placed so that each side's centroid is exact; y2p and y2n separated by a vss
track); the segment switches and cascodes in slices beside the array, p slices on the left and n
slices on the right; the gain-pin drivers along the bottom edge, each with the inverter that drives its segment's output cascodes (cg). Every port is labelled on metal
in the top cell, and so are the inner nets that the benches read (xp xn y2p y2n a0p a0n boaop
boaon). The extraction keeps the schematic's net names; its devices are renumbered (one per
finger), so the benches read only nets in the core, and device margins come from the windows
bench on the schematic (`make windows`).

The extraction has no p-well/deep-n-well junction: the follower's body (x) misses ~30 fF a side
(see `signoff/pending` and `doc/crossings.md`).

## Numbers that moved from the plan (first cut, tt)
| quantity | plan | built | why |
|---|---|---|---|
| I1 | 300 uA | 360 uA (61 PMOS units incl. the level shift's 6 uA) | noise at ss 85 C: 21 nV/rtHz at 300 uA with RS 1.38 kohm |
| RS | ~1.3 kohm | ~1.15 kohm (two units in parallel) | same I1 RS product |
| M | 2 | 100/60 = 1.67 | output current stays 600 uA a side at the larger I1 |
| level shift | 0.2-0.25 V | 0.15 V | the I1 source kept < 0.4 V of Vsd at ss, 1.62 V with 0.22 V |
| PMOS unit | (not given) | pfet_01v8_lvt W=8 L=2 nf=2, 6 uA (first cut W=4) | partner ro >= 30 RL; W=8 for I1's headroom at ss 1.62 V (review R12: |Vdsat| 0.24 V against 0.34 V); one unit and one line vbp for I1 and the partners (failures F13) |
| CMFB | single stage, lvt pair, mirror load | an undegenerated lvt pair on one tail into a current-mirror stage that passes 1/16 of its current to vcmfb; Miller caps (50 fF) from vcmfb to the outputs; the trim one small device a side | the output common mode over mismatch (review R21): the pair's full gm divides the mirror's offset, and the 1/16 keeps the loop's Gm low enough for the Miller caps |
| replica | FVF half at I1/8 | at I1/10 (36 uA in M1R, 7 M2R units with the vcasn branch's 6 uA); low-Vdsat vcasn source and servo tail on their own line vbq; divider current returned (review R10, R15) | whole units; headroom at ss 1.62 V |
| vcasn | a replica unit and cascode | a cascode replica over a switch replica into the replica's X | node A at X: M3 copies M2 at equal Vds. SFDR at code 0, ss 85 C: 44.1 dBc with the first cut's fixed vcasn stack (a scratch transient at 288 mVppd out, not a bench run), 49.5 dBc in the sign-off run of commit 515580f |
| replica reference | mid-window | 10/19 = 0.526 Y1r (first cut 0.55) | M2's window against the output cascodes' at ss 85 C, with node A now held at X (review R12) |
| segment cascodes | (not given) | nfet_01v8_lvt L=0.25, 2 um a unit (first cut L=0.5, 1.5 um) | |Vdsat| 0.10 V at ss 85 C: the always-on cascode's margin at the 0.825 V trough (review R12) |
| RS capacitors | (none) | ~0.5 pF across RS (CSX1/CSX2, one each way round) | capacitive degeneration: the extracted core's bandwidth at ss 85 C (failures F12) |
| idle output cascodes | on vcasn | each segment's output cascodes driven by an inverter on its dump gate, supplied from vcasn: on vcasn while the segment steers, at vss while it dumps | a dumping segment's cascode turned on whenever the output fell below vcasn - Vth, which switched its source capacitance onto the output within each period (review R22) |
| partner drive | the gain pins | a NAND of gi and a copy of gi in each segment's driver (gl) | the output common mode after a gain change (review R14, failures F14) |
| servo integrator | C_I 2 x ~20 pF, differential, with its own CM hold | one 20 pF integrator (vint) against a reference vref made inside the block (8 pF), reset to vref while dcoc_en is low | a single-ended Gm1 with a mirror load defines its own level; vref is a scaled copy of Gm2's device, so Gm2's tail keeps ~0.45 V at every corner |
| servo Gm1 | lvt pair | nfet_01v8 W=20 L=15 under lvt cascodes, loads two pfet_01v8_lvt W=4 L=20 in series a side | lvt doubled the mismatch; without cascodes the pair's output conductance against vint's swing gave 2-3 mV of offset with no mismatch |
| servo fast mode | Gm1 x ~30 | a second pair (W=20 L=4, cascoded, own mirror W=48 L=4) on its own 10 uA tail, switched by dcoc_fast | the normal mirror keeps its level; fast-mode loop gain (failures F29) |
| servo tail | I_T ~44 uA, off with dcoc_en | 54 uA (27 vbn units); while dcoc_en is low it is dumped to vdd, not switched off | range at ff_cold (48.4 mV); switching the tail off kicked vbn by 28-36 mV (failures F28) |
| servo partners | PMOS partners of I_T/2 | 4 vbp units and a two-unit stack a side (27 uA) under lvt cascodes W=8 L=0.5, whose gates go to vdd while dcoc_en is low | bandwidth (failures F30) |
