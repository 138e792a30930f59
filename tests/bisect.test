package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts bisect.tcl]

proc fires_above {trip threshold} {
    incr ::calls
    expr {$threshold > $trip ? 1 : 0}
}
proc fires_below_each {trips thresholds} {
    lmap trip $trips threshold $thresholds {expr {$threshold < $trip ? 1 : 0}}
}
proc fires_below {trip threshold} {
    expr {$threshold < $trip ? 1 : 0}
}
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test bisect-fine {fine trip over a 32 mV bracket to 0.5 mV} -body {
    set ::calls 0
    set trip [bisect::trip {fires_above 0.6523} 0.636 0.668 0.0005 high]
    list [near $trip 0.6523 0.00025] $::calls
} -result {1 6}

test bisect-near-end {trip inside but near the high end, which is then tried} -body {
    set ::calls 0
    set trip [bisect::trip {fires_above 0.6678} 0.636 0.668 0.0005 high]
    list [near $trip 0.6678 0.00025] $::calls
} -result {1 7}

test bisect-wide {wide trip within 4 mV of the fine one} -body {
    set trip [bisect::trip {fires_above 0.7013} 0.6973 0.7053 0.0001 high]
    near $trip 0.7013 0.00005
} -result 1

test bisect-swapped-bounds {bounds given high first} -body {
    near [bisect::trip {fires_above 0.6523} 0.668 0.636 0.0005 high] 0.6523 0.00025
} -result 1

test bisect-inverted {decision that fires at the low end} -body {
    near [bisect::trip {fires_below 0.7013} 0.69 0.72 0.0005 low] 0.7013 0.00025
} -result 1

test bisect-sense-swapped {expected sense does not match} -body {
    bisect::trip {fires_above 0.6523} 0.636 0.668 0.0005 low
} -returnCodes error -match glob -result {*trip outside its bracket*not firing at its low end*}

test bisect-sense-swapped-inverted {inverted decision called as high} -body {
    bisect::trip {fires_below 0.6523} 0.636 0.668 0.0005 high
} -returnCodes error -match glob -result {*trip outside its bracket*not firing at its high end*}

test bisect-outside-high {trip above the bracket} -body {
    bisect::trip {fires_above 0.7013} 0.636 0.668 0.0005 high
} -returnCodes error -match glob -result {*trip outside its bracket*}

test bisect-outside-low {trip below the bracket} -body {
    bisect::trip {fires_above 0.6523} 0.69 0.72 0.0005 high
} -returnCodes error -match glob -result {*trip outside its bracket*}

test bisect-bad-decision {command answering something else} -body {
    bisect::trip {format maybe} 0.6 0.7 0.001 high
} -returnCodes error -match glob -result {*not 0 or 1*}

test bisect-bad-resolution {zero resolution} -body {
    bisect::trip {fires_above 0.6523} 0.636 0.668 0 high
} -returnCodes error -match glob -result {*resolution*}

proc fires_above_each {trips thresholds} {
    incr ::calls
    lmap trip $trips threshold $thresholds {expr {$threshold > $trip ? 1 : 0}}
}

test bisect-lockstep {two trips searched together, one simulation a step} -body {
    set ::calls 0
    set found [bisect::trips {fires_above_each {0.6523 1.1587}} {0.634 1.134} {0.666 1.166} 0.0005 high]
    list [near [lindex $found 0] 0.6523 0.00025] [near [lindex $found 1] 1.1587 0.00025] $::calls
} -result {1 1 6}

test bisect-lockstep-order {the same trips given in the other order} -body {
    set found [bisect::trips {fires_above_each {1.1587 0.6523}} {1.134 0.634} {1.166 0.666} 0.0005 high]
    list [near [lindex $found 0] 1.1587 0.00025] [near [lindex $found 1] 0.6523 0.00025]
} -result {1 1}

test bisect-lockstep-one-outside {one trip of two outside its bracket} -body {
    bisect::trips {fires_above_each {0.6523 1.20}} {0.634 1.134} {0.666 1.166} 0.0005 high
} -returnCodes error -match glob -result {*trip outside its bracket 1.134 to 1.166*}

