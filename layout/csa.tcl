# device sizes: total width and length in um, and fingers as drawn
# (the 0.15 um switches and inverters must stay at one finger)
set size(pair)  {44.8 1.8 4}    ;# xm1, xm2
set size(tail)  {36 1 9}        ;# xm0
set size(fold)  {84 1 7}        ;# xm3, xm4
set size(xm5)   {24 0.5 2}
set size(xm6)   {48 0.5 4}
set size(ncas)  {16 1 2}        ;# xm7, xm8
set size(sink)  {12 3 2}        ;# xm9, xm10
set size(xm25)  {2 1 1}
set size(xm26)  {2 1 1}
set size(xm27)  {0.6 1 1}
set size(xm28)  {1 2 1}
set size(xm29)  {1 2 1}
set size(xm30)  {0.9 1 1}
set size(xm31)  {2 1 1}
set size(xm32)  {2 1 1}
set size(xm33)  {0.9 1 1}
set size(xm34)  {1 2 1}
set size(xm35)  {1 2 1}
set size(xm36)  {0.6 1 1}
set size(xm11)  {6 0.15 1}
set size(xm12)  {0.42 0.15 1}
set size(xm13)  {2.85 0.15 1}
set size(xm14)  {7.5 0.15 1}
set size(xm15)  {3.4 0.15 1}
set size(xm37)  {4.1 0.15 1}
set size(xm16)  {15 0.15 1}
set size(xm17)  {1 0.15 1}
set size(xm18)  {8 0.15 1}
set size(inv)   {{0.84 0.15 1} {0.42 0.15 1}}      ;# xm19..xm24, pmos then nmos
set size(cres)  {24.8 4}       ;# side, units
set size(cga)   8.3
set size(cgc)   5.48
set size(cout)  19.85

drc off
load csa -force
set made 0

source layout/draw.tcl

# magic exits 0 on a Tcl error, so a failed run must not leave the last layout behind
file delete -force build/gds/csa.gds

# generated devices: made apart from each other, then moved centred on their place

proc make {name kind args} {
    incr ::made
    lassign [device $name $kind [expr {-200 * $::made}] -200 {*}$args] x1 y1 x2 y2
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

proc centre {name x y width height} {
    place $name [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}]
}

proc unit {name device x y args} {
    lassign [make $name $device {*}$args] width height
    centre $name $x $y $width $height
    list $width $height
}

# transistor outline and pitch
proc mos {name device w l nf args} {
    lassign [make $name $device w $w l $l nf $nf {*}$args] width height
    set pitch [expr {$nf > 1 && $l < 0.185 ? 0.48 : $l + 0.29}]
    if {[dict exists $args gate_to_diffcont]} { set pitch [expr {$l + 2.0 * [dict get $args gate_to_diffcont]}] }
    set gate [expr {$w / 2.0 + ([string match p* $device] ? 0.32 : 0.275)}]
    # with gate contacts on one side only, the generator centres the guard ring, not the channel
    set shift [expr {[string match p* $device] ? 0.18 : 0.155}]
    set offset 0.0
    if {[dict exists $args topc] && ![dict get $args topc]} { set offset $shift }
    if {[dict exists $args botc] && ![dict get $args botc]} { set offset -$shift }
    set ::dev($name) [dict create w $w l $l nf $nf pitch $pitch width $width height $height gate $gate offset $offset]
}

# transistor from a size entry
proc sized {name device entry {copies 1} args} {
    lassign $entry width length fingers
    mos $name $device [expr {$width / double($fingers)}] $length [expr {$fingers * $copies}] {*}$args
}

proc put {name x y} {
    dict set ::dev($name) x $x
    dict set ::dev($name) y $y
    centre $name $x $y [get $name width] [get $name height]
}

proc get {name key} { dict get $::dev($name) $key }
proc left {name} { expr {[get $name x] - [get $name width] / 2.0} }
proc right {name} { expr {[get $name x] + [get $name width] / 2.0} }
proc top {name} { expr {[get $name y] + [get $name height] / 2.0} }
proc bottom {name} { expr {[get $name y] - [get $name height] / 2.0} }
proc half {name} { expr {[get $name w] / 2.0} }

# columns, fingers, gates and rings
proc column {name k} { expr {[get $name x] + ($k - [get $name nf] / 2.0) * [get $name pitch]} }
proc finger {name k} { expr {[get $name x] + ($k + 0.5 - [get $name nf] / 2.0) * [get $name pitch]} }
proc middle {name} { expr {[get $name y] + [get $name offset]} }
proc gatey {name side} { expr {[middle $name] + ($side eq "top" ? 1 : -1) * [get $name gate]} }
proc coltop {name} { expr {[middle $name] + [half $name]} }
proc colbottom {name} { expr {[middle $name] - [half $name]} }
proc ring {name side} {
    switch $side {
        top { expr {[top $name] - 0.265} }
        bottom { expr {[bottom $name] + 0.265} }
        left { expr {[left $name] + 0.265} }
        right { expr {[right $name] - 0.265} }
    }
}

# column up to metal2
proc tap {name k y} {
    set x [column $name $k]
    via via1 $x $y
}

