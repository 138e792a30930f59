v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 100 0 0 {name=p2 lab=w}
C {devices/ipin.sym} -400 200 0 0 {name=p3 lab=drive}
C {devices/ipin.sym} -400 300 0 0 {name=p4 lab=plate_lo}
C {devices/ipin.sym} -400 400 0 0 {name=p5 lab=plate_hi}
C {devices/iopin.sym} -400 500 0 0 {name=p6 lab=bl}
C {devices/iopin.sym} -400 600 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 700 0 0 {name=p8 lab=vss}
T {select} 0 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l13 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 320 230 0 0 {name=l14 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l15 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 320 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {drive last, nearest the output} 370 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M5 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l17 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 320 430 0 0 {name=l18 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 280 400 0 0 {name=l19 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 320 400 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M6 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l21 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 320 630 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 600 0 0 {name=l23 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 600 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M7 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l25 sig_type=std_logic lab=select}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l27 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l29 sig_type=std_logic lab=select}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 200 0 0 {name=l31 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {plate switches} 1500 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l33 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l34 sig_type=std_logic lab=plate_hi}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l35 sig_type=std_logic lab=select}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {nmos carries 0.6 V at ss_cold, a few kohm against 20 fF} 1570 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l37 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l38 sig_type=std_logic lab=plate_hi}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l39 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l41 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l42 sig_type=std_logic lab=plate_lo}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l43 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l45 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l46 sig_type=std_logic lab=plate_lo}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l47 sig_type=std_logic lab=select}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 150 0 0 {name=C1 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 120 0 0 {name=l49 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 2300 180 0 0 {name=l50 sig_type=std_logic lab=plate}
T {one 20 fF unit, top plate on the bitline} 2370 130 0 0 0.2 0.2 {}
