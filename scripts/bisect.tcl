package provide bisect 1.0

namespace eval bisect {}

# Trip points of several decisions searched in lockstep, so that one
# simulation settles one step of every search. The command prefix is called
# with a list of thresholds and returns a list of decisions, 1 where fired.
# Sense "high" means each fires at its high bound and not at its low one.
proc bisect::trips {command lows highs resolution sense} {
    set bounds [bisect::brackets $lows $highs $resolution $sense]
    set found [bisect::settle $command $bounds {} $resolution $sense]
    foreach result $found start $bounds {
        lassign $result trip beyond
        if {$beyond ne ""} {
            lassign $start first_low first_high
            error "trip outside its bracket $first_low to $first_high, or not firing at its $sense end (beyond its $beyond end)"
        }
    }
    lmap result $found {lindex $result 0}
}

# As trips, but a trip found beyond an end of its bracket is searched again in
# a bracket of twice the width on that side, at most moves times. A bracket
# centred on a prediction can then be narrow and still never loses a trip.
proc bisect::trips_near {command lows highs resolution sense moves} {
    set bounds [bisect::brackets $lows $highs $resolution $sense]
    if {![string is integer -strict $moves] || $moves < 0} {
        error "moves must be a count, got $moves"
    }
    set trips [lrepeat [llength $bounds] {}]
    set open [lsearch -all [lrepeat [llength $bounds] x] x]
    for {set move 0} {[llength $open] > 0} {incr move} {
        set searched {}
        foreach index $open {
            lappend searched [lindex $bounds $index]
        }
        set found [bisect::settle $command $searched [list $open $trips] $resolution $sense]
        set still {}
        foreach index $open result $found {
            lassign $result trip beyond
            lassign [lindex $bounds $index] low high
            set width [expr {$high - $low}]
            if {$beyond eq ""} {
                lset trips $index $trip
                continue
            }
            if {$move >= $moves} {
                error "trip beyond the $beyond end of its bracket $low to $high after $moves moves"
            }
            if {$beyond eq "high"} {
                lset bounds $index [list $high [expr {$high + 2.0 * $width}]]
            } else {
                lset bounds $index [list [expr {$low - 2.0 * $width}] $low]
            }
            lappend still $index
        }
        set open $still
    }
    return $trips
}

proc bisect::brackets {lows highs resolution sense} {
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
    return $bounds
}

# Bisects every bracket to the resolution and returns a trip and "" for each,
# or the end (low or high) beyond which its trip lies. With partial, a pair of
# the indices searched and the thresholds of all trips, the command is given
# every threshold, those not searched at the trips already found, and only
# the searched ones are read.
proc bisect::settle {command bounds partial resolution sense} {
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
        set decisions [bisect::decide_some $command $middles $partial]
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

    # the ends are tried only where a search ends against one, which costs at
    # most one more simulation and still finds a trip outside its bracket; a
    # bracket that was never halved is tried at both ends, low first
    set ends {}
    foreach pair $bounds start $first {
        set tries {}
        if {[lindex $pair 0] == [lindex $start 0]} {
            lappend tries low
        }
        if {[lindex $pair 1] == [lindex $start 1]} {
            lappend tries high
        }
        lappend ends $tries
    }
    set beyond [lrepeat [llength $bounds] {}]
    while {[llength [concat {*}$ends]] > 0} {
        set tried [lmap pair $bounds tries $ends {
            switch -- [lindex $tries 0] {
                low {lindex $pair 0}
                high {lindex $pair 1}
                default {expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}}
            }
        }]
        set decisions [bisect::decide_some $command $tried $partial]
        set index 0
        foreach tries $ends decision $decisions {
            set end [lindex $tries 0]
            if {$end ne ""} {
                set wanted [expr {$end eq "high" ? $fired_high : 1 - $fired_high}]
                if {$decision != $wanted} {
                    lset beyond $index $end
                    lset ends $index {}
                } else {
                    lset ends $index [lrange $tries 1 end]
                }
            }
            incr index
        }
    }
    lmap pair $bounds end $beyond {
        list [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}] $end
    }
}

proc bisect::decide_some {command thresholds partial} {
    if {$partial eq ""} {
        return [bisect::decide $command $thresholds [llength $thresholds]]
    }
    lassign $partial indices all
    foreach index $indices threshold $thresholds {
        lset all $index $threshold
    }
    set decisions [bisect::decide $command $all [llength $all]]
    lmap index $indices {lindex $decisions $index}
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

# A decision taken at a threshold "offset" above a known level, checked against
# a bracket low to high of that offset from earlier decisions. Returns the
# bracket, narrowed where the offset lies inside it, or fails where the
# decision contradicts it.
proc bisect::confirm {low high offset decision sense} {
    foreach value [list $low $high $offset] {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
    }
    if {$low >= $high} {
        error "empty bracket $low to $high"
    }
    if {$decision ni {0 1}} {
        error "decision is not 0 or 1: $decision"
    }
    if {$sense ni {high low}} {
        error "sense must be high or low, got $sense"
    }
    set fired_high [expr {$sense eq "high" ? 1 : 0}]
    set above [expr {$decision == $fired_high}]
    if {$offset >= $high && !$above} {
        error "decision at $offset contradicts the bracket $low to $high: trip above it"
    }
    if {$offset <= $low && $above} {
        error "decision at $offset contradicts the bracket $low to $high: trip below it"
    }
    if {$offset > $low && $offset < $high} {
        if {$above} {
            set high $offset
        } else {
            set low $offset
        }
    }
    list $low $high
}

# the next of a sequence of levels from its last three, by a parabola
proc bisect::extrapolate {first second third} {
    foreach value [list $first $second $third] {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
    }
    expr {$first - 3.0 * $second + 3.0 * $third}
}

# A bracket low to high narrowed by a decision already taken at threshold,
# where that lies inside it. The side that the decision leaves is kept at
# least one resolution wide, so that a decision taken just inside an end
# leaves a bracket that bisection and its moves can still work with.
proc bisect::narrowed {low high threshold decision resolution sense} {
    set bounds [lindex [bisect::brackets [list $low] [list $high] $resolution $sense] 0]
    lassign $bounds low high
    if {![string is double -strict $threshold]} {
        error "not a number: $threshold"
    }
    if {$decision ni {0 1}} {
        error "decision is not 0 or 1: $decision"
    }
    if {$threshold <= $low || $threshold >= $high} {
        return [list $low $high]
    }
    set above [expr {$decision == ($sense eq "high" ? 1 : 0)}]
    if {$above} {
        list [expr {min($low, $threshold - $resolution)}] $threshold
    } else {
        list $threshold [expr {max($high, $threshold + $resolution)}]
    }
}