test bisect-lockstep-lengths {bounds of unequal length} -body {
    bisect::trips {fires_above_each {0.6523}} {0.634 1.134} {0.666} 0.0005 high
} -returnCodes error -match glob -result {*as many high bounds*}

proc one_decision {thresholds} {
    list 1
}

test bisect-lockstep-short-answer {command returning too few decisions} -body {
    bisect::trips one_decision {0.634 1.134} {0.666 1.166} 0.0005 high
} -returnCodes error -match glob -result {*gave 1 decisions*}

proc logged_above_each {trips thresholds} {
    lappend ::asked $thresholds
    lmap trip $trips threshold $thresholds {expr {$threshold > $trip ? 1 : 0}}
}

test bisect-near-inside {trips inside brackets of 2 mV centred on predictions} -body {
    set ::asked {}
    set found [bisect::trips_near {logged_above_each {0.6473 1.1504}} {0.6465 1.1495} {0.6485 1.1515} 0.0005 high 3]
    list [near [lindex $found 0] 0.6473 0.00025] [near [lindex $found 1] 1.1504 0.00025] [llength $::asked]
} -result {1 1 2}

test bisect-near-moves-up {trip 3 mV above its bracket, found after one move} -body {
    set ::asked {}
    set found [bisect::trips_near {logged_above_each {0.6505}} {0.6465} {0.6485} 0.0005 high 3]
    list [near [lindex $found 0] 0.6505 0.00025] [llength $::asked]
} -result {1 6}

test bisect-near-moves-down {trip below its bracket, the other trip kept at its value} -body {
    set ::asked {}
    set found [bisect::trips_near {logged_above_each {0.6473 1.1458}} {0.6465 1.1495} {0.6485 1.1515} 0.0005 high 3]
    set kept [lsort -unique [lmap thresholds [lrange $::asked 3 end] {lindex $thresholds 0}]]
    list [near [lindex $found 0] 0.6473 0.00025] [near [lindex $found 1] 1.1458 0.00025] \
        [llength $kept] [near [lindex $kept 0] 0.6473 0.00025]
} -result {1 1 1 1}

test bisect-near-inverted {decision that fires at the low end, trip above the bracket} -body {
    near [lindex [bisect::trips_near {fires_below_each {0.7050}} {0.6990} {0.7010} 0.0005 low 3] 0] 0.7050 0.00025
} -result 1

test bisect-near-too-far {trip beyond every allowed move} -body {
    bisect::trips_near {logged_above_each {0.70}} {0.6465} {0.6485} 0.0005 high 2
} -returnCodes error -match glob -result {*beyond the high end*after 2 moves*}

test bisect-near-too-far-low {trip below every allowed move} -body {
    bisect::trips_near {logged_above_each {0.60}} {0.6465} {0.6485} 0.0005 high 2
} -returnCodes error -match glob -result {*beyond the low end*after 2 moves*}

test bisect-near-no-moves {zero moves behaves as trips} -body {
    bisect::trips_near {logged_above_each {0.6505}} {0.6465} {0.6485} 0.0005 high 0
} -returnCodes error -match glob -result {*beyond the high end*after 0 moves*}

test bisect-near-bad-moves {moves not a count} -body {
    bisect::trips_near {logged_above_each {0.6505}} {0.6465} {0.6485} 0.0005 high many
} -returnCodes error -match glob -result {*moves must be a count*}

test bisect-near-narrow-above {bracket narrower than the resolution, trip above it} -body {
    set ::asked {}
    set found [bisect::trips_near {logged_above_each {0.6490}} {0.6480} {0.6483} 0.0005 high 3]
    list [near [lindex $found 0] 0.6490 0.00025] [lrange [lindex $::asked 0] 0 0] [lrange [lindex $::asked 1] 0 0]
} -result {1 0.6480 0.6483}

test bisect-narrow-both-ends {a bracket never halved is tried at both ends} -body {
    bisect::trips {logged_above_each {0.6490}} {0.6480} {0.6483} 0.0005 high
} -returnCodes error -match glob -result {*beyond its high end*}

test bisect-narrow-inside {trip inside a bracket narrower than the resolution} -body {
    set ::asked {}
    set found [bisect::trips {logged_above_each {0.6481}} {0.6480} {0.6483} 0.0005 high]
    list [near [lindex $found 0] 0.6481 0.00025] [llength $::asked]
} -result {1 2}

