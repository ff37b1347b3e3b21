# ==============================================================================
# draw.tcl  drawing helpers shared by the layout scripts
# ==============================================================================

# Every coordinate is in um. Devices come from the kit's generators, placed by
# their centres; the wiring is painted.

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# square pad of half size h around a point
proc pad {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# wire of width w between two points on one axis
proc wire {layer x1 y1 x2 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# vertical bar from y1 to y2 exactly, width w
proc vbar {layer x y1 y2 {w 0.23}} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# horizontal bar from x1 to x2 exactly, height h
proc bar {layer x1 x2 y h} {
    rect $layer $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
}

# horizontal substrate tap, from x1 to x2
proc ptap {x1 x2 y} {
    rect psubdiff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect psc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.145}] [expr {$x2 - 0.1}] [expr {$y + 0.145}]
    rect viali [expr {$x1 + 0.16}] [expr {$y - 0.085}] [expr {$x2 - 0.16}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    pad m1 $x $y 0.16
    pad m2 $x $y 0.16
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    pad m2 $x $y 0.2
    pad m3 $x $y 0.2
    pad via2 $x $y 0.14
}

proc via3 {x y} {
    pad m3 $x $y 0.25
    pad m4 $x $y 0.22
    pad via3 $x $y 0.16
}

# metal1 up to metal3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc pin {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    port make
    lappend ::pins($::drawing) [list $name $layer $x $y]
}

proc device {name type x y args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

proc newcell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
    set ::drawing $name
    set ::pins($name) {}
}

# GDS of the current cell, and beside it its bounding box and port labels,
# which the macro script reads to place the cell and reach its ports
proc write_cell {out} {
    set name $::drawing
    gds write $out/$name.gds
    select top cell
    set handle [open $out/$name.pins w]
    puts $handle [concat bbox [lmap v [box values] {expr {$v * 0.005}}]]
    foreach port $::pins($name) {
        puts $handle $port
    }
    close $handle
}

# ------------------------------------------------------------------------------
# MOS terminal geometry
# ------------------------------------------------------------------------------

# x of source/drain strip k (0 at the left) of a device centred on x
proc strip {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# y of the top and bottom gate contacts; a pfet's sit 45 nm further out
proc gate {y w kind} {
    set offset [expr {$kind eq "p" ? 0.32 : 0.275}]
    return [expr {$y + $w / 2.0 + $offset}]
}

proc gate_bottom {y w kind} {
    set offset [expr {$kind eq "p" ? 0.32 : 0.275}]
    return [expr {$y - $w / 2.0 - $offset}]
}

# guard ring centreline, half width and half height
proc ring_x {l nf} {
    return [expr {$nf / 2.0 * ($l + 0.29) + 0.57}]
}

proc ring_y {w kind} {
    return [expr {$w / 2.0 + ($kind eq "p" ? 0.83 : 0.785)}]
}
