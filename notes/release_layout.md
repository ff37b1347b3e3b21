# RELEASE layout

## 1. Design

RELEASE is drawn by layout/release.tcl (`make layout`) as three device rows, each with a wiring channel above
it. Row 1 holds the ENVF diodes M1 and M2, the sinks M3 and M9, the clamps on D, the threshold ladder and
the DEEP detector. Row 2 holds M8 and the RET detector, and row 3 the FMI latch. Every device has its own
guard ring. The source and drain strips rise on metal2 and the gates on metal1 to their net's metal3 track
in the channel above, and metal4 columns join a net's tracks across channels. The capacitors and the three
resistors lie north of the rows and drop on metal4 into the top channel. Under each row VDD runs on metal2
and VSS on metal1, and both are strapped on the east side.

M1 and M2 are mirror images with ENVF on their inner strips, at the south-west corner, so that in the macro
they lie next to the rectifier's ENV diodes. The DEEP input pair M10 and M11 shares one n-well ring on SD,
and the RET pair M19 and M20 one ring on SR. The mirrors M12 and M13, and M21 and M22, share their ring
sides too. The cell is 148.0 by 146.1 um (21619 um2), with its origin at the west edge and the south edge at
y = -2.5 um. Metal5 is not used.

The port pads are 2.4 um squares of metal3 whose outer edges lie on the cell's boundary. The table gives
their centres in the cell's own coordinates.

| port | side | centre x, y (um) |
|---|---|---|
| LA | west | 1.2, 17.63 |
| LB | west | 1.2, 22.13 |
| VSS | east | 146.8, 2.50 |
| NB5 | east | 146.8, 26.63 |
| VDD | east | 146.8, 38.93 |
| PBIAS | east | 146.8, 51.36 |
| CMP | east | 146.8, 71.19 |
| FMI | east | 146.8, 75.69 |

D, VMD, DEEPB and RETX are labelled on their tracks, so the threshold bench can still probe them in the
extracted netlist.

## 2. Schematic changes

The estimated wire loads C4 (ENVF), C5 (D) and C9 (FMI), 10 fF each, were removed, because the extracted
layout carries the real ones.

C2, C3, C7 and C8 are built from one MIM unit of 3.98 by 3.98 um, so that the ratio C2 to C3, which sets
D's share of each ENVF step, and the kick against the coupling hold in silicon. C2 is 16 units (4 by 4),
C3 is 9 units (3 by 3), and C7 and C8 are one unit each. The unit is 3.98 um rather than 4 um, so that 16
and 9 units match the former 16 um and 12 um squares within 0.2% under the kit's area and perimeter
terms (C2 514.5 against 513.9 fF, C3 289.4 against 289.4 fF at 2 fF/um2). C7 and C8 are 1% smaller than
the former 4 um squares. C1 (11 um) and C6 (20 um) stay single devices.

On the changed schematic, `signoff sim signoff/nutask.toml release --corner tt_1v80_27C --schematic` gave
0.388 us for release_deep_fall, 0.635 us for release_ret_rise and 0.432 us for release_ret_after_edge, against
0.396, 0.635 and 0.431 us in the last CI run. Without the 10 fF on D, D's largest fall and rise in the quiet
dips grew from 36.03 and 36.05 mV to 36.98 and 36.72 mV, and the rise after the 18% dip from 102.27 to
104.55 mV. The quiet rise now lies 0.67 mV above the lower bound of release_ret_threshold_tt, which was taken
from the former schematic. The ss and ff corners were not run on the changed schematic.

## 3. Resistors

R1 (res_xhigh_po) and R2 (res_high_po) are snakes of 10 segments, and R3 (res_high_po) one of 18. Magic's
extracted length does not follow the drawn segment length exactly, so each segment length was set by
extraction (`signoff extract signoff/release.toml release`). The table gives the result.

| resistor | segments | segment (um) | schematic L (um) | extracted L (um) |
|---|---|---|---|---|
| R1 | 10 | 40.176 | 405 | 405.00 |
| R2 | 10 | 43.305 | 430 | 430.94 |
| R3 | 18 | 41.220 | 740 | 740.01 |

## 4. Failures met

