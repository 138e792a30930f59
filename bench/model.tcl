set root [pwd]
source [file join $root scripts model.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set"
        exit 2
    }
}
set work $env(SIGNOFF_DIR)
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# charge that the csa run injects each time, the design's eight counts
set injected_fc 80.0

set failure_patterns {
    {^\s*Error}
    {failed!}
    {simulation\(s\) aborted}
    {[Tt]imestep too small}
    {no such command}
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# one batch ngspice run of a deck in bench/model, kept with its log
proc simulate {name title {lines {}}} {
    global env root work cells failure_patterns
    set deck [file join $work $name.sp]
    set channel [open $deck w]
    puts $channel "$title
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $cells
$lines
.include [file join $root bench model $name.spice]
.end"
    close $channel

    set log [file join $work $name.log]
    set status [catch {exec ngspice -b $deck >& $log}]
    set text [read_text $log]
    foreach line [split $text \n] {
        foreach pattern $failure_patterns {
            if {[regexp -- $pattern $line]} {
                error "$name: $line (see $log)"
            }
        }
    }
    if {$status} {
        error "$name: ngspice exited with an error (see $log)"
    }
    return $text
}

proc figures {text names} {
    set found [dict create]
    foreach name $names {
        dict set found $name [model::figure $text $name]
    }
    return $found
}

if {[catch {
    set synapse [figures [simulate synapse "model: synapse charge a count"] {plate_low plate_high charge_before charge_after}]
    set bitline [figures [simulate bitline "model: bitline capacitance"] bitline_cap_ff]
    set gain [figures [simulate gain "model: csa open-loop gain and input capacitance"] {gain_db input_cap_ff}]
    set csa [figures [simulate csa "model: csa with ideal charge injection" ".param charge=${injected_fc}f"] \
        {out_1 out_2 out_3 out_4 out_5 out_6 out_7 reset_1 reset_2 reset_3 reset_4 reset_5 reset_6 reset_7}]
    set parameters [model::parameters $synapse $bitline $gain $csa $injected_fc]

    set cycles [model::cycles $model::sequence]
    set modelled [model::records [model::run $root $work $cycles $parameters]]
    set column [simulate column "model: column for the model's sequence" [model::column_deck $cycles]]
    set simulated [model::column_records $column [model::totals $cycles]]
    set agreement [model::agreement $modelled $simulated]
} message]} {
    puts stderr $message
    exit 1
}

dict for {name value} $parameters {
    puts [format "%s = %.6g" $name $value]
}
foreach modelled $modelled simulated $simulated {
    lassign $modelled range total model_out model_level
    lassign $simulated - - column_out column_level
    puts [format "range %d, %2d counts: model %.5f V from %.5f V, column %.5f V from %.5f V" \
        $range $total $model_out $model_level $column_out $column_level]
}
puts [format "max_error_mv = %.4f" [dict get $agreement max_error_mv]]
puts [format "max_step_error_mv = %.4f" [dict get $agreement max_step_error_mv]]
puts "worst_count = [dict get $agreement worst_count]"
puts "worst_range = [dict get $agreement worst_range]"
