package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test model-figure {a measure among other lines} -body {
    model::figure "out_1               =  1.150005e+00\nout_10 = 0.9\nplate_lo 0.1" out_1
} -result 1.150005e+00

test model-figure-missing {a run that stopped before its measure} -body {
    model::figure "out_1 = 1.15" out_2
} -returnCodes error -match glob -result {*no out_2*}

test model-figure-prefix {a longer name does not stand in} -body {
    model::figure "out_10 = 0.9" out_1
} -returnCodes error -match glob -result {*no out_1*}

test model-figure-twice {two values under one name} -body {
    model::figure "gain_db = 93\ngain_db = 91" gain_db
} -returnCodes error -match glob -result {*printed 2 times*}

test model-figure-empty {an echo of a variable that was never set} -body {
    model::figure "charge_fc = " charge_fc
} -returnCodes error -match glob -result {*not a number*}

test model-figure-nan {a measure that divided by zero} -body {
    model::figure "gain_db = nan" gain_db
} -returnCodes error -match glob -result {*not a number*}

set model_output "record 0 0 1.151200000 1.149000000
record 1 32 0.651388991 1.149100000
sequence.sv:82: \$finish called at 7000000 (1ps)"

test model-records {records of the model, in order} -body {
    model::records $model_output
} -result {{0 0 1.151200000 1.149000000} {1 32 0.651388991 1.149100000}}

test model-records-garbled {a record cut short} -body {
    model::records "record 0 0 1.15 1.149\nrecord 1 8 1.0"
} -returnCodes error -match glob -result {*garbled record*}

test model-records-range {a range that is neither 0 nor 1} -body {
    model::records "record 2 8 1.0 1.149"
} -returnCodes error -match glob -result {*garbled record*}

test model-records-output {an unknown output} -body {
    model::records "record 0 8 x 1.149"
} -returnCodes error -match glob -result {*output*not a number*}

test model-records-level {an unknown level} -body {
    model::records "record 0 8 1.0 nan"
} -returnCodes error -match glob -result {*level*not a number*}

test model-records-none {a model that printed nothing} -body {
    model::records "compiled\n"
} -returnCodes error -match glob -result {*no records*}

test model-cycles {hex bits as integers} -body {
    model::cycles {{0 00 ff} {1 a5 0F}}
} -result {{0 0 255} {1 165 15}}

test model-cycles-range {a range of 2} -body {
    model::cycles {{0 00 ff} {2 01 ff}}
} -returnCodes error -match glob -result {*garbled cycle {2 01 ff}*}

test model-cycles-bits {an input field of three digits} -body {
    model::cycles {{0 00 ff} {0 100 ff}}
} -returnCodes error -match glob -result {*garbled cycle*}

test model-cycles-short {a cycle without its weights} -body {
    model::cycles {{0 00 ff} {0 01}}
} -returnCodes error -match glob -result {*garbled cycle*}

test model-cycles-lead-in {a lead-in alone} -body {
    model::cycles {{0 00 ff}}
} -returnCodes error -match glob -result {*lead-in and one cycle*}

test model-totals-sequence {the model's sequence: fine counts 0 to 8, then 8 to 32 in one wide group} -body {
    model::totals [model::cycles $model::sequence]
} -result {{0 0} {0 1} {0 2} {0 3} {0 4} {0 5} {0 6} {0 7} {0 8} {1 8} {1 16} {1 24} {1 32}}

test model-totals-weights {counts only where input and weight are both set} -body {
    model::totals [model::cycles {{0 00 00} {0 ff 0f} {0 0f f0} {0 a5 ff}}]
} -result {{0 4} {0 0} {0 4}}

test model-totals-groups {a fifth wide vector starts a group, a fine cycle ends one} -body {
    set cycles [model::cycles {{0 00 ff} {1 01 ff} {1 03 ff} {1 07 ff} {1 0f ff} {1 1f ff} {0 01 ff} {1 03 ff} {1 01 ff}}]
    model::totals $cycles
} -result {{1 1} {1 3} {1 6} {1 10} {1 5} {0 1} {1 2} {1 3}}

test model-cycle-file {one line a cycle in hex} -body {
    model::cycle_file {{0 0 255} {1 165 15}}
} -result "0 00 ff\n1 a5 0f"

test model-bit-source-level {a bit that never changes} -body {
    list [model::bit_source {1 1 1} 50] [model::bit_source {0 0} -10]
} -result {{{vdd}} 0}

test model-bit-source-edges {a bit that rises in cycle 2 and falls in cycle 3, 50 ns in} -body {
    model::bit_source {0 0 1 0} 50
} -result {pwl(0 0 1050n 0 1051n {vdd} 1550n {vdd} 1551n 0)}

