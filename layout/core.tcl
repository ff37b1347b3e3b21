# ==============================================================================
# core.tcl  filter, follower pair and comparator layouts
# ==============================================================================

# Run from the project root under the kit's magicrc. Every coordinate is in um.
# Devices come from the kit's generators, placed by their centres; the wiring
# is painted. Horizontal lines run on metal2 and vertical trunks on metal3.

set out build/layout
file mkdir $out

source layout/draw.tcl

# ==============================================================================
# hpf
# ==============================================================================

newcell hpf

# Capacitor: four 25 um units, as the generator stops at 30 um a side
device C1 cap_mim_m3_1 0 0 w 25 l 25 nx 2 ny 2

# bottom plates (ENV) joined on metal3
rect m3 -27.46 -26.0 27.46 26.0
rect m3 -3.0 -31.0 3.0 -26.0
pin ENV metal3 0 -30

# top plates (A) joined below the array on metal4
rect m4 -16.0 -29.6 -14.0 -26.6
rect m4 12.0 -29.6 14.0 -26.6
rect m4 -16.0 -29.6 31.0 -28.4

# Resistor: 20 snaked segments of 42.58 um, both ends at the bottom
set rx 38.5
device R1 res_xhigh_po_0p35 $rx 0 l 42.58 nx 20 snake 1 viagr 100
set ra [expr {$rx - 7.885}]
set rb [expr {$rx + 7.885}]
foreach x [list $ra $rb] {
    rect viali [expr {$x - 0.085}] -22.2 [expr {$x + 0.085}] -20.7
    rect m1 [expr {$x - 0.145}] -22.26 [expr {$x + 0.145}] -20.64
}

# A from the resistor to the top plates
wire m1 $ra -29.0 $ra -20.8
via1 $ra -29.0
via2 $ra -29.0
via3 $ra -29.0
wire m1 18.0 -29.0 $ra -29.0 0.4
pin A metal1 24.0 -29.0

# VB from the other end
wire m1 $rb -27.0 $rb -20.8
pin VB metal1 $rb -26.8

# Clamps on A
set y -35.0
device M1 pfet_01v8 20.0 $y w 4 l 1 nf 1 viagr 100
device M2 nfet_01v8 26.0 $y w 1 l 1 nf 1 viagr 100

# pfet: drain on A, gate, source and n-well on VDD
bar m1 [strip 20.0 1 1 1] [expr {20.0 + [ring_x 1 1]}] $y 1.0
wire m1 20.0 [gate_bottom $y 4 p] 20.0 -39.5
set xr [expr {20.0 + [ring_x 1 1]}]
wire m1 $xr [expr {$y - [ring_y 4 p]}] $xr -39.5 0.23
wire m1 17.0 -39.5 22.0 -39.5 0.6
pin VDD metal1 17.5 -39.5

# nfet: drain on A, gate and source on VSS
bar m1 [strip 26.0 1 1 1] [expr {26.0 + [ring_x 1 1]}] $y 0.6
wire m1 26.0 [gate_bottom $y 1 n] 26.0 -38.1
set xr [expr {26.0 + [ring_x 1 1]}]
wire m1 $xr [expr {$y - [ring_y 1 n]}] $xr -38.1 0.23
foreach x [list [strip 20.0 1 1 0] [strip 26.0 1 1 0]] {
    via1 $x $y
    wire m2 $x $y $x -29.0
    via1 $x -29.0
}

# substrate ring of the resistor on VSS
set xr [expr {$rx + 8.625}]
wire m1 $xr -23.0 $xr -38.1 0.23
wire m1 24.0 -38.1 $xr -38.1 0.6
pin VSS metal1 24.5 -38.1

write_cell $out

# ==============================================================================
# follower_pair
# ==============================================================================

newcell follower_pair

# Followers: M1 split in two halves either side of M2, each n-well on its own
# source
set xf 16.1
device M1a pfet_01v8_lvt -$xf 0 w 16 l 4 nf 2 viagl 100 viagr 100
device M2  pfet_01v8_lvt 0 0    w 16 l 4 nf 4 viagl 100 viagr 100
device M1b pfet_01v8_lvt $xf 0  w 16 l 4 nf 2 viagl 100 viagr 100

