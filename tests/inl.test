package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts inl.tcl]

# fine range staircase, 62.5 mV a count falling from 1.15 V
set counts {0 1 2 3 4 5 6 7 8}
proc staircase {bends} {
    set outputs {}
    foreach count $::counts {
        set bend [expr {[dict exists $bends $count] ? [dict get $bends $count] : 0}]
        lappend outputs [expr {1150.0 - 62.5 * ($count + $bend)}]
    }
    return $outputs
}
proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

test inl-step {fitted step of a falling staircase} -body {
    near [inl::step $counts [staircase {}]] -62.5
} -result 1

test inl-straight {a straight staircase has no INL} -body {
    near [inl::inl $counts [staircase {}]] 0.0
} -result 1

test inl-bend-low {one point bent by 0.3 count near the start} -body {
    near [inl::inl $counts [staircase {1 0.3}]] 0.3
} -result 1

test inl-bend-high {one point bent by 0.3 count near the end, other sign} -body {
    near [inl::inl $counts [staircase {7 -0.3}]] 0.3
} -result 1

test inl-worst-both-orders {the larger bend wins whichever comes first} -body {
    list [near [inl::inl $counts [staircase {2 0.1 6 -0.25}]] 0.25] \
         [near [inl::inl $counts [staircase {2 -0.25 6 0.1}]] 0.25]
} -result {1 1}

test inl-rising {a rising staircase gives the same INL} -body {
    set outputs {}
    foreach count $counts {
        lappend outputs [expr {0.6 + 0.0625 * $count + ($count == 4 ? 0.0125 : 0)}]
    }
    list [near [inl::inl $counts $outputs] 0.2] [near [inl::step $counts $outputs] 0.0625]
} -result {1 1}

test inl-endpoint-fit {a bent end point tilts the line} -body {
    near [inl::inl {0 1 2} {0.0 1.0 2.4}] [expr {0.2 / 1.2}]
} -result 1

test inl-too-few {two points are not enough} -body {
    inl::inl {0 8} {1150 650}
} -returnCodes error -match glob -result {*at least 3 points*}

test inl-unequal {unequal lengths} -body {
    inl::inl {0 1 2 3} {1150 1087.5 1025}
} -returnCodes error -match glob -result {*4 counts against 3 outputs*}

test inl-garbled {a non-number} -body {
    inl::inl {0 1 2} {1150 nan? 1025}
} -returnCodes error -match glob -result {*not a number*}

test inl-zero-step {equal end outputs} -body {
    inl::step {0 1 2} {1.0 1.1 1.0}
} -returnCodes error -match glob -result {*zero step*}

cleanupTests
