package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts records.tcl]

# fine records: two cycles a count, thresholds half a count below then above
proc fine_records {bent_count bend} {
    set records {}
    for {set count 0} {$count <= 8} {incr count} {
        set output [expr {1.15 - 0.0625 * $count}]
        if {$count == $bent_count} {
            set output [expr {$output - 0.0625 * $bend}]
        }
        lappend records [list $count [expr {$count - 0.5}] $output 1.8 1.8]
        lappend records [list $count [expr {$count + 0.5}] $output 0.0 1.8]
    }
    return $records
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test records-fine-clean {straight staircase, every decision right} -body {
    set result [records::figures fine [fine_records -1 0] 1.8]
    list [dict get $result correct] [near [dict get $result inl_count] 0 1e-9] [near [dict get $result step_mv] -62.5 1e-6]
} -result {18 1 1}

test records-fine-bent-middle {count 4 bent by 0.3 count} -body {
    near [dict get [records::figures fine [fine_records 4 0.3] 1.8] inl_count] 0.3 1e-6
} -result 1

test records-fine-bent-late {count 7 bent by 0.15 count the other way} -body {
    near [dict get [records::figures fine [fine_records 7 -0.15] 1.8] inl_count] 0.15 1e-6
} -result 1

test records-fine-missed-fire {act low where it should fire} -body {
    set records [lreplace [fine_records -1 0] 6 6 {3 2.5 0.9625 0.1 1.8}]
    dict get [records::figures fine $records 1.8] correct
} -result 17

test records-fine-false-fire {act high where it should not fire} -body {
    set records [lreplace [fine_records -1 0] 7 7 {3 3.5 0.9625 1.7 1.8}]
    dict get [records::figures fine $records 1.8] correct
} -result 17

test records-fine-no-strobe {act_valid low on one decision} -body {
    set records [lreplace [fine_records -1 0] 0 0 {0 -0.5 1.15 1.8 0.2}]
    dict get [records::figures fine $records 1.8] correct
} -result 17

test records-level-low-supply {levels judged against half the corner supply} -body {
    list [records::level 0.85 1.62] [records::level 0.85 1.98]
} -result {1 0}

test records-wide {staircases with one point 0.4 count off} -body {
    set records {}
    foreach per {0 1 3 5 7 8} {
        for {set vector 1} {$vector <= 4} {incr vector} {
            set total [expr {$per * $vector}]
            set output [expr {1.15 - 0.015625 * $total}]
            if {$total == 21} {
                set output [expr {$output + 0.015625 * 0.4}]
            }
            lappend records [list $total $output]
        }
    }
    set result [records::figures wide $records 1.8]
    list [near [dict get $result inl_count] 0.4 1e-6] [near [dict get $result step_mv] -15.625 1e-6]
} -result {1 1}

test records-short {a record missing} -body {
    records::figures fine [lrange [fine_records -1 0] 1 end] 1.8
} -returnCodes error -match glob -result {*17 records, expected 18*}

test records-garbled {a record with a word for a number} -body {
    records::figures fine [lreplace [fine_records -1 0] 3 3 {1 1.5 failed 0 1.8}] 1.8
} -returnCodes error -match glob -result {*not a number*}

test records-unknown-bench {bench name not known} -body {
    records::figures stability {} 1.8
} -returnCodes error -match glob -result {*unknown bench*}

test records-log {records read back from a log, other lines ignored} -setup {
    set path [makeFile "ngspice noise\nrecord 0 -0.5 1.15 1.8 1.8\nout_sample = 1.15\nrecord 1 0.5 1.0875 1.8 1.8\n" records.log]
} -body {
    records::read_log $path
} -cleanup {
    removeFile records.log
} -result {{0 -0.5 1.15 1.8 1.8} {1 0.5 1.0875 1.8 1.8}}

test records-no-log {missing log} -body {
    records::read_log /nonexistent/run.log
} -returnCodes error -match glob -result {*couldn't open*}

cleanupTests