# gate bar and stub to a track
proc gates {name side y {fingers {}} {at {}}} {
    if {$fingers eq {}} { set fingers [list 0 [expr {[get $name nf] - 1}]] }
    lassign $fingers first last
    set g [gatey $name $side]
    set reach [expr {[get $name l] < 0.33 ? 0.145 : [get $name l] / 2.0 - 0.02}]
    hwire m1 $g [expr {[finger $name $first] - $reach}] [expr {[finger $name $last] + $reach}] 0.23
    if {$at eq {}} { set at [expr {([finger $name $first] + [finger $name $last]) / 2.0}] }
    vwire m1 $at $g $y 0.23
    via via1 $at $y
}

# guard ring to a rail
proc tie {name side x y} {
    set r [ring $name $side]
    via mcon $x $r
    via via1 $x $r
    vwire m2 $x $r $y 0.3
}

# straps, tracks and trunks
proc strap {y x1 x2 {width 0.4}} { hwire m2 $y $x1 $x2 $width }
proc trunk {x y1 y2 {width 0.4}} { vwire m3 $x $y1 $y2 $width }

# straps of a folding row: the shared device between its two cascodes
proc row_straps {level y rail x_rail shared casc_a casc_b nets} {
    upvar $level at
    global chx
    lassign $nets supply left right node out
    set h [expr {min([half $shared], [half $casc_a], [half $casc_b])}]
    foreach net $nets k {0.8 0.4 0 -0.4 -0.8} { set at($net) [expr {$y + $k * $h}] }
    for {set k 0} {$k <= [get $shared nf]} {incr k} {
        tap $shared $k $at([expr {$k % 2 ? $supply : ($k % 4 ? $right : $left)}])
    }
    for {set k 0} {$k <= [get $casc_a nf]} {incr k} {
        tap $casc_a $k $at([expr {$k % 2 ? $node : $left}])
    }
    for {set k 0} {$k <= [get $casc_b nf]} {incr k} {
        tap $casc_b $k $at([expr {$k % 2 ? $out : $right}])
    }
    strap $at($supply) $x_rail [column $shared [expr {[get $shared nf] - 1}]]
    trunk $x_rail $at($supply) $rail
    via via2 $x_rail $at($supply)
    via via2 $x_rail $rail
    strap $at($left) [column $shared 0] $chx($left)
    strap $at($right) [column $shared 2] $chx($right)
    strap $at($node) [column $casc_a 1] $chx($node)
    strap $at($out) [column $casc_b 1] $chx($out)
}

# amplifier devices

sized fold pfet_01v8 $size(fold) 2
sized xm5 pfet_01v8_lvt $size(xm5)
sized xm6 pfet_01v8_lvt $size(xm6)
sized sink nfet_01v8 $size(sink) 2
sized xm7 nfet_01v8 $size(ncas)
sized xm8 nfet_01v8 $size(ncas)
sized tail nfet_01v8 $size(tail)
lassign $size(pair) width length fingers
foreach name {row1 row2} {
    mos $name nfet_01v8 [expr {$width / double($fingers)}] $length $fingers guard 0
}
foreach name {d1l d1r d2l d2r} {
    mos $name nfet_01v8 [expr {$width / double($fingers)}] $length 1 guard 0
}

set boostp {xm26 pfet_01v8_lvt xm25 pfet_01v8_lvt xm30 pfet_01v8 xm35 pfet_01v8_lvt xm34 pfet_01v8_lvt xm33 pfet_01v8}
set boostn {xm27 nfet_01v8 xm28 nfet_01v8 xm29 nfet_01v8 xm36 nfet_01v8 xm31 nfet_01v8 xm32 nfet_01v8}
foreach {name device} [concat $boostp $boostn] { sized $name $device $size($name) }

# pmos row

set gap 0.6
set x0 8.0
set yp 0.0
put fold [expr {$x0 + [get fold width] / 2.0}] $yp
put xm5 [expr {[right fold] + $gap + [get xm5 width] / 2.0}] $yp
put xm6 [expr {[right xm5] + $gap + [get xm6 width] / 2.0}] $yp

# gate tracks between the rows
set rowp {fold xm5 xm6 xm26 xm25 xm30 xm35 xm34 xm33}
set rown {sink xm7 xm8 xm27 xm28 xm29 xm36 xm31 xm32}
set low 0.0
foreach name $rowp { set low [expr {min($low, $yp - [get $name height] / 2.0)}] }
for {set i 0} {$i < 7} {incr i} { set track($i) [expr {$low - 0.5 - 0.8 * $i}] }
set high 0.0
foreach name $rown { set high [expr {max($high, [get $name height] / 2.0)}] }
set yn [expr {$track(6) - 0.5 - $high}]

# nmos row
put sink [expr {$x0 + [get sink width] / 2.0}] $yn
put xm7 [expr {[right sink] + $gap + [get xm7 width] / 2.0}] $yn
put xm8 [expr {[right xm7] + $gap + [get xm8 width] / 2.0}] $yn

# trunk channel
set xch [expr {max([right xm6], [right xm8]) + 0.8}]
foreach net {out n1 f2 f1 s2 s1} { set chx($net) $xch; set xch [expr {$xch + 0.9}] }

