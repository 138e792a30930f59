package provide decisions 1.0

namespace eval decisions {}

# A record is {count threshold_counts act act_valid}. A decision is correct
# when act is 1 exactly for count > threshold and act_valid is 1.
proc decisions::correct {records} {
    set correct 0
    foreach record $records {
        if {[catch {llength $record} fields] || $fields != 4} {
            error "garbled record, need {count threshold act act_valid}: $record"
        }
        lassign $record count threshold act act_valid
        foreach value [list $count $threshold] {
            if {![string is double -strict $value]} {
                error "not a number in record {$record}: $value"
            }
        }
        foreach value [list $act $act_valid] {
            if {$value ni {0 1}} {
                error "not a logic level in record {$record}: $value"
            }
        }
        set expected [expr {$count > $threshold ? 1 : 0}]
        if {$act == $expected && $act_valid == 1} {
            incr correct
        }
    }
    return $correct
}
