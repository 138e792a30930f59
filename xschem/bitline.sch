v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=in0}
C {devices/ipin.sym} -600 50 0 0 {name=p2 lab=in1}
C {devices/ipin.sym} -600 100 0 0 {name=p3 lab=in2}
C {devices/ipin.sym} -600 150 0 0 {name=p4 lab=in3}
C {devices/ipin.sym} -600 200 0 0 {name=p5 lab=in4}
C {devices/ipin.sym} -600 250 0 0 {name=p6 lab=in5}
C {devices/ipin.sym} -600 300 0 0 {name=p7 lab=in6}
C {devices/ipin.sym} -600 350 0 0 {name=p8 lab=in7}
C {devices/ipin.sym} -600 400 0 0 {name=p9 lab=w0}
C {devices/ipin.sym} -600 450 0 0 {name=p10 lab=w1}
C {devices/ipin.sym} -600 500 0 0 {name=p11 lab=w2}
C {devices/ipin.sym} -600 550 0 0 {name=p12 lab=w3}
C {devices/ipin.sym} -600 600 0 0 {name=p13 lab=w4}
C {devices/ipin.sym} -600 650 0 0 {name=p14 lab=w5}
C {devices/ipin.sym} -600 700 0 0 {name=p15 lab=w6}
C {devices/ipin.sym} -600 750 0 0 {name=p16 lab=w7}
C {devices/ipin.sym} -600 800 0 0 {name=p17 lab=drive}
C {devices/ipin.sym} -600 850 0 0 {name=p18 lab=plate_lo}
C {devices/ipin.sym} -600 900 0 0 {name=p19 lab=plate_hi}
C {devices/iopin.sym} -600 950 0 0 {name=p20 lab=bl}
C {devices/iopin.sym} -600 1000 0 0 {name=p21 lab=vdd}
C {devices/iopin.sym} -600 1050 0 0 {name=p22 lab=vss}
T {synapses, one every other row from the foot of the bitline} 0 -180 0 0 0.2 0.2 {}
C {synapse.sym} 100 0 0 0 {name=xsyn0}
C {devices/lab_pin.sym} 0 0 0 0 {name=l1 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} 0 20 0 0 {name=l2 sig_type=std_logic lab=w0}
C {devices/lab_pin.sym} 0 40 0 0 {name=l3 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 0 60 0 0 {name=l4 sig_type=std_logic lab=plate_lo}
C {devices/lab_pin.sym} 0 80 0 0 {name=l5 sig_type=std_logic lab=plate_hi}
C {devices/lab_pin.sym} 200 100 0 0 {name=l6 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 200 120 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 140 0 0 {name=l8 sig_type=std_logic lab=vss}
C {synapse.sym} 100 250 0 0 {name=xsyn1}
C {devices/lab_pin.sym} 0 250 0 0 {name=l9 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l10 sig_type=std_logic lab=w1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l11 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 0 310 0 0 {name=l12 sig_type=std_logic lab=plate_lo}
C {devices/lab_pin.sym} 0 330 0 0 {name=l13 sig_type=std_logic lab=plate_hi}
C {devices/lab_pin.sym} 200 350 0 0 {name=l14 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 200 370 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 390 0 0 {name=l16 sig_type=std_logic lab=vss}
C {synapse.sym} 100 500 0 0 {name=xsyn2}
C {devices/lab_pin.sym} 0 500 0 0 {name=l17 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 0 520 0 0 {name=l18 sig_type=std_logic lab=w2}
C {devices/lab_pin.sym} 0 540 0 0 {name=l19 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 0 560 0 0 {name=l20 sig_type=std_logic lab=plate_lo}
C {devices/lab_pin.sym} 0 580 0 0 {name=l21 sig_type=std_logic lab=plate_hi}
C {devices/lab_pin.sym} 200 600 0 0 {name=l22 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 200 620 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 640 0 0 {name=l24 sig_type=std_logic lab=vss}
C {synapse.sym} 100 750 0 0 {name=xsyn3}
C {devices/lab_pin.sym} 0 750 0 0 {name=l25 sig_type=std_logic lab=in3}
C {devices/lab_pin.sym} 0 770 0 0 {name=l26 sig_type=std_logic lab=w3}
C {devices/lab_pin.sym} 0 790 0 0 {name=l27 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 0 810 0 0 {name=l28 sig_type=std_logic lab=plate_lo}
C {devices/lab_pin.sym} 0 830 0 0 {name=l29 sig_type=std_logic lab=plate_hi}
C {devices/lab_pin.sym} 200 850 0 0 {name=l30 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 200 870 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 890 0 0 {name=l32 sig_type=std_logic lab=vss}
C {synapse.sym} 100 1000 0 0 {name=xsyn4}
C {devices/lab_pin.sym} 0 1000 0 0 {name=l33 sig_type=std_logic lab=in4}
C {devices/lab_pin.sym} 0 1020 0 0 {name=l34 sig_type=std_logic lab=w4}
C {devices/lab_pin.sym} 0 1040 0 0 {name=l35 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 0 1060 0 0 {name=l36 sig_type=std_logic lab=plate_lo}
C {devices/lab_pin.sym} 0 1080 0 0 {name=l37 sig_type=std_logic lab=plate_hi}
C {devices/lab_pin.sym} 200 1100 0 0 {name=l38 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 200 1120 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 1140 0 0 {name=l40 sig_type=std_logic lab=vss}
C {synapse.sym} 100 1250 0 0 {name=xsyn5}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l41 sig_type=std_logic lab=in5}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l42 sig_type=std_logic lab=w5}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l43 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l44 sig_type=std_logic lab=plate_lo}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l45 sig_type=std_logic lab=plate_hi}
C {devices/lab_pin.sym} 200 1350 0 0 {name=l46 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 1390 0 0 {name=l48 sig_type=std_logic lab=vss}
C {synapse.sym} 100 1500 0 0 {name=xsyn6}
C {devices/lab_pin.sym} 0 1500 0 0 {name=l49 sig_type=std_logic lab=in6}
C {devices/lab_pin.sym} 0 1520 0 0 {name=l50 sig_type=std_logic lab=w6}
C {devices/lab_pin.sym} 0 1540 0 0 {name=l51 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 0 1560 0 0 {name=l52 sig_type=std_logic lab=plate_lo}
C {devices/lab_pin.sym} 0 1580 0 0 {name=l53 sig_type=std_logic lab=plate_hi}
C {devices/lab_pin.sym} 200 1600 0 0 {name=l54 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 200 1620 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 1640 0 0 {name=l56 sig_type=std_logic lab=vss}
C {synapse.sym} 100 1750 0 0 {name=xsyn7}
C {devices/lab_pin.sym} 0 1750 0 0 {name=l57 sig_type=std_logic lab=in7}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l58 sig_type=std_logic lab=w7}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l59 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 0 1810 0 0 {name=l60 sig_type=std_logic lab=plate_lo}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l61 sig_type=std_logic lab=plate_hi}
C {devices/lab_pin.sym} 200 1850 0 0 {name=l62 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 200 1870 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 1890 0 0 {name=l64 sig_type=std_logic lab=vss}
T {56 unused rows, bottom plates parked on the low plate level} 600 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C1 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l65 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 700 30 0 0 {name=l66 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 0 0 0 {name=C2 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l67 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 860 30 0 0 {name=l68 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 0 0 0 {name=C3 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l69 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l70 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 0 0 0 {name=C4 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l71 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l72 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 0 0 0 {name=C5 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -30 0 0 {name=l73 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1340 30 0 0 {name=l74 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C6 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l75 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l76 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 0 0 0 {name=C7 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -30 0 0 {name=l77 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1660 30 0 0 {name=l78 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 0 0 0 {name=C8 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l79 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l80 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=C9 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 0 {name=l81 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 700 230 0 0 {name=l82 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 200 0 0 {name=C10 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 0 {name=l83 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 860 230 0 0 {name=l84 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 200 0 0 {name=C11 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l85 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l86 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 200 0 0 {name=C12 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 170 0 0 {name=l87 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l88 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 200 0 0 {name=C13 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 170 0 0 {name=l89 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1340 230 0 0 {name=l90 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=C14 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l91 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l92 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 200 0 0 {name=C15 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 170 0 0 {name=l93 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1660 230 0 0 {name=l94 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 200 0 0 {name=C16 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l95 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l96 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=C17 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 370 0 0 {name=l97 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 700 430 0 0 {name=l98 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 400 0 0 {name=C18 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 0 {name=l99 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 860 430 0 0 {name=l100 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 400 0 0 {name=C19 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l101 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l102 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 400 0 0 {name=C20 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 370 0 0 {name=l103 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1180 430 0 0 {name=l104 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 400 0 0 {name=C21 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 370 0 0 {name=l105 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1340 430 0 0 {name=l106 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=C22 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l107 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l108 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 400 0 0 {name=C23 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 370 0 0 {name=l109 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1660 430 0 0 {name=l110 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 400 0 0 {name=C24 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l111 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l112 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=C25 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 0 {name=l113 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 700 630 0 0 {name=l114 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 600 0 0 {name=C26 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 0 {name=l115 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 860 630 0 0 {name=l116 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 600 0 0 {name=C27 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l117 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l118 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 600 0 0 {name=C28 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 570 0 0 {name=l119 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1180 630 0 0 {name=l120 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 600 0 0 {name=C29 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 570 0 0 {name=l121 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1340 630 0 0 {name=l122 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=C30 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l123 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l124 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 600 0 0 {name=C31 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 570 0 0 {name=l125 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1660 630 0 0 {name=l126 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 600 0 0 {name=C32 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l127 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l128 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 800 0 0 {name=C33 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 770 0 0 {name=l129 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 700 830 0 0 {name=l130 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 800 0 0 {name=C34 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 770 0 0 {name=l131 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 860 830 0 0 {name=l132 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 800 0 0 {name=C35 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l133 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l134 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 800 0 0 {name=C36 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 770 0 0 {name=l135 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1180 830 0 0 {name=l136 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 800 0 0 {name=C37 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 770 0 0 {name=l137 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1340 830 0 0 {name=l138 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=C38 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l139 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l140 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 800 0 0 {name=C39 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 770 0 0 {name=l141 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1660 830 0 0 {name=l142 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 800 0 0 {name=C40 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l143 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l144 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1000 0 0 {name=C41 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 970 0 0 {name=l145 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 700 1030 0 0 {name=l146 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 1000 0 0 {name=C42 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 970 0 0 {name=l147 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 860 1030 0 0 {name=l148 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1000 0 0 {name=C43 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l149 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l150 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 1000 0 0 {name=C44 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 970 0 0 {name=l151 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1180 1030 0 0 {name=l152 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 1000 0 0 {name=C45 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 970 0 0 {name=l153 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1340 1030 0 0 {name=l154 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=C46 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l155 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l156 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 1000 0 0 {name=C47 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 970 0 0 {name=l157 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1660 1030 0 0 {name=l158 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1000 0 0 {name=C48 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l159 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l160 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1200 0 0 {name=C49 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1170 0 0 {name=l161 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 700 1230 0 0 {name=l162 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 1200 0 0 {name=C50 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 0 {name=l163 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 860 1230 0 0 {name=l164 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1200 0 0 {name=C51 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l165 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l166 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 1200 0 0 {name=C52 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1170 0 0 {name=l167 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1180 1230 0 0 {name=l168 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 1200 0 0 {name=C53 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1170 0 0 {name=l169 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1340 1230 0 0 {name=l170 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=C54 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l171 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l172 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 1200 0 0 {name=C55 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1170 0 0 {name=l173 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1660 1230 0 0 {name=l174 sig_type=std_logic lab=plate_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1200 0 0 {name=C56 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l175 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l176 sig_type=std_logic lab=plate_lo}
