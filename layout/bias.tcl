# ==============================================================================
# bias.tcl  bias mirrors, NBIAS filter and VBI bypass
# ==============================================================================

# Run from the project root under the kit's magicrc. Every coordinate is in um.
# The VBI bypass fills the south of the cell. Above it lie the NBIAS filter
# (resistor and capacitor) in the west and the two mirror rows in the east.
# Horizontal lines run on metal2, trunks on metal3, top plates on metal4.

set out build/layout
file mkdir $out

source layout/draw.tcl

newcell bias

# ==============================================================================
# Capacitors
# ==============================================================================

# C5: twelve 28.8 um units for the 20 pF, as the generator stops at 30 um
device C5 cap_mim_m3_1 0 0 w 28.8 l 28.8 nx 4 ny 3
rect m3 -63.12 -45.6 63.12 45.6

# top plates (VBI) joined above the array
set yv 46.7
foreach x {-48.52 -16.66 15.2 47.06} {
    rect m4 [expr {$x - 1.0}] 45.6 [expr {$x + 1.0}] [expr {$yv + 0.5}]
}
rect m4 -49.52 [expr {$yv - 0.5}] 48.06 [expr {$yv + 0.5}]

# C1: two 22.3 um units for the 2 pF
set xc -38.4
set yc 62.6
device C1 cap_mim_m3_1 $xc $yc w 22.3 l 22.3 nx 2 ny 1
rect m3 [expr {$xc - 24.76}] [expr {$yc - 11.35}] [expr {$xc + 24.76}] [expr {$yc + 11.35}]

# top plates (NBIAS) have no tabs in a single row, so each gets one downwards
set yb 50.2
foreach x [list [expr {$xc - 13.41}] [expr {$xc + 11.95}]] {
    rect m4 [expr {$x - 0.5}] [expr {$yb - 0.3}] [expr {$x + 0.5}] [expr {$yc - 10.6}]
}
rect m4 -61.3 [expr {$yb - 0.3}] 7.9 [expr {$yb + 0.3}]

# ==============================================================================
# NBIAS filter resistor, turned to run east-west under C1
# ==============================================================================

set xr -35.0
set yr 49.0
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 50 viagl 100 viagr 100]
box values 0 0 0 0
getcell $cell 90 child 0 0 parent [grid $xr]um [grid $yr]um
identify R1

# west end on NBIAS
set xw [expr {$xr - 26.0}]
stack $xw $yr
via3 $xw $yr
rect m4 [expr {$xw - 0.3}] [expr {$yr - 0.22}] [expr {$xw + 0.3}] [expr {$yb + 0.3}]

# east end on IREF
set xi -8.5
via1 $xi $yr

# ring on VSS, and C1's bottom plates down to C5's
set xt -30.0
stack $xt [expr {$yr - 0.74}]
vbar m3 $xt 45.0 [expr {$yc - 11.0}] 0.6

# ==============================================================================
# Mirror rows
# ==============================================================================

# The generator draws one gate length per device and the schematic's devices
# are single fingers, so no ratio device can be split between the fingers of
# another. M4 (L=8) and M6 (L=4) sit either side of their diode M3 on shared
# rings, and M2 (L=8) beside M1 (L=4). A dummy of its neighbour's size ends
# each row. M5, the NB5 diode, sets the rectifier's sink in another cell and
# stands alone.

set left -8.0
set yp 63.0
set yn 53.0

# ring side positions, from the left, for a row of gate lengths
proc row {left lengths} {
    set x $left
    set rings [list $x]
    set centres {}
    foreach l $lengths {
        set half [expr {$l / 2.0 + 0.145 + 0.57}]
        lappend centres [expr {$x + $half}]
        set x [expr {$x + 2 * $half}]
        lappend rings $x
    }
    return [list $centres $rings]
}

# ------------------------------------------------------------------------------
# PMOS row: DP1 M4 M3 M6 DP2
# ------------------------------------------------------------------------------