# gain-boost amplifiers
set xb [expr {$xch + 0.4}]
foreach {pname pdev} $boostp {nname ndev} $boostn k {0 1 2 3 4 5} {
    set wide [expr {max([get $pname width], [get $nname width])}]
    put $pname [expr {$xb + $wide / 2.0}] $yp
    put $nname [expr {$xb + $wide / 2.0}] $yn
    set dx($k) [expr {$xb + $wide + 0.6}]
    set xb [expr {$dx($k) + 0.6}]
}
set xend $xb

# supply rails
set top 0.0
foreach name $rowp { set top [expr {max($top, [get $name height] / 2.0)}] }
set yvdd [expr {$yp + $top + 0.8}]
set yvss [expr {$yn - $high - 0.8}]
hwire m2 $yvdd [expr {$x0 - 2.0}] $xend 0.8
hwire m2 $yvss [expr {$x0 - 2.0}] $xend 0.8
rect nwell [left fold] [bottom fold] [right xm6] [top fold]
rect nwell [left xm26] [expr {$yp - 2.5}] [right xm33] [expr {$yp + 2.5}]
foreach name $rowp { tie $name top [get $name x] $yvdd }
foreach name $rown { tie $name bottom [get $name x] $yvss }

# pmos row straps
set xr [expr {[left fold] - 0.6}]
row_straps sy $yp $yvdd $xr fold xm5 xm6 {vdd f1 f2 n1 out}

# nmos row straps
row_straps sn $yn $yvss $xr sink xm7 xm8 {vss s1 s2 n1 out}

# main row gates
set xport 0.8
gates fold bottom $track(0)
gates xm5 bottom $track(1)
gates xm6 bottom $track(2)
gates sink top $track(6)
gates xm7 top $track(5)
gates xm8 top $track(4)
strap $track(0) $xport [get xm33 x] 0.3
strap $track(1) $xport [get xm5 x] 0.3
strap $track(5) $xport [get xm7 x] 0.3
strap $track(3) $xport [get xm36 x] 0.3
strap $track(6) [get sink x] $chx(n1) 0.3
strap $track(2) [get xm6 x] $dx(2) 0.3
strap $track(4) [get xm8 x] $dx(3) 0.3

# channel trunks
trunk $chx(out) $sn(out) $sy(out)
trunk $chx(n1) $sn(n1) $sy(n1)
trunk $chx(s1) $sn(s1) [expr {$yn + 0.6}]
trunk $chx(s2) [expr {$yn - 0.6}] $sn(s2)
foreach {net y} [list out $sn(out) out $sy(out) n1 $sn(n1) n1 $sy(n1) n1 $track(6) f1 $sy(f1) f2 $sy(f2) s1 $sn(s1) s2 $sn(s2)] {
    via via2 $chx($net) $y
}

# booster drains and sources
foreach {pname pdev} $boostp {nname ndev} $boostn k {0 1 2 3 4 5} {
    set py [expr {$k == 1 ? $yp - 0.6 : ($k == 0 ? $yp + 0.6 : $yp)}]
    set ny [expr {$k == 4 ? $yn - 0.6 : ($k == 5 ? $yn + 0.6 : $yn)}]
    tap $pname 0 $py
    tap $pname 1 $py
    tap $nname 0 $ny
    tap $nname 1 $ny
    strap $py [column $pname 1] $dx($k) 0.3
    strap $ny [column $nname 1] $dx($k) 0.3
    trunk $dx($k) $ny $py
    via via2 $dx($k) $py
    via via2 $dx($k) $ny
    set pxy($k) $py
    set nxy($k) $ny
}
foreach name {xm30 xm35 xm34 xm33} {
    via mcon [ring $name left] $yp
    via via1 [ring $name left] $yp
    strap $yp [ring $name left] [column $name 0] 0.3
}
foreach name {xm27 xm28 xm29 xm36} {
    via mcon [ring $name left] $yn
    via via1 [ring $name left] $yn
    strap $yn [ring $name left] [column $name 0] 0.3
}
strap $pxy(0) $chx(f1) [column xm26 0] 0.3
strap $pxy(1) $chx(f2) [column xm25 0] 0.3
strap $nxy(4) $chx(s2) [column xm31 0] 0.3
strap $nxy(5) $chx(s1) [column xm32 0] 0.3
trunk $chx(f1) [expr {$yp - 1}] $sy(f1)
via via2 $chx(f1) $pxy(0)
via via2 $chx(f2) $pxy(1)
via via2 $chx(s2) $nxy(4)
via via2 $chx(s1) $nxy(5)
vwire m2 $chx(s1) $sn(s1) $nxy(5) 0.37
vwire m2 $chx(s2) $sn(s2) $nxy(4) 0.37

# booster gates
gates xm26 bottom $track(1)
gates xm25 bottom $track(1)
gates xm30 bottom $track(0)
gates xm35 bottom $track(1)
gates xm34 bottom $track(1)
gates xm33 bottom $track(0)
gates xm27 top $track(3)
gates xm28 top $track(6)
gates xm29 top $track(6)
gates xm36 top $track(3)
gates xm31 top $track(6)
gates xm32 top $track(6)
strap $track(1) [get xm26 x] [get xm25 x] 0.3
strap $track(1) [get xm35 x] $dx(4) 0.3
strap $track(6) [get xm28 x] [get xm29 x] 0.3
strap $track(6) [get xm31 x] $dx(5) 0.3
foreach k {0 1 2 3 4 5} net {gb dm ga gc dp gn} t {1 6 2 4 1 6} {
    via via2 $dx($k) $track($t)
}

