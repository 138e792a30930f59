comparator preamplifier gain, tail headroom and clocked decisions

.param level_code=65 level={level_code/100}
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* vbc from a replica of the bias cell's 4/1 output device at 20 uA
ibc bench vbc 20u
xbc vbc vbc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
cbc vbc 0 2p

* integrator output and threshold
vlevel level 0 {level}
vstep_p step_p level pwl(0 0 50n 0 60n -2m
+ 550n -2m 560n 2m 1050n 2m 1060n -2m 1550n -2m 1560n 2m
+ 2050n 2m 2060n 0.498 2550n 0.498 2560n 0.502 3050n 0.502 3060n 0.498 3550n 0.498 3560n 0.502) ac 0.5
rout step_p inp 3k
cout inp 0 0.5p
vstep_n step_n level pwl(0 0 2050n 0 2060n 0.5) ac 0.5 180
rthresh step_n inn 1k
cthresh inn 0 1p

* clocks through their drivers' resistance
vclk clk_drive 0 pulse(0 {vdd} 419.5n 1n 1n 79n 500n)
rclk clk_drive clk 500
vact act_drive 0 pulse(0 {vdd} 479.5n 1n 1n 249n 500n)
ract act_drive act_clk 500

* comparator and the act flip-flop, clocked at phi_dec falling
xdut inp inn clk vbc dec vdd 0 comparator
xact act_clk dec 0 0 bench bench act sky130_fd_sc_hd__dfxtp_1

* the latch regenerates in well under a nanosecond, and the default reltol lets the
* integrator step across it and return the wrong sign for inputs of a few millivolts
.option reltol=1e-4

.save v(vdd) v(xdut.tail) v(xdut.pre_p) v(xdut.pre_n) v(dec) i(vdd)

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

* offset search
* Each trial is a fresh precharge and one clock edge at 20 ns, with inp - inn held by
* vstep_p. dec high means inp lies below inn, so the trip is above the trial.
let supply_level = v(vdd)[0]
set supply_now = "$&supply_level"
alter @vclk[pulse] = [ 0 $supply_now 19.5n 1n 1n 79n 500n ]
alter @vstep_n[pwl] = [ 0 0 1u 0 ]
set search_ok = 1
foreach tag 065 115
  alter vlevel dc = {$tag}e-2
  set low = -20e-3
  set high = 20e-3
  set step = 0
  while $step < 11
    if $step = 0
      set trial = $low
    else
      if $step = 1
        set trial = $high
      else
        let middle = ($low + $high) / 2
        set trial = "$&middle"
      end
    end
    alter @vstep_p[pwl] = [ 0 $trial 1u $trial ]
    tran 0.2n 60n
    let final = length(v(dec)) - 1
    let below = v(dec)[final] gt 0.5 * v(vdd)[0]
    if $step = 0
      if below = 0
        set search_ok = 0
      end
    end
    if $step = 1
      if below = 1
        set search_ok = 0
      end
    end
    if $step > 1
      if below = 1
        set low = $trial
      else
        set high = $trial
      end
    end
    destroy all
    let step = $step + 1
    set step = "$&step"
  end
  if $search_ok = 1
    let offset = 500 * ($low + $high)
    echo "offset_{$tag}_mv = $&offset"
  else
    echo "offset search at level code $tag left its +-20 mV bracket"
    meas tran offset_bracket when v(dec) = 10
    let offset = offset_bracket
  end
end

* preamplifier share of the offset
alter @vstep_p[pwl] = [ 0 0 1u 0 ]
alter vlevel dc = 0.65
op
let predc = v(xdut.pre_p) - v(xdut.pre_n)
set pre_dc = "$&predc"
ac lin 1 1k 1k
let gain = mag(v(xdut.pre_p) - v(xdut.pre_n))
let pre_off = -1000 * $pre_dc / gain
echo "preamp_offset_065_mv = $&pre_off"
.endc
.end