set yg [gate 0 16 p]
foreach {x nf} [list -$xf 2 0 4 $xf 2] {
    set half [expr {$nf / 2.0 * 4.29 - 0.165}]
    wire m1 [expr {$x - $half}] $yg [expr {$x + $half}] $yg 0.23
    wire m1 [expr {$x - $half}] -$yg [expr {$x + $half}] -$yg 0.23

    # outer sources to the n-well ring
    set xr [ring_x 4 $nf]
    bar m1 [expr {$x - $xr}] [strip $x 4 $nf 0] 0 1.0
    bar m1 [strip $x 4 $nf $nf] [expr {$x + $xr}] 0 1.0

    # drains on VSS
    for {set k 1} {$k < $nf} {incr k 2} {
        via1 [strip $x 4 $nf $k] -3.0
    }
}
wire m2 -24.0 -3.0 $xf -3.0 0.4
pin VSS metal2 -12.0 -3.0

# substrate tap between the rows
ptap -24.5 -14.0 -11.9
wire m2 -24.0 -3.0 -24.0 -11.9 0.4
via1 -24.0 -11.9

# gates: A over the top, VB from below
foreach x [list -$xf $xf] {
    wire m1 $x $yg $x 10.7
    via1 $x 10.7
}
wire m2 -$xf 10.7 $xf 10.7 0.4
pin A metal2 -8.0 10.7
wire m1 0 -$yg 0 -10.7
via1 0 -10.7
wire m2 -3.0 -10.7 3.0 -10.7 0.4
pin VB metal2 -2.0 -10.7

# sources: INP from both halves, INN from M2
foreach x [list -$xf $xf] {
    via1 [strip $x 4 2 0] 3.0
    via1 [strip $x 4 2 2] 3.0
}
wire m2 -22.0 3.0 [strip $xf 4 2 2] 3.0 0.4
for {set k 0} {$k <= 4} {incr k 2} {
    via1 [strip 0 4 4 $k] 0
}
wire m2 [strip 0 4 4 0] 0 [strip 0 4 4 4] 0 0.4

# Current sources, interdigitated M3 M4 M4 M3 in one n-well on VDD
set yc -21.0
set pitch [expr {2 * [ring_x 16 1]}]
set index 0
foreach name {M3a M4a M4b M3b} {
    set x [expr {($index - 1.5) * $pitch}]
    device $name pfet_01v8 $x $yc w 12 l 16 nf 1 viagl 100 viagr 100
    set left [strip $x 16 1 0]
    set right [strip $x 16 1 1]
    if {$index < 2} {
        set source $left
        set drain $right
        set ring [expr {$x - $pitch / 2.0}]
    } else {
        set source $right
        set drain $left
        set ring [expr {$x + $pitch / 2.0}]
    }
    bar m1 $source $ring $yc 1.0
    set drains($name) $drain

    # gate up to PBIAS
    set ygc [gate $yc 12 p]
    wire m1 $x $ygc $x -13.1
    via1 $x -13.1
    incr index
}
wire m2 [expr {-1.5 * $pitch}] -13.1 [expr {1.5 * $pitch}] -13.1 0.4
pin PBIAS metal2 -20.0 -13.1

# n-well ring sides down to the VDD rail
set ybottom [expr {$yc - [ring_y 12 p]}]
for {set index 0} {$index <= 4} {incr index} {
    set x [expr {($index - 2) * $pitch}]
    wire m1 $x $ybottom $x -29.2 0.23
}
wire m1 [expr {-2 * $pitch}] -29.2 [expr {2 * $pitch}] -29.2 0.6
pin VDD metal1 0 -29.2

# drains: M3 to INP, M4 to INN
foreach name {M3a M3b} { via1 $drains($name) -19.0 }
wire m2 -22.0 -19.0 $drains(M3b) -19.0 0.4
foreach name {M4a M4b} { via1 $drains($name) -23.0 }
wire m2 $drains(M4a) -23.0 2.0 -23.0 0.4

