# ==============================================================================
# rectifier.tcl  peak detector diodes, sink and hold capacitor
# ==============================================================================

# Run from the project root under the kit's magicrc. Every coordinate is in um.
# The hold capacitor fills the south of the cell, the diodes sit at its
# north-west corner and the sink beside them. Horizontal lines run on metal2,
# short drops on metal3, and ENV joins the top plates on metal4.

set out build/layout
file mkdir $out

source layout/draw.tcl

newcell rectifier

# ------------------------------------------------------------------------------
# Hold capacitor: four 25 um units, as the generator stops at 30 um a side
# ------------------------------------------------------------------------------

device C1 cap_mim_m3_1 0 0 w 25 l 25 nx 2 ny 2

# bottom plates (VSS) joined on metal3, out to the east pad
rect m3 -27.46 -26.0 27.46 26.0
rect m3 27.46 -1.0 32.0 1.0
pin VSS metal3 31.0 0

# top plates (ENV) joined above the array on metal4, out to the east pad
set ye 29.0
rect m4 -16.0 26.6 -14.0 29.6
rect m4 12.0 26.6 14.0 29.6
rect m4 -23.5 28.4 32.0 29.6
rect m4 30.0 28.0 32.0 30.0
pin ENV metal4 31.0 $ye

# ------------------------------------------------------------------------------
# Diodes, mirror images
# ------------------------------------------------------------------------------

# 5 V devices: strips at l/2 + 0.145, ring sides at l/2 + 0.815, gate
# contacts at w/2 + 0.275 from the centre
set y 33.0
set x1 -24.0
# The N-tip implants of two 5 V devices must be 0.7 um apart, so the rings
# are not shared.
set x2 [expr {$x1 + 3.0}]
device M1 nfet_g5v0d10v5 $x1 $y w 5 l 0.5 nf 1 viagl 100
device M2 nfet_g5v0d10v5 $x2 $y w 5 l 0.5 nf 1 viagr 100

# gates on the outer strips, LA for M1 and LB for M2
set yg [expr {$y + 2.775}]
set la [expr {$x1 - 0.395}]
set lb [expr {$x2 + 0.395}]
rect m1 [expr {$la - 0.115}] [expr {$yg - 0.115}] [expr {$x1 + 0.23}] [expr {$yg + 0.115}]
rect m1 [expr {$la - 0.115}] [expr {$y + 2.44}] [expr {$la + 0.115}] [expr {$yg + 0.115}]
rect m1 [expr {$x2 - 0.23}] [expr {$yg - 0.115}] [expr {$lb + 0.115}] [expr {$yg + 0.115}]
rect m1 [expr {$lb - 0.115}] [expr {$y + 2.44}] [expr {$lb + 0.115}] [expr {$yg + 0.115}]

# LA and LB out to the west pads
set xw -28.5
via1 $la 31.5
bar m2 $xw $la 31.5 0.3
via1 $lb 34.5
bar m2 $xw $lb 34.5 0.3
foreach {net yp} {LA 31.5 LB 34.5} {
    via2 $xw $yp
    rect m3 -29.5 [expr {$yp - 1.0}] -27.5 [expr {$yp + 1.0}]
    pin $net metal3 $xw $yp
}

# inner strips on ENV across the inner ring sides, which carry no metal1
set xs [expr {($x1 + $x2) / 2.0}]
bar m1 [expr {$x1 + 0.395}] [expr {$x2 - 0.395}] $y 1.0
stack $xs $y
vbar m3 $xs $ye $y 0.4
via3 $xs $ye

# ------------------------------------------------------------------------------
# Sink
# ------------------------------------------------------------------------------

set x3 -8.0
device M3 nfet_g5v0d10v5 $x3 $y w 1 l 4 nf 1 viagr 100

# drain on ENV, source on the ring
set xd [expr {$x3 - 2.145}]
stack $xd $y
vbar m3 $xd $ye $y 0.4
via3 $xd $ye
bar m1 [expr {$x3 + 2.145}] [expr {$x3 + 2.815}] $y 0.6

# NB5 from the top gate contact to the east pad
set yn 34.3
vbar m1 $x3 [expr {$y + 0.775}] $yn 0.3
via1 $x3 $yn
bar m2 $x3 31.0 $yn 0.3
via2 31.0 $yn
rect m3 30.0 [expr {$yn - 1.0}] 32.0 [expr {$yn + 1.0}]
pin NB5 metal3 31.0 $yn

# ------------------------------------------------------------------------------
# Rings to the bottom plates
# ------------------------------------------------------------------------------

set yv 30.2
via1 [expr {$x1 - 1.065}] $yv
via1 [expr {$x2 + 1.065}] $yv
set xr [expr {$x3 + 2.815}]
vbar m1 $xr [expr {$y - 1.44}] $yv 0.23
via1 $xr $yv
bar m2 [expr {$x1 - 1.065}] 20.0 $yv 0.3
via2 20.0 $yv
vbar m3 20.0 25.0 $yv 0.4

write_cell $out

quit -noprompt
