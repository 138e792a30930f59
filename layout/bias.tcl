# device sizes from xschem/bias.sch: finger width, length, fingers
# The mirror devices stay single fingers at the widths of the csa's and comparator's fingers,
# with each reference between its copies. Split into 1 and 3 um fingers to interdigitate, they
# set the csa's tail 35 % high and its folding sources 17 % low, since the kit's models are binned by finger width.
set size(nmirror) {4 1 1}       ;# xm3 xm2 xm8 and end dummies, one csa tail finger each
set size(pmirror) {12 1 1}      ;# xm6 xm4 xm10 and end dummies, one csa folding-source finger each
set size(xm1)     {2 0.5 1}     ;# reference cascode
set size(xm7)     {1 3 1}       ;# small W/L sets vcn
set size(xm12)    {2 1 1}       ;# half the comparator tail at its density
set size(xm9)     {3.5 0.5 1}   ;# with xr3 sets vcp
set size(xm5)     {4.5 0.5 2}   ;# xm5 xm11, at the csa cascode's density and length
set size(res)     {0.35 50 15}  ;# xr1 xr2 filter with the capacitors, then xr3
set size(mim)     22.2          ;# xc1 to xc8, 1 pF each

drc off
load bias -force

source layout/draw.tcl

# magic exits 0 on a Tcl error, so a failed run must not leave the last layout behind
file delete -force build/gds/bias.gds

pads via1 {0.13 0.16} {0.16 0.13}

# kit transistors with gate contacts on one side only, below for nmos and above for pmos,
# placed by the lower left corner of the guard ring's centre line
proc mos {name type x y w l nf} {
    set n [string match n* $type]
    device $name $type $x $y w $w l $l nf $nf guard 1 [expr {$n ? "topc" : "botc"}] 0
    set base [expr {$y + ($n ? 0.785 : 0.475)}]
    set ::dev($name) [dict create x $x y $y pitch [expr {$l + 0.29}] w $w base $base \
        pad [expr {$n ? $y + 0.51 : $base + $w + 0.32}] \
        top [expr {$y + $w + ($n ? 1.26 : 1.31)}] right [expr {$x + $nf * ($l + 0.29) + 1.14}]]
}

proc get {name key} { dict get $::dev($name) $key }
proc strip {name k} { expr {[get $name x] + 0.57 + $k * [get $name pitch]} }
proc gate {name k} { expr {[get $name x] + 0.57 + ($k + 0.5) * [get $name pitch]} }
proc middle {name} { expr {[get $name base] + [get $name w] / 2.0} }

# strips brought out on metal1 to a track, or joined by a track through the diffusion
proc drains {name strips y} {
    foreach k $strips {
        vwire m1 [strip $name $k] [middle $name] $y 0.23
        via via1 [strip $name $k] $y
    }
}

proc sources {name strips y} {
    foreach k $strips {via via1 [strip $name $k] $y}
}

# gate pads joined on metal1, with a stub to a track
proc gatebar {name first last y} {
    set reach [expr {max(0.145, ([get $name pitch] - 0.33) / 2)}]
    set pad [get $name pad]
    hwire m1 $pad [expr {[gate $name $first] - $reach}] [expr {[gate $name $last] + $reach}] 0.23
    set x [expr {([gate $name $first] + [gate $name $last]) / 2}]
    vwire m1 $x $pad $y 0.23
    via via1 $x $y
}

# a dummy gate tied to the guard ring on its own side
proc dummy {name finger} {
    set ring [expr {[get $name pad] < [get $name base] ? [get $name y] : [get $name top]}]
    vwire li [gate $name $finger] [get $name pad] $ring 0.17
}

# guard rings chained in local interconnect along their bottom sides
proc chain {names} {
    foreach a [lrange $names 0 end-1] b [lrange $names 1 end] {
        hwire li [get $a y] [get $a right] [get $b x] 0.17
    }
}

# a guard ring side brought up to metal2
proc feed {x y} {
    via mcon $x $y
    via via1 $x $y
}

proc track {y x1 x2} { hwire m2 $y $x1 $x2 0.3 }

proc trunk {x args} {
    vwire m3 $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args] 0.4
    foreach y $args {via via2 $x $y}
}

# floor plan: resistors at the bottom, nmos row, channel, pmos row; trunks on metal3
# to the left, then the capacitors
set y_n 58.0
set y_p [expr {$y_n + 10.5}]
set pitch 0.5
set x_trunk -13.2
foreach net {vss vdd vbp vbn ibias diode vcn vcp vcp_source} {
    set trunk($net) $x_trunk
    set x_trunk [expr {$x_trunk + 0.8}]
}

