# CORE layout

The filter, the follower pair and the comparator are drawn by layout/core.tcl with Magic's device
generators and painted wiring (`make layout`). Each cell passes DRC in KLayout's deck and Magic's full
rules, matches its schematic and is extracted with capacitance only, in `signoff run signoff/core.toml`.
The failures met on the way are listed below with their cause and fix.

## 1. Device sizes forced by the generators

The cap_mim_m3_1 generator stops at 30 um a side, so the 50 by 50 um filter capacitor became four units of
25 by 25 um, drawn by the generator as a 2 by 2 array. The hpf schematic carries the same four units. Its top
plates are on A, so that the bottom plate's 47 fF to the substrate loads ENV instead of the filter node.

The res_high_po generator draws only the widths 0.35, 0.69, 1.41, 2.85 and 5.73 um, so the comparator's
offset resistors (W=1) could not be drawn. They are now W=1.41, with L=14.265 and L=14.545 um, which keep
3.57 and 3.63 kohm at tt under the kit's model. The trip and delay benches at tt gave the same figures as
before (table in section 4).

The res_xhigh_po of the filter is a snake of 20 segments. Magic extracts the bends as 5.42 um of extra
length in all, so each segment is 42.58 um long for the schematic's 857 um.

## 2. Drawing faults

| fault | cause | fix |
|---|---|---|
| follower_pair LVS: INP shorted to VDD | the wire helper extends a wire by half its width past each end, so a 1 um source strap reached over the ring into the next device's drain | straps between a strip and a ring are drawn with exact ends (bar) |
| follower_pair extracted with an untied substrate | the cell has no NMOS and so no substrate tap | a p-tap between the rows, on VSS |
| Magic DRC: layers overlapping between subcells | the two offset resistors shared a guard ring side, but their rings differ in length | the resistors are 3.2 um apart, each with its own ring |
| Magic DRC: metal1 area inside the short devices | a generated gate contact of an L=0.15 device is 0.067 um2 of metal1 when nothing is joined to it | a 0.3 um stub on every unused short-device gate contact |
| Magic and KLayout DRC: metal1 width and spacing at the load | the bottom ring metal of the two load devices stopped 50 nm short of each other and left notches at the corners | the gap and the corners are filled |

## 3. Filter time constant after extraction

Magic extracts 55 fF between the plates of each 25 um unit besides the device itself, 0.23 pF for the
filter, so the extracted time constant is about 5% longer than the schematic's. The hpf_corner bench gives
33.99 us at tt against 32.38 us for the schematic (no wire loads), and 25.7 to 43.6 us over the corners
(`signoff run signoff/core.toml`). The first version of the bench took the passband gain at 1 MHz from A
alone, where the 10 kohm and 5 pF of the ENV source already roll off, and reported 47.8 us at ss; the gain is
now taken as A over ENV.

## 4. Comparator delay at 3 mV overdrive on the extracted core

With the extracted core, the own row delay_fall3 (at most 0.5 us) is missed at ff_1v98_85C. Near the trip, a
3 mV overdrive leaves about 0.09 uA to charge OUT1, and a run with the extracted capacitances edited by hand
showed about 16 ns of delay for each fF on OUT1. The table gives the attempts, all from
`signoff sim signoff/nutask.toml delay --corner ff_1v98_85C` on the extracted core.

| layout | wiring on OUT1 | fall3_us at ff |
|---|---|---|
| pair M1 M2 M2 M1 with M1 drains outside, M7 in the output column | 13 fF | 0.633 |
| M1 drains on the inner strips, M7 beside the OUT1 trunk, no metal1 on the inner ring sides | 10.2 fF | 0.589 |
| pair M2 M1 M1 M2, M1 drains together under the trunk | 8.7 fF | 0.570 (with the next line) |
| MIRROR trunk moved 3.6 um away from OUT1 | 8.5 fF | 0.570 |

The rest of the wiring on OUT1 lies inside the generated devices: the drain strips beside the INP gates
(1.9 fF), beside the VSS ring (2.1 fF), and the M5 and M6 drains across the shared ring (1.8 fF). The
fingers of M1 are separate devices, so M1 has twice the schematic's drain junction, which costs 0.03 us
(found by removing one of them from the netlist). With no wiring at all on OUT1, the first layout gave 0.426 us.
The same bench on the schematic, which no longer carries wire estimates, gives 0.375 us. The figures at the
other corners and the 10 mV rows are in the table below, from `signoff sim signoff/nutask.toml trip` and
`... delay` on the final layout. The trip figures are nominal. The 30 mismatch samples a corner gave 6.78 to
13.74 mV for fall_mv.

| corner | trip fall_mv | rise_mv | fall_us | rise_us | fall3_us |
|---|---|---|---|---|---|
| tt_1v80_27C | 10.18 | 6.03 | 0.236 | 0.189 | 0.447 |
| ss_1v62_m20C | 11.30 | 7.16 | 0.172 | 0.190 | 0.331 |
| ff_1v98_85C | 9.09 | 5.63 | 0.302 | 0.178 | 0.570 |

Meeting the row at ff needs less capacitance on OUT1 than the generated devices allow, or more current in
the first stage. A larger tail current was tried on the schematic before the layout (0.52 us at ff for
2.5 uA) and not kept. The row stays open.

## 5. Filter lead at the idle window, ff_1v98_85C

One run of frame50 at ff_1v98_85C on the extracted core (`signoff sim signoff/nutask.toml frame50 --corner
ff_1v98_85C`) met every locked row (4 pauses, lows 8.83 to 9.87 us, 44.7 mV, no idle edge), but the own row
frame50_settled gave 1.28 mV against 1 mV. The same run on the schematic without wire estimates gave
0.90 mV. The lead at 150, 250 and 350 us was -3.40, -2.51 and -1.28 mV extracted against -4.26, -2.76 and
-0.90 mV on the schematic. The cause was the first-cut limiter, whose held gate charged from 0.24 to 0.33 V
under the weak field at ff 85 C and pulled the antenna down by about 90 mV over 350 us, a slope that the
filter passes as a lead (found at the crossings, see the crossings note). With the revised limiter G carries
only carrier ripple at the weak field, and the same run on the extracted core gives 0.14 mV, met.
