v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agrella_dcoc: DC-offset servo. Gm1 senses outp/outn through RIP/RIN and integrates on
C_I (vint); Gm2 steers its tail between outp and outn from vig against vref.} -760 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} -720 -860 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -720 -820 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -720 -780 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -720 -740 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -700 -700 0 0 {name=p5 lab=dcoc_en}
C {devices/ipin.sym} -700 -660 0 0 {name=p6 lab=dcoc_fast}
C {devices/ipin.sym} -700 -620 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -700 -580 0 0 {name=p8 lab=vbp}
C {devices/opin.sym} -720 -540 0 0 {name=p9 lab=vint}
C {devices/ipin.sym} -700 -500 0 0 {name=p10 lab=vig}
C {sky130_fd_pr/res_xhigh_po.sym} -300 -300 2 0 {name=RIP W=0.35 L=29.4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -330 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} -300 -270 0 1 {name=l2 lab=ip}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} -100 -300 2 0 {name=RIN W=0.35 L=29.4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 -330 0 1 {name=l4 lab=outn}
C {devices/lab_pin.sym} -100 -270 0 1 {name=l5 lab=in}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l6 lab=vss}
T {RIP, RIN: res_xhigh_po W=0.35 L=29.4 (~200 kohm)
With Gm1's gates they form a pole near 3 MHz, so that the
pair's capacitance and nonlinearity stay off the outputs at 20 MHz.} -400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MA W=20 L=15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l7 lab=ca}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l8 lab=st}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l9 lab=ip}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 -300 0 0 {name=MB W=20 L=15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -330 0 1 {name=l11 lab=cb}
C {devices/lab_pin.sym} 460 -270 0 1 {name=l12 lab=st}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l13 lab=in}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -430 0 0 {name=MCA W=20 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -460 0 1 {name=l15 lab=d1}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l16 lab=ca}
C {devices/lab_pin.sym} 180 -430 0 0 {name=l17 lab=vc}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -430 0 0 {name=MCB W=20 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 -460 0 1 {name=l19 lab=vint}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l20 lab=cb}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l21 lab=vc}
C {devices/lab_pin.sym} 460 -430 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -560 0 0 {name=MLA[0:1] W=4 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l23 lab=vdd,la1}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l24 lab=la1,d1}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l25 lab=d1}
C {devices/lab_pin.sym} 220 -560 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -560 0 0 {name=MLB[0:1] W=4 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 -590 0 1 {name=l27 lab=vdd,lb1}
C {devices/lab_pin.sym} 460 -530 0 1 {name=l28 lab=lb1,vint}
C {devices/lab_pin.sym} 420 -560 0 0 {name=l29 lab=d1}
C {devices/lab_pin.sym} 460 -560 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 -100 0 0 {name=MST[0:4] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -130 0 1 {name=l31 lab=st,st1,st2,st3,st4}
C {devices/lab_pin.sym} 340 -70 0 1 {name=l32 lab=st1,st2,st3,st4,vss}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 340 -100 0 1 {name=l34 lab=vss}
T {MA, MB: nfet_01v8 W=20 L=15, weak inversion at ~0.17 uA a side
(gm ~3.9 uS at tt). Their area sets most of the residual offset (sigma(dVgs) ~0.25 mV).
Regular Vt, not lvt: lvt doubled the mismatch and raised st.} 560 -420 0 0 0.3 0.3 {}
T {MCA, MCB: nfet_01v8_lvt W=20 L=0.5 cascodes on vc. Without them MB's gds (14 nS)
against vint's swing from d1 gave 1.9 mV (ss_cold) and -3 mV (ff_hot) of offset with no mismatch.} -400 -560 0 0 0.3 0.3 {}
T {MLA[0:1], MLB[0:1]: two pfet_01v8_lvt W=4 L=20 in series a side (L=20 is the
longest the model takes), strong inversion (|Vdsat| ~0.25 V), so that their mismatch reaches
the input times gm_load/gm1 ~0.3. One W=1 L=10 device a side gave 1.1 mV sigma of residual.} 560 -640 0 0 0.3 0.3 {}
T {MST[0:4]: 5 vbn units in series, ~0.34 uA tail.} 560 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MFA W=20 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l35 lab=fca}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l36 lab=fs}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l37 lab=ip}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -300 0 0 {name=MFB W=20 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -330 0 1 {name=l39 lab=fcb}
C {devices/lab_pin.sym} 1460 -270 0 1 {name=l40 lab=fs}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l41 lab=in}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -430 0 0 {name=MFCA W=20 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -460 0 1 {name=l171 lab=dfa}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l172 lab=fca}
C {devices/lab_pin.sym} 1180 -430 0 0 {name=l173 lab=vc}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -430 0 0 {name=MFCB W=20 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 -460 0 1 {name=l175 lab=vint}
C {devices/lab_pin.sym} 1460 -400 0 1 {name=l176 lab=fcb}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l177 lab=vc}
C {devices/lab_pin.sym} 1460 -430 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -560 0 0 {name=MFLA W=48 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -590 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l44 lab=dfa}
C {devices/lab_pin.sym} 1180 -560 0 0 {name=l45 lab=dfa}
C {devices/lab_pin.sym} 1220 -560 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -560 0 0 {name=MFLB W=48 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -590 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1460 -530 0 1 {name=l48 lab=vint}
C {devices/lab_pin.sym} 1420 -560 0 0 {name=l49 lab=dfa}
C {devices/lab_pin.sym} 1460 -560 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 -700 0 0 {name=MFU W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -730 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 980 -670 0 1 {name=l52 lab=dfa}
C {devices/lab_pin.sym} 940 -700 0 0 {name=l53 lab=dcoc_fast}
C {devices/lab_pin.sym} 980 -700 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 -900 0 0 {name=MFV W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -930 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 980 -870 0 1 {name=l56 lab=fs}
C {devices/lab_pin.sym} 940 -900 0 0 {name=l57 lab=dcoc_fast}
C {devices/lab_pin.sym} 980 -900 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -100 0 0 {name=MFT[0:4] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -130 0 1 {name=l59 lab=ftd}
C {devices/lab_pin.sym} 1340 -70 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=l61 lab=vbn}
C {devices/lab_pin.sym} 1340 -100 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 100 0 0 {name=MFS W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 70 0 1 {name=l63 lab=fs}
C {devices/lab_pin.sym} 1340 130 0 1 {name=l64 lab=ftd}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l65 lab=dcoc_fast}
C {devices/lab_pin.sym} 1340 100 0 1 {name=l66 lab=vss}
T {MFA, MFB: nfet_01v8 W=20 L=4 on their own tail MFT[0:4] of 5 vbn units (~10 uA):
Gm1 ~20 x for the fast window (gm ~85 uS at tt).
MFCA, MFCB: nfet_01v8_lvt W=20 L=0.5 cascodes on vc, as MCA/MCB. They raise vint's resistance
(MFB alone at L=4 had gds ~270 nS) and hold both drains at one level: fast-mode DC loop gain
215 at tt, against 23 with W=40 L=1 and no cascodes, which left 2.3 mV of a 45 mV offset.
MFLA, MFLB: pfet_01v8 W=48 L=4, their own mirror, so the normal mirror keeps its level.
W=4 L=4 left MFA with 0.17 V across it (dfa at 0.41 V). With W=16, MFLB ran short of
headroom while vint returned 45 mV at ss_hot, and 4.6 mV stayed (2.4 mV with W=48).
MFS sits in the tail's drains, so its sources stay on vss; it still moves vbn by ~2 mV when
dcoc_fast changes (triode to saturation of MFT).
While dcoc_fast is low, MFU and MFV hold dfa and fs at vdd:
with fs floating, MFB's leakage (nA at ff_hot) entered vint and offset the loop by ~3 mV.
Regular Vt for MFLB: an lvt one leaked ~6 nA into vint at ff_hot while off (2 mV).} 1560 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -400 0 0 {name=CI[0:4] model=cap_mim_m3_1 W=44.7 L=44.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -430 0 1 {name=l67 lab=vint}
C {devices/lab_pin.sym} 2200 -370 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -400 0 0 {name=CR[0:1] model=cap_mim_m3_1 W=44.7 L=44.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -430 0 1 {name=l69 lab=vref}
C {devices/lab_pin.sym} 2500 -370 0 1 {name=l70 lab=vss}
T {CI: 5 x cap_mim_m3_1 44.7 x 44.7 (~20 pF), top plate on vint.
f_hp = Gm1 (Gm2 RL/2) / (2 pi C_I).
CR: 2 units (~8 pF) keep vref quiet (pole ~0.3 MHz).} 2100 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -800 0 0 {name=MRS[0:1] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -830 0 1 {name=l71 lab=vdd,rs1}
C {devices/lab_pin.sym} 2220 -770 0 1 {name=l72 lab=rs1,vref}
C {devices/lab_pin.sym} 2180 -800 0 0 {name=l73 lab=vbp}
C {devices/lab_pin.sym} 2220 -800 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2500 -900 2 0 {name=RRA W=0.35 L=65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -930 0 1 {name=l75 lab=vref}
C {devices/lab_pin.sym} 2500 -870 0 1 {name=l76 lab=vc}
C {devices/lab_pin.sym} 2520 -900 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -700 0 0 {name=MRD W=2.25 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -730 0 1 {name=l78 lab=vc}
C {devices/lab_pin.sym} 2520 -670 0 1 {name=l79 lab=rr}
C {devices/lab_pin.sym} 2480 -700 0 0 {name=l80 lab=vc}
C {devices/lab_pin.sym} 2520 -700 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 -700 2 0 {name=RR W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -730 0 1 {name=l82 lab=rr}
C {devices/lab_pin.sym} 2700 -670 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2720 -700 0 1 {name=l84 lab=vss}
T {vref: a stack of two vbp units (3 uA) into MRD (W=2.25, Gm2's device scaled to the
same density), between RRA (L=65) and RR (L=120), res_high_po W=0.35, so that
Gm2's tail node sits ~0.45 V minus the RS drop above vss at every corner.
vc, ~0.2 V below vref, biases the Gm1 cascodes (vbn is ~0.1 V too low for them)
and, through MCG, the partners' cascodes.} 2800 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -1100 0 0 {name=MRN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -1130 0 1 {name=l85 lab=vint}
C {devices/lab_pin.sym} 2220 -1070 0 1 {name=l86 lab=vref}
C {devices/lab_pin.sym} 2180 -1100 0 0 {name=l87 lab=enb}
C {devices/lab_pin.sym} 2220 -1100 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -1100 0 0 {name=MRP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -1130 0 1 {name=l89 lab=vint}
C {devices/lab_pin.sym} 2520 -1070 0 1 {name=l90 lab=vref}
C {devices/lab_pin.sym} 2480 -1100 0 0 {name=l91 lab=dcoc_en}
C {devices/lab_pin.sym} 2520 -1100 0 1 {name=l92 lab=vdd}
T {MRN, MRP: reset gate, closed while dcoc_en is low, so that enabling
starts from no correction (vint = vref).} 2800 -1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MGP W=20 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l93 lab=outp}
C {devices/lab_pin.sym} 220 430 0 1 {name=l94 lab=gsp}
C {devices/lab_pin.sym} 180 400 0 0 {name=l95 lab=vig}
C {devices/lab_pin.sym} 220 400 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 400 0 0 {name=MGN W=20 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 370 0 1 {name=l97 lab=outn}
C {devices/lab_pin.sym} 460 430 0 1 {name=l98 lab=gsn}
C {devices/lab_pin.sym} 420 400 0 0 {name=l99 lab=vref}
C {devices/lab_pin.sym} 460 400 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 220 560 2 0 {name=RSP W=0.35 L=3.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 530 0 1 {name=l101 lab=gsp}
C {devices/lab_pin.sym} 220 590 0 1 {name=l102 lab=t}
C {devices/lab_pin.sym} 240 560 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 560 2 0 {name=RSN W=0.35 L=3.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 530 0 1 {name=l104 lab=gsn}
C {devices/lab_pin.sym} 460 590 0 1 {name=l105 lab=t}
C {devices/lab_pin.sym} 480 560 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 760 0 0 {name=MT[0:26] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 730 0 1 {name=l107 lab=td}
C {devices/lab_pin.sym} 340 790 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 300 760 0 0 {name=l109 lab=vbn}
C {devices/lab_pin.sym} 340 760 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 960 0 0 {name=MSN W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 930 0 1 {name=l111 lab=t}
C {devices/lab_pin.sym} 340 990 0 1 {name=l112 lab=td}
C {devices/lab_pin.sym} 300 960 0 0 {name=l113 lab=dcoc_en}
C {devices/lab_pin.sym} 340 960 0 1 {name=l114 lab=vss}
T {MGP, MGN: nfet_01v8_lvt W=20 L=0.5 nf=2, ~27 uA a side at balance. Half of the
first W=40 nf=4, for half the drain capacitance on outp/outn (gm ~490 uS at tt).
RSP, RSN: res_high_po W=0.35 L=3.1 (~4 kohm): Gm2 = 1/(RS + 1/gm) ~165 uS, so that
most of the tail is steered within ~0.3 V of vint about vref. With 5.7 kohm, vint ran
out of room above vref at ss_hot (range 44.6 mV).
MT[0:26]: 27 vbn units, I_T = 54 uA. I_T sets the range (I_T RL/2): 48 uA left 41 mV at ff_cold.
MSN, in the tail's drains, passes I_T to t while dcoc_en is high. While it is low, MDP
closes and MDN (nfet_01v8_lvt W=10 L=0.5 on vref) carries I_T from vdd, with td at 0.43 V
against 0.38 V in use, so the tail never leaves saturation and enabling moves vbn by
0.3 mV at tt. A switch in the sources dipped vbn by 28 mV; one in the drains alone,
with the tail falling into triode, lifted it by 11 mV. I_T is drawn while disabled too.} 560 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 960 0 0 {name=MDN W=10 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 930 0 1 {name=l155 lab=dd}
C {devices/lab_pin.sym} 720 990 0 1 {name=l156 lab=td}
C {devices/lab_pin.sym} 680 960 0 0 {name=l157 lab=vref}
C {devices/lab_pin.sym} 720 960 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 760 0 0 {name=MDP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 730 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 720 790 0 1 {name=l160 lab=dd}
C {devices/lab_pin.sym} 680 760 0 0 {name=l161 lab=dcoc_en}
C {devices/lab_pin.sym} 720 760 0 1 {name=l162 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MPP[0:3] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l116 lab=pcp}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l117 lab=vbp}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 400 0 0 {name=MPN[0:3] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l120 lab=pcn}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l121 lab=vbp}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 560 0 0 {name=MPPS[0:1] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l123 lab=vdd,pps1}
C {devices/lab_pin.sym} 1220 590 0 1 {name=l124 lab=pps1,pcp}
C {devices/lab_pin.sym} 1180 560 0 0 {name=l125 lab=vbp}
C {devices/lab_pin.sym} 1220 560 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 560 0 0 {name=MPNS[0:1] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 530 0 1 {name=l127 lab=vdd,pns1}
C {devices/lab_pin.sym} 1460 590 0 1 {name=l128 lab=pns1,pcn}
C {devices/lab_pin.sym} 1420 560 0 0 {name=l129 lab=vbp}
C {devices/lab_pin.sym} 1460 560 0 1 {name=l130 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 760 0 0 {name=MCPP W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l147 lab=pcp}
C {devices/lab_pin.sym} 1220 790 0 1 {name=l148 lab=outp}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l149 lab=vcg}
C {devices/lab_pin.sym} 1220 760 0 1 {name=l150 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 760 0 0 {name=MCPN W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 730 0 1 {name=l151 lab=pcn}
C {devices/lab_pin.sym} 1460 790 0 1 {name=l152 lab=outn}
C {devices/lab_pin.sym} 1420 760 0 0 {name=l153 lab=vcg}
C {devices/lab_pin.sym} 1460 760 0 1 {name=l154 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 200 0 0 {name=MCU W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 170 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l132 lab=vcg}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l133 lab=dcoc_en}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 60 0 0 {name=MCG W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l167 lab=vc}
C {devices/lab_pin.sym} 1340 90 0 1 {name=l168 lab=vcg}
C {devices/lab_pin.sym} 1300 60 0 0 {name=l169 lab=dcoc_en}
C {devices/lab_pin.sym} 1340 60 0 1 {name=l170 lab=vss}
T {MPP, MPN: 4 vbp units a side, and MPPS, MPNS a stack of two (3 uA):
27 uA = I_T/2 a side, so that at balance
no net DC enters the outputs and the CMFB trim carries none of it.
MCPP, MCPN: pfet_01v8_lvt W=8 L=0.5 cascodes, so that each output sees one small drain
in place of the partners' five. With the halved Gm2 pair, bw at ss_hot is 132.2 MHz
against 134.3 MHz without the block (128.8 MHz in the first cut). On vc, pcp sits at
1.61 V at tt. W=4 left the partners 0.14 V; on rr (0.33 V) the cascodes sat in triode
and bw fell to 130.9 MHz.
MCG passes vc to vcg while dcoc_en is high; MCU pulls vcg to vdd while it is low, which
turns the partners off with their sources on vdd. A switch in the sources lifted vbp by
4 mV on enabling; this way vbp moves 1.4 mV.} 1560 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l136 lab=enb}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l137 lab=dcoc_en}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l138 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 1 {name=l139 lab=enb}
C {devices/lab_pin.sym} 2220 530 0 1 {name=l140 lab=vss}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l141 lab=dcoc_en}
C {devices/lab_pin.sym} 2220 500 0 1 {name=l142 lab=vss}
T {MIP, MIN: minimum inverter, enb for MRN.} 2300 280 0 0 0.3 0.3 {}
C {devices/capa.sym} 2600 400 0 0 {name=CW_outp m=1 value=12f}
C {devices/lab_pin.sym} 2600 370 0 1 {name=l143 lab=outp}
C {devices/lab_pin.sym} 2600 430 0 1 {name=l144 lab=vss}
C {devices/capa.sym} 2800 400 0 0 {name=CW_outn m=1 value=12f}
C {devices/lab_pin.sym} 2800 370 0 1 {name=l145 lab=outn}
C {devices/lab_pin.sym} 2800 430 0 1 {name=l146 lab=vss}
T {Estimated wire loads: CW_outp/CW_outn 12 fF, ~100 um from the load's
output bus to Gm2's drains, the partners and RIP/RIN at 0.12 fF/um.} 2500 520 0 0 0.3 0.3 {}
