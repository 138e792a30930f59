.include ../column_fixture.spice

* Cycle 0 is the lead-in, cycles 1 to 9 are fine counts 0 to 8 and cycles 10
* to 13 one wide group of 8 counts a vector. Input k rises in the reset of
* cycle k + 2, and the range in the 10 ns before the reset of cycle 10.
vw wset 0 {vdd}
rw0 wset w0 1k
rw1 wset w1 1k
rw2 wset w2 1k
rw3 wset w3 1k
rw4 wset w4 1k
rw5 wset w5 1k
rw6 wset w6 1k
rw7 wset w7 1k
vin0 in0_source 0 pwl(0 0 1.05u 0 1.051u {vdd})
vin1 in1_source 0 pwl(0 0 1.55u 0 1.551u {vdd})
vin2 in2_source 0 pwl(0 0 2.05u 0 2.051u {vdd})
vin3 in3_source 0 pwl(0 0 2.55u 0 2.551u {vdd})
vin4 in4_source 0 pwl(0 0 3.05u 0 3.051u {vdd})
vin5 in5_source 0 pwl(0 0 3.55u 0 3.551u {vdd})
vin6 in6_source 0 pwl(0 0 4.05u 0 4.051u {vdd})
vin7 in7_source 0 pwl(0 0 4.55u 0 4.551u {vdd})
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
vrange range_source 0 pwl(0 0 4.99u 0 4.991u {vdd})
rrange range_source range_wide 1k
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k

.control
save v(xcol.out)
tran 5n 7u
meas tran out_1 find v(xcol.out) at=918n
meas tran out_2 find v(xcol.out) at=1418n
meas tran out_3 find v(xcol.out) at=1918n
meas tran out_4 find v(xcol.out) at=2418n
meas tran out_5 find v(xcol.out) at=2918n
meas tran out_6 find v(xcol.out) at=3418n
meas tran out_7 find v(xcol.out) at=3918n
meas tran out_8 find v(xcol.out) at=4418n
meas tran out_9 find v(xcol.out) at=4918n
meas tran out_10 find v(xcol.out) at=5418n
meas tran out_11 find v(xcol.out) at=5918n
meas tran out_12 find v(xcol.out) at=6418n
meas tran out_13 find v(xcol.out) at=6918n
.endc
