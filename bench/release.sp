rst_n released in mid-cycle with range_wide high: no strobe before four whole vectors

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
vin in_source 0 0
rin0 in_source in0 1k
rin1 in_source in1 1k
rin2 in_source in2 1k
rin3 in_source in3 1k
rin4 in_source in4 1k
rin5 in_source in5 1k
rin6 in_source in6 1k
rin7 in_source in7 1k

vth thresh_source 0 0.9
rth thresh_source vthresh 1k
cth vthresh 0 2p

vrange range_source 0 {vdd}
rrange range_source range_wide 1k

* released during phi_int (300 ns) and during phi_rst (50 ns); vector 0 must start at 500 ns either way
.param release=300n
vrst rst_source 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rrst rst_source rst_n 1k

.control
save v(act_valid) v(vdd)
let strobes = 0
foreach release 300n 50n
  alterparam release = $release
  reset
  tran 5n 2.5u
  meas tran supply_level find v(vdd) at=2.495u
  let cycle = 0
  while cycle < 5
    let t_valid = cycle * 500n + 495n
    meas tran valid_sample find v(act_valid) at=$&t_valid
    let expected = (cycle eq 4)
    let strobes = strobes + ((valid_sample gt supply_level / 2) eq expected)
    let cycle = cycle + 1
  end
end
echo "strobes_correct = $&strobes"
.endc
.end
