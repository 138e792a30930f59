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
T {inp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
L 7 -100 20 -80 20 {}
T {inn} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
L 7 -100 40 -80 40 {}
T {ref} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ref dir=in}
L 7 -100 60 -80 60 {}
T {az} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=az dir=in}
L 7 -100 80 -80 80 {}
T {clk} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=clk dir=in}
L 7 -100 100 -80 100 {}
T {vbc} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vbc dir=in}
L 7 80 120 100 120 {}
T {dec} 75 114 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=dec dir=out}
L 7 80 140 100 140 {}
T {vdd} 75 134 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=vdd dir=inout}
L 7 80 160 100 160 {}
T {vss} 75 154 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=vss dir=inout}
T {@symname} -40 185 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}