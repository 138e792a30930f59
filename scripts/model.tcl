package provide model 1.0
source [file join [file dirname [file normalize [info script]]] icarus.tcl]

namespace eval model {
    variable reference 1.15
    variable period_ns 500

    # Range, input bits and weight bits of each cycle of the model's
    # sequence, in hex. Cycle 0 is the lead-in, cycles 1 to 9 are fine counts
    # 0 to 8 and cycles 10 to 13 one wide group of 8 counts a vector.
    variable sequence {
        {0 00 ff}
        {0 00 ff} {0 01 ff} {0 03 ff} {0 07 ff} {0 0f ff} {0 1f ff} {0 3f ff} {0 7f ff} {0 ff ff}
        {1 ff ff} {1 ff ff} {1 ff ff} {1 ff ff}
    }

    # times into the cycle: inputs change in the reset, the range before it,
    # the output is read before the decision and its level late in the reset
    variable input_ns  50
    variable range_ns  -10
    variable output_ns 418
    variable level_ns  145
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

# cycles as {range in w} integers, lead-in first
proc model::cycles {sequence} {
    if {[llength $sequence] < 2} {
        error "a sequence needs a lead-in and one cycle: {$sequence}"
    }
    set cycles {}
    foreach cycle $sequence {
        if {[llength $cycle] != 3} {
            error "garbled cycle {$cycle}"
        }
        lassign $cycle range inputs weights
        if {$range ni {0 1} || ![regexp {^[0-9a-fA-F]{2}$} $inputs] || ![regexp {^[0-9a-fA-F]{2}$} $weights]} {
            error "garbled cycle {$cycle}"
        }
        lappend cycles [list $range [scan $inputs %x] [scan $weights %x]]
    }
    return $cycles
}

# Range and total count that each cycle after the lead-in integrates. The
# first wide cycle after a fine one starts a group of four vectors, and every
# fine cycle starts from zero.
proc model::totals {cycles} {
    set found {}
    set vector 0
    set total 0
    foreach cycle [lrange $cycles 1 end] {
        lassign $cycle range inputs weights
        if {!$range || $vector == 0} {
            set total 0
        }
        for {set bits [expr {$inputs & $weights}]} {$bits} {set bits [expr {$bits >> 1}]} {
            incr total [expr {$bits & 1}]
        }
        lappend found [list $range $total]
        set vector [expr {$range ? ($vector + 1) % 4 : 0}]
    }
    return $found
}

# the cycles as the model's bench reads them, one "range in w" line each
proc model::cycle_file {cycles} {
    join [lmap cycle $cycles {format "%d %02x %02x" {*}$cycle}] \n
}

# a bench source for one bit that changes offset_ns into a cycle
proc model::bit_source {levels offset_ns} {
    variable period_ns
    set names {0 0 1 {{vdd}}}
    set points [list 0 [dict get $names [lindex $levels 0]]]
    for {set cycle 1} {$cycle < [llength $levels]} {incr cycle} {
        set before [lindex $levels [expr {$cycle - 1}]]
        set after [lindex $levels $cycle]
        if {$after != $before} {
            set time [expr {$period_ns * $cycle + $offset_ns}]
            lappend points ${time}n [dict get $names $before] [expr {$time + 1}]n [dict get $names $after]
        }
    }
    if {[llength $points] == 2} {
        return [lindex $points 1]
    }
    return "pwl([join $points])"
}

# input, weight and range sources of the column deck, and its measures
proc model::column_deck {cycles} {
    variable period_ns
    variable input_ns
    variable range_ns
    variable output_ns
    variable level_ns
    set lines {}
    foreach {name field} {in 1 w 2} {
        for {set bit 0} {$bit < 8} {incr bit} {
            set levels [lmap cycle $cycles {expr {([lindex $cycle $field] >> $bit) & 1}}]
            lappend lines "v$name$bit $name${bit}_source 0 [bit_source $levels $input_ns]"
            lappend lines "r$name$bit $name${bit}_source $name$bit 1k"
        }
    }
    lappend lines "vrange range_source 0 [bit_source [lmap cycle $cycles {lindex $cycle 0}] $range_ns]"
    lappend lines "rrange range_source range_wide 1k"

    lappend lines .control "save v(xcol.out)" "tran 5n [expr {$period_ns * [llength $cycles]}]n"
    for {set cycle 1} {$cycle < [llength $cycles]} {incr cycle} {
        set start [expr {$period_ns * $cycle}]
        lappend lines "meas tran out_$cycle find v(xcol.out) at=[expr {$start + $output_ns}]n"
        lappend lines "meas tran level_$cycle find v(xcol.out) at=[expr {$start + $level_ns}]n"
    }
    lappend lines .endc
    join $lines \n
}

# defparams of a root module, since iverilog -P sets a root's own parameters alone
proc model::parameter_module {parameters {scope model_sequence.column.model}} {
    set lines {"module model_parameters;"}
    dict for {name value} $parameters {
        lappend lines "    defparam $scope.$name = [format %.9g [number $value $name]];"
    }
    lappend lines endmodule
    join $lines \n
}

# the model in Icarus, with the control's RTL, through the cycles
proc model::run {root work cycles {parameters {}}} {
    set sources [lmap path {bench/model/sequence.sv model/modelled_column.sv model/column_model.sv rtl/column_control.sv} {
        file join $root $path
    }]
    if {[dict size $parameters] > 0} {
        set path [file join $work parameters.sv]
        set channel [open $path w]
        puts $channel [parameter_module $parameters]
        close $channel
        lappend sources $path
    }
    set path [file join $work cycles.txt]
    set channel [open $path w]
    puts $channel [cycle_file $cycles]
    close $channel
    icarus::simulate $work model $sources [list +cycles=$path]
}

# "record range total out level" lines, in the order printed
proc model::records {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*record\s(.*)$} $line -> fields]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $fields]
        if {[llength $fields] != 4} {
            error "garbled record: $line"
        }
        lassign $fields range total out level
        if {$range ni {0 1} || ![string is digit -strict $total]} {
            error "garbled record: $line"
        }
        lappend found [list $range [scan $total %d] [number $out "output in {$line}"] [number $level "level in {$line}"]]
    }
    if {[llength $found] == 0} {
        error "no records in the output"
    }
    return $found
}

