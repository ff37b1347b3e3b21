# Rectifier, bias block and test mux layout

The three blocks are drawn by layout/rectifier.tcl, layout/bias.tcl and layout/testmux.tcl with the kit's
device generators and painted wiring (`make layout`), one device for each schematic device. In the rectifier
the 5 pF hold capacitor fills the south of the cell as four 25 um units, the two diodes M1 and M2 sit at its
north-west corner as mirror images, and the sink M3 lies beside them. In the bias block the 20 pF VBI bypass
fills the south. Above it lie the NBIAS filter (R1 turned east-west under C1) in the west and the mirror
rows in the east. The PMOS row is DP1 M4 M3 M6 DP2 and the NMOS row DN1 M1 M2 DN2, on shared rings, with
dummies of the neighbour's size tied off at the row ends. M4 and M2 have twice the gate length of their
diodes, and the generator draws one gate length per device, so they sit beside their diodes and not between
their fingers. The test mux has an NMOS row under a PMOS row, one column for each gate pair, with the NMOS
gates contacted from the top and the PMOS gates from the bottom, so that sources and drains leave the rows
on metal1 away from the gates.

Every cell passes DRC in KLayout's deck and Magic's full rules, matches its schematic and is extracted with
capacitance only, in `signoff run signoff/leaf.toml` (SIGNOFF PASS). No cell uses metal5.

## 1. Outlines and pads

The table gives each cell's bounding box in its own coordinates, from the GDS read back into Magic, and the
area that signoff reports.

| cell | x (um) | y (um) | area (um2) |
|---|---|---|---|
| rectifier | -29.5 to 32.0 | -26.6 to 36.74 | 3898.8 |
| bias | -63.16 to 63.12 | -45.6 to 78.0 | 15608 |
| testmux | 0.2 to 21.8 | 0.4 to 18.8 | 397.44 |

Every port has a 2 um square landing pad whose outer edge lies on the bounding box, listed below as the pad's
corners.

| cell | port | layer | side | pad (um) |
|---|---|---|---|---|
| rectifier | LA | metal3 | west | (-29.5, 30.5) to (-27.5, 32.5) |
| rectifier | LB | metal3 | west | (-29.5, 33.5) to (-27.5, 35.5) |
| rectifier | ENV | metal4 | east | (30.0, 28.0) to (32.0, 30.0) |
| rectifier | NB5 | metal3 | east | (30.0, 33.3) to (32.0, 35.3) |
| rectifier | VSS | metal3 | east | (30.0, -1.0) to (32.0, 1.0) |
| bias | VSS | metal3 | north | (-60.0, 76.0) to (-58.0, 78.0) |
| bias | NBIAS | metal3 | north | (-12.5, 76.0) to (-10.5, 78.0) |
| bias | IREF | metal3 | north | (-9.5, 76.0) to (-7.5, 78.0) |
| bias | PBIAS | metal3 | north | (2.43, 76.0) to (4.43, 78.0) |
| bias | VBI | metal3 | north | (22.0, 76.0) to (24.0, 78.0) |
| bias | VDD | metal3 | north | (26.15, 76.0) to (28.15, 78.0) |
| bias | NB5 | metal3 | north | (39.0, 76.0) to (41.0, 78.0) |
| testmux | VDD | metal3 | north | (0.2, 16.8) to (2.2, 18.8) |
| testmux | TEST_EN | metal3 | north | (3.0, 16.8) to (5.0, 18.8) |
| testmux | TIN | metal3 | north | (5.8, 16.8) to (7.8, 18.8) |
| testmux | VB | metal3 | north | (8.6, 16.8) to (10.6, 18.8) |
| testmux | VBI | metal3 | north | (11.4, 16.8) to (13.4, 18.8) |
| testmux | FMI | metal3 | north | (14.2, 16.8) to (16.2, 18.8) |
| testmux | FMI_PAD | metal3 | north | (17.0, 16.8) to (19.0, 18.8) |
| testmux | VSS | metal3 | north | (19.8, 16.8) to (21.8, 18.8) |

The diode currents are small, so no wire is near the kit's current density limits. The average current of
each diode is its share of the 0.2 uA sink, against 0.29 mA for one via1.

## 2. Schematic changes

The estimated wire loads were removed, because the extracted layout carries the real ones, and the MIM
capacitors became equal units of at most 30 um, the same in schematic and layout. The values below are from
the kit's typical area and perimeter capacitance (2 fF/um2 and 0.19 fF/um).

| cell | change | value before | value after |
|---|---|---|---|
| rectifier | C1 from one 50 um unit to four 25 um units (MF=4), as in the filter | 5.038 pF | 5.076 pF |
| rectifier | C2 (10 fF on ENV) removed | | |
| bias | C1 from one 31.6 um unit to two 22.3 um units (MF=2) | 2.021 pF | 2.023 pF |
| bias | C5 from four 50 um units to twelve 28.8 um units (MF=12) | 20.15 pF | 20.17 pF |
| bias | C2 (20 fF on NBIAS), C3 (20 fF on PBIAS) and C4 (30 fF on NB5) removed | | |
| testmux | C1 (20 fF on VB) removed | | |