test bisect-confirm-above {decision above the bracket that fires confirms it} -body {
    bisect::confirm -0.0012 -0.0007 0.0004 1 high
} -result {-0.0012 -0.0007}

test bisect-confirm-below {decision below the bracket that stays low confirms it} -body {
    bisect::confirm -0.0012 -0.0007 -0.0030 0 high
} -result {-0.0012 -0.0007}

test bisect-confirm-contradicts-above {fires below the bracket} -body {
    bisect::confirm -0.0012 -0.0007 -0.0030 1 high
} -returnCodes error -match glob -result {*contradicts*trip below it*}

test bisect-confirm-contradicts-below {stays low above the bracket} -body {
    bisect::confirm -0.0012 -0.0007 0.0004 0 high
} -returnCodes error -match glob -result {*contradicts*trip above it*}

test bisect-confirm-narrows {a decision inside the bracket halves it on the right side} -body {
    list [bisect::confirm 0.001 0.002 0.0013 1 high] [bisect::confirm 0.001 0.002 0.0013 0 high]
} -result {{0.001 0.0013} {0.0013 0.002}}

test bisect-confirm-inverted {sense low swaps the meaning of a decision} -body {
    list [bisect::confirm 0.001 0.002 0.0013 0 low] [catch {bisect::confirm 0.001 0.002 0.003 1 low}]
} -result {{0.001 0.0013} 1}

test bisect-confirm-garbled {garbled inputs fail} -body {
    list [catch {bisect::confirm 0.002 0.001 0.0013 1 high}] [catch {bisect::confirm 0.001 0.002 x 1 high}] \
        [catch {bisect::confirm 0.001 0.002 0.0013 2 high}] [catch {bisect::confirm 0.001 0.002 0.0013 1 up}]
} -result {1 1 1 1}

test bisect-extrapolate-line {a straight staircase continues, rising or falling} -body {
    list [near [bisect::extrapolate 1.025 0.900 0.775] 0.650 1e-12] [near [bisect::extrapolate 0.775 0.900 1.025] 1.150 1e-12]
} -result {1 1}

test bisect-extrapolate-parabola {a bent staircase follows its curvature} -body {
    near [bisect::extrapolate 1.0 0.9 0.79] 0.67 1e-12
} -result 1

test bisect-extrapolate-garbled {a missing level fails} -body {
    bisect::extrapolate 1.0 {} 0.79
} -returnCodes error -match glob -result {*not a number*}

test bisect-narrowed-inside {a decision inside the bracket moves the end on its side} -body {
    list [bisect::narrowed 0.649 0.651 0.65 1 0.0005 high] [bisect::narrowed 0.649 0.651 0.65 0 0.0005 high]
} -result {{0.649 0.65} {0.65 0.651}}

test bisect-narrowed-outside {a decision outside the bracket leaves it as it is} -body {
    list [bisect::narrowed 0.649 0.651 0.655 1 0.0005 high] [bisect::narrowed 0.649 0.651 0.640 0 0.0005 high]
} -result {{0.649 0.651} {0.649 0.651}}

test bisect-narrowed-near-end {a decision just inside an end keeps one resolution} -body {
    lassign [bisect::narrowed 0.649995 0.651995 0.650000 1 0.0005 high] low high
    list [near $low 0.6495 1e-12] [near $high 0.650 1e-12]
} -result {1 1}

test bisect-narrowed-near-end-low {the same at the other end, stays low} -body {
    lassign [bisect::narrowed 0.648 0.65002 0.650000 0 0.0005 high] low high
    list [near $low 0.650 1e-12] [near $high 0.6505 1e-12]
} -result {1 1}

test bisect-narrowed-inverted {sense low swaps the sides} -body {
    bisect::narrowed 0.649 0.651 0.65 1 0.0005 low
} -result {0.65 0.651}

test bisect-narrowed-garbled {garbled inputs fail} -body {
    list [catch {bisect::narrowed 0.649 0.651 x 1 0.0005 high}] [catch {bisect::narrowed 0.649 0.651 0.65 3 0.0005 high}] \
        [catch {bisect::narrowed 0.649 0.649 0.65 1 0.0005 high}]
} -result {1 1 1}

cleanupTests