# input pair, ABBA over BAAB

set reach [expr {[get row1 gate] + 0.6}]
set xpair [expr {$x0 + 0.9 + [get d1l width] + 0.3 + [get row1 width] / 2.0}]
set ringtop [expr {$yvss - 1.0}]
set y1 [expr {$ringtop - $reach}]
set y2 [expr {$y1 - 2 * [get row1 gate] - 2.3}]
set ringbot [expr {$y2 - $reach}]
put row1 $xpair $y1
put row2 $xpair $y2
set offset [expr {[get row1 width] / 2.0 + 0.3 + [get d1l width] / 2.0}]
foreach name {d1l d1r d2l d2r} x [list -$offset $offset -$offset $offset] y [list $y1 $y1 $y2 $y2] {
    put $name [expr {$xpair + $x}] $y
}
set ringl [expr {[left d1l] - 0.5}]
set ringr [expr {[right d1r] + 0.5}]
box values [um [expr {($ringl + $ringr) / 2.0}]] [um [expr {($ringtop + $ringbot) / 2.0}]] \
    [um [expr {($ringl + $ringr) / 2.0}]] [um [expr {($ringtop + $ringbot) / 2.0}]]
sky130::guard_ring [expr {$ringr - $ringl}] [expr {$ringtop - $ringbot}] \
    [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1}]
# the ring drawer leaves its own outline on the cell as an abutment box
property FIXED_BBOX {}
foreach x [list [get d1l x] $xpair [get d1r x]] {
    via mcon $x $ringtop
    via via1 $x $ringtop
    vwire m2 $x $ringtop $yvss
}

# pair dummies on vss
foreach name {d1l d1r d2l d2r} side {top top bottom bottom} {
    set g [gatey $name $side]
    set inner [expr {[get $name y] + ($side eq "top" ? 1 : -1) * ([half $name] - 0.3)}]
    rect m1 [expr {[column $name 0] - 0.115}] $inner [expr {[column $name 1] + 0.115}] $g
    set r [expr {$side eq "top" ? $ringtop : $ringbot}]
    vwire m1 [get $name x] $g $r 0.23
    via mcon [get $name x] $r
}

# gate and ref tracks
set yg [expr {$y1 - [get row1 gate] - 0.75}]
set yr [expr {$yg - 0.8}]
set nf [get row1 nf]
set stub [expr {min(0.6, [get row1 l] / 2.0 - 0.2)}]
for {set j 0} {$j < $nf} {incr j} {
    set even [expr {$j % 2 ? $j + 1 : $j}]
    set a1 [expr {$even % 4 == 0}]
    foreach row {row1 row2} side {bottom top} a [list $a1 [expr {!$a1}]] shift [list -$stub $stub] {
        set x [expr {[finger $row $j] + $shift}]
        set y [expr {$a ? $yg : $yr}]
        vwire m1 $x [gatey $row $side] $y 0.23
        via via1 $x $y
    }
}
set xrise [expr {$x0 - 4.0}]
strap $yg $xrise [expr {[finger row1 [expr {$nf - 1}]] + $stub}] 0.3
strap $yr [expr {[finger row1 0] - $stub}] [expr {$ringr + 1.0}] 0.3

# pair straps
set h [expr {0.6 * [half row1]}]
foreach row {row1 row2} nets {{f2 f1} {f1 f2}} {
    set yc [get $row y]
    set ys([lindex $nets 0],$row) [expr {$yc + $h}]
    set ys(cs,$row) $yc
    set ys([lindex $nets 1],$row) [expr {$yc - $h}]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} { set net cs } else { set net [lindex $nets [expr {$k % 4 ? 1 : 0}]] }
        tap $row $k $ys($net,$row)
    }
}
set xcs [expr {$ringl - 0.8}]
foreach row {row1 row2} {
    strap $ys(cs,$row) $xcs [column $row [expr {$nf - 1}]]
    strap $ys(f1,$row) [expr {[column $row 0] - 0.2}] $chx(f1)
    strap $ys(f2,$row) [expr {[column $row 0] - 0.2}] $chx(f2)
    via via2 $xcs $ys(cs,$row)
    via via2 $chx(f1) $ys(f1,$row)
    via via2 $chx(f2) $ys(f2,$row)
}
trunk $chx(f1) [expr {min($ys(f1,row1), $ys(f1,row2))}] $sy(f1)
trunk $chx(f2) [expr {min($ys(f2,row1), $ys(f2,row2))}] $sy(f2)

# tail
set ytail [expr {$ringbot - 0.6 - [get tail height] / 2.0}]
put tail $xpair $ytail
set h [expr {0.5 * [half tail]}]
for {set k 0} {$k <= [get tail nf]} {incr k} {
    tap tail $k [expr {$ytail + ($k % 2 ? -$h : $h)}]
}
strap [expr {$ytail + $h}] $xcs [column tail [get tail nf]]
via via2 $xcs [expr {$ytail + $h}]
trunk $xcs [expr {$ytail + $h}] $ys(cs,row1)
set yvbn [expr {[bottom tail] - 0.5}]
set yvss2 [expr {$yvbn - 1.0}]
gates tail bottom $yvbn
set xvbn [expr {$xport + 0.8}]
strap $yvbn $xvbn [get tail x] 0.3
trunk $xvbn $yvbn $track(3)
via via2 $xvbn $yvbn
via via2 $xvbn $track(3)
set xts [expr {[right tail] + 0.6}]
strap [expr {$ytail - $h}] [column tail 1] $xts
trunk $xts $yvss2 [expr {$ytail - $h}]
via via2 $xts [expr {$ytail - $h}]
via via2 $xts $yvss2
hwire m2 $yvss2 [expr {$x0 - 2.0}] [expr {$xts + 1.0}] 0.8
tie tail bottom [expr {[right tail] - 1.2}] $yvss2

