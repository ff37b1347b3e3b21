# ==============================================================================
# release.tcl  deep-pause release path layout
# ==============================================================================

# Run from the project root under the kit's magicrc. Every coordinate is in um.
# Three device rows, each facing a wiring channel above it: every device
# terminal rises on metal2 (strips) or metal1 (gates) to its net's metal3
# track in the channel, and metal4 columns join a net's tracks across
# channels. The capacitors and resistors lie north of the rows and drop on
# metal4 into the top channel. Supply rails run under each row, VDD on metal2
# and VSS on metal1, and are strapped at the east side.

set out build/layout
file mkdir $out

source layout/draw.tcl

newcell release

# ------------------------------------------------------------------------------
# Small vias
# ------------------------------------------------------------------------------

# The strips of an L=0.15 device are 0.44 um apart, so their vias keep the
# narrow enclosure across the strip and the wide one along it.
proc via1s {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    pad via1 $x $y 0.13
}

proc via2s {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    pad via2 $x $y 0.14
}

# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

# name kind L W source gate drain body options
# kind n nfet_01v8, p pfet_01v8, l pfet_01v8_lvt, h nfet_g5v0d10v5.
# Options: flip puts the source on the right strip, share abuts the ring of
# the device before, low takes the gate from the bottom contact to the rail.
set rows {
    {
        {M1  h 0.5  2    ENVF LA    LA    VSS {flip}}
        {M2  h 0.5  2    ENVF LB    LB    VSS {}}
        {M3  h 4    1.5  VSS  NB5   ENVF  VSS {}}
        {M9  h 8    1    VSS  NB5   VL    VSS {}}
        {M4  n 1    1    VSS  VSS   D     VSS {low}}
        {M7  n 4    2    VSS  VMD   VMD   VSS {}}
        {M5  p 1    1    VDD  VDD   D     VDD {low}}
        {M6  p 8    2    VDD  PBIAS VMD   VDD {}}
        {M14 p 16   2    VDD  PBIAS SD    VDD {}}
        {M10 l 2    8    SD   D     DD    SD  {}}
        {M11 l 2    8    SD   VL    OD    SD  {share}}
        {M12 n 8    2    VSS  DD    DD    VSS {}}
        {M13 n 8    2    VSS  DD    OD    VSS {share}}
        {M15 n 0.5  1    VSS  OD    DEEP  VSS {}}
        {M16 p 16   2    VDD  PBIAS DEEP  VDD {}}
        {M17 n 0.15 0.42 VSS  DEEP  DEEPB VSS {}}
        {M18 p 0.15 0.84 VDD  DEEP  DEEPB VDD {}}
    }
    {
        {M8  p 16   2    VDD  PBIAS VH    VDD {}}
        {M23 p 16   2    VDD  PBIAS SR    VDD {}}
        {M19 l 2    8    SR   D     RD    SR  {}}
        {M20 l 2    8    SR   VH    OR    SR  {share}}
        {M21 n 8    2    VSS  RD    RD    VSS {}}
        {M22 n 8    2    VSS  RD    OR    VSS {share}}
        {M24 n 0.5  1    VSS  OR    RETB  VSS {}}
        {M25 p 16   2    VDD  PBIAS RETB  VDD {}}
        {M26 n 0.15 0.42 VSS  RETB  RET   VSS {}}
        {M27 p 0.15 0.84 VDD  RETB  RET   VDD {}}
        {M28 n 0.15 0.42 VSS  RET   RETX  VSS {}}
        {M29 p 0.15 0.84 VDD  RET   RETX  VDD {}}
    }
    {
        {M30 p 0.15 1    VDD  CMP   PAUSE VDD {}}
        {M31 p 0.15 1    VDD  DEEPB PAUSE VDD {}}
        {M32 n 0.15 1    NP   CMP   PAUSE VSS {}}
        {M33 n 0.15 1    VSS  DEEPB NP    VSS {}}
        {M34 p 0.15 1    VDD  RETX  NS    VDD {}}
        {M35 p 0.15 1    NS   FMI   SET   VDD {}}
        {M36 n 0.15 0.5  VSS  RETX  SET   VSS {}}
        {M37 n 0.15 0.5  VSS  FMI   SET   VSS {}}
        {M38 p 0.15 1    VDD  CMP   NH    VDD {}}
        {M39 p 0.15 1    NH   HX    H     VDD {}}
        {M40 n 0.15 0.5  VSS  CMP   H     VSS {}}
        {M41 n 0.15 0.5  VSS  HX    H     VSS {}}
        {M42 p 0.15 1    VDD  SET   NX    VDD {}}
        {M43 p 0.15 1    NX   H     HX    VDD {}}
        {M44 n 0.15 0.5  VSS  SET   HX    VSS {}}
        {M45 n 0.15 0.5  VSS  H     HX    VSS {}}
        {M46 p 0.15 4    VDD  PAUSE FMI   VDD {}}
        {M47 p 0.15 4    VDD  HX    FMI   VDD {}}
        {M48 n 0.15 4    NF   PAUSE FMI   VSS {}}
        {M49 n 0.15 4    VSS  HX    NF    VSS {}}
    }
}

# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------

proc model {kind} {
    return [dict get {n nfet_01v8 p pfet_01v8 l pfet_01v8_lvt h nfet_g5v0d10v5} $kind]
}

proc pkind {kind} {
    return [expr {$kind in {p l} ? "p" : "n"}]
}

# ring centreline half width and half height; the thick-oxide ring sits
# further out
proc rx {kind l} {
    return [expr {[ring_x $l 1] + ($kind eq "h" ? 0.1 : 0)}]
}

proc ry {kind w} {
    return [expr {[ring_y $w [pkind $kind]] + ($kind eq "h" ? 0.18 : 0)}]
}

# ring outer edge beyond its centreline
proc rt {kind} {
    return [expr {$kind eq "h" ? 0.145 : 0.085}]
}

# ------------------------------------------------------------------------------
# Layout constants
# ------------------------------------------------------------------------------

set pitch    0.9
set gap      2.0
set x_west   0.0
set x_east   148.0
set x_start  4.0
set vss_strap [expr {$x_east - 5.0}]
set vdd_strap [expr {$x_east - 6.5}]

# port tracks that end in a pad on the east or west side, by channel
set east_ports {0 NB5 1 PBIAS 2 {CMP FMI}}
set west_ports {0 {LA LB}}

# ------------------------------------------------------------------------------
# Placement in x and terminal lists
# ------------------------------------------------------------------------------

set r 0
foreach row $rows {
    set x $x_start
    set prev ""
    foreach dev $row {
        lassign $dev name kind l w s g d b opts
        set half [rx $kind $l]
        if {"share" in $opts} {
            set xc [expr {$prev + [rx $kind $l] + [rx $kind $l]}]
        } else {
            set xc [expr {$x + [rt $kind] + $half}]
        }
        set prev $xc
        set x [expr {$xc + $half + [rt $kind] + $gap}]
        set place($name) [list $r $xc]
        set info($name) $dev
    }
    set width($r) $x
    incr r
}
set nrows $r

# Terminals that reach a channel: (net, x) pairs per channel
proc add_term {ch net x} {
    global terms
    lappend terms($ch,$net) $x
}

foreach name [array names info] {
    lassign $info($name) name kind l w s g d b opts
    lassign $place($name) r xc
    set left  [strip $xc $l 1 0]
    set right [strip $xc $l 1 1]
    if {"flip" in $opts} {lassign [list $right $left] left right}
    set xsrc($name) $left
    set xdrn($name) $right
    set xgate($name) [expr {$xc + ($l + 0.29) / 2.0 + 0.55}]
    if {$s ne $b || ($b ni {VSS VDD} && "share" ni $opts)} { add_term $r $s $left }
    add_term $r $d $right
    if {"low" ni $opts} { add_term $r $g $xgate($name) }
}

# ------------------------------------------------------------------------------
# Capacitors and resistors north of the rows
# ------------------------------------------------------------------------------

# unit centres of a MIM array placed on x y
proc mim_x {x w nx i} {
    return [expr {$x - 0.73 + ($i - ($nx - 1) / 2.0) * ($w + 3.06)}]
}

proc mim_y {y w ny j} {
    return [expr {$y + ($j - ($ny - 1) / 2.0) * ($w + 1.6)}]
}

# name x w nx ny top bottom; C8 sits over C7, shifted east so that its
# bottom-plate drop passes beside C7
set caps {
    {C6  56.5 20   1 1 VMD  VSS}
    {C1  76.4 11   1 1 ENVF VSS}
    {C2  98.9 3.98 4 4 D    ENVF}
    {C3 124.2 3.98 3 3 D    VSS}
    {C7 138.9 3.98 1 1 D    DEEPB}
    {C8 140.4 3.98 1 1 D    RET}
}

# name model x nx segment left_net right_net; both ends at the bottom
set resistors {
    {R3 res_high_po_0p35  12.0 18 41.220 VL VMD}
    {R2 res_high_po_0p35  27.0 10 43.305 VMD VH}
    {R1 res_xhigh_po_0p35 38.5 10 40.176 D VMD}
}

