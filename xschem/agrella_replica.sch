v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agrella_replica: a scaled copy of a core follower half at I1/10. A two-stage servo moves vgate
until the follower's source xr equals ref = 0.55 y1r, a tap of a divider across y1r; vgate biases the
gates of the input followers. Also the cascode gate vcasn. The follower's gate is the separate pin vgr
(loop break for the stability bench); the top level joins it to vgate.} -540 -1020 0 0 0.4 0.4 {}
T {Follower half at I1/10 (36 uA): M1R nfet_01v8_lvt W=4.8 L=0.35
(48 x 36/360), body tied to its source xr as in the core.
MI1R[0:6]: 7 PMOS units (6 to M1R, 1 to the level shift);
PMOS unit pfet_01v8_lvt W=4 L=2 nf=2 as in the core.
M2R[0:6]: 7 unit mirror devices nfet_01v8 W=0.5 L=1.2 (42 uA:
36 from M1R and 6 from the vcasn branch, 6 uA a unit as in the core).
Same 0.15 V level shift as the core: RLSR res_high_po W=0.69 L=52,
MLSR[0:2] 3 bias units, CLSR cap_mim_m3_1 14 x 14 um.} -100 -160 0 0 0.3 0.3 {}
T {Reference RD[0:19]: 20 res_high_po W=0.35 L=20 units,
tap after 9: ref = 0.55 y1r. With node A following X (vcasn below),
0.6 y1r gave the best least SFDR at code 0 over the corners (46 dBc)
but left the output cascodes out of saturation at the 0.825 V trough at
ss (compliance -28 mV); 0.55 y1r: 44.6 dBc least (ss -40 C, sign-off
run of 515580f), compliance 27.6 mV or more.} 820 -160 0 0 0.3 0.3 {}
T {Servo stage 1: pfet_01v8_lvt pair MPA/MPB W=4 L=1 on a 2-unit
vbp tail MST[0:1] (12 uA), xr on the diode side;
NMOS mirror MNA/MNB nfet_01v8 W=2 L=2.
Stage 2: MN2 nfet_01v8 W=2 L=0.5 common source, MP2[0:1]
2 PMOS units load; CM cap_mim_m3_1 20 x 20 um (~0.8 pF)
Miller cap between vgate and s1.} 1500 -160 0 0 0.3 0.3 {}
T {vcasn: 1 PMOS unit MCB0 (6 uA) into a diode-connected cascode
replica MCB1 nfet_01v8_lvt W=1.5 L=0.5 (one unit's share of a segment
cascode) over a switch replica MCB2 nfet_01v8 W=1 L=0.15 (gate vdd)
into xr: vcasn = X + Vgs,casc + Vds,sw, so each segment's node A sits
at the feedback devices' drain voltage X and M3 copies M2 at equal Vds.} 2700 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -860 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -820 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -480 -780 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -500 -740 0 0 {name=p4 lab=vgate}
C {devices/opin.sym} -500 -700 0 0 {name=p5 lab=vcasn}
C {devices/ipin.sym} -480 -660 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -480 -620 0 0 {name=p7 lab=vgr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -640 0 0 {name=MI1R[0:6] W=4 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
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
C {sky130_fd_pr/res_high_po.sym} 900 -540 2 0 {name=RD[0:8] W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l22 lab=y1r,rd1,rd2,rd3,rd4,rd5,rd6,rd7,rd8}
C {devices/lab_pin.sym} 900 -510 0 1 {name=l23 lab=rd1,rd2,rd3,rd4,rd5,rd6,rd7,rd8,ref}
C {devices/lab_pin.sym} 920 -540 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -320 2 0 {name=RD[9:19] W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -350 0 1 {name=l25 lab=ref,rd10,rd11,rd12,rd13,rd14,rd15,rd16,rd17,rd18,rd19}
C {devices/lab_pin.sym} 900 -290 0 1 {name=l26 lab=rd10,rd11,rd12,rd13,rd14,rd15,rd16,rd17,rd18,rd19,vss}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -720 0 0 {name=MST[0:1] W=4 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1760 -690 0 1 {name=l28 lab=st}
C {devices/lab_pin.sym} 1720 -720 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 1760 -750 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1760 -720 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -540 0 0 {name=MPA W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -510 0 1 {name=l32 lab=s1d}
C {devices/lab_pin.sym} 1580 -540 0 0 {name=l33 lab=xr}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l34 lab=st}
C {devices/lab_pin.sym} 1620 -540 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -540 0 0 {name=MPB W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 -510 0 1 {name=l36 lab=s1}
C {devices/lab_pin.sym} 1860 -540 0 0 {name=l37 lab=ref}
C {devices/lab_pin.sym} 1900 -570 0 1 {name=l38 lab=st}
C {devices/lab_pin.sym} 1900 -540 0 1 {name=l39 lab=vdd}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -540 0 0 {name=MP2[0:1] W=4 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -510 0 1 {name=l48 lab=vgate}
C {devices/lab_pin.sym} 2180 -540 0 0 {name=l49 lab=vbp}
C {devices/lab_pin.sym} 2220 -570 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 2220 -540 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -320 0 0 {name=MN2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -350 0 1 {name=l52 lab=vgate}
C {devices/lab_pin.sym} 2180 -320 0 0 {name=l53 lab=s1}
C {devices/lab_pin.sym} 2220 -290 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2220 -320 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 -430 0 0 {name=CM model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -460 0 1 {name=l56 lab=vgate}
C {devices/lab_pin.sym} 2460 -400 0 1 {name=l57 lab=s1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -720 0 0 {name=MCB0 W=4 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -690 0 1 {name=l58 lab=vcasn}
C {devices/lab_pin.sym} 2780 -720 0 0 {name=l59 lab=vbp}
C {devices/lab_pin.sym} 2820 -750 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 2820 -720 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -520 0 0 {name=MCB1 W=1.5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -550 0 1 {name=l62 lab=vcasn}
C {devices/lab_pin.sym} 2780 -520 0 0 {name=l63 lab=vcasn}
C {devices/lab_pin.sym} 2820 -490 0 1 {name=l64 lab=cb}
C {devices/lab_pin.sym} 2820 -520 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -320 0 0 {name=MCB2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -350 0 1 {name=l66 lab=cb}
C {devices/lab_pin.sym} 2780 -320 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2820 -290 0 1 {name=l68 lab=xr}
C {devices/lab_pin.sym} 2820 -320 0 1 {name=l69 lab=vss}
