v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 80 -100 80 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 0 120 0 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vdd dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=vss dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=outp dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=outn dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=vcmi dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=vcmfb dir=out}
B 5 -122.5 57.5 -117.5 62.5 {name=vbn dir=in}
T {@symname} -100 -105 0 0 0.3 0.3 {}
T {@name} -100 105 0 0 0.25 0.25 {}
T {vdd} -95 -66 0 0 0.2 0.2 {}
T {outp} -95 -26 0 0 0.2 0.2 {}
T {outn} -95 -6 0 0 0.2 0.2 {}
T {vcmi} -95 34 0 0 0.2 0.2 {}
T {vbn} -95 54 0 0 0.2 0.2 {}
T {vss} -95 74 0 0 0.2 0.2 {}
T {vcmfb} 95 -6 0 1 0.2 0.2 {}
