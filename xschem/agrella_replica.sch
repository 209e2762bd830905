v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agrella_replica: a scaled copy of a core follower half at I1/10. A two-stage servo moves vgate
until the follower's source xr equals ref = 0.632 y2r, a tap of a divider across y2r; vgate biases the
gates of the input followers. Also the cascode gate vcasn. The follower's gate is the separate pin vgr
(loop break for the stability bench); the top level joins it to vgate.} -540 -1020 0 0 0.4 0.4 {}
T {Follower half at I1/10 (36 uA): M1R nfet_01v8_lvt W=4.8 L=0.35
(48 x 36/360), body tied to its source xr as in the core.
MI1R[0:6]: 7 PMOS units (6 to M1R, 1 to the level shift);
PMOS unit pfet_01v8_lvt W=8 L=2 nf=2 on vbp, as the core's I1 units.
MDC pfet_01v8_lvt W=4 L=2 nf=2 (half a unit, ~3 uA) on vbp: returns the
current that the divider RD draws from y2r (y2r / ~0.36 Mohm, 2.4-3.2 uA
over the corners), so RLSR carries the core's 6 uA, M1R carries the
core's M1 density and M2R the
core's M2 density within ~1.5 % (review R15: without it M2R ran at
5.5 against 5.93 uA a unit at ss 85 C).
M2R[0:6]: 7 unit mirror devices nfet_01v8 W=0.5 L=1.2 (42 uA:
36 from M1R and 6 from the vcasn branch, 6 uA a unit as in the core).
Same 0.15 V level shift as the core: RLSR res_high_po W=0.69 L=52,
MLSR[0:2] 3 bias units, CLSR cap_mim_m3_1 14 x 14 um.} -100 -160 0 0 0.3 0.3 {}
T {Reference RD[0:18]: 19 res_high_po W=0.35 L=20 units across y2r
(the M2R gate, ~Vgs2), tap after 7: ref = 12/19 = 0.632 y2r. X sits at
ref: M2's window (X - Vdsat2) wants it high, the output cascodes'
(0.825 V trough - A - Vds,sw - Vdsat,casc, with A = X) want it low.
Taken from y1r (= y2r + the level shift, whose res_high_po moves with
the R corner) X rose with high R and fell with low R: 0.55 y1r left the
always-on cascode 21 mV at ss 85 C (high R) and 0.526 y1r left M2 22 mV
at ss with low R, where SFDR at code 0 fell to 41.2 dBc (windows bench,
crossing ss_lowrc; failures F16). From y2r, X no longer moves with R.} 820 -160 0 0 0.3 0.3 {}
T {Servo stage 1: pfet_01v8_lvt pair MPA/MPB W=4 L=1, bodies tied to
their common source st (removes ~30-50 mV of body effect from the
pair's Vsg, so st sits lower and the tail keeps its headroom, review
R10), on a tail MST_0, MST_1 of two low-Vdsat units on vbq (~12 uA),
xr on the diode side; NMOS mirror MNA/MNB nfet_01v8 W=2 L=2.
Stage 2: MN2 nfet_01v8 W=2 L=0.5 common source, load MP2_0, MP2_1
2 PMOS units W=8 L=2 nf=2 on vbp; CM cap_mim_m3_1 24 x 24 um (~1.2 pF)
Miller cap between vgate and s1. CM was 20 x 20 um while the old tail sat in
triode at ss (4.5-5 uA of 6 a unit); with the tail saturated the pair's gm
rose ~20 % and pm_replica fell to 59.7 deg at ss -40 C: 24 x 24 um brings the
loop's unity gain back to ~9 MHz.
MST_0/1 and MP2_0/1 are separate instances without a bus index so that
the stab bench can probe each one's Vds - Vdsat.} 1500 -160 0 0 0.3 0.3 {}
T {vcasn: MCB0 (~6 uA) into the cascode replica MCB1 nfet_01v8_lvt W=2 L=0.25
(one unit's share of a segment cascode) over a switch replica MCB2
nfet_01v8 W=1 L=0.15 (gate vdd) into xr: vcasn = X + Vgs,casc + Vds,sw,
so each steering segment's node A sits at the feedback devices' drain
voltage X and M3 copies M2 at equal Vds.
MCB0 sits only 0.12 V below vdd at ss -40 C 1.62 V (vcasn ~1.49 V): a
low-Vdsat PMOS, pfet_01v8_lvt W=192 L=4 nf=24 (|Vdsat| 0.06-0.09 V at
6 uA, ss), biased by its own diode MBQ (same device) fed 6 uA by MQN[0:2]
(3 bias units on vbn): line vbq. The W=8 unit (Vdsat 0.18-0.25 V) left
MCB0 in triode, carrying 4.7-5.4 uA of 6 (review R10). L=4 for output
resistance: at 0.12 V the mirror still gives 95 % of its current.
RV[0:3]: 4 res_high_po W=0.35 L=20 (~75 kohm) from vcasn down to MCB1's
drain cdn: MCB1's Vds is Vgs - 0.4 V ~ 0.3 V, as the core's conducting
cascodes (outputs at 0.9 V); as a plain diode (Vds ~0.7 V) its output
conductance put node A 10-17 mV below X at tt and ff.
CV cap_mim_m3_1 40 x 40 um (~3.2 pF) vcasn to vss: doubles vcasn's
capacitance (~2 pF of cascode gates), so a code step's charge through
the cascodes' Cgs moves vcasn half as far; pole 1/gm(MCB1) x 5 pF ~3 MHz.} 2700 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -860 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -820 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -480 -780 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -500 -740 0 0 {name=p4 lab=vgate}
C {devices/opin.sym} -500 -700 0 0 {name=p5 lab=vcasn}
C {devices/ipin.sym} -480 -660 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -480 -620 0 0 {name=p7 lab=vgr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -640 0 0 {name=MI1R[0:6] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l1 lab=y1r}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -640 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -440 0 0 {name=M1R W=4.8 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l5 lab=y1r}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l6 lab=vgr}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l7 lab=xr}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l8 lab=xr}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=M2R[0:6] W=0.5 L=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l9 lab=xr}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l10 lab=y2r}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -540 2 0 {name=RLSR W=0.69 L=52 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l13 lab=y1r}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l14 lab=y2r}
C {devices/lab_pin.sym} 340 -540 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -540 0 0 {name=CLSR model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -570 0 1 {name=l16 lab=y1r}
C {devices/lab_pin.sym} 540 -510 0 1 {name=l17 lab=y2r}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=MLSR[0:2] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l18 lab=y2r}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l19 lab=vbn}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -540 2 0 {name=RD[0:6] W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l22 lab=y2r,rd1,rd2,rd3,rd4,rd5,rd6}
C {devices/lab_pin.sym} 900 -510 0 1 {name=l23 lab=rd1,rd2,rd3,rd4,rd5,rd6,ref}
C {devices/lab_pin.sym} 920 -540 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -320 2 0 {name=RD[7:18] W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -350 0 1 {name=l25 lab=ref,rd8,rd9,rd10,rd11,rd12,rd13,rd14,rd15,rd16,rd17,rd18}
C {devices/lab_pin.sym} 900 -290 0 1 {name=l26 lab=rd8,rd9,rd10,rd11,rd12,rd13,rd14,rd15,rd16,rd17,rd18,vss}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -540 0 0 {name=MPA W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -510 0 1 {name=l32 lab=s1d}
C {devices/lab_pin.sym} 1580 -540 0 0 {name=l33 lab=xr}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l34 lab=st}
C {devices/lab_pin.sym} 1620 -540 0 1 {name=l35 lab=st}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -540 0 0 {name=MPB W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 -510 0 1 {name=l36 lab=s1}
C {devices/lab_pin.sym} 1860 -540 0 0 {name=l37 lab=ref}
C {devices/lab_pin.sym} 1900 -570 0 1 {name=l38 lab=st}
C {devices/lab_pin.sym} 1900 -540 0 1 {name=l39 lab=st}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -320 0 0 {name=MNA W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -350 0 1 {name=l40 lab=s1d}
C {devices/lab_pin.sym} 1580 -320 0 0 {name=l41 lab=s1d}
C {devices/lab_pin.sym} 1620 -290 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1620 -320 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -320 0 0 {name=MNB W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -350 0 1 {name=l44 lab=s1}
C {devices/lab_pin.sym} 1860 -320 0 0 {name=l45 lab=s1d}
C {devices/lab_pin.sym} 1900 -290 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1900 -320 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -320 0 0 {name=MN2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -350 0 1 {name=l52 lab=vgate}
C {devices/lab_pin.sym} 2180 -320 0 0 {name=l53 lab=s1}
C {devices/lab_pin.sym} 2220 -290 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2220 -320 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 -430 0 0 {name=CM model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -460 0 1 {name=l56 lab=vgate}
C {devices/lab_pin.sym} 2460 -400 0 1 {name=l57 lab=s1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -520 0 0 {name=MCB1 W=2 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -550 0 1 {name=l62 lab=cdn}
C {devices/lab_pin.sym} 2780 -520 0 0 {name=l63 lab=vcasn}
C {devices/lab_pin.sym} 2820 -490 0 1 {name=l64 lab=cb}
C {devices/lab_pin.sym} 2820 -520 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -320 0 0 {name=MCB2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -350 0 1 {name=l66 lab=cb}
C {devices/lab_pin.sym} 2780 -320 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2820 -290 0 1 {name=l68 lab=xr}
C {devices/lab_pin.sym} 2820 -320 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -720 0 0 {name=MST_0 W=192 L=4 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1760 -690 0 1 {name=lq1 lab=st}
C {devices/lab_pin.sym} 1720 -720 0 0 {name=lq2 lab=vbq}
C {devices/lab_pin.sym} 1760 -750 0 1 {name=lq3 lab=vdd}
C {devices/lab_pin.sym} 1760 -720 0 1 {name=lq4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -720 0 0 {name=MST_1 W=192 L=4 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -690 0 1 {name=lq5 lab=st}
C {devices/lab_pin.sym} 1880 -720 0 0 {name=lq6 lab=vbq}
C {devices/lab_pin.sym} 1920 -750 0 1 {name=lq7 lab=vdd}
C {devices/lab_pin.sym} 1920 -720 0 1 {name=lq8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -540 0 0 {name=MP2_0 W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -510 0 1 {name=lq9 lab=vgate}
C {devices/lab_pin.sym} 2180 -540 0 0 {name=lq10 lab=vbp}
C {devices/lab_pin.sym} 2220 -570 0 1 {name=lq11 lab=vdd}
C {devices/lab_pin.sym} 2220 -540 0 1 {name=lq12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 -540 0 0 {name=MP2_1 W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2360 -510 0 1 {name=lq13 lab=vgate}
C {devices/lab_pin.sym} 2320 -540 0 0 {name=lq14 lab=vbp}
C {devices/lab_pin.sym} 2360 -570 0 1 {name=lq15 lab=vdd}
C {devices/lab_pin.sym} 2360 -540 0 1 {name=lq16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -720 0 0 {name=MCB0 W=192 L=4 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -690 0 1 {name=lq17 lab=vcasn}
C {devices/lab_pin.sym} 2780 -720 0 0 {name=lq18 lab=vbq}
C {devices/lab_pin.sym} 2820 -750 0 1 {name=lq19 lab=vdd}
C {devices/lab_pin.sym} 2820 -720 0 1 {name=lq20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -720 0 0 {name=MBQ W=192 L=4 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -690 0 1 {name=lq21 lab=vbq}
C {devices/lab_pin.sym} 3280 -720 0 0 {name=lq22 lab=vbq}
C {devices/lab_pin.sym} 3320 -750 0 1 {name=lq23 lab=vdd}
C {devices/lab_pin.sym} 3320 -720 0 1 {name=lq24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -420 0 0 {name=MQN[0:2] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -450 0 1 {name=lq25 lab=vbq}
C {devices/lab_pin.sym} 3280 -420 0 0 {name=lq26 lab=vbn}
C {devices/lab_pin.sym} 3320 -390 0 1 {name=lq27 lab=vss}
C {devices/lab_pin.sym} 3320 -420 0 1 {name=lq28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -640 0 0 {name=MDC W=4 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 160 -610 0 1 {name=lq29 lab=y2r}
C {devices/lab_pin.sym} 120 -640 0 0 {name=lq30 lab=vbp}
C {devices/lab_pin.sym} 160 -670 0 1 {name=lq31 lab=vdd}
C {devices/lab_pin.sym} 160 -640 0 1 {name=lq32 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3000 -620 2 0 {name=RV[0:3] W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -650 0 1 {name=lq33 lab=vcasn,rv1,rv2,rv3}
C {devices/lab_pin.sym} 3000 -590 0 1 {name=lq34 lab=rv1,rv2,rv3,cdn}
C {devices/lab_pin.sym} 3020 -620 0 1 {name=lq35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -600 0 0 {name=CV model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -630 0 1 {name=lq36 lab=vcasn}
C {devices/lab_pin.sym} 3600 -570 0 1 {name=lq37 lab=vss}