test model-bit-source-before {a change 10 ns before cycle 1} -body {
    model::bit_source {1 0} -10
} -result {pwl(0 {vdd} 490n {vdd} 491n 0)}

test model-column-deck {sources and measures of the model's sequence} -body {
    set deck [split [model::column_deck [model::cycles $model::sequence]] \n]
    list [lsearch -inline $deck "vin3 *"] [lsearch -inline $deck "vw7 *"] [lsearch -inline $deck "vrange *"] \
        [lsearch -inline $deck "tran *"] [lsearch -inline $deck "meas tran out_13 *"] \
        [lsearch -inline $deck "meas tran level_1 *"] [llength [lsearch -all $deck "meas *"]]
} -result {{vin3 in3_source 0 pwl(0 0 2550n 0 2551n {vdd})} {vw7 w7_source 0 {vdd}} {vrange range_source 0 pwl(0 0 4990n 0 4991n {vdd})} {tran 5n 7000n} {meas tran out_13 find v(xcol.out) at=6918n} {meas tran level_1 find v(xcol.out) at=645n} 26}

test model-parameter-module {one defparam a parameter} -body {
    model::parameter_module {gain_db 93.16921 reset_level_mv -0.95}
} -result "module model_parameters;
    defparam model_sequence.column.model.gain_db = 93.16921;
    defparam model_sequence.column.model.reset_level_mv = -0.95;
endmodule"

test model-parameter-module-garbled {a parameter that is not a number} -body {
    model::parameter_module {gain_db {}}
} -returnCodes error -match glob -result {*gain_db is not a number*}

set totals {{0 0} {0 8} {1 8} {1 32}}

test model-column-records {outputs and levels as records of the totals} -body {
    set text ""
    for {set cycle 1} {$cycle <= 4} {incr cycle} {
        append text "out_$cycle = [expr {1.0 + $cycle / 100.0}]\nlevel_$cycle = 1.149\n"
    }
    model::column_records $text $totals
} -result {{0 0 1.01 1.149} {0 8 1.02 1.149} {1 8 1.03 1.149} {1 32 1.04 1.149}}

test model-column-records-missing {a column run with one level missing} -body {
    set text ""
    for {set cycle 1} {$cycle <= 4} {incr cycle} {
        append text "out_$cycle = 1.0\n"
        if {$cycle != 3} {
            append text "level_$cycle = 1.149\n"
        }
    }
    model::column_records $text $totals
} -returnCodes error -match glob -result {*no level_3*}

# Cf 160 fF and 1600 fF elsewhere on the summing node at 80 dB: 80 fC gives
# 80 / (160 + 1760 / 1e4) V
test model-feedback-cap {feedback capacitance with the gain error taken out} -body {
    set step [expr {80.0 / (160.0 + 1760.0 / 1e4)}]
    near [model::feedback_cap 80.0 $step 1600.0 80.0] 160.0 1e-9
} -result 1

test model-feedback-cap-ideal {at a very high gain Cf is the charge over the step} -body {
    near [model::feedback_cap 80.0 0.125 1600.0 200.0] 640.0 1e-6
} -result 1

test model-feedback-cap-sign {an output that rose for a positive charge} -body {
    model::feedback_cap 80.0 -0.5 1600.0 80.0
} -returnCodes error -match glob -result {*positive charge*}

# Block runs of an ideal column: 10 fC a count, Cf 160 and 640 fF, out at
# 0.9 mV below the reference in every reset, steps of +0.5 and -0.3 mV from
# there as a clearing reset opens, 0.2 mV a held reset, no previous cycle.
proc block_runs {} {
    set synapse {plate_low 0.1 plate_high 0.6 charge_before 0.0 charge_after 0.010}
    set bitline {bitline_cap_ff 1350.0}
    set gain {gain_db 200.0 input_cap_ff 300.0}
    set level 1.1491
    set out_1 [expr {$level + 0.0005}]
    set out_2 [expr {$out_1 - 0.5}]
    set out_4 [expr {$level - 0.0003}]
    set out_5 [expr {$out_4 + 0.0002}]
    set out_6 [expr {$out_5 + 0.0002 - 0.125}]
    set out_7 [expr {$out_6 + 0.0002 - 0.125}]
    set csa [dict create out_1 $out_1 out_2 $out_2 out_3 $out_2 out_4 $out_4 out_5 $out_5 out_6 $out_6 out_7 $out_7]
    for {set cycle 1} {$cycle <= 7} {incr cycle} {
        dict set csa reset_$cycle $level
    }
    list $synapse $bitline $gain $csa
}

proc parameter_checks {parameters expected} {
    set checks {}
    foreach {name value} $expected {
        lappend checks $name [near [dict get $parameters $name] $value 1e-6]
    }
    return $checks
}

