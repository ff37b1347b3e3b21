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

With the extracted core, the own row delay_fall3 (at most 0.5 us) was missed at ff_1v98_85C. Near the trip, a
3 mV overdrive leaves about 0.09 uA to charge OUT1, and a run with the extracted capacitances edited by hand
showed about 16 ns of delay for each fF on OUT1. The table gives the layout attempts, all from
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
The same bench on the schematic, which no longer carries wire estimates, gives 0.375 us. The last layout gave
the figures below, from `signoff sim signoff/nutask.toml trip` and `... delay` at each corner. The trip
figures are nominal, and the 30 mismatch samples a corner gave 6.37 to 14.96 mV for fall_mv.

| corner | trip fall_mv | rise_mv | fall_us | rise_us | fall3_us |
|---|---|---|---|---|---|
| tt_1v80_27C | 10.18 | 6.03 | 0.236 | 0.189 | 0.447 |
| ss_1v62_m20C | 11.30 | 7.16 | 0.172 | 0.190 | 0.331 |
| ff_1v98_85C | 9.09 | 5.63 | 0.302 | 0.178 | 0.570 |

### 4.1 Cause

Most of the delay is spent before OUT1 reaches the M7 trip, and the layout was not its main cause. At rest
the input sits 10 mV beyond the falling trip, so M1 asks for about a quarter more current than M6 gives, and
OUT1 falls until M1 is in triode (0.28 V on OUT1 against 0.22 V on TAIL at ff_1v98_85C). After the 3 mV
step, the first 0.1 us goes into lifting M1 out of triode, while the pair's gate charge lifts INP by up
to 3.5 mV through the follower's 70 kohm and takes most of the overdrive. OUT1 must then climb from 0.33 V
to 1.65 V, where M7 turns off at ff, with about 0.06 uA into 22 fF. At the trip, that is 8.5 fF of wiring,
6.5 fF of M1 drain junction, 5.7 fF of M6 drain and 1.9 fF of M7 gate.

### 4.2 Fix

M13, a regular-Vt pfet_01v8 of W=0.42 and L=1, is diode-connected from VDD to OUT1. At rest it holds OUT1
0.5 to 0.6 V below the M7 trip (1.14 V at ff, 0.81 V at tt, and 0.52 V at ss, where it hardly acts). M1 then
stays out of triode and OUT1 swings 0.5 V instead of 1.3 V at ff. Its threshold is higher than that of the
lvt M7, so it is off at the M7 trip, and the trip point, the hysteresis and the mismatch spread stay put. The
current it carries at rest is part of the tail current, so the supply current does not change (2.64 to
2.69 uA with FMI high, from a transient of the extracted comparator and followers in a deck run by hand). M13 is
placed between the MIRROR and OUT1 trunks beside M7, and its connection adds 1.0 fF of wiring to OUT1
(9.5 fF in all).

The table gives the figures with M13, from `signoff sim signoff/nutask.toml delay --corner NAME` and
`... trip --corner NAME -j 3` on the extracted core.

| corner | fall_mv | rise_mv | hyst_mv | fall_us | rise_us | fall3_us | fall_mv over 30 samples |
|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 10.18 | 6.03 | 4.15 | 0.166 | 0.194 | 0.321 | 6.97 to 13.31 (sigma 1.54) |
| ss_1v62_m20C | 11.27 | 7.12 | 4.16 | 0.155 | 0.195 | 0.289 | 8.02 to 14.48 (sigma 1.58) |
| ff_1v98_85C | 9.07 | 5.59 | 3.48 | 0.196 | 0.182 | 0.383 | 5.83 to 12.19 (sigma 1.54) |

The mismatch range moved from 6.37 to 14.96 mV to 5.83 to 14.48 mV. M13 is a new instance, so every device
after it in the netlist takes a different mismatch draw. The same 90 sample decks, rerun by hand with the
gate of M13 tied to VDD so that it never conducts, gave the same ranges within 0.04 mV, so the wider spread
comes from the new draws and not from the clamp. The lowest sample (5.83 mV at ff, sample 17) meets the
specification's 5 mV but lies 0.17 mV under the 6 mV that the comparator is sized for. The offset resistors
were left as they were, because raising them would move the 10 mV falling trip at tt.

At the four crossings (`signoff sim crossings/crossings.toml delay` and `... trip`, `--samples 0`), fall3_us is
0.267, 0.378, 0.266 and 0.406 us at ss_1v98_m20C, ff_1v62_85C, ss_1v62_m20C_rc_low and ff_1v98_85C_rc_high,
and fall_mv is 11.20, 9.07, 8.57 and 11.86 mV. With M13, `signoff sim signoff/nutask.toml frame25 --corner
tt_1v80_27C` saw 4 pauses with lows of 8.23 to 9.17 us at 23.5 mV, and `... power --corner ff_1v98_85C`
gave 12.06 uW. `signoff run signoff/core.toml` passes, with comparator_delay at 0.155 to 0.195 us.

### 4.3 Other changes tried

The changes below were tried before M13 by editing the extracted netlist by hand and rerunning the delay and
trip decks that signoff generates at the three corners.

