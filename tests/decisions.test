package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts decisions.tcl]

# counts 0 to 8 against thresholds half a count either side
proc ideal {} {
    set records {}
    for {set count 0} {$count <= 8} {incr count} {
        lappend records [list $count [expr {$count - 0.5}] 1 1]
        lappend records [list $count [expr {$count + 0.5}] 0 1]
    }
    return $records
}

test decisions-all-correct {ideal decisions} -body {
    decisions::correct [ideal]
} -result 18

test decisions-false-fire {act set below the threshold} -body {
    decisions::correct [lreplace [ideal] 5 5 {2 2.5 1 1}]
} -result 17

test decisions-missed-fire {act clear above the threshold} -body {
    decisions::correct [lreplace [ideal] 4 4 {2 1.5 0 1}]
} -result 17

test decisions-both-wrong {one wrong in each direction} -body {
    decisions::correct [lreplace [lreplace [ideal] 4 4 {2 1.5 0 1}] 5 5 {2 2.5 1 1}]
} -result 16

test decisions-equal {count equal to the threshold does not fire} -body {
    list [decisions::correct {{4 4 0 1}}] [decisions::correct {{4 4 1 1}}]
} -result {1 0}

test decisions-no-strobe {act_valid low counts as wrong} -body {
    decisions::correct [lreplace [ideal] 0 0 {0 -0.5 1 0}]
} -result 17

test decisions-missing-field {a record with three fields} -body {
    decisions::correct {{1 0.5 1 1} {2 1.5 1}}
} -returnCodes error -match glob -result {*garbled record*}

test decisions-garbled-count {a count that is not a number} -body {
    decisions::correct {{two 1.5 1 1}}
} -returnCodes error -match glob -result {*not a number*}

test decisions-garbled-level {act that is not a logic level} -body {
    decisions::correct {{2 1.5 x 1}}
} -returnCodes error -match glob -result {*not a logic level*}

test decisions-garbled-list {an unbalanced brace} -body {
    decisions::correct [list "2 \{1.5 1 1"]
} -returnCodes error -match glob -result {*garbled record*}

cleanupTests
