bias start-up from a zero supply and a zero bias current

* supply and bias current
vdd vdd 0 pwl(0 0 10u {vdd})
vbench vbench 0 3.3
ibias vbench ibias pwl(0 0 10u 10u)

* references
vref ref_source 0 pwl(0 0 10u 1.15)
rref ref_source ref 1k
cref ref 0 10p
vplate plate_source 0 0.10
rplate plate_source plate 50
cplate plate 0 100p
vthresh thresh_source 0 0.9
rthresh thresh_source thresh 1k
cthresh thresh 0 10p

* bitline, every synapse idle on the low plate level
xbitline 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 plate plate bl vdd 0 bitline

* one supply ammeter a cell
vsense_bias vdd vdd_bias 0
vsense_csa vdd vdd_csa 0
vsense_cmp vdd vdd_cmp 0

* cells, the csa held in reset
xbias ibias vbn vbp vcn vcp vbc vdd_bias 0 bias
xdut bl bl ref out rst hold wide vbn vbp vcn vcp vdd_csa 0 csa
xcmp out thresh ref rst clk vbc dec vdd_cmp 0 comparator
vclk clk_source 0 0
rclk clk_source clk 500
rrst vdd rst 500
vhold hold_source 0 0
rhold hold_source hold 500
vwide wide_source 0 0
rwide wide_source wide 500

.control
set noaskquit
save i(vsense_bias) i(vsense_csa) i(vsense_cmp) v(vbn) v(vbc)
tran 20n 66u uic

* resample on the 20 ns grid so that a window average is a plain mean
linearize i(vsense_bias) i(vsense_csa) i(vsense_cmp)
let ok = 1
let worst = 1
foreach branch vsense_bias vsense_csa vsense_cmp
  let current = i($branch)
  let early_current = mean(current[740,750])
  let late_current = mean(current[3240,3250])
  if abs(late_current) < 1e-6
    let ok = 0
  else
    let ratio = early_current/late_current
    echo "branch $branch: $&early_current A at 15 us, $&late_current A at 65 us"
    if abs(ratio - 1) > abs(worst - 1)
      let worst = ratio
    end
  end
end
if ok > 0
  echo "settled_ratio = $&worst"
else
  echo "a branch carries no current 65 us after the ramp"
end
.endc

.end
