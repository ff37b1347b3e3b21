# NUTASK

NUTASK is the 10% ASK demodulator channel of a battery-less ISO/IEC 15693 tag, built from transistors on
SKY130. It turns the 13.56 MHz coil voltage into FMI, a 1.8 V logic signal that is low during each reader
pause. The coil voltage is limited, peak-detected onto 5 pF, high-pass filtered at 5 kHz and shifted by two
matched PMOS source followers into one comparator. The comparator's weak-inversion NMOS input pair has a
res_high_po resistor in one source leg, so it trips only when its input falls about 10 mV below its idle
value. That preset offset dominates the random one, and FMI rests high whatever the mismatch. All bias comes
from one 1 uA reference current. A release path takes both edges of a deep pause (100% ASK, or 10% ASK
at a modulation index of up to 30%) from a fast envelope of its own, so that FMI is low for one pause
width whatever the filter still holds.

```
 LA ─┬──────────────┬─ LIMITER                 TIN ──┐         TEST_EN
 LB ─┤              └─ RECTIFIER ── ENV              │            │
     │                               │        ┌─ TESTMUX ──── VB ─────────┐
 IREF ── BIAS ── NB5, NBIAS, PBIAS, VBI ──────┘   VB = TEST_EN ? TIN : VBI │
                                    ┌──────────── CORE ───────────────────┴──┐
                                    │ HPF: ENV ─C─ A ─R─ VB, clamps on A      │
                                    │ FOLLOWER_PAIR: A → INP, VB → INN        │
                                    │ COMPARATOR: INP, INN → CMP (1.8 V)      │
                                    └──────────────────────┬─────────────────┘
 LA, LB ── RELEASE: ENVF, DEEP, RET, latch ──────── CMP ───┴── FMI ── TESTMUX ── FMI_PAD
```

The limiter has a held path and a fast path. A 5 V PMOS sense device on each coil terminal, with its gate on
VDD, compares the antenna with VDD + |Vtp|. The held path passes only the excess of its sense current over
a reference IH into a 20 pF hold capacitor on the gate G of the main shunts, which is bled by about 8 nA, so
G holds through a pause. The fast path drives its own shunts from a larger sense device into 5 kohm with no
hold, takes the field-on transient within a quarter carrier cycle and falls back within about 30 ns. Both
thresholds come from the same kind of device and track over corners (notes/limiter_threshold.md).

RELEASE handles deep pauses. Two small 5 V diodes charge its own fast envelope ENVF onto about 0.4 pF,
drained at 0.8 to 0.9 V/us, and a capacitive divider passes 0.54 of each ENVF step to a node D that relaxes
to its rest level within 2 to 4 us. DEEP is set when D falls about 0.1 V below rest, RET when it rises
about 60 mV above it. FMI is low while the comparator's output CMP is low or DEEP is set. RET seen while
FMI is low holds FMI high until CMP returns, so a deep pause ends when the field comes back, not when the
filter has settled. Pauses of up to 100 mV never set DEEP or RET, and the comparator times them alone
(notes/release.md).

Every leaf block is drawn in Magic, and every bench of the channel simulates the blocks as extracted from
their layouts. The macro NUTASK places the eight leaf cells and wires the channel, with its pins on its edge
and an abstract LEF (section 7). A Verilog-A model of the channel takes its parameters from block runs at each corner and
carries the long records, a self-test counter clocked by the carrier counts and times the pauses in test
mode, and the datasheet (doc/datasheet.rst) gives every figure with the tester procedure. What is open is
listed in signoff/pending, which CI prints.

## 1. Results

The table below gives the figures of the locked rows. They come from `signoff run signoff/nutask.toml` on
23 December 2026 on commit 2d2df25 (8 cores; the commits after it change documents and notes only), and the
CI run named at the end of this section printed the same verdicts; the rows are at the three corners
tt_1v80_27C, ss_1v62_m20C and ff_1v98_85C unless a row names one. Every leaf block is simulated as extracted
from its layout (capacitance only, parallel fingers joined), and so is the kit inverter that loads FMI, from
the kit's own layout, so no row runs on a schematic; signoff's values file marks each row "configured", its
word for the netlists a configuration of kind models names. frame25 and frame50 start at field on and open
their idle window at 350 us. The other frames, limiter_step and power start from a filter held through
start-up by a bench element, and open their first window at 50 to 70 us (notes/ci_time.md).

