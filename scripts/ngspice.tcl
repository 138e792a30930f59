package provide ngspice 1.0

namespace eval ngspice {
    variable program ngspice
    variable sentinel 0
    variable error_patterns {
        {^Error}
        {simulation\(s\) aborted}
        {[Tt]imestep too small}
        {no such command}
        {^Command '.*' failed}
    }
}

# One interactive ngspice on a pipe, stderr merged, so that error messages
# arrive ahead of the sentinel that ends each command.
proc ngspice::start {deck} {
    variable program
    if {![file readable $deck]} {
        error "cannot read deck $deck"
    }
    set channel [open |[list $program -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -blocking 1 -translation auto
    if {[catch {send $channel "set noaskquit"} message]} {
        catch {close $channel}
        error "ngspice failed to load $deck: $message"
    }
    return $channel
}

proc ngspice::send {channel command} {
    variable sentinel
    variable error_patterns

    # The sentinel is expanded by ngspice, so the echoed command line never
    # matches it.
    set mark "@@sentinel [incr sentinel]"
    puts $channel $command
    puts $channel "set tcl_sentinel = $sentinel"
    puts $channel {echo @@sentinel $tcl_sentinel}
    flush $channel

    set lines {}
    set errors {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice ended before answering: [join $lines \n]"
        }
        set line [regsub {^(ngspice \d+ -> )+} [string trimright $line] {}]
        if {$line eq $mark} {
            break
        }
        foreach pattern $error_patterns {
            if {[regexp -- $pattern [string trimleft $line]]} {
                lappend errors $line
                break
            }
        }
        lappend lines $line
    }
    if {[llength $errors] > 0} {
        error "ngspice: [join $errors "; "]"
    }
    return [join $lines \n]
}

# last "name = number" of a command's output
proc ngspice::value {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -- "^\\s*[regsub -all {\W} $name {\\&}]\\s*=\\s*(\\S+)" $line -> value]} {
            set found $value
        }
    }
    if {$found eq ""} {
        error "no value for $name"
    }
    if {![string is double -strict $found]} {
        error "$name is not a number: $found"
    }
    return $found
}

proc ngspice::stop {channel} {
    catch {
        puts $channel quit
        flush $channel
        read $channel
    }
    catch {close $channel}
}
