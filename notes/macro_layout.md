# NUTASK macro layout

layout/nutask.tcl places the eight leaf cells and paints the channel's nets into the macro NUTASK
(`make macro`). Each leaf script writes, beside its GDS, a file of its bounding box and port pads
(build/layout/CELL.pins), so the macro script places every cell by its lower left corner and reaches each
port where the leaf drew it. Magic writes the macro's GDS and its abstract LEF (`lef write -hide`) into
build/layout. signoff/macro.toml holds the macro alone with DRC, LVS against the channel's netlist
(build/macro/nutask.spice, written by the Makefile from the leaf netlists, spice/core.spice and
spice/nutask.spice), the LEF check and one row run on the flat extraction, frame25 at tt.

## 1. Floorplan

The coil side is the west column: the limiter at the bottom, the rectifier above it and RELEASE on top, so
that ENVF's diodes at RELEASE's south-west corner lie beside the rectifier's diodes at its north-west corner.
The antenna buses (LA, LB) and the west VSS bus run on metal5 along the macro's west edge, and the limiter's
straps join them on 6 um of metal4 with via arrays at both ends. An n-well ring on VDD, with an n+ tap, runs
around the limiter and the rectifier. The east column holds the bias block at the bottom, the filter and the
test mux above it, and the follower pair and the comparator on top.

Between and over the cells, horizontal wires run on metal4 and vertical ones on metal5, which no leaf cell
uses. Metal4 runs only where a cell has none of its own (the channels between cells, and over the test mux,
the follower pair and the comparator). The test mux's pads lie 2.8 um apart, so each of its nets climbs on
metal4 to a height of its own before it turns. INP and INN leave the comparator on metal2, 0.8 um apart,
and fan out before they climb.

A, VB, INP and INN stay in the east column. No wire of LA, LB or FMI crosses them: FMI runs from the test
mux to the macro's east edge and on to RELEASE above the comparator, and CMP beside it. No VSS shield was
therefore needed.

## 2. Pins

The pins lie on the macro's edge, on the layers below.

| pin | layer | edge |
|---|---|---|
| LA | metal5 | west (bus along the edge) |
| LB | metal4 | west |
| VSS | metal4 | west |
| VDD | metal4 | east |
| IREF | metal4 | east |
| FMI_PAD, TIN, TEST_EN | metal4 | east |
| FMI | metal5 | north |

## 3. Failures met

| failure | cause | fix |
|---|---|---|
| Magic script error: wrong arguments to port | a helper named port in the script hid Magic's own port command, which the pin helper calls | the helper is named at |
| DRC: li and metal1 width at the ring's corners | the strips of the ring stopped short of each other's centre lines and left notches | each strip runs 0.25 um past the others' centre lines |
| Leaf ports not found after reading the GDS | ports do not survive a GDS read, and findlabel returns the first of several labels of one net | every leaf script writes its bounding box and ports beside its GDS (write_cell in layout/draw.tcl) |
| Pins file named after a kit resistor | the leaf scripts set a global named cell, which write_cell took as the cell being drawn | the drawing helpers keep their own global |
| Macro configuration: Magic DRC on the kit inverter (nwell.4, LU.2, LU.3) | the fixture's sky130_fd_sc_hd__inv_1 was listed as a cell of its own, and a tapless row cell fails the latch-up and tap rules alone | the macro's configuration lists the macro alone; the channel's configuration, which runs no DRC, keeps the inverter's kit layout |
| Planted faults F1, F3, F5 and F6: "the fault's build failed, which is no catch" | `make layout` also wrote the joined netlists, whose `signoff extract` refuses a layout that does not match its schematic, so an LVS fault broke its own build | `make layout` draws the GDS only, `make joined` extracts; the LVS faults build with `make -B layout`, the simulated ones with `make -B netlists layout joined` |
