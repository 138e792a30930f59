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

* The source's current is integrated on 1 pF, 1 mV a femtocoulomb. A measure
* that integrates the current itself misses most of the fast edge's charge.
fcharge 0 charge vbl 1
ccharge charge 0 1p
rcharge charge 0 1e15

.control
* the settled plate sits at the pin levels, which stay probed when the bitline is extracted
save v(charge) v(plate_lo) v(plate_hi)
tran 0.1n 120n
meas tran plate_low find v(plate_lo) at=19n
meas tran plate_high find v(plate_hi) at=119n
meas tran charge_before find v(charge) at=19n
meas tran charge_after find v(charge) at=119n
.endc
