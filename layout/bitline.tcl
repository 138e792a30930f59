# device sizes from xschem/synapse.sch, all at the 0.15 um minimum length
set size(nand_p)   0.42    ;# xm1 xm2 xm3, parallel pull-ups of the select gate
set size(nand_n)   0.65    ;# xm4 xm5 xm6, the series stack
set size(inv_p)    0.65    ;# xm7
set size(inv_n)    0.42    ;# xm8
set size(plate)    1       ;# xm9..xm12, a few kohm against 20 fF at ss_cold
set size(unit)     3.01    ;# the csa's feedback unit, so that a count keeps its ratio to Cf

drc off
load bitline -force

source layout/draw.tcl

# magic exits 0 on a Tcl error, so a failed run must not leave the last layout behind
file delete -force build/gds/bitline.gds

# rows: the csa's unit pitch, whose 1.32 um between bottom plates clears the 1.2 um rule
set pitch 4.61
set rows 64
set synapses 8

# columns: left buses, six device columns, plate buses, then the units
set x_vss 0.9
set x_vdd 1.8
set x_drive 2.6
set x_dev0 3.9
set dev_pitch 2.4    ;# the rings' select implants 0.4 um apart
for {set i 1} {$i <= 6} {incr i} { set xd($i) [expr {$x_dev0 + ($i - 1) * $dev_pitch}] }
for {set i 1} {$i < 6} {incr i} { set xm($i) [expr {$xd($i) + $dev_pitch / 2.0}] }
set x_hi [expr {$xd(6) + 1.6}]
set x_lo [expr {$x_hi + 0.8}]
set x_unit [expr {$x_lo + 1.4}]   ;# a synapse's plate 1.34 um from the plate_lo bus, which Magic counts unrelated
set cx [expr {$x_unit + 2.435}]
set x_bl [expr {$cx - 0.73}]

set y_dummy 3.8   ;# the bl pin's metal3 1.34 um below the low dummy's MIM
proc row_y {k} { expr {$::y_dummy + ($k + 1) * $::pitch} }
set y_bottom 0.0

# devices: the generator's ring corner sits at the given point, the gate at x + 0.79;
# nmos have the gate contact on top, pmos below, both facing the channel
proc nmos {name x y_gate w} {
    set y [expr {$y_gate - 0.75 - $w}]
    device $name nfet_01v8 [expr {$x - 0.79}] $y w $w l 0.15 nf 1 topc 1 botc 0
    set ::ring($name) $y
    set ::diff($name) [list [expr {$y + 0.475}] [expr {$y + 0.475 + $w}]]
}
proc pmos {name x y_gate w} {
    set y [expr {$y_gate - 0.515}]
    device $name pfet_01v8 [expr {$x - 0.79}] $y w $w l 0.15 nf 1 topc 0 botc 1
    set ::ring($name) [expr {$y + 0.835 + $w + 0.475}]
    set ::diff($name) [list [expr {$y + 0.835}] [expr {$y + 0.835 + $w}]]
}
proc low {name} { lindex $::diff($name) 0 }
proc high {name} { lindex $::diff($name) 1 }

# a drain or source strip to a supply rail through its ring, which it ties there
proc supply {name x rail} {
    via mcon $x $::ring($name)
    set from [expr {$rail > $::ring($name) ? [high $name] : [low $name]}]
    vwire m1 $x $from $rail 0.23
    via via1 $x $rail
}

# a ring tied on the side away from its gate contact
proc tie {name x rail} {
    via mcon $x $::ring($name)
    vwire m1 $x $::ring($name) $rail 0.23
    via via1 $x $rail
}

# a metal1 bridge between strips, or a jog from a strip to a line between columns
proc bridge {y x1 x2} { hwire m1 $y $x1 $x2 0.23 }

# metal3 against a bottom plate's side, as tall as the plate: Magic takes a shorter piece's
# edges for unrelated metal3 within 1.34 um of the MIM
proc plate_edge {x1 x2 y} {
    rect m3 $x1 [expr {$y - 1.705}] [expr {$x2 + 0.2}] [expr {$y + 1.705}]
}

# one synapse beside its unit row, over two rows

