held-reset pedestal: wide range at zero counts, output at each decision of one group

.include column_fixture.spice

vw wset 0 {vdd}
vin in_source 0 0
rw0 wset w0 1k
rw1 wset w1 1k
rw2 wset w2 1k
rw3 wset w3 1k
rw4 wset w4 1k
rw5 wset w5 1k
rw6 wset w6 1k
rw7 wset w7 1k
rin0 in_source in0 1k
rin1 in_source in1 1k
rin2 in_source in2 1k
rin3 in_source in3 1k
rin4 in_source in4 1k
rin5 in_source in5 1k
rin6 in_source in6 1k
rin7 in_source in7 1k

vth thresh_source 0 1.15
rth thresh_source vthresh 1k
cth vthresh 0 2p
vrange range_source 0 {vdd}
rrange range_source range_wide 1k
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k

* cycle 0 is the lead-in, cycles 1 to 4 are vectors 0 to 3 of one group
.control
save v(xcol.out)
tran 5n 2.5u
meas tran out_0 find v(xcol.out) at=0.918u
meas tran out_1 find v(xcol.out) at=1.418u
meas tran out_2 find v(xcol.out) at=1.918u
meas tran out_3 find v(xcol.out) at=2.418u
let first = 1000 * (out_0 - 1.15)
let step_1 = 1000 * (out_1 - out_0)
let step_2 = 1000 * (out_2 - out_1)
let step_3 = 1000 * (out_3 - out_2)
let held = 1000 * (out_3 - out_0) / 3
echo "first_mv = $&first"
echo "step_1_mv = $&step_1"
echo "step_2_mv = $&step_2"
echo "step_3_mv = $&step_3"
echo "held_step_mv = $&held"
.endc
.end
