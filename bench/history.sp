memory of the previous cycle: fine range, counts 0 and 8 after 0 and after 8

.include column_fixture.spice

vw wset 0 {vdd}
rw0 wset w0 1k
rw1 wset w1 1k
rw2 wset w2 1k
rw3 wset w3 1k
rw4 wset w4 1k
rw5 wset w5 1k
rw6 wset w6 1k
rw7 wset w7 1k

* cycle 0 is the lead-in; cycles 1 to 4 hold counts 0, 8, 8 and 0
vin in_source 0 pwl(0 0 1.05u 0 1.051u {vdd} 2.05u {vdd} 2.051u 0)
rin0 in_source in0 1k
rin1 in_source in1 1k
rin2 in_source in2 1k
rin3 in_source in3 1k
rin4 in_source in4 1k
rin5 in_source in5 1k
rin6 in_source in6 1k
rin7 in_source in7 1k

* thresholds at each count's full-scale or zero level, as the threshold search sets them
vth thresh_source 0 pwl(0 1.15 0.99u 1.15 0.991u 0.65 1.99u 0.65 1.991u 1.15)
rth thresh_source vthresh 1k
cth vthresh 0 2p
vrange range_source 0 0
rrange range_source range_wide 1k
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k

.control
save v(xcol.out)
tran 5n 2.5u
meas tran zero_after_zero find v(xcol.out) at=0.918u
meas tran full_after_zero find v(xcol.out) at=1.418u
meas tran full_after_full find v(xcol.out) at=1.918u
meas tran zero_after_full find v(xcol.out) at=2.418u
let full = 1000 * (full_after_full - full_after_zero)
let zero = 1000 * (zero_after_full - zero_after_zero)
let worst = full
if abs(zero) > abs(full)
  let worst = zero
end
echo "full_mv = $&full"
echo "zero_mv = $&zero"
echo "history_mv = $&worst"
.endc
.end
