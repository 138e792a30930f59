set root [pwd]
source [file join $root scripts model.tcl]

set work [file join $root build model]
file mkdir $work
set lsb_v 0.0625

# a fine cycle for each pattern of w and in after the lead-in
set cycles {{0 0 0}}
for {set pattern 0} {$pattern < 65536} {incr pattern} {
    lappend cycles [list 0 [expr {$pattern & 0xff}] [expr {$pattern >> 8}]]
}

if {[catch {
    set records [model::records [model::run $root $work $cycles]]
    set summary [model::line_errors $records $lsb_v]
} message]} {
    puts stderr $message
    exit 1
}

puts "fine range, every pattern of in and w, model with its nominal parameters"
dict for {count lowest} [lsort -stride 2 -integer [dict get $summary lowest]] {
    puts [format "count %d: error %.4f to %.4f mV" $count $lowest [dict get $summary highest $count]]
}
set worst_mv [dict get $summary worst_mv]
set worst_index [dict get $summary worst_index]
lassign [lindex $cycles [expr {$worst_index + 1}]] range inputs weights
puts [format "worst_error_mv = %.4f" $worst_mv]
puts [format "worst_error_count = %.5f" [expr {$worst_mv / (1e3 * $lsb_v)}]]
puts [format "worst pattern: w %08b, in %08b, %d counts" $weights $inputs [lindex $records $worst_index 1]]
