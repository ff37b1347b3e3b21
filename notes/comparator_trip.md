# Comparator trip point and delay

The comparator's preset offset is set by the drop across R1 and R2 in the source leg of M2. Because the
pair's bulk sits on VSS, the body effect multiplies that drop by about 1.26 at the input. While FMI is low,
M3 shorts R2, which gives the hysteresis. The figures below come from the trip and delay benches (signoff sim,
schematic, nominal devices).

| corner | fall_mv | rise_mv | hyst_mv | fall_us | rise_us | fall3_us |
|---|---|---|---|---|---|---|
| tt_1v80_27C | 10.16 | 6.18 | 3.98 | 0.246 | 0.184 | 0.472 |
| ss_1v62_m20C | 11.25 | 7.48 | 3.77 | 0.191 | 0.184 | 0.390 |
| ff_1v98_85C | 9.22 | 5.73 | 3.49 | 0.296 | 0.178 | 0.556 |

The comparator draws 2.63 to 2.68 uA from VDD at the three corners, taken from a transient with FMI high and
with FMI low.

## 1. Kick at the FMI edge

When M3 switches, INP - INN jumps by about 1 mV and settles over a few microseconds. Read at the FMI edge
itself, the falling trip came out 1 mV low (8.65 mV against 9.65 mV just before the edge). The trip and
delay benches therefore extrapolate the input to the edge from its values 4 us and 2 us before it.

## 2. FMI stuck low at the slow corner

With a regular pfet_01v8 (W=1, L=0.5) as the second stage, FMI fell normally at ss_1v62_m20C but rose only
at +8.7 mV, above rest (hyst_mv of 19.7 mV). At 1.62 V and -20 C that device needs OUT1 below about
0.57 V to turn on, which is about as low as OUT1 goes with M1 in triode above TAIL. M7 is now a
pfet_01v8_lvt of W=0.42, L=1, and the rising trip at ss is 7.5 mV. A longer M7 (L=2 or L=4) was slower,
and fall3_us at ff grew from 0.556 to 0.579 and 0.617 us.

## 3. Delay at 3 mV overdrive

The first cut (pair W=15, L=6, lvt M7 of W=0.5, L=2.5) gave fall3_us of 0.75 us at tt. About half of that
is the input path. A step on INN moves TAIL, which couples into INP through the pair's gate capacitance, and
the source follower on INP (about 120 kohm output resistance) takes some 0.3 us to pull it back. The Miller
current of M1 as OUT1 rises is the likely reason that it settles this slowly. A wider and shorter pair of smaller area (W=20, L=3, nf=2,
60 um2) and a smaller M7 bring fall3_us to 0.47 us at tt and 0.39 us at ss, but ff_1v98_85C stays at
0.56 us, where OUT1 must swing from 0.37 to 1.6 V. Raising the tail to 2.5 uA (with the second stage at
0.25 uA) gave only 0.52 us at ff for 0.25 uA more supply current, so it was not kept. The delay_fall and
delay_rise rows (at most 1.0 us) are met with margin at every corner.

## 4. Random offset

Thirty mismatch samples of the comparator alone (ideal inputs, tt) give a falling trip of 10.25 mV mean
and 0.82 mV sigma, from the pair, the load and the resistors. In the channel the trip bench gives
2.6 to 2.7 mV sigma at every corner, so nearly all of the spread comes from the follower pair, whose
pfet_01v8_lvt devices of 16 by 4 um have a threshold mismatch coefficient of 10.9 mV um in the PDK. The
table gives the channel's falling trip over 30 samples at each corner.

| corner | fall_mv min | fall_mv max | sigma |
|---|---|---|---|
| tt_1v80_27C | 6.08 | 16.03 | 2.65 |
| ss_1v62_m20C | 7.16 | 16.98 | 2.59 |
| ff_1v98_85C | 4.89 | 15.13 | 2.69 |

With the first follower pair the trip_mismatch row missed at ff_1v98_85C, where one of 30 samples fell to
4.89 mV against the 5 mV limit. Raising the comparator's own trip would cost the 25 mV burst its margin at the third pause, so
the fix belongs in the follower pair. Its share of the spread must fall from about 2.5 mV to under 1.8 mV
sigma, which takes about twice the gate area with the same device, or a device with a smaller coefficient
and enough headroom.

## 5. Time resolution of the delay figures

With a 20 ns largest step, the FMI edge fell between the same two time points for different designs and
the delays repeated to five digits. The step run of the delay bench now uses a 5 ns largest step.

## 6. Follower pair resized

The follower pair went from 16 by 4 um to 64 by 4 um (four fingers), which brought the sigma at ff only
from 2.69 to 2.04 mV. The rest came from the current sources M3 and M4, of 2 by 4 um, whose current
mismatch moves each follower's gate-source voltage. At 8 by 16 um, with the same W/L, the sigma fell to
1.21 mV. The larger pair loads INP and INN more, and fall3_us grew to 0.56 us at tt and 0.71 us at ff.
The current sources are therefore 24 by 16 um, 1.5 times the W/L of the PBIAS diode, which brings fall3_us
to 0.36 us at tt, 0.28 us at ss and 0.44 us at ff for about 1.6 uW more from the rail (power at tt
10.9 uW). The figures below are from signoff sim on the schematic, trip and delay nominal, and 30 mismatch
samples of trip.

| corner | fall_mv | rise_mv | hyst_mv | fall3_us | fall_mv over 30 samples | sigma |
|---|---|---|---|---|---|---|
| tt_1v80_27C | 10.15 | 6.11 | 4.04 | 0.36 | 7.70 to 12.20 (8 by 16 sources) | 1.19 |
| ss_1v62_m20C | 11.24 | 7.21 | 4.03 | 0.28 | 8.76 to 13.29 (8 by 16 sources) | 1.22 |
| ff_1v98_85C | 9.06 | 5.71 | 3.35 | 0.44 | 6.60 to 10.85 | 1.13 |
