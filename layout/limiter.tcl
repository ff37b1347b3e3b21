# ==============================================================================
# limiter.tcl  antenna shunt limiter layout
# ==============================================================================

# Run from the project root under the kit's magicrc. Every coordinate is in um.
# The LA half lies above y = 0 and the LB half is its mirror image below, with
# the shared hold capacitor, bleed and well bias between them. Straps run on
# metal2 across the shunts, trunks on metal3, and G on metal4.

set out build/layout
file mkdir $out

source layout/draw.tcl

# 5 V devices: x of the guard ring centreline from the device centre
proc hv_ring_x {l nf} {
    return [expr {$nf / 2.0 * ($l + 0.29) + 0.67}]
}

# via1 column on a source or drain strip, under a strap
proc strap_via {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.51}] [expr {$x + 0.16}] [expr {$y + 0.51}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$x + 0.13}] [expr {$y + 0.45}]
}

# via2 field from a strap up to a trunk
proc strap_via2 {x1 x2 y} {
    rect m3 [expr {$x1 - 0.1}] [expr {$y - 0.5}] [expr {$x2 + 0.1}] [expr {$y + 0.5}]
    rect via2 $x1 [expr {$y - 0.35}] $x2 [expr {$y + 0.35}]
}

# label an inner net, for probes of the extracted netlist
proc net_label {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}

# metal2 up to metal4
proc stack4 {x y} {
    via2 $x $y
    via3 $x $y
}

newcell limiter

# ==============================================================================
# Current density of the shunt straps
# ==============================================================================

# Each side's shunts take a half wave of the carrier of 20 mA peak, 6.37 mA
# average and 10 mA rms, and VSS takes both halves (12.7 mA average, 14.1 mA
# rms). Kit limits at Tj 90 C: metal1 and metal2 2.8 mA/um average and
# 6.1 mA/um rms, metal3 6.8 and 14.9, via1 0.29 mA and via2 0.48 mA a cut.
#
#   strap                 drawn                       needed
#   drain, metal2         5 bars of 1.2 = 6.0 um      2.27 um
#   source, metal2        5 bars of 1.2 = 6.0 um      2.27 um
#   LA, LB trunk, metal3  4.0 um                      0.94 um
#   VSS trunk, metal3     4.0 um                      1.87 um
#   via1, drain side      5 bars x 45 = 225 cuts      22
#   via1, source side     5 bars x 60 = 300 cuts      22
#   via2, each trunk      5 bars x 14 = 70 cuts       14
#   strip metal1          fed every 20 um by a strap

set bar_h   1.2
set la_x1   0.0
set la_x2   4.0
set vss_x1  6.0
set vss_x2  10.0

# shunt row
set shunt_w 100
set shunt_l 0.5
set shunt_nf 10
set shunt_ring [hv_ring_x $shunt_l $shunt_nf]
set shunt_pitch 10.2
set shunt_x0 [expr {14.0 + $shunt_ring}]
set shunt_y 53.0
set shunt_east [expr {$shunt_x0 + 2 * $shunt_pitch + $shunt_ring}]

# sense group, bias devices and trunks
set sense_y 53.0
set x11a 52.0
set x3 56.6
set x11b 61.2
set x_r 67.0
set y_r 40.0
set r_l 20.46
set x_small 76.0
set y5 24.0
set y7 45.0
set x_nw 48.0
set x_g 80.0
set x_nb 82.0

# capacitor array and east trunks
set cap_unit 28.8
set cap_x [expr {86.0 + 63.12}]
set cap_east [expr {$cap_x + 63.12}]
set vdd_x [expr {$cap_east + 5.0}]
set east [expr {$vdd_x + 4.0}]

# ==============================================================================
# Two mirrored halves
# ==============================================================================

