# drawing primitives of the block scripts, in um on the 5 nm grid
# they draw where they are told: no cell is made here and nothing is routed

proc um {value} {
    format %.3fum [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a box by its centre and half sizes
proc pad {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# straight wires by their centre lines
proc hwire {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# vias: a cut between two layers, with a pad on each given by half sizes; a pad of "-"
# is left to what lies there already, such as a device's local interconnect
array set cuts {
    mcon {li m1 0.085}
    via1 {m1 m2 0.13}
    via2 {m2 m3 0.14}
    via3 {m3 m4 0.16}
    via4 {m4 m5 0.59}
}
array set pads {
    mcon {- {0.115 0.145}}
    via1 {{0.16 0.16} {0.16 0.16}}
    via2 {{0.185 0.185} {0.185 0.185}}
    via3 {{0.19 0.19} {0.19 0.19}}
    via4 {{0.59 0.59} {0.71 0.71}}
}

# a block's own pads for a cut
proc pads {cut below above} {
    set ::pads($cut) [list $below $above]
}

proc via {cut x y {below {}} {above {}}} {
    lassign $::cuts($cut) lower upper half
    lassign $::pads($cut) b a
    if {$below ne {}} {set b $below}
    if {$above ne {}} {set a $above}
    if {$b ne "-"} {pad $lower $x $y {*}$b}
    if {$a ne "-"} {pad $upper $x $y {*}$a}
    pad $cut $x $y $half $half
}

# cuts stacked on one point, lowest first
proc stack {x y args} {
    foreach cut $args {via $cut $x $y}
}

# a kit device from Magic's own generator, made at a point (where a guard ring's centre
# line starts); the parameters are the generator's keys and values
proc device {name kind x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args
    bounds $name
}

# bounding box of a placed cell, and a move of its lower left corner to a point
proc bounds {name} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]
}

proc place {name x y} {
    select cell $name
    move to [um $x] [um $y]
    select clear
}

# a label on a metal at a point, made a port of the cell
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# the cell written to build/gds, kept only where every port is labelled; Magic exits 0
# after a Tcl error in batch, so the Makefile takes a missing GDS for the failure
proc write_cell {cell ports} {
    file mkdir build/gds
    gds write build/gds/$cell.gds
    set missing {}
    foreach name $ports {
        if {[port $name index] eq ""} {
            lappend missing $name
        }
    }
    if {![file exists build/gds/$cell.gds] || [llength $missing]} {
        puts stderr "layout/$cell.tcl: no GDS, or ports missing: $missing"
        file delete -force build/gds/$cell.gds
        exit 1
    }
}
