wide range: four-vector staircases of 0, 1, 3, 5, 7 and 8 counts a vector

.include column_fixture.spice

* staircase b takes cycles 4b+1 to 4b+4; input k rises before the first staircase with more than k counts
vw wset 0 {vdd}
rw0 wset w0 1k
rw1 wset w1 1k
rw2 wset w2 1k
rw3 wset w3 1k
rw4 wset w4 1k
rw5 wset w5 1k
rw6 wset w6 1k
rw7 wset w7 1k
vin0 in0_source 0 pwl(0 0 2.55u 0 2.551u {vdd})
vin1 in1_source 0 pwl(0 0 4.55u 0 4.551u {vdd})
vin2 in2_source 0 pwl(0 0 4.55u 0 4.551u {vdd})
vin3 in3_source 0 pwl(0 0 6.55u 0 6.551u {vdd})
vin4 in4_source 0 pwl(0 0 6.55u 0 6.551u {vdd})
vin5 in5_source 0 pwl(0 0 8.55u 0 8.551u {vdd})
vin6 in6_source 0 pwl(0 0 8.55u 0 8.551u {vdd})
vin7 in7_source 0 pwl(0 0 10.55u 0 10.551u {vdd})
rin0 in0_source in0 1k
rin1 in1_source in1 1k
rin2 in2_source in2 1k
rin3 in3_source in3 1k
rin4 in4_source in4 1k
rin5 in5_source in5 1k
rin6 in6_source in6 1k
rin7 in7_source in7 1k

vth thresh_source 0 0.9
rth thresh_source vthresh 1k
cth vthresh 0 2p

vrange range_source 0 {vdd}
rrange range_source range_wide 1k
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k

.control
save v(xcol.out)
tran 5n 12.5u
compose per_vector values 0 1 3 5 7 8
let cycle = 1
while cycle < 25
  let staircase = floor((cycle - 1) / 4)
  let vector = cycle - 1 - 4 * staircase
  let total = per_vector[staircase] * (vector + 1)
  let t_out = cycle * 500n + 418n
  meas tran out_sample find v(xcol.out) at=$&t_out
  echo "record $&total $&out_sample"
  let cycle = cycle + 1
end
.endc
.end
