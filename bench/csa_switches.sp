on-resistance of the csa reset, hold, wide and park switches

.param bl_level=1.15 rstlev=0 holdlev=0 widelev=0 drive_ohm=100 drive_current=0 feed_ohm=1e12

* supply
vdd vdd 0 {vdd}

* amplifier biased off, so that only the switches carry current between bl and out
rbn vbn 0 1k
rcn vcn 0 1k
rbp vdd vbp 1k
rcp vdd vcp 1k
vref ref_source 0 1.15
rref ref_source ref 1k

* switch controls through the driver resistance, inverted by the cell's own gates
vrst rst_source 0 {rstlev*vdd}
rrst rst_source rst 500
vhold hold_source 0 {holdlev*vdd}
rhold hold_source hold 500
vwide wide_source 0 {widelev*vdd}
rwide wide_source wide 500

* bl held by the bench at each level of the signal range
vbl bl_source 0 {bl_level}
rbl bl_source bl 100

* out either driven by a voltage (capacitor paths) or fed by a current (reset path)
vdrive drive 0 dc 0.9 ac {1 - drive_current}
rdrive drive out {drive_ohm}
iout 0 out dc 0 ac {drive_current}

* With the bias lines off, the mirror gates float and the output stage can sink a DC
* current. In the reset case this feed supplies it at the bl level, so the gate carries
* no DC current, and the coil blocks the test frequency.
vfeed feed 0 {bl_level}
rfeed feed feed_coil {feed_ohm}
lfeed feed_coil out 1e6

* One MIM unit from out gives the current of each feedback unit at this corner. The
* far side of a switch moves by millivolts only, so its junctions carry a negligible
* share and the switch current is the unit current times the number of units.
xunit out unit_sense sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
vunit unit_sense 0 0

xdut bl bl ref out rst hold wide vbn vbp vcn vcp vdd 0 csa

.control
set noaskquit
save v(bl) v(out) v(xdut.fb) v(xdut.fbw) i(vunit) i(vbl)
let ok = 1

* reset gate, a current into out returns through the gate and is taken at bl
compose levels values 1.10 1.125 1.15 1.175 1.20
let ron_reset = 0
let dc_bl = 0
let dc_drop = 0
let k = 0
while k < 5
  let level = levels[k]
  alterparam bl_level = $&level
  alterparam rstlev = 1
  alterparam holdlev = 1
  alterparam widelev = 0
  alterparam drive_ohm = 1e12
  alterparam drive_current = 1
  alterparam feed_ohm = 1
  reset
  op
  let dc_bl = v(bl)
  let dc_drop = abs(v(out) - v(bl))
  destroy
  if dc_drop > 1e-3
    let ok = 0
  end
  ac lin 1 100k 100k
  let r = real((v(out) - v(bl))/i(vbl))
  echo "reset gate at bl $&dc_bl V: $&r ohm"
  if r > ron_reset
    let ron_reset = r
  end
  destroy
  let k = k + 1
end

* hold switch, fine range, out drives the 8 fine units through it
let ron_hold = 0
let k = 0
while k < 5
  let level = levels[k]
  alterparam bl_level = $&level
  alterparam rstlev = 0
  alterparam holdlev = 0
  alterparam widelev = 0
  alterparam drive_ohm = 100
  alterparam drive_current = 0
  alterparam feed_ohm = 1e12
  reset
  ac lin 1 100k 100k
  let unit = i(vunit)/v(out)
  let current = 8*unit*(v(out) - v(xdut.fb))
  let r = real((v(xdut.fb) - v(bl))/current)
  echo "hold switch at bl $&level V: $&r ohm"
  if r > ron_hold
    let ron_hold = r
  end
  destroy
  let k = k + 1
end

* wide switch, wide range, fb follows bl through the closed hold switch
compose wide_levels values 1.15 1.245 1.34 1.435 1.53
let ron_wide = 0
let k = 0
while k < 5
  let level = wide_levels[k]
  alterparam bl_level = $&level
  alterparam rstlev = 0
  alterparam holdlev = 0
  alterparam widelev = 1
  alterparam drive_ohm = 100
  alterparam drive_current = 0
  alterparam feed_ohm = 1e12
  reset
  ac lin 1 100k 100k
  let unit = i(vunit)/v(out)
  let current = 24*unit*(v(out) - v(xdut.fbw))
  let r = real((v(xdut.fbw) - v(xdut.fb))/current)
  echo "wide switch at bl $&level V: $&r ohm"
  if r > ron_wide
    let ron_wide = r
  end
  destroy
  let k = k + 1
end

* park switch, fine range, the 24 wide units return to vss through it
let ron_park = 0
alterparam bl_level = 1.15
alterparam rstlev = 0
alterparam holdlev = 0
alterparam widelev = 0
alterparam drive_ohm = 100
alterparam drive_current = 0
alterparam feed_ohm = 1e12
reset
ac lin 1 100k 100k
let unit = i(vunit)/v(out)
let current = 24*unit*(v(out) - v(xdut.fbw))
let r = real(v(xdut.fbw)/current)
let ron_park = r
echo "park switch: $&r ohm"
destroy

* a shorted or open switch reads near zero or far above any limit
foreach value $&ron_reset $&ron_hold $&ron_wide $&ron_park
  if $value < 1
    let ok = 0
  end
  if $value > 1e6
    let ok = 0
  end
end
if ok > 0
  echo "ron_reset_ohm = $&ron_reset"
  echo "ron_hold_ohm = $&ron_hold"
  echo "ron_wide_ohm = $&ron_wide"
  echo "ron_park_ohm = $&ron_park"
else
  echo "a switch did not conduct in its range"
end
.endc

.end
