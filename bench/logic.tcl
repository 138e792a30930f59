set root [pwd]
source [file join $root scripts icarus.tcl]

if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 2
}
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set cells [file join $env(PDK_ROOT) $pdk libs.ref sky130_fd_sc_hd verilog]
set netlist [file join $root build logic column_control.v]
if {![file readable $netlist]} {
    puts stderr "no gate netlist at $netlist (make logic)"
    exit 2
}
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic bench]
}
file mkdir $work

# The kit's timing views give every arc a zero delay, so the functional views
# are compiled instead, with a unit delay in each flip-flop, so that no
# flip-flop's output moves in the time step of its own clock or clear.
set designs [dict create \
    rtl [list [file join $root rtl column_control.sv]] \
    netlist [list -DFUNCTIONAL -DUNIT_DELAY=#1 \
        [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] $netlist]]

# bench, its sources, its figure and the count that shows it ran
set benches {
    column {tests/logic/column_bench.sv model/modelled_column.sv model/column_model.sv} failures decisions
    reset {tests/logic/reset_bench.sv} unknown_outputs samples
}

set totals [dict create failures 0 unknown_outputs 0]
if {[catch {
    dict for {design design_sources} $designs {
        foreach {bench bench_sources figure_name run_count} $benches {
            set sources [concat [lmap path $bench_sources {file join $root $path}] $design_sources]
            set output [icarus::simulate $work ${bench}_$design $sources]
            set count [icarus::count $output $run_count]
            set value [icarus::count $output $figure_name]
            if {$count == 0} {
                error "${bench}_$design: no $run_count"
            }

            # the bench's own lines, less its figures and the closing line
            foreach line [split $output \n] {
                if {![regexp {=|\$finish} $line]} {
                    puts "$design $bench: $line"
                }
            }
            puts "$design $bench: $figure_name $value, $run_count $count"
            dict incr totals $figure_name $value
        }
    }
} message]} {
    puts stderr $message
    exit 1
}

dict for {name value} $totals {
    puts "$name = $value"
}