# feedback array with a dummy ring on vss

# Magic counts top metal over the bottom plate as wiring even through the MIM dielectric, so the
# top-plate contacts are kept narrow and each column's top plates are joined on metal4 with one via4.
set px 6.2
set py 4.61
set ax [expr {$xend + 9.0}]
set yout [expr {$yvss - 1.7}]
set ay [expr {$yout - $py}]
for {set i 0} {$i < 10} {incr i} { set cx($i) [expr {$ax + $i * $px}] }
for {set j 0} {$j < 6} {incr j} { set cy($j) [expr {$ay + $j * $py}] }
for {set i 0} {$i < 10} {incr i} {
    for {set j 0} {$j < 6} {incr j} { unit c_${i}_$j cap_mim_m3_1 $cx($i) $cy($j) w 3.01 l 3.01 ccov 12 }
}
set fine {4 5}

# bottom plates on out
for {set j 1} {$j < 5} {incr j} {
    rect m3 [expr {$cx(1) - 3.035}] [expr {$cy($j) - 1.705}] [expr {$cx(8) + 2.435}] [expr {$cy($j) + 1.705}]
}
for {set i 1} {$i < 9} {incr i} {
    vwire m3 [expr {$cx($i) + 2.175}] $cy(1) $cy(4) 0.8
}

# vss shield over the array
set sheet [list [expr {$cx(0) - 3.2}] [expr {$cy(0) - 2.205}] [expr {$cx(9) + 3.2}] [expr {$cy(5) + 2.205}]]
rect m4 {*}$sheet
proc hole {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase m4
}
for {set i 1} {$i < 9} {incr i} {
    set x [expr {$cx($i) - 0.73}]
    set exit [expr {$i in $fine ? $cy(4) + 2.305 : $cy(1) - 2.305}]
    set xe($i) $x
    set ye($i) $exit
    hole [expr {$x - 0.565}] [expr {$cy(1) - 1.71}] [expr {$x + 0.565}] [expr {$cy(4) + 1.71}]
    hole [expr {$x - 0.99}] [expr {$exit - 0.99}] [expr {$x + 0.99}] [expr {$exit + 0.99}]
    for {set j 1} {$j < 5} {incr j} {
        hole [expr {$cx($i) + 1.535}] [expr {$cy($j) - 2.045}] [expr {$cx($i) + 2.815}] [expr {$cy($j) + 2.045}]
    }
}

# top plates to the buses
set yfb [expr {$cy(5) + 1.705 + 1.5}]
set yfbw [expr {$cy(0) - 1.705 - 1.5}]
for {set i 1} {$i < 9} {incr i} {
    vwire m4 $xe($i) [expr {min($cy(1), $ye($i))}] [expr {max($cy(4), $ye($i))}] 0.3
    via via4 $xe($i) $ye($i)
    set toward [expr {$i in $fine ? 1 : -1}]
    vwire m5 $xe($i) [expr {$ye($i) - 0.8 * $toward}] [expr {$i in $fine ? $yfb + 0.8 : $yfbw - 0.8}] 1.6
}
hwire m5 $yfb [expr {$xe(4) - 0.8}] [expr {$xe(5) + 0.8}] 1.6
hwire m5 $yfbw [expr {$xe(1) - 0.8}] [expr {$cx(9) + 4.0}] 1.6

# out to the amplifier
set xin [expr {$cx(1) - 2.735}]
via via2 $xin $yout
strap $yout $chx(out) $xin
trunk $chx(out) $yout $sn(out)
via via2 $chx(out) $yout

# switches over the array

# bl runs along the tops of the switch columns, and out and fb along their bottoms, clear of the gate lines.

# Any bl to out capacitance adds to the feedback capacitor, so the reset gate has short contacts
# set 0.3 um off the poly, which leaves room for a shield over each gate.
sized xm11 pfet_01v8 $size(xm11) 1 topc 0 viadrn 20 viasrc 20 diffcov 20 gate_to_diffcont 0.3
sized xm12 nfet_01v8 $size(xm12) 1 topc 0 gate_to_diffcont 0.3
foreach name {xm18 xm13 xm37 xm14 xm15 xm16} { sized $name pfet_01v8 $size($name) 1 topc 0 }
lassign $size(inv) pinv ninv
foreach name {xm19 xm21 xm23} { sized $name pfet_01v8 $pinv 1 topc 0 }
foreach name {xm20 xm22 xm24} { sized $name nfet_01v8 $ninv 1 botc 0 }
sized xm17 nfet_01v8 $size(xm17) 1 botc 0

proc after {name from gap} { expr {[get $from x] + [get $from width] / 2.0 + $gap + [get $name width] / 2.0} }
proc before {name from gap} { expr {[get $from x] - [get $from width] / 2.0 - $gap - [get $name width] / 2.0} }

