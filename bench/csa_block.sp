csa open-loop gain at out 0.9 V, integrating, on the csa alone

.param vshift=-0.25

* supply
vdd vdd 0 {vdd}

* bias from diode-connected replicas of the bias cell's reference devices at 10 uA
ibn vdd vbn 10u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
ibp vbp 0 10u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
icn vdd vcn 10u
xcn vcn vcn 0 0 sky130_fd_pr__nfet_01v8 L=3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
icp vcp 0 10u
xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* reference and bitline
vref ref 0 1.15
cbl bl 0 1.33p
rbl bl ref 1g

* integrate in the fine range
vrst rst 0 0
vhold hold 0 0
vwide wide 0 0

* cell, with the comparator's input as its load
xdut bl gate ref out rst hold wide vbn vbp vcn vcp vdd 0 csa
cload out 0 0.3p

* slow servo from out to gate, which sets out to 1.15 V plus vshift and opens the loop at 0.1 Hz
vshift out out_shifted {vshift}
lservo out_shifted servo 1e9
cservo servo 0 1
vgate gate servo dc 0 ac 1

.control
set noaskquit
op
let vout = v(out)
echo "operating point: out $&vout V"
ac lin 1 0.1 0.1
let a0_db = db(v(out)/v(gate))
echo "a0_db = $&a0_db"
.endc

.end