| change | fall3_us at ff | reason it was not kept |
|---|---|---|
| tail at 4 uA, R1 and R2 halved | 0.432 | the comparator would draw about 4.8 uA against its 3 uA budget |
| M1 as one two-finger device with a shared drain, M6 as two fingers | 0.521 | too little alone |
| lvt cascodes of W=4, L=0.5 over M1 and M2, gates on INP and INN | 0.462 | M1 is left with 45 to 65 mV across it, and no node lies above INP for a true cascode gate |
| shorter or narrower lvt cascodes | 0.25 to 0.35 | M1 goes into triode and the cascodes become the input pair, with a mismatch sigma of 4 to 10 mV at ss |
| CMOS inverter as the second stage, without the M8 current | 0.376 | the OUT1 trip falls from 1.65 to 1.21 V at ff, and the first stage's gain of about 115 there moves fall_mv from 9.1 to 5.2 mV |
| nfet_01v8 from VDD to OUT1, gate on VDD | 0.327 | still on at the M7 trip at ss, with a mismatch sigma of 3.1 mV and one sample at 0.9 mV |
| M13 with L=0.5 or L=0.15 | 0.343, none | L=0.15 conducts at the trip and fall_mv drops to 0.5 mV at ff |

## 5. Filter lead at the idle window, ff_1v98_85C

One run of frame50 at ff_1v98_85C on the extracted core (`signoff sim signoff/nutask.toml frame50 --corner
ff_1v98_85C`) met every locked row (4 pauses, lows 8.83 to 9.87 us, 44.7 mV, no idle edge), but the own row
frame50_settled gave 1.28 mV against 1 mV. The same run on the schematic without wire estimates gave
0.90 mV. The lead at 150, 250 and 350 us was -3.40, -2.51 and -1.28 mV extracted against -4.26, -2.76 and
-0.90 mV on the schematic. The cause was the first-cut limiter, whose held gate charged from 0.24 to 0.33 V
under the weak field at ff 85 C and pulled the antenna down by about 90 mV over 350 us, a slope that the
filter passes as a lead (found at the crossings, see the crossings note). With the revised limiter G carries
only carrier ripple at the weak field, and the same run on the extracted core gives 0.14 mV, met.

## 6. Planted fault F1 on the extracted core

F1 patched only the comparator schematic. Since the channel simulates the comparator as extracted from its
layout, the patched schematic never reached the trip bench. `signoff run signoff/nutask.toml --only faults`
reported that no trip item went from pass to fail, and fall_mv stayed at 9.07 to 11.27 mV under the fault.
F1 now moves the offset resistors to the M1 source in both the schematic and the layout script, as a slip
drawn the same way in both would, and its build remakes the layout (`make -B netlists layout`). LVS then
passes, and the trip row catches the fault. In a patched copy, `signoff sim signoff/nutask.toml trip
--samples 0` gave fall_mv of -8.72, -10.19 and -6.83 mV at tt_1v80_27C, ss_1v62_m20C and ff_1v98_85C.

## 7. Follower rows that the drawn pair can move

The first follower row read INP - INN with A at VB. Capacitance does not move a DC offset, and LVS already
holds the drawn devices to the schematic's sizes, so the row read 0 mV on every layout. It is replaced by
follower_lag, from benches/follower_step.sp: one 10 mV rise of VBI reaches VB through 50 kohm and A through
the 6.3 Mohm filter resistor alone, and INP's step response is compared with INN's. The lag is the difference
of their first moments, which is about the filter resistor times the pair's load on A.

A lag read at the middle of each rise was tried first. INP jumps by a quarter of the step within 20 ns,
kicked through the comparator's pair as INN rises, and then climbs slowly with A, which overshoots by about
20%. The crossing sat on that slow part and read 137, 30 and 124 ns at tt_1v80_27C, ss_1v62_m20C and
ff_1v98_85C, with a sigma of 12.7 ns over 30 mismatch samples at tt. The first-moment lag reads 100 to
102 ns at the three corners, with a sigma of 0.11 to 0.63 ns.

The table gives the lag at tt_1v80_27C from `signoff sim signoff/core.toml follower_step --samples 0`, on the
extracted pair with a capacitor to VSS added by hand in a scratch copy of its netlist, and on the schematic.

| netlist | lag_ns |
|---|---|
| extracted | 100.40 |
| extracted, 5 fF on A | 131.96 |
| extracted, 5 fF on INP | 100.71 |
| extracted, 5 fF on INN | 100.07 |
| extracted, 5 fF on VB | 100.15 |
| schematic | 32.00 |

The row therefore sees the load on A, where the layout adds about 11 fF of wiring to the schematic. INP and
INN move it by only 0.06 ns a fF, because the follower drives them, and VB's 50 kohm makes its side fast.
Their loads reach comparator_delay, which drives the comparator through the pair, but only weakly: 5 fF on
INP moved fall_us at tt from 0.1669 to 0.1695 us, and 5 fF on INN to 0.1671 us.

The pair's random offset, INP - INN with A at VB over 30 mismatch samples, has a sigma of 0.667 mV at tt,
0.669 mV at ss_1v62_m20C and 0.665 mV at ff_1v98_85C (follower_mismatch, against 1.33 mV).
