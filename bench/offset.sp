comparator input-referred offset after storage, at 0.65 V and 1.15 V

* supplies
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* vbc from a replica of the bias cell's 4/1 output device at 20 uA
ibc bench vbc 20u
xbc vbc vbc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
cbc vbc 0 2p

* summing-node reference and threshold
vref ref_source 0 1.15
rref ref_source ref 1k
cref ref 0 10p
vlevel level 0 0.65
rthresh level inn 1k
cthresh inn 0 1p

* integrator output, at the reference while az is high, then at the level plus the trial
vinp inp_source 0 pwl(0 1.15 170n 1.15 180n 0.65)
rout inp_source inp 3k
cout inp 0 0.5p

* az and one clock edge as the column drives them
vaz az_drive 0 pwl(0 {vdd} 149.5n {vdd} 150.5n 0)
raz az_drive az 500
vclk clk_drive 0 pwl(0 0 419.5n 0 420.5n {vdd})
rclk clk_drive clk 500

xdut inp inn ref az clk vbc dec vdd 0 comparator

* dec drives a flip-flop of the control logic in the column
xload dec 0 0 vdd vdd dec_b sky130_fd_sc_hd__inv_1

.option reltol=1e-4
.save v(dec) v(vdd)

.control
* Each trial is a fresh run with one az phase and one decision, and dec high means the
* trial lies below the trip. Seven halvings of the 6 mV bracket leave 0.047 mV. A bracket
* end that no trial has moved is run after them, so the bracket is checked.
foreach tag 065 115
  alter vlevel dc = {$tag}e-2
  set search_ok = 1
  set bracket_low = -3e-3
  set bracket_high = 3e-3
  set low = $bracket_low
  set high = $bracket_high
  set low_moved = 0
  set high_moved = 0
  set step = 0
  while $step < 9
    set run_trial = 1
    if $step < 7
      let middle = ($low + $high) / 2
      set trial = "$&middle"
    end
    if $step = 7
      set trial = $low
      let run_trial = 1 - $low_moved
      set run_trial = "$&run_trial"
    end
    if $step = 8
      set trial = $high
      let run_trial = 1 - $high_moved
      set run_trial = "$&run_trial"
    end
    if $run_trial = 1
      let target = {$tag}e-2 + $trial
      set target = "$&target"
      alter @vinp[pwl] = [ 0 1.15 170n 1.15 180n $target ]
      tran 2n 470n
      let final = length(v(dec)) - 1
      let below = v(dec)[final] gt 0.5 * v(vdd)[0]
      if $step < 7
        if below
          set low = $trial
          set low_moved = 1
        else
          set high = $trial
          set high_moved = 1
        end
      end
      if $step = 7
        if below = 0
          set search_ok = 0
        end
      end
      if $step = 8
        if below = 1
          set search_ok = 0
        end
      end
      destroy all
    end
    let step = $step + 1
    set step = "$&step"
  end
  if $search_ok = 1
    let offset = 500 * ($low + $high)
    echo "offset_{$tag}_mv = $&offset"
  else
    echo "offset search at level code $tag: the trip lies outside the bracket of $bracket_low to $bracket_high V"
    * this measure cannot be met, and its failure voids the run
    meas tran offset_bracket when v(dec) = 10
    let offset = offset_bracket
  end
end
.endc
.end
