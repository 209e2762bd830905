v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -60 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 20 120 20 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=gp dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=gn dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=vgate dir=in}
B 5 117.5 17.5 122.5 22.5 {name=vcmi dir=out}
B 5 -122.5 57.5 -117.5 62.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=fast dir=in}
T {@symname} -100 -85 0 0 0.3 0.3 {}
T {@name} -100 85 0 0 0.25 0.25 {}
T {inp} -95 -46 0 0 0.2 0.2 {}
T {inn} -95 -26 0 0 0.2 0.2 {}
T {vgate} -95 14 0 0 0.2 0.2 {}
T {vss} -95 54 0 0 0.2 0.2 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
T {fast} -95 34 0 0 0.2 0.2 {}
T {gp} 95 -46 0 1 0.2 0.2 {}
T {gn} 95 -26 0 1 0.2 0.2 {}
T {vcmi} 95 14 0 1 0.2 0.2 {}