# m4 drops into the top channel: net x y_from
set drops {}
set rpitch 0.83
foreach res $resistors {
    lassign $res name type x nx seg left right
    set span [expr {($nx - 1) / 2.0 * $rpitch}]
    lappend drops [list $left [expr {$x - $span}] res $name]
    lappend drops [list $right [expr {$x + $span}] res $name]
    lappend drops [list VSS [expr {$x - $span - 0.74}] ring $name]
}
foreach cap $caps {
    lassign $cap name x w nx ny top bottom
    set xl [mim_x $x $w $nx [expr {$nx - 1}]]
    if {$nx > 1} {
        lappend drops [list $top [mim_x $x $w $nx 1] top $name]
    } else {
        lappend drops [list $top $xl top $name]
    }
    lappend drops [list $bottom [expr {$xl + $w / 2.0 + 1.41}] bottom $name]
}
foreach drop $drops {
    lassign $drop net x
    add_term 2 $net $x
}

# ------------------------------------------------------------------------------
# Rows and channels in y
# ------------------------------------------------------------------------------

# Tracks run in name order from the bottom of each channel, except that the
# top channel keeps D at its top with VSS beside it. D carries steps of a few
# tens of mV, and the CMP and FMI edges next to it would kick it by several
# mV through the wiring.
set channel_last {2 {DEEPB RET ENVF VH VL VMD VSS D}}

proc channel_nets {ch} {
    global terms channel_last
    set nets {}
    foreach key [lsort [array names terms $ch,*]] {
        lappend nets [lindex [split $key ,] 1]
    }
    if {[dict exists $channel_last $ch]} {
        set last [dict get $channel_last $ch]
        set rest {}
        foreach net $nets { if {$net ni $last} { lappend rest $net } }
        set tail {}
        foreach net $last { if {$net in $nets} { lappend tail $net } }
        set nets [concat $rest $tail]
    }
    return $nets
}

proc ports_of {table ch} {
    if {[dict exists $table $ch]} { return [dict get $table $ch] }
    return {}
}

# nets present in more than one channel get an m4 link
foreach ch {0 1 2} {
    foreach net [channel_nets $ch] { lappend channels_of($net) $ch }
}

set y 0.0
for {set r 0} {$r < $nrows} {incr r} {
    set base($r) $y
    set top 0
    foreach name [array names place] {
        lassign $place($name) rr
        if {$rr != $r} continue
        lassign $info($name) name kind l w
        set h [expr {2 * ([ry $kind $w] + [rt $kind])}]
        if {$h > $top} { set top $h }
    }
    set yt [expr {$y + $top + 1.5}]
    set ports [concat [ports_of $east_ports $r] [ports_of $west_ports $r]]
    set first 1
    foreach net [channel_nets $r] {
        if {!$first} { set yt [expr {$yt + $pitch}] }
        if {$net in $ports} { set yt [expr {$yt + 1.8}] }
        set track($r,$net) $yt
        if {$net in $ports} { set yt [expr {$yt + 1.8}] }
        set first 0
    }
    set ctop($r) [expr {$yt + 0.5}]
    set y [expr {$ctop($r) + 3.0}]
}
set ytop $y

# ------------------------------------------------------------------------------
# Devices and their wiring
# ------------------------------------------------------------------------------

proc rail_vss {r} { global base; return [expr {$base($r) - 2.2}] }
proc rail_vdd {r} { global base; return [expr {$base($r) - 1.0}] }

