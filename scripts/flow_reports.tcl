package provide flow_reports 1.0

namespace eval flow_reports {}

proc flow_reports::read_file {path} {
    if {![file exists $path]} {
        error "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The count is the detailed router's last pass, and its DRC report must list
# exactly as many. An empty report is the clean case, so the log alone can't
# be trusted to have reached the end.
proc flow_reports::route_violations {log report} {
    if {![regexp {\[INFO DRT-0198\] Complete detail routing} $log]} {
        error "the route log has no completed detail routing"
    }
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\S*)$} $log]
    if {[llength $counts] == 0} {
        error "the route log has no violation count"
    }
    set count [string trimright [lindex $counts end] .]
    if {![string is digit -strict $count]} {
        error "the route log's violation count is not a number: [lindex $counts end]"
    }
    set listed [regexp -all -line {^\s*violation type:} $report]
    if {$listed != $count} {
        error "the DRC report lists $listed violations and the route log $count"
    }
    return [scan $count %d]
}

# Each name must be printed once as "name = number". OpenSTA reports a slack
# with no path behind it as about 1e30, so such values are refused.
proc flow_reports::figures {text names} {
    set printed [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (.*)$} [string trim $line] -> name value]} {
            dict lappend printed $name [string trim $value]
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $printed $name]} {
            error "no $name in the timing log"
        }
        set values [dict get $printed $name]
        if {[llength $values] > 1} {
            error "$name printed [llength $values] times"
        }
        set value [lindex $values 0]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$name is not a number: $value"
        }
        if {abs($value) > 1e6} {
            error "$name is $value, so no path was timed"
        }
        dict set result $name $value
    }
    return $result
}
