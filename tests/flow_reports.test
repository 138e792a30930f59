package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts flow_reports.tcl]

# detailed-route log: a pass with the given count after each earlier one
proc route_log {args} {
    set log "\[INFO DRT-0194\] Start detail routing.\n"
    foreach count $args {
        append log "    Completing 100% with $count violations.\n"
        append log "\[INFO DRT-0199\]   Number of violations = $count.\n"
    }
    append log "\[INFO DRT-0198\] Complete detail routing.\n"
    return $log
}

proc drc_report {count} {
    set report ""
    for {set i 0} {$i < $count} {incr i} {
        append report "  violation type: Short\n"
        append report "    srcs: net$i net[expr {$i + 1}]\n"
        append report "    bbox = ( 10.1, 12.2 ) - ( 10.4, 12.5 ) on Layer met1\n"
    }
    return $report
}

test flow-route-clean {violations cleared on the second pass, empty report} -body {
    flow_reports::route_violations [route_log 6 0] ""
} -result 0

test flow-route-left {two violations left and listed} -body {
    flow_reports::route_violations [route_log 6 2] [drc_report 2]
} -result 2

test flow-route-last-pass {the last pass counts, whichever pass found more} -body {
    list [flow_reports::route_violations [route_log 0 3] [drc_report 3]] \
        [flow_reports::route_violations [route_log 3 0] [drc_report 0]]
} -result {3 0}

test flow-route-report-disagrees {a clean log beside a report with violations} -body {
    flow_reports::route_violations [route_log 6 0] [drc_report 2]
} -returnCodes error -match glob -result {*lists 2 violations and the route log 0*}

test flow-route-unfinished {log cut before the router finished} -body {
    flow_reports::route_violations [string map {{Complete detail routing} {}} [route_log 6 0]] ""
} -returnCodes error -match glob -result {*no completed detail routing*}

test flow-route-garbled {count that is not a number} -body {
    flow_reports::route_violations [string map {{= 0.} {= many.}} [route_log 6 0]] ""
} -returnCodes error -match glob -result {*not a number*}

test flow-route-no-count {log with no pass at all} -body {
    flow_reports::route_violations [route_log] ""
} -returnCodes error -match glob -result {*no violation count*}

test flow-report-missing {report file that was never written} -body {
    flow_reports::read_file [file join [temporaryDirectory] no_such_report.rpt]
} -returnCodes error -match glob -result {missing report*}

set timing_log {
Found 2 unannotated drivers.
 clkload0/X
setup_slack = 3.117
hold_slack = 0.521
}

test flow-slack-known {setup and hold slack as printed} -body {
    flow_reports::figures $timing_log {setup_slack hold_slack}
} -result {setup_slack 3.117 hold_slack 0.521}

test flow-slack-negative {a negative slack keeps its sign} -body {
    dict get [flow_reports::figures [string map {{= 3.117} {= -3.117}} $timing_log] {setup_slack hold_slack}] setup_slack
} -result -3.117

test flow-slack-garbled {slack printed as nan} -body {
    flow_reports::figures [string map {{= 0.521} {= -nan}} $timing_log] {setup_slack hold_slack}
} -returnCodes error -match glob -result {*hold_slack is not a number*}

test flow-slack-missing {hold slack never printed} -body {
    flow_reports::figures [string map {{hold_slack = 0.521} {}} $timing_log] {setup_slack hold_slack}
} -returnCodes error -match glob -result {*no hold_slack*}

test flow-slack-no-path {slack of a design with nothing constrained} -body {
    flow_reports::figures [string map {{= 3.117} {= 1000000000000000019884624838656.000}} $timing_log] {setup_slack hold_slack}
} -returnCodes error -match glob -result {*no path was timed*}

test flow-slack-twice {two values under one name} -body {
    flow_reports::figures "$timing_log\nsetup_slack = 2.0\n" {setup_slack hold_slack}
} -returnCodes error -match glob -result {*printed 2 times*}

test flow-slack-empty {an empty log} -body {
    flow_reports::figures "" {setup_slack hold_slack}
} -returnCodes error -match glob -result {*no setup_slack*}

cleanupTests
