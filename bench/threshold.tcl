set root [pwd]
source [file join $root scripts ngspice.tcl]
source [file join $root scripts bisect.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set"
        exit 2
    }
}

set supply $env(SIGNOFF_VDD)
set reference 1.15
set ideal_full [expr {$reference - 0.5}]
set ideal_zero $reference
set resolution 0.0005
set period 500e-9
set last_cycle 120

# The whole search is one transient. It stops 50 ns into the reset of every
# cycle, where the inputs, the threshold and the range for the next cycle are
# set, so each bisection step costs only the cycles that it decides and no
# lead-in is simulated twice.
set deck [file join $env(SIGNOFF_DIR) threshold.sp]
set channel [open $deck w]
puts $channel "threshold search
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include [file join $root bench column_fixture.spice]

* levels set between cycles reach the column through drivers with 1 ns edges
vw wset 0 {vdd}
vin in_source 0 dc 0
rin_edge in_source in_edge 1k
cin_edge in_edge 0 1p"
foreach bit {0 1 2 3 4 5 6 7} {
    puts $channel "rw$bit wset w$bit 1k\nrin$bit in_edge in$bit 1k"
}
puts $channel "
vth thresh_source 0 dc $ideal_zero
rth thresh_source vthresh 1k
cth vthresh 0 2p
vrange range_source 0 dc 0
rrange range_source range_wide 1k
crange range_wide 0 1p
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k
.save v(xcol.out) v(act) v(act_valid)
.end"
close $channel

set spice [ngspice::start $deck]
set cycle 0

proc level {text name} {
    expr {[ngspice::value $text $name] > $::supply / 2.0 ? 1 : 0}
}

# A stop on time equal to a value is missed where a step lands just past it,
# and the transient then runs to its end, so each stop takes the first point
# at or after its time, and a resume that meets no stop fails the search.
proc run_until {time} {
    ngspice::send $::spice "delete all"
    ngspice::send $::spice "stop when time >= $time"
    if {![string match "*condition met*" [ngspice::send $::spice resume]]} {
        error "transient passed [format %.3g $time] s without stopping"
    }
}

# runs the next cycle with count 0 or 8 and the given threshold, and returns
# its act and act_valid; the output just before the decision is kept in ::out.
# The threshold is set 10 ns before the cycle's reset, after the last decision
# is latched, because a step inside the reset leaves up to 0.9 mV on the
# output at ss_cold, and the inputs 50 ns into the reset, where the pins allow.
proc cycle {count threshold} {
    global spice cycle period supply last_cycle
    if {$cycle >= $last_cycle} {
        error "search still open after $last_cycle cycles"
    }
    ngspice::send $spice "alter vth dc = $threshold"
    if {$cycle > 0} {
        run_until [expr {$cycle * $period + 50e-9}]
    }
    ngspice::send $spice "alter vin dc = [expr {$count > 0 ? $supply : 0}]"
    set decided [expr {$cycle * $period + 488e-9}]
    set sampled [expr {$cycle * $period + 418e-9}]
    incr cycle
    run_until [expr {$cycle * $period - 10e-9}]

    set text [ngspice::send $spice "meas tran act_sample find v(act) at=$decided"]
    append text \n [ngspice::send $spice "meas tran valid_sample find v(act_valid) at=$decided"]
    append text \n [ngspice::send $spice "meas tran out_sample find v(xcol.out) at=$sampled"]
    set ::out [ngspice::value $text out_sample]
    list [level $text act_sample] [level $text valid_sample]
}

# range_wide is sampled as phi_rst rises, so this takes effect from the next cycle
# that is run
proc select_range {wide} {
    ngspice::send $::spice "alter vrange dc = [expr {$wide ? $::supply : 0}]"
}

proc strobed {range decision} {
    lassign $decision act valid
    if {!$valid} {
        error "$range: act_valid low at the decision of cycle [expr {$::cycle - 1}]"
    }
    return $act
}

# fine: count 8 against the full-scale threshold, then count 0 against the zero one
proc decide_fine {thresholds} {
    lassign $thresholds full zero
    set decisions [list [strobed fine [cycle 8 $full]]]
    set ::fine_out [list $::out]
    lappend decisions [strobed fine [cycle 0 $zero]]
    lappend ::fine_out $::out
    return $decisions
}

# wide: four vectors of 8 counts, then four of none, act_valid on each fourth
proc decide_wide {thresholds} {
    lassign $thresholds full zero
    foreach vector {1 2 3} {
        cycle 8 $full
    }
    set decisions [list [strobed wide [cycle 8 $full]]]
    set ::wide_out [list $::out]
    foreach vector {1 2 3} {
        cycle 0 $zero
    }
    lappend decisions [strobed wide [cycle 0 $zero]]
    lappend ::wide_out $::out
    return $decisions
}

if {[catch {
    # a 10 ns print step gives the same trips as 5 ns at tt, ss_cold and
    # ff_hot_lowvdd, in fewer time points
    ngspice::send $spice "stop when time >= 50n"
    ngspice::send $spice "tran 10n [expr {($last_cycle + 1) * $period}]"

    # cycle 0 is a lead-in at the deck's levels, because the operating point
    # leaves the integrator open and one reset from it does not always settle
    # the boost loops
    cycle 0 $ideal_zero

    # fine trips lay 4 mV below to 7 mV above their ideal levels over the 80
    # samples of the four corners in CI at commit 3e5e829, so the bracket
    # leans upward; a trip beyond it moves the bracket
    set fine [bisect::trips_near decide_fine \
        [list [expr {$ideal_full - 0.006}] [expr {$ideal_zero - 0.006}]] \
        [list [expr {$ideal_full + 0.010}] [expr {$ideal_zero + 0.010}]] $resolution high 3]
    lassign $fine fine_full fine_zero

    # the first wide cycle is vector 0, with Cf cleared by the fine range
    select_range 1

    # The comparator sees the same levels in both ranges, so its offset, the
    # fine trip less the fine output, predicts each wide trip from the wide
    # output. One pass reads the wide outputs, and the trips are then searched
    # within 0.75 mV of their predictions, in a bracket that moves outward if
    # a trip lies beyond it.
    decide_wide [list $fine_full $fine_zero]
    set predictions [lmap trip [list $fine_full $fine_zero] fine_out $::fine_out wide_out $::wide_out {
        expr {$trip - $fine_out + $wide_out}
    }]
    set lows [lmap predicted $predictions {expr {$predicted - 0.00075}}]
    set highs [lmap predicted $predictions {expr {$predicted + 0.00075}}]
    set wide [bisect::trips_near decide_wide $lows $highs $resolution high 3]
} message]} {
    ngspice::stop $spice
    puts stderr $message
    exit 1
}
ngspice::stop $spice

lassign $wide wide_full wide_zero
puts "cycles = $cycle"
foreach name {wide_full wide_zero} trip $wide predicted $predictions {
    puts [format "%s_prediction_mv = %.4f" $name [expr {1000 * ($trip - $predicted)}]]
}
puts [format "fine_error_mv = %.4f" [expr {1000 * ($fine_full - $ideal_full)}]]
puts [format "wide_error_mv = %.4f" [expr {1000 * ($wide_full - $ideal_full)}]]
puts [format "fine_zero_error_mv = %.4f" [expr {1000 * ($fine_zero - $ideal_zero)}]]
puts [format "wide_zero_error_mv = %.4f" [expr {1000 * ($wide_zero - $ideal_zero)}]]