# INP and INN trunks between the rows
wire m3 -22.0 -19.0 -22.0 3.0
via2 -22.0 -19.0
via2 -22.0 3.0
pin INP metal3 -22.0 -8.0
wire m3 2.0 -23.0 2.0 0
via2 2.0 -23.0
via2 2.0 0
pin INN metal3 2.0 -8.0

write_cell $out

# ==============================================================================
# comparator
# ==============================================================================

newcell comparator

# ------------------------------------------------------------------------------
# Input pair, common centroid: dummy M2 M1 M1 M2 dummy
# ------------------------------------------------------------------------------

# OUT1 is charged by a few tens of nA near the trip, so M1 sits in the middle
# with its drains together under the OUT1 trunk, and only the outer ring sides
# get metal1.
set pitch [expr {2 * [ring_x 3 1]}]
set yg [gate 0 10 n]
set index 0
foreach {name ring} {D1 {viagl 100} M2a {} M1a {} M1b {} M2b {} D2 {viagr 100}} {
    set xc($name) [expr {($index - 2.5) * $pitch}]
    device $name nfet_01v8 $xc($name) 0 w 10 l 3 nf 1 {*}$ring
    set sl($name) [strip $xc($name) 3 1 0]
    set sr($name) [strip $xc($name) 3 1 1]
    incr index
}

# dummies: gate, source and drain on the outer ring side
foreach {name side} {D1 -1 D2 1} {
    set ring [expr {$xc($name) + $side * $pitch / 2.0}]
    bar m1 $ring [expr {$xc($name) + $side * 1.48}] $yg 0.23
    bar m1 $ring [expr {$side < 0 ? $sr($name) : $sl($name)}] 0 1.0
}

# drains on the inner strips: OUT1 from M1, MIRROR from M2
foreach xv [list $sr(M1a) $sl(M1b)] { via1 $xv 2.4 }
wire m2 $sr(M1a) 2.4 $sl(M1b) 2.4 0.4
foreach xv [list $sr(M2a) $sl(M2b)] { via1 $xv 3.6 }
wire m2 $sr(M2a) 3.6 $sl(M2b) 3.6 0.4

# sources: TAIL from M1, LEG (the offset leg, on to R1) from M2
set tail [list $sl(M1a) $sr(M1b)]
set leg  [list $sl(M2a) $sr(M2b)]
foreach xv $tail { via1 $xv -2.4 }
set ends [lsort -real [concat $tail 6.0]]
wire m2 [lindex $ends 0] -2.4 [lindex $ends end] -2.4 0.4
foreach xv $leg { via1 $xv -3.6 }
set xr1 $sl(M2a)
set ends [lsort -real [concat $leg $xr1]]
wire m2 [lindex $ends 0] -3.6 [lindex $ends end] -3.6 0.4

# gates: INP to M1, INN to M2
foreach {name y} {M1a 6.6 M1b 6.6 M2a 7.4 M2b 7.4} {
    vbar m1 $xc($name) $yg $y 0.3
    via1 $xc($name) $y
}
wire m2 -14.5 6.6 $xc(M1b) 6.6 0.4
wire m2 -14.5 7.4 $xc(M2b) 7.4 0.4
pin INP metal2 -14.0 6.6
pin INN metal2 -14.0 7.4

# outer ring sides down to the VSS rail
foreach name {D1 D2} {
    set side [expr {$name eq "D1" ? -1 : 1}]
    set ring [expr {$xc($name) + $side * $pitch / 2.0}]
    vbar m1 $ring [expr {0.3 - [ring_y 10 n]}] -31.0
}

# ------------------------------------------------------------------------------
# Mirror load
# ------------------------------------------------------------------------------

set yl 16.0
set xl [ring_x 11 1]
device M5 pfet_01v8_lvt -$xl $yl w 8 l 11 nf 1 viagl 100 viagb 100
device M6 pfet_01v8_lvt $xl $yl w 8 l 11 nf 1 viagr 100 viagb 100