test model-parameters {parameters of an ideal column} -body {
    parameter_checks [model::parameters {*}[block_runs] 80.0] {unit_cap_ff 20.0 plate_step_v 0.5
        cf_fine_ff 160.0 cf_wide_ff 640.0 reset_level_mv -0.9 reset_pedestal_mv 0.5
        wide_pedestal_mv -0.3 held_step_mv 0.2 previous_cycle_mv 0.0}
} -result {unit_cap_ff 1 plate_step_v 1 cf_fine_ff 1 cf_wide_ff 1 reset_level_mv 1 reset_pedestal_mv 1 wide_pedestal_mv 1 held_step_mv 1 previous_cycle_mv 1}

test model-parameters-level {one reset 0.7 mV high moves the level by a seventh and each step the other way} -body {
    lassign [block_runs] synapse bitline gain csa
    dict set csa reset_5 [expr {[dict get $csa reset_5] + 0.0007}]
    parameter_checks [model::parameters $synapse $bitline $gain $csa 80.0] {reset_level_mv -0.8
        reset_pedestal_mv 0.4 wide_pedestal_mv -0.4 held_step_mv 0.2}
} -result {reset_level_mv 1 reset_pedestal_mv 1 wide_pedestal_mv 1 held_step_mv 1}

test model-parameters-previous {count 8 after count 8 reads 0.3 mV high, which the wide pedestal leaves out} -body {
    lassign [block_runs] synapse bitline gain csa
    dict set csa out_3 [expr {[dict get $csa out_2] + 0.0003}]
    set parameters [model::parameters $synapse $bitline $gain $csa 80.0]
    set previous [expr {0.3 * 0.5 / (1.1491 - [dict get $csa out_2])}]
    set wide [expr {-0.3 - $previous * (1.1491 - [dict get $csa out_3]) / 0.5}]
    list [near [dict get $parameters previous_cycle_mv] $previous 1e-9] \
        [near [dict get $parameters wide_pedestal_mv] $wide 1e-9]
} -result {1 1}

test model-parameters-synapse {a synapse that gave no charge} -body {
    lassign [block_runs] synapse bitline gain csa
    dict set synapse charge_after 0.0
    model::parameters $synapse $bitline $gain $csa 80.0
} -returnCodes error -match glob -result {*synapse moved*}

test model-parameters-garbled {a csa output that is not a number} -body {
    lassign [block_runs] synapse bitline gain csa
    dict set csa out_6 {}
    model::parameters $synapse $bitline $gain $csa 80.0
} -returnCodes error -match glob -result {*out_6 is not a number*}

test model-parameters-reset-missing {a csa run without one reset level} -body {
    lassign [block_runs] synapse bitline gain csa
    dict unset csa reset_4
    model::parameters $synapse $bitline $gain $csa 80.0
} -returnCodes error -match glob -result {*reset_4*}

set column {{0 0 1.15 1.149} {0 8 0.65 1.149} {1 8 1.025 1.149} {1 32 0.65 1.149}}

test model-agreement {worst error, its count and range} -body {
    set model {{0 0 1.1501 1.149} {0 8 0.6495 1.149} {1 8 1.0262 1.149} {1 32 0.6504 1.149}}
    set result [model::agreement $model $column]
    list [near [dict get $result max_error_mv] 1.2 1e-9] [dict get $result worst_count] [dict get $result worst_range] \
        [near [dict get $result max_step_error_mv] 1.2 1e-9]
} -result {1 8 1 1}

test model-agreement-order {the larger error first} -body {
    set model {{0 0 1.1501 1.149} {0 8 0.6470 1.149} {1 8 1.0262 1.149} {1 32 0.6504 1.149}}
    set result [model::agreement $model $column]
    list [near [dict get $result max_error_mv] 3.0 1e-9] [dict get $result worst_count] [dict get $result worst_range]
} -result {1 8 0}

test model-agreement-sign {a model below the column counts as much as one above} -body {
    set model {{0 0 1.15 1.149} {0 8 0.65 1.149} {1 8 1.025 1.149} {1 32 0.6480 1.149}}
    set result [model::agreement $model $column]
    list [near [dict get $result max_error_mv] 2.0 1e-9] [dict get $result worst_count] [dict get $result worst_range]
} -result {1 32 1}

test model-agreement-level {a model whose level sits 0.5 mV low and then 0.2 mV high} -body {
    set model {{0 0 1.15 1.1485} {0 8 0.65 1.149} {1 8 1.025 1.149} {1 32 0.65 1.1492}}
    set result [model::agreement $model $column]
    list [near [dict get $result max_error_mv] 0.0 1e-9] [near [dict get $result max_step_error_mv] 0.5 1e-9]
} -result {1 1}

