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

# a bench compiled in work and run, with what it printed
proc icarus::simulate {work name sources {plusargs {}}} {
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources >& $log}]} {
        set channel [open $log]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        error "$name does not compile:\n[join [lrange $lines end-19 end] \n]"
    }
    if {[catch {exec vvp -n $image {*}$plusargs 2>@1} output]} {
        error "$name stopped: $output"
    }
    return $output
}
