package provide inl 1.0

namespace eval inl {}

proc inl::check {counts outputs} {
    if {[llength $counts] != [llength $outputs]} {
        error "[llength $counts] counts against [llength $outputs] outputs"
    }
    if {[llength $counts] < 3} {
        error "INL needs at least 3 points, got [llength $counts]"
    }
    foreach value [concat $counts $outputs] {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
    }
}

# endpoint fit, output change a count
proc inl::step {counts outputs} {
    check $counts $outputs
    set span [expr {[lindex $counts end] - [lindex $counts 0]}]
    if {$span == 0} {
        error "first and last counts are equal"
    }
    set step [expr {double([lindex $outputs end] - [lindex $outputs 0]) / $span}]
    if {$step == 0} {
        error "zero step: first and last outputs are equal"
    }
    return $step
}

# largest deviation from the endpoint line, in counts
proc inl::inl {counts outputs} {
    set step [step $counts $outputs]
    set count0 [lindex $counts 0]
    set output0 [lindex $outputs 0]
    set worst 0.0
    foreach count $counts output $outputs {
        set deviation [expr {abs(($output - $output0) / $step - ($count - $count0))}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}
