# ==============================================================================
# nutask.tcl  channel macro from the drawn leaf cells
# ==============================================================================

# Run from the project root under the kit's magicrc, after the leaf layouts are
# built. Every coordinate is in um. The leaf cells are placed by their lower
# left corners, and each channel net is painted between the ports that the leaf
# scripts label, read back with findlabel. Trunks run on metal4 between the
# cells and on metal5 over them, which no leaf cell uses.

set out build/layout
source layout/draw.tcl

set leaves {limiter rectifier release bias testmux hpf follower_pair comparator}
foreach cell $leaves {
    gds read $out/$cell.gds
}

newcell nutask

# ------------------------------------------------------------------------------
# Macro helpers
# ------------------------------------------------------------------------------

proc via4 {x y} {
    pad m4 $x $y 0.59
    pad via4 $x $y 0.59
    pad m5 $x $y 0.8
}

# stacked vias from the port's own metal up to metal4 (or metal5) at a point
proc riser {x y from to} {
    set layers {metal1 metal2 metal3 metal4 metal5}
    set k [lsearch $layers $from]
    set top [lsearch $layers $to]
    for {} {$k < $top} {incr k} {
        switch $k {
            0 {via1 $x $y}
            1 {via2 $x $y}
            2 {via3 $x $y}
            3 {via4 $x $y}
        }
    }
}

# bounding box and ports of every leaf, as its script wrote them
foreach cell $leaves {
    set handle [open $out/$cell.pins]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set bbox($cell) [lrange [lindex $lines 0] 1 4]
    set ports($cell) [lrange $lines 1 end]
}

# leaf cell with its lower left corner at x y
proc place {name cell x y} {
    global bbox origin
    lassign $bbox($cell) x1 y1
    set ox [expr {$x - $x1}]
    set oy [expr {$y - $y1}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $ox]um [grid $oy]um
    identify $name
    set origin($name) [list $ox $oy $cell]
}

# a port of a placed leaf in the macro's um: x y layer
proc at {name label} {
    global origin ports
    lassign $origin($name) ox oy cell
    set entry [lsearch -inline -index 0 $ports($cell) $label]
    if {$entry eq ""} {
        error "no port $label on $name"
    }
    lassign $entry - layer x y
    return [list [expr {$ox + $x}] [expr {$oy + $y}] $layer]
}

proc h4 {x1 x2 y {w 1.0}} { wire m4 $x1 $y $x2 $y $w }
proc v4 {x y1 y2 {w 1.0}} { wire m4 $x $y1 $x $y2 $w }
proc h5 {x1 x2 y {w 1.6}} { wire m5 $x1 $y $x2 $y $w }
proc v5 {x y1 y2 {w 1.6}} { wire m5 $x $y1 $x $y2 $w }

# contact arrays for the antenna and VSS straps; Magic cuts the vias
proc via3_area {x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc via4_area {x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $x1 $y1 $x2 $y2
    rect via4 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# port of a leaf taken up to metal4 or metal5; returns its x y
proc up {name label to} {
    lassign [at $name $label] x y layer
    riser $x $y $layer $to
    return [list $x $y]
}

# a metal3 pad of a leaf taken east or west on metal4 to a metal5 column;
# returns the pad's y
proc to_column {name label x_col} {
    lassign [at $name $label] x y
    via3 $x $y
    h4 $x $x_col $y
    via4 $x_col $y
    return $y
}

# n-tap strips of the guard ring on VDD
proc ntap_h {x1 x2 y} {
    rect nwell [expr {$x1 - 0.8}] [expr {$y - 1.05}] [expr {$x2 + 0.8}] [expr {$y + 1.05}]
    rect nsubdiff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect nsc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.145}] [expr {$x2 - 0.1}] [expr {$y + 0.145}]
    rect viali [expr {$x1 + 0.16}] [expr {$y - 0.085}] [expr {$x2 - 0.16}] [expr {$y + 0.085}]
}

