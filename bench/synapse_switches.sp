synapse plate switch resistance and plate settling

.param plate_level=0.60 drive_held=0 sweep_hi=1

* supplies and references
vdd vdd 0 {vdd}
vref_lo ref_lo 0 {sweep_hi ? 0.10 : plate_level}
rref_lo ref_lo vplate_lo 100
cref_lo vplate_lo 0 10p
vref_hi ref_hi 0 {sweep_hi ? plate_level : 0.60}
rref_hi ref_hi vplate_hi 100
cref_hi vplate_hi 0 10p

* bitline held at the summing-node level
vsum sum 0 1.15 ac 1
rsum sum bl 1k
cwire bl 0 50f

* input and weight bits, drive from phi_int rising
vin in_drive 0 {vdd}
rin in_drive in 500
vw w_drive 0 {vdd}
rw w_drive w 500
vdrive drive_src 0 pulse({drive_held*vdd} {vdd} 169.5n 1n 1n 330n 500n)
rdrive drive_src drive 500

xdut in w drive dut_lo dut_hi bl vdd 0 synapse
vsense_lo vplate_lo dut_lo 0
vsense_hi vplate_hi dut_hi 0

* the other seven synapses of the column, bits clear
x1 0 0 drive vplate_lo vplate_hi bl vdd 0 synapse
x2 0 0 drive vplate_lo vplate_hi bl vdd 0 synapse
x3 0 0 drive vplate_lo vplate_hi bl vdd 0 synapse
x4 0 0 drive vplate_lo vplate_hi bl vdd 0 synapse
x5 0 0 drive vplate_lo vplate_hi bl vdd 0 synapse
x6 0 0 drive vplate_lo vplate_hi bl vdd 0 synapse
x7 0 0 drive vplate_lo vplate_hi bl vdd 0 synapse

* unused rows
xc1 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc2 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc3 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc4 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc5 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc6 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc7 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc8 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc9 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc10 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc11 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc12 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc13 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc14 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc15 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc16 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc17 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc18 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc19 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc20 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc21 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc22 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc23 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc24 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc25 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc26 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc27 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc28 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc29 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc30 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc31 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc32 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc33 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc34 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc35 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc36 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc37 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc38 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc39 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc40 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc41 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc42 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc43 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc44 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc45 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc46 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc47 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc48 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc49 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc50 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc51 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc52 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc53 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc54 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc55 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
xc56 bl vplate_lo sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1

* the plate must be resolved to 0.1 mV of a 0.5 V step
.option reltol=1e-5

.save v(xdut.plate) v(dut_hi) v(dut_lo) i(vsense_hi) i(vsense_lo)

.control
alterparam drive_held = 1
set ron_hi = 0
foreach level 0.550 0.575 0.600 0.625 0.650
  alterparam plate_level = $level
  reset
  ac lin 1 100k 100k
  let ron = real((v(xdut.plate) - v(dut_hi)) / i(vsense_hi))
  let ron = abs(ron)
  let worst = $ron_hi
  if ron > worst
    set ron_hi = "$&ron"
  end
end
echo "ron_hi_ohm = $ron_hi"

alterparam sweep_hi = 0
alterparam drive_held = 0
set ron_lo = 0
foreach level 0.050 0.075 0.100 0.125 0.150
  alterparam plate_level = $level
  reset
  ac lin 1 100k 100k
  let ron = real((v(xdut.plate) - v(dut_lo)) / i(vsense_lo))
  let ron = abs(ron)
  let worst = $ron_lo
  if ron > worst
    set ron_lo = "$&ron"
  end
end
echo "ron_lo_ohm = $ron_lo"

alterparam sweep_hi = 1
alterparam plate_level = 0.60
reset
tran 10p 400n
linearize v(xdut.plate) v(dut_hi)
let error = abs(v(xdut.plate) - v(dut_hi))
let index = length(error) - 1
while error[index] < 0.1m
  let index = index - 1
  if index < 1
    break
  end
end
let settle = 1e9 * time[index + 1] - 170
if index > 17000
  echo "plate_settle_ns = $&settle"
end
.endc
.end