| failure | cause | fix |
|---|---|---|
| LVS: every gate unconnected | with the bottom gate contact switched off (botc 0), the generator recentres the device by 0.155 um, so the gate wire missed the contact | both contacts are kept, and the unused one of every short device gets a 0.3 um metal1 stub for the area rule |
| LVS: SD and SR split from the tail drains | a source on its own well ring was tied only to the ring, and not to the track that the tail drain reaches | the first device of each pair also takes its source to the track |
| LVS: R1 and R2 off by 1.4% and 2.6% | Magic's extracted length is not the number of segments times the segment length | segment lengths set by three extractions (section 3) |
| KLayout and Magic DRC: metal3 spacing in the channels | a via2 pad (0.36 um) beside a via3 pad (0.5 um) on one 0.3 um track left a 0.07 um notch | tracks are 0.5 um wide |
| KLayout and Magic DRC: metal4 spacing below the MIM arrays | the generator's column strips end 2.79 um below the lowest unit centre, 0.2 um from the bar that joined the top plates | the bar sits 1 um lower |
| KLayout and Magic DRC: hvntm spacing | M1 and M2 shared a ring side, which left 0.66 um between their thick-oxide implants | M1 and M2 have their own rings, 2 um apart |
| D kicked by CMP through the wiring | CMP's track ran beside D's along the top channel (2.9 fF), so D's largest fall and rise in the shallow dips grew by about 3 mV at tt | D is the top track of that channel with VSS beside it |

## 5. Own rows

The own rows run the channel's release bench (RELEASE on the bias block, both drawn), in signoff/leaf.toml.
When the bias block was not drawn yet, a copy of that bench on ideal bias currents stood in; the figures below
are from that copy, with RELEASE as first drawn (section 7 gives them for the present block).

| row | bound | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C |
|---|---|---|---|---|
| release_deep_fall (us) | at most 1.2 | 0.570 | 0.629 | 0.503 |
| release_ret_rise (us) | at most 1.2 | 0.710 | 0.847 | 0.595 |
| release_ret_releases | at least 7 | 7 | 7 | 7 |

The ideal bias gives 0.71 uA from VDD at tt against 0.80 uA with the bias block, so the own bench's timings
differ slightly from the channel's in section 6.

## 6. Channel benches

The figures below are from `signoff sim signoff/nutask.toml release --corner CORNER`, one corner at a time,
with RELEASE extracted from its layout and the bias from its schematic. The schematic's figures are those of
the last CI run (build/signoff/nutask/spec/values.csv of the main clone), which still had the wire estimates
and the former capacitors.

The first table gives the rows of signoff/nutask.toml.

| row | bound | tt extracted | tt schematic | ss extracted | ss schematic | ff extracted | ff schematic |
|---|---|---|---|---|---|---|---|
| release_steady | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| release_shallow | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| release_deep_fall (us) | at most 1.2 | 0.557 | 0.396 | 0.612 | 0.440 | 0.494 | 0.344 |
| release_ret_rise (us) | at most 1.2 | 0.721 | 0.635 | 0.858 | 0.756 | 0.597 | 0.526 |
| release_ret_after_edge (us) | at least 0 | 0.512 | 0.431 | 0.574 | 0.472 | 0.484 | 0.406 |
| release_ret_releases | at least 7 | 7 | 7 | 7 | 7 | 7 | 7 |
| release_lows_weak | 7 | 7 | 7 | 7 | 7 | 7 | 7 |
| release_lows_strong | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| release_rest_current (uA) | at most 1.5 | 0.804 | 0.804 | 0.812 | 0.812 | 0.933 | 0.932 |

The second table gives the bench's other figures on the extracted layout. The schematic's values are those of
the release note (section 2) and the bounds of the threshold rows, which were taken from the schematic.

| figure (mV) | tt extracted | tt schematic | ss extracted | ss schematic | ff extracted | ff schematic |
|---|---|---|---|---|---|---|
| v_deep_mv | 96.52 | 96.5 | 107.91 | 107.9 | 84.74 | 84.8 |
| v_ret_mv | 57.52 | 57.4 | 62.78 | 62.6 | 51.42 | 51.3 |
| ripple_mv | 10.48 | 11.1 | 10.24 | 11.0 | 10.55 | 11.3 |
| quiet_deep_fall_mv | 35.60 | 36.03 | 37.48 | 37.74 | 33.21 | 33.89 |
| quiet_ret_rise_mv | 35.62 | 36.05 | 35.42 | 35.98 | 35.15 | 34.99 |
| rise18_mv | 106.36 | 102.27 | 108.17 | 105.43 | 108.27 | 96.60 |