| row | limit | figure (least to greatest over the corners) | worst at | status |
|---|---|---|---|---|
| frame25_pauses, frame25_lows | 4 of 4, at most 4 | 4, 4 | tt only | met |
| frame25_low_min | at least 7.94 us | 8.16 us | tt only | met |
| frame25_low_max | at most 10.94 us | 9.09 us | tt only | met |
| frame25_mod | at most 25 mV | 22.58 mV | tt only | met |
| frame50_pauses, frame50_lows, frame50_idle | 4, at most 4, no edge | 4, 4, 0 | every corner | met |
| frame50_low_min | at least 7.94 us | 9.11 to 9.38 us | ff | met |
| frame50_low_max | at most 10.94 us | 9.98 to 10.11 us | ss | met |
| frame50_mod | at most 50 mV | 45.0 to 45.6 mV | ss | met |
| frame400_pauses, frame400_lows, frame400_idle | 4, at most 4, no edge | 4, 4, 0 | every corner | met |
| frame400_low_min | at least 7.94 us | 9.16 to 9.31 us | ss | met |
| frame400_low_max | at most 10.94 us | 9.41 to 9.45 us | ff | met |
| frame400_mod | at least 400 mV | 404 to 410 mV | tt | met |
| trip (falling, with sign) | 5 to 30 mV | 9.07 to 11.28 mV | ff | met |
| trip_mismatch (30 samples a corner) | 5 to 30 mV | 7.19 to 15.24 mV | ff | met |
| delay_fall (10 mV overdrive) | at most 1 us | 0.151 to 0.196 us | ff | met |
| delay_rise (10 mV overdrive) | at most 1 us | 0.182 to 0.194 us | ss | met |
| clamp (both carrier polarities) | at most 3.6 V | 3.20 to 3.40 V | ff | met |
| power (27 C) | at most 30 uW | 11.3 to 13.7 uW | ff_1v98_85C, run at 27 C | met |
| model_trip (model against the channel at A - VB) | at most 3 mV | 0.074 to 0.101 mV | ss | met |
| logic_bench, logic_reset | no failure, no unknown | 0, 0 | tt only | met |
| flow_setup, flow_hold (slow and fast Liberty, 5% derate) | at least 0 ns | 21.48 ns, 0.104 ns | fast, for hold | met |
| flow_route | no violation | 0 | | met |
| frame20_pauses (stretch) | 4 of 4 | 4 | tt only | met |

Against the last run on the schematics, the extracted blocks shorten frame25's lows by 0.17 us at the
shortest (8.33 us then) and lower the weak carrier at tt from 1.95 to 1.92 V, because the drawn antenna side
adds capacitance on LA and LB and detunes the coil, whose ctune was set with the schematic's. The modulation
at the antenna falls with the carrier (22.58 against 23.48 mV). frame400's lows are longer by about 0.15 us
and DEEP and RET act 0.15 to 0.25 us later, since RELEASE's larger detector pairs (section 7) load D and its larger mirrors slow the detectors. RELEASE
draws 0.80 to 0.93 uA from VDD, which the power row includes.

The rows of the deep-pause path are given in the next table, from the same run. The frame rows run where
they bind (architecture section 8.1): each deck is the frame timeline with four pauses, the third 9.44 us
after a deep second one, and every low of the burst is judged.

