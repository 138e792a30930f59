comparator preamplifier gain, tail headroom, inn switch, clocked decisions and latch inputs under overdrive

.param level_code=65 level={level_code/100}
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* vbc from a replica of the bias cell's 4/1 output device at 20 uA
ibc bench vbc 20u
xbc vbc vbc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
cbc vbc 0 2p

* summing-node reference
vref ref_source 0 1.15
rref ref_source ref 1k
cref ref 0 10p

* integrator output, at the reference while az is high, and threshold
vlevel level 0 {level}
vstep_p step_p level pwl(0 0 1n 0.5 170n 0.5 180n -2m
+ 500n -2m 501n 0.5 670n 0.5 680n 2m 1000n 2m 1001n 0.5 1170n 0.5 1180n -2m
+ 1500n -2m 1501n 0.5 1670n 0.5 1680n 2m 2000n 2m 2001n 0.5 2170n 0.5 2180n 0.498
+ 2500n 0.498 2501n 0.5 2670n 0.5 2680n 0.502 3000n 0.502 3001n 0.5 3170n 0.5 3180n 0.498
+ 3500n 0.498 3501n 0.5 3670n 0.5 3680n 0.502) ac 0.5
rout step_p inp 3k
cout inp 0 0.5p
vstep_n step_n level pwl(0 0 2050n 0 2060n 0.5) ac 0.5 180
rthresh step_n inn_bus 1k
cthresh inn_bus 0 1p
vinn_sense inn_bus inn 0

* az high from 0 to 150 ns like the column's reset, and the clocks, through their drivers' resistance
vaz az_drive 0 pulse(0 {vdd} 0 1n 1n 149n 500n)
raz az_drive az 500
vclk clk_drive 0 pulse(0 {vdd} 419.5n 1n 1n 79n 500n)
rclk clk_drive clk 500
vact act_drive 0 pulse(0 {vdd} 479.5n 1n 1n 249n 500n)
ract act_drive act_clk 500

* comparator and the act flip-flop, clocked at phi_dec falling
xdut inp inn ref az clk vbc dec vdd 0 comparator
xact act_clk dec 0 0 bench bench act sky130_fd_sc_hd__dfxtp_1

* the latch regenerates in well under a nanosecond, and the default reltol lets the
* integrator step across it and return the wrong sign for inputs of a few millivolts
.option reltol=1e-4

.save v(vdd) v(xdut.tail) v(xdut.pre_p) v(xdut.pre_n) v(xdut.gate_n) v(inn) v(dec) i(vdd) i(vinn_sense)
.save v(xdut.latch_in_p) v(xdut.latch_in_n)

.control
set gain_min = 1e9
set tail_min = 1e9
foreach tag 060 065 118
  alterparam level_code = $tag
  reset
  op
  let tail = 1000 * v(xdut.tail)
  set tail_now = "$&tail"
  ac lin 1 1k 1k
  let gain = mag(v(xdut.pre_p) - v(xdut.pre_n))
  echo "gain_$tag = $&gain"
  echo "tail_vds_{$tag}_mv = $tail_now"
  let lowest = $gain_min
  if gain < lowest
    set gain_min = "$&gain"
  end
  let lowest = $tail_min
  let tail = $tail_now
  if tail < lowest
    set tail_min = "$tail_now"
  end
end
echo "gain_min = $gain_min"
echo "tail_vds_min_mv = $tail_min"

* inn switch, from the current into inn and the drop to gate_n. The part of that current
* which charges the capacitance on the inn side is in quadrature with v(inn), so only the
* part in phase with v(inn) is taken.
set ron_max = 0
foreach tag 060 065 070 075 080 085 090 095 100 105 110 115 120
  alterparam level_code = $tag
  reset
  ac lin 1 10meg 10meg
  let drop = v(inn) - v(xdut.gate_n)
  let current = i(vinn_sense)
  let drop_in_phase = real(drop) * real(v(inn)) + imag(drop) * imag(v(inn))
  let current_in_phase = real(current) * real(v(inn)) + imag(current) * imag(v(inn))
  let ron = drop_in_phase / current_in_phase
  let volts = $tag / 100
  echo "inn switch at $&volts V: $&ron ohm"
  let highest = $ron_max
  if ron > highest
    set ron_max = "$&ron"
  end
end
echo "ron_inn_max_ohm = $ron_max"

alterparam level_code = 65
reset
tran 0.2n 4.2u
linearize v(dec) v(vdd) i(vdd)
let current = -1e6 * i(vdd)
let supply = mean(current[2500,19999])
let half = 0.5 * v(vdd)[0]
let expected = 0 * vector(8)
let expected[0] = 1
let expected[2] = 1
let expected[4] = 1
let expected[6] = 1
let correct = 0
let cycle = 0
while cycle < 8
  let index = (cycle * 500n + 470n) / 0.2n
  let early = v(dec)[index] gt half
  let index = index + 170n / 0.2n
  let held = v(dec)[index] gt half
  let good = (early eq expected[cycle]) & (held eq expected[cycle])
  if good
    let correct = correct + 1
  end
  let cycle = cycle + 1
end

echo "decisions_correct = $&correct"
echo "decisions_total = 8"
echo "idd_ua = $&supply"

* latch inputs with the preamplifier overdriven for a whole integrate phase, inp 0.58 V
* above inn in the first cycle and 0.58 V below it in the second, read from the first
* az phase on, since the operating point at time 0 leaves them floating
alterparam level_code = 60
reset
alter @vstep_p[pwl] = [ 0 0 1n 0.55 170n 0.55 180n 0.58 500n 0.58 501n 0.55 670n 0.55 680n 0 ]
alter @vstep_n[pwl] = [ 0 0 505n 0 515n 0.58 ]
tran 0.2n 1u
linearize v(xdut.latch_in_p) v(xdut.latch_in_n) v(vdd)
let first = 100n / 0.2n
let last = length(v(vdd)) - 1
let highest = vecmax(v(xdut.latch_in_p)[first,last])
let other = vecmax(v(xdut.latch_in_n)[first,last])
if other > highest
  let highest = other
end
let over = 1000 * (highest - v(vdd)[0])
echo "latch_over_vdd_mv = $&over"
.endc
.end