proc ntap_v {x y1 y2} {
    rect nwell [expr {$x - 1.05}] [expr {$y1 - 0.8}] [expr {$x + 1.05}] [expr {$y2 + 0.8}]
    rect nsubdiff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect nsc [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect m1 [expr {$x - 0.145}] [expr {$y1 + 0.1}] [expr {$x + 0.145}] [expr {$y2 - 0.1}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.16}] [expr {$x + 0.085}] [expr {$y2 - 0.16}]
}

# ==============================================================================
# Floorplan
# ==============================================================================

# The coil side (limiter, rectifier, RELEASE) is the west column, with the
# antenna and VSS buses on the macro's west edge. The bias block, the test mux
# and CORE are the east column, clear of the antenna straps.
place xlimiter   limiter        16.0   8.0
place xrectifier rectifier      16.0 226.0
place xrelease   release        16.0 300.0
place xbias      bias          252.0   8.0
place xhpf       hpf           252.0 160.0
place xtestmux   testmux       345.0 160.0
place xfollower  follower_pair 252.0 236.0
place xcomp      comparator    335.0 236.0

# ==============================================================================
# Antenna and VSS buses on the west edge
# ==============================================================================

# Buses on metal5, with their pins on the macro's edge
set x_la  1.5
set x_lb  6.1
set x_vss 10.7
set y_la [expr {[lindex [at xrelease LA] 1] + 1.0}]
set y_lb [expr {[lindex [at xrelease LB] 1] + 1.0}]
v5 $x_la  162.0 $y_la 3.0
v5 $x_lb   20.0 $y_lb 3.0
v5 $x_vss   1.5 298.0 3.0
pin LA metal5 $x_la 240.0

rect m4 0.0 20.0 7.6 24.0
via4_area 4.9 20.3 7.3 23.7
pin LB metal4 1.0 22.0

rect m4 0.0 0.0 12.2 4.0
via4_area 9.5 0.3 11.9 3.7
pin VSS metal4 1.0 2.0

# Limiter straps, 6 um of metal4 for the shunts' 20 mA peak (6.4 mA mean,
# 10 mA rms; metal4 takes 6.8 mA/um mean), with via arrays at both ends.
foreach {net xb half} {LA 1.5 3.0 LB 6.1 3.0 VSS 10.7 1.6} {
    lassign [at xlimiter $net] x y
    set x2 [expr {$net eq "VSS" ? $x + 8.0 : $x + 2.0}]
    rect m4 [expr {$xb - 1.5}] [expr {$y - $half}] $x2 [expr {$y + $half}]
    via4_area [expr {$xb - 1.2}] [expr {$y - $half + 0.3}] [expr {$xb + 1.2}] [expr {$y + $half - 0.3}]
    via3_area [expr {$x - 1.7}] [expr {$y - $half + 0.3}] [expr {$x2 - 0.3}] [expr {$y + $half - 0.3}]
}

# rectifier and RELEASE diodes
foreach name {xrectifier xrelease} {
    foreach {net xb} {LA 1.5 LB 6.1} {
        lassign [at $name $net] x y
        rect m4 [expr {$xb - 1.5}] [expr {$y - 0.6}] [expr {$x + 1.2}] [expr {$y + 0.6}]
        via4 $xb $y
        via3 $x $y
    }
}

# ==============================================================================
# Guard ring
# ==============================================================================

# An n-well ring on VDD around the limiter and rectifier collects the
# electrons that LA and LB inject when they swing below VSS.
set ring_w  12.7
set ring_e  240.54
set ring_s  4.7
set ring_n  292.7
# Each strip runs past the others' centre lines, so the corners close.
set ring_x1 [expr {$ring_w - 0.25}]
set ring_x2 [expr {$ring_e + 0.25}]
set ring_y1 [expr {$ring_s - 0.25}]
set ring_y2 [expr {$ring_n + 0.25}]
ntap_h $ring_x1 $ring_x2 $ring_s
ntap_h $ring_x1 $ring_x2 $ring_n
ntap_v $ring_w $ring_y1 $ring_y2
ntap_v $ring_e $ring_y1 $ring_y2

# ==============================================================================
# Supplies
# ==============================================================================

# Columns on metal5 between the coil side and the east column
set x_nb5  238.4
set x_env  241.6
set x_gnd  245.0
set x_vdd  248.2

