range change with rst_n after two wide vectors, then fine count 0 against +0.5 count

.include column_fixture.spice

* wide vectors of 8 counts in cycles 1 and 2, rst_n pulse and range change at 490 ns of cycle 2
vw wset 0 {vdd}
rw0 wset w0 1k
rw1 wset w1 1k
rw2 wset w2 1k
rw3 wset w3 1k
rw4 wset w4 1k
rw5 wset w5 1k
rw6 wset w6 1k
rw7 wset w7 1k
vin in_source 0 pwl(0 0 0.55u 0 0.551u {vdd} 1.55u {vdd} 1.551u 0)
rin0 in_source in0 1k
rin1 in_source in1 1k
rin2 in_source in2 1k
rin3 in_source in3 1k
rin4 in_source in4 1k
rin5 in_source in5 1k
rin6 in_source in6 1k
rin7 in_source in7 1k

vth thresh_source 0 1.11875
rth thresh_source vthresh 1k
cth vthresh 0 2p

vrange range_source 0 pwl(0 {vdd} 1.49u {vdd} 1.491u 0)
rrange range_source range_wide 1k
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd} 1.49u {vdd} 1.491u 0 1.495u 0 1.496u {vdd})
rrst rst_source rst_n 1k

.control
save v(xcol.out) v(act) v(act_valid) v(vdd)
tran 5n 2u
meas tran wide_out find v(xcol.out) at=1.418u
meas tran fine_out find v(xcol.out) at=1.918u
meas tran act_sample find v(act) at=1.995u
meas tran valid_sample find v(act_valid) at=1.995u
meas tran supply_level find v(vdd) at=1.995u
let pedestal = 1000 * (fine_out - 1.15)
let correct = (act_sample lt supply_level / 2) * (valid_sample gt supply_level / 2) * (wide_out lt 0.95)
echo "wide_out_v = $&wide_out"
echo "out_error_mv = $&pedestal"
echo "correct = $&correct"
.endc
.end