proc synapse {k} {
    global xd xm x_vss x_vdd x_drive x_hi x_lo x_unit size
    set base [expr {[row_y [expr {2 * $k}]] - 2.305}]
    set y_vss [expr {$base + 0.35}]
    set y_vdd [expr {$base + 6.7}]
    set y_ngate [expr {$base + 2.65}]
    set y_pgate [expr {$base + 4.215}]
    set t1 [expr {$base + 2.85}]
    set t2 [expr {$base + 3.5}]
    set t3 [expr {$base + 4.05}]

    # pull-ups, inverter and plate switches above; the stack, inverter and plate switches below
    foreach i {1 2 3 4 5 6} w [list $size(nand_p) $size(nand_p) $size(nand_p) $size(inv_p) $size(plate) $size(plate)] {
        pmos p${k}_$i $xd($i) $y_pgate $w
    }
    foreach i {1 2 3 4 5 6} w [list $size(nand_n) $size(nand_n) $size(nand_n) $size(inv_n) $size(plate) $size(plate)] {
        nmos n${k}_$i $xd($i) $y_ngate $w
    }
    set nwell_top [expr {[high p${k}_5] + 0.74}]
    rect nwell [expr {$xd(1) - 1.055}] [expr {$y_pgate - 0.78}] [expr {$xd(6) + 1.055}] $nwell_top

    # supply rails
    hwire m2 $y_vss $x_vss [expr {$xd(6) + 0.5}] 0.4
    hwire m2 $y_vdd $x_vdd [expr {$xd(6) + 0.5}] 0.4
    via via2 $x_vss $y_vss
    via via2 $x_vdd $y_vdd
    foreach i {1 3 4} { supply p${k}_$i [expr {$xd($i) - 0.22}] $y_vdd }
    supply p${k}_2 [expr {$xd(2) + 0.22}] $y_vdd
    foreach i {5 6} { tie p${k}_$i $xd($i) $y_vdd }
    foreach i {1 4} { supply n${k}_$i [expr {$xd($i) - 0.22}] $y_vss }
    foreach i {2 3 5 6} { tie n${k}_$i $xd($i) $y_vss }

    # gates joined across the channel
    for {set i 1} {$i <= 6} {incr i} { vwire m1 $xd($i) $y_ngate $y_pgate 0.23 }

    # select_b: the pull-ups and the stack to the inverter and the high pmos and low nmos switches
    set y_sb [expr {([low p${k}_1] + [high p${k}_1]) / 2.0}]
    bridge $y_sb [expr {$xd(1) + 0.22}] [expr {$xd(2) - 0.22}]
    bridge $y_sb [expr {$xd(3) + 0.22}] $xm(3)
    via via1 $xm(1) $y_sb
    via via1 $xm(3) $y_sb
    hwire m2 $y_sb $xm(1) $xm(3)
    set y_sbn [expr {([low n${k}_3] + [high n${k}_3]) / 2.0}]
    bridge $y_sbn [expr {$xd(3) + 0.22}] $xm(3)
    vwire m1 $xm(3) $y_sbn $y_sb 0.23
    hwire m2 $t1 $xm(3) $xd(5)
    foreach x [list $xm(3) $xd(4) $xd(5)] { via via1 $x $t1 }

    # the stack
    bridge $y_sbn [expr {$xd(1) + 0.22}] [expr {$xd(2) - 0.22}]
    bridge $y_sbn [expr {$xd(2) + 0.22}] [expr {$xd(3) - 0.22}]

    # select: the inverter to the low pmos and high nmos switches
    set y_sp [expr {([low p${k}_4] + [high p${k}_4]) / 2.0}]
    set y_sn [expr {([low n${k}_4] + [high n${k}_4]) / 2.0}]
    bridge $y_sp [expr {$xd(4) + 0.22}] $xm(4)
    bridge $y_sn [expr {$xd(4) + 0.22}] $xm(4)
    vwire m1 $xm(4) $y_sn $y_sp 0.23
    hwire m2 $t2 $xm(4) $xd(6)
    foreach x [list $xm(4) $xd(6)] { via via1 $x $t2 }

    # plate: the four switches' inner strips, and on to the unit's bottom plate
    set y_pp [expr {([low p${k}_5] + [high p${k}_5]) / 2.0}]
    set y_pn [expr {([low n${k}_5] + [high n${k}_5]) / 2.0}]
    bridge $y_pp [expr {$xd(5) + 0.22}] [expr {$xd(6) - 0.22}]
    bridge $y_pn [expr {$xd(5) + 0.22}] [expr {$xd(6) - 0.22}]
    vwire m1 $xm(5) $y_pn $y_pp 0.23
    via via1 $xm(5) $t1
    hwire m2 $t1 $xm(5) [expr {$x_unit - 0.3}]
    via via2 [expr {$x_unit - 0.3}] $t1
    plate_edge [expr {$x_unit - 0.55}] $x_unit [expr {$base + 2.305}]

    # plate levels: high pmos and nmos strips on their outer sides, low likewise
    foreach name [list p${k}_5 n${k}_6 p${k}_6 n${k}_5] x [list [expr {$xd(5) - 0.22}] [expr {$xd(6) + 0.22}] [expr {$xd(6) + 0.22}] [expr {$xd(5) - 0.22}]] \
        bus [list $x_hi $x_hi $x_lo $x_lo] end {0 1 1 0} {
        set y [expr {$end ? [high $name] - 0.16 : [low $name] + 0.16}]
        via via1 $x $y
        hwire m2 $y $x $bus 0.3
        via via2 $bus $y
    }

    # in, w and drive to their gates
    hwire m2 $t1 0 $xd(1) 0.3
    hwire m2 $t2 0 $xd(2) 0.3
    hwire m2 $t3 $x_drive $xd(3) 0.3
    via via1 $xd(1) $t1
    via via1 $xd(2) $t2
    via via1 $xd(3) $t3
    via via2 $x_drive $t3
    pin in$k metal2 0.15 $t1
    pin w$k metal2 0.15 $t2
}

