bitline charge a count against a feedback unit, and the bitline capacitance

* supply, and the plate levels through their sources' resistance
vdd vdd 0 {vdd}
vplo plate_lo_source 0 0.10
rplo plate_lo_source plate_lo 50
vphi plate_hi_source 0 0.60
rphi plate_hi_source plate_hi 50

* bitline held at vsum_ref
vbl bl 0 dc 1.15 ac 1

* row 0 selected, then drive rises; edges of 0.5 ns through 1 kohm drivers
vbits bits_source 0 pwl(0 0 2n 0 2.5n {vdd})
rin0 bits_source in0 1k
rw0 bits_source w0 1k
vdrive drive_source 0 pwl(0 0 20n 0 20.5n {vdd})
rdrive drive_source drive 1k
vidle idle 0 0
rin1 idle in1 1k
rin2 idle in2 1k
rin3 idle in3 1k
rin4 idle in4 1k
rin5 idle in5 1k
rin6 idle in6 1k
rin7 idle in7 1k
rw1 idle w1 1k
rw2 idle w2 1k
rw3 idle w3 1k
rw4 idle w4 1k
rw5 idle w5 1k
rw6 idle w6 1k
rw7 idle w7 1k

xdut in0 in1 in2 in3 in4 in5 in6 in7 w0 w1 w2 w3 w4 w5 w6 w7 drive plate_lo plate_hi bl vdd 0 bitline

* the csa's feedback unit: the kit unit with its extracted 0.33 fF strap, stepped by the same 0.5 V
vunit unit_step 0 pwl(0 0.10 20n 0.10 20.5n 0.60)
xunit unit_sense unit_step sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
cunit_strap unit_sense unit_step 0.33f
vunit_sense unit_sense 0 1.15

* the kit unit alone, for the strap that the layout adds
vbare bare_sense 0 1.15
xbare bare_sense unit_step sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

* each source's current integrated on 1 pF, 1 mV a femtocoulomb, since a measure over
* the saved points would miss most of a fast edge's charge
fcount 0 count vbl 1
ccount count 0 1p
rcount count 0 1e15
funit 0 unit vunit_sense 1
cunit unit 0 1p
runit unit 0 1e15
fbare 0 bare vbare 1
cbare bare 0 1p
rbare bare 0 1e15

.control
save v(count) v(unit) v(bare) i(vbl)
tran 0.05n 60n
meas tran count_start find v(count) at=19n
meas tran count_end find v(count) at=59n
meas tran unit_start find v(unit) at=19n
meas tran unit_end find v(unit) at=59n
meas tran bare_start find v(bare) at=19n
meas tran bare_end find v(bare) at=59n
let count_fc = 1000 * (count_end - count_start)
let unit_fc = 1000 * (unit_end - unit_start)
let count_ratio = count_fc / unit_fc
let strap_ff = 2 * 1000 * (count_end - count_start - bare_end + bare_start)
echo "count_fc = $&count_fc"
echo "unit_fc = $&unit_fc"
echo "count_ratio = $&count_ratio"
echo "strap_ff = $&strap_ff"

* all synapses idle, plates on plate_lo: bl to everything at 1 MHz
ac lin 1 1meg 1meg
let cbl_ff = -1e15 * imag(i(vbl)) / (2 * pi * 1e6)
echo "cbl_ff = $&cbl_ff"
.endc

.end
