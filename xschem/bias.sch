v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=pibias lab=ibias}
C {devices/iopin.sym} -400 40 0 0 {name=pvbn lab=vbn}
C {devices/iopin.sym} -400 80 0 0 {name=pvbp lab=vbp}
C {devices/iopin.sym} -400 120 0 0 {name=pvcn lab=vcn}
C {devices/iopin.sym} -400 160 0 0 {name=pvcp lab=vcp}
C {devices/iopin.sym} -400 200 0 0 {name=pvbc lab=vbc}
C {devices/iopin.sym} -400 240 0 0 {name=pvdd lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=pvss lab=vss}
T {reference and vbp} -60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=nb1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vcn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {low-voltage cascode of the reference} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=nb1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {reference, one tail finger at 10 uA} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 0 430 0 1 {name=l10 lab=vbn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l11 lab=vss}
T {with the vbn capacitors, filters the reference noise} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l12 lab=diode}
C {devices/lab_pin.sym} 20 630 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 20 600 0 1 {name=l15 lab=vss}
T {no cascode, so vbp starts from vbn alone} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M4 L=1 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l16 lab=pb1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=diode}
C {devices/lab_pin.sym} 20 800 0 1 {name=l19 lab=vdd}
T {one folding-source finger at 10 uA} -60 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=M5 L=0.5 W=9 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l20 lab=diode}
C {devices/lab_pin.sym} 20 970 0 1 {name=l21 lab=pb1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=vcp}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l23 lab=vdd}
T {cascode at the CSA current density and length, so that M4 has the Vsd of the csa's folding sources} -60 1045 0 0 0.2 0.2 {}
T {cascode gate biases} 360 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M6 L=1 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 30 0 1 {name=l24 lab=vcn}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 400 0 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 440 0 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=M7 L=3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 1 {name=l28 lab=vcn}
C {devices/lab_pin.sym} 440 230 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 400 200 0 0 {name=l30 lab=vcn}
C {devices/lab_pin.sym} 440 200 0 1 {name=l31 lab=vss}
T {sets vcn, small W/L} 360 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=M8 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 1 {name=l32 lab=vcp}
C {devices/lab_pin.sym} 440 430 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 400 400 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 440 400 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 600 0 0 {name=M9 L=0.5 W=3.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 1 {name=l36 lab=vcp}
C {devices/lab_pin.sym} 440 570 0 1 {name=l37 lab=vcp_source}
C {devices/lab_pin.sym} 400 600 0 0 {name=l38 lab=vcp}
C {devices/lab_pin.sym} 440 600 0 1 {name=l39 lab=vdd}
T {sets vcp, lvt at L 0.5 like the csa's M5} 360 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 800 0 0 {name=R3 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 770 0 1 {name=l1204 lab=vdd}
C {devices/lab_pin.sym} 420 830 0 1 {name=l1205 lab=vcp_source}
C {devices/lab_pin.sym} 400 800 0 0 {name=l1206 lab=vss}
T {with M9, holds the folding sources 0.08 to 0.10 V above their Vdsat at every corner; M9 alone gave 0.08 V at ss_cold and 0.16 V at ff_hot_lowvdd} 360 845 0 0 0.2 0.2 {}
T {comparator tail bias} 780 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M10 L=1 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 30 0 1 {name=l40 lab=pc1}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 860 0 0 1 {name=l43 lab=vdd}
T {comparator branch, a folding-source copy on vbp} 780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 200 0 0 {name=M11 L=0.5 W=9 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l44 lab=vbc}
C {devices/lab_pin.sym} 860 170 0 1 {name=l45 lab=pc1}
C {devices/lab_pin.sym} 820 200 0 0 {name=l46 lab=vcp}
C {devices/lab_pin.sym} 860 200 0 1 {name=l47 lab=vdd}
T {cascode like M5, so the copy keeps the folding sources' Vsd} 780 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 400 0 0 {name=M12 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 1 {name=l48 lab=vbc}
C {devices/lab_pin.sym} 860 430 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l50 lab=vbc}
C {devices/lab_pin.sym} 860 400 0 1 {name=l51 lab=vss}
T {half of the comparator tail, same current density} 780 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l1201 lab=diode}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l1202 lab=vbp}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l1203 lab=vss}
T {vbp filter resistor, with the vbp capacitors a pole near 0.8 MHz} -60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l1001 lab=vbn}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l1002 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 0 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 -30 0 1 {name=l1003 lab=vbn}
C {devices/lab_pin.sym} 1250 30 0 1 {name=l1004 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l1005 lab=vbn}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l1006 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 0 0 0 {name=C4 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -30 0 1 {name=l1007 lab=vbn}
C {devices/lab_pin.sym} 1350 30 0 1 {name=l1008 lab=vss}
T {vbn filter, 4 x 1 pF, keeps reference noise out of the tail and boost loads; 1 pF carried the kick of a full-scale cycle into the next reset} 1140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C5 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l1101 lab=vbp}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l1102 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 0 0 0 {name=C6 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 -30 0 1 {name=l1103 lab=vbp}
C {devices/lab_pin.sym} 1850 30 0 1 {name=l1104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=C7 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l1105 lab=vbp}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l1106 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 0 0 0 {name=C8 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1950 -30 0 1 {name=l1107 lab=vbp}
C {devices/lab_pin.sym} 1950 30 0 1 {name=l1108 lab=vss}
T {vbp filter, 4 x 1 pF, keeps reference noise out of the folding sources; 1 pF carried the kick of a full-scale cycle into the next reset} 1740 -120 0 0 0.2 0.2 {}