# bottom ring sides joined, corners filled
set yb [expr {$yl - [ring_y 8 p]}]
bar m1 -0.3 0.3 $yb 0.23
foreach xv [list [expr {-2 * $xl}] [expr {2 * $xl}]] {
    pad m1 $xv $yb 0.115
}

# sources on the outer ring sides, drains in the middle
bar m1 [expr {-2 * $xl}] [strip -$xl 11 1 0] $yl 1.0
bar m1 [strip $xl 11 1 1] [expr {2 * $xl}] $yl 1.0
set dm [strip -$xl 11 1 1]
set do [strip $xl 11 1 0]

# M5 gate on its drain, both gates joined over the top
set ygb [gate_bottom $yl 8 p]
rect m1 [expr {$dm - 0.23}] [expr {$ygb - 0.115}] [expr {$dm + 0.115}] [expr {$yl - 3.95}]
set ygt [gate $yl 8 p]
set ym [expr {$yl + 5.9}]
foreach xg [list -$xl $xl] {
    vbar m1 $xg $ygt $ym 0.3
    via1 $xg $ym
}
wire m2 -$xl $ym $xl $ym 0.4

# MIRROR and OUT1 trunks down to the pair, apart
set ytop [expr {$yl - 3.0}]
via1 $dm $ytop
wire m2 $dm $ytop -3.0 $ytop 0.4
via2 -3.0 $ytop
wire m3 -3.0 $ytop -3.0 3.6
via2 -3.0 3.6
stack $do $ytop
wire m3 $do $ytop $do 2.4
via2 $do 2.4

# ------------------------------------------------------------------------------
# Second stage, beside the OUT1 trunk
# ------------------------------------------------------------------------------

# M7 shares the load's n-well, and its ring joins the load's bottom ring.
set x7 3.5
set y7 9.3
device M7 pfet_01v8_lvt $x7 $y7 w 0.42 l 1 nf 1 viagl 100
rect nwell [expr {$x7 - 1.48}] [expr {$y7 + 1.2}] [expr {$x7 + 1.48}] [expr {$yl - 4.9}]
set xr [expr {$x7 - [ring_x 1 1]}]
bar m1 $xr [strip $x7 1 1 0] $y7 0.42
vbar m1 $xr [expr {$y7 + [ring_y 0.42 p] - 0.3}] [expr {$yl - [ring_y 8 p]}]

# OUT1 from the trunk to the gate
set yg7 [gate $y7 0.42 p]
via2 $do $yg7
wire m2 $do $yg7 $x7 $yg7 0.4
via1 $x7 $yg7

# ------------------------------------------------------------------------------
# OUT1 clamp, between the MIRROR and OUT1 trunks
# ------------------------------------------------------------------------------

# M13 is a regular-Vt device, so it is kept out of M7's lvt row and gets its
# own n-well bridge up to the load.
set x13 -1.5
device M13 pfet_01v8 $x13 $y7 w 0.42 l 1 nf 1 viagl 100
rect nwell [expr {$x13 - 1.48}] [expr {$y7 + 1.2}] [expr {$x13 + 1.48}] [expr {$yl - 4.9}]
set xr13 [expr {$x13 - [ring_x 1 1]}]
bar m1 $xr13 [strip $x13 1 1 0] $y7 0.42
vbar m1 $xr13 [expr {$y7 + [ring_y 0.42 p] - 0.3}] [expr {$yl - [ring_y 8 p]}]

# drain up to its own gate, and on to the OUT1 line of M7
set xd13 [strip $x13 1 1 1]
rect m1 [expr {$xd13 - 0.115}] $y7 [expr {$xd13 + 0.115}] [expr {$yg7 + 0.115}]
rect m1 $x13 [expr {$yg7 - 0.115}] [expr {$xd13 + 0.115}] [expr {$yg7 + 0.115}]
via1 $x13 $yg7
wire m2 $x13 $yg7 $do $yg7 0.4

