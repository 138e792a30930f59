package provide icarus 1.0

namespace eval icarus {}

# the value of the one "name = count" line that a bench prints as it ends
proc icarus::count {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -- "^\\s*[regsub -all {\W} $name {\\&}]\\s*=\\s*(.*?)\\s*$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "no $name in the output"
    }
    if {[llength $found] > 1} {
        error "$name printed [llength $found] times"
    }
    set value [lindex $found 0]
    if {![string is digit -strict $value]} {
        error "$name is not a count: $value"
    }
    return [scan $value %d]
}
