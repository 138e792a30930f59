set here [file dirname [file normalize [info script]]]
source [file join $here inl.tcl]
source [file join $here decisions.tcl]

namespace eval records {
    variable expected {fine 18 sweep 90 wide 24}
}

proc records::read_log {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^record\s+(.*)$} [string trim $line] -> fields]} {
            lappend found [regexp -all -inline {\S+} $fields]
        }
    }
    return $found
}

proc records::level {voltage supply} {
    if {![string is double -strict $voltage]} {
        error "not a voltage: $voltage"
    }
    return [expr {$voltage > $supply / 2.0 ? 1 : 0}]
}

# mean output at each count, in count order
proc records::means {pairs} {
    set sums [dict create]
    foreach pair $pairs {
        lassign $pair count output
        foreach value $pair {
            if {![string is double -strict $value]} {
                error "not a number in record {$pair}: $value"
            }
        }
        dict lappend sums $count $output
    }
    set counts {}
    set outputs {}
    foreach count [lsort -real [dict keys $sums]] {
        set values [dict get $sums $count]
        lappend counts $count
        lappend outputs [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    }
    return [list $counts $outputs]
}

proc records::figures {bench records supply} {
    variable expected
    if {![dict exists $expected $bench]} {
        error "unknown bench $bench"
    }
    set want [dict get $expected $bench]
    if {[llength $records] != $want} {
        error "$bench: [llength $records] records, expected $want"
    }
    set result {}
    if {$bench eq "wide"} {
        set pairs {}
        foreach record $records {
            if {[llength $record] != 2} {
                error "garbled record: $record"
            }
            lappend pairs $record
        }
        lassign [means $pairs] counts outputs
        dict set result inl_count [inl::inl $counts $outputs]
        dict set result step_mv [expr {1000.0 * [inl::step $counts $outputs]}]
        return $result
    }

    set decisions {}
    set pairs {}
    foreach record $records {
        if {[llength $record] != 5} {
            error "garbled record: $record"
        }
        lassign $record count threshold output act valid
        if {![string is double -strict $output]} {
            error "not a number in record {$record}: $output"
        }
        lappend decisions [list $count $threshold [level $act $supply] [level $valid $supply]]
        lappend pairs [list $count $output]
    }
    dict set result correct [decisions::correct $decisions]
    if {$bench eq "fine"} {
        lassign [means $pairs] counts outputs
        dict set result inl_count [inl::inl $counts $outputs]
        dict set result step_mv [expr {1000.0 * [inl::step $counts $outputs]}]
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv bench log
    if {$log eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "no log given and SIGNOFF_DIR is not set"
            exit 2
        }
        set log [file join $env(SIGNOFF_DIR) run.log]
    }
    if {![info exists env(SIGNOFF_VDD)]} {
        puts stderr "SIGNOFF_VDD is not set"
        exit 2
    }
    if {[catch {records::figures $bench [records::read_log $log] $env(SIGNOFF_VDD)} result]} {
        puts stderr $result
        exit 1
    }
    dict for {name value} $result {
        puts "$name = [format %.6g $value]"
    }
}