# VSS: the west bus, a trunk under RELEASE and the channel column
v5 $x_gnd 134.0 298.0
h4 $x_vss $x_gnd 297.0 1.6
via4 $x_vss 297.0
via4 $x_gnd 297.0

lassign [up xrectifier VSS metal5] x y
v5 $x 297.0 $y
via4 $x 297.0
lassign [up xrelease VSS metal5] x y
v5 $x 297.0 $y
via4 $x 297.0

lassign [up xbias VSS metal5] x y
v5 $x $y 134.0
via4 $x 134.0
h4 $x_gnd $x 134.0
via4 $x_gnd 134.0

lassign [up xhpf VSS metal5] x y
v5 $x 156.5 $y
via4 $x 156.5
h4 $x_gnd $x 156.5
via4 $x_gnd 156.5

# the north half's VSS track, between the filter and the followers
set y_gnd 229.0
via4 $x_gnd $y_gnd
h4 $x_gnd 386.8 $y_gnd
lassign [up xfollower VSS metal5] x y
v5 $x $y_gnd $y
via4 $x $y_gnd
lassign [up xcomp VSS metal4] x y
v4 $x $y_gnd $y
lassign [at xtestmux VSS] x y
via3 $x $y
v4 $x $y 181.0 0.5
h4 $x 386.8 181.0
via4 386.8 181.0
v5 386.8 181.0 $y_gnd
via4 386.8 $y_gnd

# VDD: the channel column and a track along the bias block, to the east pin
v5 $x_vdd 114.2 [lindex [at xrelease VDD] 1]
set y_vdd 139.0
h4 $x_vdd 388.5 $y_vdd
via4 $x_vdd $y_vdd
pin VDD metal4 388.5 $y_vdd

set y [to_column xlimiter VDD $x_vdd]
stack $ring_e $y
via3 $ring_e $y

to_column xrelease VDD $x_vdd

lassign [up xbias VDD metal5] x y
v5 $x $y $y_vdd
via4 $x $y_vdd

lassign [up xhpf VDD metal5] x y
v5 $x $y_vdd $y
via4 $x $y_vdd

lassign [up xfollower VDD metal4] x y
v4 $x 233.0 $y
h4 $x_vdd $x 233.0
via4 $x_vdd 233.0

lassign [up xcomp VDD metal4] x y
h4 $x_vdd $x $y
via4 $x_vdd $y

lassign [at xtestmux VDD] x y
via3 $x $y
v4 $x $y 203.4 0.5
h4 $x 377.0 203.4
via4 377.0 203.4
v5 377.0 $y_vdd 203.4
via4 377.0 $y_vdd

# ==============================================================================
# Bias nets
# ==============================================================================

# NB5 to the limiter, the rectifier and RELEASE
lassign [up xbias NB5 metal5] x y
v5 $x $y 141.5
via4 $x 141.5
h4 $x_nb5 $x 141.5
via4 $x_nb5 141.5
lassign [at xrelease NB5] x y
v5 $x_nb5 141.5 $y
foreach name {xlimiter xrectifier xrelease} {
    to_column $name NB5 $x_nb5
}

# PBIAS to the followers and RELEASE, over the limiter on metal5
set x_pbias 230.0
lassign [up xbias PBIAS metal5] x y
v5 $x $y 146.5
via4 $x 146.5
h4 $x_pbias $x 146.5
via4 $x_pbias 146.5
v5 $x_pbias 146.5 [to_column xrelease PBIAS $x_pbias]
lassign [up xfollower PBIAS metal5] x y
v5 $x 146.5 $y
via4 $x 146.5

# NBIAS to the comparator, over the test mux
lassign [up xbias NBIAS metal5] x y
v5 $x $y 149.0
via4 $x 149.0
lassign [up xcomp NBIAS metal5] x2 y2
h4 $x $x2 149.0
via4 $x2 149.0
v5 $x2 149.0 $y2

# IREF to its pin on the east edge
lassign [at xbias IREF] x y
via3 $x $y
h4 $x [expr {$x + 1.84}] $y 0.6
set x [expr {$x + 1.84}]
via4 $x $y
v5 $x $y 136.5
via4 $x 136.5
h4 $x 388.5 136.5
pin IREF metal4 388.5 136.5

