# device sizes from xschem/comparator.sch: total width, length, fingers
set size(pair)      {220 0.5 22}    ;# xm1 xm2, nfet_01v8_lvt
set size(cascode)   {40 0.35 4}     ;# xm27 xm28, nfet_01v8_lvt
set size(tail)      {4 1 1}         ;# xm3
set size(clock)     {1 0.5 1}       ;# xm4
set size(latch_in)  {8 1 2}         ;# xm5 xm6
set size(latch_n)   {16 1 4}        ;# xm7 xm8
set size(latch_p)   {8 1 2}         ;# xm9 xm10
set size(precharge) {0.5 0.15 1}    ;# xm11 xm12 xm13 xm14
set size(sr_p)      {1 0.15 1}      ;# xm15 xm17 xm19 xm20 xm23 xm24
set size(sr_n)      {0.5 0.15 1}    ;# xm16 xm18 xm21 xm22 xm25 xm26
set size(load)      {1.41 179}      ;# xr1 xr2 res_high_po, width and length
set size(inn_n)     {1 0.15 1}      ;# xm29, nfet_01v8_lvt
set size(inn_p)     {2 0.35 1}      ;# xm30, pfet_01v8_lvt
set size(ref)       {1 0.15 1}      ;# xm31
set size(clamp)     {1 0.35 1}      ;# xm32 xm33, pfet_01v8_lvt
set size(diode)     {1 1 1}         ;# xm46, pfet_01v8_lvt
set size(sink)      {0.5 2 1}       ;# xm47
set size(logic_p)   {1 0.15 1}      ;# xm34 xm36 xm38 xm40 xm41
set size(logic_n)   {0.5 0.15 1}    ;# xm35 xm37 xm39 xm42 xm43
set size(pre_cap)   {10 1.8 1}      ;# xm44 xm45
set size(storage)   {9 10.5}        ;# xc1 xc2 cap_mim_m3_1, width and length

source layout/draw.tcl

# a level on the 10 nm grid, so that wires centred on it keep their width
proc on_grid {value} {
    expr {round($value * 100) / 100.0}
}

# pads across a strip; "along" pads of metal1 lie along a gate pad
pads mcon - {0.13 0.16}
pads via1 {0.13 0.16} {0.16 0.13}
pads via2 {0.185 0.14} {0.2 0.2}
# the metal3 pad is long enough for the metal3 minimum area
pads via3 {0.2 0.31} {0.2 0.2}
set along {0.16 0.13}

# strip numbers of a row of fingers, even ones then odd ones
proc strips {fingers} {
    set even {}
    set odd {}
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$k % 2} {lappend odd $k} else {lappend even $k}
    }
    list $even $odd
}

# guard ring to a supply column on metal2
proc feed {x y column} {
    via mcon $x $y
    via via1 $x $y
    hwire m2 $y $x $column
    via via2 $column $y
}

# kit generators, placed by the lower left corner of the guard ring's centre line
# the offsets below are the generators' own geometry

proc mos {name type x y w l nf} {
    device $name $type $x $y w $w l $l nf $nf guard 1
    set pitch [expr {$nf > 1 && $l < 0.185 ? 0.48 : $l + 0.29}]
    set height [expr {$w + ([string match p* $type] ? 1.66 : 1.57)}]
    set ::device($name) [list $x $y $pitch $w $height [expr {$nf * $pitch + 1.14}]]
}

proc resistor {name x y w l nx} {
    device $name res_high_po_[string map {. p} $w] $x $y l $l nx $nx guard 1
    set pitch [expr {$w + 0.48}]
    set ::device($name) [list $x $y $pitch $w [expr {$l + 5.29}] [expr {2.54 + ($nx - 1) * $pitch}]]
}

proc ring_width {w l nf} {
    expr {$nf * ($nf > 1 && $l < 0.185 ? 0.48 : $l + 0.29) + 1.14}
}

proc strip {name k} {
    lassign $::device($name) x y pitch
    expr {$x + 0.57 + $k * $pitch}
}

proc gate {name k} {
    lassign $::device($name) x y pitch
    expr {$x + 0.57 + ($k + 0.5) * $pitch}
}

proc segment {name i} {
    lassign $::device($name) x y pitch w
    expr {$x + 0.565 + $w / 2 + $i * $pitch}
}

proc gatepad {name side} {
    lassign $::device($name) x y pitch w height
    expr {$side eq "top" ? $y + $height - 0.51 : $y + 0.51}
}

# a height in the diffusion, from 0 at its bottom to 1 at its top
proc level {name fraction} {
    lassign $::device($name) x y pitch w height
    expr {$y + ($height - $w) / 2 + $fraction * $w}
}

proc ring {name side} {
    lassign $::device($name) x y pitch w height width
    switch $side {
        left {return $x}
        right {expr {$x + $width}}
        bottom {return $y}
        top {expr {$y + $height}}
    }
}

# strips and fingers counted from the axis x = 0
proc inner {name} {expr {[strip $name 0] < 0}}
proc outer {name} {expr {[strip $name 0] >= 0}}
proc inside {name} {expr {[strip $name 0] < 0 ? "right" : "left"}}
proc outside {name} {expr {[strip $name 0] < 0 ? "left" : "right"}}

# wiring of devices

proc gatebar {name first last side} {
    lassign $::device($name) x y pitch
    set reach [expr {max(0.145, ($pitch - 0.33) / 2)}]
    hwire m1 [gatepad $name $side] [expr {[gate $name $first] - $reach}] [expr {[gate $name $last] + $reach}] 0.23
}