| own row | limit | figure | corners | status |
|---|---|---|---|---|
| deep_weak100 pauses, lows, idle (100%, weak field) | 4, at most 4, no edge | 4, 4, 0 | ss, ff | met |
| deep_weak100 low_min, low_max | 7.94 to 10.94 us | 9.76 to 10.10 us | ss, ff | met |
| deep_weak46 pauses, lows, idle (index 30%, weak field) | 4, at most 4, no edge | 4, 4, 0 | ff | met |
| deep_weak46 low_min, low_max | 7.94 to 10.94 us | 9.38 to 9.59 us | ff | met |
| deep_strong100 pauses, lows, idle (100%, strong field) | 4, at most 4, no edge | 4, 4, 0 | ff | met |
| deep_strong100 low_min, low_max | 7.94 to 10.94 us | 9.31 to 9.38 us | ff | met |
| deep_strong46 pauses, lows, idle (index 30%, strong field) | 4, at most 4, no edge | 4, 4, 0 | ff | met |
| deep_strong46 low_min, low_max | 7.94 to 10.94 us | 9.20 to 9.28 us | ff | met |
| release_steady, release_shallow (DEEP or RET on steady drive, in dips up to 100 mV) | none | 0, 0 | every corner | met |
| release_deep_fall (DEEP after the falling half-depth point, latest) | at most 1.2 us | 0.59 to 0.73 us | every corner | met |
| release_ret_rise (RET after the rising half-depth point, latest) | at most 1.2 us | 0.73 to 0.99 us | every corner | met |
| release_ret_after_edge (RET after the rising edge begins, earliest) | at least 0 us | 0.61 to 0.71 us | every corner | met |
| release_ret_releases (FMI released by RET ahead of the comparator, six deep pauses and an index of 10%) | 7 of 7 | 7 | every corner | met |
| release_lows_weak, release_lows_strong (one low a pause) | 7, 4 | 7, 4 | every corner | met |
| release_rest_current | at most 1.5 uA | 0.80 to 0.93 uA | every corner | met |
| release_deep_threshold_tt, _ss, _ff (DEEP below rest, 30 samples a corner) | above 36.03, 37.74, 33.89 mV | 85.5 to 110.5, 94.5 to 124.5, 75.5 to 97.5 mV | each at its corner | met |
| release_ret_threshold_tt, _ss, _ff (RET above rest, 30 samples a corner) | 36.05 to 102.27, 35.98 to 105.43, 34.99 to 96.60 mV | 51.5 to 64.5, 56.5 to 70.5, 44.5 to 57.5 mV | each at its corner | met |

The threshold rows' bounds are D's largest fall and rise in and after dips of up to 100 mV, ripple
included, and its rise after an 18% dip (an index of 10%), each from the release bench at that corner. The
release_threshold bench holds D about its rest with a bench source and sweeps it in 1 mV steps
(notes/release.md, section 6).

The project's other own rows are in the next table, from the same run.

