v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 380 -80 380 -80 -20 {}
L 7 -100 0 -80 0 {}
T {in0} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in0 dir=in}
L 7 -100 20 -80 20 {}
T {in1} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=in1 dir=in}
L 7 -100 40 -80 40 {}
T {in2} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=in2 dir=in}
L 7 -100 60 -80 60 {}
T {in3} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=in3 dir=in}
L 7 -100 80 -80 80 {}
T {in4} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=in4 dir=in}
L 7 -100 100 -80 100 {}
T {in5} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=in5 dir=in}
L 7 -100 120 -80 120 {}
T {in6} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=in6 dir=in}
L 7 -100 140 -80 140 {}
T {in7} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=in7 dir=in}
L 7 -100 160 -80 160 {}
T {w0} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=w0 dir=in}
L 7 -100 180 -80 180 {}
T {w1} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=w1 dir=in}
L 7 -100 200 -80 200 {}
T {w2} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=w2 dir=in}
L 7 -100 220 -80 220 {}
T {w3} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=w3 dir=in}
L 7 -100 240 -80 240 {}
T {w4} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=w4 dir=in}
L 7 -100 260 -80 260 {}
T {w5} -75 254 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=w5 dir=in}
L 7 -100 280 -80 280 {}
T {w6} -75 274 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=w6 dir=in}
L 7 -100 300 -80 300 {}
T {w7} -75 294 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=w7 dir=in}
L 7 -100 320 -80 320 {}
T {drive} -75 314 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=drive dir=in}
L 7 -100 340 -80 340 {}
T {plate_lo} -75 334 0 0 0.2 0.2 {}
B 5 -102.5 337.5 -97.5 342.5 {name=plate_lo dir=in}
L 7 -100 360 -80 360 {}
T {plate_hi} -75 354 0 0 0.2 0.2 {}
B 5 -102.5 357.5 -97.5 362.5 {name=plate_hi dir=in}
L 7 80 0 100 0 {}
T {bl} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=bl dir=inout}
L 7 80 20 100 20 {}
T {vdd} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
L 7 80 40 100 40 {}
T {vss} 75 34 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
T {@symname} -40 385 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
