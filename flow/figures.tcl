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

# the stock flow is run by make (make flow), and its results are judged here
set work [file join $root build flow]
set stage sky130hd/column_control/base
set results [file join $work results $stage]
set logs [file join $work logs $stage]
set reports [file join $work reports $stage]
set netlist [file join $root build logic column_control.v]
set database [file join $results 6_final.odb]
foreach path [list $netlist $database] {
    if {![file exists $path]} {
        fail "missing $path, so run make first"
    }
}
if {[file mtime $netlist] > [file mtime $database]} {
    fail "$database is older than $netlist, so run make first"
}
if {[info exists ::env(SIGNOFF_DIR)]} {
    set timing [file join $::env(SIGNOFF_DIR) timing]
} else {
    set timing [file join $work timing]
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
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane
set slack [dict create]
foreach {corner library extraction} {
    slow sky130_fd_sc_hd__ss_100C_1v60.lib rules.openrcx.sky130A.max.calibre
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre
} {
    set directory [file join $timing $corner]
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