# ==============================================================================
# Envelope and filter
# ==============================================================================

# ENV from the rectifier down the channel column to the filter capacitor's
# bottom plate; the riser sits at the foot of the plate's tab, clear of A's
# metal4 strap.
lassign [at xrectifier ENV] x y
h4 $x $x_env $y
via4 $x_env $y
v5 $x_env 144.0 $y
via4 $x_env 144.0
lassign [at xhpf ENV] x y
set y [expr {$y - 0.6}]
riser $x $y metal3 metal5
h4 $x_env $x 144.0
via4 $x 144.0
v5 $x 144.0 $y

# A from the filter's strap up to the followers' gates
lassign [up xhpf A metal5] x y
lassign [at xfollower A] x2 y2
v5 $x $y 279.0
via4 $x 279.0
h4 $x2 $x 279.0
v4 $x2 $y2 279.0
riser $x2 $y2 metal2 metal4

# ==============================================================================
# Test mux
# ==============================================================================

# The pads lie 2.8 um apart, so each net climbs on metal4 to a height of its
# own before it turns: the nets bound east turn higher than every pad east of
# them, and VB and VBI turn west on metal5.
foreach {net turn} {FMI_PAD 184.2 FMI 187.4 VBI 190.6 VB 193.8 TIN 197.0 TEST_EN 200.2} {
    lassign [at xtestmux $net] x y
    via3 $x $y
    v4 $x $y $turn 0.5
    set turn_at($net) [list $x $turn]
}

foreach {net} {FMI_PAD TIN TEST_EN} {
    lassign $turn_at($net) x y
    h4 $x 388.5 $y
    pin $net metal4 388.5 $y
}

# VBI from the bias block
lassign [up xbias VBI metal5] x y
lassign $turn_at(VBI) x2 y2
v5 $x $y $y2
via4 $x $y2
h5 $x $x2 $y2
via4 $x2 $y2

# VB to the filter resistor and the followers
lassign $turn_at(VB) x y
via4 $x $y
lassign [up xhpf VB metal5] x2 y2
h5 $x2 $x $y
v5 $x2 $y2 231.0
via4 $x2 231.0
lassign [up xfollower VB metal5] x3 y3
h4 $x3 $x2 231.0
via4 $x3 231.0
v5 $x3 231.0 $y3

# ==============================================================================
# Comparator and FMI
# ==============================================================================

# INP and INN leave the comparator on metal2, 0.8 um apart, and fan out
# before they climb to metal4.
lassign [at xcomp INP] x y
wire m2 333.0 $y $x $y 0.3
wire m2 333.0 271.0 333.0 $y 0.3
riser 333.0 271.0 metal2 metal4
lassign [up xfollower INP metal4] x2 y2
h4 $x2 333.0 271.0
v4 $x2 $y2 271.0

lassign [at xcomp INN] x y
wire m2 330.5 $y $x $y 0.3
wire m2 330.5 268.0 330.5 $y 0.3
riser 330.5 268.0 metal2 metal4
lassign [up xfollower INN metal4] x2 y2
h4 $x2 330.5 268.0
v4 $x2 $y2 268.0

# CMP from the comparator's output to RELEASE, on the east column
set x_cmp 380.4
lassign [up xcomp FMI metal4] x y
h4 $x $x_cmp $y
via4 $x_cmp $y
v5 $x_cmp $y [to_column xrelease CMP $x_cmp]

# FMI from RELEASE to the test mux and its pin on the north edge
set x_fmi 383.6
lassign $turn_at(FMI) x y
h4 $x $x_fmi $y
via4 $x_fmi $y
to_column xrelease FMI $x_fmi

set top [lindex $bbox(release) 3]
set y_top [expr {[lindex $origin(xrelease) 1] + $top}]
v5 $x_fmi $y $y_top
pin FMI metal5 $x_fmi [expr {$y_top - 1.0}]

# ==============================================================================
# Output
# ==============================================================================

cd $out
lef write nutask -hide
cd ../..
gds write $out/nutask.gds
quit -noprompt
