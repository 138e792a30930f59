package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts noise.tcl]

proc relative {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

test noise-flat {10 nV/rtHz from 0 to 1 MHz} -body {
    set spectrum {}
    for {set step 0} {$step <= 100} {incr step} {
        lappend spectrum [list [expr {$step * 1e4}] 10e-9]
    }
    relative [noise::rms $spectrum] 10e-6 1e-9
} -result 1

test noise-flicker {1/f power density from 1 Hz to 1 MHz} -body {
    # density^2 = k/f integrates to k ln(f2/f1)
    set k 1e-12
    set spectrum {}
    for {set step 0} {$step <= 600} {incr step} {
        set frequency [expr {10 ** ($step / 100.0)}]
        lappend spectrum [list $frequency [expr {sqrt($k / $frequency)}]]
    }
    relative [noise::rms $spectrum] [expr {sqrt($k * log(1e6))}] 1e-4
} -result 1

test noise-slope {density rising linearly, trapezoid on power} -body {
    # two points, 0 and 1 V/rtHz over 1 Hz, trapezoid gives 0.5 V^2
    relative [noise::rms {{0 0} {1 1}}] [expr {sqrt(0.5)}] 1e-12
} -result 1

test noise-scale {bitline noise times (Cdet + Cgs)/Cf} -body {
    list [relative [noise::scale 86e-6 11] 946e-6 1e-9] \
         [relative [noise::scale 86e-6 -11] 946e-6 1e-9]
} -result {1 1}

test noise-sum {3 and 4 add to 5} -body {
    list [noise::sum 3 4] [noise::sum 4 3]
} -result {5.0 5.0}

test noise-sum-budget {decision noise budget} -body {
    relative [noise::sum 0.65e-3 0.95e-3 0.4e-3] 1.21861e-3 1e-5
} -result 1

test noise-empty {empty spectrum} -body {
    noise::rms {}
} -returnCodes error -match glob -result {*at least two points*}

test noise-decreasing {frequency going back} -body {
    noise::rms {{10 1e-9} {100 1e-9} {50 1e-9}}
} -returnCodes error -match glob -result {*not increasing*}

test noise-repeated {frequency repeated} -body {
    noise::rms {{10 1e-9} {10 1e-9}}
} -returnCodes error -match glob -result {*not increasing*}

test noise-negative {negative density} -body {
    noise::rms {{10 1e-9} {100 -1e-9}}
} -returnCodes error -match glob -result {*negative density*}

test noise-garbled {point with a missing density} -body {
    noise::rms {{10 1e-9} {100}}
} -returnCodes error -match glob -result {*garbled point*}

test noise-sum-empty {no contributions} -body {
    noise::sum
} -returnCodes error -match glob -result {*no contributions*}

cleanupTests
