v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 100 -200 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -200 {}
L 4 -120 -180 -100 -180 {}
L 4 -120 180 -100 180 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -120 -140 -100 -140 {}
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
L 4 -120 120 -100 120 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=vdd dir=inout}
B 5 -122.5 177.5 -117.5 182.5 {name=vss dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
B 5 -122.5 -142.5 -117.5 -137.5 {name=gl0 dir=in}
B 5 -122.5 -122.5 -117.5 -117.5 {name=gl1 dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=gl2 dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=gl3 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=gl4 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=gl5 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=gl6 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=gl7 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=gl8 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=gl9 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=gl10 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=gl11 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=vbp dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=vcmfb dir=in}
T {@symname} -100 -225 0 0 0.3 0.3 {}
T {@name} -100 205 0 0 0.25 0.25 {}
T {vdd} -95 -186 0 0 0.2 0.2 {}
T {gl0} -95 -146 0 0 0.2 0.2 {}
T {gl1} -95 -126 0 0 0.2 0.2 {}
T {gl2} -95 -106 0 0 0.2 0.2 {}
T {gl3} -95 -86 0 0 0.2 0.2 {}
T {gl4} -95 -66 0 0 0.2 0.2 {}
T {gl5} -95 -46 0 0 0.2 0.2 {}
T {gl6} -95 -26 0 0 0.2 0.2 {}
T {gl7} -95 -6 0 0 0.2 0.2 {}
T {gl8} -95 14 0 0 0.2 0.2 {}
T {gl9} -95 34 0 0 0.2 0.2 {}
T {gl10} -95 54 0 0 0.2 0.2 {}
T {gl11} -95 74 0 0 0.2 0.2 {}
T {vbp} -95 114 0 0 0.2 0.2 {}
T {vcmfb} -95 134 0 0 0.2 0.2 {}
T {vss} -95 174 0 0 0.2 0.2 {}
T {outp} 95 -26 0 1 0.2 0.2 {}
T {outn} 95 14 0 1 0.2 0.2 {}