test model-agreement-level-order {the larger level error last} -body {
    set model {{0 0 1.15 1.1488} {0 8 0.65 1.149} {1 8 1.025 1.149} {1 32 0.6504 1.1487}}
    set result [model::agreement $model $column]
    list [near [dict get $result max_error_mv] 0.4 1e-9] [near [dict get $result max_step_error_mv] 0.7 1e-9]
} -result {1 1}

test model-agreement-short {a model run that stopped early} -body {
    model::agreement [lrange $column 0 2] $column
} -returnCodes error -match glob -result {*3 model records against 4*}

test model-agreement-shifted {records of different cycles} -body {
    model::agreement {{0 0 1.15 1.149} {0 8 0.65 1.149} {1 16 0.9 1.149} {1 32 0.65 1.149}} $column
} -returnCodes error -match glob -result {*against column record*}

test model-agreement-empty {no records at all} -body {
    model::agreement {} {}
} -returnCodes error -match glob -result {*0 model records*}

test model-line-errors {errors from the reset level, each count's spread and the worst} -body {
    set records {{0 0 1.1512 1.15} {0 8 0.6518 1.15} {0 8 0.6480 1.149} {0 1 1.0865 1.149}}
    set result [model::line_errors $records 0.0625]
    list [near [dict get $result lowest 8] -1.0 1e-9] [near [dict get $result highest 8] 1.8 1e-9] \
        [near [dict get $result lowest 1] 0.0 1e-9] [near [dict get $result worst_mv] 1.8 1e-9] [dict get $result worst_index]
} -result {1 1 1 1 1}

test model-line-errors-order {a larger error below the line after a smaller one above} -body {
    set records {{0 8 0.6518 1.15} {0 8 0.6470 1.15} {0 0 1.1512 1.15}}
    set result [model::line_errors $records 0.0625]
    list [near [dict get $result worst_mv] -3.0 1e-9] [dict get $result worst_index] [near [dict get $result highest 8] 1.8 1e-9]
} -result {1 1 1}

test model-line-errors-wide {a wide record against the fine line} -body {
    model::line_errors {{0 0 1.15 1.15} {1 8 1.025 1.15}} 0.0625
} -returnCodes error -match glob -result {*wide record*}

test model-line-errors-empty {no records} -body {
    model::line_errors {} 0.0625
} -returnCodes error -match glob -result {*no records*}

test model-line-errors-step {a step that is not a number} -body {
    model::line_errors {{0 0 1.15 1.15}} {}
} -returnCodes error -match glob -result {*not a number*}

# the model's own bench in Icarus, from the tree
set root [file normalize [file join [file dirname [info script]] ..]]
set work [makeDirectory model_work]

test model-run {the model's bench through a short sequence, with a reset level and pedestal} -body {
    set cycles [model::cycles {{0 00 ff} {0 00 ff} {0 0f ff} {1 ff ff} {1 ff ff}}]
    set records [model::records [model::run $root $work $cycles {reset_level_mv -40.0 reset_pedestal_mv 0.5 held_step_mv 0.0}]]
    set first [lindex $records 0]
    list [lmap record $records {lrange $record 0 1}] [model::totals $cycles] \
        [near [lindex $first 2] 1.1105 1e-9] [near [lindex $first 3] 1.11 1e-9]
} -result {{{0 0} {0 4} {1 8} {1 16}} {{0 0} {0 4} {1 8} {1 16}} 1 1}

test model-run-garbled {a parameter the model does not have} -body {
    model::run $root $work [model::cycles {{0 00 ff} {0 01 ff}}] {reset_offset_mv 1.0}
} -returnCodes error -match glob -result {*does not compile*}

# The logic bench's thresholds lie half a count from a count. A reset level of
# 40 mV, more than half a fine count, is stored and leaves no failure. A fine
# pedestal of 40 mV comes after the store and is not cancelled.
proc column_bench {name parameters} {
    global root work
    set path [file join $work $name.sv]
    set channel [open $path w]
    puts $channel [model::parameter_module $parameters column_bench.column.model]
    close $channel
    set sources [lmap file {tests/logic/column_bench.sv model/modelled_column.sv model/column_model.sv rtl/column_control.sv} {
        file join $root $file
    }]
    icarus::count [icarus::simulate $work $name [list {*}$sources $path]] failures
}

test model-stored-level {a reset level of 40 mV is stored} -body {
    column_bench level {reset_level_mv 40.0}
} -result 0

test model-stored-pedestal {a fine pedestal of 40 mV is not} -body {
    expr {[column_bench pedestal {reset_pedestal_mv 40.0 wide_pedestal_mv 0.0}] > 0}
} -result 1

removeDirectory model_work
cleanupTests
