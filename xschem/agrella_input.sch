v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agrella_input: AC coupling of the input pair into the follower gates gp/gn,
gate bias from vgate, input common mode sensed onto vcmi.} -420 -720 0 0 0.4 0.4 {}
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