# the column's out_k and level_k as records of the sequence's totals
proc model::column_records {text totals} {
    set found {}
    set cycle 0
    foreach step $totals {
        incr cycle
        lappend found [list {*}$step [figure $text out_$cycle] [figure $text level_$cycle]]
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
# fine at counts 0, Q and Q, then one wide group of 0, 0, Q and Q, and
# reset_1 to reset_7, out late in each cycle's reset.
proc model::parameters {synapse bitline gain csa charge_fc} {
    variable reference
    foreach name {out_1 out_2 out_3 out_4 out_5 out_6 out_7 reset_1 reset_2 reset_3 reset_4 reset_5 reset_6 reset_7} {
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

    # one level for every reset, cleared or held, and each step from it
    set level [expr {($reset_1 + $reset_2 + $reset_3 + $reset_4 + $reset_5 + $reset_6 + $reset_7) / 7.0}]

    set cf_fine [feedback_cap $charge_fc [expr {$out_1 - $out_2}] $other $gain_db]
    set full_scale [expr {8 * $synapse_charge / $cf_fine}]

    # the model scales the previous cycle by the swing of the last one
    set previous [expr {1000.0 * ($out_3 - $out_2) * $full_scale / ($level - $out_2)}]
    # the first wide vector follows a full-scale fine cycle, whose share the
    # model adds itself
    set wide_pedestal [expr {1000.0 * ($out_4 - $level) - $previous * ($level - $out_3) / $full_scale}]
    set held [expr {1000.0 * ($out_5 - $out_4)}]
    set wide_steps {}
    foreach before [list $out_5 $out_6] after [list $out_6 $out_7] {
        lappend wide_steps [expr {$before - $after + 1e-3 * $held
            + 1e-3 * $previous * ($level - $before) / $full_scale}]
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
        reset_level_mv [expr {1000.0 * ($level - $reference)}] \
        reset_pedestal_mv [expr {1000.0 * ($out_1 - $level)}] \
        wide_pedestal_mv $wide_pedestal \
        held_step_mv $held \
        previous_cycle_mv $previous \
        reference_v $reference
}

# Largest |model - transistors| over records that must name the same cycles,
# on the output and on the output less its level in the reset.
proc model::agreement {model column} {
    if {[llength $model] == 0 || [llength $model] != [llength $column]} {
        error "[llength $model] model records against [llength $column] column records"
    }
    set worst -1.0
    set worst_step -1.0
    foreach modelled $model simulated $column {
        lassign $modelled range total model_out model_level
        lassign $simulated column_range column_total column_out column_level
        if {$range != $column_range || $total != $column_total} {
            error "model record {$modelled} against column record {$simulated}"
        }
        set error_mv [expr {1000.0 * abs($model_out - $column_out)}]
        if {$error_mv > $worst} {
            set worst $error_mv
            set worst_count $total
            set worst_range $range
        }
        set step_error_mv [expr {1000.0 * abs(($model_out - $model_level) - ($column_out - $column_level))}]
        if {$step_error_mv > $worst_step} {
            set worst_step $step_error_mv
        }
    }
    dict create max_error_mv $worst worst_count $worst_count worst_range $worst_range \
        max_step_error_mv $worst_step
}

# Fine records against the ideal line from the reset level, lsb_v a count.
# Gives each count's lowest and highest error and the worst record's index.
proc model::line_errors {records lsb_v} {
    number $lsb_v "step a count"
    set lowest [dict create]
    set highest [dict create]
    set worst 0.0
    set worst_index -1
    set index 0
    foreach record $records {
        lassign $record range total out level
        if {$range != 0} {
            error "wide record {$record} against the fine line"
        }
        set error_mv [expr {1000.0 * ($out - $level + $total * $lsb_v)}]
        if {![dict exists $lowest $total] || $error_mv < [dict get $lowest $total]} {
            dict set lowest $total $error_mv
        }
        if {![dict exists $highest $total] || $error_mv > [dict get $highest $total]} {
            dict set highest $total $error_mv
        }
        if {$worst_index < 0 || abs($error_mv) > abs($worst)} {
            set worst $error_mv
            set worst_index $index
        }
        incr index
    }
    if {$worst_index < 0} {
        error "no records against the fine line"
    }
    dict create lowest $lowest highest $highest worst_mv $worst worst_index $worst_index
}