With CORE extracted and the three blocks on their new schematics (a scratch copy of signoff/nutask.toml
without the three layout keys), the channel benches of section 5 gave the figures of the last CI run to
within 0.01 mV (trip, every sample) and 0.001 uW (power), so the changes moved none of them.

## 3. Failures

The table lists the failures met while drawing, each with its cause and fix.

| failure | cause | fix |
|---|---|---|
| testmux DRC: metal2 spacing (m2.2, met2.2) at TEST_EN_B | a via1 and a via2 0.38 um apart were joined by a 0.3 um wire narrower than their pads, which left notches under 0.14 um | the level wires are 0.4 um wide and cover both pads |
| rectifier DRC: N-tip implant spacing (hvntm.2) between M1 and M2 | on a shared ring the two 5 V diodes put their implants at the rule's 0.7 um limit, which both decks flag | each diode has its own ring, 3.0 um apart |
| a DRC run judged an old testmux GDS | `make layout` stopped at the missing bias script before it redrew the test mux | each GDS was made by its own target until all three scripts existed |
| rectifier_gain: no vector v(la,lb) | ngspice's meas in a control block takes no differential voltage | the antenna is a vector of its own (let) |
| rectifier_gain refused by signoff | the deck never uses {vdd}, which the corners set | the rows give the reason: the rectifier has no supply pin |

## 4. Own rows

The rows of signoff/leaf.toml hold each block alone, on its own bench. The table gives the extracted
figures from `signoff run signoff/leaf.toml` and the schematic's from `signoff sim signoff/leaf.toml
BENCH --schematic --corner tt_1v80_27C,ss_1v62_m20C,ff_1v98_85C`.

| row | bound | tt extracted | ss extracted | ff extracted | tt, ss, ff schematic | unit |
|---|---|---|---|---|---|---|
| rectifier_gain | 0.75 to 0.95 | 0.848 | 0.844 | 0.852 | 0.848, 0.844, 0.852 | |
| rectifier_droop | 25 to 60 | 37.77 | 33.65 | 42.76 | 39.53, 35.04, 45.03 | mV/us |
| bias_supply | at most 3 | 1.409 | 1.422 | 1.389 | 1.409, 1.422, 1.389 | uA |
| bias_vbi | 0.38 to 0.62 | 0.517 | 0.573 | 0.452 | 0.517, 0.573, 0.452 | V |
| testmux_tin_ron | at most 400 | 10.49 | 194.1 | 2.88 | 10.62, 194.2, 3.00 | kohm |
| testmux_fmi_ron | at most 100 | 3.86 | 59.18 | 1.07 | 3.91, 59.25, 1.12 | kohm |

The rectifier's gain is 0.85, as the model bench measures, and not the 0.77 of the plan. The extracted droop
is 4.5% lower than the schematic's because Magic extracts 0.24 pF between ENV and VSS besides the devices,
mostly at the edges of the MIM units. The bias and test mux rows are DC figures, which capacitance cannot
move, so they check the drawn devices and nets only. The extracted test mux reads 1 to 4% below the
schematic. Its devices carry no nrd and nrs, where the schematic's carry 0.07 to 0.58, which is the likely cause
but was not checked by a run. At ss_1v62_m20C both transmission gates see only about 0.8 V of gate drive at
mid-rail, which sets the bounds of both on-resistance rows.

The two diodes are mirror images, but LB's line to its pad passes over M1. LB has 0.86 fF to ENV and
1.97 fF to VSS against 0.71 fF and 1.72 fF for LA.

## 5. Channel benches

With the three layout keys in signoff/nutask.toml, the channel simulates the blocks as extracted. The table
compares each figure with the scratch run on the new schematics (CORE extracted, section 2) and with the last
CI run (/work/main/build/signoff/nutask/spec, on the old schematics).

| command | figure | extracted | new schematics | CI |
|---|---|---|---|---|
| `signoff sim signoff/nutask.toml testmux --corner tt_1v80_27C` | entry and exit edges, TIN high and low | 2, 0, 0, 2 | 2, 0, 0, 2 | 2, 0, 0, 2 |
| `signoff sim signoff/nutask.toml trip --corner tt_1v80_27C -j 2` | fall_mv | 10.176 | 10.178 | 10.178 |
| | rise_mv | 6.031 | 6.031 | 6.031 |
| | hyst_mv | 4.145 | 4.147 | 4.147 |
| | fall_mv over 30 samples | 7.51 to 12.73 (sigma 1.32) | 6.96 to 13.32 (sigma 1.54) | 6.97 to 13.32 (sigma 1.54) |
| `signoff sim signoff/nutask.toml power --corner ff_1v98_85C` | rail_uw | 13.659 | 13.671 | 13.671 |

The rows testmux_entry, testmux_exit, trip, trip_mismatch and power are met in every run. The new schematics
give CI's trip samples to within 0.01 mV each, while the extracted samples are uncorrelated with CI's
(correlation -0.28 over the 30 samples). The extracted bias block
adds four dummies and orders its devices as Magic finds them, so every device after it in the channel
netlist most likely takes a different mismatch draw, as with M13 in the core (notes/core_layout.md,
section 4.2). This was not checked further. A sigma over 30 samples has a standard error of about 13%, so
1.32 and 1.54 mV do not differ by more than chance.
