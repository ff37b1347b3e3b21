# CI cost

## 1. Design of the runs

A channel run costs its time points times the cost of one point, and the 2 ns ceiling fixes the points of a
weak-field microsecond (section 4). The runs were therefore made shorter, not coarser. The frames other than
frame25 and frame50, limiter_step and power start from a settled filter: benches/settled.spice holds the
filter output A to VB through 200 kohm while the field comes on, so that A follows the mean of ENV within
about 1 us instead of the filter's 32 us, and ramps the hold off over 1 us. It is a bench element on the
flattened nets (xdut.xcore.a, xdut.vb), so nothing of the channel changes. The table below gives the
timelines.

| bench | hold let go | first window read | run |
|---|---|---|---|
| frame25, frame50 | no hold | idle window at 350 us | 740 us, as before |
| frame20, frame400, frame50_limiting, deep_* | 30 us | idle window at 50 us | 440 us (740 us before) |
| demo (make demo, no row) | 30 us | idle window at 50 us | 440 us |
| power | 30 us | average over 50 to 150 us | 150 us (450 us before) |
| limiter_step | 50 us | quiet window at 70 us | 370 us (670 us before) |

frame25 and frame50 keep the field-on start-up, so the filter's settling (frame50_settled) is still judged at
every corner. The idle window's 100 us, the spacing of the pauses, the quiet windows and the 100 us after each
drive step of limiter_step, and every row's corners are unchanged. frame400_settled now reads the lead 20 us
after the hold is let go, not the field-on settling at the strong field.

The hold time comes from scratch runs of the channel with the hold let go at 30 us and no modulation, read in
2 us means (`signoff sim`, schematic with the extracted core). At the weak and the strong field the lead
A - VB stayed within 0.3 mV of zero from 20 us on at every corner, but for one excursion of 0.65 to 0.82 mV
near 175 us at the weak field at tt, where ENV and the carrier peak rose by about 1 mV for a few
microseconds in two runs of that deck, and G at the strong field was within 0.1 mV of its level 10 us after
field on. With the limiter conducting (1.08 mA of drive, as frame50_limiting)
ENV moved by about 2 mV between 20 and 60 us at ss_1v62_m20C while the held loop settled, which left a lead of
up to 1.1 mV at 30 to 40 us and under 0.4 mV after 60 us. The first pause of the burst comes at 159 us.

## 2. Cost

The table below gives the cost of each bench before and after, from the run folders of one CI run each
(one ngspice thread a run, eight runs on eight cores). Before is the run on a clean clone of the commit
"Rectifier extraction reads its droop through droop_rate"; after is the run of section 5. Each figure is the
wall time of a run from its folder, so a run slowed by the machine's load counts in full. frame50 and
frame25 are the same runs as before. Like every run, they took 10 to 20% longer in this CI run than in a
signoff run of the channel's configuration alone shortly before it; in CI `make demo` shares the eight
cores, which may account for part of that.

| bench | runs | minutes a run, before | core-minutes, before | minutes a run, after | core-minutes, after |
|---|---|---|---|---|---|
| limiter_step | 3 | 20.0 to 21.0 | 62 | 12.7 to 13.2 | 38.9 |
| frame50_limiting | 3 | 9.5 to 9.8 | 29 | 6.0 to 6.5 | 18.8 |
| frame400 | 3 | 8.4 to 9.3 | 26 | 6.3 to 6.9 | 19.9 |
| frame50 | 3 | 7.3 to 7.9 | 23 | 8.7 to 9.3 | 27.0 |
| deep_weak100, deep_weak46, deep_strong100, deep_strong46 | 5 | 6.1 to 9.3 | 37 | 5.1 to 6.0 | 27.4 |
| frame25, frame20 | 2 | 7.4, 6.5 | 14 | 8.6, 5.3 | 13.8 |
| power | 3 | 4.0 | 12 | 1.5 to 1.7 | 4.8 |
| clamp | 4 | 1.9 to 2.2 | 8 | 2.3 to 2.5 | 9.4 |
| `make demo` (the 25 mV burst at tt) | 1 | 7.4 | 7 | 4.5, in a run alone | about 4.5 |
| release, and again for F5 | 6 | 1.4 to 1.5 | about 8 | 1.8 to 1.9 | 11.1 |
| release_threshold (30 samples a corner) | 90 | | | 0.02 to 0.06 | 3.1 |
| trip with its samples, the other faults, model, logic, flow, tests, set-up | | | about 6 | | about 10 |
| whole run, as .ci/run prints it | | | 232 | | 189.1 |
| wall time on 8 cores | | | 33 min 48 s | | 28 min 2 s |

