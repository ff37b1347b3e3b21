# Limiter layout

## 1. Design

The limiter is drawn by layout/limiter.tcl with the kit's generators and painted wiring (`make layout`).
The LA half lies above y = 0 and the LB half is its mirror image below. Each half has its three shunts
(the two held M1 devices and the fast M13, W=100 by 10 fingers each) in a row, each in its own p+ ring on
VSS, with metal2 straps across the fingers that alternate between drain and source. The drain straps end on
the LA (or LB) trunk and the source straps on the VSS trunk, both metal3 on the west edge. The fast sense
PMOS M11 is drawn as two halves of two fingers with the held sense PMOS M3 between them, in one n-well.
The hold capacitor is a 4 by 3 array of 28.8 um cap_mim_m3_1 units east of the sense devices, with its top
plates on the G trunk (metal4) and its bottom plates on VSS. The bleed pair M9, M10 and the well bias M15
lie on the axis between the halves.

The cell is 221.24 by 212.4 um (46,991 um2), from (0, -106.2) to (221.24, 106.2). Metal5 is not used.
The landing pads are listed in the table below, in the cell's own coordinates.

| port | side | metal3 pad (um) |
|---|---|---|
| LA | west | x 0 to 4, y 3 to 100 |
| VSS | west | x 0 to 10, y -2 to 2 |
| LB | west | x 0 to 4, y -100 to -3 |
| VDD | east | x 216.24 to 221.24, y -1.5 to 1.5 |
| NB5 | east | x 218.74 to 221.24, y 93.5 to 96.5 |

### 1.1 Strap widths

Each side's shunts carry a half wave of 20 mA peak, which is 6.37 mA average and 10 mA rms, and VSS
carries both halves (12.7 mA average, 14.1 mA rms). The table gives the drawn straps against the kit's
limits at Tj 90 C from its tech LEF.

| strap | drawn | needed |
|---|---|---|
| drain straps, metal2 | 5 of 1.2 um, 6.0 um in all | 2.27 um |
| source straps, metal2 | 5 of 1.2 um, 6.0 um in all | 2.27 um |
| LA and LB trunks, metal3 | 4.0 um | 0.94 um |
| VSS trunk, metal3 | 4.0 um | 1.87 um |
| via1 to the drain straps of one side | 225 cuts | 22 |
| via1 to the source straps of one side | 300 cuts | 22 |
| via2 to each trunk | 70 cuts | 14 |

### 1.2 Schematic changes

The schematic was changed to the drawn units, and its estimated wire and well loads (C2 to C9) were removed.

| device | before | after | reason |
|---|---|---|---|
| C1 | 4 units of 50 by 50 um | 12 units of 28.8 by 28.8 um (20.2 pF) | the generator stops at 30 um a side |
| R1, R2 | W=2, L=29.5 | W=1.41, L=20.46 | the generator draws no W=2; 4.99 kohm at tt is kept |

## 2. Faults met

| fault | cause | fix |
|---|---|---|
| KLayout and Magic DRC: hvntm.2, thick-oxide n implant spacing under 0.7 um | shunts that shared their ring sides left their implants 0.68 um apart | each shunt has its own ring, at a pitch of 10.2 um |
| KLayout and Magic DRC: metal1 spacing at the bleed pair | the BLEED strap ran 0.05 um from the end of the long gate contacts of M9 and M10 | the strap is taken out past the strips, 0.4 um from the gate contacts |

LVS matched at the first extraction.

## 3. Figures

The own row is the held threshold on an ideal bias (benches/limiter_held.sp: 1 uA into a W=1, L=4
nfet_g5v0d10v5 diode, LA swept with LB and G at VSS, read where HA reaches 0.4 V). The figures below are
from the extracted layout in `signoff run signoff/limiter.toml`, which ended in SIGNOFF PASS.

| corner | held_v (V) | bound |
|---|---|---|
| tt_1v80_27C | 2.6658 | 2.2 to 2.9 |
| ss_1v62_m20C | 2.5740 | 2.2 to 2.9 |
| ff_1v98_85C | 2.7640 | 2.2 to 2.9 |

The ideal 1 uA gives more IH than the bias block, so these lie about 90 mV above the channel's figures.
The same run caught the planted fault f6_shunt_gate by LVS.

