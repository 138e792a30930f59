set root [pwd]
source [file join $root scripts ngspice.tcl]
source [file join $root scripts bisect.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set"
        exit 2
    }
}

set supply $env(SIGNOFF_VDD)
set reference 1.15
set ideal_full [expr {$reference - 0.5}]
set ideal_zero $reference
set resolution 0.0005

# cycle 0 is a lead-in, because the operating point leaves the integrator
# open and one reset from it does not always settle the boost loops;
# fine: cycle 1 holds count 8, cycle 2 count 0; wide: cycles 1 to 4 hold
# 8 counts each, cycles 5 to 8 none
set runs {
    fine {wide_level 0 data_end 1.05u switch 1.05u stop 1.5u full_at 0.995u zero_at 1.495u}
    wide {wide_level 1 data_end 2.55u switch 2.55u stop 4.5u full_at 2.495u zero_at 4.495u}
}

set deck [file join $env(SIGNOFF_DIR) threshold.sp]
set channel [open $deck w]
puts $channel "threshold search
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include [file join $root bench column_fixture.spice]

.param threshold_full=$ideal_full threshold_zero=$ideal_zero
.param wide_level=0 data_end=1.05u switch=1.05u

vw wset 0 {vdd}
vin in_source 0 pwl(0 0 0.55u 0 0.551u {vdd} {data_end} {vdd} {data_end + 1n} 0)"
foreach bit {0 1 2 3 4 5 6 7} {
    puts $channel "rw$bit wset w$bit 1k\nrin$bit in_source in$bit 1k"
}
puts $channel "
vth thresh_source 0 pwl(0 {threshold_full} {switch} {threshold_full} {switch + 1n} {threshold_zero})
rth thresh_source vthresh 1k
cth vthresh 0 2p

vrange range_source 0 {wide_level * vdd}
rrange range_source range_wide 1k
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k
.save v(act) v(act_valid)
.end"
close $channel

set spice [ngspice::start $deck]

proc level {text name} {
    expr {[ngspice::value $text $name] > $::supply / 2.0 ? 1 : 0}
}

# decisions at the full-scale and zero thresholds of one run
proc decide {range thresholds} {
    global spice runs
    set run [dict get $runs $range]
    lassign $thresholds full zero
    ngspice::send $spice "alterparam threshold_full = $full"
    ngspice::send $spice "alterparam threshold_zero = $zero"
    foreach name {wide_level data_end switch} {
        ngspice::send $spice "alterparam $name = [dict get $run $name]"
    }
    ngspice::send $spice reset
    ngspice::send $spice "tran 5n [dict get $run stop]"
    set decisions {}
    foreach which {full zero} {
        set at [dict get $run ${which}_at]
        set text [ngspice::send $spice "meas tran act_sample find v(act) at=$at"]
        append text \n [ngspice::send $spice "meas tran valid_sample find v(act_valid) at=$at"]
        if {![level $text valid_sample]} {
            error "$range: act_valid low at $at"
        }
        lappend decisions [level $text act_sample]
    }
    return $decisions
}

if {[catch {
    set fine [bisect::trips {decide fine} \
        [list [expr {$ideal_full - 0.016}] [expr {$ideal_zero - 0.016}]] \
        [list [expr {$ideal_full + 0.016}] [expr {$ideal_zero + 0.016}]] $resolution high]
    # the zero-count search gets 8 mV, because three held resets add their
    # injection to the wide result and not to the fine one
    lassign $fine fine_full fine_zero
    set wide [bisect::trips {decide wide} \
        [list [expr {$fine_full - 0.004}] [expr {$fine_zero - 0.008}]] \
        [list [expr {$fine_full + 0.004}] [expr {$fine_zero + 0.008}]] $resolution high]
} message]} {
    ngspice::stop $spice
    puts stderr $message
    exit 1
}
ngspice::stop $spice

lassign $wide wide_full wide_zero
puts [format "fine_error_mv = %.4f" [expr {1000 * ($fine_full - $ideal_full)}]]
puts [format "wide_error_mv = %.4f" [expr {1000 * ($wide_full - $ideal_full)}]]
puts [format "fine_zero_error_mv = %.4f" [expr {1000 * ($fine_zero - $ideal_zero)}]]
puts [format "wide_zero_error_mv = %.4f" [expr {1000 * ($wide_zero - $ideal_zero)}]]