foreach name [lsort -dictionary [array names info]] {
    lassign $info($name) name kind l w s g d b opts
    lassign $place($name) r xc
    set yc [expr {$base($r) + [rt $kind] + [ry $kind $w]}]
    set k [pkind $kind]
    set xring [expr {$xc - [rx $kind $l]}]

    set args [list w $w l $l nf 1]
    if {"share" ni $opts || ($s eq $b && "flip" ni $opts)} { lappend args viagl 100 }
    device $name [model $kind] $xc $yc {*}$args

    # The unused gate contact of a short device is too small alone for the
    # metal1 area rule, so it gets a stub pointing away from the device.
    if {$l < 0.5} {
        if {"low" in $opts} {
            set yu [gate $yc $w $k]
            vbar m1 $xc $yu [expr {$yu + 0.3}] 0.29
        } else {
            set yu [gate_bottom $yc $w $k]
            vbar m1 $xc $yu [expr {$yu - 0.3}] 0.29
        }
    }

    # source on the body ring
    set hb [expr {min($w, 1.0) - 0.1}]
    if {$s eq $b} { bar m1 $xring $xsrc($name) $yc $hb }

    # ring down to its rail
    if {$b in {VSS VDD} && "share" ni $opts} {
        if {$b eq "VSS"} {
            vbar m1 $xring $yc [rail_vss $r]
        } else {
            vbar m1 $xring $yc [rail_vdd $r]
            via1s $xring [rail_vdd $r]
        }
    }

    # strips up to their tracks
    set strips [list $xdrn($name) $d]
    if {$s ne $b || ($b ni {VSS VDD} && "share" ni $opts)} { lappend strips $xsrc($name) $s }
    foreach {xv net} $strips {
        set ty $track($r,$net)
        via1s $xv $yc
        vbar m2 $xv $yc $ty 0.26
        via2s $xv $ty
    }

    # gate up to its track, or down to its rail
    if {"low" in $opts} {
        set yg [gate_bottom $yc $w $k]
        if {$g eq "VSS"} {
            vbar m1 $xc $yg [rail_vss $r]
        } else {
            vbar m1 $xc $yg [rail_vdd $r]
            via1s $xc [rail_vdd $r]
        }
    } else {
        set ty $track($r,$g)
        vbar m1 $xc [gate $yc $w $k] [expr {$ty + 0.115}]
        bar m1 [expr {$xc - 0.115}] $xgate($name) $ty 0.23
        via1 $xgate($name) $ty
        via2s $xgate($name) $ty
    }
}

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

set m4cols {}

proc drop {net x y1} {
    global track m4cols
    set ty $track(2,$net)
    vbar m4 $x $ty $y1 0.4
    via3 $x $ty
    lappend m4cols [list $x $ty $y1 $net]
}

foreach cap $caps {
    lassign $cap name x w nx ny top bottom
    set ylow [expr {$ytop + 1.0 + $w / 2.0 + 2.5}]
    if {$name eq "C8"} { set ylow [expr {$ytop + 1.0 + $w / 2.0 + 2.5 + $w + 2.6}] }
    set y [expr {$ylow + ($ny - 1) / 2.0 * ($w + 1.6)}]
    set args [list w $w l $w]
    if {$nx > 1 || $ny > 1} { lappend args nx $nx ny $ny }
    device $name cap_mim_m3_1 $x $y {*}$args

    set x0 [mim_x $x $w $nx 0]
    set xl [mim_x $x $w $nx [expr {$nx - 1}]]
    set yhigh [mim_y $y $w $ny [expr {$ny - 1}]]
    set xs [expr {$xl + $w / 2.0 + 1.41}]
    if {$nx > 1 || $ny > 1} {
        # bottom plates joined on metal3, top plates by columns on metal4
        rect m3 [expr {$x0 - $w / 2.0 - 0.2}] [expr {$ylow - $w / 2.0 - 0.2}] \
            [expr {$xs + 0.26}] [expr {$yhigh + $w / 2.0 + 0.2}]
        # The generator joins each column; its strips end 2.79 um below the
        # lowest unit centre, so the join runs 1 um below that.
        set ybar [expr {$ylow - $w / 2.0 - 2.3}]
        for {set i 0} {$i < $nx} {incr i} {
            vbar m4 [mim_x $x $w $nx $i] $ybar $ylow 0.52
        }
        bar m4 [expr {$x0 - 0.5}] [expr {$xl + 0.5}] $ybar 1.0
        drop $top [mim_x $x $w $nx 1] $ybar
    } else {
        drop $top $x0 $ylow
    }
    drop $bottom $xs $ylow
    set capy($name) $ylow
}

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

foreach res $resistors {
    lassign $res name type x nx seg left right
    set yc [expr {$ytop + $seg / 2.0 + 2.3}]
    device $name $type $x $yc l $seg nx $nx snake 1 viagl 100
    set span [expr {($nx - 1) / 2.0 * $rpitch}]
    if {$type eq "res_xhigh_po_0p35"} {
        set yt [expr {$yc - $seg / 2.0 - 0.26}]
    } else {
        set yt [expr {$yc - $seg / 2.0 + 1.08}]
    }
    foreach {xt net} [list [expr {$x - $span}] $left [expr {$x + $span}] $right] {
        rect viali [expr {$xt - 0.085}] [expr {$yt - 0.6}] [expr {$xt + 0.085}] [expr {$yt + 0.6}]
        rect m1 [expr {$xt - 0.145}] [expr {$yt - 0.66}] [expr {$xt + 0.145}] [expr {$yt + 0.66}]
        via1 $xt $yt
        via2 $xt $yt
        via3 $xt $yt
        drop $net $xt $yt
    }

    # guard ring on VSS from the middle of its west side
    set xr [expr {$x - $span - 0.74}]
    via1 $xr $yc
    via2 $xr $yc
    via3 $xr $yc
    drop VSS $xr $yc
}

