supply power over eight cycles of mixed counts at 2 MHz

.include column_fixture.spice

* inputs toggle at multiples of the cycle, so counts run 0 to 8 and back
vw wset 0 {vdd}
rw0 wset w0 1k
rw1 wset w1 1k
rw2 wset w2 1k
rw3 wset w3 1k
rw4 wset w4 1k
rw5 wset w5 1k
rw6 wset w6 1k
rw7 wset w7 1k
vin0 in0_source 0 pulse(0 {vdd} 0.55u 1n 1n 499n 1u)
vin1 in1_source 0 pulse(0 {vdd} 0.55u 1n 1n 999n 2u)
vin2 in2_source 0 pulse(0 {vdd} 1.05u 1n 1n 999n 2u)
vin3 in3_source 0 pulse(0 {vdd} 0.55u 1n 1n 1.999u 4u)
vin4 in4_source 0 pulse(0 {vdd} 1.05u 1n 1n 1.499u 3u)
vin5 in5_source 0 pulse(0 {vdd} 1.55u 1n 1n 2.499u 4u)
vin6 in6_source 0 pulse(0 {vdd} 0.55u 1n 1n 2.999u 4u)
vin7 in7_source 0 pulse(0 {vdd} 2.05u 1n 1n 1.999u 3u)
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

vrange range_source 0 0
rrange range_source range_wide 1k
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k

.control
save vdd#branch v(vdd)
tran 5n 4.5u
meas tran supply_current avg vdd#branch from=0.5u to=4.5u
meas tran supply_level avg v(vdd) from=0.5u to=4.5u
let supply_mw = -1000 * supply_current * supply_level
echo "supply_mw = $&supply_mw"
.endc
.end