The release bench now holds an index of 10% at the weak level (256 us against 215 us), and the
release_threshold bench reads both detector thresholds over 30 mismatch samples at every corner. Their
figures and the step trial of the release bench are in the release note, sections 5 and 6.

## 3. Steps and tolerances

A step ceiling or a tolerance was changed only where a run at the bench's worst corner with the new setting
and one with half of it agreed, within 0.02 us on a low, 0.2 mV on a level or a threshold, 5 mV on a peak and
0.02 mV on the wander. None of the trials in the table below passed, so every bench keeps its step and
tolerance.

| trial | runs (`signoff sim`, schematic with the extracted core) | result | kept |
|---|---|---|---|
| limiter_step at a 2 ns ceiling, reltol 1e-4 | ff_1v98_85C at 2 ns and 1 ns | peak 3.3721 and 3.3726 V, wander 0.2195 and 0.1242 mV, rise settling 3.67 us both, fall settling 46.0 and 47.9 us; 511 and 570 thousand points, since reltol 1e-4 and not the ceiling sets the step | 1 ns |
| release at a 4 ns ceiling | ff_1v98_85C at 4 ns and 2 ns | timings within 0.004 us, ripple and margins on D moved by 0.27 to 1.13 mV (release note, section 5) | 2 ns |
| clamp at a 2 ns ceiling | ss_1v62_m20C at 1.98 V at 2 ns and 1 ns, then every corner at 2 ns | 3.5584 against 3.5585 V at the worst corner, but 3.3906 against 3.3782 V at ff_1v98_85C | 1 ns |
| chgtol 1e-13 (default 1e-14) | the 25 mV burst from a held filter and frame400 at tt, deep_weak100 at ss | lows within 0.002 us for the 400 mV and 100% bursts, but the carrier level moved by 1.1 to 5.2 mV and the 25 mV lows by 0.13 us; 11 to 13% fewer points | default |
| device bypass (bypass=1) | the 25 mV burst from a held filter and frame400 at tt | the filter lead at the idle window read 3.9 and 10.8 mV, and the 25 mV burst lost three of its four pauses | off |

The chgtol and bypass runs were compared with the default runs of the same decks, not with half the setting.
On 40 us of the weak field at tt, chgtol 1e-13 removed almost every rejected time point (2573 to 1) and 17%
of the iterations, because the idle limiter's small junction charges set most of the rejections; bypass cut
the device evaluation by 18% and the run by 12%.

## 4. Accuracy of the 2 ns step

At the weak field the 2 ns ceiling binds and sets the coil's level. A scratch run of frame25 at tt with a
1 ns ceiling, made before these changes and not repeated, read a carrier of 1.984 V against 1.953 V, a depth
of 24.40 against 23.48 mV and a longest low of 9.26 against 9.20 us. The level is thus about 2% from
converged, which fits the trapezoidal rule's frequency warping of about (wh)^2/12, 0.24% at 2 ns, detuning
the Q-30 tank. Every row reads its level and its depth from the same run, so the rows stay consistent with it.

The level also scatters within a run and between runs whose time steps differ. Over 450 us of unmodulated
weak field at tt the carrier peak, in 5 us windows, wandered between 1.9549 and 1.9572 V with no trend. The
25 mV burst from a held filter (demo) gave lows of 8.14 to 9.07 us and 23.12 mV, where frame25 with its
full start gives 8.33 to 9.20 us and 23.48 mV at the same carrier level. The bursts that now start from a held filter
(frame400, frame50_limiting and the deep-pause frames) give lows within 0.02 us of the last CI run with the
full start, whose figures were read to two decimals.

## 5. What remains

The CI run of `.ci/run` on a clean clone of the commit "Pending: CI cost with the held-filter starts and the
attempts that were not taken", with an empty HOME and PATH=/usr/local/bin:/usr/bin:/bin, printed "CI time:
wall 28 min 2 s, user 187.4 min, system 1.7 min, 189.1 core-minutes", with SIGNOFF PASS for both
configurations and every figure equal to the signoff run of signoff/nutask.toml before it (156 core-minutes
and 22.9 min of wall time alone). Two later runs on clean clones with an empty HOME gave the same
figures: the commit "Pending: CI cost from the CI run" with the system PATH printed 27 min 36 s and 185.0
core-minutes, and the commit "CI cost note: the excursion of the weak-field settling run at tt" with the
machine's PATH printed 24 min 53 s and 167.5 core-minutes. The cost thus varies by about 10% from run to run
with the machine's load. That is within the 30 minutes that CI aims at, but over the budget of 120 core-minutes and the
20 minutes asked of it on 8 cores, and it stands in signoff/pending.

