fine range: counts 0 to 8 against thresholds half a count below and above

.include column_fixture.spice

* every weight set; input k rises before the first cycle of count k+1
* a cycle is 500 ns, cycle 0 is the lead-in, data cycle d runs in cycle d+1 with count floor(d/2)
vw wset 0 {vdd}
rw0 wset w0 1k
rw1 wset w1 1k
rw2 wset w2 1k
rw3 wset w3 1k
rw4 wset w4 1k
rw5 wset w5 1k
rw6 wset w6 1k
rw7 wset w7 1k
vin0 in0_source 0 pwl(0 0 1.55u 0 1.551u {vdd})
vin1 in1_source 0 pwl(0 0 2.55u 0 2.551u {vdd})
vin2 in2_source 0 pwl(0 0 3.55u 0 3.551u {vdd})
vin3 in3_source 0 pwl(0 0 4.55u 0 4.551u {vdd})
vin4 in4_source 0 pwl(0 0 5.55u 0 5.551u {vdd})
vin5 in5_source 0 pwl(0 0 6.55u 0 6.551u {vdd})
vin6 in6_source 0 pwl(0 0 7.55u 0 7.551u {vdd})
vin7 in7_source 0 pwl(0 0 8.55u 0 8.551u {vdd})
rin0 in0_source in0 1k
rin1 in1_source in1 1k
rin2 in2_source in2 1k
rin3 in3_source in3 1k
rin4 in4_source in4 1k
rin5 in5_source in5 1k
rin6 in6_source in6 1k
rin7 in7_source in7 1k

* threshold count - 0.5 on even data cycles, count + 0.5 on odd ones, 62.5 mV a count below 1.15 V
vth thresh_source 0 pwl(0 1.18125
+ 0.99u 1.18125 0.991u 1.11875 1.99u 1.11875 1.991u 1.05625 2.99u 1.05625 2.991u 0.99375
+ 3.99u 0.99375 3.991u 0.93125 4.99u 0.93125 4.991u 0.86875 5.99u 0.86875 5.991u 0.80625
+ 6.99u 0.80625 6.991u 0.74375 7.99u 0.74375 7.991u 0.68125 8.99u 0.68125 8.991u 0.61875)
rth thresh_source vthresh 1k
cth vthresh 0 2p

vrange range_source 0 0
rrange range_source range_wide 1k
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k

.control
save v(xcol.out) v(act) v(act_valid)
tran 5n 9.5u
let cycle = 1
while cycle < 19
  let data = cycle - 1
  let count = floor(data / 2)
  let threshold = ceil(data / 2) - 0.5
  let t_out = cycle * 500n + 418n
  let t_act = cycle * 500n + 495n
  meas tran out_sample find v(xcol.out) at=$&t_out
  meas tran act_sample find v(act) at=$&t_act
  meas tran valid_sample find v(act_valid) at=$&t_act
  echo "record $&count $&threshold $&out_sample $&act_sample $&valid_sample"
  let cycle = cycle + 1
end
.endc
.end