# ------------------------------------------------------------------------------
# Offset resistors under the M2a source, hysteresis switch and tail
# ------------------------------------------------------------------------------

set yr -17.5
set xr2 [expr {$xr1 + 3.2}]
device R1 res_high_po_1p41 $xr1 $yr l 14.265 viagl 100
device R2 res_high_po_1p41 $xr2 $yr l 14.545 viagr 100
set r1top [expr {$yr + 14.265 / 2.0 + 0.9975}]
set r2top [expr {$yr + 14.545 / 2.0 + 0.9975}]

# R1 up to LEG, R2 across to the TAIL trunk
via1 $xr1 $r1top
wire m2 $xr1 $r1top $xr1 -3.6 0.4
via1 $xr2 $r2top
wire m2 $xr2 $r2top 6.0 $r2top 0.4
via2 6.0 $r2top

# HYST at the far ends
bar m1 $xr1 $xr2 -25.7 0.6
via1 $xr2 -26.0

# switch M3 shorts R2 while FMI is low
set xs 4.5
set ys -25.7
device M3 nfet_01v8 $xs $ys w 2 l 0.15 nf 1 viagr 100
via1 [strip $xs 0.15 1 0] -26.0
wire m2 $xr2 -26.0 [strip $xs 0.15 1 0] -26.0 0.4
via1 [strip $xs 0.15 1 1] -25.2
wire m2 [strip $xs 0.15 1 1] -25.2 6.0 -25.2 0.4

# TAIL trunk from the pair to the switch and the tail
via2 6.0 -25.2
wire m3 6.0 -25.2 6.0 -2.4
via2 6.0 -2.4

set xt 9.5
set yt -14.0
device M4 nfet_01v8 $xt $yt w 4 l 4 nf 1 viagr 100
via1 [strip $xt 4 1 0] $yt
wire m2 6.0 $yt [strip $xt 4 1 0] $yt 0.4
via2 6.0 $yt
bar m1 [strip $xt 4 1 1] [expr {$xt + [ring_x 4 1]}] $yt 1.0

# NBIAS to the tail and the second-stage load
vbar m1 $xt [gate $yt 4 n] -10.0 0.3
via1 $xt -10.0
wire m2 $xt -10.0 17.5 -10.0 0.4
pin NBIAS metal2 13.0 -10.0

# rings down to the VSS rail
vbar m1 [expr {$xr1 - 1.27}] [expr {$yr - 9.5}] -31.0
vbar m1 [expr {$xr2 + 1.27}] [expr {$yr - 9.5}] -31.0
vbar m1 [expr {$xs + [ring_x 0.15 1]}] [expr {$ys + 0.3 - [ring_y 2 n]}] -31.0
vbar m1 [expr {$xt + [ring_x 4 1]}] [expr {$yt + 0.3 - [ring_y 4 n]}] -31.0

# ------------------------------------------------------------------------------
# Second-stage load and output inverters
# ------------------------------------------------------------------------------

set c1 17.5
set c2 22.5
set c3 26.0
device M9  pfet_01v8 $c2 $yl w 1 l 0.15 nf 1 viagl 100
device M11 pfet_01v8 $c3 $yl w 4 l 0.15 nf 1 viagl 100
device M8  nfet_01v8 $c1 0 w 1 l 4 nf 1 viagr 100
device M10 nfet_01v8 $c2 0 w 0.5 l 0.15 nf 1 viagl 100
device M12 nfet_01v8 $c3 0 w 2 l 0.15 nf 1 viagl 100

# Unused gate contacts of the short devices are too small alone for the
# metal1 area rule, so each gets a stub pointing away from the device.
foreach {xg y w kind dir} [list $c2 $yl 1 p 1 $c3 $yl 4 p 1 $c2 0 0.5 n -1 $c3 0 2 n -1 $xs $ys 2 n 1] {
    set yc [expr {$dir > 0 ? [gate $y $w $kind] : [gate_bottom $y $w $kind]}]
    vbar m1 $xg $yc [expr {$yc + $dir * 0.3}] 0.29
}