The channel's limiter_dc bench on the extracted limiter (`signoff sim signoff/nutask.toml limiter_dc
--corner tt_1v80_27C,ss_1v62_m20C,ff_1v98_85C`) is compared in the table below with the schematic's figures
of the last CI run.

| corner | held_v | schematic | fast_margin_v | schematic | fast_20ma_v | schematic |
|---|---|---|---|---|---|---|
| tt_1v80_27C | 2.5919 | 2.5781 | 0.1249 | 0.1275 | 2.8034 | 2.7935 |
| ss_1v62_m20C | 2.4897 | 2.4817 | 0.1163 | 0.1212 | 2.6848 | 2.6838 |
| ff_1v98_85C | 2.6859 | 2.6709 | 0.1334 | 0.1353 | 2.9250 | 2.9131 |
| ff_1v98_85C at 1.62 V | 2.3271 | 2.3122 | 0.1348 | | 2.5690 | |

The held threshold is 8 to 15 mV higher on the extracted layout. In a copy of the tt deck run by hand, the
sense well NW sat at 1.993 V with LA at 2.58 V, against 1.963 V on the schematic, so the held PMOS sees a
little more body bias. The well is charged through the sources' junctions to NW, whose drawn areas differ
from the schematic's estimates.

The clamp bench on the extracted limiter (`signoff sim signoff/nutask.toml clamp --corner NAME`) gave the
peaks below. The last column is the same bench at ff_1v98_85C on this branch's schematic, which no longer
carries the wire and well loads.

| corner | peak_v_pos | peak_v_neg | peak_v | CI schematic | schematic, this branch |
|---|---|---|---|---|---|
| ss_1v62_m20C | 3.1986 | 3.1918 | 3.1986 | 3.1964 | |
| ss_1v62_m20C at 1.98 V | 3.5592 | 3.5520 | 3.5592 | 3.5585 | |
| ff_1v98_85C | 3.3962 | 3.3889 | 3.3962 | 3.3782 | 3.3740 (3.3714 and 3.3740) |

The peak at ff is 18 mV above the CI figure, about what the 15 mV rise of the held threshold gives. The
positive and negative peaks differ by 7 mV at ff on the layout and by 2.6 mV the other way on the
schematic.

## 4. Open: ENV wander at ff on the extracted limiter

`signoff sim signoff/nutask.toml limiter_step --corner ff_1v98_85C` on the extracted limiter misses
limiter_step_wander (at most 0.3 mV). The table compares it with the same bench on this branch's schematic
(`... --schematic`) and with the last CI run.

| figure | extracted | schematic, this branch | CI schematic |
|---|---|---|---|
| peak_v (V) | 3.3847 | 3.3709 | 3.3726 |
| wander1_mv, 70 to 120 us | 0.3436 | 0.1823 | |
| wander2_mv, 220 to 270 us | 0.0563 | 0.1323 | |
| wander_mv | 0.3436 (missed) | 0.1823 | 0.1242 |
| g_idle_mv | 3.1e-12 | 7.9e-12 | 8.9e-12 |
| f_idle_mv | 1.7e-12 | 1.4e-12 | 1.2e-12 |

In the extracted run, the carrier-period means of ENV in the first window are flat within 0.05 mV except for
one dip of 0.32 mV between 104 and 110 us. A copy of the same deck run by hand to 125 us only gave 0.34 mV
again, but as a slow rise that ends near 100 us, and its ENV level sat 1.4 mV lower. The first window is
therefore still settling after field on, and its detail depends on the time steps. The extracted limiter
adds 1.28 pF of wiring on G (most of it inside the capacitor array), 0.50 pF on each of LA and LB, 115 fF on
each fast gate, and 76 fF from LA to G.

Two more copies of the hand-run deck were run to 125 us with parts of the extracted wiring removed. The table
gives the peak to peak of the ENV means from 70 to 120 us.

| extracted netlist | wander, 70 to 120 us (mV) |
|---|---|
| as extracted | 0.345 |
| without LA to G, LB to G, LA to FA and LB to FB | 0.025 |
| without LA to VSS, LB to VSS and G to VSS | 0.023 |

Removing either of two unrelated sets of capacitors takes the excursion away, so it follows small changes of
the netlist rather than one load, and a part of it may be numerical. The cause was not found, and the row
stays missed on the extracted limiter.

The channel now simulates every drawn cell with its parallel fingers joined (nutask/fingers.py), which
keeps every capacitance and gives the limiter 15 devices instead of 77. On that netlist the full
`signoff run signoff/nutask.toml` of 23 December 2026 gave limiter_step_wander 0.040, 0.030 and 0.073 mV at
tt, ss and ff, and limiter_step_peak 3.283 to 3.385 V, so the row is met there. The 0.34 mV of the
finger-by-finger netlist was not explained, and it is taken as a scatter of the time steps of the kind that
notes/ci_time.md (section 3) records.

