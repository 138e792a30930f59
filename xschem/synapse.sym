v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 180 -80 180 -80 -20 {}
L 7 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
L 7 -100 20 -80 20 {}
T {w} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=w dir=in}
L 7 -100 40 -80 40 {}
T {drive} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=drive dir=in}
L 7 -100 60 -80 60 {}
T {plate_lo} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=plate_lo dir=in}
L 7 -100 80 -80 80 {}
T {plate_hi} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=plate_hi dir=in}
L 7 80 100 100 100 {}
T {bl} 75 94 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=bl dir=inout}
L 7 80 120 100 120 {}
T {vdd} 75 114 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=vdd dir=inout}
L 7 80 140 100 140 {}
T {vss} 75 134 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=vss dir=inout}
T {@symname} -40 185 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
