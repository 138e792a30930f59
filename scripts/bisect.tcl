package provide bisect 1.0

namespace eval bisect {}

# Trip points of several decisions searched in lockstep, so that one
# simulation settles one step of every search. The command prefix is called
# with a list of thresholds and returns a list of decisions, 1 where fired.
# Sense "high" means each fires at its high bound and not at its low one.
proc bisect::trips {command lows highs resolution sense} {
    if {[llength $lows] == 0 || [llength $lows] != [llength $highs]} {
        error "need as many high bounds as low ones, got [llength $lows] and [llength $highs]"
    }
    foreach value [concat $lows $highs [list $resolution]] {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
    }
    if {$resolution <= 0} {
        error "resolution must be positive, got $resolution"
    }
    if {$sense ni {high low}} {
        error "sense must be high or low, got $sense"
    }
    set bounds {}
    foreach low $lows high $highs {
        if {$low > $high} {
            lassign [list $high $low] low high
        }
        if {$low == $high} {
            error "empty bracket at $low"
        }
        lappend bounds [list $low $high]
    }

    # the ends are tried only where a search ends against one, which costs at
    # most one more simulation and still fails a trip outside its bracket
    set fired_high [expr {$sense eq "high" ? 1 : 0}]
    set first $bounds
    while {1} {
        set width 0.0
        foreach pair $bounds {
            set width [expr {max($width, [lindex $pair 1] - [lindex $pair 0])}]
        }
        # the margin keeps rounding from costing a whole extra simulation
        if {$width <= $resolution * (1.0 + 1e-9)} {
            break
        }
        set middles [lmap pair $bounds {expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}}]
        set decisions [decide $command $middles [llength $bounds]]
        set next {}
        foreach pair $bounds middle $middles decision $decisions {
            lassign $pair low high
            if {$decision == $fired_high} {
                set high $middle
            } else {
                set low $middle
            }
            lappend next [list $low $high]
        }
        set bounds $next
    }

    set tried {}
    set wanted {}
    set checked 0
    foreach pair $bounds start $first {
        lassign $pair low high
        lassign $start first_low first_high
        if {$low == $first_low} {
            lappend tried $low
            lappend wanted [expr {1 - $fired_high}]
            set checked 1
        } elseif {$high == $first_high} {
            lappend tried $high
            lappend wanted $fired_high
            set checked 1
        } else {
            lappend tried [expr {($low + $high) / 2.0}]
            lappend wanted {}
        }
    }
    if {$checked} {
        set decisions [decide $command $tried [llength $bounds]]
        foreach threshold $tried want $wanted decision $decisions start $first {
            if {$want ne "" && $decision != $want} {
                lassign $start first_low first_high
                error "trip outside its bracket $first_low to $first_high, or not firing at its $sense end (decision $decision at $threshold)"
            }
        }
    }
    return [lmap pair $bounds {expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}}]
}

# one trip point; its bracket is halved until it is no wider than the resolution
proc bisect::trip {command low high resolution sense} {
    lindex [trips [list bisect::single $command] [list $low] [list $high] $resolution $sense] 0
}

proc bisect::single {command thresholds} {
    list [uplevel #0 [list {*}$command [lindex $thresholds 0]]]
}

proc bisect::decide {command thresholds count} {
    set decisions [uplevel #0 [list {*}$command $thresholds]]
    if {[llength $decisions] != $count} {
        error "$count thresholds gave [llength $decisions] decisions: $decisions"
    }
    foreach decision $decisions threshold $thresholds {
        if {$decision ni {0 1}} {
            error "decision at $threshold is not 0 or 1: $decision"
        }
    }
    return $decisions
}
