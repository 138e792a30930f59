v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 160 -80 160 -80 -20 {}
L 7 -100 0 -80 0 {}
T {ibias} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibias dir=in}
L 7 80 0 100 0 {}
T {vbn} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbn dir=inout}
L 7 80 20 100 20 {}
T {vbp} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vbp dir=inout}
L 7 80 40 100 40 {}
T {vcn} 75 34 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vcn dir=inout}
L 7 80 60 100 60 {}
T {vcp} 75 54 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vcp dir=inout}
L 7 80 80 100 80 {}
T {vbc} 75 74 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vbc dir=inout}
L 7 80 100 100 100 {}
T {vdd} 75 94 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=vdd dir=inout}
L 7 80 120 100 120 {}
T {vss} 75 114 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=vss dir=inout}
T {@symname} -40 165 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
