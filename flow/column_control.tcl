set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_reports.tcl]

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
set logs [file join $work logs $stage]
set reports [file join $work reports $stage]

# Every run starts from an empty folder, because the stock flow's make doesn't
# rebuild after a change to flow/config.mk.
file delete -force $work
file mkdir $work

# stock flow
set flow_log [file join $work flow.log]
set command [list make -C $::env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    FLOW_HOME=$::env(FLOW_HOME) WORK_HOME=$work NUM_CORES=1]
if {[catch {exec {*}$command >& $flow_log}]} {
    fail "the stock flow failed, see $flow_log"
}

# routing violations
if {[catch {
    flow_reports::route_violations \
        [flow_reports::read_file [file join $logs 5_2_route.log]] \
        [flow_reports::read_file [file join $reports 5_route_drc.rpt]]
} violations]} {
    fail $violations
}

# slack one corner at a time
set database [file join $results 6_final.odb]
if {![file exists $database]} {
    fail "missing routed database $database"
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane
set slack [dict create]
foreach {corner library extraction} {
    slow sky130_fd_sc_hd__ss_100C_1v60.lib rules.openrcx.sky130A.max.calibre
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre
} {
    set directory [file join $work timing $corner]
    file mkdir $directory
    set ::env(TIMING_LIBERTY) [file join $liberty $library]
    set ::env(TIMING_RULES) [file join $rules $extraction]
    set ::env(TIMING_DATABASE) $database
    set ::env(TIMING_SDC) [file join $root flow column_control.sdc]
    set ::env(TIMING_SPEF) [file join $directory column_control.spef]
    set timing_log [file join $directory timing.log]
    set script [file join $root flow timing.tcl]
    if {[catch {exec openroad -no_splash -exit -threads 1 $script >& $timing_log}]} {
        fail "timing at the $corner corner failed, see $timing_log"
    }
    if {[catch {
        flow_reports::figures [flow_reports::read_file $timing_log] {setup_slack hold_slack}
    } figures]} {
        fail "$corner corner: $figures"
    }
    dict set slack $corner $figures
}

puts "drc_violations = $violations"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [dict get $slack $corner setup_slack]"
    puts "hold_slack_${corner}_ns = [dict get $slack $corner hold_slack]"
}