Every row is met. DEEP and RET come 0.07 to 0.17 us later than on the schematic. Outside the devices, the
extracted netlist gives D 52.7 fF to VSS and 40.2 fF to ENVF, and ENVF 36.3 fF to VSS. Most of it is assumed
to lie in the MIM arrays, whose metal3 between units and metal4 column strips are drawn over each other, but
this was not separated out. By the capacitances alone, D's share of an ENVF step falls from about 0.59 to
0.57, and ENVF's droop under the sink slows by several percent, so that both detectors act later.

At ff_1v98_85C, D's largest rise after the quiet dips (35.15 mV) is 0.16 mV above the bound of
release_ret_threshold_ff (34.99 mV), which was taken from the schematic's run. That row was not run at ff
here. Before D was moved to the top track, CMP's edges coupled into D through 2.9 fF and the same figure was
39.10 mV at tt and 39.46 mV at ff.

`signoff sim signoff/nutask.toml release_threshold --corner tt_1v80_27C -j 2` gave DEEP thresholds of 75.5 to
117.5 mV (sigma 11.6) and RET thresholds of 40.5 to 74.5 mV (sigma 8.46) over the 30 samples, against 72.5 to
118.5 and 46.5 to 70.5 mV on the schematic. The tt rows are met (least margins 39.5 and 4.45 mV). With
`--corner tt_1v80_27C` the ss and ff rows ran at tt as well, so their figures do not apply. Without mismatch
(`--samples 0`) the thresholds are 95.5 and 58.5 mV both extracted and on the schematic. The bench forces D,
so capacitance does not reach it, and the wider spread comes from the mismatch draws, which follow the
device order of the extracted netlist.

## 7. Thresholds over mismatch

In the first channel run with every block drawn (`signoff run signoff/nutask.toml`, 23 December 2026),
release_ret_threshold_tt and release_ret_threshold_ff missed: one of the 30 samples at tt (sample 25) set RET
33.5 mV above rest, under D's largest quiet rise of 36.05 mV, and two at ff fell under 34.99 mV, the least at
28.5 mV. Such a sample would fire RET on a shallow dip and end its low early. The thresholds are DC figures,
so capacitance does not move them, and the same devices drew other mismatch values in the extracted netlist.
The RET threshold spread with a sigma of 9.4 mV at tt (6.96 mV on the schematic's draws), only 2.3 sigma from
the bound.

Scratch runs of the threshold bench on the schematic (`signoff sim signoff/nutask.toml release_threshold
--corner tt_1v80_27C --schematic`) split the spread. The table gives the sigma of RET's and DEEP's thresholds
over the 30 samples.

| change | RET sigma (mV) | DEEP sigma (mV) |
|---|---|---|
| as drawn | 6.96 | 9.7 |
| mirror loads M12, M13, M21, M22 at W=2 L=8 (16 um2, from 2) | 6.53 | 8.99 |
| input pairs M10, M11, M19, M20 at W=8 L=2 (16 um2, from 4) | 4.84 | 8.12 |

On the extracted layout, both changes together gave the figures below
(`signoff sim signoff/nutask.toml release_threshold`), and every threshold row is met with its former bounds.

| corner | DEEP below rest (mV) | sigma | RET above rest (mV) | sigma |
|---|---|---|---|---|
| tt_1v80_27C | 85.5 to 110.5 | 6.31 | 51.5 to 64.5 | 3.49 |
| ss_1v62_m20C | 94.5 to 124.5 | 7.42 | 56.5 to 70.5 | 3.56 |
| ff_1v98_85C | 75.5 to 97.5 | 5.38 | 44.5 to 57.5 | 3.31 |

RELEASE now has the larger pairs and mirrors in its schematic and its layout script. The pairs add about
0.14 pF of gate capacitance on D, so D's share of each ENVF step is smaller, and the larger mirrors slow the
detectors. The release bench on the extracted block gave DEEP 0.59 to 0.73 us and RET 0.73 to 0.99 us after
their half-depth points (at most 1.2 us), D's largest quiet fall and rise 32.7 to 37.1 mV and 34.9 to
35.5 mV, and its rise after the 18% dip 117.5 to 121.9 mV. Each threshold row keeps its former bounds, which
are the stricter of the former and the new release bench figures. The cell grew by 8 um in height.
