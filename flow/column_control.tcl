set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set netlist [file join $root build logic column_control.v]
if {![file exists $netlist]} {
    fail "$netlist is missing, so run make logic first"
}

set work [file join $root build flow]
set stage sky130hd/column_control/base
set results [file join $work results $stage]

# Every run starts from an empty folder, because the stock flow's make doesn't
# rebuild after a change to flow/config.mk.
file delete -force $work
file mkdir $work

# stock flow, out of reach of a calling make's job server
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain ::env($name)
}
set flow_log [file join $work flow.log]
set command [list make -C $::env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    FLOW_HOME=$::env(FLOW_HOME) WORK_HOME=$work NUM_CORES=1]
if {[catch {exec {*}$command >& $flow_log}]} {
    fail "the stock flow failed, see $flow_log"
}

foreach name {6_final.odb 6_final.gds} {
    if {![file exists [file join $results $name]]} {
        fail "the stock flow wrote no $name, see $flow_log"
    }
}