for {set k 0} {$k < $synapses} {incr k} { synapse $k }

# units, with a mirrored dummy at each end: its top-plate contact then lies clear of the bl strap,
# under the shield below

proc unit {name y} {
    device $name cap_mim_m3_1 $::x_unit [expr {$y - 1.705}] w $::size(unit) l $::size(unit) ccov 12
}

for {set r 0} {$r < $rows} {incr r} {
    unit c$r [row_y $r]
    if {$r % 2 || $r >= 2 * $synapses} {
        plate_edge [expr {$x_lo - 0.2}] $x_unit [row_y $r]
    }
}

foreach name {dummy_low dummy_high} r [list -1 $rows] {
    set y [row_y $r]
    unit $name $y
    select cell $name
    sideways
    select clear
    plate_edge [expr {$cx + 2.435}] [expr {$cx + 3.3}] $y
    via via3 [expr {$cx + 2.85}] $y
    plate_edge [expr {$x_unit - 0.55}] $x_unit $y
    via via2 [expr {$x_unit - 0.3}] $y
    hwire m2 $y $x_vss [expr {$x_unit - 0.3}] 0.3
    via via2 $x_vss $y
}

# vss shield on metal4 over the column, cut as the csa's array is, so that each unit's strap
# sees its bottom plate as a feedback unit does; the dummies' top plates join it
set sheet_low [expr {[row_y -1] - 2.205}]
set strap_top [expr {[row_y $rows] + 1.31}]
rect m4 [expr {$cx - 2.8}] $sheet_low [expr {$cx + 3.2}] [expr {[row_y $rows] + 2.205}]
proc hole {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase m4
}
hole [expr {$x_bl - 0.565}] [expr {$sheet_low - 0.1}] [expr {$x_bl + 0.565}] [expr {$strap_top + 0.415}]
for {set r 0} {$r < $rows} {incr r} {
    hole [expr {$cx + 1.535}] [expr {[row_y $r] - 2.045}] [expr {$cx + 2.815}] [expr {[row_y $r] + 2.045}]
}

# bl: one metal4 strap over every top-plate contact, down to its pin on metal3
set y_pin [expr {$y_bottom + 0.4}]
vwire m4 $x_bl $y_pin $strap_top 0.3
via via3 $x_bl $y_pin {0.3 0.4} {0.2 0.2}
pin bl metal3 $x_bl $y_pin

# buses, pins at the foot
set y_synapses [expr {[row_y [expr {2 * $synapses}]] - 2.305}]
vwire m3 $x_vss $y_bottom [expr {[row_y $rows] + 0.4}] 0.6
vwire m3 $x_vdd $y_bottom $y_synapses 0.6
vwire m3 $x_drive $y_bottom $y_synapses 0.4
vwire m3 $x_hi $y_bottom $y_synapses 0.4
vwire m3 $x_lo $y_bottom [expr {[row_y [expr {$rows - 1}]] + 0.5}] 0.4
foreach name {vss vdd drive plate_hi plate_lo} x [list $x_vss $x_vdd $x_drive $x_hi $x_lo] {
    pin $name metal3 $x [expr {$y_bottom + 0.2}]
}

box values 0 0 0 0
set ports {drive plate_lo plate_hi bl vdd vss}
for {set k 0} {$k < $synapses} {incr k} { lappend ports in$k w$k }
write_cell bitline $ports
quit -noprompt
