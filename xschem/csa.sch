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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2.6 W=31 nf=4 mult=1 ad=4.495 as=6.7425 pd=32.16 ps=48.24 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=f2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=cs}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=gate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {inverting input, Cgs near Cdet/3, long L for strong inversion} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=2.6 W=31 nf=4 mult=1 ad=4.495 as=6.7425 pd=32.16 ps=48.24 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=M5 L=1 W=48 nf=4 mult=1 ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 30 0 1 {name=l21 lab=n1}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l22 lab=f1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l23 lab=vcp}
C {devices/lab_pin.sym} 440 0 0 1 {name=l24 lab=vdd}
T {lvt cascode keeps vcp above ground at ss_cold} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 200 0 0 {name=M6 L=1 W=48 nf=4 mult=1 ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 440 170 0 1 {name=l26 lab=f2}
C {devices/lab_pin.sym} 400 200 0 0 {name=l27 lab=vcp}
C {devices/lab_pin.sym} 440 200 0 1 {name=l28 lab=vdd}
T {lvt cascode keeps vcp above ground at ss_cold} 360 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=M7 L=1 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 1 {name=l29 lab=n1}
C {devices/lab_pin.sym} 440 430 0 1 {name=l30 lab=s1}
C {devices/lab_pin.sym} 400 400 0 0 {name=l31 lab=vcn}
C {devices/lab_pin.sym} 440 400 0 1 {name=l32 lab=vss}
T {NMOS cascode} 360 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=M8 L=1 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 570 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 440 630 0 1 {name=l34 lab=s2}
C {devices/lab_pin.sym} 400 600 0 0 {name=l35 lab=vcn}
C {devices/lab_pin.sym} 440 600 0 1 {name=l36 lab=vss}
T {NMOS cascode} 360 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=M9 L=4 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 770 0 1 {name=l37 lab=s1}
C {devices/lab_pin.sym} 440 830 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 400 800 0 0 {name=l39 lab=n1}
C {devices/lab_pin.sym} 440 800 0 1 {name=l40 lab=vss}
T {mirror sink, long L for gain} 360 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=M10 L=4 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
T {reset PMOS, sets Ron at 1.15 V} 780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l49 lab=bl}
C {devices/lab_pin.sym} 860 230 0 1 {name=l50 lab=out}
C {devices/lab_pin.sym} 820 200 0 0 {name=l51 lab=rst}
C {devices/lab_pin.sym} 860 200 0 1 {name=l52 lab=vss}
T {reset NMOS, off near 1.15 V} 780 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 400 0 0 {name=M13 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 430 0 1 {name=l53 lab=bl}
C {devices/lab_pin.sym} 860 370 0 1 {name=l54 lab=bl}
C {devices/lab_pin.sym} 820 400 0 0 {name=l55 lab=rst}
C {devices/lab_pin.sym} 860 400 0 1 {name=l56 lab=vdd}
T {half-size dummy cancels M11 charge} 780 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=M14 L=0.15 W=15 nf=1 mult=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 1 {name=l57 lab=bl}
C {devices/lab_pin.sym} 860 570 0 1 {name=l58 lab=fb}
C {devices/lab_pin.sym} 820 600 0 0 {name=l59 lab=hold}
C {devices/lab_pin.sym} 860 600 0 1 {name=l60 lab=vdd}
T {hold switch, PMOS at 1.15 to 1.53 V} 780 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 800 0 0 {name=M15 L=0.15 W=7.5 nf=1 mult=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 830 0 1 {name=l61 lab=fb}
C {devices/lab_pin.sym} 860 770 0 1 {name=l62 lab=fb}
C {devices/lab_pin.sym} 820 800 0 0 {name=l63 lab=hold_b}
C {devices/lab_pin.sym} 860 800 0 1 {name=l64 lab=vdd}
T {dummy on fb, where the held charge sits} 780 845 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 840 1400 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1430 0 1 {name=l73 lab=out}
C {devices/lab_pin.sym} 860 1370 0 1 {name=l74 lab=cres}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l75 lab=rst_b}
C {devices/lab_pin.sym} 860 1400 0 1 {name=l76 lab=vdd}
T {adds the reset load, out near 1.15 V} 780 1445 0 0 0.2 0.2 {}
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
T {fine feedback 8 x 20 fF, far plates on out} 1620 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=C1 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l101 lab=fb}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l102 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1730 0 0 0 {name=C2 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1730 -30 0 1 {name=l103 lab=fb}
C {devices/lab_pin.sym} 1730 30 0 1 {name=l104 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 0 0 0 {name=C3 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l105 lab=fb}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l106 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1830 0 0 0 {name=C4 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1830 -30 0 1 {name=l107 lab=fb}
C {devices/lab_pin.sym} 1830 30 0 1 {name=l108 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 0 0 0 {name=C5 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -30 0 1 {name=l109 lab=fb}
C {devices/lab_pin.sym} 1880 30 0 1 {name=l110 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1930 0 0 0 {name=C6 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1930 -30 0 1 {name=l111 lab=fb}
C {devices/lab_pin.sym} 1930 30 0 1 {name=l112 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 0 0 0 {name=C7 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -30 0 1 {name=l113 lab=fb}
C {devices/lab_pin.sym} 1980 30 0 1 {name=l114 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2030 0 0 0 {name=C8 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2030 -30 0 1 {name=l115 lab=fb}
C {devices/lab_pin.sym} 2030 30 0 1 {name=l116 lab=out}
T {wide feedback 24 x 20 fF} 2040 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C9 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l117 lab=fbw}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l118 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 0 0 0 {name=C10 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2150 -30 0 1 {name=l119 lab=fbw}
C {devices/lab_pin.sym} 2150 30 0 1 {name=l120 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=C11 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -30 0 1 {name=l121 lab=fbw}
C {devices/lab_pin.sym} 2200 30 0 1 {name=l122 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 0 0 0 {name=C12 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 -30 0 1 {name=l123 lab=fbw}
C {devices/lab_pin.sym} 2250 30 0 1 {name=l124 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 0 0 0 {name=C13 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l125 lab=fbw}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l126 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 0 0 0 {name=C14 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2350 -30 0 1 {name=l127 lab=fbw}
C {devices/lab_pin.sym} 2350 30 0 1 {name=l128 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C15 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l129 lab=fbw}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l130 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 0 0 0 {name=C16 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2450 -30 0 1 {name=l131 lab=fbw}
C {devices/lab_pin.sym} 2450 30 0 1 {name=l132 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 120 0 0 {name=C17 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 90 0 1 {name=l133 lab=fbw}
C {devices/lab_pin.sym} 2100 150 0 1 {name=l134 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 120 0 0 {name=C18 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2150 90 0 1 {name=l135 lab=fbw}
C {devices/lab_pin.sym} 2150 150 0 1 {name=l136 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 120 0 0 {name=C19 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 90 0 1 {name=l137 lab=fbw}
C {devices/lab_pin.sym} 2200 150 0 1 {name=l138 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 120 0 0 {name=C20 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 90 0 1 {name=l139 lab=fbw}
C {devices/lab_pin.sym} 2250 150 0 1 {name=l140 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 120 0 0 {name=C21 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 90 0 1 {name=l141 lab=fbw}
C {devices/lab_pin.sym} 2300 150 0 1 {name=l142 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 120 0 0 {name=C22 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2350 90 0 1 {name=l143 lab=fbw}
C {devices/lab_pin.sym} 2350 150 0 1 {name=l144 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 120 0 0 {name=C23 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 90 0 1 {name=l145 lab=fbw}
C {devices/lab_pin.sym} 2400 150 0 1 {name=l146 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 120 0 0 {name=C24 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2450 90 0 1 {name=l147 lab=fbw}
C {devices/lab_pin.sym} 2450 150 0 1 {name=l148 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 240 0 0 {name=C25 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 210 0 1 {name=l149 lab=fbw}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l150 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 240 0 0 {name=C26 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2150 210 0 1 {name=l151 lab=fbw}
C {devices/lab_pin.sym} 2150 270 0 1 {name=l152 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 240 0 0 {name=C27 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 210 0 1 {name=l153 lab=fbw}
C {devices/lab_pin.sym} 2200 270 0 1 {name=l154 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 240 0 0 {name=C28 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 210 0 1 {name=l155 lab=fbw}
C {devices/lab_pin.sym} 2250 270 0 1 {name=l156 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 240 0 0 {name=C29 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 210 0 1 {name=l157 lab=fbw}
C {devices/lab_pin.sym} 2300 270 0 1 {name=l158 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 240 0 0 {name=C30 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2350 210 0 1 {name=l159 lab=fbw}
C {devices/lab_pin.sym} 2350 270 0 1 {name=l160 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 240 0 0 {name=C31 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 210 0 1 {name=l161 lab=fbw}
C {devices/lab_pin.sym} 2400 270 0 1 {name=l162 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 240 0 0 {name=C32 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2450 210 0 1 {name=l163 lab=fbw}
C {devices/lab_pin.sym} 2450 270 0 1 {name=l164 lab=out}
T {reset load, in the loop only while rst = 1} 2460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 0 0 0 {name=C33 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l165 lab=cres}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2570 0 0 0 {name=C34 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2570 -30 0 1 {name=l167 lab=cres}
C {devices/lab_pin.sym} 2570 30 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 0 0 0 {name=C35 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l169 lab=cres}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2670 0 0 0 {name=C36 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2670 -30 0 1 {name=l171 lab=cres}
C {devices/lab_pin.sym} 2670 30 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 0 0 0 {name=C37 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l173 lab=cres}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2770 0 0 0 {name=C38 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2770 -30 0 1 {name=l175 lab=cres}
C {devices/lab_pin.sym} 2770 30 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 0 0 0 {name=C39 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l177 lab=cres}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2870 0 0 0 {name=C40 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2870 -30 0 1 {name=l179 lab=cres}
C {devices/lab_pin.sym} 2870 30 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 120 0 0 {name=C41 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 90 0 1 {name=l181 lab=cres}
C {devices/lab_pin.sym} 2520 150 0 1 {name=l182 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2570 120 0 0 {name=C42 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2570 90 0 1 {name=l183 lab=cres}
C {devices/lab_pin.sym} 2570 150 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 120 0 0 {name=C43 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 90 0 1 {name=l185 lab=cres}
C {devices/lab_pin.sym} 2620 150 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2670 120 0 0 {name=C44 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2670 90 0 1 {name=l187 lab=cres}
C {devices/lab_pin.sym} 2670 150 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 120 0 0 {name=C45 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 90 0 1 {name=l189 lab=cres}
C {devices/lab_pin.sym} 2720 150 0 1 {name=l190 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2770 120 0 0 {name=C46 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2770 90 0 1 {name=l191 lab=cres}
C {devices/lab_pin.sym} 2770 150 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 120 0 0 {name=C47 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 90 0 1 {name=l193 lab=cres}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l194 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2870 120 0 0 {name=C48 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2870 90 0 1 {name=l195 lab=cres}
C {devices/lab_pin.sym} 2870 150 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 240 0 0 {name=C49 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 210 0 1 {name=l197 lab=cres}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l198 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2570 240 0 0 {name=C50 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2570 210 0 1 {name=l199 lab=cres}
C {devices/lab_pin.sym} 2570 270 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 240 0 0 {name=C51 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 210 0 1 {name=l201 lab=cres}
C {devices/lab_pin.sym} 2620 270 0 1 {name=l202 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2670 240 0 0 {name=C52 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2670 210 0 1 {name=l203 lab=cres}
C {devices/lab_pin.sym} 2670 270 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 240 0 0 {name=C53 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 210 0 1 {name=l205 lab=cres}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l206 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2770 240 0 0 {name=C54 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2770 210 0 1 {name=l207 lab=cres}
C {devices/lab_pin.sym} 2770 270 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 240 0 0 {name=C55 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 210 0 1 {name=l209 lab=cres}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l210 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2870 240 0 0 {name=C56 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2870 210 0 1 {name=l211 lab=cres}
C {devices/lab_pin.sym} 2870 270 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 360 0 0 {name=C57 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l213 lab=cres}
C {devices/lab_pin.sym} 2520 390 0 1 {name=l214 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2570 360 0 0 {name=C58 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2570 330 0 1 {name=l215 lab=cres}
C {devices/lab_pin.sym} 2570 390 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 360 0 0 {name=C59 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 330 0 1 {name=l217 lab=cres}
C {devices/lab_pin.sym} 2620 390 0 1 {name=l218 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2670 360 0 0 {name=C60 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2670 330 0 1 {name=l219 lab=cres}
C {devices/lab_pin.sym} 2670 390 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 360 0 0 {name=C61 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l221 lab=cres}
C {devices/lab_pin.sym} 2720 390 0 1 {name=l222 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2770 360 0 0 {name=C62 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2770 330 0 1 {name=l223 lab=cres}
C {devices/lab_pin.sym} 2770 390 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 360 0 0 {name=C63 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l225 lab=cres}
C {devices/lab_pin.sym} 2820 390 0 1 {name=l226 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2870 360 0 0 {name=C64 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2870 330 0 1 {name=l227 lab=cres}
C {devices/lab_pin.sym} 2870 390 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 480 0 0 {name=C65 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 450 0 1 {name=l229 lab=cres}
C {devices/lab_pin.sym} 2520 510 0 1 {name=l230 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2570 480 0 0 {name=C66 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2570 450 0 1 {name=l231 lab=cres}
C {devices/lab_pin.sym} 2570 510 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 480 0 0 {name=C67 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 450 0 1 {name=l233 lab=cres}
C {devices/lab_pin.sym} 2620 510 0 1 {name=l234 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2670 480 0 0 {name=C68 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2670 450 0 1 {name=l235 lab=cres}
C {devices/lab_pin.sym} 2670 510 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 480 0 0 {name=C69 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 450 0 1 {name=l237 lab=cres}
C {devices/lab_pin.sym} 2720 510 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2770 480 0 0 {name=C70 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2770 450 0 1 {name=l239 lab=cres}
C {devices/lab_pin.sym} 2770 510 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 480 0 0 {name=C71 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 450 0 1 {name=l241 lab=cres}
C {devices/lab_pin.sym} 2820 510 0 1 {name=l242 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2870 480 0 0 {name=C72 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2870 450 0 1 {name=l243 lab=cres}
C {devices/lab_pin.sym} 2870 510 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 600 0 0 {name=C73 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l245 lab=cres}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l246 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2570 600 0 0 {name=C74 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2570 570 0 1 {name=l247 lab=cres}
C {devices/lab_pin.sym} 2570 630 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 600 0 0 {name=C75 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l249 lab=cres}
C {devices/lab_pin.sym} 2620 630 0 1 {name=l250 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2670 600 0 0 {name=C76 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2670 570 0 1 {name=l251 lab=cres}
C {devices/lab_pin.sym} 2670 630 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 600 0 0 {name=C77 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l253 lab=cres}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l254 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2770 600 0 0 {name=C78 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2770 570 0 1 {name=l255 lab=cres}
C {devices/lab_pin.sym} 2770 630 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 600 0 0 {name=C79 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l257 lab=cres}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l258 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2870 600 0 0 {name=C80 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2870 570 0 1 {name=l259 lab=cres}
C {devices/lab_pin.sym} 2870 630 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 720 0 0 {name=C81 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 690 0 1 {name=l261 lab=cres}
C {devices/lab_pin.sym} 2520 750 0 1 {name=l262 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2570 720 0 0 {name=C82 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2570 690 0 1 {name=l263 lab=cres}
C {devices/lab_pin.sym} 2570 750 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 720 0 0 {name=C83 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 690 0 1 {name=l265 lab=cres}
C {devices/lab_pin.sym} 2620 750 0 1 {name=l266 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2670 720 0 0 {name=C84 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2670 690 0 1 {name=l267 lab=cres}
C {devices/lab_pin.sym} 2670 750 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 720 0 0 {name=C85 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 690 0 1 {name=l269 lab=cres}
C {devices/lab_pin.sym} 2720 750 0 1 {name=l270 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2770 720 0 0 {name=C86 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2770 690 0 1 {name=l271 lab=cres}
C {devices/lab_pin.sym} 2770 750 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 720 0 0 {name=C87 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 690 0 1 {name=l273 lab=cres}
C {devices/lab_pin.sym} 2820 750 0 1 {name=l274 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2870 720 0 0 {name=C88 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2870 690 0 1 {name=l275 lab=cres}
C {devices/lab_pin.sym} 2870 750 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 840 0 0 {name=C89 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 810 0 1 {name=l277 lab=cres}
C {devices/lab_pin.sym} 2520 870 0 1 {name=l278 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2570 840 0 0 {name=C90 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2570 810 0 1 {name=l279 lab=cres}
C {devices/lab_pin.sym} 2570 870 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 840 0 0 {name=C91 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 810 0 1 {name=l281 lab=cres}
C {devices/lab_pin.sym} 2620 870 0 1 {name=l282 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2670 840 0 0 {name=C92 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2670 810 0 1 {name=l283 lab=cres}
C {devices/lab_pin.sym} 2670 870 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 840 0 0 {name=C93 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 810 0 1 {name=l285 lab=cres}
C {devices/lab_pin.sym} 2720 870 0 1 {name=l286 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2770 840 0 0 {name=C94 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2770 810 0 1 {name=l287 lab=cres}
C {devices/lab_pin.sym} 2770 870 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 840 0 0 {name=C95 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 810 0 1 {name=l289 lab=cres}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l290 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2870 840 0 0 {name=C96 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2870 810 0 1 {name=l291 lab=cres}
C {devices/lab_pin.sym} 2870 870 0 1 {name=l292 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 960 0 0 {name=C97 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 930 0 1 {name=l293 lab=cres}
C {devices/lab_pin.sym} 2520 990 0 1 {name=l294 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2570 960 0 0 {name=C98 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2570 930 0 1 {name=l295 lab=cres}
C {devices/lab_pin.sym} 2570 990 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 960 0 0 {name=C99 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 930 0 1 {name=l297 lab=cres}
C {devices/lab_pin.sym} 2620 990 0 1 {name=l298 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2670 960 0 0 {name=C100 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2670 930 0 1 {name=l299 lab=cres}
C {devices/lab_pin.sym} 2670 990 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 960 0 0 {name=C101 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 930 0 1 {name=l301 lab=cres}
C {devices/lab_pin.sym} 2720 990 0 1 {name=l302 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2770 960 0 0 {name=C102 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2770 930 0 1 {name=l303 lab=cres}
C {devices/lab_pin.sym} 2770 990 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 960 0 0 {name=C103 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l305 lab=cres}
C {devices/lab_pin.sym} 2820 990 0 1 {name=l306 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2870 960 0 0 {name=C104 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2870 930 0 1 {name=l307 lab=cres}
C {devices/lab_pin.sym} 2870 990 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1080 0 0 {name=C105 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1050 0 1 {name=l309 lab=cres}
C {devices/lab_pin.sym} 2520 1110 0 1 {name=l310 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2570 1080 0 0 {name=C106 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2570 1050 0 1 {name=l311 lab=cres}
C {devices/lab_pin.sym} 2570 1110 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 1080 0 0 {name=C107 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1050 0 1 {name=l313 lab=cres}
C {devices/lab_pin.sym} 2620 1110 0 1 {name=l314 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2670 1080 0 0 {name=C108 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2670 1050 0 1 {name=l315 lab=cres}
C {devices/lab_pin.sym} 2670 1110 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 1080 0 0 {name=C109 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1050 0 1 {name=l317 lab=cres}
C {devices/lab_pin.sym} 2720 1110 0 1 {name=l318 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2770 1080 0 0 {name=C110 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2770 1050 0 1 {name=l319 lab=cres}
C {devices/lab_pin.sym} 2770 1110 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 1080 0 0 {name=C111 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1050 0 1 {name=l321 lab=cres}
C {devices/lab_pin.sym} 2820 1110 0 1 {name=l322 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2870 1080 0 0 {name=C112 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2870 1050 0 1 {name=l323 lab=cres}
C {devices/lab_pin.sym} 2870 1110 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1200 0 0 {name=C113 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1170 0 1 {name=l325 lab=cres}
C {devices/lab_pin.sym} 2520 1230 0 1 {name=l326 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2570 1200 0 0 {name=C114 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2570 1170 0 1 {name=l327 lab=cres}
C {devices/lab_pin.sym} 2570 1230 0 1 {name=l328 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 1200 0 0 {name=C115 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1170 0 1 {name=l329 lab=cres}
C {devices/lab_pin.sym} 2620 1230 0 1 {name=l330 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2670 1200 0 0 {name=C116 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2670 1170 0 1 {name=l331 lab=cres}
C {devices/lab_pin.sym} 2670 1230 0 1 {name=l332 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 1200 0 0 {name=C117 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1170 0 1 {name=l333 lab=cres}
C {devices/lab_pin.sym} 2720 1230 0 1 {name=l334 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2770 1200 0 0 {name=C118 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2770 1170 0 1 {name=l335 lab=cres}
C {devices/lab_pin.sym} 2770 1230 0 1 {name=l336 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 1200 0 0 {name=C119 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l337 lab=cres}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l338 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2870 1200 0 0 {name=C120 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2870 1170 0 1 {name=l339 lab=cres}
C {devices/lab_pin.sym} 2870 1230 0 1 {name=l340 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1320 0 0 {name=C121 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1290 0 1 {name=l341 lab=cres}
C {devices/lab_pin.sym} 2520 1350 0 1 {name=l342 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2570 1320 0 0 {name=C122 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2570 1290 0 1 {name=l343 lab=cres}
C {devices/lab_pin.sym} 2570 1350 0 1 {name=l344 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 1320 0 0 {name=C123 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1290 0 1 {name=l345 lab=cres}
C {devices/lab_pin.sym} 2620 1350 0 1 {name=l346 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2670 1320 0 0 {name=C124 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2670 1290 0 1 {name=l347 lab=cres}
C {devices/lab_pin.sym} 2670 1350 0 1 {name=l348 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 1320 0 0 {name=C125 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1290 0 1 {name=l349 lab=cres}
C {devices/lab_pin.sym} 2720 1350 0 1 {name=l350 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2770 1320 0 0 {name=C126 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2770 1290 0 1 {name=l351 lab=cres}
C {devices/lab_pin.sym} 2770 1350 0 1 {name=l352 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 1320 0 0 {name=C127 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1290 0 1 {name=l353 lab=cres}
C {devices/lab_pin.sym} 2820 1350 0 1 {name=l354 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2870 1320 0 0 {name=C128 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2870 1290 0 1 {name=l355 lab=cres}
C {devices/lab_pin.sym} 2870 1350 0 1 {name=l356 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1440 0 0 {name=C129 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1410 0 1 {name=l357 lab=cres}
C {devices/lab_pin.sym} 2520 1470 0 1 {name=l358 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2570 1440 0 0 {name=C130 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2570 1410 0 1 {name=l359 lab=cres}
C {devices/lab_pin.sym} 2570 1470 0 1 {name=l360 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 1440 0 0 {name=C131 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1410 0 1 {name=l361 lab=cres}
C {devices/lab_pin.sym} 2620 1470 0 1 {name=l362 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2670 1440 0 0 {name=C132 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2670 1410 0 1 {name=l363 lab=cres}
C {devices/lab_pin.sym} 2670 1470 0 1 {name=l364 lab=vss}
