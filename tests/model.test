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

set model_output "record 0 0 1.151200000
record 1 32 0.651388991
model_sequence.sv:86: \$finish called at 7000000 (1ps)"

test model-records {records of the model, in order} -body {
    model::records $model_output
} -result {{0 0 1.151200000} {1 32 0.651388991}}

test model-records-garbled {a record cut short} -body {
    model::records "record 0 0 1.15\nrecord 1 8"
} -returnCodes error -match glob -result {*garbled record*}

test model-records-range {a range that is neither 0 nor 1} -body {
    model::records "record 2 8 1.0"
} -returnCodes error -match glob -result {*garbled record*}

test model-records-output {an unknown output} -body {
    model::records "record 0 8 x"
} -returnCodes error -match glob -result {*not a number*}

test model-records-none {a model that printed nothing} -body {
    model::records "compiled\n"
} -returnCodes error -match glob -result {*no records*}

test model-column-records {thirteen outputs as records of the sequence} -body {
    set text ""
    for {set cycle 1} {$cycle <= 13} {incr cycle} {
        append text "out_$cycle = [expr {1.0 + $cycle / 100.0}]\n"
    }
    set records [model::column_records $text]
    list [llength $records] [lindex $records 0] [lindex $records 9] [lindex $records end]
} -result {13 {0 0 1.01} {1 8 1.1} {1 32 1.13}}

test model-column-records-missing {a column run with one measure missing} -body {
    set text ""
    for {set cycle 1} {$cycle <= 13} {incr cycle} {
        if {$cycle != 7} {
            append text "out_$cycle = 1.0\n"
        }
    }
    model::column_records $text
} -returnCodes error -match glob -result {*no out_7*}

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

# block runs of an ideal column: 10 fC a count, Cf 160 and 640 fF, pedestals
# of +0.5 and -0.9 mV, 0.2 mV a held reset, no previous cycle
proc block_runs {} {
    set synapse {plate_low 0.1 plate_high 0.6 charge_before 0.0 charge_after 0.010}
    set bitline {bitline_cap_ff 1350.0}
    set gain {gain_db 200.0 input_cap_ff 300.0}
    set out_1 1.1505
    set out_2 [expr {$out_1 - 0.5}]
    set out_4 1.1491
    set out_5 [expr {$out_4 + 0.0002}]
    set out_6 [expr {$out_5 + 0.0002 - 0.125}]
    set out_7 [expr {$out_6 + 0.0002 - 0.125}]
    set csa [dict create out_1 $out_1 out_2 $out_2 out_3 $out_2 out_4 $out_4 out_5 $out_5 out_6 $out_6 out_7 $out_7]
    list $synapse $bitline $gain $csa
}

test model-parameters {parameters of an ideal column} -body {
    set parameters [model::parameters {*}[block_runs] 80.0]
    set checks {}
    foreach {name expected} {unit_cap_ff 20.0 plate_step_v 0.5 cf_fine_ff 160.0 cf_wide_ff 640.0
            reset_pedestal_mv 0.5 wide_pedestal_mv -0.9 held_step_mv 0.2 previous_cycle_mv 0.0} {
        lappend checks $name [near [dict get $parameters $name] $expected 1e-6]
    }
    set checks
} -result {unit_cap_ff 1 plate_step_v 1 cf_fine_ff 1 cf_wide_ff 1 reset_pedestal_mv 1 wide_pedestal_mv 1 held_step_mv 1 previous_cycle_mv 1}

test model-parameters-previous {count 8 after count 8 reads 0.3 mV high, which the wide pedestal leaves out} -body {
    lassign [block_runs] synapse bitline gain csa
    dict set csa out_3 [expr {[dict get $csa out_2] + 0.0003}]
    set parameters [model::parameters $synapse $bitline $gain $csa 80.0]
    set previous [expr {0.3 * 0.5 / (1.15 - [dict get $csa out_2])}]
    set wide [expr {-0.9 - $previous * (1.15 - [dict get $csa out_3]) / 0.5}]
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

set column {{0 0 1.15} {0 8 0.65} {1 8 1.025} {1 32 0.65}}

test model-agreement {worst error, its count and range} -body {
    set model {{0 0 1.1501} {0 8 0.6495} {1 8 1.0262} {1 32 0.6504}}
    set result [model::agreement $model $column]
    list [near [dict get $result max_error_mv] 1.2 1e-9] [dict get $result worst_count] [dict get $result worst_range]
} -result {1 8 1}

test model-agreement-order {the larger error first} -body {
    set model {{0 0 1.1501} {0 8 0.6470} {1 8 1.0262} {1 32 0.6504}}
    set result [model::agreement $model $column]
    list [near [dict get $result max_error_mv] 3.0 1e-9] [dict get $result worst_count] [dict get $result worst_range]
} -result {1 8 0}

test model-agreement-sign {a model below the column counts as much as one above} -body {
    set model {{0 0 1.15} {0 8 0.65} {1 8 1.025} {1 32 0.6480}}
    set result [model::agreement $model $column]
    list [near [dict get $result max_error_mv] 2.0 1e-9] [dict get $result worst_count] [dict get $result worst_range]
} -result {1 32 1}

test model-agreement-short {a model run that stopped early} -body {
    model::agreement [lrange $column 0 2] $column
} -returnCodes error -match glob -result {*3 model records against 4*}

test model-agreement-shifted {records of different cycles} -body {
    model::agreement {{0 0 1.15} {0 8 0.65} {1 16 0.9} {1 32 0.65}} $column
} -returnCodes error -match glob -result {*against column record*}

test model-agreement-empty {no records at all} -body {
    model::agreement {} {}
} -returnCodes error -match glob -result {*0 model records*}

cleanupTests
