set here [file dirname [file normalize [info script]]]
source [file join $here noise.tcl]

namespace eval noise_figures {}

# {frequency density} pairs from an ngspice wrdata file of one real vector
proc noise_figures::read_spectrum {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set spectrum {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$path: garbled line: $line"
        }
        lappend spectrum $fields
    }
    if {[llength $spectrum] == 0} {
        error "$path: no spectrum"
    }
    return $spectrum
}

# last value printed as "name = number" in a log
proc noise_figures::logged {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            set found $value
        }
    }
    if {![string is double -strict $found]} {
        error "no number for $name in the log"
    }
    return $found
}

# rms contributions at the decision, in mV. The comparator samples its own
# noise with the reset level and again at the decision, so it counts twice in
# power, and each storage capacitor adds its kT/C, divided by the
# preamplifier's gain.
proc noise_figures::figures {folder log_text} {
    set reset_gain [logged $log_text reset_gain]
    set preamp_gain [logged $log_text preamp_gain]
    set storage_ff [logged $log_text storage_ff]
    set temperature [logged $log_text temperature_k]
    if {$preamp_gain <= 0} {
        error "preamplifier gain must be positive, got $preamp_gain"
    }
    if {$storage_ff <= 0 || $temperature <= 0} {
        error "storage capacitance and temperature must be positive, got $storage_ff fF and $temperature K"
    }
    set reset [noise::scale [noise::rms [read_spectrum [file join $folder reset_bl.txt]]] $reset_gain]
    set integrate [noise::rms [read_spectrum [file join $folder integrate_out.txt]]]
    set comparator [noise::scale [noise::rms [read_spectrum [file join $folder comparator_out.txt]]] [expr {sqrt(2.0) / $preamp_gain}]]
    set storage [expr {sqrt(2.0 * 1.380649e-23 * $temperature / ($storage_ff * 1e-15)) / $preamp_gain}]
    dict create \
        reset_mv [expr {1000 * $reset}] \
        integrate_mv [expr {1000 * $integrate}] \
        comparator_mv [expr {1000 * $comparator}] \
        storage_mv [expr {1000 * $storage}] \
        total_mv [expr {1000 * [noise::sum $reset $integrate $comparator $storage]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 2
    }
    set folder $env(SIGNOFF_DIR)
    if {[catch {
        set channel [open [file join $folder run.log]]
        set text [read $channel]
        close $channel
        noise_figures::figures $folder $text
    } result]} {
        puts stderr $result
        exit 1
    }
    dict for {name value} $result {
        puts "$name = [format %.6g $value]"
    }
}
