fine range: counts 0 to 8 against all ten thresholds

.include column_fixture.spice

* data cycle d runs in cycle d+1 with count floor(d/10) and threshold (d mod 10) - 0.5
vw wset 0 {vdd}
rw0 wset w0 1k
rw1 wset w1 1k
rw2 wset w2 1k
rw3 wset w3 1k
rw4 wset w4 1k
rw5 wset w5 1k
rw6 wset w6 1k
rw7 wset w7 1k
vin0 in0_source 0 pwl(0 0 5.55u 0 5.551u {vdd})
vin1 in1_source 0 pwl(0 0 10.55u 0 10.551u {vdd})
vin2 in2_source 0 pwl(0 0 15.55u 0 15.551u {vdd})
vin3 in3_source 0 pwl(0 0 20.55u 0 20.551u {vdd})
vin4 in4_source 0 pwl(0 0 25.55u 0 25.551u {vdd})
vin5 in5_source 0 pwl(0 0 30.55u 0 30.551u {vdd})
vin6 in6_source 0 pwl(0 0 35.55u 0 35.551u {vdd})
vin7 in7_source 0 pwl(0 0 40.55u 0 40.551u {vdd})
rin0 in0_source in0 1k
rin1 in1_source in1 1k
rin2 in2_source in2 1k
rin3 in3_source in3 1k
rin4 in4_source in4 1k
rin5 in5_source in5 1k
rin6 in6_source in6 1k
rin7 in7_source in7 1k

* threshold staircase, one count down each cycle, repeated every ten cycles
vth0 thresh0 0 1.18125
vth1 thresh1 thresh0 pulse(0 -62.5m 0.99u 1n 1n 4.499u 5u)
vth2 thresh2 thresh1 pulse(0 -62.5m 1.49u 1n 1n 3.999u 5u)
vth3 thresh3 thresh2 pulse(0 -62.5m 1.99u 1n 1n 3.499u 5u)
vth4 thresh4 thresh3 pulse(0 -62.5m 2.49u 1n 1n 2.999u 5u)
vth5 thresh5 thresh4 pulse(0 -62.5m 2.99u 1n 1n 2.499u 5u)
vth6 thresh6 thresh5 pulse(0 -62.5m 3.49u 1n 1n 1.999u 5u)
vth7 thresh7 thresh6 pulse(0 -62.5m 3.99u 1n 1n 1.499u 5u)
vth8 thresh8 thresh7 pulse(0 -62.5m 4.49u 1n 1n 0.999u 5u)
vth9 thresh9 thresh8 pulse(0 -62.5m 4.99u 1n 1n 0.499u 5u)
rth thresh9 vthresh 1k
cth vthresh 0 2p

vrange range_source 0 0
rrange range_source range_wide 1k
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k

.control
save v(xcol.out) v(act) v(act_valid)
tran 5n 45.5u
let cycle = 1
while cycle < 91
  let data = cycle - 1
  let count = floor(data / 10)
  let threshold = data - 10 * count - 0.5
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
