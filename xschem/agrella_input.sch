v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agrella_input: AC coupling of the input pair into the follower gates gp/gn,
gate bias from vgate, input common mode sensed onto vcmi, and the
wake-up switches across the gate resistors (closed while fast is high).} -420 -720 0 0 0.4 0.4 {}
T {C1[0:3], C2[0:3]: 4 x cap_mim_m3_1 44.7 x 44.7 um (~4 pF each) = 16 pF per side.
With RB (~1 Mohm): high-pass ~10 kHz.} -60 -560 0 0 0.3 0.3 {}
T {RB1, RB2: res_xhigh_po W=0.35 L=147 (~1 Mohm):
gate bias from vgate; sets the ~10 kHz high-pass.} -60 -100 0 0 0.3 0.3 {}
T {RC1, RC2: res_high_po W=0.35 L=215 (~200 kohm):
inp/inn -> vcmi, the input common mode.} 520 -100 0 0 0.3 0.3 {}
C {devices/ipin.sym} -360 -560 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -360 -520 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -380 -480 0 0 {name=p3 lab=gp}
C {devices/opin.sym} -380 -440 0 0 {name=p4 lab=gn}
C {devices/ipin.sym} -360 -400 0 0 {name=p5 lab=vgate}
C {devices/opin.sym} -380 -360 0 0 {name=p6 lab=vcmi}
C {devices/iopin.sym} -380 -320 0 0 {name=p7 lab=vss}
C {devices/iopin.sym} -380 -280 0 0 {name=p8 lab=vdd}
C {devices/ipin.sym} -360 -240 0 0 {name=p9 lab=fast}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -380 0 0 {name=C1[0:3] model=cap_mim_m3_1 W=44.7 L=44.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -410 0 1 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 -350 0 1 {name=l2 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -380 0 0 {name=C2[0:3] model=cap_mim_m3_1 W=44.7 L=44.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -410 0 1 {name=l3 lab=inn}
C {devices/lab_pin.sym} 300 -350 0 1 {name=l4 lab=gn}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -200 2 0 {name=RB1 W=0.35 L=147 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l5 lab=vgate}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l6 lab=gp}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 300 -200 2 0 {name=RB2 W=0.35 L=147 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l8 lab=vgate}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l9 lab=gn}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -200 2 0 {name=RC1 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l11 lab=inp}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l12 lab=vcmi}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -200 2 0 {name=RC2 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l14 lab=inn}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l15 lab=vcmi}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l16 lab=vss}
T {Estimated wire loads (review R13): CW_gp/CW_gn 12 fF, ~100 um from this block's
coupling caps to the drawn core's follower gates at 0.12 fF/um.} 1100 -300 0 0 0.3 0.3 {}
C {devices/capa.sym} 1200 -100 0 0 {name=CW_gp m=1 value=12f}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=lcw1 lab=gp}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=lcw2 lab=vss}
C {devices/capa.sym} 1400 -100 0 0 {name=CW_gn m=1 value=12f}
C {devices/lab_pin.sym} 1400 -130 0 1 {name=lcw3 lab=gn}
C {devices/lab_pin.sym} 1400 -70 0 1 {name=lcw4 lab=vss}
T {Gate switches MP1/MN1 (gp) and MP2/MN2 (gn): transmission gates across RB1, RB2,
closed while fast is high (wake-up only).
MP pfet_01v8 W=2 L=0.15: vgate sits at 1.2-1.33 V, where an NMOS gate at 1.62 V
barely conducts, so the PMOS carries the current. On, MP || MN is 2.7-4.6 kohm
at vgate 1.3 V over ss/tt/ff, -40/85 C, and 7.5 kohm at 1.2 V (ss, -40 C,
1.62 V), against 10 kohm allowed (1 Mohm / 100): tau with 16 pF ~70 ns.
Not wider: the replica loop sees the 32 pF on vgate through them, and W=4
(2 kohm) cut its margin with the switches closed to 42 deg at tt.
MN nfet_01v8 W=1 L=0.15: helps at the fast corners and takes back part of
the PMOS's channel charge when the gate opens.
Open, both ends sit at vgate (Vds ~ 0): no channel current, and only the
drains' junctions leak onto gp/gn (under 1 pA, < 1 uV across 1 Mohm).
Minimum L keeps the ~3 fF each switch adds to its gate small.} -60 120 0 0 0.3 0.3 {}
T {Switch drive on vdd. The switches close at once and open slowly, so that
their channel and overlap charge spreads over the 16 pF coupling caps while
they still conduct: with 200 ps edges it kicked vgate by ~20 mV and left the
replica loop 5 mV off for ~1 us.
MPI/MNI: fastb, the PMOS gates. MNI nfet_01v8 W=0.42 L=0.15 closes;
MPI pfet_01v8 W=0.42 L=4 into CFB (cap_mim_m3_1 7 x 7 um, ~0.1 pF) opens
over an estimated 20-40 ns.
MPF/MNF: fastx, a plain inverter (pfet W=0.84, nfet W=0.42, L=0.15).
MPG/MNG: fastn, the NMOS gates. MPG pfet_01v8 W=0.84 L=0.15 closes;
MNG nfet_01v8 W=0.42 L=4 into CFN (cap_mim_m3_1 7 x 7 um) opens.} 620 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l17 lab=gp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=fastb}
C {devices/lab_pin.sym} 20 370 0 1 {name=l19 lab=vgate}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l21 lab=vgate}
C {devices/lab_pin.sym} -20 540 0 0 {name=l22 lab=fastn}
C {devices/lab_pin.sym} 20 570 0 1 {name=l23 lab=gp}
C {devices/lab_pin.sym} 20 540 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 1 {name=l25 lab=gn}
C {devices/lab_pin.sym} 280 400 0 0 {name=l26 lab=fastb}
C {devices/lab_pin.sym} 320 370 0 1 {name=l27 lab=vgate}
C {devices/lab_pin.sym} 320 400 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 540 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 1 {name=l29 lab=vgate}
C {devices/lab_pin.sym} 280 540 0 0 {name=l30 lab=fastn}
C {devices/lab_pin.sym} 320 570 0 1 {name=l31 lab=gn}
C {devices/lab_pin.sym} 320 540 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MPI W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 1 {name=l33 lab=fastb}
C {devices/lab_pin.sym} 680 400 0 0 {name=l34 lab=fast}
C {devices/lab_pin.sym} 720 370 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 720 400 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 540 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 510 0 1 {name=l37 lab=fastb}
C {devices/lab_pin.sym} 680 540 0 0 {name=l38 lab=fast}
C {devices/lab_pin.sym} 720 570 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 720 540 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=CFB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 370 0 1 {name=l41 lab=fastb}
C {devices/lab_pin.sym} 900 430 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=MPF W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l43 lab=fastx}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l44 lab=fast}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 540 0 0 {name=MNF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l47 lab=fastx}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l48 lab=fast}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1120 540 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MPG W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l51 lab=fastn}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l52 lab=fastx}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 540 0 0 {name=MNG W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l55 lab=fastn}
C {devices/lab_pin.sym} 1280 540 0 0 {name=l56 lab=fastx}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1320 540 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=CFN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 0 1 {name=l59 lab=fastn}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l60 lab=vss}
