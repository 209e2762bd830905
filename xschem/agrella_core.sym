v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -240 100 -240 {}
L 4 100 -240 100 240 {}
L 4 100 240 -100 240 {}
L 4 -100 240 -100 -240 {}
L 4 -120 -220 -100 -220 {}
L 4 -120 220 -100 220 {}
L 4 -120 -180 -100 -180 {}
L 4 -120 -160 -100 -160 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 -120 140 -100 140 {}
L 4 -120 160 -100 160 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 -222.5 -117.5 -217.5 {name=vdd dir=inout}
B 5 -122.5 217.5 -117.5 222.5 {name=vss dir=inout}
B 5 -122.5 -182.5 -117.5 -177.5 {name=gp dir=in}
B 5 -122.5 -162.5 -117.5 -157.5 {name=gn dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
B 5 -122.5 -122.5 -117.5 -117.5 {name=g0 dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=g1 dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=g2 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=g3 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=g4 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=g5 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=g6 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=g7 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=g8 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=g9 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=g10 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=g11 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=vbp dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=vcasn dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=vbn dir=in}
B 5 117.5 97.5 122.5 102.5 {name=d1p dir=out}
B 5 117.5 117.5 122.5 122.5 {name=d1n dir=out}
B 5 117.5 137.5 122.5 142.5 {name=y1p dir=in}
B 5 117.5 157.5 122.5 162.5 {name=y1n dir=in}
B 5 117.5 -222.5 122.5 -217.5 {name=gl0 dir=out}
L 4 100 -220 120 -220 {}
T {gl0} 95 -224 0 1 0.2 0.2 {}
B 5 117.5 -202.5 122.5 -197.5 {name=gl1 dir=out}
L 4 100 -200 120 -200 {}
T {gl1} 95 -204 0 1 0.2 0.2 {}
B 5 117.5 -182.5 122.5 -177.5 {name=gl2 dir=out}
L 4 100 -180 120 -180 {}
T {gl2} 95 -184 0 1 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=gl3 dir=out}
L 4 100 -160 120 -160 {}
T {gl3} 95 -164 0 1 0.2 0.2 {}
B 5 117.5 -142.5 122.5 -137.5 {name=gl4 dir=out}
L 4 100 -140 120 -140 {}
T {gl4} 95 -144 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=gl5 dir=out}
L 4 100 -120 120 -120 {}
T {gl5} 95 -124 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=gl6 dir=out}
L 4 100 -100 120 -100 {}
T {gl6} 95 -104 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=gl7 dir=out}
L 4 100 -80 120 -80 {}
T {gl7} 95 -84 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=gl8 dir=out}
L 4 100 -60 120 -60 {}
T {gl8} 95 -64 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=gl9 dir=out}
L 4 100 -40 120 -40 {}
T {gl9} 95 -44 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=gl10 dir=out}
L 4 100 -20 120 -20 {}
T {gl10} 95 -24 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=gl11 dir=out}
L 4 100 0 120 0 {}
T {gl11} 95 -4 0 1 0.2 0.2 {}
T {@symname} -100 -265 0 0 0.3 0.3 {}
T {@name} -100 245 0 0 0.25 0.25 {}
T {vdd} -95 -226 0 0 0.2 0.2 {}
T {gp} -95 -186 0 0 0.2 0.2 {}
T {gn} -95 -166 0 0 0.2 0.2 {}
T {g0} -95 -126 0 0 0.2 0.2 {}
T {g1} -95 -106 0 0 0.2 0.2 {}
T {g2} -95 -86 0 0 0.2 0.2 {}
T {g3} -95 -66 0 0 0.2 0.2 {}
T {g4} -95 -46 0 0 0.2 0.2 {}
T {g5} -95 -26 0 0 0.2 0.2 {}
T {g6} -95 -6 0 0 0.2 0.2 {}
T {g7} -95 14 0 0 0.2 0.2 {}
T {g8} -95 34 0 0 0.2 0.2 {}
T {g9} -95 54 0 0 0.2 0.2 {}
T {g10} -95 74 0 0 0.2 0.2 {}
T {g11} -95 94 0 0 0.2 0.2 {}
T {vbp} -95 134 0 0 0.2 0.2 {}
T {vcasn} -95 154 0 0 0.2 0.2 {}
T {vbn} -95 174 0 0 0.2 0.2 {}
T {vss} -95 214 0 0 0.2 0.2 {}
T {outp} 95 -26 0 1 0.2 0.2 {}
T {outn} 95 14 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
L 4 100 120 120 120 {}
L 4 100 140 120 140 {}
L 4 100 160 120 160 {}
T {d1p} 95 94 0 1 0.2 0.2 {}
T {d1n} 95 114 0 1 0.2 0.2 {}
T {y1p} 95 134 0 1 0.2 0.2 {}
T {y1n} 95 154 0 1 0.2 0.2 {}
