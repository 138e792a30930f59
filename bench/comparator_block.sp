comparator block alone, clocked decisions 2 mV either side of 0.65 V and 1.15 V after offset storage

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

* threshold at 0.65 V for four cycles, then at 1.15 V, with the input 2 mV below and above it in turn
* after sitting at the reference while az is high
vthresh thresh 0 pwl(0 0.65 2050n 0.65 2060n 1.15)
vinp inp_source 0 pwl(0 1.15 170n 1.15 180n 0.648
+ 500n 0.648 501n 1.15 670n 1.15 680n 0.652 1000n 0.652 1001n 1.15 1170n 1.15 1180n 0.648
+ 1500n 0.648 1501n 1.15 1670n 1.15 1680n 0.652 2000n 0.652 2001n 1.15 2170n 1.15 2180n 1.148
+ 2500n 1.148 2501n 1.15 2670n 1.15 2680n 1.152 3000n 1.152 3001n 1.15 3170n 1.15 3180n 1.148
+ 3500n 1.148 3501n 1.15 3670n 1.15 3680n 1.152)
rout inp_source inp 3k
cout inp 0 0.5p
rthresh thresh inn 1k
cthresh inn 0 1p

* az high from 0 to 150 ns like the column's reset, and the clock rising 420 ns into each
* 500 ns cycle, through their drivers' resistance
vaz az_drive 0 pulse(0 {vdd} 0 1n 1n 149n 500n)
raz az_drive az 500
vclk clk_drive 0 pulse(0 {vdd} 419.5n 1n 1n 79n 500n)
rclk clk_drive clk 500

xdut inp inn ref az clk vbc dec vdd 0 comparator

* the latch regenerates in under a nanosecond, and the default reltol can step across it
.option reltol=1e-4

.save v(dec) v(vdd)

.control
tran 0.2n 4.2u
linearize v(dec) v(vdd)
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
.endc
.end