foreach {s la shunts sense res m5 m7} {
     1 LA {M1a M1b M13} {M11a M3 M11b} R1 M5 M7
    -1 LB {M2a M2b M14} {M12a M4 M12b} R2 M6 M8
} {
    # --------------------------------------------------------------------------
    # Shunts, each in its own p+ ring
    # --------------------------------------------------------------------------

    # The rings are not shared, because the thick-oxide implants of two
    # neighbours would then lie 0.68 um apart, under the 0.7 um rule.

    set yc [expr {$s * $shunt_y}]
    set index 0
    foreach name $shunts {
        set xc [expr {$shunt_x0 + $index * $shunt_pitch}]
        device $name nfet_g5v0d10v5 $xc $yc w $shunt_w l $shunt_l nf $shunt_nf \
            viagl 100 viagr 100
        set shunt_xc($name) $xc
        incr index
    }

    # straps: drain bars on even k, source bars on odd k
    for {set k 0} {$k < 10} {incr k} {
        set y [expr {$s * ($shunt_y - 45.0 + 10.0 * $k)}]
        if {$k % 2 == 0} {
            set x_end [expr {($k == 4 || $k == 6) ? 63.0 : $shunt_east + 0.3}]
            bar m2 $la_x1 $x_end $y $bar_h
            strap_via2 [expr {$la_x1 + 0.5}] [expr {$la_x2 - 0.5}] $y
            set j0 1
        } else {
            set x_end [expr {$k == 1 ? 86.0 : $shunt_east + 0.3}]
            bar m2 $vss_x1 $x_end $y $bar_h
            strap_via2 [expr {$vss_x1 + 0.5}] [expr {$vss_x2 - 0.5}] $y
            set j0 0
        }
        foreach name $shunts {
            set xc $shunt_xc($name)
            for {set j $j0} {$j <= $shunt_nf} {incr j 2} {
                strap_via [strip $xc $shunt_l $shunt_nf $j] $y
            }
        }
        if {$k % 2 == 1} {
            foreach name $shunts {
                via1 [expr {$shunt_xc($name) - $shunt_ring}] $y
                via1 [expr {$shunt_xc($name) + $shunt_ring}] $y
            }
        }
    }

    # gates: G on the held pair, the fast gate on the third shunt
    set yg [expr {$s * ($shunt_y + $shunt_w / 2.0 + 0.275)}]
    foreach name $shunts {
        set xc $shunt_xc($name)
        bar m1 [expr {$xc - 3.785}] [expr {$xc + 3.785}] $yg 0.23
        set xs [expr {$xc + 0.395}]
        set ytop [expr {$s * ($name eq [lindex $shunts 2] ? 106.0 : 104.7)}]
        vbar m1 $xs $yg $ytop 0.3
        via1 $xs $ytop
    }
    wire m2 [expr {$shunt_xc([lindex $shunts 0]) + 0.395}] [expr {$s * 104.7}] \
        $x_g [expr {$s * 104.7}] 0.4
    stack4 $x_g [expr {$s * 104.7}]

    # antenna trunk and landing pad on the west edge
    rect m3 $la_x1 [expr {$s * 3.0}] $la_x2 [expr {$s * 100.0}]
    pin $la metal3 2.0 [expr {$s * 50.0}]

    # --------------------------------------------------------------------------
    # Sense PMOS: fast, held, fast in one well
    # --------------------------------------------------------------------------

    lassign $sense m11a m3 m11b
    set ys [expr {$s * $sense_y}]
    device $m11a pfet_g5v0d10v5 $x11a $ys w 50 l 1 nf 2 viagl 100
    device $m3   pfet_g5v0d10v5 $x3   $ys w 20 l 1 nf 1
    device $m11b pfet_g5v0d10v5 $x11b $ys w 50 l 1 nf 2 viagr 100
    rect nwell [expr {$x11a - 2.435}] [expr {$ys - 11.485}] \
        [expr {$x11b + 2.435}] [expr {$ys + 11.485}]

    # sources on the antenna bars
    foreach y [list [expr {$s * 48.0}] [expr {$s * 68.0}]] {
        foreach x [list [expr {$x11a - 1.29}] [expr {$x11a + 1.29}] \
                       [expr {$x11b - 1.29}] [expr {$x11b + 1.29}]] {
            strap_via $x $y
        }
    }
    strap_via [expr {$x3 - 0.645}] [expr {$s * 48.0}]

    # fast drains to the pull-down
    foreach x [list $x11a $x11b] { via1 $x [expr {$s * 58.0}] }
    wire m2 $x11a [expr {$s * 58.0}] $x_r [expr {$s * 58.0}] 0.4

    # held drain
    via1 [expr {$x3 + 0.645}] $ys
    wire m2 [expr {$x3 + 0.645}] $ys [expr {$x_small + 0.645}] $ys 0.4

    # gates up to VDD
    foreach {x w} [list $x11a 50 $x3 20 $x11b 50] {
        set half [expr {$w == 50 ? 1.125 : 0.48}]
        set yt [expr {$s * ($sense_y + $w / 2.0 + 0.32)}]
        bar m1 [expr {$x - $half}] [expr {$x + $half}] $yt 0.23
        vbar m1 $x $yt [expr {$s * 100.0}] 0.3
        via1 $x [expr {$s * 100.0}]
    }
    wire m2 $x11a [expr {$s * 100.0}] $vdd_x [expr {$s * 100.0}] 0.4
    via2 $vdd_x [expr {$s * 100.0}]

    # well ring sides to NW
    set xl [expr {$x11a - [hv_ring_x 1 2]}]
    set xr [expr {$x11b + [hv_ring_x 1 2]}]
    via1 $xl [expr {$s * 30.0}]
    via1 $xr [expr {$s * 30.0}]
    wire m2 $x_nw [expr {$s * 30.0}] $xr [expr {$s * 30.0}] 0.4
    via2 $x_nw [expr {$s * 30.0}]

    # --------------------------------------------------------------------------
    # Fast pull-down
    # --------------------------------------------------------------------------

    set yr [expr {$s * $y_r}]
    device $res res_high_po_1p41 $x_r $yr l $r_l viagr 100
    set yend [expr {$r_l / 2.0 + 0.9975}]
    vbar m1 $x_r [expr {$yr + $s * $yend}] [expr {$s * 58.0}] 0.3
    via1 $x_r [expr {$s * 58.0}]
    vbar m1 $x_r [expr {$yr - $s * $yend}] [expr {$s * 18.0}] 0.3
    via1 $x_r [expr {$s * 18.0}]
    set xrr [expr {$x_r + 1.27}]
    vbar m1 $xrr $yr [expr {$s * 18.0}] 0.23
    via1 $xrr [expr {$s * 18.0}]

    # fast gate riser to the third shunt
    via2 66.0 [expr {$s * 58.0}]
    wire m3 66.0 [expr {$s * 58.0}] 66.0 [expr {$s * 106.0}] 0.4
    via2 66.0 [expr {$s * 106.0}]
    wire m2 [expr {$shunt_xc([lindex $shunts 2]) + 0.395}] [expr {$s * 106.0}] \
        66.0 [expr {$s * 106.0}] 0.4

    # --------------------------------------------------------------------------
    # IH source and diode onto G
    # --------------------------------------------------------------------------

    set y [expr {$s * $y5}]
    device $m5 nfet_g5v0d10v5 $x_small $y w 5 l 4 nf 1 viagr 100
    set xd [expr {$x_small - 2.145}]
    set xsrc [expr {$x_small + 2.145}]
    set xring [expr {$x_small + [hv_ring_x 4 1]}]
    bar m1 $xsrc $xring $y 0.6
    vbar m1 $xring $y [expr {$s * 18.0}] 0.23
    via1 $xring [expr {$s * 18.0}]
    via1 $xd $y
    wire m2 $xd $y $xd $ys 0.4

    # NB5 to the IH gate
    set yg5 [expr {$s * ($y5 + 2.5 + 0.275)}]
    vbar m1 $x_small $yg5 [expr {$s * 30.0}] 0.3
    via1 $x_small [expr {$s * 30.0}]
    wire m2 $x_small [expr {$s * 30.0}] $x_nb [expr {$s * 30.0}] 0.4
    via2 $x_nb [expr {$s * 30.0}]

    set y [expr {$s * $y7}]
    device $m7 nfet_g5v0d10v5 $x_small $y w 4 l 1 nf 1
    set yg7 [expr {$s * ($y7 + 2.0 + 0.275)}]
    vbar m1 $x_small $yg7 $ys 0.3
    via1 $x_small $ys
    via1 [expr {$x_small + 0.645}] [expr {$s * ($y7 + 1.0)}]
    wire m2 [expr {$x_small + 0.645}] [expr {$s * ($y7 + 1.0)}] \
        [expr {$x_small + 0.645}] $ys 0.4
    via1 [expr {$x_small - 0.645}] [expr {$s * ($y7 - 1.5)}]
    wire m2 [expr {$x_small - 0.645}] [expr {$s * ($y7 - 1.5)}] \
        $x_g [expr {$s * ($y7 - 1.5)}] 0.4
    stack4 $x_g [expr {$s * ($y7 - 1.5)}]

    # capacitor bottom plates to the VSS bar
    rect m3 83.5 [expr {$s * 18.0 - 2.0}] 86.5 [expr {$s * 18.0 + 2.0}]
    strap_via2 84.0 85.6 [expr {$s * 18.0}]
}

