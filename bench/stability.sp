stability of the integrator loop, Tian probe between bl and gate

.param rstlev=0 holdlev=0 widelev=1 ibl=0 vac=1 iac=0

.include ../netlist/column.spice

* supply and bias current
vdd vdd 0 {vdd}
vbench vbench 0 3.3
ibias vbench ibias 10u

* references
vref ref_source 0 1.15
rref ref_source ref 1k
cref ref 0 10p
vplate plate_source 0 0.10
rplate plate_source plate 50
cplate plate 0 100p
vplate_high plate_high_source 0 0.60
rplate_high plate_high_source plate_high 50
cplate_high plate_high 0 100p
vthresh thresh_source 0 0.9
rthresh thresh_source thresh 1k
cthresh thresh 0 10p

* the column's bitline, every synapse idle on the low plate level
xbitline 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 plate plate_high bl vdd 0 bitline

* cells, comparator as the load on out with its clock held low
xbias ibias vbn vbp vcn vcp vbc vdd 0 bias
xdut bl gate ref out rst hold wide vbn vbp vcn vcp vdd 0 csa
xcmp out thresh ref rst clk vbc dec vdd 0 comparator
vclk clk_source 0 0
rclk clk_source clk 500

* switch controls through the driver resistance
vrst rst_source 0 {rstlev*vdd}
rrst rst_source rst 500
vhold hold_source 0 {holdlev*vdd}
rhold hold_source hold 500
vwide wide_source 0 {widelev*vdd}
rwide wide_source wide 500

* loop break, voltage and current injection
vinj gate bl dc 0 ac {vac}
iinj 0 gate dc 0 ac {iac}

* the integrating loop has no DC path, so a 1 GOhm resistor and a small current
* into bl set the output level; they act only far below the crossover
rdc out bl 1G
idc 0 bl {ibl}

.control
set noaskquit
save v(bl) v(gate) v(out) i(vinj)
compose rst_list values 0 0 0 1 1 1
compose hold_list values 0 0 0 1 0 0
compose wide_list values 1 1 1 1 1 0
compose out_list values 0.65 0.90 1.15 1.15 1.15 1.15
let pm_list = vector(6)
let ok = 1
let k = 0
while k < 6
  let r = rst_list[k]
  let h = hold_list[k]
  let w = wide_list[k]
  let i_dc = (1.15 - out_list[k])*1e-9
  if r > 0
    let i_dc = 0
  end
  alterparam rstlev = $&r
  alterparam holdlev = $&h
  alterparam widelev = $&w
  alterparam ibl = $&i_dc
  alterparam vac = 1
  alterparam iac = 0
  reset
  op
  let vo = v(out)
  set vo_text = "$&vo"
  destroy
  ac dec 50 1k 10g
  let tv = -v(bl)/v(gate)
  set vplot = $curplot
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 50 1k 10g
  let ir = i(vinj)
  let ti = ir/(1 - ir)
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(loop)
  let ph = 180/pi*cph(loop)
  let f = real(frequency)

  * loop gain in the wide range at out 0.9 V, for the datasheet
  if k = 1
    wrdata loop_wide_090.txt mag ph
  end

  * first fall of the loop gain through 0 dB, interpolated in log frequency
  let found = 0
  let n = length(mag)
  let j = 1
  while j < n
    if found = 0
      if mag[j - 1] > 0
        if mag[j] <= 0
          let t = mag[j - 1]/(mag[j - 1] - mag[j])
          let fc = exp(ln(f[j - 1]) + t*(ln(f[j]) - ln(f[j - 1])))
          let phc = ph[j - 1] + t*(ph[j] - ph[j - 1])
          let found = 1
        end
      end
    end
    let j = j + 1
  end
  if found > 0
    let pm = 180 + phc
    let pm_list[k] = pm
    echo "case $&k rst $&r hold $&h wide $&w out $vo_text V: crossover $&fc Hz, margin $&pm deg"
  else
    let ok = 0
  end
  destroy $vplot
  destroy
  let k = k + 1
end

if ok > 0
  let pm_wide_065 = pm_list[0]
  let pm_wide_090 = pm_list[1]
  let pm_wide_115 = pm_list[2]
  let pm_reset_held = pm_list[3]
  let pm_reset_wide = pm_list[4]
  let pm_reset_fine = pm_list[5]
  let pmw = vecmin(pm_list[0,2])
  let pmr = vecmin(pm_list[3,5])
  echo "pm_wide_065_deg = $&pm_wide_065"
  echo "pm_wide_090_deg = $&pm_wide_090"
  echo "pm_wide_115_deg = $&pm_wide_115"
  echo "pm_reset_hold_open_deg = $&pm_reset_held"
  echo "pm_reset_wide_deg = $&pm_reset_wide"
  echo "pm_reset_fine_deg = $&pm_reset_fine"
  echo "pm_wide_deg = $&pmw"
  echo "pm_reset_deg = $&pmr"
else
  echo "no crossover found in one case"
end
.endc

.end
