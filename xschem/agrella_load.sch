v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agrella_load: the load resistor RL between outp and outn, fed by PMOS current units on vbp.
Each segment's driver in the core switches a PMOS partner of its core segment onto the output, so the supply current
stays constant over the code; trim units on vcmfb close the output common-mode loop.} -700 -1780 0 0 0.4 0.4 {}
T {Per pin j and side: a PMOS partner MPLp_j / MPLn_j of as many units as its core segment (vbp),
drain-switched by MSWp_j / MSWn_j pfet_01v8_lvt L=0.35, n fingers of 1 um for n units (W = n, nf = n),
gate gl from the core's driver of the segment (review R14: the partner and its segment switch
together, one driver): on only while its segment steers to RL, so the supply current stays M I1 per side
at every code (review R4). Units per pin j = 0..11: 3 3 4 4 5 5 6 7 8 9 10 11.
PMOS unit pfet_01v8_lvt W=8 L=2 nf=2 at vbp, the core's I1 unit: 6 uA each. One line and one
unit for partners and I1: a disturbance of vbp (the partners' drains swing when they switch) then
moves the partners' current and the segments' current alike (with the partners on a line of their
own the output common mode stayed 0.5 V high for 100 ns after a 0 -> 12 jump: failures F13). L=2 for output
resistance (the partners' ro must be >= 30 RL; with L=1 the gain at ss 85 C fell 1 dB);
nf=2 halves each unit's drain area (less C on the output).} -40 -100 0 0 0.3 0.3 {}
T {MPAp, MPAn[0:14]: 15 always-on units.
MPTp, MPTn: the trim, gate vcmfb (the CMFB's ~10 % of full scale,
~60 uA): one pfet_01v8_lvt W=4 L=0.5 each, small so that its gate adds
little C at vcmfb (the Miller caps then split the poles); ro ~100 kohm.
W=4 puts its Vsg at 60 uA near the CMFB mirror's, so the CMFB needs
little differential input: the output common-mode error stays small.} 3600 -100 0 0 0.3 0.3 {}
T {RL: two strings of two res_high_po W=2 L=13.5
in parallel (~2.4 kohm): M RL/RS = 3.5 (10.9 dB)
before the follower and load losses (~0.9 dB).} 4360 -100 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 -1500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -1460 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -700 -1420 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -700 -1380 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -680 -1340 0 0 {name=p5 lab=gl0}
C {devices/ipin.sym} -680 -1300 0 0 {name=p6 lab=gl1}
C {devices/ipin.sym} -680 -1260 0 0 {name=p7 lab=gl2}
C {devices/ipin.sym} -680 -1220 0 0 {name=p8 lab=gl3}
C {devices/ipin.sym} -680 -1180 0 0 {name=p9 lab=gl4}
C {devices/ipin.sym} -680 -1140 0 0 {name=p10 lab=gl5}
C {devices/ipin.sym} -680 -1100 0 0 {name=p11 lab=gl6}
C {devices/ipin.sym} -680 -1060 0 0 {name=p12 lab=gl7}
C {devices/ipin.sym} -680 -1020 0 0 {name=p13 lab=gl8}
C {devices/ipin.sym} -680 -980 0 0 {name=p14 lab=gl9}
C {devices/ipin.sym} -680 -940 0 0 {name=p15 lab=gl10}
C {devices/ipin.sym} -680 -900 0 0 {name=p16 lab=gl11}
C {devices/ipin.sym} -680 -860 0 0 {name=p17 lab=vbp}
C {devices/ipin.sym} -680 -820 0 0 {name=p18 lab=vcmfb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -900 0 0 {name=MPLp_0[0:2] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l0p1 lab=d0p}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l0p2 lab=vbp}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l0p3 lab=vdd}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l0p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -700 0 0 {name=MSWp_0 W=3 L=0.35 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l0p5 lab=outp}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l0p6 lab=gl0}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l0p7 lab=d0p}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l0p8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -900 0 0 {name=MPLp_1[0:2] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l1p1 lab=d1p}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l1p2 lab=vbp}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l1p3 lab=vdd}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l1p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -700 0 0 {name=MSWp_1 W=3 L=0.35 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l1p5 lab=outp}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l1p6 lab=gl1}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l1p7 lab=d1p}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l1p8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -900 0 0 {name=MPLp_2[0:3] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -870 0 1 {name=l2p1 lab=d2p}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l2p2 lab=vbp}
C {devices/lab_pin.sym} 620 -930 0 1 {name=l2p3 lab=vdd}
C {devices/lab_pin.sym} 620 -900 0 1 {name=l2p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -700 0 0 {name=MSWp_2 W=4 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l2p5 lab=outp}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l2p6 lab=gl2}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l2p7 lab=d2p}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l2p8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -900 0 0 {name=MPLp_3[0:3] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -870 0 1 {name=l3p1 lab=d3p}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l3p2 lab=vbp}
C {devices/lab_pin.sym} 920 -930 0 1 {name=l3p3 lab=vdd}
C {devices/lab_pin.sym} 920 -900 0 1 {name=l3p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -700 0 0 {name=MSWp_3 W=4 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l3p5 lab=outp}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l3p6 lab=gl3}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l3p7 lab=d3p}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l3p8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -900 0 0 {name=MPLp_4[0:4] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l4p1 lab=d4p}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l4p2 lab=vbp}
C {devices/lab_pin.sym} 1220 -930 0 1 {name=l4p3 lab=vdd}
C {devices/lab_pin.sym} 1220 -900 0 1 {name=l4p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -700 0 0 {name=MSWp_4 W=5 L=0.35 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l4p5 lab=outp}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l4p6 lab=gl4}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l4p7 lab=d4p}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l4p8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -900 0 0 {name=MPLp_5[0:4] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -870 0 1 {name=l5p1 lab=d5p}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l5p2 lab=vbp}
C {devices/lab_pin.sym} 1520 -930 0 1 {name=l5p3 lab=vdd}
C {devices/lab_pin.sym} 1520 -900 0 1 {name=l5p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -700 0 0 {name=MSWp_5 W=5 L=0.35 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l5p5 lab=outp}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l5p6 lab=gl5}
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l5p7 lab=d5p}
C {devices/lab_pin.sym} 1520 -700 0 1 {name=l5p8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -900 0 0 {name=MPLp_6[0:5] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -870 0 1 {name=l6p1 lab=d6p}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=l6p2 lab=vbp}
C {devices/lab_pin.sym} 1820 -930 0 1 {name=l6p3 lab=vdd}
C {devices/lab_pin.sym} 1820 -900 0 1 {name=l6p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -700 0 0 {name=MSWp_6 W=6 L=0.35 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l6p5 lab=outp}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l6p6 lab=gl6}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l6p7 lab=d6p}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l6p8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -900 0 0 {name=MPLp_7[0:6] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -870 0 1 {name=l7p1 lab=d7p}
C {devices/lab_pin.sym} 2080 -900 0 0 {name=l7p2 lab=vbp}
C {devices/lab_pin.sym} 2120 -930 0 1 {name=l7p3 lab=vdd}
C {devices/lab_pin.sym} 2120 -900 0 1 {name=l7p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -700 0 0 {name=MSWp_7 W=7 L=0.35 nf=7 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -670 0 1 {name=l7p5 lab=outp}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l7p6 lab=gl7}
C {devices/lab_pin.sym} 2120 -730 0 1 {name=l7p7 lab=d7p}
C {devices/lab_pin.sym} 2120 -700 0 1 {name=l7p8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -900 0 0 {name=MPLp_8[0:7] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -870 0 1 {name=l8p1 lab=d8p}
C {devices/lab_pin.sym} 2380 -900 0 0 {name=l8p2 lab=vbp}
C {devices/lab_pin.sym} 2420 -930 0 1 {name=l8p3 lab=vdd}
C {devices/lab_pin.sym} 2420 -900 0 1 {name=l8p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -700 0 0 {name=MSWp_8 W=8 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l8p5 lab=outp}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l8p6 lab=gl8}
C {devices/lab_pin.sym} 2420 -730 0 1 {name=l8p7 lab=d8p}
C {devices/lab_pin.sym} 2420 -700 0 1 {name=l8p8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -900 0 0 {name=MPLp_9[0:8] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -870 0 1 {name=l9p1 lab=d9p}
C {devices/lab_pin.sym} 2680 -900 0 0 {name=l9p2 lab=vbp}
C {devices/lab_pin.sym} 2720 -930 0 1 {name=l9p3 lab=vdd}
C {devices/lab_pin.sym} 2720 -900 0 1 {name=l9p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -700 0 0 {name=MSWp_9 W=9 L=0.35 nf=9 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -670 0 1 {name=l9p5 lab=outp}
C {devices/lab_pin.sym} 2680 -700 0 0 {name=l9p6 lab=gl9}
C {devices/lab_pin.sym} 2720 -730 0 1 {name=l9p7 lab=d9p}
C {devices/lab_pin.sym} 2720 -700 0 1 {name=l9p8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -900 0 0 {name=MPLp_10[0:9] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -870 0 1 {name=l10p1 lab=d10p}
C {devices/lab_pin.sym} 2980 -900 0 0 {name=l10p2 lab=vbp}
C {devices/lab_pin.sym} 3020 -930 0 1 {name=l10p3 lab=vdd}
C {devices/lab_pin.sym} 3020 -900 0 1 {name=l10p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -700 0 0 {name=MSWp_10 W=10 L=0.35 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -670 0 1 {name=l10p5 lab=outp}
C {devices/lab_pin.sym} 2980 -700 0 0 {name=l10p6 lab=gl10}
C {devices/lab_pin.sym} 3020 -730 0 1 {name=l10p7 lab=d10p}
C {devices/lab_pin.sym} 3020 -700 0 1 {name=l10p8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -900 0 0 {name=MPLp_11[0:10] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -870 0 1 {name=l11p1 lab=d11p}
C {devices/lab_pin.sym} 3280 -900 0 0 {name=l11p2 lab=vbp}
C {devices/lab_pin.sym} 3320 -930 0 1 {name=l11p3 lab=vdd}
C {devices/lab_pin.sym} 3320 -900 0 1 {name=l11p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -700 0 0 {name=MSWp_11 W=11 L=0.35 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -670 0 1 {name=l11p5 lab=outp}
C {devices/lab_pin.sym} 3280 -700 0 0 {name=l11p6 lab=gl11}
C {devices/lab_pin.sym} 3320 -730 0 1 {name=l11p7 lab=d11p}
C {devices/lab_pin.sym} 3320 -700 0 1 {name=l11p8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -420 0 0 {name=MPLn_0[0:2] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l0n1 lab=d0n}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l0n2 lab=vbp}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l0n3 lab=vdd}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l0n4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -220 0 0 {name=MSWn_0 W=3 L=0.35 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l0n5 lab=outn}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l0n6 lab=gl0}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l0n7 lab=d0n}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l0n8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -420 0 0 {name=MPLn_1[0:2] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l1n1 lab=d1n}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l1n2 lab=vbp}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l1n3 lab=vdd}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l1n4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -220 0 0 {name=MSWn_1 W=3 L=0.35 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l1n5 lab=outn}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l1n6 lab=gl1}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l1n7 lab=d1n}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l1n8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -420 0 0 {name=MPLn_2[0:3] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l2n1 lab=d2n}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l2n2 lab=vbp}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l2n3 lab=vdd}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l2n4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -220 0 0 {name=MSWn_2 W=4 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l2n5 lab=outn}
C {devices/lab_pin.sym} 580 -220 0 0 {name=l2n6 lab=gl2}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l2n7 lab=d2n}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l2n8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -420 0 0 {name=MPLn_3[0:3] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -390 0 1 {name=l3n1 lab=d3n}
C {devices/lab_pin.sym} 880 -420 0 0 {name=l3n2 lab=vbp}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l3n3 lab=vdd}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l3n4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -220 0 0 {name=MSWn_3 W=4 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l3n5 lab=outn}
C {devices/lab_pin.sym} 880 -220 0 0 {name=l3n6 lab=gl3}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l3n7 lab=d3n}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l3n8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -420 0 0 {name=MPLn_4[0:4] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -390 0 1 {name=l4n1 lab=d4n}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l4n2 lab=vbp}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l4n3 lab=vdd}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l4n4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -220 0 0 {name=MSWn_4 W=5 L=0.35 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l4n5 lab=outn}
C {devices/lab_pin.sym} 1180 -220 0 0 {name=l4n6 lab=gl4}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l4n7 lab=d4n}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l4n8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -420 0 0 {name=MPLn_5[0:4] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -390 0 1 {name=l5n1 lab=d5n}
C {devices/lab_pin.sym} 1480 -420 0 0 {name=l5n2 lab=vbp}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l5n3 lab=vdd}
C {devices/lab_pin.sym} 1520 -420 0 1 {name=l5n4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -220 0 0 {name=MSWn_5 W=5 L=0.35 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -190 0 1 {name=l5n5 lab=outn}
C {devices/lab_pin.sym} 1480 -220 0 0 {name=l5n6 lab=gl5}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l5n7 lab=d5n}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l5n8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -420 0 0 {name=MPLn_6[0:5] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -390 0 1 {name=l6n1 lab=d6n}
C {devices/lab_pin.sym} 1780 -420 0 0 {name=l6n2 lab=vbp}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l6n3 lab=vdd}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l6n4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -220 0 0 {name=MSWn_6 W=6 L=0.35 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -190 0 1 {name=l6n5 lab=outn}
C {devices/lab_pin.sym} 1780 -220 0 0 {name=l6n6 lab=gl6}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l6n7 lab=d6n}
C {devices/lab_pin.sym} 1820 -220 0 1 {name=l6n8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -420 0 0 {name=MPLn_7[0:6] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -390 0 1 {name=l7n1 lab=d7n}
C {devices/lab_pin.sym} 2080 -420 0 0 {name=l7n2 lab=vbp}
C {devices/lab_pin.sym} 2120 -450 0 1 {name=l7n3 lab=vdd}
C {devices/lab_pin.sym} 2120 -420 0 1 {name=l7n4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -220 0 0 {name=MSWn_7 W=7 L=0.35 nf=7 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -190 0 1 {name=l7n5 lab=outn}
C {devices/lab_pin.sym} 2080 -220 0 0 {name=l7n6 lab=gl7}
C {devices/lab_pin.sym} 2120 -250 0 1 {name=l7n7 lab=d7n}
C {devices/lab_pin.sym} 2120 -220 0 1 {name=l7n8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -420 0 0 {name=MPLn_8[0:7] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -390 0 1 {name=l8n1 lab=d8n}
C {devices/lab_pin.sym} 2380 -420 0 0 {name=l8n2 lab=vbp}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=l8n3 lab=vdd}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=l8n4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -220 0 0 {name=MSWn_8 W=8 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -190 0 1 {name=l8n5 lab=outn}
C {devices/lab_pin.sym} 2380 -220 0 0 {name=l8n6 lab=gl8}
C {devices/lab_pin.sym} 2420 -250 0 1 {name=l8n7 lab=d8n}
C {devices/lab_pin.sym} 2420 -220 0 1 {name=l8n8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -420 0 0 {name=MPLn_9[0:8] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -390 0 1 {name=l9n1 lab=d9n}
C {devices/lab_pin.sym} 2680 -420 0 0 {name=l9n2 lab=vbp}
C {devices/lab_pin.sym} 2720 -450 0 1 {name=l9n3 lab=vdd}
C {devices/lab_pin.sym} 2720 -420 0 1 {name=l9n4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -220 0 0 {name=MSWn_9 W=9 L=0.35 nf=9 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -190 0 1 {name=l9n5 lab=outn}
C {devices/lab_pin.sym} 2680 -220 0 0 {name=l9n6 lab=gl9}
C {devices/lab_pin.sym} 2720 -250 0 1 {name=l9n7 lab=d9n}
C {devices/lab_pin.sym} 2720 -220 0 1 {name=l9n8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -420 0 0 {name=MPLn_10[0:9] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -390 0 1 {name=l10n1 lab=d10n}
C {devices/lab_pin.sym} 2980 -420 0 0 {name=l10n2 lab=vbp}
C {devices/lab_pin.sym} 3020 -450 0 1 {name=l10n3 lab=vdd}
C {devices/lab_pin.sym} 3020 -420 0 1 {name=l10n4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -220 0 0 {name=MSWn_10 W=10 L=0.35 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -190 0 1 {name=l10n5 lab=outn}
C {devices/lab_pin.sym} 2980 -220 0 0 {name=l10n6 lab=gl10}
C {devices/lab_pin.sym} 3020 -250 0 1 {name=l10n7 lab=d10n}
C {devices/lab_pin.sym} 3020 -220 0 1 {name=l10n8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -420 0 0 {name=MPLn_11[0:10] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -390 0 1 {name=l11n1 lab=d11n}
C {devices/lab_pin.sym} 3280 -420 0 0 {name=l11n2 lab=vbp}
C {devices/lab_pin.sym} 3320 -450 0 1 {name=l11n3 lab=vdd}
C {devices/lab_pin.sym} 3320 -420 0 1 {name=l11n4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -220 0 0 {name=MSWn_11 W=11 L=0.35 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -190 0 1 {name=l11n5 lab=outn}
C {devices/lab_pin.sym} 3280 -220 0 0 {name=l11n6 lab=gl11}
C {devices/lab_pin.sym} 3320 -250 0 1 {name=l11n7 lab=d11n}
C {devices/lab_pin.sym} 3320 -220 0 1 {name=l11n8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -900 0 0 {name=MPAp[0:14] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 -870 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} 3680 -900 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 3720 -930 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 3720 -900 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -900 0 0 {name=MPTp W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 -870 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 3980 -900 0 0 {name=l14 lab=vcmfb}
C {devices/lab_pin.sym} 4020 -930 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 4020 -900 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -420 0 0 {name=MPAn[0:14] W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 -390 0 1 {name=l17 lab=outn}
C {devices/lab_pin.sym} 3680 -420 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 3720 -450 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 3720 -420 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -420 0 0 {name=MPTn W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 -390 0 1 {name=l21 lab=outn}
C {devices/lab_pin.sym} 3980 -420 0 0 {name=l22 lab=vcmfb}
C {devices/lab_pin.sym} 4020 -450 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 4020 -420 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 4400 -660 2 0 {name=RL0[0:1] W=2 L=13.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4400 -690 0 1 {name=l25 lab=outp,rl0}
C {devices/lab_pin.sym} 4400 -630 0 1 {name=l26 lab=rl0,outn}
C {devices/lab_pin.sym} 4420 -660 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4400 -420 2 0 {name=RL1[0:1] W=2 L=13.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4400 -450 0 1 {name=l28 lab=outp,rl1}
C {devices/lab_pin.sym} 4400 -390 0 1 {name=l29 lab=rl1,outn}
C {devices/lab_pin.sym} 4420 -420 0 1 {name=l30 lab=vss}
T {Estimated wire loads (plain capacitors standing for the wiring between the blocks; review R13).
How: the floorplan puts the load directly above the drawn core's output columns, the CMFB beside the
load and the core's drivers at the core's edge; each net's length is taken from that plan and
charged at 0.12 fF/um (metal2/metal3 with fringe, over field), rounded up:
CW_outp/CW_outn 40 fF on each output: ~100 um from the core's cascode columns up to the load, ~150 um
of bus along the partners' switches, ~50 um to the CMFB's sense and Miller caps (~300 um).
CW_vcmfb 20 fF: ~150 um from the CMFB to the two trim devices.
CW_gl[0:11] 30 fF each: ~250 um from the segment drivers at the core's edge to the switches of
both sides. The wiring inside the drawn core comes from its extraction.} 4400 -1500 0 0 0.3 0.3 {}
C {devices/capa.sym} 4800 -1200 0 0 {name=CW_outp m=1 value=40f}
C {devices/lab_pin.sym} 4800 -1230 0 1 {name=lcw1 lab=outp}
C {devices/lab_pin.sym} 4800 -1170 0 1 {name=lcw2 lab=vss}
C {devices/capa.sym} 5000 -1200 0 0 {name=CW_outn m=1 value=40f}
C {devices/lab_pin.sym} 5000 -1230 0 1 {name=lcw3 lab=outn}
C {devices/lab_pin.sym} 5000 -1170 0 1 {name=lcw4 lab=vss}
C {devices/capa.sym} 5200 -1200 0 0 {name=CW_vcmfb m=1 value=20f}
C {devices/lab_pin.sym} 5200 -1230 0 1 {name=lcw5 lab=vcmfb}
C {devices/lab_pin.sym} 5200 -1170 0 1 {name=lcw6 lab=vss}
C {devices/capa.sym} 5400 -1200 0 0 {name=CW_gl[0:11] m=1 value=30f}
C {devices/lab_pin.sym} 5400 -1230 0 1 {name=lcw7 lab=gl0,gl1,gl2,gl3,gl4,gl5,gl6,gl7,gl8,gl9,gl10,gl11}
C {devices/lab_pin.sym} 5400 -1170 0 1 {name=lcw8 lab=vss}
