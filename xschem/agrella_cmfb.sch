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
T {MA, MB: nfet_01v8_lvt W=16 L=0.5, lvt so the pair works
at 0.9 V input CM at ss_cold (review R8). W/L 32 (was 4/1) puts the
pair near weak inversion: its Vgs falls ~90 mV, lifting sa/sb and the
tails' Vds - Vdsat from +11 to ~+110 mV at ss 85 C (review R11); the
gate area (8 um2) stays small for the sense node vcms.
vcms on the diode side, so vcmfb rises with the output CM.} 560 -240 0 0 0.3 0.3 {}
T {ML1, ML2: pfet_01v8_lvt W=10 L=2 nf=2 at 16 uA (1.6 uA/um). With the pair
balanced, vcmfb sits at ML's Vsg, where the load's trim devices (W=4 L=0.5)
take their ~60 uA: the loop needs little input error (vocm_err_mv 6-13 mV
over the corners in the stab bench).} 560 -500 0 0 0.3 0.3 {}
T {Split tails MTA_0..MTA_7 on sa, MTB_0..MTB_7 on sb: 8 bias units each (16 uA),
separate instances without a bus index so that the stab bench can probe each
one's Vds - Vdsat (margin_tail_mv). Open (docs/failures.md F18): with split tails
a tail or mirror mismatch dI becomes an input offset dI / Gm (Gm ~10 uS); over 30
mismatch samples the output common mode is up to 80 mV off 0.9 V.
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MA W=16 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l7 lab=da}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l8 lab=vcms}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l9 lab=sa}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -200 0 0 {name=MB W=16 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -460 0 0 {name=CCP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -490 0 1 {name=l27 lab=vcmfb}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l28 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -340 0 0 {name=CCN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l27b lab=vcmfb}
C {devices/lab_pin.sym} 1200 -310 0 1 {name=l28b lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=MTA_0 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 170 0 1 {name=lt1 lab=sa}
C {devices/lab_pin.sym} -420 200 0 0 {name=lt2 lab=vbn}
C {devices/lab_pin.sym} -380 230 0 1 {name=lt3 lab=vss}
C {devices/lab_pin.sym} -380 200 0 1 {name=lt4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -280 200 0 0 {name=MTA_1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -260 170 0 1 {name=lt5 lab=sa}
C {devices/lab_pin.sym} -300 200 0 0 {name=lt6 lab=vbn}
C {devices/lab_pin.sym} -260 230 0 1 {name=lt7 lab=vss}
C {devices/lab_pin.sym} -260 200 0 1 {name=lt8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -160 200 0 0 {name=MTA_2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 170 0 1 {name=lt9 lab=sa}
C {devices/lab_pin.sym} -180 200 0 0 {name=lt10 lab=vbn}
C {devices/lab_pin.sym} -140 230 0 1 {name=lt11 lab=vss}
C {devices/lab_pin.sym} -140 200 0 1 {name=lt12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -40 200 0 0 {name=MTA_3 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 170 0 1 {name=lt13 lab=sa}
C {devices/lab_pin.sym} -60 200 0 0 {name=lt14 lab=vbn}
C {devices/lab_pin.sym} -20 230 0 1 {name=lt15 lab=vss}
C {devices/lab_pin.sym} -20 200 0 1 {name=lt16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 340 0 0 {name=MTA_4 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 310 0 1 {name=lt17 lab=sa}
C {devices/lab_pin.sym} -420 340 0 0 {name=lt18 lab=vbn}
C {devices/lab_pin.sym} -380 370 0 1 {name=lt19 lab=vss}
C {devices/lab_pin.sym} -380 340 0 1 {name=lt20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -280 340 0 0 {name=MTA_5 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -260 310 0 1 {name=lt21 lab=sa}
C {devices/lab_pin.sym} -300 340 0 0 {name=lt22 lab=vbn}
C {devices/lab_pin.sym} -260 370 0 1 {name=lt23 lab=vss}
C {devices/lab_pin.sym} -260 340 0 1 {name=lt24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -160 340 0 0 {name=MTA_6 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 310 0 1 {name=lt25 lab=sa}
C {devices/lab_pin.sym} -180 340 0 0 {name=lt26 lab=vbn}
C {devices/lab_pin.sym} -140 370 0 1 {name=lt27 lab=vss}
C {devices/lab_pin.sym} -140 340 0 1 {name=lt28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -40 340 0 0 {name=MTA_7 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 310 0 1 {name=lt29 lab=sa}
C {devices/lab_pin.sym} -60 340 0 0 {name=lt30 lab=vbn}
C {devices/lab_pin.sym} -20 370 0 1 {name=lt31 lab=vss}
C {devices/lab_pin.sym} -20 340 0 1 {name=lt32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MTB_0 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=lt33 lab=sb}
C {devices/lab_pin.sym} 880 200 0 0 {name=lt34 lab=vbn}
C {devices/lab_pin.sym} 920 230 0 1 {name=lt35 lab=vss}
C {devices/lab_pin.sym} 920 200 0 1 {name=lt36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 200 0 0 {name=MTB_1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 170 0 1 {name=lt37 lab=sb}
C {devices/lab_pin.sym} 1000 200 0 0 {name=lt38 lab=vbn}
C {devices/lab_pin.sym} 1040 230 0 1 {name=lt39 lab=vss}
C {devices/lab_pin.sym} 1040 200 0 1 {name=lt40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 200 0 0 {name=MTB_2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 170 0 1 {name=lt41 lab=sb}
C {devices/lab_pin.sym} 1120 200 0 0 {name=lt42 lab=vbn}
C {devices/lab_pin.sym} 1160 230 0 1 {name=lt43 lab=vss}
C {devices/lab_pin.sym} 1160 200 0 1 {name=lt44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=MTB_3 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 1 {name=lt45 lab=sb}
C {devices/lab_pin.sym} 1240 200 0 0 {name=lt46 lab=vbn}
C {devices/lab_pin.sym} 1280 230 0 1 {name=lt47 lab=vss}
C {devices/lab_pin.sym} 1280 200 0 1 {name=lt48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 340 0 0 {name=MTB_4 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 310 0 1 {name=lt49 lab=sb}
C {devices/lab_pin.sym} 880 340 0 0 {name=lt50 lab=vbn}
C {devices/lab_pin.sym} 920 370 0 1 {name=lt51 lab=vss}
C {devices/lab_pin.sym} 920 340 0 1 {name=lt52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 340 0 0 {name=MTB_5 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 310 0 1 {name=lt53 lab=sb}
C {devices/lab_pin.sym} 1000 340 0 0 {name=lt54 lab=vbn}
C {devices/lab_pin.sym} 1040 370 0 1 {name=lt55 lab=vss}
C {devices/lab_pin.sym} 1040 340 0 1 {name=lt56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 340 0 0 {name=MTB_6 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 310 0 1 {name=lt57 lab=sb}
C {devices/lab_pin.sym} 1120 340 0 0 {name=lt58 lab=vbn}
C {devices/lab_pin.sym} 1160 370 0 1 {name=lt59 lab=vss}
C {devices/lab_pin.sym} 1160 340 0 1 {name=lt60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 340 0 0 {name=MTB_7 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 310 0 1 {name=lt61 lab=sb}
C {devices/lab_pin.sym} 1240 340 0 0 {name=lt62 lab=vbn}
C {devices/lab_pin.sym} 1280 370 0 1 {name=lt63 lab=vss}
C {devices/lab_pin.sym} 1280 340 0 1 {name=lt64 lab=vss}