# channel tracks, pmos nets above nmos nets so that strips from the two rows never meet
set level [expr {$y_n + 9.86}]
foreach net {pb1 pc1 vcn vbc vcp vcp_source diode ibias nb1} {
    set chan($net) $level
    set level [expr {$level - $pitch}]
}
foreach net {vcp diode vbp} k {0 1 2} { set above($net) [expr {$y_p + 13.91 + $k * $pitch}] }
foreach net {ibias vbn vcn} k {0 1 2} { set below($net) [expr {$y_n - 0.6 - $k * $pitch}] }

# nmos row: the mirror with the reference between its copies, the reference's cascode,
# then the vcn and vbc diodes; sources on a metal2 rail through the diffusions
set x 0
set nrow {xdn1 xm3 xm2 xm8 xdn2 xm1 xm7 xm12}
foreach name $nrow {
    lassign $size([expr {[info exists size($name)] ? $name : "nmirror"}]) w l nf
    mos $name nfet_01v8 $x $y_n $w $l $nf
    set x [expr {[get $name right] + 0.6}]
}
set x_edge [expr {$x + 0.4}]
chain $nrow

set y_vss [expr {$y_n + 1.285}]
foreach name {xdn1 xdn2} { sources $name {0 1} $y_vss; dummy $name 0 }
foreach name {xm3 xm2 xm8 xm7 xm12} { sources $name 0 $y_vss }
track $y_vss $trunk(vss) [strip xm12 0]
feed 0 $y_vss
foreach {name k net} {xm2 1 nb1 xm3 1 diode xm8 1 vcp xm1 0 nb1 xm1 1 ibias xm7 1 vcn xm12 1 vbc} {
    drains $name $k $chan($net)
}
foreach {name net} {xm2 ibias xm3 vbn xm8 vbn xm1 vcn xm7 vcn} { gatebar $name 0 0 $below($net) }

# vbc diode: gate pad to drain on metal2
set yd [expr {[get xm12 base] + 0.19}]
via via1 [gate xm12 0] [get xm12 pad] {0.16 0.13}
via via1 [strip xm12 1] $yd
rect m2 [expr {[gate xm12 0] - 0.16}] [expr {[get xm12 pad] - 0.13}] [expr {[strip xm12 1] + 0.16}] [expr {$yd + 0.13}]

# pmos row: vcp diode and comparator cascode, the mirror in the same order, its cascode
set x 0
foreach name {xdp1 xm6 xm4 xm10 xdp2} {
    lassign $size(pmirror) w l nf
    mos $name pfet_01v8 $x $y_p $w $l $nf
    set x [expr {[get $name right] + 0.6}]
}
lassign $size(xm5) w l nf
mos xm5 pfet_01v8_lvt $x $y_p $w $l $nf
mos xm11 pfet_01v8_lvt [expr {-0.6 - ($nf * ($l + 0.29) + 1.14)}] $y_p $w $l $nf
lassign $size(xm9) w l nf
mos xm9 pfet_01v8_lvt [expr {[get xm11 x] - 0.6 - ($nf * ($l + 0.29) + 1.14)}] $y_p $w $l $nf
chain {xm9 xm11 xdp1 xm6 xm4 xm10 xdp2 xm5}
rect nwell [expr {[get xm9 x] - 0.265}] [expr {$y_p - 0.265}] [expr {[get xm5 right] + 0.265}] [expr {[get xm4 top] + 0.265}]

set y_vdd [expr {$y_p + 1.5}]
foreach name {xdp1 xdp2} { sources $name {0 1} $y_vdd; dummy $name 0 }
foreach name {xm6 xm4 xm10} { sources $name 0 $y_vdd }
track $y_vdd $trunk(vdd) $x_edge
feed [get xm9 x] $y_vdd
foreach {name net} {xm4 pb1 xm6 vcn xm10 pc1} { drains $name 1 $chan($net) }
drains xm5 {0 2} $chan(pb1)
drains xm5 1 $chan(diode)
drains xm11 {0 2} $chan(pc1)
drains xm11 1 $chan(vbc)
drains xm9 0 $chan(vcp_source)
drains xm9 1 $chan(vcp)
foreach {name net} {xm4 diode xm6 vbp xm10 vbp} { gatebar $name 0 0 $above($net) }
foreach {name last} {xm9 0 xm11 1 xm5 1} { gatebar $name 0 $last $above(vcp) }

# resistors: xr1 xr2 between dummy strips, xr3 likewise beside them
lassign $size(res) rw long short
proc resistor {name x w l nx} {
    device $name res_high_po_[string map {. p} $w] $x 0 l $l nx $nx guard 1
    set ::dev($name) [dict create x $x pitch [expr {$w + 0.48}] l $l right [expr {$x + $w + 1.13 + ($nx - 1) * ($w + 0.48)}]]
}
proc segment {name k} { expr {[get $name x] + 0.74 + $k * [get $name pitch]} }
resistor xra 0 $rw $long 4
resistor xrb [expr {[get xra right] + 0.6}] $rw $short 3
hwire li 0 [get xra right] [get xrb x] 0.17

