package provide model 1.0

namespace eval model {
    variable reference 1.15

    # range and total count of cycles 1 to 13 of the model's sequence
    variable sequence {
        {0 0} {0 1} {0 2} {0 3} {0 4} {0 5} {0 6} {0 7} {0 8}
        {1 8} {1 16} {1 24} {1 32}
    }
}

proc model::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$what is not a number: $value"
    }
    return $value
}

# the value of the one "name = number" line of a run's output
proc model::figure {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -- "^\\s*[regsub -all {\W} $name {\\&}]\\s*=\\s*(\\S*)\\s*$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "no $name in the output"
    }
    if {[llength $found] > 1} {
        error "$name printed [llength $found] times"
    }
    return [number [lindex $found 0] $name]
}

# "record range total out" lines, in the order printed
proc model::records {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*record\s(.*)$} $line -> fields]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $fields]
        if {[llength $fields] != 3} {
            error "garbled record: $line"
        }
        lassign $fields range total out
        if {$range ni {0 1} || ![string is digit -strict $total]} {
            error "garbled record: $line"
        }
        lappend found [list $range [scan $total %d] [number $out "output in {$line}"]]
    }
    if {[llength $found] == 0} {
        error "no records in the output"
    }
    return $found
}

# the column's outputs out_1 to out_13 as records of the sequence
proc model::column_records {text} {
    variable sequence
    set found {}
    set cycle 0
    foreach step $sequence {
        incr cycle
        lappend found [list {*}$step [figure $text out_$cycle]]
    }
    return $found
}

# Feedback capacitance from the output step for a known charge. The loop
# gives Q/step = Cf + (Cf + Cother)/A, where Cother is the rest of the
# summing node.
proc model::feedback_cap {charge_fc step_v other_cap_ff gain_db} {
    foreach value [list $charge_fc $step_v $other_cap_ff $gain_db] {
        number $value "feedback input"
    }
    if {$step_v <= 0} {
        error "output step of $step_v V for a positive charge"
    }
    set gain [expr {10.0 ** ($gain_db / 20.0)}]
    expr {($charge_fc / $step_v - $other_cap_ff / $gain) / (1.0 + 1.0 / $gain)}
}

# Model parameters from the block runs. The csa run gives out_1 to out_7:
# fine at counts 0, Q and Q, then one wide group of 0, 0, Q and Q.
proc model::parameters {synapse bitline gain csa charge_fc} {
    variable reference
    foreach name {out_1 out_2 out_3 out_4 out_5 out_6 out_7} {
        set $name [number [dict get $csa $name] $name]
    }
    foreach name {plate_low plate_high charge_before charge_after} {
        set $name [number [dict get $synapse $name] $name]
    }
    set step_v [expr {$plate_high - $plate_low}]

    # the synapse's charge is integrated on 1 pF
    set synapse_charge [expr {1000.0 * ($charge_after - $charge_before)}]
    if {$step_v <= 0 || $synapse_charge <= 0} {
        error "synapse moved $synapse_charge fC for a plate step of $step_v V"
    }
    set bitline_cap [number [dict get $bitline bitline_cap_ff] bitline_cap_ff]
    set input_cap [number [dict get $gain input_cap_ff] input_cap_ff]
    set gain_db [number [dict get $gain gain_db] gain_db]
    set other [expr {$bitline_cap + $input_cap}]

    set cf_fine [feedback_cap $charge_fc [expr {$out_1 - $out_2}] $other $gain_db]
    set full_scale [expr {8 * $synapse_charge / $cf_fine}]

    # the model scales the previous cycle by the swing of the last one
    set previous [expr {1000.0 * ($out_3 - $out_2) * $full_scale / ($reference - $out_2)}]
    # the first wide vector follows a full-scale fine cycle, whose share the
    # model adds itself
    set wide_pedestal [expr {1000.0 * ($out_4 - $reference) - $previous * ($reference - $out_3) / $full_scale}]
    set held [expr {1000.0 * ($out_5 - $out_4)}]
    set wide_steps {}
    foreach before [list $out_5 $out_6] after [list $out_6 $out_7] {
        lappend wide_steps [expr {$before - $after + 1e-3 * $held
            + 1e-3 * $previous * ($reference - $before) / $full_scale}]
    }
    set wide_step [expr {([lindex $wide_steps 0] + [lindex $wide_steps 1]) / 2.0}]

    dict create \
        unit_cap_ff [expr {$synapse_charge / $step_v}] \
        plate_step_v $step_v \
        cf_fine_ff $cf_fine \
        cf_wide_ff [feedback_cap $charge_fc $wide_step $other $gain_db] \
        bitline_cap_ff $bitline_cap \
        input_cap_ff $input_cap \
        gain_db $gain_db \
        reset_pedestal_mv [expr {1000.0 * ($out_1 - $reference)}] \
        wide_pedestal_mv $wide_pedestal \
        held_step_mv $held \
        previous_cycle_mv $previous \
        reference_v $reference
}

# largest |model - transistors| over records that must name the same cycles
proc model::agreement {model column} {
    if {[llength $model] == 0 || [llength $model] != [llength $column]} {
        error "[llength $model] model records against [llength $column] column records"
    }
    set worst -1.0
    foreach modelled $model simulated $column {
        lassign $modelled range total model_out
        lassign $simulated column_range column_total column_out
        if {$range != $column_range || $total != $column_total} {
            error "model record {$modelled} against column record {$simulated}"
        }
        set error_mv [expr {1000.0 * abs($model_out - $column_out)}]
        if {$error_mv > $worst} {
            set worst $error_mv
            set worst_count $total
            set worst_range $range
        }
    }
    dict create max_error_mv $worst worst_count $worst_count worst_range $worst_range
}