lassign [row $left {8 8 4 4 4}] centres rp
set names {DP1 M4 M3 M6 DP2}
foreach name $names x $centres l {8 8 4 4 4} {
    device $name pfet_01v8 $x $yp w 2 l $l nf 1 viagl 100 viagr 100
    set xp($name) $x
    set sl($name) [expr {$x - $l / 2.0 - 0.145}]
    set sr($name) [expr {$x + $l / 2.0 + 0.145}]
}
set ygp [expr {$yp + 1.32}]

# dummies off: both strips and the top gate on their rings
foreach {name ring} [list DP1 [lindex $rp 0] DP2 [lindex $rp 5]] {
    set i [lsearch $names $name]
    bar m1 [lindex $rp $i] $sl($name) $yp 1.0
    bar m1 $sr($name) [lindex $rp [expr {$i + 1}]] $yp 1.0
    if {$ring < $xp($name)} {
        bar m1 $ring $xp($name) $ygp 0.23
    } else {
        bar m1 $xp($name) $ring $ygp 0.23
    }
}

# sources on VDD rings
bar m1 [lindex $rp 1] $sl(M4) $yp 1.0
bar m1 [lindex $rp 2] $sl(M3) $yp 1.0
bar m1 $sr(M6) [lindex $rp 4] $yp 1.0

# PBIAS gate line over the row, from M2's drain to M6
set ypb 66.0
foreach name {M4 M3 M6} {
    vbar m1 $xp($name) $ygp $ypb 0.3
    via1 $xp($name) $ypb
}
via1 $sr(M3) 63.7
vbar m2 $sr(M3) 63.7 $ypb 0.32

# drains: NB5 from M4, VBI from M6
set ynb 63.0
set yvb 62.3
via1 $sr(M4) $ynb
via1 $sl(M6) $yvb

# VDD on the east ring side
set xvdd [lindex $rp 5]
vbar m1 $xvdd $yp 67.0 0.23
stack $xvdd 67.0

# ------------------------------------------------------------------------------
# NMOS row: DN1 M1 M2 DN2
# ------------------------------------------------------------------------------

lassign [row $left {4 4 8 8}] centres rn
set names {DN1 M1 M2 DN2}
foreach name $names x $centres l {4 4 8 8} {
    device $name nfet_01v8 $x $yn w 2 l $l nf 1 viagl 100 viagr 100
    set xp($name) $x
    set sl($name) [expr {$x - $l / 2.0 - 0.145}]
    set sr($name) [expr {$x + $l / 2.0 + 0.145}]
}
set ygn [expr {$yn + 1.275}]

foreach {name ring} [list DN1 [lindex $rn 0] DN2 [lindex $rn 4]] {
    set i [lsearch $names $name]
    bar m1 [lindex $rn $i] $sl($name) $yn 1.0
    bar m1 $sr($name) [lindex $rn [expr {$i + 1}]] $yn 1.0
    if {$ring < $xp($name)} {
        bar m1 $ring $xp($name) $ygn 0.23
    } else {
        bar m1 $xp($name) $ring $ygn 0.23
    }
}

# sources on VSS rings
bar m1 [lindex $rn 1] $sl(M1) $yn 1.0
bar m1 $sr(M2) [lindex $rn 3] $yn 1.0

# IREF: M1 drain and gate, on to the resistor's east end
set yi 55.6
via1 $sr(M1) $yn
vbar m2 $sr(M1) $yn $yi 0.32
vbar m1 $xp(M1) $ygn $yi 0.3
via1 $xp(M1) $yi
wire m2 $xi $yi $sr(M1) $yi 0.3
vbar m2 $xi $yr $yi 0.32

# NBIAS to the M2 gate from below
set ygb [expr {$yn - 1.275}]
vbar m1 $xp(M2) $ygb $yb 0.3
stack $xp(M2) $yb
via3 $xp(M2) $yb

