v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 100 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 200 0 0 {name=p8 lab=ref}
C {devices/ipin.sym} -400 300 0 0 {name=p9 lab=az}
C {devices/ipin.sym} -400 400 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 500 0 0 {name=p4 lab=vbc}
C {devices/opin.sym} -400 600 0 0 {name=p5 lab=dec}
C {devices/iopin.sym} -400 700 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 800 0 0 {name=p7 lab=vss}
T {preamplifier} 0 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -200 0 0 {name=R1 W=1.41 L=179 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l2 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
T {gm R near 10 at tt and 7.6 at ff_hot, 1.41 um wide to halve its mismatch; 179 um because the drawn six segments add 3 % in contact heads} 170 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -200 0 0 {name=R2 W=1.41 L=179 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l5 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=M1 L=0.5 W=220 nf=22 mult=1 ad=31.9 as=34.8 pd=242.2 ps=264.6 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 0 {name=l7 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 120 230 0 0 {name=l8 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 200 0 0 {name=l9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 200 0 0 {name=l10 sig_type=std_logic lab=vss}
T {weak inversion for tail headroom at 0.6 V, 110 um2 sets the offset at an input capacitance near 0.3 pF} 170 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=M2 L=0.5 W=220 nf=22 mult=1 ad=31.9 as=34.8 pd=242.2 ps=264.6 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l11 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 520 230 0 0 {name=l12 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 200 0 0 {name=l13 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 520 200 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M27 L=0.35 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l15 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 120 30 0 0 {name=l16 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 80 0 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {cascode at vdd removes the Miller capacitance of the pair and blocks the latch kick-back} 170 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M28 L=0.35 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l19 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 520 30 0 0 {name=l20 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 480 0 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 0 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 430 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 400 0 0 {name=l25 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 320 400 0 0 {name=l26 sig_type=std_logic lab=vss}
T {copy of the 4/1 bias device, 20 uA} 370 380 0 0 0.2 0.2 {}
T {strongarm latch} 1000 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l27 sig_type=std_logic lab=sa_tail}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l29 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l30 sig_type=std_logic lab=vss}
T {weak tail lengthens the integrating phase, so the input pair outweighs the latch mismatch at ff_hot} 1270 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M5 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l31 sig_type=std_logic lab=int_n}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l32 sig_type=std_logic lab=sa_tail}
C {devices/lab_pin.sym} 980 400 0 0 {name=l33 sig_type=std_logic lab=latch_in_n}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l34 sig_type=std_logic lab=vss}
T {L = 1 for matching, 8 um2 against the latch share of the offset} 1070 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M6 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l35 sig_type=std_logic lab=int_p}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l36 sig_type=std_logic lab=sa_tail}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l37 sig_type=std_logic lab=latch_in_p}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M7 L=1 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l39 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l40 sig_type=std_logic lab=int_n}
C {devices/lab_pin.sym} 980 200 0 0 {name=l41 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=vss}
T {16 um2, since at 1/0.15 this pair set most of the offset} 1070 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M8 L=1 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l43 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l44 sig_type=std_logic lab=int_p}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l45 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M9 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l47 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l49 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {turns on after the nmos pair has decided, 8 um2 for ff_hot where it counts more} 1070 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M10 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l51 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l53 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l55 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l57 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {precharge while clk is low} 1870 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l59 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l61 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l63 sig_type=std_logic lab=int_n}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l65 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l67 sig_type=std_logic lab=int_p}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l69 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {matched buffers keep the latch load independent of dec} 2400 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l71 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l73 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l75 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l77 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l79 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l81 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 0 {name=l83 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2720 230 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l85 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 2720 200 0 0 {name=l86 sig_type=std_logic lab=vss}
T {nor latch holds dec through precharge} 3100 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 0 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 30 0 0 {name=l87 sig_type=std_logic lab=sr_p}
C {devices/lab_pin.sym} 3120 -30 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l89 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 3120 0 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 200 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 230 0 0 {name=l91 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 3120 170 0 0 {name=l92 sig_type=std_logic lab=sr_p}
C {devices/lab_pin.sym} 3080 200 0 0 {name=l93 sig_type=std_logic lab=dec_b}
C {devices/lab_pin.sym} 3120 200 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 400 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 370 0 0 {name=l95 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 3120 430 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3080 400 0 0 {name=l97 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 3120 400 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 400 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 370 0 0 {name=l99 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 3420 430 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 400 0 0 {name=l101 sig_type=std_logic lab=dec_b}
C {devices/lab_pin.sym} 3420 400 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 30 0 0 {name=l103 sig_type=std_logic lab=sr_n}
C {devices/lab_pin.sym} 3820 -30 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l105 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3800 200 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 230 0 0 {name=l107 sig_type=std_logic lab=dec_b}
C {devices/lab_pin.sym} 3820 170 0 0 {name=l108 sig_type=std_logic lab=sr_n}
C {devices/lab_pin.sym} 3780 200 0 0 {name=l109 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 3820 200 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 400 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 370 0 0 {name=l111 sig_type=std_logic lab=dec_b}
C {devices/lab_pin.sym} 3820 430 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3780 400 0 0 {name=l113 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 3820 400 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4100 400 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 370 0 0 {name=l115 sig_type=std_logic lab=dec_b}
C {devices/lab_pin.sym} 4120 430 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4080 400 0 0 {name=l117 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 4120 400 0 0 {name=l118 sig_type=std_logic lab=vss}
T {offset storage} 0 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1000 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 970 0 0 {name=l120 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l121 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l122 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l123 sig_type=std_logic lab=vss}
T {inn switch, 0.60 to 1.20 V; lvt on both sides, so that one of them conducts through the mid-range window where a standard pair is off, 11 kOhm worst at ss_cold} 170 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1200 0 0 {name=M30 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1230 0 0 {name=l124 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 120 1170 0 0 {name=l125 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l126 sig_type=std_logic lab=pass_b}
C {devices/lab_pin.sym} 120 1200 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 1400 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1430 0 0 {name=l128 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 120 1370 0 0 {name=l129 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l130 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 120 1400 0 0 {name=l131 sig_type=std_logic lab=vdd}
T {ref switch at 1.15 V, a pmos alone} 170 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1000 0 0 {name=M32 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l132 sig_type=std_logic lab=latch_in_n}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l133 sig_type=std_logic lab=latch_ref}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l134 sig_type=std_logic lab=az_b}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {latch-input switches, latch_ref to vdd; lvt at 1/0.35 because at ss_cold their sources sit 0.7 V below the n-well, where a standard device hardly conducts} 1070 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1000 0 0 {name=M33 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l136 sig_type=std_logic lab=latch_in_p}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l137 sig_type=std_logic lab=latch_ref}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l138 sig_type=std_logic lab=az_b}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1200 0 0 {name=C1 model=cap_mim_m3_1 W=9 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1170 0 1 {name=l140 sig_type=std_logic lab=latch_in_n}
C {devices/lab_pin.sym} 1000 1230 0 1 {name=l141 sig_type=std_logic lab=pre_n}
T {top plates float on the latch side, bottom plates and their parasitic sit on the driven preamplifier outputs; 9 um wide so that the pair fits between the supply columns at the MIM spacing rule, and 10.5 um long for 0.2 pF} 1070 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1200 0 0 {name=C2 model=cap_mim_m3_1 W=9 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1170 0 1 {name=l142 sig_type=std_logic lab=latch_in_p}
C {devices/lab_pin.sym} 1400 1230 0 1 {name=l143 sig_type=std_logic lab=pre_p}
T {switch timing} 1800 820 0 0 0.2 0.2 {}
T {the latch inputs and ref open before inn connects as az falls, and inn opens before ref connects as az rises} 1800 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l144 sig_type=std_logic lab=az_b}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l146 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l148 sig_type=std_logic lab=az_b}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l150 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l152 sig_type=std_logic lab=az_late}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l154 sig_type=std_logic lab=az_b}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=M37 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l156 sig_type=std_logic lab=az_late}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l158 sig_type=std_logic lab=az_b}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l160 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l162 sig_type=std_logic lab=az_late}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M39 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l164 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l166 sig_type=std_logic lab=az_late}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l167 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1000 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1030 0 0 {name=l168 sig_type=std_logic lab=pass_b}
C {devices/lab_pin.sym} 2720 970 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l170 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 2720 1000 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1000 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1030 0 0 {name=l172 sig_type=std_logic lab=pass_b}
C {devices/lab_pin.sym} 3020 970 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l174 sig_type=std_logic lab=az_b}
C {devices/lab_pin.sym} 3020 1000 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1200 0 0 {name=M42 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1170 0 0 {name=l176 sig_type=std_logic lab=pass_series}
C {devices/lab_pin.sym} 2720 1230 0 0 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l178 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 2720 1200 0 0 {name=l179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1400 0 0 {name=M43 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1370 0 0 {name=l180 sig_type=std_logic lab=pass_b}
C {devices/lab_pin.sym} 2720 1430 0 0 {name=l181 sig_type=std_logic lab=pass_series}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=l182 sig_type=std_logic lab=az_b}
C {devices/lab_pin.sym} 2720 1400 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=M44 L=1.8 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l203 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l204 sig_type=std_logic lab=vss}
T {gate capacitors, drawn beside the cascodes at their height, keep the preamplifier outputs inside the cascode headroom while the latch kicks its inputs 0.3 V down through the storage capacitors; without them the preamplifier gain halves during the decision and the stored offset comes back} 1070 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=M45 L=1.8 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l207 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1700 0 0 {name=M46 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1730 0 0 {name=l209 sig_type=std_logic lab=latch_ref}
C {devices/lab_pin.sym} 1020 1670 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1700 0 0 {name=l211 sig_type=std_logic lab=latch_ref}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {latch reset level, one diode for both inputs so that its noise and drift are common mode; 1 um wide so that its drop exceeds the preamplifier's swing above its reset level even at ff with high passives, and an overdriven preamplifier lifts no latch input over vdd} 1070 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1900 0 0 {name=M47 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1870 0 0 {name=l213 sig_type=std_logic lab=latch_ref}
C {devices/lab_pin.sym} 1020 1930 0 0 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1900 0 0 {name=l215 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1020 1900 0 0 {name=l216 sig_type=std_logic lab=vss}
T {1.4 uA from vbc} 1070 1880 0 0 0.2 0.2 {}