dict set ::dev(xm15) x [expr {($xe(4) + $xe(5)) / 2.0}]
foreach {name from gap} {xm14 xm15 0.4 xm37 xm14 0.4 xm13 xm37 0.4 xm11 xm13 0.4 xm12 xm11 0.8 xm18 xm12 0.8} {
    dict set ::dev($name) x [before $name $from $gap]
}
foreach {name from gap} {xm16 xm15 0.4 xm19 xm16 1.0 xm21 xm19 0.4 xm23 xm21 0.4} {
    dict set ::dev($name) x [after $name $from $gap]
}
foreach {name from} {xm17 xm16 xm20 xm19 xm22 xm21 xm24 xm23} { dict set ::dev($name) x [get $from x] }

set switches {xm18 xm12 xm11 xm13 xm37 xm14 xm15 xm16 xm19 xm21 xm23}
set lower {xm17 xm20 xm22 xm24}
set ynrail [expr {$yfb + 2.0}]
set ntop 0.0
foreach name $lower {
    set ntop [expr {max($ntop, $ynrail + 0.6 + [get $name height])}]
}
for {set k 0} {$k < 6} {incr k} { set ts($k) [expr {$ntop + 0.6 + 0.7 * $k}] }
foreach net {wide wide_b hold_b hold rst rst_b} k {0 1 2 3 4 5} { set tline($net) $ts($k) }
set reach 0.0
foreach name $switches {
    set reach [expr {max($reach, [get $name height] / 2.0 - [get $name offset] + [get $name gate])}]
}
set ysw [expr {$ts(5) + 0.6 + $reach}]
foreach name $switches { put $name [get $name x] [expr {$ysw - [get $name height] / 2.0}] }
foreach name $lower { put $name [get $name x] [expr {$ynrail + 0.6 + [get $name height] / 2.0}] }

# switch well
set deep 0.0
foreach name $switches { set deep [expr {max($deep, [get $name height])}] }
rect nwell [left xm18] [expr {$ysw - $deep}] [right xm23] $ysw
box values [um [expr {[left xm12] - 0.5}]] [um [expr {$ysw - [get xm12 height] - 0.5}]] \
    [um [expr {[right xm12] + 0.5}]] [um [expr {$ysw + 0.5}]]
erase nwell

# bl
set ybl [expr {[coltop xm11] - 0.35}]
set ybridge [expr {$ysw + 0.35}]
set xbl [ring xm11 right]
hwire m1 [middle xm11] [column xm11 1] $xbl 0.23
vwire m1 $xbl [middle xm11] $ybridge 0.23
via via1 $xbl $ybl
via via1 $xbl $ybridge
foreach name {xm13 xm37} { tap $name 0 $ybl; tap $name 1 $ybl }
tap xm14 0 $ybl
strap $ybl $xbl [column xm14 0] 0.32
foreach name {xm13 xm37} { hwire m1 $ybl [column $name 0] [column $name 1] 0.32 }
vwire m1 [column xm12 1] [expr {[coltop xm12] - 0.2}] $ybridge 0.23
via via1 [column xm12 1] $ybridge
strap $ybridge [column xm12 1] $xbl 0.3
via via2 [get xm13 x] $ybl
set ytop [expr {$ysw + 2.6}]
trunk [get xm13 x] $ybl $ytop

# out
set xov [expr {$xend + 1.0}]
set xcv [expr {$xend + 2.0}]
set yo [expr {[colbottom xm11] + 0.3}]
set xout [ring xm11 left]
hwire m1 [middle xm11] [column xm11 0] $xout 0.23
vwire m1 $xout [middle xm11] $yo 0.23
via via1 $xout $yo
tap xm18 1 $yo
strap $yo $xov $xout 0.3
hwire m1 [middle xm12] [column xm18 1] [column xm12 0] 0.23
via via2 $xov $yo
trunk $xov $yout $yo
via via2 $xov $yout

# cres
set yc [expr {[middle xm12] - 0.6}]
tap xm18 0 $yc
strap $yc $xcv [column xm18 0] 0.3
via via2 $xcv $yc

# fb
set yf [expr {[colbottom xm15] + 0.3}]
tap xm14 1 $yf
tap xm15 0 $yf
tap xm15 1 $yf
tap xm16 0 $yf
strap $yf [column xm14 1] [column xm16 0] 0.32
hwire m1 $yf [column xm15 0] [column xm15 1] 0.32
via via2 [get xm15 x] $yf
trunk [get xm15 x] $yfb $yf
via via3 [get xm15 x] $yfb
via via4 [get xm15 x] $yfb

# fbw
set yw [expr {[colbottom xm16] + 0.3}]
tap xm16 1 $yw
via via2 [column xm16 1] $yw
trunk [column xm16 1] [middle xm17] $yw
tap xm17 1 [middle xm17]
via via2 [column xm17 1] [middle xm17]
via via3 [column xm17 1] [middle xm17]
set xriser [expr {$cx(9) + 3.2}]
hwire m4 [middle xm17] [column xm17 1] $xriser 0.6
via via4 $xriser [middle xm17]
vwire m5 $xriser [expr {$yfbw - 0.8}] [expr {[middle xm17] + 0.8}] 1.6

