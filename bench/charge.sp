charge of one count on the bitline against eight feedback units

* supply and plate levels as the column fixture sets them
vdd vdd 0 {vdd}
vplo plate_lo_source 0 0.10
rplo plate_lo_source plate_lo 50
cplo plate_lo 0 100p
vphi plate_hi_source 0 0.60
rphi plate_hi_source plate_hi 50
cphi plate_hi 0 100p

* bitline held at the summing-node level
vbl bl 0 1.15

* both bits set, drive from a kit buffer as from the control's flip-flop
vbits bits_source 0 {vdd}
rin bits_source in 1k
rw bits_source w 1k
vdrive drive_source 0 pwl(0 0 20n 0 21n {vdd})
xdrive drive_source 0 0 vdd vdd drive sky130_fd_sc_hd__buf_1

* the count on the first synapse, the other seven idle
xbl in 0 0 0 0 0 0 0 w 0 0 0 0 0 0 0 drive plate_lo plate_hi bl vdd 0 bitline

* one feedback unit with its strap, stepped by the same 0.5 V
vunit unit_step 0 pwl(0 0.10 20n 0.10 21n 0.60)
xunit unit_sense unit_step sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
cunit_strap unit_sense unit_step 0.33f
vunit_sense unit_sense 0 1.15

* each source's current is integrated on 1 pF, 1 mV a femtocoulomb, because a
* measure over the saved points misses most of a fast edge's charge
fcharge 0 charge vbl 1
ccharge charge 0 1p
rcharge charge 0 1e15
funit 0 unit_charge vunit_sense 1
cunit unit_charge 0 1p
runit unit_charge 0 1e15

.control
save v(charge) v(unit_charge)
tran 0.1n 120n
meas tran before find v(charge) at=19n
meas tran after find v(charge) at=119n
meas tran unit_before find v(unit_charge) at=19n
meas tran unit_after find v(unit_charge) at=119n
let count_fc = 1000 * (after - before)
let unit_fc = 1000 * (unit_after - unit_before)
let step = 500 * count_fc / (8 * unit_fc)
echo "count_fc = $&count_fc"
echo "unit_fc = $&unit_fc"
echo "step_mv = $&step"
.endc
.end