# ==============================================================================
# Shared parts
# ==============================================================================

# VSS trunk and its landing pad between the antenna pads
rect m3 $vss_x1 -100.0 $vss_x2 100.0
rect m3 0.0 -2.0 $vss_x2 2.0
pin VSS metal3 2.0 0

# G trunk on metal4
wire m4 $x_g -104.7 $x_g 104.7 1.0

# NW from the top well down to the bottom one
wire m3 $x_nw -30.0 $x_nw 30.0 0.4

# ------------------------------------------------------------------------------
# Bleed pair and well bias
# ------------------------------------------------------------------------------

set xb 62.0
set xleft [expr {$xb - 10.145}]
set xright [expr {$xb + 10.145}]
set xrl [expr {$xb - [hv_ring_x 20 1]}]
set xrr [expr {$xb + [hv_ring_x 20 1]}]
device M9  nfet_g5v0d10v5 $xb 4.0  w 0.42 l 20 nf 1 viagl 100
device M10 nfet_g5v0d10v5 $xb 0    w 0.42 l 20 nf 1 viagl 100
device M15 nfet_g5v0d10v5 $xb -4.0 w 0.42 l 20 nf 1 viagr 100

# NB5 on the three gates
vbar m1 $xb 3.515 -3.515 0.3
via1 $xb 2.0
wire m2 $xb 2.0 $x_nb 2.0 0.4
via2 $x_nb 2.0