# shields over the reset gates, tied to their rings
foreach name {xm11 xm12} {
    set x [get $name x]
    set low [expr {[colbottom $name] + 0.1}]
    vwire li $x $low [ring $name top] 0.17
    vwire m1 $x $low [ring $name top] 0.14
    via mcon $x [ring $name top]
}

# gate lines
gates xm18 bottom $tline(rst_b)
gates xm11 bottom $tline(rst_b)
gates xm12 bottom $tline(rst)
gates xm13 bottom $tline(rst)
gates xm37 bottom $tline(hold_b)
gates xm14 bottom $tline(hold)
gates xm15 bottom $tline(hold_b)
gates xm16 bottom $tline(wide_b)
gates xm17 top $tline(wide_b)
foreach p {xm19 xm21 xm23} n {xm20 xm22 xm24} in {rst hold wide} out {rst_b hold_b wide_b} {
    gates $p bottom $tline($in)
    gates $n top $tline($in)
    tap $p 1 [middle $p]
    tap $n 1 [middle $n]
    via via2 [column $p 1] [middle $p]
    via via2 [column $n 1] [middle $n]
    trunk [column $p 1] [middle $n] [middle $p]
    via via2 [column $p 1] $tline($out)
}
set xlines [expr {[right xm23] + 1.5}]
strap $tline(rst_b) [get xm18 x] [column xm19 1] 0.3
strap $tline(rst) [get xm12 x] $xlines 0.3
strap $tline(hold) [get xm14 x] $xlines 0.3
strap $tline(hold_b) [get xm37 x] [column xm21 1] 0.3
strap $tline(wide_b) [get xm16 x] [column xm23 1] 0.3
strap $tline(wide) [get xm23 x] $xlines 0.3

# switch supplies
set yvdds [expr {$ysw + 1.3}]
hwire m2 $yvdds [expr {$xend + 3.0}] $xlines 0.6
hwire m2 $ynrail [expr {$xend + 4.5}] $xlines 0.6
# ring ties above the column tops
foreach name {xm37 xm14 xm15 xm16} {
    set x [get $name x]
    vwire li $x [ring $name top] [expr {$ysw + 0.45}] 0.17
    via mcon $x [expr {$ysw + 0.45}]
    via via1 $x [expr {$ysw + 0.45}]
    vwire m2 $x [expr {$ysw + 0.45}] $yvdds
}
foreach name {xm19 xm21 xm23} {
    vwire m1 [column $name 0] [coltop $name] [ring $name top] 0.23
    via mcon [column $name 0] [ring $name top]
    via via1 [column $name 0] [ring $name top]
    vwire m2 [column $name 0] [ring $name top] $yvdds
}
foreach name {xm17 xm20 xm22 xm24} {
    vwire m1 [column $name 0] [colbottom $name] [ring $name bottom] 0.23
    via mcon [column $name 0] [ring $name bottom]
    via via1 [column $name 0] [ring $name bottom]
    vwire m2 [column $name 0] [ring $name bottom] $ynrail
}
set xt12 [expr {[get xm12 x] + 0.45}]
via mcon $xt12 [ring xm12 bottom]
via via1 $xt12 [ring xm12 bottom]
via via2 $xt12 [ring xm12 bottom]
trunk $xt12 $ynrail [ring xm12 bottom]
via via2 $xt12 $ynrail
hwire m2 $ynrail $xt12 [expr {$xend + 4.5}] 0.6
# vss bar between the bl bridge and the out strap
hwire m2 [ring xm12 bottom] [expr {[left xm12] + 0.3}] [expr {$xout + 0.6}] 0.3

# load capacitors

lassign [make xcres cap_mim_m3_1 w [lindex $size(cres) 0] l [lindex $size(cres) 0] nx [lindex $size(cres) 1]] wres hres
set xres [expr {$x0 - 2.0 + $wres / 2.0}]
set yres [expr {$yvss2 - 2.0 - $hres / 2.0}]
centre xcres $xres $yres $wres $hres
set units [lindex $size(cres) 1]
set pitch [expr {[lindex $size(cres) 0] + 1.86 + 1.2}]
set first [expr {$xres - $wres / 2.0}]
rect m3 $first [expr {$yres - $hres / 2.0}] [expr {$first + $wres}] [expr {$yres + $hres / 2.0}]
set ybar [expr {$yres - $hres / 2.0 - 1.0}]
for {set k 0} {$k < $units} {incr k} {
    set xc [expr {$first + $k * $pitch + 0.2 + [lindex $size(cres) 0] / 2.0}]
    vwire m4 $xc $ybar [expr {$yres - $hres / 2.0 + 1.0}] 1.0
}
hwire m4 $ybar [expr {$first + 0.2 + [lindex $size(cres) 0] / 2.0 - 0.5}] \
    [expr {max($xcv, $first + ($units - 1) * $pitch + 0.2 + [lindex $size(cres) 0] / 2.0) + 0.5}] 1.0

proc mim {name width x y} {
    unit $name cap_mim_m3_1 $x $y w $width l $width
    set ::dev($name) [dict create x $x y $y w $width]
}
proc plate {name} { expr {[get $name x] - 0.73} }
proc edge {name side} {
    set h [expr {[get $name w] / 2.0 + 0.2}]
    expr {[get $name y] + ($side eq "top" ? $h : -$h)}
}
proc strip {name} { expr {[get $name x] + ([get $name w] + 1.86) / 2.0 - 0.26} }

