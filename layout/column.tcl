drc off
gds readonly true

source layout/draw.tcl

# magic exits 0 on a Tcl error, so a failed run must not leave the last layout behind
file delete -force build/gds/column.gds

foreach cell {bitline csa bias comparator column_control} {
    gds read build/gds/$cell.gds
}

# outlines and label spots of the blocks, in their own frames

proc microns {values} {
    lmap value $values { expr {$value * 0.005} }
}

# the routed logic carries its die area as a fixed outline, which getcell places by
foreach cell {bitline csa bias comparator column_control} {
    load $cell
    select top cell
    set outline($cell) [microns [box values]]
    select clear
    set fixed [property FIXED_BBOX]
    if {$fixed ne {}} { set outline($cell) [microns $fixed] }
}

proc extent {cell} {
    lassign $::outline($cell) x1 y1 x2 y2
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

# placement, by the lower left corner of each outline; the bias is mirrored so that
# its pins face the left channel
set left 16.5
set x_logic [expr {$left + 63.5}]
set y_logic 9.6
set axis [expr {$x_logic + 46.75}]   ;# the comparator's clock column, just right of the logic
set y_lower [expr {$y_logic + 48.0}]

lassign $outline(comparator) x1 y1 x2 y2
set corner(comparator) [list [expr {$axis + $x1}] $y_lower]
set corner(bias) [list $left $y_lower]
set corner(column_control) [list $x_logic $y_logic]
set y_csa [expr {$y_lower + [lindex [extent comparator] 1] + 3.0}]
set corner(csa) [list $left $y_csa]
set csa_top [expr {$y_csa + [lindex [extent csa] 1]}]
set mirrored {bias}

# a label of a placed block, in the column's frame
proc at {cell label} {
    load $cell
    box values 0 0 0 0
    findlabel $label
    lassign [microns [box values]] x1 y1 x2 y2
    if {$x1 == 0 && $y1 == 0 && $x2 == 0 && $y2 == 0} {
        error "no label $label in $cell"
    }
    # a point label comes back as a box one unit wide, a pin label as its pin's box
    set x [expr {$x2 - $x1 > 0.006 ? ($x1 + $x2) / 2.0 : $x1}]
    set y [expr {$y2 - $y1 > 0.006 ? ($y1 + $y2) / 2.0 : $y1}]
    lassign $::outline($cell) x1 y1 x2 y2
    lassign $::corner($cell) cx cy
    if {$cell in $::mirrored} {
        set x [expr {$cx + $x2 - $x}]
    } else {
        set x [expr {$cx + $x - $x1}]
    }
    list $x [expr {$cy + $y - $y1}]
}

# the bitline stands on the csa with their bl pins in line
lassign [at csa bl] x_bl
set corner(bitline) [list 0 0]
lassign [at bitline bl] bl_local
set corner(bitline) [list [expr {$x_bl - $bl_local}] [expr {$csa_top + 5.1}]]
set y_bitline [lindex $corner(bitline) 1]

# every pin spot, read before drawing
foreach {cell labels} {
    csa {bl gate ref out rst hold wide vbn vbp vcn vcp vdd vss}
    bias {ibias vbn vbp vcn vcp vbc vdd vss}
    comparator {inp inn ref az clk vbc dec vdd vss}
    column_control {phi_rst phi_int phi_dec range_wide rst_n dec rst hold wide drive clk act act_valid VDD VSS}
    bitline {in0 in1 in2 in3 in4 in5 in6 in7 w0 w1 w2 w3 w4 w5 w6 w7 drive plate_lo plate_hi bl vdd vss}
} {
    foreach label $labels {
        set spot($cell,$label) [at $cell $label]
    }
}
proc x {cell label} { lindex $::spot($cell,$label) 0 }
proc y {cell label} { lindex $::spot($cell,$label) 1 }

load column -force
foreach cell {bitline csa bias comparator column_control} {
    lassign $corner($cell) x y
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell {*}[expr {$cell in $mirrored ? "h" : ""}]
    identify x$cell
}
select clear

# joins

# a horizontal metal2 stub from a lane to a pin, with its cut onto the lane
proc tap {lane y x_pin {width 0.3} {cut via2}} {
    hwire m2 $y $lane $x_pin $width
    via $cut $lane $y
}

# supply stubs take three cuts
proc supply_tap {lane y x_pin} {
    hwire m2 $y $lane $x_pin 0.8
    foreach dx {-0.6 0 0.6} { via via2 [expr {$lane + $dx}] $y }
}

# left channel: the lines of the bottom pins, then the bias lines
foreach {net x} {
    vdd 1.5 vss 4.0 ibias 5.8 vsum_ref 6.8 vplate_lo 8.0 vplate_hi 9.3
    vbc 10.5 out 11.5 vbp 12.5 vcp 13.5 vbn 14.5 vcn 15.5
} {
    set lane($net) $x
}

# bitline gap, between the csa and the bitline
set gap(vss) [expr {$csa_top + 1.0}]
set gap(vdd) [expr {$csa_top + 2.0}]
set gap(drive) [expr {$csa_top + 2.8}]
set gap(plate_hi) [expr {$csa_top + 3.5}]
set gap(plate_lo) [expr {$csa_top + 4.2}]

# comparator supplies, between the comparator and the csa
set y_cmp_top [expr {$y_lower + [lindex [extent comparator] 1]}]
set y_cmp_vdd [expr {$y_cmp_top + 0.9}]
set y_cmp_vss [expr {$y_cmp_top + 2.0}]

# band above the bias, across to the middle channel
set band(out) [expr {$y_lower + [lindex [extent bias] 1] + 1.5}]
set band(vbc) [expr {$band(out) + 1.0}]
set x_bias_right [expr {$left + [lindex [extent bias] 0]}]
set middle(az) [expr {$x_bias_right + 1.55}]
set middle(vbc) [expr {$middle(az) + 1.3}]
set middle(out) [expr {$middle(vbc) + 1.3}]

# supplies: two wide lanes up the left edge
vwire m3 $lane(vdd) 0 [expr {$gap(vdd) + 0.6}] 2.0
vwire m3 $lane(vss) 0 [expr {$gap(vss) + 0.6}] 2.0
supply_tap $lane(vdd) [y csa vdd] [expr {[x csa vdd] + 0.4}]
supply_tap $lane(vss) [y csa vss] [expr {[x csa vss] + 0.4}]
tap $lane(vdd) [y bias vdd] [x bias vdd]
tap $lane(vss) [y bias vss] [x bias vss]
supply_tap $lane(vdd) $gap(vdd) [x bitline vdd]
supply_tap $lane(vss) $gap(vss) [x bitline vss]

# the comparator's supply columns, left of its axis, raised to the stubs
set x_cmp_vdd [expr {2 * $axis - [x comparator vdd]}]
set x_cmp_vss [x comparator vss]
supply_tap $lane(vdd) $y_cmp_vdd $x_cmp_vdd
supply_tap $lane(vss) $y_cmp_vss $x_cmp_vss
vwire m3 $x_cmp_vdd [expr {$y_cmp_top - 0.5}] $y_cmp_vdd 0.6
vwire m3 $x_cmp_vss [expr {$y_cmp_top - 0.5}] $y_cmp_vss 0.6
via via2 $x_cmp_vdd $y_cmp_vdd
via via2 $x_cmp_vss $y_cmp_vss

# the logic's power straps, carried on metal5 to the lanes
foreach net {vdd vss} label {VDD VSS} {
    set y [y column_control $label]
    hwire m5 $y [expr {$lane($net) - 0.8}] [x column_control $label] 1.6
    via via3 $lane($net) $y
    via via4 $lane($net) $y
}

# bitline supply, plate and drive drops
foreach net {vss vdd drive plate_hi plate_lo} width {0.6 0.6 0.4 0.4 0.4} {
    set x [x bitline $net]
    vwire m3 $x $gap($net) [expr {$y_bitline + 0.3}] $width
    via via2 $x $gap($net)
}
foreach net {plate_lo plate_hi} {
    vwire m3 $lane(v$net) 0 $gap($net) 0.8
    hwire m2 $gap($net) $lane(v$net) [x bitline $net] 0.4
    via via2 $lane(v$net) $gap($net)
}

# bl: the csa's input gate joined to bl, and bl up to the bitline
hwire m3 [y csa gate] [x csa gate] [x csa bl] 0.3
vwire m3 [x csa bl] [expr {$csa_top - 0.3}] [expr {$y_bitline + 0.5}] 0.4

# bias lines
foreach net {vbp vcp vbn vcn} {
    vwire m3 $lane($net) [y bias $net] [y csa $net] 0.4
    tap $lane($net) [y bias $net] [x bias $net]
    tap $lane($net) [y csa $net] [x csa $net]
}
vwire m3 $lane(ibias) 0 [y bias ibias] 0.4
tap $lane(ibias) [y bias ibias] [x bias ibias]

# vbc and out across the band to the comparator's left side
vwire m3 $lane(vbc) [y bias vbc] $band(vbc) 0.4
tap $lane(vbc) [y bias vbc] [x bias vbc]
tap $lane(vbc) $band(vbc) $middle(vbc)
via via2 $middle(vbc) $band(vbc)
vwire m3 $middle(vbc) [y comparator vbc] $band(vbc) 0.4
tap $middle(vbc) [y comparator vbc] [x comparator vbc]

vwire m3 $lane(out) $band(out) [y csa out] 0.4
tap $lane(out) [y csa out] [x csa out] 0.4
tap $lane(out) $band(out) $middle(out)
via via2 $middle(out) $band(out)
vwire m3 $middle(out) [y comparator inp] $band(out) 0.4
tap $middle(out) [y comparator inp] [x comparator inp]

# vsum_ref up to the csa
vwire m3 $lane(vsum_ref) 0 [y csa ref] 0.4
tap $lane(vsum_ref) [y csa ref] [x csa ref]

# bottom channel: metal3 tracks under the logic, metal2 drops, vsum_ref on metal4
set k 0
foreach net {vsum_ref vthresh phi_rst phi_int phi_dec range_wide rst_n dec rst wide} {
    set track($net) [expr {1.2 + 0.8 * $k}]
    incr k
}

# bottom pins right of the left channel, in the datasheet's order
set k 0
foreach net {vthresh phi_rst phi_int phi_dec range_wide rst_n} {
    set foot($net) [expr {20.0 + 2.0 * $k}]
    incr k
}

# comparator's right side: the lowest pin takes the innermost drop
set x_cmp_right [expr {$axis + [lindex [extent comparator] 0] / 2.0}]
foreach net {vthresh vsum_ref dec} label {inn ref dec} k {0 1 2} {
    set x [expr {$x_cmp_right + 0.8 + $k}]
    set drop($net) $x
    hwire m2 [y comparator $label] [x comparator $label] $x 0.3
    vwire m2 $x $track($net) [y comparator $label] 0.3
    via via2 $x $track($net)
}
via via3 $drop(vsum_ref) $track(vsum_ref)
pad m3 $drop(vsum_ref) $track(vsum_ref) 0.25 0.25
hwire m4 $track(vsum_ref) $lane(vsum_ref) $drop(vsum_ref) 0.3
via via3 $lane(vsum_ref) $track(vsum_ref)

# logic pins on the bottom edge, down to their tracks
foreach net {phi_rst range_wide rst dec phi_dec rst_n wide} {
    set x [x column_control $net]
    vwire m2 $x $track($net) [y column_control $net] 0.14
    via via2 $x $track($net)
}

# logic pins on the right edge
foreach net {act_valid clk drive phi_int hold} {
    set y [y column_control $net]
    set x_pin [x column_control $net]
    switch $net {
        act_valid { set x [expr {$axis + 1.25}] }
        clk { set x $axis }
        phi_int { set x [expr {$axis + 2.45}] }
        default { set x {} }
    }
    if {$x ne {}} { hwire m3 $y $x_pin $x 0.3 }
    set edge($net) $y
}

# right channel beside the csa, on metal4
set x_csa_right [expr {$left + [lindex [extent csa] 0]}]
foreach net {drive hold rst wide} k {0 1 2 3} {
    set lane($net) [expr {$x_csa_right + 0.93 + $k}]
}
set width [expr {$lane(wide) + 1.0}]

# clk up the comparator's axis
via via3 $axis $edge(clk)
vwire m4 $axis $edge(clk) [expr {[y comparator clk] + 0.025}] 0.3
via via3 $axis [expr {[y comparator clk] + 0.025}]

# act straight down; act_valid and phi_int dropped right of the logic
vwire m2 [x column_control act] 0 [y column_control act] 0.14
set foot(act) [x column_control act]
set foot(act_valid) [expr {$axis + 1.25}]
via via2 $foot(act_valid) $edge(act_valid)
vwire m2 $foot(act_valid) 0 $edge(act_valid) 0.3
set x_phi_int [expr {$axis + 2.45}]
via via2 $x_phi_int $edge(phi_int)
vwire m2 $x_phi_int $track(phi_int) $edge(phi_int) 0.3
via via2 $x_phi_int $track(phi_int)
hwire m3 $track(phi_int) $foot(phi_int) $x_phi_int 0.3

# tracks to the bottom pins
foreach net {phi_rst range_wide phi_dec rst_n} {
    hwire m3 $track($net) $foot($net) [x column_control $net] 0.3
}
hwire m3 $track(vthresh) $foot(vthresh) $drop(vthresh) 0.3
foreach net {vthresh phi_rst phi_int phi_dec range_wide rst_n} {
    via via2 $foot($net) $track($net)
    vwire m2 $foot($net) 0 $track($net) 0.3
}

# dec from the comparator to the logic
hwire m3 $track(dec) [x column_control dec] $drop(dec) 0.3

# rst, hold and wide to the csa through the right channel
hwire m3 $track(rst) [expr {$x_logic - 2.0}] $lane(rst) 0.3
hwire m3 $track(wide) [x column_control wide] $lane(wide) 0.3
hwire m3 $edge(hold) [x column_control hold] $lane(hold) 0.3
foreach net {rst wide} { via via3 $lane($net) $track($net) }
via via3 $lane(hold) $edge(hold)
foreach net {rst hold wide} from [list $track(rst) $edge(hold) $track(wide)] {
    vwire m4 $lane($net) $from [y csa $net] 0.3
    stack $lane($net) [y csa $net] via2 via3
    pad m3 $lane($net) [y csa $net] 0.25 0.25
    hwire m2 [y csa $net] [x csa $net] $lane($net) 0.3
}

# drive up the right channel to the bitline
hwire m3 $edge(drive) [x column_control drive] $lane(drive) 0.3
via via3 $lane(drive) $edge(drive)
vwire m4 $lane(drive) $edge(drive) $gap(drive) 0.3
stack $lane(drive) $gap(drive) via2 via3
pad m3 $lane(drive) $gap(drive) 0.25 0.25
hwire m2 $gap(drive) [x bitline drive] $lane(drive) 0.3

# rst also to the comparator's az, round the left of the logic and over it
set x_around [expr {$x_logic - 2.0}]
set y_over [expr {$y_logic + [lindex [extent column_control] 1] + 1.4}]
via via3 $x_around $track(rst)
vwire m4 $x_around $track(rst) $y_over 0.3
via via3 $x_around $y_over
hwire m3 $y_over $x_around [expr {$middle(az) + 0.15}] 0.3
vwire m3 $middle(az) [expr {$y_over - 0.15}] [y comparator az] 0.3
tap $middle(az) [y comparator az] [x comparator az]

# in and w out to the left edge
for {set k 0} {$k < 8} {incr k} {
    foreach net [list in$k w$k] {
        hwire m2 [y bitline $net] 0 [x bitline $net] 0.3
    }
}

# pins, in the order of the column's ports
set height [expr {$y_bitline + [lindex [extent bitline] 1]}]
foreach net {vdd vss ibias vsum_ref vplate_lo vplate_hi} {
    pin $net metal3 $lane($net) 0.2
}
foreach net {vthresh phi_rst phi_int phi_dec range_wide rst_n} {
    pin $net metal2 $foot($net) 0.2
}
for {set k 0} {$k < 8} {incr k} { pin in$k metal2 0.2 [y bitline in$k] }
for {set k 0} {$k < 8} {incr k} { pin w$k metal2 0.2 [y bitline w$k] }
pin act metal2 $foot(act) 0.2
pin act_valid metal2 $foot(act_valid) 0.2

box values 0 0 0 0
set ports {vdd vss ibias vsum_ref vplate_lo vplate_hi vthresh phi_rst phi_int phi_dec range_wide rst_n}
for {set k 0} {$k < 8} {incr k} { lappend ports in$k }
for {set k 0} {$k < 8} {incr k} { lappend ports w$k }
lappend ports act act_valid
write_cell column $ports
quit -noprompt
