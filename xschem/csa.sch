v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=pbl lab=bl}
C {devices/ipin.sym} -400 40 0 0 {name=pgate lab=gate}
C {devices/ipin.sym} -400 80 0 0 {name=pref lab=ref}
C {devices/opin.sym} -400 120 0 0 {name=pout lab=out}
C {devices/ipin.sym} -400 160 0 0 {name=prst lab=rst}
C {devices/ipin.sym} -400 200 0 0 {name=phold lab=hold}
C {devices/ipin.sym} -400 240 0 0 {name=pwide lab=wide}
C {devices/ipin.sym} -400 280 0 0 {name=pvbn lab=vbn}
C {devices/ipin.sym} -400 320 0 0 {name=pvbp lab=vbp}
C {devices/ipin.sym} -400 360 0 0 {name=pvcn lab=vcn}
C {devices/ipin.sym} -400 400 0 0 {name=pvcp lab=vcp}
C {devices/iopin.sym} -400 440 0 0 {name=pvdd lab=vdd}
C {devices/iopin.sym} -400 480 0 0 {name=pvss lab=vss}
T {input pair and folding sources} -60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1.8 W=44.8 nf=4 mult=1 ad=6.496 as=9.744 pd=46.4 ps=69.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=f2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=cs}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=gate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {inverting input, Cgs near Cdet/3; L 1.8 keeps the 80 um2 of L 2.6 and gives 1.35 times the gm, so that a count settles by the decision} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=1.8 W=44.8 nf=4 mult=1 ad=6.496 as=9.744 pd=46.4 ps=69.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=f1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l6 lab=cs}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=ref}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {matches M1} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M0 L=1 W=36 nf=9 mult=1 ad=5.8 as=5.8 pd=42.9 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=cs}
C {devices/lab_pin.sym} 20 430 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {single tail, 9 reference fingers, 90 uA} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M3 L=1 W=84 nf=7 mult=1 ad=13.92 as=13.92 pd=98.32 ps=98.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l13 lab=f1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 lab=vdd}
T {folding source, 7 fingers, 70 uA} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M4 L=1 W=84 nf=7 mult=1 ad=13.92 as=13.92 pd=98.32 ps=98.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l17 lab=f2}
C {devices/lab_pin.sym} 20 770 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 20 800 0 1 {name=l20 lab=vdd}
T {folding source, 7 fingers, 70 uA} -60 845 0 0 0.2 0.2 {}
T {cascodes and mirror} 360 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=M5 L=0.5 W=24 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 30 0 1 {name=l21 lab=n1}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l22 lab=f1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l23 lab=vcp}
C {devices/lab_pin.sym} 440 0 0 1 {name=l24 lab=vdd}
T {lvt cascode, short L} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 200 0 0 {name=M6 L=0.5 W=48 nf=4 mult=1 ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 440 170 0 1 {name=l26 lab=f2}
C {devices/lab_pin.sym} 400 200 0 0 {name=l27 lab=ga}
C {devices/lab_pin.sym} 440 200 0 1 {name=l28 lab=vdd}
T {lvt cascode, gain from the boost, short L keeps f2 fast; wide for its Vdsat at out 1.17 V and 1.62 V} 360 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=M7 L=1 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 1 {name=l29 lab=n1}
C {devices/lab_pin.sym} 440 430 0 1 {name=l30 lab=s1}
C {devices/lab_pin.sym} 400 400 0 0 {name=l31 lab=vcn}
C {devices/lab_pin.sym} 440 400 0 1 {name=l32 lab=vss}
T {NMOS cascode} 360 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=M8 L=1 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 570 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 440 630 0 1 {name=l34 lab=s2}
C {devices/lab_pin.sym} 400 600 0 0 {name=l35 lab=gc}
C {devices/lab_pin.sym} 440 600 0 1 {name=l36 lab=vss}
T {NMOS cascode, gate driven by the boost amplifier} 360 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=M9 L=3 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 770 0 1 {name=l37 lab=s1}
C {devices/lab_pin.sym} 440 830 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 400 800 0 0 {name=l39 lab=n1}
C {devices/lab_pin.sym} 440 800 0 1 {name=l40 lab=vss}
T {mirror sink, long L lowers gm and its noise, W keeps s2 low enough for out at 0.62 V} 360 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=M10 L=3 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 970 0 1 {name=l41 lab=s2}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l43 lab=n1}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l44 lab=vss}
T {mirror sink} 360 1045 0 0 0.2 0.2 {}
T {reset, hold and range switches} 780 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M11 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 30 0 1 {name=l45 lab=bl}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l46 lab=out}
C {devices/lab_pin.sym} 820 0 0 0 {name=l47 lab=rst_b}
C {devices/lab_pin.sym} 860 0 0 1 {name=l48 lab=vdd}
T {reset PMOS, sets Ron at 1.15 V, 3.7 kOhm at ss_cold; half the width leaves more of the last count in the next cycle} 780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l49 lab=bl}
C {devices/lab_pin.sym} 860 230 0 1 {name=l50 lab=out}
C {devices/lab_pin.sym} 820 200 0 0 {name=l51 lab=rst}
C {devices/lab_pin.sym} 860 200 0 1 {name=l52 lab=vss}
T {reset NMOS, off near 1.15 V} 780 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 400 0 0 {name=M13 L=0.15 W=2.85 nf=1 mult=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 430 0 1 {name=l53 lab=bl}
C {devices/lab_pin.sym} 860 370 0 1 {name=l54 lab=bl}
C {devices/lab_pin.sym} 820 400 0 0 {name=l55 lab=rst}
C {devices/lab_pin.sym} 860 400 0 1 {name=l56 lab=vdd}
T {half-size dummy cancels M11 charge} 780 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=M14 L=0.15 W=7.5 nf=1 mult=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 1 {name=l57 lab=bl}
C {devices/lab_pin.sym} 860 570 0 1 {name=l58 lab=fb}
C {devices/lab_pin.sym} 820 600 0 0 {name=l59 lab=hold}
C {devices/lab_pin.sym} 860 600 0 1 {name=l60 lab=vdd}
T {hold switch, PMOS at 1.15 to 1.53 V, 3 kOhm at ss_cold, small for less channel charge} 780 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 800 0 0 {name=M15 L=0.15 W=3.4 nf=1 mult=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 830 0 1 {name=l61 lab=fb}
C {devices/lab_pin.sym} 860 770 0 1 {name=l62 lab=fb}
C {devices/lab_pin.sym} 820 800 0 0 {name=l63 lab=hold_b}
C {devices/lab_pin.sym} 860 800 0 1 {name=l64 lab=vdd}
T {dummy on fb, where the held charge sits; under half because fb gets under half of the M14 charge as hold opens, trimmed on the extracted core} 780 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1000 0 0 {name=M16 L=0.15 W=15 nf=1 mult=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1030 0 1 {name=l65 lab=fb}
C {devices/lab_pin.sym} 860 970 0 1 {name=l66 lab=fbw}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l67 lab=wide_b}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l68 lab=vdd}
T {wide switch} 780 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l69 lab=fbw}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l71 lab=wide_b}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l72 lab=vss}
T {parks the wide units in the fine range} 780 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1400 0 0 {name=M18 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1430 0 1 {name=l73 lab=out}
C {devices/lab_pin.sym} 860 1370 0 1 {name=l74 lab=cres}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l75 lab=rst_b}
C {devices/lab_pin.sym} 860 1400 0 1 {name=l76 lab=vdd}
T {reset-load switch, wide so that cres sets the reset bandwidth} 780 1445 0 0 0.2 0.2 {}
T {complements} 1200 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l77 lab=rst_b}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l79 lab=rst}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l81 lab=rst_b}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l83 lab=rst}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 400 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l85 lab=hold_b}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l87 lab=hold}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l89 lab=hold_b}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l91 lab=hold}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 800 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l93 lab=wide_b}
C {devices/lab_pin.sym} 1280 770 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l95 lab=wide}
C {devices/lab_pin.sym} 1280 800 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1000 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 970 0 1 {name=l97 lab=wide_b}
C {devices/lab_pin.sym} 1280 1030 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l99 lab=wide}
C {devices/lab_pin.sym} 1280 1000 0 1 {name=l100 lab=vss}
T {fine feedback, 8 units of 20 fF, far plates on out} 1620 -120 0 0 0.2 0.2 {}
T {wide feedback, 24 units} 2040 -120 0 0 0.2 0.2 {}
T {reset load, 5.2 pF with the 0.26 pF that the drawn bottom plates add, in the loop only while rst = 1; more lowers the noise but leaves a tail of the last count in the next cycle at ss_cold} 2460 -120 0 0 0.2 0.2 {}
T {gain boost of the PMOS cascode} 3300 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 0 0 0 {name=M25 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3380 30 0 1 {name=l1001 lab=dm}
C {devices/lab_pin.sym} 3380 -30 0 1 {name=l1002 lab=f2}
C {devices/lab_pin.sym} 3340 0 0 0 {name=l1003 lab=gb}
C {devices/lab_pin.sym} 3380 0 0 1 {name=l1004 lab=vdd}
T {common-gate input, senses f2 against f1} 3300 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 200 0 0 {name=M26 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3380 230 0 1 {name=l1005 lab=gb}
C {devices/lab_pin.sym} 3380 170 0 1 {name=l1006 lab=f1}
C {devices/lab_pin.sym} 3340 200 0 0 {name=l1007 lab=gb}
C {devices/lab_pin.sym} 3380 200 0 1 {name=l1008 lab=vdd}
T {replica of M25 on f1, sets gb} 3300 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 400 0 0 {name=M27 L=1 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 370 0 1 {name=l1009 lab=gb}
C {devices/lab_pin.sym} 3380 430 0 1 {name=l1010 lab=vss}
C {devices/lab_pin.sym} 3340 400 0 0 {name=l1011 lab=vbn}
C {devices/lab_pin.sym} 3380 400 0 1 {name=l1012 lab=vss}
T {1.4 uA from the tail bias} 3300 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 600 0 0 {name=M28 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 570 0 1 {name=l1013 lab=dm}
C {devices/lab_pin.sym} 3380 630 0 1 {name=l1014 lab=vss}
C {devices/lab_pin.sym} 3340 600 0 0 {name=l1015 lab=dm}
C {devices/lab_pin.sym} 3380 600 0 1 {name=l1016 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3360 800 0 0 {name=M29 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 770 0 1 {name=l1017 lab=ga}
C {devices/lab_pin.sym} 3380 830 0 1 {name=l1018 lab=vss}
C {devices/lab_pin.sym} 3340 800 0 0 {name=l1019 lab=dm}
C {devices/lab_pin.sym} 3380 800 0 1 {name=l1020 lab=vss}
T {mirror into ga, inverts the sense} 3300 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 1000 0 0 {name=M30 L=1 W=0.9 nf=1 mult=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 1030 0 1 {name=l1021 lab=ga}
C {devices/lab_pin.sym} 3380 970 0 1 {name=l1022 lab=vdd}
C {devices/lab_pin.sym} 3340 1000 0 0 {name=l1023 lab=vbp}
C {devices/lab_pin.sym} 3380 1000 0 1 {name=l1024 lab=vdd}
T {load, 1.7 uA from the folding bias} 3300 1045 0 0 0.2 0.2 {}
T {the input stage is common gate because f2 sits too close to vdd for an NMOS pair at ss_cold} 3300 1200 0 0 0.2 0.2 {}
T {ga decoupling, 0.16 pF with its drawn wiring, so that Cgs of M6 does not drag ga along with f2; more leaves a tail of the reset step in the next cycle at ff_hot} 3300 1540 0 0 0.2 0.2 {}
T {gain boost of the NMOS cascode} 3720 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 0 0 0 {name=M31 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3800 -30 0 1 {name=l2021 lab=dp}
C {devices/lab_pin.sym} 3800 30 0 1 {name=l2022 lab=s2}
C {devices/lab_pin.sym} 3760 0 0 0 {name=l2023 lab=gn}
C {devices/lab_pin.sym} 3800 0 0 1 {name=l2024 lab=vss}
T {common-gate input, senses s2 against s1} 3720 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 200 0 0 {name=M32 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3800 170 0 1 {name=l2025 lab=gn}
C {devices/lab_pin.sym} 3800 230 0 1 {name=l2026 lab=s1}
C {devices/lab_pin.sym} 3760 200 0 0 {name=l2027 lab=gn}
C {devices/lab_pin.sym} 3800 200 0 1 {name=l2028 lab=vss}
T {replica of M31 on s1, sets gn} 3720 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 400 0 0 {name=M33 L=1 W=0.9 nf=1 mult=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3800 430 0 1 {name=l2029 lab=gn}
C {devices/lab_pin.sym} 3800 370 0 1 {name=l2030 lab=vdd}
C {devices/lab_pin.sym} 3760 400 0 0 {name=l2031 lab=vbp}
C {devices/lab_pin.sym} 3800 400 0 1 {name=l2032 lab=vdd}
T {1.7 uA from the folding bias} 3720 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3780 600 0 0 {name=M34 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3800 630 0 1 {name=l2033 lab=dp}
C {devices/lab_pin.sym} 3800 570 0 1 {name=l2034 lab=vdd}
C {devices/lab_pin.sym} 3760 600 0 0 {name=l2035 lab=dp}
C {devices/lab_pin.sym} 3800 600 0 1 {name=l2036 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3780 800 0 0 {name=M35 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3800 830 0 1 {name=l2037 lab=gc}
C {devices/lab_pin.sym} 3800 770 0 1 {name=l2038 lab=vdd}
C {devices/lab_pin.sym} 3760 800 0 0 {name=l2039 lab=dp}
C {devices/lab_pin.sym} 3800 800 0 1 {name=l2040 lab=vdd}
T {mirror into gc, inverts the sense} 3720 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 1000 0 0 {name=M36 L=1 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3800 970 0 1 {name=l2041 lab=gc}
C {devices/lab_pin.sym} 3800 1030 0 1 {name=l2042 lab=vss}
C {devices/lab_pin.sym} 3760 1000 0 0 {name=l2043 lab=vbn}
C {devices/lab_pin.sym} 3800 1000 0 1 {name=l2044 lab=vss}
T {load, 1.4 uA from the tail bias} 3720 1045 0 0 0.2 0.2 {}
T {gc decoupling, 0.08 pF with its drawn wiring} 3720 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1600 0 0 {name=M37 L=0.15 W=4.1 nf=1 mult=1 ad=1.189 as=1.189 pd=8.78 ps=8.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1630 0 1 {name=l3001 lab=bl}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l3002 lab=bl}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l3003 lab=hold_b}
C {devices/lab_pin.sym} 860 1600 0 1 {name=l3004 lab=vdd}
T {dummy on bl, the rest of M14, so the two cancel the charge M14 takes as hold closes} 780 1645 0 0 0.2 0.2 {}
T {output load, 0.8 pF beside the comparator input, sets the integrating bandwidth and its noise} 4740 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=CF[7:0] model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=lc1a lab=fb}
C {devices/lab_pin.sym} 1680 30 0 1 {name=lc1b lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CW[23:0] model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=lc2a lab=fbw}
C {devices/lab_pin.sym} 2100 30 0 1 {name=lc2b lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 0 0 0 {name=CRES model=cap_mim_m3_1 W=24.8 L=24.8 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=lc3a lab=cres}
C {devices/lab_pin.sym} 2520 30 0 1 {name=lc3b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 1600 0 0 {name=CGA model=cap_mim_m3_1 W=8.3 L=8.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 1570 0 1 {name=lc4a lab=ga}
C {devices/lab_pin.sym} 3300 1630 0 1 {name=lc4b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3720 1480 0 0 {name=CGC model=cap_mim_m3_1 W=5.48 L=5.48 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3720 1450 0 1 {name=lc5a lab=gc}
C {devices/lab_pin.sym} 3720 1510 0 1 {name=lc5b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4740 0 0 0 {name=COUT model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4740 -30 0 1 {name=lc6a lab=out}
C {devices/lab_pin.sym} 4740 30 0 1 {name=lc6b lab=vss}