# ------------------------------------------------------------------------------
# Links between channels
# ------------------------------------------------------------------------------

proc free_x {x y1 y2} {
    global m4cols
    foreach col $m4cols {
        lassign $col cx c1 c2
        if {$c1 > $c2} { lassign [list $c2 $c1] c1 c2 }
        if {$c2 < $y1 - 0.6 || $c1 > $y2 + 0.6} continue
        if {abs($cx - $x) < 1.1} { return 0 }
    }
    return 1
}

foreach net [lsort [array names channels_of]] {
    set chs $channels_of($net)
    if {[llength $chs] < 2} continue
    if {$net eq "VSS"} continue
    set y1 $track([lindex $chs 0],$net)
    set y2 $track([lindex $chs end],$net)
    set xs [lsort -real $terms([lindex $chs 0],$net)]
    set x0 [lindex $xs [expr {[llength $xs] / 2}]]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$x0 + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.5}]
        if {$x > 3.0 && [free_x $x $y1 $y2]} break
    }
    vbar m4 $x $y1 $y2 0.4
    foreach ch $chs {
        via3 $x $track($ch,$net)
        add_term $ch $net $x
    }
    lappend m4cols [list $x $y1 $y2 $net]
}

# ------------------------------------------------------------------------------
# Tracks, rails and ports
# ------------------------------------------------------------------------------

foreach key [array names track] {
    lassign [split $key ,] ch net
    set xs [lsort -real $terms($ch,$net)]
    set x1 [expr {[lindex $xs 0] - 0.25}]
    set x2 [expr {[lindex $xs end] + 0.25}]
    if {$net in [ports_of $east_ports $ch]} { set x2 $x_east }
    if {$net in [ports_of $west_ports $ch]} { set x1 $x_west }
    if {$net eq "VSS"} { set x2 [expr {$vss_strap + 0.3}] }
    bar m3 $x1 $x2 $track($key) 0.5
    box values [grid [expr {$x1 + 0.2}]]um [grid $track($key)]um \
        [grid [expr {$x1 + 0.2}]]um [grid $track($key)]um
    label $net c metal3
}

# port pads on the tracks
foreach {ch nets} $east_ports {
    foreach net $nets {
        set ty $track($ch,$net)
        rect m3 [expr {$x_east - 2.4}] [expr {$ty - 1.2}] $x_east [expr {$ty + 1.2}]
        pin $net metal3 [expr {$x_east - 1.2}] $ty
    }
}
foreach {ch nets} $west_ports {
    foreach net $nets {
        set ty $track($ch,$net)
        rect m3 $x_west [expr {$ty - 1.2}] [expr {$x_west + 2.4}] [expr {$ty + 1.2}]
        pin $net metal3 [expr {$x_west + 1.2}] $ty
    }
}

# rails under each row, strapped on the east side
for {set r 0} {$r < $nrows} {incr r} {
    bar m1 [expr {$x_start - 1.0}] [expr {$vss_strap + 0.4}] [rail_vss $r] 0.6
    bar m2 [expr {$x_start - 1.0}] [expr {$vdd_strap + 0.4}] [rail_vdd $r] 0.6
}
set yv2 $track(2,VSS)
vbar m1 $vss_strap [expr {[rail_vss 0] - 0.3}] $yv2 0.6
via1 $vss_strap $yv2
via2 $vss_strap $yv2
vbar m2 $vdd_strap [expr {[rail_vdd 0] - 0.3}] [expr {[rail_vdd 2] + 0.3}] 0.6

# VSS and VDD pads in the first row, where no metal3 runs
set yp [expr {$base(0) + 2.5}]
via1 $vss_strap $yp
via2 $vss_strap $yp
rect m3 $vss_strap [expr {$yp - 1.2}] $x_east [expr {$yp + 1.2}]
pin VSS metal3 [expr {$x_east - 1.2}] $yp
set yp [expr {$base(1) + 2.5}]
via2 $vdd_strap $yp
bar m3 $vdd_strap $x_east $yp 0.6
rect m3 [expr {$x_east - 2.4}] [expr {$yp - 1.2}] $x_east [expr {$yp + 1.2}]
pin VDD metal3 [expr {$x_east - 1.2}] $yp

write_cell $out

quit -noprompt