set xcap [expr {$xch + 0.4}]
mim xcout $size(cout) [expr {$xcap + ($size(cout) + 1.86) / 2.0}] [expr {$yout - 2.5 - $size(cout) / 2.0 - 0.2}]
vwire m4 [plate xcout] [expr {[edge xcout top] - 1.0}] $yout 1.0
via via3 [plate xcout] $yout
via via2 [plate xcout] $yout
pad m3 [plate xcout] $yout 0.3 0.3

set ycap [expr {$yvdd + 3.5}]
mim xcga $size(cga) [expr {$xcap + ($size(cga) + 1.86) / 2.0}] [expr {$ycap + $size(cga) / 2.0 + 0.2}]
mim xcgc $size(cgc) [expr {[get xcga x] + ($size(cga) + 1.86) / 2.0 + 1.2 + ($size(cgc) + 1.86) / 2.0}] \
    [expr {$ycap + $size(cgc) / 2.0 + 0.2}]
rect m3 [expr {[get xcga x] + ($size(cga) + 1.86) / 2.0}] $ycap [expr {[get xcgc x] - ($size(cgc) + 1.86) / 2.0}] [edge xcgc top]
foreach name {xcga xcgc} k {2 3} dy {0.8 1.5} {
    set yv [expr {$yvdd + $dy}]
    trunk $dx($k) $pxy($k) $yv
    via via3 $dx($k) $yv
    hwire m4 $yv $dx($k) [plate $name] 0.6
    vwire m4 [plate $name] $yv [expr {[edge $name bottom] + 1.0}] 0.6
}

# vss spine
set xvb [expr {$xend + 4.5}]
set ytopres [expr {$yres + $hres / 2.0}]
vwire m4 $xvb [expr {$ytopres + 0.3}] [edge xcgc top] 1.0
hwire m4 [get xcgc y] [strip xcgc] $xvb 0.6
hwire m4 [get xcout y] [strip xcout] $xvb 0.6
hwire m4 $yout $xvb [lindex $sheet 0] 1.0
set xgap [expr {$first + int(($xvb - $first) / $pitch) * $pitch - 0.6}]
hwire m4 [expr {$ytopres + 0.8}] $xgap $xvb 1.0
vwire m3 $xgap [expr {$ytopres - 0.2}] [expr {$ytopres + 1.2}] 0.8
via via3 $xgap [expr {$ytopres + 0.8}]
set ycr [expr {$ytopres + 2.2}]
trunk $xcv $ycr $yc
via via3 $xcv $ycr
set k [expr {int(($xcv - $first) / $pitch) - 1}]
set xc [expr {$first + $k * $pitch + 0.2 + [lindex $size(cres) 0] / 2.0}]
hwire m4 $ycr $xc $xcv 0.6
vwire m4 $xc [expr {$ytopres - 1.0}] $ycr 0.6
foreach y [list $ynrail $yvss] {
    via via2 $xvb $y
    via via3 $xvb $y
    pad m3 $xvb $y 0.3 0.3
}
hwire m2 $yvss $xend $xvb 0.8
vwire m3 [expr {$x0 - 1.7}] $yvss2 $yvss 0.6
via via2 [expr {$x0 - 1.7}] $yvss2
via via2 [expr {$x0 - 1.7}] $yvss

# vdd to the switches
set xvd [expr {$xend + 3.0}]
hwire m2 $yvdd $xend $xvd 0.8
trunk $xvd $yvdd $yvdds 0.6
via via2 $xvd $yvdd
via via2 $xvd $yvdds

# gate brought up beside bl, where the column joins them
set yrun [expr {$ytop - 0.5}]
set xpin [expr {[get xm13 x] - 0.6}]
via via2 $xrise $yg
via via3 $xrise $yg
pad m3 $xrise $yg 0.3 0.3
vwire m4 $xrise $yg $yrun 0.3
via via3 $xrise $yrun
hwire m3 $yrun $xrise $xpin 0.3
# vdd strip under the run shields it from out and the switch gates
hwire m3 $yvdds [expr {$xov - 1.0}] [expr {$xpin - 0.2}] 0.3

# ports
pin vdd m2 [expr {$x0 - 1.5}] $yvdd
pin vss m2 [expr {$x0 - 1.5}] $yvss
pin vbp m2 [expr {$xport + 0.2}] $track(0)
pin vcp m2 [expr {$xport + 0.2}] $track(1)
pin vbn m2 [expr {$xport + 0.2}] $track(3)
pin vcn m2 [expr {$xport + 0.2}] $track(5)
pin gate m3 [expr {$xpin - 0.2}] $yrun
pin ref m2 [expr {$ringr + 0.8}] $yr
pin out m2 [expr {$xch + 0.2}] $yout
pin bl m3 [get xm13 x] [expr {$ytop - 0.2}]
pin rst m2 [expr {$xlines - 0.2}] $tline(rst)
pin hold m2 [expr {$xlines - 0.2}] $tline(hold)
pin wide m2 [expr {$xlines - 0.2}] $tline(wide)

select top cell
write_cell csa {vdd vss vbp vcp vbn vcn gate ref out bl rst hold wide}
quit -noprompt
