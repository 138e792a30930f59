routed column_control alone, clocked through nine cycles of both ranges, outputs against the signal table

vdd vdd 0 {vdd}

* phases, 2 MHz, 1 ns edges through 500 ohm as in the column benches
vphase_rst phase_rst 0 pulse(0 {vdd} 0 1n 1n 149n 500n)
rphase_rst phase_rst phi_rst 500
vphase_int phase_int 0 pulse(0 {vdd} 170n 1n 1n 229n 500n)
rphase_int phase_int phi_int 500
vphase_dec phase_dec 0 pulse(0 {vdd} 420n 1n 1n 59n 500n)
rphase_dec phase_dec phi_dec 500

* rst_n released in the first integrate phase, so cycle 0 is idle and cycle 1 is the first vector
vrst rst_source 0 pwl(0 0 250n 0 251n {vdd})
rrst rst_source rst_n 1k

* fine in cycle 1, wide in cycles 2 to 6 (a whole group and the first vector of the next),
* fine again in cycle 7, each set 300 ns into the cycle before
vrange range_source 0 pwl(0 0 800n 0 801n {vdd} 3300n {vdd} 3301n 0)
rrange range_source range_wide 1k

* comparator decision 1 0 1 1 0 1 0 1 in cycles 0 to 7, set 40 ns after phi_dec rises
vdec dec_source 0 pwl(0 {vdd} 940n {vdd} 941n 0 1440n 0 1441n {vdd}
+ 2440n {vdd} 2441n 0 2940n 0 2941n {vdd} 3440n {vdd} 3441n 0 3940n 0 3941n {vdd})
rdec dec_source dec 1k

xdut phi_rst phi_int phi_dec range_wide rst_n dec rst hold wide drive clk act act_valid vdd 0 column_control

* lumped loads; the bench checks levels, not delays
crst rst 0 20f
chold hold 0 20f
cwide wide 0 20f
cdrive drive 0 20f
cclk clk 0 20f
cact act 0 20f
cact_valid act_valid 0 20f

* The levels are read between edges, so the step may grow to 50 ns there. With klu
* and a trtol of 15, as in the column benches, a corner takes about a fifth of the
* time that the default solver takes at a 1 ns step.
.option klu trtol=15

.save v(vdd) v(rst) v(hold) v(wide) v(drive) v(clk) v(act) v(act_valid)

.control
tran 1n 4.12u 0 50n
linearize v(vdd) v(rst) v(hold) v(wide) v(drive) v(clk) v(act) v(act_valid)

* expected levels at 100, 300 and 450 ns into cycles 0 to 7, then 100 ns into cycle 8
compose want_rst values 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1
compose want_hold values 0 0 0 0 0 0 0 0 0 1 0 0 1 0 0 1 0 0 0 0 0 0 0 0 0
compose want_wide values 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0
compose want_drive values 0 0 0 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0
compose want_clk values 0 0 0 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0
compose want_act values 0 0 0 1 1 1 0 0 0 1 1 1 1 1 1 0 0 0 1 1 1 0 0 0 1
compose want_act_valid values 0 0 0 0 0 0 1 1 1 0 0 0 0 0 0 0 0 0 1 1 1 0 0 0 1
compose offsets values 100n 300n 450n

* a level counts only within a fifth of the supply of its rail
let high = 0.8 * v(vdd)[0]
let low = 0.2 * v(vdd)[0]
let correct = 0
let checks = 0
let sample = 0
while sample < 25
  let cycle = floor(sample / 3)
  let index = floor((cycle * 500n + offsets[sample - 3 * cycle]) / 1n + 0.5)
  foreach output rst hold wide drive clk act act_valid
    let trace = v($output)
    let level = trace[index]
    let wanted_all = want_$output
    let wanted = wanted_all[sample]
    if ((wanted eq 1) & (level gt high)) | ((wanted eq 0) & (level lt low))
      let correct = correct + 1
    else
      echo "wrong $output at sample $&sample: $&level V, want $&wanted"
    end
    let checks = checks + 1
  end
  let sample = sample + 1
end
echo "outputs_checked = $&checks"
echo "outputs_correct = $&correct"
.endc
.end