# sources on the rings
bar m1 [expr {$c2 - [ring_x 0.15 1]}] [strip $c2 0.15 1 0] $yl 0.6
bar m1 [expr {$c3 - [ring_x 0.15 1]}] [strip $c3 0.15 1 0] $yl 1.0
bar m1 [strip $c1 4 1 1] [expr {$c1 + [ring_x 4 1]}] 0 0.6
bar m1 [expr {$c2 - [ring_x 0.15 1]}] [strip $c2 0.15 1 0] 0 0.4
bar m1 [expr {$c3 - [ring_x 0.15 1]}] [strip $c3 0.15 1 0] 0 1.0

# NBIAS to M8
vbar m1 $c1 [gate_bottom 0 1 n] -10.0 0.3
via1 $c1 -10.0

# OUT2: M7 and M8 drains to the M9 and M10 gates
vbar m1 $c2 [gate 0 0.5 n] [gate_bottom $yl 1 p] 0.29
set xd [strip $x7 1 1 1]
via1 $xd $y7
wire m2 $xd $y7 $c2 $y7 0.3
via1 $c2 $y7
via1 [strip $c1 4 1 0] 0
wire m2 [strip $c1 4 1 0] 0 [strip $c1 4 1 0] $y7 0.3

# FMI_B: M9 and M10 drains to the M11 and M12 gates and to M3
vbar m1 $c3 [gate 0 2 n] [gate_bottom $yl 4 p] 0.29
set xd [strip $c2 0.15 1 1]
via1 $xd $yl
via1 $xd 0
bar m2 $xd 23.6 $yl 0.32
bar m2 $xd 23.6 0 0.32
wire m2 23.6 0 23.6 $yl 0.3
wire m2 23.6 8.0 $c3 8.0 0.3
via1 $c3 8.0
via2 23.6 2.0
wire m3 23.6 2.0 23.6 -28.5
via2 23.6 -28.5
wire m2 $xs -28.5 23.6 -28.5 0.4
via1 $xs -28.5
vbar m1 $xs -28.5 [gate_bottom $ys 2 n] 0.23

# FMI
set xd [strip $c3 0.15 1 1]
via1 $xd $yl
via1 $xd 0
bar m2 $xd 27.3 $yl 0.32
bar m2 $xd 27.3 0 0.32
wire m2 27.3 0 27.3 $yl 0.3
pin FMI metal2 27.3 6.5

# ------------------------------------------------------------------------------
# Supply rails
# ------------------------------------------------------------------------------

set yv [expr {$yl + 7.3}]
foreach xv [list [expr {-2 * $xl}] [expr {2 * $xl}]] {
    vbar m1 $xv [expr {$yl - 0.3 + [ring_y 8 p]}] $yv
}
vbar m1 [expr {$c2 - [ring_x 0.15 1]}] [expr {$yl - 0.3 + [ring_y 1 p]}] $yv
vbar m1 [expr {$c3 - [ring_x 0.15 1]}] [expr {$yl - 0.3 + [ring_y 4 p]}] $yv
wire m1 [expr {-2 * $xl}] $yv [expr {$c3 - [ring_x 0.15 1]}] $yv 0.6
pin VDD metal1 0 $yv

vbar m1 [expr {$c1 + [ring_x 4 1]}] [expr {0.3 - [ring_y 1 n]}] -31.0
vbar m1 [expr {$c2 - [ring_x 0.15 1]}] [expr {0.3 - [ring_y 0.5 n]}] -2.2
vbar m1 [expr {$c3 - [ring_x 0.15 1]}] [expr {0.3 - [ring_y 2 n]}] -2.2
bar m1 [expr {$c1 + [ring_x 4 1]}] [expr {$c3 - [ring_x 0.15 1]}] -2.2 0.4
wire m1 -13.29 -31.0 [expr {$c1 + [ring_x 4 1]}] -31.0 0.6
pin VSS metal1 0 -31.0

write_cell $out

quit -noprompt