| own row | limit | figure | worst at | status |
|---|---|---|---|---|
| delay_fall3 (3 mV overdrive) | at most 0.5 us | 0.286 to 0.381 us | ff | met |
| frame50_settled (lead A - VB at 350 us) | at most 1 mV | 0.12 to 0.30 mV | ss | met |
| frame400_settled (20 us after the start-up hold is let go) | at most 1 mV | 0.05 to 0.34 mV | ss | met |
| frame50_limiting pauses, lows | 4, at most 4 | 4, 4 | every corner | met |
| frame50_limiting low_min, low_max | 7.94 to 10.94 us | 8.89 to 9.40 us | ff | met |
| frame400_mod_max | at most 440 mV | 410.1 mV | ff | met |
| frame50_carrier_tt, _ss, _ff (3% either side of the level with the limiter's gates at VSS) | 1.904 to 2.021 V, 1.910 to 2.027 V, 1.895 to 2.011 V | 1.920, 1.933, 1.904 V | each at its corner | met |
| limiter_held_threshold (DC) | 2.2 to 2.9 V | 2.49 to 2.69 V | ff | met |
| limiter_held_threshold_low_supply (ff at 1.62 V) | 2.2 to 2.9 V | 2.33 V | ff only | met |
| limiter_fast_above_held (DC) | at least 0 V | 0.116 to 0.134 V | ss | met |
| limiter_fast_20ma (DC) | at most 3.4 V | 2.69 to 2.93 V | ff | met |
| clamp_high_supply (ss at 1.98 V) | at most 3.6 V | 3.56 V | ss only | met |
| limiter_step_peak | at most 3.6 V | 3.19 to 3.39 V | ff | met |
| limiter_step_wander (ENV, carrier-period means) | at most 0.3 mV | 0.03 to 0.07 mV | ff | met |
| limiter_gate_idle, limiter_fast_idle (no field) | at most 50 mV | under 1e-10 mV | | met |
| testmux_entry (TIN at 0.4 V, 20 ns TEST_EN edge) | no edge | 0 | every corner | met |
| testmux_exit (TIN at 1.4 V, 20 ns TEST_EN edge) | no edge | 0 | every corner | met |
| tester_step_trip (tester's DC step search at A - VB) | 5.04 to 30.2 mV | 10.0 to 12.0 mV | ff | met |
| tester_step_misses, tester_step_rest | none | 0, 0 | | met |
| noise_margin (falling trip over input noise with kT/C) | at least 7.5 sigma | 40.5 to 69.3 | ff | met |
| noise_offset_resistors (their input-referred noise) | at least 1 uV | 25.7 to 28.4 uV | ff | met |

The carrier rows' references were taken with the limiter's gates at VSS on the schematics, so that the
limiter's capacitance stays in the coil's tuning (notes/crossings.md, section 5.3). On the extracted layouts
the detuning of the drawn antenna side lowers the carrier by about 1.7%, so that the levels now sit 0.5 to
0.8% above the lower bounds; the references were not taken again on the layouts. limiter_step also prints the
settling of ENV to within 1 mV after each drive step, where G follows at the bleed's rate after the -10%
step. Its wander reads 0.03 to 0.07 mV on the joined extraction. A first run of the limiter with every finger
a device of its own read 0.34 mV at ff, from one dip in the first quiet window that moved with small changes
of the netlist (notes/limiter_layout.md, section 4); on the schematic it read 0.12 to 0.23 mV, and a 2 ns
ceiling read 0.22 mV where 1 ns read 0.12 mV at ff, so the figure scatters by about 0.1 to 0.3 mV with the
time steps and the netlist (notes/ci_time.md, section 3).

The drawn leaf cells are signed off by `signoff run signoff/leaf.toml` with SIGNOFF PASS: zero DRC errors
in KLayout's deck and Magic's rules, an LVS match and a capacitance extraction for each of the eight cells,
and the rows in the table below, each on its block alone and extracted (F3 and F6 caught). The figures are
from that run on 23 December 2026, on the design of the CI run named at the end of this section.

| leaf row | limit | figure (tt, ss, ff) | status |
|---|---|---|---|
| hpf_rc (time constant from the -3 dB frequency) | 20.8 to 46 us | 25.7 to 43.6 us | met |
| follower_lag (mean delay of INP less that of INN after the same step on VBI) | at most 318 ns | 100.4 to 102.4 ns | met |
| follower_mismatch (INP - INN, sigma of 30 samples at tt) | at most 1.33 mV | 0.880 mV | met |
| follower_gain | at least 0.95 | 0.993 to 0.994 | met |
| comparator_delay (10 mV overdrive, falling) | at most 1 us | 0.155 to 0.195 us | met |
| rectifier_gain (ENV step over the antenna peak step) | 0.75 to 0.95 | 0.844 to 0.852 | met |
| rectifier_droop (ENV slope, carrier off) | 25 to 60 mV/us | 33.6 to 42.8 mV/us | met |
| bias_supply (from VDD, 1 uA into IREF) | at most 3 uA | 1.39 to 1.42 uA | met |
| bias_vbi | 0.38 to 0.62 V | 0.452 to 0.573 V | met |
| testmux_tin_ron, testmux_fmi_ron (at mid-rail) | at most 400, 100 kohm | 2.9 to 194, 1.1 to 59 kohm | met |
| release_deep_fall, release_ret_rise (RELEASE on the bias block, latest of six deep pauses) | at most 1.2 us | 0.59 to 0.73, 0.73 to 0.99 us | met |
| release_ret_releases | at least 7 | 7 | met |
| limiter_alone_held_threshold (DC, ideal 1 uA bias) | 2.2 to 2.9 V | 2.57 to 2.76 V | met |

The follower pair's mismatch sigma reads 0.880 mV where the former extraction, with every finger a device of
its own, read 0.667 mV. The channel and the leaf cells are simulated with each cell's parallel fingers joined
into one device of the summed width (nutask/fingers.py), as their schematics draw them; the kit scales
mismatch by the total width, so the spread is the same in law, and the 30 samples are other draws. Joining
the fingers is what keeps the limiter's 77 extracted transistors at 15, and the channel's runs at their
former cost (notes/ci_time.md, section 7).

follower_lag replaces a DC offset row that read 0 mV by construction, since a capacitance-only extraction
cannot move a DC offset. The lag sees the pair's load on A: 5 fF added to A in a scratch copy of the
extracted netlist moved it from 100.4 to 132.0 ns (notes/core_layout.md, section 7).

The planted faults are caught in the same runs. F1, the offset resistors moved into the other source leg of
the comparator (in its schematic and in its layout), is caught by the trip row (-10.20 to -6.83 mV). F2, the
INN follower's current source at half width (schematic and layout), is caught by model_trip (31.8 to 40.5 mV).
F3, the offset resistor routed to the wrong source in the layout alone, is caught by LVS in signoff/leaf.toml.
F4, the width counter left running across pauses, is caught by the logic bench (2 failures). F5, the RET input
of RELEASE's latch taken off RETX (in its schematic and in its layout script), is caught by
release_ret_releases (0 of 7 at tt and ss; at ff the undriven SET node leaks and releases FMI 11 times). F6,
one of the limiter's main shunt gate straps taken to VSS instead of G in its layout script, is caught by LVS
in signoff/leaf.toml. signoff/nutask.toml, signoff/leaf.toml and signoff/macro.toml end with SIGNOFF PASS. The
open items are a case of the model sweep, outside CI (section 2), CI's cost, the bias block's ratio mirrors,
which are not interdigitated (section 7), and the reference range, all in signoff/pending.

With every block drawn and extracted, four runs of `.ci/run` on clean clones with an empty HOME (commits
88c909f, 1b60564, 2865ecd and ed1b22e) took 179.6 to 208.1 core-minutes of user and system time and 28 min
42 s to 33 min 7 s of wall time on 8 cores, as .ci/run prints them. notes/ci_time.md (section 7) lists each
run. Every run gave SIGNOFF PASS for signoff/leaf.toml, signoff/nutask.toml and signoff/macro.toml and 209
passed tests. The cost is about what it was with CORE alone extracted (167.5 to 197.9 core-minutes in five
runs), because the fingers are joined, and the macro's flat frame25 (about 8.4 min on one core) runs beside
the channel's benches. Every run is over the 150 core-minutes that a 2-core machine allows once every block
is extracted, and the last two are over the 30 minutes that CI aims at on 8 cores, so CI's cost stands in
signoff/pending. limiter_step, at 1 ns and reltol 1e-4, is the longest run (about 12 min a corner), and the
trials of coarser steps and looser tolerances that did not hold are in notes/ci_time.md.

## 2. Modes

ISO/IEC 15693-2 lets a reader use 10% ASK at a modulation index (a - b)/(a + b) of 10 to 30%, which is a
dip of 18 to 46% of the carrier, or 100% ASK. The specification's rows cover dips of 25 to 440 mV at the
antenna. The comparator times shallow pauses alone. Deep pauses are taken by RELEASE, whose DEEP sets on
the fall of its fast envelope and whose RET ends the low when the field returns, so the low no longer waits
for the filter to settle. The table below gives, for each mode, the widest range of FMI lows found, with
the run that gave it.

| mode | dip at the antenna | what times the low | FMI low | run |
|---|---|---|---|---|
| 10% ASK, shallow | 25 to 100 mV (weak field) | comparator alone | 8.14 to 10.75 us | model sweep, three corners and silicon RC |
| 10% ASK | 200 mV (weak field) | comparator alone | 9.37 to 10.98 us, 10.98 us a miss at ss with the silicon RC | model sweep |
| 10% ASK, up to an index of 30% | 400 mV to 46% (both fields) | comparator falls, RET ends | 8.98 to 9.50 us | model sweep |
| 10% ASK, index 30% | 46% (weak field) | DEEP or the comparator, RET | 9.35 to 9.36 us | deep_weak46 at ff, CI run, schematic with extracted core |
| 10% ASK, index 30% | 46% (strong field) | DEEP or the comparator, RET | 9.29 to 9.30 us | deep_strong46 at ff, CI run |
| 100% ASK | 100% (weak field) | DEEP or the comparator, RET | 9.76 to 9.90 us | deep_weak100 at ss and ff, CI run |
| 100% ASK | 100% (strong field) | DEEP or the comparator, RET | 9.46 to 9.47 us | deep_strong100 at ff, CI run |

Before RELEASE, FMI stayed low for up to 12.08 us after a 100% pause at the weak field at ss and 11.14 us
after an index of 30% at ff, against 10.94 us (notes/deep_pauses.md). The model sweep (`make sweep`,
doc/model_sweep.rst) runs every depth at three carriers and five corner variants and passes 147 of 150
cases. The three failures are the 200 mV dip at the weak field at ss with the filter's silicon RC, where
neither detector acts and the comparator releases 0.03 to 0.04 us too late (notes/release_gap.md). They
stand in signoff/pending. A 200 mV dip at 2.0 V is an index of 5.3%, below the standard's range.

## 3. Pins

The channel has the pins in the table below.

| pin     | direction | range                   | function                                        |
|---------|-----------|-------------------------|-------------------------------------------------|
| LA, LB  | analog    | 0 to 3.6 V peak         | coil terminals                                  |
| VDD     | supply    | 1.62 to 1.98 V          | 1.8 V rail                                      |
| VSS     | supply    | 0 V                     | ground and substrate                            |
| IREF    | input     | 1.0 uA into the pin     | reference current                               |
| TEST_EN | input     | 1.8 V logic             | high selects test mode                          |
| TIN     | analog    | 0.4 to 1.4 V            | tester pin, drives VB in test mode              |
| FMI     | output    | 1.8 V logic             | low during a pause                              |
| FMI_PAD | output    | 1.8 V logic             | FMI on a pad in test mode, pulled low otherwise |

TIN must be at 0.4 V when TEST_EN rises and at 1.4 V when it falls. Either step the other way moves VB by
up to 1 V while the filter output lags, and FMI then shows a false pause of tens to hundreds of microseconds.
A TEST_EN edge of about 1 ns gives FMI a runt low of a few nanoseconds on entry, while FMI_PAD's 5 pF load
is connected, so the tag logic must ignore FMI as TEST_EN rises.

## 4. Layout of the project

The project is organised as follows.

| path            | contents                                                             |
|-----------------|----------------------------------------------------------------------|
| xschem/         | leaf blocks: limiter, rectifier, bias, hpf, follower_pair, comparator, testmux, release |
| spice/          | CORE and the channel NUTASK, hand-written above the leaf blocks      |
| layout/         | Magic scripts of the leaf cells and the macro, their shared helpers, KLayout script for the pictures |
| model/          | Verilog-A model of the channel (nutask_channel)                      |
| rtl/            | self-test counter (SystemVerilog)                                    |
| flow/           | OpenROAD flow script, configuration and constraints of the counter   |
| benches/        | ngspice decks, the coil fixture, the frame timeline, the test-mode ramp, the release block and threshold benches, the deep-pause frames, the held start; model/ block runs of the model bench; logic/ the counter's reset test and logic bench |
| nutask/         | measurement and extraction code, the model bench and sweep, plotting (Python) |
| tests/          | pytest tests of the measurement code, hand-made cases, planted faults |
| signoff/        | sign-off configurations (channel, drawn leaf cells, macro), locked limits, pending list |
| crossings/      | configuration of the crossing corners, run outside CI                |
| doc/            | datasheet, design review, model sweep, plots                         |
| notes/          | design failures met, with cause and fix                              |

## 5. Use

The project needs the tools listed below the table, Python 3 with the packages of requirements.txt, and
the sign-off command `signoff`, which judges every figure against the locked limits.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, which is not a sign-off.

| command          | what it does                                                                                  |
|------------------|-----------------------------------------------------------------------------------------------|
| `make netlists`  | netlists every leaf block with xschem into build/xschem/                                      |
| `make layout`    | draws every leaf cell in Magic into build/layout/*.gds                                        |
| `make joined`    | extracts each leaf cell with `signoff extract` and joins its parallel fingers into build/joined/ (nutask/fingers.py) |
| `make macro`     | draws the macro NUTASK with its LEF, writes the channel's netlist for its LVS and its flat extraction |
| `make model`     | compiles model/nutask.va with OpenVAF into build/model/nutask.osdi                            |
| `make plot`      | redraws doc/nutask_layout.png and doc/core_layout.png from the GDS with KLayout ($PYTHON_EXE) |
| `make venv`      | puts the Python packages of requirements.txt into a virtual environment outside the clone (VENV, default ~/.cache/nutask/venv) |
| `make demo`      | builds what it needs, simulates the 25 mV burst at tt_1v80_27C from a settled filter, prints its figures and writes build/demo/frame25_tt.png |
| `make test`      | builds the netlists, the layouts, the macro, the model and the venv, runs pytest, runs `signoff run` on each configuration in signoff/ (the macro's beside the others), prints signoff/pending |
| `make trip-plot` | redraws doc/trip_spread.png from the values of the last `signoff run signoff/nutask.toml`      |
| `make flow`      | takes the counter through the stock OpenROAD flow for sky130hd in build/flow and prints its slacks |
| `make plot-selftest` | redraws doc/selftest_layout.png from the flow's GDS                                       |
| `make sweep`     | runs the channel model over depth, carrier and corner on whole reader frames and writes doc/model_sweep.rst (SWEEP_JOBS, default 3) |
| `make crossings` | runs each block's shortest bench at the four crossing corners, outside CI (notes/crossings.md) |

The tools are ngspice, xschem, Magic, Netgen, KLayout, OpenVAF, Icarus Verilog, Yosys and OpenROAD with its
flow scripts in $FLOW_HOME, as installed on the build machine, with the sky130A PDK under $PDK_ROOT.

On a fresh machine `make demo` and `make test` do all the set-up between them. The Python packages go into
the Makefile's virtual environment, because Debian's python3 refuses pip installs, and the targets that run
Python or signoff put it first on PATH. CI (.ci/run) installs the system packages, builds the netlists, the
layout, the model and the venv, then runs `make demo` beside `make test`, fails if either fails, and prints
its wall time and the user and system time of everything it ran.

## 6. Run times

The table below gives the time of one run of each bench at one corner, read from the run folders of the
`signoff run signoff/nutask.toml` named in section 1, where eight runs shared the machine's eight cores with
the runs of signoff/leaf.toml and signoff/macro.toml beside them.

| bench            | time at tt_1v80_27C     | run length                          |
|------------------|-------------------------|-------------------------------------|
| frame25          | about 8.6 min           | 740 us, 2 ns steps, field-on start  |
| frame50          | about 8.8 min           | 740 us, field-on start              |
| frame20          | about 5.2 min           | 440 us, held start                  |
| frame50_limiting | about 5.9 min           | 440 us, held start                  |
| frame400         | about 6.1 min           | 440 us, held start                  |
| deep_weak100, deep_weak46 | about 5 min    | 440 us, held start (at ss and ff)   |
| deep_strong100, deep_strong46 | about 5.8 min | 440 us, held start (at ff)       |
| release          | about 2 min             | 256 us, RELEASE on the bias block, two levels |
| release_threshold | about 2 s              | DC sweep of D, 30 samples a corner  |
| trip             | about 3 s               | no carrier, servoed filter lead     |
| delay            | about 8 s               | two transients                      |
| clamp            | about 2.7 min           | 70 us at 1 ns, twice (both carrier polarities) |
| power            | about 1.7 min           | 150 us, held start                  |
| testmux          | about 9 s               | 1.3 ms, no carrier                  |
| limiter_dc       | about 4 s               | DC sweep of LA                      |
| limiter_step     | about 12 min            | 370 us, 1 ns steps, reltol 1e-4, held start |
| tester_step      | about 18 s              | 12.6 ms, no carrier, 20 steps of TIN |
| noise            | about 1 s               | slow ramp, AC and .noise            |
| model            | about 27 s              | block runs, release block, channel and model ramps |
| logic            | about 19 s              | reset test; 740 us of carrier with d_cosim, no corner |
| flow             | about 2.6 min           | the ORFS flow on two threads, no corner |
| macro_frame25    | about 8 min             | frame25 on the macro's flat extraction (signoff/macro.toml) |
| hpf_corner, follower_step, comparator_delay, rectifier_gain, bias_op, testmux_ron, limiter_held | under 5 s each | leaf blocks alone (signoff/leaf.toml); follower_step also 30 samples at tt |

A held start holds the filter output to VB through start-up and opens the first window at 50 us (70 us for
limiter_step), as notes/ci_time.md describes.

The trip row also runs 30 mismatch samples at each corner. `make crossings` took 22 min of wall time with
five runs at a time and reltol 1e-4 before RELEASE, and its release bench about 2 min at four crossings at
once. `make sweep` took about 17 min with three jobs on a shared machine.

![25 mV burst at tt_1v80_27C](doc/frame25_tt.png)

The plot shows the burst of the 25 mV frame at tt_1v80_27C with every block extracted: the antenna, ENV, the
comparator input and FMI. It was drawn by `make demo`'s plot step (nutask.plot) from a `signoff sim` run of
the demo bench on commit 2d2df25, which is frame25's burst from a filter held through start-up (lows of 8.12
to 9.25 us, modulation 23.38 mV, where frame25 with its field-on start gives 8.16 to 9.09 us and 22.58 mV;
the difference is the scatter of the 2 ns step, notes/ci_time.md, section 4).

![Falling trip over corners and mismatch samples](doc/trip_spread.png)

The falling trip of every mismatch sample of the run named in section 1, drawn by `make trip-plot` (nutask/plot_trip.py)
from that run's values. The model sweep (doc/model_sweep.png, doc/model_sweep.rst) and the routed counter
(doc/selftest_layout.png, `make plot-selftest`) are shown in the datasheet.

## 7. Drawn layout

Each leaf block has a short Magic script in layout/ that places the kit's devices at explicit coordinates and
paints the wiring (CORE's three cells in layout/core.tcl), and `make layout` writes every GDS into
build/layout. The table gives each cell's area as `signoff run signoff/leaf.toml` reports it, with zero DRC
errors in KLayout's deck and Magic's rules and an LVS match for every cell.

| cell | area (um2) | drawing |
|---|---|---|
| limiter | 46991 | LA and LB halves as mirror images, each 5 V shunt in its own p+ ring, held and fast sense PMOS interleaved in one well, the 20 pF hold capacitor as twelve 28.8 um MIM units (notes/limiter_layout.md) |
| rectifier | 3899 | diodes as mirror images at the north-west corner, 5 pF as four 25 um units (notes/small_layout.md) |
| release | 21619 | three device rows with wiring channels, C2 and C3 from one 3.98 um MIM unit, ENVF's diodes at the south-west corner, detector pairs and mirror loads at 16 um2 a device against the threshold spread over mismatch (notes/release_layout.md, section 7) |
| bias | 15608 | mirror rows with tied-off dummies, the VBI bypass as twelve 28.8 um units; the ratio mirrors are side by side, not interdigitated (signoff/pending, bias_mirrors) |
| testmux | 397 | transmission gates and inverter |
| hpf | 4972 | four 25 um MIM units and the res_xhigh_po snake (notes/core_layout.md) |
| follower_pair | 2841 | split followers over interdigitated current sources |
| comparator | 2314 | common-centroid input pair with dummies, offset resistors beside the INN-side source |

The macro NUTASK (layout/nutask.tcl, `make macro`) is 389.0 by 446.9 um (173 860 um2). The coil side
(limiter, rectifier, RELEASE) is its west column, with the antenna and VSS buses on its west edge and an
n-well ring on VDD around the limiter and the rectifier. The bias block, the test mux and CORE are its east
column, and A, VB, INP and INN cross no wire of LA, LB or FMI (notes/macro_layout.md). Magic writes its GDS
and its abstract LEF into build/layout, and `signoff run signoff/macro.toml` checks both.

![The NUTASK macro](doc/nutask_layout.png)

The picture shows the macro, drawn by `make plot` (layout/plot.py with KLayout) from the GDS that `make macro`
writes. The limiter is at the bottom left, with its hold capacitor array beside its shunts, and RELEASE at
the top left.

![Drawn core: filter, follower pair and comparator](doc/core_layout.png)

The second picture shows CORE's three cells, from left to right the filter, the follower pair and the
comparator, also drawn by `make plot`.
