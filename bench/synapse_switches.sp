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

* input and weight bits of the first synapse, drive from phi_int rising
vin in_drive 0 {vdd}
rin in_drive in 500
vw w_drive 0 {vdd}
rw w_drive w 500
vdrive drive_src 0 pulse({drive_held*vdd} {vdd} 19.5n 1n 1n 330n 500n)
rdrive drive_src drive 500

* the first synapse is measured, the other seven idle
xbl in 0 0 0 0 0 0 0 w 0 0 0 0 0 0 0 drive dut_lo dut_hi bl vdd 0 bitline
vsense_lo vplate_lo dut_lo 0
vsense_hi vplate_hi dut_hi 0

* the plate must be resolved to 0.1 mV of a 0.5 V step
.option reltol=1e-5

.save v(xbl.xsyn0.plate) v(dut_hi) v(dut_lo) v(bl) i(vsense_hi)

.control
alterparam drive_held = 1
set ron_hi = 0
foreach level 0.550 0.575 0.600 0.625 0.650
  alterparam plate_level = $level
  reset
  ac lin 1 100k 100k
  let ron = real((v(xbl.xsyn0.plate) - v(dut_hi)) / i(vsense_hi))
  let ron = abs(ron)
  let worst = $ron_hi
  if ron > worst
    set ron_hi = "$&ron"
  end
end
echo "ron_hi_ohm = $ron_hi"

* The plate_lo pin also feeds the load units and the idle synapses, so the plate_lo
* gate's current is the unit's admittance, taken here through the plate_hi gate,
* times the voltage across the unit.
let unit_y = -i(vsense_hi) / (v(bl) - v(xbl.xsyn0.plate))
let unit_re = real(unit_y)
let unit_im = imag(unit_y)
set unit_re = "$&unit_re"
set unit_im = "$&unit_im"

alterparam sweep_hi = 0
alterparam drive_held = 0
set ron_lo = 0
foreach level 0.050 0.075 0.100 0.125 0.150
  alterparam plate_level = $level
  reset
  ac lin 1 100k 100k
  let unit_y = $unit_re + j($unit_im)
  let gate_current = unit_y * (v(bl) - v(xbl.xsyn0.plate))
  let ron = real((v(xbl.xsyn0.plate) - v(dut_lo)) / gate_current)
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
tran 10p 120n
linearize v(xbl.xsyn0.plate) v(dut_hi)
let error = abs(v(xbl.xsyn0.plate) - v(dut_hi))
let index = length(error) - 1
while error[index] < 0.1m
  let index = index - 1
  if index < 1
    break
  end
end
let settle = 1e9 * time[index + 1] - 20
if index > 2000
  echo "plate_settle_ns = $&settle"
end
.endc
.end