# terminals to the trunks, each strip at its own height
foreach {name k y net} [list xra 1 1.0 vbn xrb 1 1.5 vdd xra 2 2.0 vbp \
    xra 1 [expr {$long + 3.0}] ibias xra 2 [expr {$long + 4.0}] diode xrb 1 [expr {$short + 3.0}] vcp_source] {
    via via1 [segment $name $k] $y {0.16 0.16}
    hwire m2 $y $trunk($net) [segment $name $k] 0.3
}
foreach {name k side} {xra 0 x xra 3 right xrb 0 x xrb 2 right} {
    foreach y [list 0.565 [expr {[get $name l] + 2.565}]] {
        rect li [get $name $side] $y [segment $name $k] [expr {$y + 2.16}]
    }
}
foreach x [list 1.0 [expr {[get xrb right] - 1.0}]] { feed $x 0 }
track 0 $trunk(vss) $x_edge

# channel and gate tracks
track $chan(pb1) [strip xm4 1] [strip xm5 2]
track $chan(pc1) [strip xm11 0] [strip xm10 1]
track $chan(nb1) [strip xm2 1] [strip xm1 0]
track $chan(vcp_source) $trunk(vcp_source) [strip xm9 0]
track $chan(diode) $trunk(diode) [strip xm5 1]
track $chan(vbc) [strip xm11 1] $x_edge
foreach net {vcn vcp ibias} { track $chan($net) $trunk($net) $x_edge }
track $above(vcp) $trunk(vcp) [gate xm5 0.5]
track $above(diode) $trunk(diode) [gate xm4 0]
track $above(vbp) $trunk(vbp) $x_edge
track $below(ibias) $trunk(ibias) [gate xm2 0]
track $below(vbn) $trunk(vbn) $x_edge
track $below(vcn) $trunk(vcn) [gate xm7 0]

# filter capacitors, vbn in the lower two rows and vbp in the upper two, with each
# group's top plates joined on metal4 in the gap between its rows
set side $size(mim)
set x_mim [expr {$trunk(vss) - 1.5 - 2 * ($side + 1.86) - 1.0}]
set y_mim -0.5
set gap 2.0
for {set j 0} {$j < 4} {incr j} {
    for {set i 0} {$i < 2} {incr i} {
        set x [expr {$x_mim + $i * ($side + 2.86)}]
        set y [expr {$y_mim + $j * ($side + 0.4 + $gap)}]
        device xc[expr {$j * 2 + $i + 1}] cap_mim_m3_1 $x $y w $side l $side
        set plate($i,$j) [list [expr {$x + $side / 2 + 0.2}] [expr {$y + $side / 2 + 0.2}]]
    }
}
rect m3 $x_mim $y_mim [expr {$x_mim + 2 * $side + 4.72}] [expr {$y_mim + 4 * ($side + 0.4) + 3 * $gap}]
hwire m3 10.0 [expr {$x_mim + 2 * $side + 4.72}] $trunk(vss) 2.0
foreach net {vbn vbp} low {0 2} {
    set bus [expr {$y_mim + ($low + 1) * ($side + 0.4) + $low * $gap + $gap / 2}]
    for {set i 0} {$i < 2} {incr i} {
        foreach j [list $low [expr {$low + 1}]] {
            lassign $plate($i,$j) x y
            vwire m4 $x $y $bus 4.0
        }
    }
    hwire m4 $bus [expr {[lindex $plate(0,0) 0] - 2.0}] $trunk($net) 1.0
    via via3 $trunk($net) $bus
    set mimbus($net) $bus
}

# trunks
trunk $trunk(vss) 0 $y_vss
trunk $trunk(vdd) 1.5 $y_vdd
trunk $trunk(vbp) 2.0 $mimbus(vbp) $above(vbp)
trunk $trunk(vbn) 1.0 $mimbus(vbn) $below(vbn)
trunk $trunk(ibias) [expr {$long + 3.0}] $below(ibias) $chan(ibias)
trunk $trunk(diode) [expr {$long + 4.0}] $chan(diode) $above(diode)
trunk $trunk(vcn) $below(vcn) $chan(vcn)
trunk $trunk(vcp) $chan(vcp) $above(vcp)
trunk $trunk(vcp_source) [expr {$short + 3.0}] $chan(vcp_source)

# ports on the right edge
set x_pin [expr {$x_edge - 0.2}]
pin vbp metal2 $x_pin $above(vbp)
pin vdd metal2 $x_pin $y_vdd
pin vcn metal2 $x_pin $chan(vcn)
pin vbc metal2 $x_pin $chan(vbc)
pin vcp metal2 $x_pin $chan(vcp)
pin ibias metal2 $x_pin $chan(ibias)
pin vbn metal2 $x_pin $below(vbn)
pin vss metal2 $x_pin 0

box values 0 0 0 0
write_cell bias {ibias vbn vbp vcn vcp vbc vdd vss}
quit -noprompt
