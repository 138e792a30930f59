bias cell alone at 10 uA, the currents that its outputs set in the csa's and comparator's unit devices

* supply and the bench current, both ramped from zero as in the column's start-up
vdd vdd 0 pwl(0 0 2u {vdd})
ibias vdd ibias pwl(0 0 2u 10u)
vsense vdd vdd_bias 0

xdut ibias vbn vbp vcn vcp vbc vdd_bias 0 bias

* gate loads of the csa and the comparator
cbn vbn 0 0.5p
cbp vbp 0 1.5p
ccn vcn 0 0.3p
ccp vcp 0 0.6p
cbc vbc 0 0.1p

* a csa tail finger, 4/1 on vbn, at the tail's common source
vtail tail 0 0.35
xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* a csa folding-source finger, 12/1 on vbp, under an lvt cascode on vcp
vfold fold 0 0.9
xcascode fold vcp mid vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xsource mid vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* the comparator tail, 4/1 on vbc, at mid input
vctail ctail 0 0.5
xctail ctail vbc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

.control
set noaskquit
save i(vsense) i(vtail) i(vfold) i(vctail) v(vdd) v(mid)
tran 20n 12u

meas tran supply avg i(vsense) from=10u to=12u
meas tran tail avg i(vtail) from=10u to=12u
meas tran fold avg i(vfold) from=10u to=12u
meas tran ctail avg i(vctail) from=10u to=12u
let vsd = v(vdd) - v(mid)
meas tran headroom avg vsd from=10u to=12u

* design values from the mirror ratios: four 10 uA branches from vdd, a tail or folding
* finger at the reference's size carries 10 uA, and the comparator tail twice that
let supply_ua = 1e6*supply
let tail_ua = -1e6*tail
let fold_ua = 1e6*fold
let comparator_tail_ua = -1e6*ctail
let fold_vsd_mv = 1000*headroom
let deviations = vector(4)
let deviations[0] = 100*(supply_ua/40 - 1)
let deviations[1] = 100*(tail_ua/10 - 1)
let deviations[2] = 100*(fold_ua/10 - 1)
let deviations[3] = 100*(comparator_tail_ua/20 - 1)
let worst = 0
let k = 0
while k < 4
  if abs(deviations[k]) > abs(worst)
    let worst = deviations[k]
  end
  let k = k + 1
end
echo "supply_ua = $&supply_ua"
echo "tail_ua = $&tail_ua"
echo "fold_ua = $&fold_ua"
echo "comparator_tail_ua = $&comparator_tail_ua"
echo "fold_vsd_mv = $&fold_vsd_mv"
echo "worst_deviation_pct = $&worst"
.endc

.end
