drawn column: count 8 and count 0 against thresholds half a count either side, four fine decisions

* as bench/column_fixture.spice, whose notes give the reasons for these options
.option klu reltol=1e-4 trtol=15 pivrel=0.1

xcol vdd 0 ibias vsum_ref vplate_lo vplate_hi vthresh
+ phi_rst phi_int phi_dec range_wide rst_n
+ in0 in1 in2 in3 in4 in5 in6 in7 w0 w1 w2 w3 w4 w5 w6 w7
+ act act_valid column

* supply; the bias current from a bench rail
vdd vdd 0 {vdd}
vbench vbench 0 3.3
ibias vbench ibias 10u

* references through their source impedances and decoupling
vref ref_source 0 1.15
rref ref_source vsum_ref 1k
cref vsum_ref 0 10p
vplo plate_lo_source 0 0.10
rplo plate_lo_source vplate_lo 50
cplo vplate_lo 0 100p
vphi plate_hi_source 0 0.60
rphi plate_hi_source vplate_hi 50
cphi vplate_hi 0 100p

* phases, 2 MHz, 1 ns edges through 500 ohm
vphase_rst phase_rst 0 pulse(0 {vdd} 0 1n 1n 149n 500n)
rphase_rst phase_rst phi_rst 500
vphase_int phase_int 0 pulse(0 {vdd} 170n 1n 1n 229n 500n)
rphase_int phase_int phi_int 500
vphase_dec phase_dec 0 pulse(0 {vdd} 420n 1n 1n 59n 500n)
rphase_dec phase_dec phi_dec 500

vrange range_source 0 0
rrange range_source range_wide 1k
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k

* cycle 0 is the lead-in; every input high in cycles 1 and 2 (count 8), low in 3 and 4 (count 0)
vw wset 0 {vdd}
vin in_source 0 pwl(0 0 0.55u 0 0.551u {vdd} 1.55u {vdd} 1.551u 0)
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

* thresholds 7.5, 8.5, -0.5 and 0.5 counts, 62.5 mV a count below 1.15 V, each set before its cycle
vth thresh_source 0 pwl(0 0.68125 0.99u 0.68125 0.991u 0.61875
+ 1.49u 0.61875 1.491u 1.18125 1.99u 1.18125 1.991u 1.11875)
rth thresh_source vthresh 1k
cth vthresh 0 2p

* each output drives about one logic input
cload_act act 0 3f
cload_valid act_valid 0 3f

.control
save v(act) v(act_valid) v(vdd)
tran 5n 2.5u
let correct = 0
let cycle = 1
while cycle < 5
  let expected = (cycle = 1) + (cycle = 3)
  let t_act = cycle * 500n + 495n
  meas tran act_sample find v(act) at=$&t_act
  meas tran valid_sample find v(act_valid) at=$&t_act
  meas tran supply_level find v(vdd) at=$&t_act
  let act_level = act_sample gt supply_level / 2
  let valid_level = valid_sample gt supply_level / 2
  if (act_level = expected) & (valid_level = 1)
    let correct = correct + 1
  end
  let cycle = cycle + 1
end
echo "decisions_correct = $&correct"
.endc
.end