# PBIAS from the M2 drain up to the gate line
via1 $sl(M2) $yn
vbar m2 $sl(M2) $yn $ypb 0.32
wire m2 $sl(M2) $ypb $xp(M6) $ypb 0.3

# ------------------------------------------------------------------------------
# VBI diode M7 and NB5 diode M5
# ------------------------------------------------------------------------------

set x7 33.0
set y7 57.0
device M7 nfet_01v8 $x7 $y7 w 10 l 1 nf 1 viagr 100
set d7 [expr {$x7 - 0.645}]
set g7 [expr {$y7 - 5.275}]
rect m1 [expr {$d7 - 0.115}] [expr {$g7 - 0.115}] [expr {$x7 + 0.23}] [expr {$g7 + 0.115}]
rect m1 [expr {$d7 - 0.115}] [expr {$g7 - 0.115}] [expr {$d7 + 0.115}] [expr {$y7 - 4.9}]
bar m1 [expr {$x7 + 0.645}] [expr {$x7 + 1.215}] $y7 1.0

# VBI from M6 to M7 and down to the C5 top plates
wire m2 $sl(M6) $yvb $d7 $yvb 0.3
vbar m2 $d7 $y7 $yvb 0.32
via1 $d7 $y7
via2 $d7 $y7
vbar m3 $d7 $yv $y7 0.4
via3 $d7 $yv

# 5 V device: strips at l/2 + 0.145, ring sides at l/2 + 0.815
set x5 45.0
set y5 53.0
device M5 nfet_g5v0d10v5 $x5 $y5 w 1 l 4 nf 1 viagr 100
set d5 [expr {$x5 - 2.145}]
set g5 [expr {$y5 + 0.775}]
rect m1 [expr {$d5 - 0.115}] [expr {$g5 - 0.115}] [expr {$x5 - 1.7}] [expr {$g5 + 0.115}]
rect m1 [expr {$d5 - 0.115}] [expr {$y5 + 0.44}] [expr {$d5 + 0.115}] [expr {$g5 + 0.115}]
bar m1 [expr {$x5 + 2.145}] [expr {$x5 + 2.815}] $y5 0.6

# NB5 from M4 to M5
via1 $d5 $y5
wire m2 $sr(M4) $ynb $d5 $ynb 0.3
vbar m2 $d5 $y5 $ynb 0.32

# ------------------------------------------------------------------------------
# VSS: NMOS rings to C5's bottom plates
# ------------------------------------------------------------------------------

set ys 51.8
foreach x [list [lindex $rn 4] [expr {$x7 + 1.215}] [expr {$x5 + 2.815}]] {
    via1 $x $ys
}
wire m2 [lindex $rn 4] $ys [expr {$x5 + 2.815}] $ys 0.3
via2 40.0 $ys
vbar m3 40.0 45.0 $ys 0.6

# ==============================================================================
# Pads on the north side
# ==============================================================================

set ytop 78.0
set yp0 [expr {$ytop - 1.0}]

# VSS straight off C1's bottom plates
rect m3 -60.0 [expr {$yc + 11.0}] -58.0 $ytop
pin VSS metal3 -59.0 $yp0

foreach {net x y} [list \
        NBIAS -11.5 $yb \
        IREF $xi $yi \
        PBIAS $sl(M2) $ypb \
        VBI 23.0 $yvb \
        VDD $xvdd 67.0 \
        NB5 40.0 $ynb] {
    if {$net eq "NBIAS"} {
        via3 $x $y
    } elseif {$net ne "VDD"} {
        via2 $x $y
    }
    vbar m3 $x $y $yp0 0.4
    rect m3 [expr {$x - 1.0}] [expr {$ytop - 2.0}] [expr {$x + 1.0}] $ytop
    pin $net metal3 $x $yp0
}

write_cell $out

quit -noprompt
