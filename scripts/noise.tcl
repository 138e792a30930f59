package provide noise 1.0

namespace eval noise {}

# rms of a spectral density given as {frequency density} pairs, in V/sqrt(Hz),
# by the trapezoid rule on the power density
proc noise::rms {spectrum} {
    if {[llength $spectrum] < 2} {
        error "spectrum needs at least two points, got [llength $spectrum]"
    }
    set power 0.0
    set first 1
    foreach point $spectrum {
        if {[llength $point] != 2} {
            error "garbled point, need {frequency density}: $point"
        }
        lassign $point frequency density
        foreach value $point {
            if {![string is double -strict $value]} {
                error "not a number: $value"
            }
        }
        if {$density < 0} {
            error "negative density $density at $frequency Hz"
        }
        if {!$first} {
            if {$frequency <= $last_frequency} {
                error "frequency not increasing at $frequency Hz"
            }
            set power [expr {$power + 0.5 * ($density ** 2 + $last_density ** 2)
                             * ($frequency - $last_frequency)}]
        }
        set first 0
        set last_frequency $frequency
        set last_density $density
    }
    return [expr {sqrt($power)}]
}

proc noise::scale {rms gain} {
    foreach value [list $rms $gain] {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
    }
    if {$rms < 0} {
        error "negative rms $rms"
    }
    return [expr {$rms * abs($gain)}]
}

# uncorrelated contributions add in power
proc noise::sum {args} {
    if {[llength $args] == 0} {
        error "no contributions"
    }
    set power 0.0
    foreach rms $args {
        if {![string is double -strict $rms] || $rms < 0} {
            error "not an rms value: $rms"
        }
        set power [expr {$power + $rms ** 2}]
    }
    return [expr {sqrt($power)}]
}
