package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts write_spice.tcl]

if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
if {![info exists env(PDK)]} { set env(PDK) sky130A }
set kit [write_spice::kit_pins \
    $env(PDK_ROOT)/$env(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] write_spice_test]
file mkdir $scratch
configure -tmpdir $scratch

set netlist [write_spice::read_file [file join $here cases buffers.json]]

test write-spice-header {subcircuit ports in the column order} -body {
    lindex [split [write_spice::convert $netlist $kit] \n] 0
} -result {.subckt column_control phi_rst phi_int phi_dec range_wide rst_n dec rst hold wide drive clk act act_valid vdd vss}

test write-spice-pin-order {pins follow the kit's own order} -body {
    set lines [split [write_spice::convert $netlist $kit] \n]
    list [lindex $lines 1] [lindex $lines 8] [lindex $lines end-1]
} -result {{x1 phi_rst vss vss vdd vdd rst sky130_fd_sc_hd__buf_2} {x8 dec rst vss vss vdd vdd both_0 sky130_fd_sc_hd__nand2_1} {.ends column_control}}

test write-spice-lines {one line a cell and nothing else} -body {
    llength [split [string trim [write_spice::convert $netlist $kit]] \n]
} -result 10

test write-spice-unknown-cell {cell the kit lacks} -body {
    write_spice::convert [string map {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_7} $netlist] $kit
} -returnCodes error -match glob -result {*not in the kit*}

test write-spice-unconnected {pin left without a net} -body {
    write_spice::convert [string map {{"A": [7], "B": [8], } {"A": [7], }} $netlist] $kit
} -returnCodes error -match glob -result {*pin B of*unconnected*}

test write-spice-undriven {input on a net nothing drives} -body {
    write_spice::convert [string map {{"A": [7], "B": [8], } {"A": [7], "B": [30], }} $netlist] $kit
} -returnCodes error -match glob -result {*undriven net*}

test write-spice-constant {pin tied to a constant} -body {
    write_spice::convert [string map {{"A": [7], "B": [8], } {"A": [7], "B": ["1"], }} $netlist] $kit
} -returnCodes error -match glob -result {*constant 1*}

test write-spice-missing-port {port missing from the module} -body {
    write_spice::convert [string map [list {"act_valid": } {"act_ready": }] $netlist] $kit
} -returnCodes error -match glob -result {*unexpected port act_ready*}

test write-spice-missing-input {netlist file that does not exist} -body {
    write_spice::main [list [file join $here cases absent.json] [file join [temporaryDirectory] out.spice]]
} -returnCodes error -match glob -result {*cannot read*absent.json*}

test write-spice-exit-code {command line run on a bad netlist exits non-zero} -setup {
    set bad [makeFile [string map {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_7} $netlist] bad.json]
} -body {
    set output [file join [temporaryDirectory] bad.spice]
    list [catch {exec [info nameofexecutable] [file join $here .. scripts write_spice.tcl] $bad $output} message] \
        [string match *inv_7* $message] [file exists $output]
} -cleanup {
    removeFile bad.json
} -result {1 1 0}

# a clock tree's load cell, with its output open, and the tap and fill cells of a routed netlist
set load {"clkload": {"hide_name": 0, "type": "sky130_fd_sc_hd__clkbuf_1", "parameters": {}, "attributes": {}, "port_directions": {"A": "input"}, "connections": {"A": [2]}},
        "TAP_0": {"hide_name": 0, "type": "sky130_fd_sc_hd__tapvpwrvgnd_1", "parameters": {}, "attributes": {}, "port_directions": {}, "connections": {}},
        "FILLER_0": {"hide_name": 0, "type": "sky130_fd_sc_hd__fill_1", "parameters": {}, "attributes": {}, "port_directions": {}, "connections": {}},
        "$nand"}
set blackbox {"sky130_fd_sc_hd__clkbuf_1": {"attributes": {"blackbox": "1"}, "ports": {"X": {"direction": "output", "bits": [2]}, "A": {"direction": "input", "bits": [3]}}, "cells": {}, "netnames": {}},}
set routed [string map [list {"$nand"} $load {"column_control":} "$blackbox \"column_control\":"] $netlist]

test write-spice-open-output {output left open gets a net of its own} -body {
    lrange [split [write_spice::convert $routed $kit] \n] 8 10
} -result {{x8 phi_rst vss vss vdd vdd clkload_X sky130_fd_sc_hd__clkbuf_1} {x9 vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1} {x10 vss vss vdd vdd sky130_fd_sc_hd__fill_1}}

test write-spice-open-unknown {open pin whose direction the netlist does not give} -body {
    write_spice::convert [string map [list {"$nand"} $load] $netlist] $kit
} -returnCodes error -match glob -result {*pin X of clkload*unconnected*}

test write-spice-open-clash {open pin named like a net of the netlist} -body {
    write_spice::convert [string map {{"both[0]"} {"clkload_X"}} $routed] $kit
} -returnCodes error -match glob -result {*would join net clkload_X*}

cleanupTests
