#!/usr/bin/env tclsh

package require json

namespace eval write_spice {
    variable ports {phi_rst phi_int phi_dec range_wide rst_n dec rst hold wide drive clk act act_valid}
    variable supplies {VPWR vdd VPB vdd VGND vss VNB vss}
}

proc write_spice::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# pin order of every kit cell, continuation lines joined
proc write_spice::kit_pins {path} {
    set text [regsub -all {\n\+} [read_file $path] " "]
    set pins [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            dict set pins $name [regexp -all -inline {\S+} $rest]
        }
    }
    if {[dict size $pins] == 0} {
        error "no subcircuits in $path"
    }
    return $pins
}

proc write_spice::net_names {module} {
    variable ports
    set names [dict create]
    dict for {port data} [dict get $module ports] {
        if {$port ni $ports} {
            error "unexpected port $port"
        }
        if {[llength [dict get $data bits]] != 1} {
            error "port $port is not one bit wide"
        }
        dict set names [lindex [dict get $data bits] 0] $port
    }
    foreach port $ports {
        if {![dict exists $module ports $port]} {
            error "port $port is missing"
        }
    }

    # internal nets keep a readable name where synthesis left one
    dict for {name data} [dict get $module netnames] {
        if {[dict get $data hide_name]} {
            continue
        }
        set bits [dict get $data bits]
        set index 0
        foreach bit $bits {
            if {[string is integer -strict $bit] && ![dict exists $names $bit]} {
                set clean [regsub -all {[^A-Za-z0-9_]} [regsub {\[(\d+)\]$} $name {_\1}] _]
                if {[llength $bits] > 1} {
                    append clean _$index
                }
                dict set names $bit $clean
            }
            incr index
        }
    }
    return $names
}

# Yosys numbers nets from 2 and writes constants as the strings 0, 1, x and z
proc write_spice::net {names bit where} {
    if {$bit in {0 1 x z} || ![string is integer -strict $bit]} {
        error "$where is tied to constant $bit"
    }
    if {[dict exists $names $bit]} {
        return [dict get $names $bit]
    }
    return n$bit
}

# An output left open, such as a clock tree's load cell, gets a net of its own.
# Its direction comes from the kit cell's blackbox module, where the JSON has one.
proc write_spice::kit_direction {design type pin} {
    if {[dict exists $design modules $type ports $pin direction]} {
        return [dict get $design modules $type ports $pin direction]
    }
    return ""
}

proc write_spice::convert {json_text kit} {
    variable ports
    variable supplies

    set design [json::json2dict $json_text]
    if {![dict exists $design modules column_control]} {
        error "no module column_control"
    }
    set module [dict get $design modules column_control]
    set names [net_names $module]

    # drivers of every net
    set driven [dict create]
    dict for {port data} [dict get $module ports] {
        if {[dict get $data direction] eq "input"} {
            dict set driven [lindex [dict get $data bits] 0] 1
        }
    }
    dict for {cell data} [dict get $module cells] {
        dict for {pin bits} [dict get $data connections] {
            if {[dict exists $data port_directions $pin]
                    && [dict get $data port_directions $pin] eq "output"} {
                foreach bit $bits {
                    dict set driven $bit 1
                }
            }
        }
    }

    set lines [list ".subckt column_control $ports vdd vss"]
    set count 0
    dict for {cell data} [dict get $module cells] {
        set type [dict get $data type]
        if {![dict exists $kit $type]} {
            error "cell $type of $cell is not in the kit"
        }
        if {![dict exists $data port_directions]} {
            error "cell $cell has no pin directions"
        }
        set connections [dict get $data connections]
        set kit_pins [dict get $kit $type]
        dict for {pin bits} $connections {
            if {$pin ni $kit_pins} {
                error "pin $pin of $cell is not a pin of $type"
            }
        }

        incr count
        set line "x$count"
        foreach pin $kit_pins {
            if {[dict exists $supplies $pin]} {
                append line " " [dict get $supplies $pin]
                continue
            }
            if {![dict exists $connections $pin] || [llength [dict get $connections $pin]] == 0} {
                if {[kit_direction $design $type $pin] ne "output"} {
                    error "pin $pin of $cell ($type) is unconnected"
                }
                set open [regsub -all {[^A-Za-z0-9_]} ${cell}_$pin _]
                if {$open in [dict values $names]} {
                    error "open pin $pin of $cell would join net $open"
                }
                append line " " $open
                continue
            }
            set bit [lindex [dict get $connections $pin] 0]
            set where "pin $pin of $cell ($type)"
            set name [net $names $bit $where]
            if {[dict get $data port_directions $pin] eq "input" && ![dict exists $driven $bit]} {
                error "$where is on undriven net $name"
            }
            append line " " $name
        }
        lappend lines "$line $type"
    }
    if {$count == 0} {
        error "column_control has no cells"
    }

    # every output port needs a cell driving it
    foreach port $ports {
        set data [dict get $module ports $port]
        if {[dict get $data direction] eq "output"
                && ![dict exists $driven [lindex [dict get $data bits] 0]]} {
            error "output $port is undriven"
        }
    }

    lappend lines ".ends column_control"
    return [join $lines \n]\n
}

proc write_spice::main {arguments} {
    if {[llength $arguments] ni {2 3}} {
        error "usage: write_spice.tcl netlist.json output.spice ?kit.spice?"
    }
    lassign $arguments json_path spice_path kit_path
    if {$kit_path eq ""} {
        set kit_path $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    }
    set text [convert [read_file $json_path] [kit_pins $kit_path]]

    # written under a temporary name, so a failed run leaves no netlist behind
    file mkdir [file dirname $spice_path]
    set channel [open $spice_path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $spice_path.tmp $spice_path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {write_spice::main $argv} message]} {
        puts stderr "write_spice: $message"
        exit 1
    }
}