About three quarters of a channel run is device evaluation. On 20 us of the weak field at tt, 7.7 s of the
10.2 s were spent loading the devices, of which RELEASE took 2.8 s and CORE 2.6 s. The idle limiter's small
junction charges add about 20% more iterations through rejected time points. The fixed part of the budget is
frame50 at every corner and frame25 with their start-up (about 29 core-minutes), limiter_step at 1 ns and
reltol 1e-4 (about 33), the clamp at 1 ns (about 8) and the release bench with F5 (about 11). The next step is
fewer devices in the channel, in RELEASE and the comparator's output side first, when they are drawn again.

## 6. Failures met

- The first hold deck set its release time with `.param release`, and ngspice stopped with "Undefined
  parameter [release]", since the name is also the release block's subcircuit. The parameter is hold_end.
- deep_strong100 at ff from a held filter failed in its post script with "no carrier in antenna (half
  cycles of 1.0 samples)". At the strong field a 100% pause rings the antenna down to microvolts that change
  sign at almost every sample, and in a 440 us run those slivers outnumber the carrier's half cycles, so
  their length became the median. Only half cycles that reach 5% of the largest peak now give the typical
  length (nutask/frame.py, with a test of a short run with such noise).
- Device bypass was tried for its 12% and broke the runs (section 3): it is off.

## 7. Extracted layouts

Magic extracts every finger of a multi-finger device as a transistor of its own. The drawn limiter has 77
transistors where its schematic has 15 devices, most of them the 100 um fingers of its shunts, and the cost of
a run grows with the number of devices. A scratch copy of frame400's tt run, cut to 30 us, took 18.6 s of one
core with the limiter's schematic and 27.0 s with its shunts split into 100 um fingers (45% more).

The channel therefore simulates every drawn cell from Magic's extraction with its parallel fingers joined
(nutask/fingers.py, `make joined`). Fingers with the same model, length, width, gate and bulk and the same
pair of channel nets become one device of the summed width with nf set to their count, as the schematic draws
them, and shorted dummies are left out. Every capacitance of the extraction is kept. signoff takes these
netlists through `extracted` in the configuration and checks that they match the schematic and hold Magic's
capacitance. The kit scales mismatch by the total width, so a joined device has the spread of its fingers
taken together, but the draws fall on other devices, and the 30-sample figures change: follower_mismatch
read 0.880 mV against 0.667 mV, and trip_mismatch at ff 6.61 mV against 5.83 mV at its least, in scratch runs
of the core with and without joining. The channel's 180 extracted transistors join into 102 in the macro's
flat netlist.

The runs of `.ci/run` in the table below were made on clean clones with an empty HOME and 8 cores, with
every block drawn and extracted and the macro's flat frame25 beside the channel's benches. Each gave SIGNOFF
PASS for the three configurations and 209 passed tests.

| commit  | PATH                          | wall        | user, min | system, min | core-minutes |
|---------|-------------------------------|-------------|-----------|-------------|--------------|
| 88c909f | /usr/local/bin:/usr/bin:/bin  | 28 min 53 s | 181.3     | 1.9         | 183.2        |
| 1b60564 | the machine's                 | 28 min 42 s |           |             | 179.6        |
| 2865ecd | /usr/local/bin:/usr/bin:/bin  | 31 min 13 s | 197.1     | 2.0         | 199.1        |
| ed1b22e | /usr/local/bin:/usr/bin:/bin  | 33 min 7 s  | 205.9     | 2.2         | 208.1        |

The channel's values of the second and third runs were equal to the first's (459 of 459). The fourth run's
values were not compared entry by entry; its demo frame25 at tt read the same figures. The channel's benches
took about as long a run as with CORE alone extracted (README, section 6), and macro_frame25 took 8.4 min on
one core. From the first commit to the last only documents, a picture, the pending list, the Makefile's
list of joined cells and the form of a layout script (its GDS unchanged) changed, so the spread of 16% is
not the design's. Its cause was not found.

