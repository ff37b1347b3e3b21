# ==============================================================================
# testmux.tcl  test-mode transmission gates and TEST_EN inverter
# ==============================================================================

# Run from the project root under the kit's magicrc. Every coordinate is in um.
# NMOS row below, PMOS row above, one column a gate pair. The NMOS gates are
# contacted from the top only and the PMOS gates from the bottom only, so the
# sources and drains leave the rows on metal1 away from the gates. Horizontal
# lines run on metal2, vertical trunks on metal3 up to the pads.

set out build/layout
file mkdir $out

source layout/draw.tcl

newcell testmux

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# With one gate contact the generator moves the channel off the cell centre:
# 0.155 um down for an nfet, 0.18 um up for a pfet.
set yn 4.5
set yp 11.2
set dn -0.155
set dp 0.18

set c0 2.0
set c1 6.5
set c2 11.0
set c3 15.5
set c4 20.0

foreach {name x w ring} [list M2 $c0 0.5 viagl M3 $c1 1 viagl M5 $c2 1 viagl M7 $c3 2 viagl M9 $c4 1 viagr] {
    device $name nfet_01v8 $x $yn w $w l 0.15 nf 1 botc 0 $ring 100
    set gn($name) [expr {$yn + $dn + $w / 2.0 + 0.275}]
}
foreach {name x w} [list M1 $c0 1 M4 $c1 1 M6 $c2 1 M8 $c3 4] {
    device $name pfet_01v8 $x $yp w $w l 0.15 nf 1 topc 0 viagl 100
    set gp($name) [expr {$yp + $dp - $w / 2.0 - 0.32}]
}

# one n-well over the PMOS row
rect nwell [expr {$c0 - 1.055}] [expr {$yp - 2.92}] [expr {$c3 + 1.055}] [expr {$yp + 2.92}]

# ------------------------------------------------------------------------------
# Levels and trunks
# ------------------------------------------------------------------------------

# metal2 levels below the NMOS row and above the PMOS row
set la 2.0
set lb 1.3
set lc 0.6
set ua 14.8
set ub 15.5
set uc 16.2
set en 7.0
set enb 7.7

# pad centres on the north side, and the TEST_EN_B trunk between two of them
set ytop 18.8
set pads {VDD 1.2 TEST_EN 4.0 TIN 6.8 VB 9.6 VBI 12.4 FMI 15.2 FMI_PAD 18.0 VSS 20.8}
foreach {net x} $pads { set trunk($net) $x }
set trunk(TEST_EN_B) 2.6

# source or drain strip k of a device at x, on metal1 out to a level, with a via
proc tap {x k y0 level} {
    set xs [expr {$x + ($k - 0.5) * 0.44}]
    vbar m1 $xs $y0 $level 0.23
    via1 $xs $level
    return $xs
}

# ------------------------------------------------------------------------------
# Sources and drains
# ------------------------------------------------------------------------------

# NMOS, down to the lower levels
set y0 [expr {$yn + $dn}]
foreach {x k net level} [list \
        $c0 1 TEST_EN_B $la \
        $c1 0 TIN $la  $c1 1 VB $lb \
        $c2 0 VBI $la  $c2 1 VB $lb \
        $c3 0 FMI $la  $c3 1 FMI_PAD $lb \
        $c4 0 FMI_PAD $lb] {
    set xs [tap $x $k $y0 $level]
    wire m2 $xs $level $trunk($net) $level 0.4
    lappend low($net) $level
}

# PMOS, up to the upper levels
set y0 [expr {$yp + $dp}]
foreach {x k net level} [list \
        $c0 1 TEST_EN_B $ua \
        $c1 0 TIN $ua  $c1 1 VB $ub \
        $c2 0 VBI $ua  $c2 1 VB $ub \
        $c3 0 FMI $ua  $c3 1 FMI_PAD $ub] {
    set xs [tap $x $k $y0 $level]
    wire m2 $xs $level $trunk($net) $level 0.4
    lappend high($net) $level
}

# M1, M2 and M9 sources on their rings
bar m1 [expr {$c0 - 0.79}] [expr {$c0 - 0.22}] [expr {$yp + $dp}] 0.5
bar m1 [expr {$c0 - 0.79}] [expr {$c0 - 0.22}] [expr {$yn + $dn}] 0.3
bar m1 [expr {$c4 + 0.22}] [expr {$c4 + 0.79}] [expr {$yn + $dn}] 0.5

# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

foreach {name x line} [list M2 $c0 $en M3 $c1 $en M5 $c2 $enb M7 $c3 $en M9 $c4 $enb] {
    vbar m1 $x $gn($name) $line 0.26
    via1 $x $line
}
foreach {name x line} [list M1 $c0 $en M4 $c1 $enb M8 $c3 $enb] {
    vbar m1 $x $gp($name) $line 0.26
    via1 $x $line
}

# M6 steps aside to pass the M5 gate line
set xj [expr {$c2 + 0.8}]
vbar m1 $c2 $gp(M6) 8.5 0.26
wire m1 $c2 8.5 $xj 8.5 0.26
wire m1 $xj 8.5 $xj $en 0.26
via1 $xj $en

wire m2 $c0 $en $c3 $en 0.3
wire m2 $trunk(TEST_EN_B) $enb $c4 $enb 0.3

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# NMOS rings down to the VSS level, PMOS rings up to the VDD level
foreach {x side} [list $c0 -1 $c1 -1 $c2 -1 $c3 -1 $c4 1] {
    set xr [expr {$x + $side * 0.79}]
    vbar m1 $xr $yn $lc 0.23
    via1 $xr $lc
}
wire m2 [expr {$c0 - 0.79}] $lc $trunk(VSS) $lc 0.3
foreach x [list $c0 $c1 $c2 $c3] {
    set xr [expr {$x - 0.79}]
    vbar m1 $xr $yp $uc 0.23
    via1 $xr $uc
}
wire m2 $trunk(VDD) $uc [expr {$c3 - 0.79}] $uc 0.3

# ------------------------------------------------------------------------------
# Trunks and pads
# ------------------------------------------------------------------------------

set ends(TEST_EN) $en
set ends(VDD) $uc
set ends(VSS) $lc
foreach {net x} $pads {
    set levels {}
    if {[info exists low($net)]} { lappend levels {*}$low($net) }
    if {[info exists high($net)]} { lappend levels {*}$high($net) }
    if {[info exists ends($net)]} { lappend levels $ends($net) }
    set bottom [tcl::mathfunc::min {*}$levels]
    wire m3 $x $bottom $x [expr {$ytop - 1.0}] 0.4
    foreach level [lsort -unique -real $levels] { via2 $x $level }
    rect m3 [expr {$x - 1.0}] [expr {$ytop - 2.0}] [expr {$x + 1.0}] $ytop
    pin $net metal3 $x [expr {$ytop - 1.0}]
}

# TEST_EN_B joins the two drains and the gate line
set x $trunk(TEST_EN_B)
wire m3 $x $la $x $ua 0.4
foreach level [list $la $enb $ua] { via2 $x $level }

write_cell $out

quit -noprompt
