v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agrella_cmfb: output common-mode loop. The resistive sense vcms of outp/outn is compared
with vcmi; vcmfb drives the trim units of the load.} -760 -860 0 0 0.4 0.4 {}
T {Sense RS[1:4] (outp) and RS[5:8] (outn): 4 res_high_po W=0.35 L=20
in series per side (~83 kohm, >= 30 RL).
vcms is the output common mode.} -500 -140 0 0 0.3 0.3 {}
T {MA, MB: nfet_01v8_lvt W=4 L=1, lvt so the pair works
at 0.9 V input CM at ss_cold (review R8).
vcms on the diode side, so vcmfb rises with the output CM.} 560 -240 0 0 0.3 0.3 {}
T {ML1, ML2: pfet_01v8_lvt W=10 L=2 nf=2: current density
of the vbp diode, so vcmfb sits near vbp.} 560 -500 0 0 0.3 0.3 {}
T {Split tails MTA[0:7] on sa, MTB[0:7] on sb: 8 bias units each (16 uA).
RDG res_high_po W=0.35 L=215 (~200 kohm) between the sources sa, sb
degenerates the pair: Gm ~10 uS keeps the loop's unity gain below the
output common-mode pole without a large capacitor (the undegenerated
pair made the CM loop oscillate).} 560 0 0 0 0.3 0.3 {}
T {CCP, CCN cap_mim_m3_1 5 x 5 um (~50 fF) from vcmfb to each output:
Miller compensation around the trim devices (pole splitting). A 1.25 pF
cap from vcmfb to vdd left 18 deg of margin: the output common-mode pole
(~2 MHz) sat below the loop's unity gain. Differentially vcmfb is quiet,
so each cap loads its output by 50 fF (counted in the bandwidth).} 1300 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -720 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -720 -660 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -620 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -700 -580 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -700 -540 0 0 {name=p5 lab=vcmi}
C {devices/opin.sym} -720 -500 0 0 {name=p6 lab=vcmfb}
C {devices/ipin.sym} -700 -460 0 0 {name=p7 lab=vbn}
C {sky130_fd_pr/res_high_po.sym} -400 -240 2 0 {name=RS[1:4] W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -270 0 1 {name=l1 lab=outp,s1,s2,s3}
C {devices/lab_pin.sym} -400 -210 0 1 {name=l2 lab=s1,s2,s3,vcms}
C {devices/lab_pin.sym} -380 -240 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -100 -240 2 0 {name=RS[5:8] W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 -270 0 1 {name=l4 lab=outn,t1,t2,t3}
C {devices/lab_pin.sym} -100 -210 0 1 {name=l5 lab=t1,t2,t3,vcms}
C {devices/lab_pin.sym} -80 -240 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MA W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l7 lab=da}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l8 lab=vcms}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l9 lab=sa}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -200 0 0 {name=MB W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 -230 0 1 {name=l11 lab=vcmfb}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l12 lab=vcmi}
C {devices/lab_pin.sym} 460 -170 0 1 {name=l13 lab=sb}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -460 0 0 {name=ML1 W=10 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l15 lab=da}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l16 lab=da}
C {devices/lab_pin.sym} 220 -490 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 220 -460 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -460 0 0 {name=ML2 W=10 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 -430 0 1 {name=l19 lab=vcmfb}
C {devices/lab_pin.sym} 420 -460 0 0 {name=l20 lab=da}
C {devices/lab_pin.sym} 460 -490 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 460 -460 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 320 -80 2 0 {name=RDG W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l29 lab=sa}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l30 lab=sb}
C {devices/lab_pin.sym} 340 -80 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MTA[0:7] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l23 lab=sa}
C {devices/lab_pin.sym} 180 60 0 0 {name=l24 lab=vbn}
C {devices/lab_pin.sym} 220 90 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 220 60 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 60 0 0 {name=MTB[0:7] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 30 0 1 {name=l32 lab=sb}
C {devices/lab_pin.sym} 420 60 0 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 460 90 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 460 60 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -460 0 0 {name=CCP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -490 0 1 {name=l27 lab=vcmfb}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l28 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -340 0 0 {name=CCN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l27b lab=vcmfb}
C {devices/lab_pin.sym} 1200 -310 0 1 {name=l28b lab=outn}
