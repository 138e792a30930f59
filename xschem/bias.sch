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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=M5 L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l20 lab=diode}
C {devices/lab_pin.sym} 20 970 0 1 {name=l21 lab=pb1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=vcp}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l23 lab=vdd}
T {cascode at the CSA current density} -60 1045 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 600 0 0 {name=M9 L=2 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 1 {name=l36 lab=vcp}
C {devices/lab_pin.sym} 440 570 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 400 600 0 0 {name=l38 lab=vcp}
C {devices/lab_pin.sym} 440 600 0 1 {name=l39 lab=vdd}
T {sets vcp, small W/L} 360 645 0 0 0.2 0.2 {}
T {comparator tail bias} 780 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M10 L=1 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 30 0 1 {name=l40 lab=pc1}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 860 0 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 200 0 0 {name=M11 L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l44 lab=vbc}
C {devices/lab_pin.sym} 860 170 0 1 {name=l45 lab=pc1}
C {devices/lab_pin.sym} 820 200 0 0 {name=l46 lab=vcp}
C {devices/lab_pin.sym} 860 200 0 1 {name=l47 lab=vdd}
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
T {vbp filter resistor, with the vbp capacitors a pole near 3 MHz} -60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l1001 lab=vbn}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l1002 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 0 0 0 {name=C2 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 -30 0 1 {name=l1003 lab=vbn}
C {devices/lab_pin.sym} 1250 30 0 1 {name=l1004 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C3 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l1005 lab=vbn}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l1006 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 0 0 0 {name=C4 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -30 0 1 {name=l1007 lab=vbn}
C {devices/lab_pin.sym} 1350 30 0 1 {name=l1008 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C5 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l1009 lab=vbn}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l1010 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 0 0 0 {name=C6 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 -30 0 1 {name=l1011 lab=vbn}
C {devices/lab_pin.sym} 1450 30 0 1 {name=l1012 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C7 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l1013 lab=vbn}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l1014 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 0 0 0 {name=C8 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 -30 0 1 {name=l1015 lab=vbn}
C {devices/lab_pin.sym} 1550 30 0 1 {name=l1016 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C9 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l1017 lab=vbn}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l1018 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 0 0 0 {name=C10 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 -30 0 1 {name=l1019 lab=vbn}
C {devices/lab_pin.sym} 1650 30 0 1 {name=l1020 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 120 0 0 {name=C11 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 90 0 1 {name=l1021 lab=vbn}
C {devices/lab_pin.sym} 1200 150 0 1 {name=l1022 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 120 0 0 {name=C12 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 90 0 1 {name=l1023 lab=vbn}
C {devices/lab_pin.sym} 1250 150 0 1 {name=l1024 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 120 0 0 {name=C13 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 90 0 1 {name=l1025 lab=vbn}
C {devices/lab_pin.sym} 1300 150 0 1 {name=l1026 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 120 0 0 {name=C14 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 90 0 1 {name=l1027 lab=vbn}
C {devices/lab_pin.sym} 1350 150 0 1 {name=l1028 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 120 0 0 {name=C15 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 90 0 1 {name=l1029 lab=vbn}
C {devices/lab_pin.sym} 1400 150 0 1 {name=l1030 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 120 0 0 {name=C16 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 90 0 1 {name=l1031 lab=vbn}
C {devices/lab_pin.sym} 1450 150 0 1 {name=l1032 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 120 0 0 {name=C17 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 90 0 1 {name=l1033 lab=vbn}
C {devices/lab_pin.sym} 1500 150 0 1 {name=l1034 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 120 0 0 {name=C18 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 90 0 1 {name=l1035 lab=vbn}
C {devices/lab_pin.sym} 1550 150 0 1 {name=l1036 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 120 0 0 {name=C19 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 90 0 1 {name=l1037 lab=vbn}
C {devices/lab_pin.sym} 1600 150 0 1 {name=l1038 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 120 0 0 {name=C20 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 90 0 1 {name=l1039 lab=vbn}
C {devices/lab_pin.sym} 1650 150 0 1 {name=l1040 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 240 0 0 {name=C21 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 210 0 1 {name=l1041 lab=vbn}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l1042 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 240 0 0 {name=C22 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 210 0 1 {name=l1043 lab=vbn}
C {devices/lab_pin.sym} 1250 270 0 1 {name=l1044 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 240 0 0 {name=C23 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l1045 lab=vbn}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l1046 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 240 0 0 {name=C24 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 210 0 1 {name=l1047 lab=vbn}
C {devices/lab_pin.sym} 1350 270 0 1 {name=l1048 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 240 0 0 {name=C25 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 210 0 1 {name=l1049 lab=vbn}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l1050 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 240 0 0 {name=C26 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 210 0 1 {name=l1051 lab=vbn}
C {devices/lab_pin.sym} 1450 270 0 1 {name=l1052 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 240 0 0 {name=C27 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 210 0 1 {name=l1053 lab=vbn}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l1054 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 240 0 0 {name=C28 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 210 0 1 {name=l1055 lab=vbn}
C {devices/lab_pin.sym} 1550 270 0 1 {name=l1056 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 240 0 0 {name=C29 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 210 0 1 {name=l1057 lab=vbn}
C {devices/lab_pin.sym} 1600 270 0 1 {name=l1058 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 240 0 0 {name=C30 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 210 0 1 {name=l1059 lab=vbn}
C {devices/lab_pin.sym} 1650 270 0 1 {name=l1060 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 360 0 0 {name=C31 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l1061 lab=vbn}
C {devices/lab_pin.sym} 1200 390 0 1 {name=l1062 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 360 0 0 {name=C32 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 330 0 1 {name=l1063 lab=vbn}
C {devices/lab_pin.sym} 1250 390 0 1 {name=l1064 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 360 0 0 {name=C33 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l1065 lab=vbn}
C {devices/lab_pin.sym} 1300 390 0 1 {name=l1066 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 360 0 0 {name=C34 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 330 0 1 {name=l1067 lab=vbn}
C {devices/lab_pin.sym} 1350 390 0 1 {name=l1068 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 360 0 0 {name=C35 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l1069 lab=vbn}
C {devices/lab_pin.sym} 1400 390 0 1 {name=l1070 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 360 0 0 {name=C36 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 330 0 1 {name=l1071 lab=vbn}
C {devices/lab_pin.sym} 1450 390 0 1 {name=l1072 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 360 0 0 {name=C37 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l1073 lab=vbn}
C {devices/lab_pin.sym} 1500 390 0 1 {name=l1074 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 360 0 0 {name=C38 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 330 0 1 {name=l1075 lab=vbn}
C {devices/lab_pin.sym} 1550 390 0 1 {name=l1076 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 360 0 0 {name=C39 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l1077 lab=vbn}
C {devices/lab_pin.sym} 1600 390 0 1 {name=l1078 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 360 0 0 {name=C40 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 330 0 1 {name=l1079 lab=vbn}
C {devices/lab_pin.sym} 1650 390 0 1 {name=l1080 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 480 0 0 {name=C41 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l1081 lab=vbn}
C {devices/lab_pin.sym} 1200 510 0 1 {name=l1082 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 480 0 0 {name=C42 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 450 0 1 {name=l1083 lab=vbn}
C {devices/lab_pin.sym} 1250 510 0 1 {name=l1084 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 480 0 0 {name=C43 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l1085 lab=vbn}
C {devices/lab_pin.sym} 1300 510 0 1 {name=l1086 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 480 0 0 {name=C44 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 450 0 1 {name=l1087 lab=vbn}
C {devices/lab_pin.sym} 1350 510 0 1 {name=l1088 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 480 0 0 {name=C45 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 450 0 1 {name=l1089 lab=vbn}
C {devices/lab_pin.sym} 1400 510 0 1 {name=l1090 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 480 0 0 {name=C46 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 450 0 1 {name=l1091 lab=vbn}
C {devices/lab_pin.sym} 1450 510 0 1 {name=l1092 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 480 0 0 {name=C47 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 450 0 1 {name=l1093 lab=vbn}
C {devices/lab_pin.sym} 1500 510 0 1 {name=l1094 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 480 0 0 {name=C48 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 450 0 1 {name=l1095 lab=vbn}
C {devices/lab_pin.sym} 1550 510 0 1 {name=l1096 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 480 0 0 {name=C49 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 450 0 1 {name=l1097 lab=vbn}
C {devices/lab_pin.sym} 1600 510 0 1 {name=l1098 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 480 0 0 {name=C50 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 450 0 1 {name=l1099 lab=vbn}
C {devices/lab_pin.sym} 1650 510 0 1 {name=l1100 lab=vss}
T {vbn filter, 50 x 20 fF, keeps reference noise out of the tail and boost loads} 1140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C51 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l1101 lab=vbp}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l1102 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 0 0 0 {name=C52 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 -30 0 1 {name=l1103 lab=vbp}
C {devices/lab_pin.sym} 1850 30 0 1 {name=l1104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=C53 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l1105 lab=vbp}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l1106 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 0 0 0 {name=C54 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1950 -30 0 1 {name=l1107 lab=vbp}
C {devices/lab_pin.sym} 1950 30 0 1 {name=l1108 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C55 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l1109 lab=vbp}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l1110 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 0 0 0 {name=C56 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2050 -30 0 1 {name=l1111 lab=vbp}
C {devices/lab_pin.sym} 2050 30 0 1 {name=l1112 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C57 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l1113 lab=vbp}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l1114 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 0 0 0 {name=C58 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2150 -30 0 1 {name=l1115 lab=vbp}
C {devices/lab_pin.sym} 2150 30 0 1 {name=l1116 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=C59 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -30 0 1 {name=l1117 lab=vbp}
C {devices/lab_pin.sym} 2200 30 0 1 {name=l1118 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 0 0 0 {name=C60 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 -30 0 1 {name=l1119 lab=vbp}
C {devices/lab_pin.sym} 2250 30 0 1 {name=l1120 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 120 0 0 {name=C61 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 90 0 1 {name=l1121 lab=vbp}
C {devices/lab_pin.sym} 1800 150 0 1 {name=l1122 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 120 0 0 {name=C62 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 90 0 1 {name=l1123 lab=vbp}
C {devices/lab_pin.sym} 1850 150 0 1 {name=l1124 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 120 0 0 {name=C63 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 90 0 1 {name=l1125 lab=vbp}
C {devices/lab_pin.sym} 1900 150 0 1 {name=l1126 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 120 0 0 {name=C64 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1950 90 0 1 {name=l1127 lab=vbp}
C {devices/lab_pin.sym} 1950 150 0 1 {name=l1128 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 120 0 0 {name=C65 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 90 0 1 {name=l1129 lab=vbp}
C {devices/lab_pin.sym} 2000 150 0 1 {name=l1130 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 120 0 0 {name=C66 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2050 90 0 1 {name=l1131 lab=vbp}
C {devices/lab_pin.sym} 2050 150 0 1 {name=l1132 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 120 0 0 {name=C67 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 90 0 1 {name=l1133 lab=vbp}
C {devices/lab_pin.sym} 2100 150 0 1 {name=l1134 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 120 0 0 {name=C68 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2150 90 0 1 {name=l1135 lab=vbp}
C {devices/lab_pin.sym} 2150 150 0 1 {name=l1136 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 120 0 0 {name=C69 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 90 0 1 {name=l1137 lab=vbp}
C {devices/lab_pin.sym} 2200 150 0 1 {name=l1138 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 120 0 0 {name=C70 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 90 0 1 {name=l1139 lab=vbp}
C {devices/lab_pin.sym} 2250 150 0 1 {name=l1140 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 240 0 0 {name=C71 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 210 0 1 {name=l1141 lab=vbp}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l1142 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 240 0 0 {name=C72 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 210 0 1 {name=l1143 lab=vbp}
C {devices/lab_pin.sym} 1850 270 0 1 {name=l1144 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 240 0 0 {name=C73 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 210 0 1 {name=l1145 lab=vbp}
C {devices/lab_pin.sym} 1900 270 0 1 {name=l1146 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 240 0 0 {name=C74 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1950 210 0 1 {name=l1147 lab=vbp}
C {devices/lab_pin.sym} 1950 270 0 1 {name=l1148 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 240 0 0 {name=C75 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 210 0 1 {name=l1149 lab=vbp}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l1150 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 240 0 0 {name=C76 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2050 210 0 1 {name=l1151 lab=vbp}
C {devices/lab_pin.sym} 2050 270 0 1 {name=l1152 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 240 0 0 {name=C77 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 210 0 1 {name=l1153 lab=vbp}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l1154 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 240 0 0 {name=C78 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2150 210 0 1 {name=l1155 lab=vbp}
C {devices/lab_pin.sym} 2150 270 0 1 {name=l1156 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 240 0 0 {name=C79 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 210 0 1 {name=l1157 lab=vbp}
C {devices/lab_pin.sym} 2200 270 0 1 {name=l1158 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 240 0 0 {name=C80 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 210 0 1 {name=l1159 lab=vbp}
C {devices/lab_pin.sym} 2250 270 0 1 {name=l1160 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 360 0 0 {name=C81 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l1161 lab=vbp}
C {devices/lab_pin.sym} 1800 390 0 1 {name=l1162 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 360 0 0 {name=C82 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 330 0 1 {name=l1163 lab=vbp}
C {devices/lab_pin.sym} 1850 390 0 1 {name=l1164 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 360 0 0 {name=C83 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 330 0 1 {name=l1165 lab=vbp}
C {devices/lab_pin.sym} 1900 390 0 1 {name=l1166 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 360 0 0 {name=C84 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1950 330 0 1 {name=l1167 lab=vbp}
C {devices/lab_pin.sym} 1950 390 0 1 {name=l1168 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 360 0 0 {name=C85 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l1169 lab=vbp}
C {devices/lab_pin.sym} 2000 390 0 1 {name=l1170 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 360 0 0 {name=C86 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2050 330 0 1 {name=l1171 lab=vbp}
C {devices/lab_pin.sym} 2050 390 0 1 {name=l1172 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 360 0 0 {name=C87 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l1173 lab=vbp}
C {devices/lab_pin.sym} 2100 390 0 1 {name=l1174 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 360 0 0 {name=C88 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2150 330 0 1 {name=l1175 lab=vbp}
C {devices/lab_pin.sym} 2150 390 0 1 {name=l1176 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 360 0 0 {name=C89 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 330 0 1 {name=l1177 lab=vbp}
C {devices/lab_pin.sym} 2200 390 0 1 {name=l1178 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 360 0 0 {name=C90 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 330 0 1 {name=l1179 lab=vbp}
C {devices/lab_pin.sym} 2250 390 0 1 {name=l1180 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 480 0 0 {name=C91 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 450 0 1 {name=l1181 lab=vbp}
C {devices/lab_pin.sym} 1800 510 0 1 {name=l1182 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 480 0 0 {name=C92 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 450 0 1 {name=l1183 lab=vbp}
C {devices/lab_pin.sym} 1850 510 0 1 {name=l1184 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 480 0 0 {name=C93 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 450 0 1 {name=l1185 lab=vbp}
C {devices/lab_pin.sym} 1900 510 0 1 {name=l1186 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 480 0 0 {name=C94 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1950 450 0 1 {name=l1187 lab=vbp}
C {devices/lab_pin.sym} 1950 510 0 1 {name=l1188 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 480 0 0 {name=C95 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 450 0 1 {name=l1189 lab=vbp}
C {devices/lab_pin.sym} 2000 510 0 1 {name=l1190 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 480 0 0 {name=C96 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2050 450 0 1 {name=l1191 lab=vbp}
C {devices/lab_pin.sym} 2050 510 0 1 {name=l1192 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 480 0 0 {name=C97 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 450 0 1 {name=l1193 lab=vbp}
C {devices/lab_pin.sym} 2100 510 0 1 {name=l1194 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 480 0 0 {name=C98 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2150 450 0 1 {name=l1195 lab=vbp}
C {devices/lab_pin.sym} 2150 510 0 1 {name=l1196 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 480 0 0 {name=C99 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 450 0 1 {name=l1197 lab=vbp}
C {devices/lab_pin.sym} 2200 510 0 1 {name=l1198 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 480 0 0 {name=C100 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 450 0 1 {name=l1199 lab=vbp}
C {devices/lab_pin.sym} 2250 510 0 1 {name=l1200 lab=vss}
T {vbp filter, 50 x 20 fF, keeps reference noise out of the folding sources} 1740 -120 0 0 0.2 0.2 {}