# strips joined by a metal2 track, which may run on to x1 and x2
proc track {name strips y {x1 {}} {x2 {}}} {
    set xs {}
    foreach k $strips {
        via via1 [strip $name $k] $y
        lappend xs [strip $name $k]
    }
    foreach x [list $x1 $x2] {
        if {$x ne ""} {lappend xs $x}
    }
    hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# a supply strip tied to the guard ring beside it
proc strap {name k side} {
    set y [level $name 0.5]
    rect li [strip $name $k] [expr {$y - 0.15}] [ring $name $side] [expr {$y + 0.15}]
}

# end finger with its gate on the strip beside it, a shorted dummy
proc dummy {name finger k side} {
    set x [gate $name $finger]
    set xs [strip $name $k]
    set yp [gatepad $name $side]
    set ys [expr {$side eq "top" ? [level $name 1] - 0.19 : [level $name 0] + 0.19}]
    via via1 $x $yp $::along
    via via1 $xs $ys
    rect m2 [expr {min($x, $xs) - 0.16}] [expr {min($yp, $ys) - 0.13}] [expr {max($x, $xs) + 0.16}] [expr {max($yp, $ys) + 0.13}]
}

# a gate pad left unused is below the metal1 minimum area for lengths under 0.4 um
proc spare {name side {finger 0}} {
    lassign $::device($name) x0 y0 pitch
    set reach [expr {max(0.145, ($pitch - 0.33) / 2)}]
    set x [gate $name $finger]
    set y [gatepad $name $side]
    set out [expr {$side eq "top" ? 1 : -1}]
    rect m1 [expr {$x - $reach}] [expr {$y - $out * 0.115}] [expr {$x + $reach}] [expr {$y + $out * 0.235}]
}

drc off
load comparator -force

# magic exits 0 on a Tcl error, so a failed run must not leave the last layout behind
file delete -force build/gds/comparator.gds

foreach name [array names size] {
    lassign $size($name) w l nf
    set ${name}_w $w
    set ${name}_l $l
    set ${name}_nf $nf
}
set pair_finger [expr {$pair_w / double($pair_nf)}]
set block [expr {$pair_nf / 2}]
set row_nf [expr {2 * $block + 2}]
set row_width [ring_width $pair_finger $pair_l $row_nf]

# metal3 columns, mirrored about x = 0
set col_casc [expr {$row_width / 2 + 0.65}]
set col_int $col_casc
set col_pre [expr {$col_casc + 0.7}]
set col_sa 6.3
set col_vss [expr {$col_pre + 0.9}]
set col_vdd [expr {$col_vss + 0.95}]
set port_x [expr {$col_vdd + 0.8}]

# loads, six segments each in the order B A B A A A B B B A B A between two dummies
# xr2 mirrors xr1, so the two share a centroid and even-order gradients cancel too
set xr1 {1 3 7 8 9 11}
set xr2 {12 10 6 5 4 2}
set load_nx 14
set load_seg [expr {$load_l / 6.0}]
set load_width [expr {2.54 + ($load_nx - 1) * ($load_w + 0.48)}]
set load_height [expr {$load_seg + 5.29}]
set y_load [expr {-$load_height}]
resistor xr [expr {-$load_width / 2}] $y_load $load_w $load_seg $load_nx

# series links, on metal1 between neighbours
set low [expr {$y_load + 1.1}]
set top [expr {$y_load + $load_height}]
foreach chain [list $xr1 $xr2] ends [list [list [expr {$top - 1.1}] $low] [list [expr {$top - 1.9}] [expr {$y_load + 1.9}]]] {
    for {set k 0} {$k < 5} {incr k} {
        set a [lindex $chain $k]
        set b [lindex $chain [expr {$k + 1}]]
        set y [lindex $ends [expr {$k % 2}]]
        if {abs($a - $b) == 1} {
            set x1 [expr {min([segment xr $a], [segment xr $b]) + 0.6}]
            set x2 [expr {max([segment xr $a], [segment xr $b]) - 0.6}]
            rect m1 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
        } else {
            via via1 [segment xr $a] $y
            via via1 [segment xr $b] $y
            hwire m2 $y [segment xr $a] [segment xr $b]
        }
    }
}
foreach i [list 0 [expr {$load_nx - 1}]] side {left right} {
    foreach y [list [expr {$y_load + 1.0}] [expr {$top - 2.3}]] {
        rect li [ring xr $side] $y [segment xr $i] [expr {$y + 1.3}]
    }
}
feed [ring xr left] [expr {$y_load + $load_height / 2}] -$col_vss
feed [ring xr right] [expr {$y_load + $load_height / 2}] $col_vss

# supply track of the loads and the cascode gates
set y_vdd [expr {$y_load - 0.8}]
foreach i [list [lindex $xr1 end] [lindex $xr2 end]] {
    vwire m1 [segment xr $i] [expr {$y_load + 1.0}] $y_vdd 0.4
    via via1 [segment xr $i] $y_vdd
}
hwire m2 $y_vdd [segment xr [lindex $xr2 end]] $col_vdd
via via2 $col_vdd $y_vdd

# cascodes, sources on the even strips
set cascode_finger [expr {$cascode_w / double($cascode_nf)}]
set cascode_width [ring_width $cascode_finger $cascode_l $cascode_nf]
set y_cascode [expr {$y_vdd - 0.8 - ($cascode_finger + 1.57)}]
mos xm27 nfet_01v8_lvt [expr {-3.15 - $cascode_width}] $y_cascode $cascode_finger $cascode_l $cascode_nf
mos xm28 nfet_01v8_lvt 3.15 $y_cascode $cascode_finger $cascode_l $cascode_nf
lassign [strips $cascode_nf] sources drains
set y_casc [level xm27 0.22]
set y_pre [level xm27 0.72]
track xm27 $sources $y_casc -$col_casc
track xm27 $drains $y_pre -$col_pre
track xm28 $sources $y_casc {} $col_casc
track xm28 $drains $y_pre {} $col_pre
foreach side {-1 1} {
    via via2 [expr {$side * $col_casc}] $y_casc
    via via2 [expr {$side * $col_pre}] $y_pre
}
foreach name {xm27 xm28} index [list 1 [expr {$cascode_nf - 2}]] {
    gatebar $name 0 [expr {$cascode_nf - 1}] top
    gatebar $name 0 [expr {$cascode_nf - 1}] bottom
    vwire m1 [gate $name $index] [gatepad $name top] $y_vdd 0.26
    via via1 [gate $name $index] $y_vdd
}
set y_mid [level xm27 0.5]
via mcon [ring xm27 right] $y_mid
via mcon [ring xm28 left] $y_mid
hwire m1 $y_mid [ring xm27 right] [ring xm28 left] 0.32
feed [ring xm27 left] $y_mid -$col_vss
feed [ring xm28 right] $y_mid $col_vss

# gate capacitors on the preamplifier outputs, beside the cascodes at their height
set pre_cap_width [ring_width $pre_cap_w $pre_cap_l $pre_cap_nf]
mos xm44 nfet_01v8 [expr {[ring xm27 left] - $pre_cap_width}] $y_cascode $pre_cap_w $pre_cap_l $pre_cap_nf
mos xm45 nfet_01v8 [ring xm28 right] $y_cascode $pre_cap_w $pre_cap_l $pre_cap_nf
foreach name {xm44 xm45} side {-1 1} {
    strap $name 0 left
    strap $name 1 right
    via via1 [gate $name 0] [gatepad $name bottom] $::along
    hwire m2 [gatepad $name bottom] [expr {$side * $col_pre}] [gate $name 0]
    via via2 [expr {$side * $col_pre}] [gatepad $name bottom]
}

# input pair: rows of blocks A B over B A, the blocks sharing the tail strip
set row_height [expr {$pair_finger + 1.57}]
set y_row1 [expr {$y_cascode - 0.8 - $row_height}]
set y_row2 [expr {$y_row1 - 2.1 - $row_height}]
mos xq1 nfet_01v8_lvt [expr {-$row_width / 2}] $y_row1 $pair_finger $pair_l $row_nf
mos xq2 nfet_01v8_lvt [expr {-$row_width / 2}] $y_row2 $pair_finger $pair_l $row_nf

# the end strips take the net of the strip beside them
set centre [expr {$block + 1}]
set tails {}
set lefts {}
set rights {}
for {set k 1} {$k < $row_nf} {incr k} {
    if {abs($k - $centre) % 2 == 0} {
        lappend tails $k
    } elseif {$k < $centre} {
        lappend lefts $k
    } else {
        lappend rights $k
    }
}
foreach k [list 0 $row_nf] beside [list 1 [expr {$row_nf - 1}]] {
    foreach group {tails lefts rights} {
        if {$beside in [set $group]} {lappend $group $k}
    }
}

# xm1 is the left block of row 1 and the right block of row 2
set y_tail1 [level xq1 0.42]
set y_tail2 [level xq2 0.52]
track xq1 $tails $y_tail1
track xq2 $tails $y_tail2
track xq1 $lefts [level xq1 0.77] -$col_casc
track xq1 $rights [level xq1 0.77] {} $col_casc
track xq2 $lefts [level xq2 0.12] {} $col_casc
track xq2 $rights [level xq2 0.24] -$col_casc
via via2 0 $y_tail1
via via2 0 $y_tail2
foreach x [list -$col_casc $col_casc $col_casc -$col_casc] y [list [level xq1 0.77] [level xq1 0.77] [level xq2 0.12] [level xq2 0.24]] {
    via via2 $x $y
}
vwire m3 -$col_casc $y_casc [level xq2 0.24] 0.4
vwire m3 $col_casc $y_casc [level xq2 0.12] 0.4
dummy xq1 0 0 top
dummy xq1 [expr {$row_nf - 1}] $row_nf top
dummy xq2 0 0 bottom
dummy xq2 [expr {$row_nf - 1}] $row_nf bottom
foreach end [list 0 [expr {$row_nf - 1}]] {
    spare xq1 bottom $end
    spare xq2 top $end
}
foreach name {xq1 xq2} {
    foreach side {bottom top} {
        gatebar $name 1 $block $side
        gatebar $name $centre [expr {2 * $block}] $side
    }
}

# inputs between the rows
set y_inp [expr {$y_row1 - 0.7}]
set y_inn [expr {$y_row1 - 1.4}]
set left_gate [expr {($block + 1) / 2}]
set right_gate [expr {2 * $block + 1 - $left_gate}]
foreach name {xq1 xq1 xq2 xq2} index [list $left_gate $right_gate [expr {$right_gate + 1}] [expr {$left_gate - 1}]] \
    side {bottom bottom top top} y [list $y_inp $y_inn $y_inp $y_inn] {
    vwire m1 [gate $name $index] [gatepad $name $side] $y 0.26
    via via1 [gate $name $index] $y
}
hwire m2 $y_inp -$port_x [gate xq2 [expr {$right_gate + 1}]]
hwire m2 $y_inn [gate xq2 [expr {$left_gate - 1}]] $port_x
pin inp metal2 [expr {-$port_x + 0.2}] $y_inp
via via2 $port_x $y_inn
foreach name {xq1 xq2} fraction {0.6 0.8} {
    feed [ring $name left] [level $name $fraction] -$col_vss
    feed [ring $name right] [level $name $fraction] $col_vss
}

# tail source, with the clocked tail of the latch beside it
set tail_finger [expr {$tail_w / double($tail_nf)}]
set clock_finger [expr {$clock_w / double($clock_nf)}]
set y_tail [expr {$y_row2 - 0.8 - ($tail_finger + 1.57)}]
mos xm3 nfet_01v8 -0.57 $y_tail $tail_finger $tail_l $tail_nf
mos xm4 nfet_01v8 [expr {[ring xm3 right] + 0.6}] $y_tail $clock_finger $clock_l $clock_nf
stack 0 [level xm3 0.75] via1 via2
vwire m3 0 $y_tail1 [level xm3 0.75] 0.4
strap xm3 1 right
strap xm4 1 right
via via1 [gate xm3 0] [gatepad xm3 bottom] $::along
hwire m2 [gatepad xm3 bottom] -$port_x [gate xm3 0]
pin vbc metal2 [expr {-$port_x + 0.2}] [gatepad xm3 bottom]
via via1 [gate xm4 0] [gatepad xm4 top] $::along
hwire m2 [gatepad xm4 top] 0 [gate xm4 0]
via via2 0 [gatepad xm4 top]
stack [strip xm4 0] [level xm4 0.5] via1 via2
hwire li $y_tail [ring xm3 right] [ring xm4 left] 0.17
spare xm3 top
spare xm4 bottom
feed [ring xm3 left] [level xm3 0.55] -$col_vss
feed [ring xm4 right] [level xm4 0.5] $col_vss

# latch nmos, xm7 | xm5 xm6 | xm8, the input devices sharing sa_tail
set in_finger [expr {$latch_in_w / double($latch_in_nf)}]
set n_finger [expr {$latch_n_w / double($latch_n_nf)}]
set in_width [ring_width $in_finger $latch_in_l [expr {2 * $latch_in_nf}]]
set n_width [ring_width $n_finger $latch_n_l $latch_n_nf]
set y_latch [expr {$y_tail - 1.0 - (max($in_finger, $n_finger) + 1.57)}]
mos xm56 nfet_01v8 [expr {-$in_width / 2}] $y_latch $in_finger $latch_in_l [expr {2 * $latch_in_nf}]
mos xm7 nfet_01v8 [expr {-$in_width / 2 - 0.6 - $n_width}] $y_latch $n_finger $latch_n_l $latch_n_nf
mos xm8 nfet_01v8 [expr {$in_width / 2 + 0.6}] $y_latch $n_finger $latch_n_l $latch_n_nf

set sa_tails {}
set int_n {}
set int_p {}
for {set k 0} {$k <= 2 * $latch_in_nf} {incr k} {
    if {$k % 2 == 0} {
        lappend sa_tails $k
    } elseif {$k < $latch_in_nf} {
        lappend int_n $k
    } else {
        lappend int_p $k
    }
}
lassign [strips $latch_n_nf] n_int n_out
set y_t1 [level xm56 0.13]
set y_t2 [level xm56 0.38]
set y_t3 [level xm56 0.68]
track xm7 $n_int $y_t1 -$col_int
track xm56 $int_n $y_t1 [strip xm7 $latch_n_nf]
track xm8 $n_int $y_t1 {} $col_int
track xm56 $int_p $y_t1 {} [strip xm8 0]
via via2 -$col_int $y_t1
via via2 $col_int $y_t1
track xm7 $n_out $y_t3 -$col_sa
track xm8 $n_out $y_t3 {} $col_sa
via via2 -$col_sa $y_t3
via via2 $col_sa $y_t3
foreach x [list [ring xm7 right] [ring xm56 right]] {
    hwire li $y_latch $x [expr {$x + 0.6}] 0.17
}
feed [ring xm7 left] [level xm7 0.55] -$col_vss
feed [ring xm8 right] [level xm8 0.55] $col_vss

# sa_tail comes down on both sides of the axis, so that both input gates see it alike
set x_clock [strip xm4 0]
hwire m2 [level xm4 0.5] -$x_clock $x_clock
via via2 -$x_clock [level xm4 0.5]
track xm56 $sa_tails $y_t2 -$x_clock $x_clock
foreach x [list -$x_clock $x_clock] {
    via via2 $x $y_t2
    vwire m3 $x [level xm4 0.5] $y_t2 0.4
}

# latch input gates, which the storage capacitors feed on metal4
set last [expr {2 * $latch_in_nf - 1}]
foreach side {bottom top} {
    gatebar xm56 0 [expr {$latch_in_nf - 1}] $side
    gatebar xm56 $latch_in_nf $last $side
}
set y_gates [gatepad xm56 top]
set col_store 9.3
foreach side {-1 1} index [list 0 $last] i [list [lindex $xr1 0] [lindex $xr2 0]] {
    via via1 [gate xm56 $index] $y_gates $::along
    hwire m2 $y_gates [expr {$side * $col_store}] [gate xm56 $index]
    via via2 [expr {$side * $col_store}] $y_gates
    via via3 [expr {$side * $col_store}] $y_gates
    via via1 [segment xr $i] $low
    hwire m2 $low [expr {$side * $col_pre}] [segment xr $i]
    via via2 [expr {$side * $col_pre}] $low
}

# cross-coupled gates below the row
foreach side {bottom top} {
    gatebar xm7 0 [expr {$latch_n_nf - 1}] $side
    gatebar xm8 0 [expr {$latch_n_nf - 1}] $side
}
set y_c1 [expr {$y_latch - 0.7}]
set y_c2 [expr {$y_latch - 1.4}]
set x7 [gate xm7 [expr {$latch_n_nf - 1}]]
set x8 [gate xm8 0]
vwire m1 $x8 [gatepad xm8 bottom] $y_c1 0.26
via via1 $x8 $y_c1
vwire m1 $x7 [gatepad xm7 bottom] $y_c2 0.26
via via1 $x7 $y_c2
hwire m2 $y_c1 -$col_sa $x8
hwire m2 $y_c2 $x7 $col_sa
via via2 -$col_sa $y_c1
via via2 $col_sa $y_c2

# latch pmos, sa_n and sa_p on the odd strips
set p_finger [expr {$latch_p_w / double($latch_p_nf)}]
set p_width [ring_width $p_finger $latch_p_l [expr {2 * $latch_p_nf}]]
set y_pmos [expr {$y_latch - 2.1 - ($p_finger + 1.66)}]
mos xm910 pfet_01v8 [expr {-$p_width / 2}] $y_pmos $p_finger $latch_p_l [expr {2 * $latch_p_nf}]
foreach side {top bottom} {
    gatebar xm910 0 [expr {$latch_p_nf - 1}] $side
    gatebar xm910 $latch_p_nf [expr {2 * $latch_p_nf - 1}] $side
}
set x_bar [expr {([gate xm910 0] + [gate xm910 [expr {$latch_p_nf - 1}]]) / 2}]
vwire m1 $x_bar [gatepad xm910 top] $y_c2 0.26
via via1 $x_bar $y_c2
vwire m1 [expr {-$x_bar}] [gatepad xm910 top] $y_c1 0.26
via via1 [expr {-$x_bar}] $y_c1
strap xm910 0 left
strap xm910 [expr {2 * $latch_p_nf}] right
set inner_vdd {}
set odds_n {}
set odds_p {}
for {set k 1} {$k < 2 * $latch_p_nf} {incr k} {
    if {$k % 2 == 0} {
        lappend inner_vdd $k
    } elseif {$k < $latch_p_nf} {
        lappend odds_n $k
    } else {
        lappend odds_p $k
    }
}
set y_inner [level xm910 0.2]
set y_sa [level xm910 0.7]
track xm910 $inner_vdd $y_inner 0
feed [ring xm910 left] [level xm910 0.15] -$col_vdd
feed [ring xm910 right] [level xm910 0.15] $col_vdd

# precharge devices, each supply strip beside a ring line
set pre_width [ring_width $precharge_w $precharge_l $precharge_nf]
set y_pre_row [expr {$y_pmos - 1.6 - ($precharge_w + 1.66)}]
foreach name {xm13 xm11 xm12 xm14} k {-2 -1 0 1} {
    mos $name pfet_01v8 [expr {$k * $pre_width}] $y_pre_row $precharge_w $precharge_l $precharge_nf
    strap $name [inner $name] [inside $name]
    spare $name top
}

# clock bar, fed from the axis
hwire m1 [gatepad xm13 bottom] [expr {[gate xm13 0] - 0.145}] [expr {[gate xm14 0] + 0.145}] 0.23
via via1 0 [gatepad xm13 bottom] $::along
via via2 0 [gatepad xm13 bottom]

set y_pre_strip [level xm13 0.5]
via mcon 0 $y_pre_strip
via via1 0 $y_pre_strip
vwire m2 0 $y_pre_strip $y_inner 0.26
feed [ring xm13 left] $y_pre_strip -$col_vdd
feed [ring xm14 right] $y_pre_strip $col_vdd

# sa_n and sa_p, the precharge drains dropped from the pmos track
foreach side {-1 1} name {xm11 xm12} odds [list $odds_n $odds_p] {
    set x [strip $name [outer $name]]
    track xm910 $odds $y_sa [expr {$side * $col_sa}] $x
    via via2 [expr {$side * $col_sa}] $y_sa
    via via1 $x $y_pre_strip
    vwire m2 $x $y_pre_strip $y_sa 0.26
}

# int_n and int_p to the precharge devices
set y_int [expr {$y_pmos - 0.8}]
foreach side {-1 1} name {xm13 xm14} {
    set x [strip $name [outer $name]]
    via via1 $x $y_pre_strip
    vwire m2 $x $y_pre_strip $y_int 0.26
    hwire m2 $y_int [expr {$side * $col_int}] $x
    via via2 [expr {$side * $col_int}] $y_int
    vwire m3 [expr {$side * $col_int}] $y_int $y_t1 0.4
}

# set-reset latch: on each side an inverter, then the nor gate next to the axis
set sr_width [ring_width $sr_p_w $sr_p_l $sr_p_nf]
set srp_height [expr {$sr_p_w + 1.66}]
set srn_height [expr {$sr_n_w + 1.57}]
set y_srp [expr {$y_pre_row - 2.0 - $srp_height}]
set y_srn [expr {$y_srp - 2.0 - $srn_height}]
set x_nor 0.6
set x_inv [expr {$x_nor + 2 * $sr_width + 1.2}]
foreach side {-1 1} group {{xm24 xm23 xm15 xm26 xm25 xm16} {xm20 xm19 xm17 xm22 xm21 xm18}} {
    foreach name [lrange $group 0 2] x [list $x_nor [expr {$x_nor + $sr_width}] $x_inv] {
        mos $name pfet_01v8 [expr {$side < 0 ? -$x - $sr_width : $x}] $y_srp $sr_p_w $sr_p_l $sr_p_nf
    }
    foreach name [lrange $group 3 end] x [list $x_nor [expr {$x_nor + $sr_width}] $x_inv] {
        mos $name nfet_01v8 [expr {$side < 0 ? -$x - $sr_width : $x}] $y_srn $sr_n_w $sr_n_l $sr_n_nf
    }
}
foreach name {xm15 xm17 xm23 xm19 xm16 xm18 xm25 xm21} {
    strap $name [outer $name] [outside $name]
}
foreach name {xm26 xm22} {
    strap $name [inner $name] [inside $name]
}
foreach name {xm23 xm24 xm19} {
    spare $name top
}
foreach name {xm16 xm18 xm25 xm21 xm22} {
    spare $name bottom
}

# gates through the channel between the rows
foreach p {xm15 xm17 xm23 xm19 xm24 xm20} n {xm16 xm18 xm25 xm21 xm26 xm22} {
    vwire m1 [gate $p 0] [gatepad $p bottom] [gatepad $n top] 0.29
}

# set and reset, from the inverters to the nor gates beside them
set y_channel [expr {$y_srp - 0.7}]
foreach p {xm15 xm17} n {xm16 xm18} nor {xm23 xm19} {
    set x [strip $p [inner $p]]
    via via1 $x [level $p 0.5]
    via via1 $x [level $n 0.5]
    vwire m2 $x [level $n 0.5] [level $p 0.5] 0.26
    via via1 [gate $nor 0] $y_channel $::along
    hwire m2 $y_channel $x [gate $nor 0]
}

# series and parallel nodes on metal1
foreach a {xm23 xm19 xm25 xm21} b {xm24 xm20 xm26 xm22} {
    hwire m1 [level $a 0.5] [strip $a [inner $a]] [strip $b [outer $b]] 0.23
}

# dec_b crosses over the rows, dec under them
set y_over [expr {$y_srp + $srp_height + 0.6}]
set y_under [expr {$y_srn - 0.7}]
foreach p {xm24 xm20} n {xm26 xm22} fed {xm20 xm26} side {top bottom} y [list $y_over $y_under] {
    set xp [strip $p [inner $p]]
    set xn [strip $n [outer $n]]
    set xg [gate $fed 0]
    via via1 $xp [level $p 0.5]
    via via1 $xn [level $n 0.5]
    via via1 $xg [gatepad $fed $side] $::along
    vwire m2 $xp [level $p 0.5] $y 0.26
    vwire m2 $xn [level $n 0.5] $y 0.26
    vwire m2 $xg [gatepad $fed $side] $y 0.26
    hwire m2 $y [tcl::mathfunc::min $xp $xn $xg] [tcl::mathfunc::max $xp $xn $xg]
}
hwire m2 $y_under [gate xm26 0] $port_x
pin dec metal2 [expr {$port_x - 0.2}] $y_under

# latch outputs to the inverters
set y_sa_feed [expr {$y_over + 0.7}]
foreach side {-1 1} name {xm15 xm17} {
    set x [gate $name 0]
    via via1 $x [gatepad $name top] $::along
    vwire m2 $x [gatepad $name top] $y_sa_feed 0.26
    hwire m2 $y_sa_feed $x [expr {$side * $col_sa}]
    via via2 [expr {$side * $col_sa}] $y_sa_feed
    vwire m3 [expr {$side * $col_sa}] $y_sa_feed $y_t3 0.4
}

# set-reset rings joined along their outer lines
hwire li [ring xm15 top] [ring xm15 left] [ring xm17 right] 0.17
hwire li [ring xm16 bottom] [ring xm16 left] [ring xm18 right] 0.17
foreach side {-1 1} p {xm15 xm17} n {xm16 xm18} {
    feed [ring $p [outside $p]] [level $p 0.5] [expr {$side * $col_vdd}]
    feed [ring $n [outside $n]] [level $n 0.5] [expr {$side * $col_vss}]
}

# one n-well over the pmos of the latch
rect nwell [expr {[ring xm15 left] - 0.265}] [expr {$y_srp - 0.265}] [expr {[ring xm17 right] + 0.265}] [expr {[ring xm910 top] + 0.265}]

# offset storage below the set-reset latch, the capacitors first, then a pmos and an nmos row
set y_base [expr {$y_under - 0.6}]
set storage_width [expr {$storage_w + 1.86}]
set storage_height [expr {$storage_l + 0.4}]
set y_storage [on_grid [expr {$y_base - 2.0 - $storage_height}]]

# the capacitors mirror each other about the axis, their bottom-plate strips outward
# each top plate keeps 1.34 um from the other's bottom plate and from the clock column
device xc1 cap_mim_m3_1 [expr {-0.6 - $storage_width}] $y_storage w $storage_w l $storage_l
select cell xc1
sideways
select clear
device xc2 cap_mim_m3_1 0.6 $y_storage w $storage_w l $storage_l

# bottom plates on the preamplifier columns
foreach side {-1 1} {
    vwire m3 [expr {$side * $col_pre}] [expr {$y_storage + $storage_height - 0.5}] $low 0.4
}

# switch timing in the middle of the rows, the inn and ref switches to its right
set y_az_b [expr {$y_storage - 1.5}]
set y_pass [expr {$y_az_b - 0.8}]
set y_p [expr {$y_pass - 0.6 - ($logic_p_w + 1.66)}]
set y_n [expr {$y_p - 2.0}]
set logic_width [ring_width $logic_p_w $logic_p_l $logic_p_nf]
set x_logic -7.5
foreach p {xm34 xm36 xm38 xm40 xm41} n {xm35 xm37 xm39 xm42 xm43} k {0 1 2 3 4} {
    set x [expr {$x_logic + $k * $logic_width}]
    mos $p pfet_01v8 $x $y_p $logic_p_w $logic_p_l $logic_p_nf
    mos $n nfet_01v8 $x [expr {$y_n - ($logic_n_w + 1.57)}] $logic_n_w $logic_n_l $logic_n_nf
    vwire m1 [gate $p 0] [gatepad $p bottom] [gatepad $n top] 0.29
}
set clamp_width [ring_width $clamp_w $clamp_l $clamp_nf]
mos xm32 pfet_01v8_lvt [expr {-$col_store + 0.57 - $clamp_width}] $y_p $clamp_w $clamp_l $clamp_nf
mos xm33 pfet_01v8_lvt [expr {$col_store - 0.57}] $y_p $clamp_w $clamp_l $clamp_nf
mos xm30 pfet_01v8_lvt 1.4 $y_p $inn_p_w $inn_p_l $inn_p_nf
mos xm31 pfet_01v8 4.4 $y_p $ref_w $ref_l $ref_nf
mos xm29 nfet_01v8_lvt [expr {[strip xm30 1] - 1.01}] [expr {$y_n - ($inn_n_w + 1.57)}] $inn_n_w $inn_n_l $inn_n_nf

# supply strips
foreach name {xm34 xm36 xm38 xm40 xm41 xm35 xm37 xm39 xm42} {
    strap $name 0 left
}

# inverter outputs, with a hop in the channel to the next gate
set y_hop [expr {$y_p - 0.7}]
foreach p {xm34 xm36 xm38} n {xm35 xm37 xm39} next {xm36 xm38 xm40} {
    set x [strip $p 1]
    via via1 $x [level $p 0.5]
    via via1 $x [level $n 0.5]
    vwire m2 $x [level $n 0.5] [level $p 0.5] 0.26
    hwire m2 $y_hop $x [expr {$x + 0.39}] 0.26
    via via1 [expr {$x + 0.39}] $y_hop
    hwire m1 $y_hop [expr {$x + 0.39}] [gate $next 0] 0.26
}

# nand: parallel pmos, series nmos with pass_series between them
foreach name {xm40 xm41} {
    via via1 [strip $name 1] [level $name 0.5]
}
hwire m2 [level xm40 0.5] [strip xm40 1] [strip xm41 1]
hwire m1 [level xm42 0.5] [strip xm42 1] [strip xm43 0] 0.23
strap xm41 0 left
set x_pass_b [strip xm41 1]
via via1 $x_pass_b [level xm43 0.5]
vwire m2 $x_pass_b [level xm43 0.5] [level xm41 0.5] 0.26

# pass_b to the inn pmos
hwire m2 $y_hop $x_pass_b [expr {$x_pass_b + 0.39}] 0.26
via via1 [expr {$x_pass_b + 0.39}] $y_hop
hwire m1 $y_hop [expr {$x_pass_b + 0.39}] [gate xm30 0] 0.26
vwire m1 [gate xm30 0] $y_hop [gatepad xm30 bottom] 0.26

# az_b and pass across the top of the pmos row
foreach name {xm32 xm41 xm33} {
    via via1 [gate $name 0] [gatepad $name top] $::along
    vwire m2 [gate $name 0] [gatepad $name top] $y_az_b 0.26
    via via2 [gate $name 0] $y_az_b
}
vwire m2 [strip xm34 1] [level xm34 0.5] $y_az_b 0.26
via via2 [strip xm34 1] $y_az_b
hwire m3 $y_az_b [gate xm32 0] [gate xm33 0]
via via1 [gate xm31 0] [gatepad xm31 top] $::along
vwire m2 [gate xm31 0] [gatepad xm31 top] $y_pass 0.26
via via2 [gate xm31 0] $y_pass
vwire m2 [strip xm38 1] [level xm38 0.5] $y_pass 0.26
via via2 [strip xm38 1] $y_pass
hwire m3 $y_pass [strip xm38 1] [gate xm31 0]

# pass under the nmos row to the inn nmos
set y_pass_n [expr {[ring xm29 bottom] - 0.6}]
vwire m2 [strip xm38 1] $y_pass_n [level xm39 0.5] 0.26
hwire m2 $y_pass_n [strip xm38 1] [gate xm29 0]
via via1 [gate xm29 0] $y_pass_n
vwire m1 [gate xm29 0] $y_pass_n [gatepad xm29 bottom] 0.26

# az from the left edge to the first inverter
set y_az [gatepad xm35 bottom]
via via1 [gate xm35 0] $y_az $::along
hwire m2 $y_az -$port_x [gate xm35 0]
pin az metal2 [expr {-$port_x + 0.2}] $y_az

# latch inputs, from the switches up through the top plates to the latch
foreach name {xm32 xm33} side {-1 1} {
    set x [expr {$side * $col_store}]
    stack $x [level $name 0.5] via1 via2 via3
    vwire m4 $x [level $name 0.5] $y_gates 0.3
}

# inn: both switch devices, down to the right edge
set x_inn [expr {([strip xm30 0] + [strip xm29 0]) / 2}]
set y_inn_pin [expr {$y_pass_n - 0.7}]
stack [strip xm30 0] [level xm30 0.5] via1 via2
stack [strip xm29 0] [level xm29 0.2] via1 via2
vwire m3 $x_inn $y_inn_pin [level xm30 0.5] 0.4
via via2 $x_inn $y_inn_pin
hwire m2 $y_inn_pin $x_inn $port_x
pin inn metal2 [expr {$port_x - 0.2}] $y_inn_pin

# gate_n: the switch side of all three devices, up the right edge to the pair on metal3,
# where the supply columns shield it from the floating latch inputs
set y_gate_n [expr {$y_n + 0.6}]
via via1 [strip xm30 1] [level xm30 0.5]
via via1 [strip xm29 1] [level xm29 0.8]
vwire m2 [strip xm30 1] [level xm29 0.8] [level xm30 0.5] 0.26
via via1 [strip xm31 0] [level xm31 0.8]
hwire m2 [level xm31 0.8] [strip xm30 1] [strip xm31 0]
vwire m2 [strip xm31 0] $y_gate_n [level xm31 0.8] 0.26
via via2 [strip xm31 0] $y_gate_n
via via3 [strip xm31 0] $y_gate_n
hwire m4 $y_gate_n [strip xm31 0] $port_x
via via3 $port_x $y_gate_n
vwire m3 $port_x $y_gate_n $y_inn 0.4

# ref to the right edge
set y_ref [expr {$y_p - 1.0}]
via via1 [strip xm31 1] [level xm31 0.2]
vwire m2 [strip xm31 1] $y_ref [level xm31 0.2] 0.26
hwire m2 $y_ref [strip xm31 1] $port_x
pin ref metal2 [expr {$port_x - 0.2}] $y_ref

# unused gate pads
foreach name {xm34 xm36 xm38 xm40 xm30} {
    spare $name top
}
foreach name {xm37 xm39 xm42 xm43 xm31 xm32 xm33} {
    spare $name bottom
}
spare xm29 top

# rings joined along the rows, fed from the supply columns
hwire li $y_p [ring xm32 left] [ring xm33 right] 0.17
hwire li $y_n [ring xm35 left] [ring xm29 right] 0.17
feed [ring xm32 left] [level xm32 0.9] -$col_vdd
feed [ring xm33 right] [level xm33 0.9] $col_vdd
feed [ring xm35 left] [level xm35 0.5] -$col_vss
feed [ring xm29 right] [level xm29 0.5] $col_vss
rect nwell [expr {[ring xm32 left] - 0.265}] [expr {$y_p - 0.265}] [expr {[ring xm33 right] + 0.265}] [expr {[ring xm30 top] + 0.265}]

# latch reset level in a row of its own below, the diode right of the axis and its
# current source left of it, fed with vbc down the left edge
set y_latch_ref [expr {$y_inn_pin - 0.7}]
foreach name {xm32 xm33} side {-1 1} {
    set x [strip $name [expr {$side < 0 ? 0 : 1}]]
    set x_drop [expr {$side * ($col_store + 1.1)}]
    via via1 $x [level $name 0.2]
    hwire m2 [level $name 0.2] $x $x_drop 0.28
    via via2 $x_drop [level $name 0.2]
    vwire m3 $x_drop $y_latch_ref [level $name 0.2] 0.4
    via via2 $x_drop $y_latch_ref
}
hwire m2 $y_latch_ref [expr {-$col_store - 1.1}] [expr {$col_store + 1.1}]
set y_level_row [expr {$y_latch_ref - 0.6}]
mos xm46 pfet_01v8_lvt 2.0 [expr {$y_level_row - ($diode_w + 1.66)}] $diode_w $diode_l $diode_nf
mos xm47 nfet_01v8 -5.0 [expr {$y_level_row - ($sink_w + 1.57)}] $sink_w $sink_l $sink_nf
strap xm46 0 left
strap xm47 0 left
foreach name {xm46 xm47} {
    set x [strip $name 1]
    via via1 $x [level $name 0.5]
    vwire m2 $x $y_latch_ref [level $name 0.5] 0.26
}
via via1 [gate xm46 0] [gatepad xm46 top] $::along
rect m2 [expr {[gate xm46 0] - 0.16}] [expr {[gatepad xm46 top] - 0.13}] [expr {[strip xm46 1] + 0.13}] [expr {[gatepad xm46 top] + 0.13}]
vwire m2 [strip xm46 1] [level xm46 0.5] [gatepad xm46 top] 0.26
set y_vbc [gatepad xm47 bottom]
via via1 [gate xm47 0] $y_vbc $::along
hwire m2 $y_vbc -$port_x [gate xm47 0]
via via2 -$port_x $y_vbc
via via2 -$port_x [gatepad xm3 bottom]
vwire m3 -$port_x $y_vbc [gatepad xm3 bottom] 0.4
feed [ring xm47 left] [level xm47 0.5] -$col_vss
feed [ring xm46 right] [level xm46 0.5] $col_vdd
rect nwell [expr {[ring xm46 left] - 0.265}] [expr {[ring xm46 bottom] - 0.265}] [expr {[ring xm46 right] + 0.265}] [expr {[ring xm46 top] + 0.265}]
set y_bottom [expr {[ring xm46 bottom] - 0.6}]

# supply columns on both sides, so that both preamplifier outputs have vss beside them
set y_roof 0.4
foreach side {-1 1} {
    vwire m3 [expr {$side * $col_vss}] $y_bottom $y_roof 0.6
    vwire m3 [expr {$side * $col_vdd}] $y_bottom $y_roof 0.6
}
hwire m2 $y_base -$col_vss $col_vss
hwire m2 $y_roof -$col_vdd $col_vdd
foreach side {-1 1} {
    via via2 [expr {$side * $col_vss}] $y_base
    via via2 [expr {$side * $col_vdd}] $y_roof
}
pin vdd metal3 $col_vdd [expr {$y_roof - 0.2}]
pin vss metal3 -$col_vss [expr {$y_roof - 0.2}]

# clock down the axis, so that both halves of the latch see it alike
vwire m3 0 [expr {$y_base - 0.6}] [gatepad xm4 top] 0.4
pin clk metal3 0 [expr {$y_base - 0.4}]

box values 0 0 0 0
write_cell comparator {inp inn ref az clk vbc dec vdd vss}
quit -noprompt
