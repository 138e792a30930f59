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

# half-width of the fine bracket around the first cycle's prediction, about 2.5
# times the sigma of the offset left after storage; a trip beyond it moves the
# bracket
set margin 0.001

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

# each cycle's count, threshold, seen level and decision, for reading afterwards
set trace [open [file join $env(SIGNOFF_DIR) cycles.txt] w]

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

# The comparator stores out at the end of the reset against vsum_ref, so it
# holds vthresh against the change of out since then.
proc seen {out reset} {
    expr {$::reference + $out - $reset}
}

# Runs the next cycle with count 0 or 8 and the given threshold, and returns
# its act and act_valid. The output at the end of the reset and just before
# the decision are kept in ::reset and ::out, and the level the comparator
# sees in ::seen. The threshold is set 10 ns before the cycle's reset, after
# the last decision is latched, because a step inside the reset leaves up to
# 0.9 mV on the output at ss_cold, and the inputs 50 ns into the reset, where
# the pins allow.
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
    set reset_end [expr {$cycle * $period + 145e-9}]
    set decided [expr {$cycle * $period + 488e-9}]
    set sampled [expr {$cycle * $period + 418e-9}]
    incr cycle
    run_until [expr {$cycle * $period - 10e-9}]

    set text [ngspice::send $spice "meas tran act_sample find v(act) at=$decided"]
    append text \n [ngspice::send $spice "meas tran valid_sample find v(act_valid) at=$decided"]
    append text \n [ngspice::send $spice "meas tran out_sample find v(xcol.out) at=$sampled"]
    append text \n [ngspice::send $spice "meas tran reset_sample find v(xcol.out) at=$reset_end"]
    set ::out [ngspice::value $text out_sample]
    set ::reset [ngspice::value $text reset_sample]
    set ::seen [seen $::out $::reset]
    set decision [list [level $text act_sample] [level $text valid_sample]]
    puts $::trace [format "%d %d %.6f %.6f %d %d" [expr {$cycle - 1}] $count $threshold $::seen {*}$decision]
    return $decision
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
    set ::fine_seen [list $::seen]
    set ::fine_out [list $::out]
    set ::fine_reset [list $::reset]
    lappend decisions [strobed fine [cycle 0 $zero]]
    lappend ::fine_seen $::seen
    lappend ::fine_out $::out
    lappend ::fine_reset $::reset
    return $decisions
}

# One wide group of four vectors. The first three run at the given threshold,
# and the fourth, which is decided, at offset above the level extrapolated
# from the first three. Returns the decision and the offset at which it was
# taken, against the level the comparator saw.
proc wide_group {count threshold offset} {
    set levels {}
    foreach vector {0 1 2} {
        if {[lindex [cycle $count $threshold] 1]} {
            error "wide: act_valid high at vector $vector of cycle [expr {$::cycle - 1}]"
        }
        lappend levels $::seen
    }
    set tried [expr {[bisect::extrapolate {*}$levels] + $offset}]
    set decision [strobed wide [cycle $count $tried]]
    list $decision [expr {$tried - $::seen}]
}

# wide, as the old search: four vectors of 8 counts, then four of none
proc decide_wide {thresholds} {
    lassign $thresholds full zero
    foreach vector {1 2 3} {
        cycle 8 $full
    }
    set decisions [list [strobed wide [cycle 8 $full]]]
    foreach vector {1 2 3} {
        cycle 0 $zero
    }
    lappend decisions [strobed wide [cycle 0 $zero]]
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

    # The first fine pair, at the ideal levels, gives the levels the comparator
    # sees, and each trip is searched within the margin of its level. A first
    # decision inside that bracket narrows it.
    set ideals [list $ideal_full $ideal_zero]
    set first [decide_fine $ideals]
    set lows {}
    set highs {}
    foreach level $::fine_seen ideal $ideals decision $first {
        lassign [bisect::narrowed [expr {$level - $margin}] [expr {$level + $margin}] \
            $ideal $decision $resolution high] low high
        lappend lows $low
        lappend highs $high
    }
    set fine [bisect::trips_near decide_fine $lows $highs $resolution high 3]
    lassign $fine fine_full fine_zero

    # The comparator's offset at each level, the fine trip less the level it
    # saw, holds in the wide range, whose levels lie within a few millivolts.
    # One wide pass decides each group's last vector just off its predicted
    # trip and confirms it, or narrows it where the decision falls inside the
    # fine bracket.
    set offsets [lmap trip $fine level $::fine_seen {expr {$trip - $level}}]
    set brackets [lmap offset $offsets {
        list [expr {$offset - $resolution / 2.0}] [expr {$offset + $resolution / 2.0}]
    }]
    select_range 1
    set wide {}
    set wide_seen {}
    set fallback 0
    foreach count {8 0} trip $fine offset $offsets bracket $brackets {
        lassign [wide_group $count $trip $offset] decision tried
        lappend wide_seen $::seen
        if {[catch {bisect::confirm {*}$bracket $tried $decision high} narrowed]} {
            set fallback 1
            lappend wide {}
            continue
        }
        lassign $narrowed low high
        lappend wide [expr {$::seen + ($low + $high) / 2.0}]
    }

    # a wide trip that contradicts its prediction is searched as before,
    # within 0.75 mV of the prediction in a bracket that moves if it must
    if {$fallback} {
        set predictions [lmap level $wide_seen offset $offsets {expr {$level + $offset}}]
        set lows [lmap predicted $predictions {expr {$predicted - 0.00075}}]
        set highs [lmap predicted $predictions {expr {$predicted + 0.00075}}]
        set wide [bisect::trips_near decide_wide $lows $highs $resolution high 3]
    }
} message]} {
    ngspice::stop $spice
    close $trace
    puts stderr $message
    exit 1
}
ngspice::stop $spice
close $trace

lassign $wide wide_full wide_zero
puts "cycles = $cycle"
puts "wide_fallback = $fallback"
foreach name {full zero} ideal $ideals out $::fine_out reset $::fine_reset offset $offsets {
    puts [format "fine_%s_out_mv = %.4f" $name [expr {1000 * ($out - $ideal)}]]
    puts [format "fine_%s_reset_mv = %.4f" $name [expr {1000 * ($reset - $reference)}]]
    puts [format "comparator_%s_mv = %.4f" $name [expr {1000 * $offset}]]
}
foreach name {full zero} ideal $ideals level $wide_seen {
    puts [format "wide_%s_seen_mv = %.4f" $name [expr {1000 * ($level - $ideal)}]]
}
puts [format "fine_error_mv = %.4f" [expr {1000 * ($fine_full - $ideal_full)}]]
puts [format "wide_error_mv = %.4f" [expr {1000 * ($wide_full - $ideal_full)}]]
puts [format "fine_zero_error_mv = %.4f" [expr {1000 * ($fine_zero - $ideal_zero)}]]
puts [format "wide_zero_error_mv = %.4f" [expr {1000 * ($wide_zero - $ideal_zero)}]]