# G from M9, BLEED from M9 down to M10
via1 $xleft 4.0
wire m2 $xleft 4.0 $x_g 4.0 0.4
stack4 $x_g 4.0
bar m1 $xright 72.7 4.0 0.3
bar m1 $xright 72.7 0 0.3
vbar m1 72.6 4.0 0 0.23

# M10 source and both left rings to VSS
bar m1 $xrl $xleft 0 0.4
vbar m1 $xrl -1.0 18.0 0.23
via1 $xrl 18.0

# M15: NW drain, VSS source on its right ring
via1 $xleft -4.0
wire m2 $x_nw -4.0 $xleft -4.0 0.4
via2 $x_nw -4.0
bar m1 $xright $xrr -4.0 0.4
vbar m1 $xrr -4.0 -18.0 0.23
via1 $xrr -18.0

# NB5 trunk
wire m3 $x_nb -30.0 $x_nb 95.0 1.0

# ------------------------------------------------------------------------------
# Hold capacitor
# ------------------------------------------------------------------------------

# twelve units of 28.8 um, as the generator stops at 30 um a side
device C1 cap_mim_m3_1 $cap_x 0 w $cap_unit l $cap_unit nx 4 ny 3

# bottom plates (VSS) joined on metal3, tied to the VSS straps at the west edge
rect m3 86.0 -45.0 $cap_east 45.0

# top plates (G) joined above the array on metal4
foreach dx {-48.52 -16.66 15.2 47.06} {
    set x [expr {$cap_x + $dx}]
    rect m4 [expr {$x - 0.26}] 45.0 [expr {$x + 0.26}] 47.0
}
rect m4 [expr {$x_g - 0.5}] 46.5 [expr {$cap_x + 47.32}] 47.5

# ------------------------------------------------------------------------------
# East trunks and pads
# ------------------------------------------------------------------------------

rect m3 [expr {$vdd_x - 1.0}] -100.2 [expr {$vdd_x + 1.0}] 100.2
rect m3 [expr {$vdd_x - 1.0}] -1.5 $east 1.5
pin VDD metal3 [expr {$east - 1.0}] 0

wire m2 $x_nb 95.0 [expr {$east - 1.25}] 95.0 0.4
via2 $x_nb 95.0
rect m3 [expr {$east - 2.5}] 93.5 $east 96.5
via2 [expr {$east - 1.25}] 95.0
pin NB5 metal3 [expr {$east - 1.25}] 95.0

# inner nets
foreach {name layer x y} {
    G     metal4 80.0   0
    HA    metal2 70.0   53.0
    HB    metal2 70.0   -53.0
    FA    metal3 66.0   80.0
    FB    metal3 66.0   -80.0
    NW    metal3 48.0   0
    BLEED metal1 72.6   2.0
} {
    net_label $name $layer $x $y
}

write_cell $out

quit -noprompt
