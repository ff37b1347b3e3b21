# NUTASK

NUTASK is the 10% ASK demodulator channel of a battery-less ISO/IEC 15693 tag, built from transistors on
SKY130. It turns the 13.56 MHz coil voltage into FMI, a 1.8 V logic signal that is low during each reader
pause. The coil voltage is limited, peak-detected onto 5 pF, high-pass filtered at 5 kHz and shifted by two
matched PMOS source followers into one comparator. The comparator's weak-inversion NMOS input pair has a
res_high_po resistor in one source leg, so it trips only when its input falls about 10 mV below its idle
value. That preset offset dominates the random one, and FMI rests high whatever the mismatch. All bias comes
from one 1 uA reference current.

```
 LA ─┬──────────────┬─ LIMITER                 TIN ──┐         TEST_EN
 LB ─┤              └─ RECTIFIER ── ENV              │            │
     │                               │        ┌─ TESTMUX ──── VB ─────────┐
 IREF ── BIAS ── NB5, NBIAS, PBIAS, VBI ──────┘   VB = TEST_EN ? TIN : VBI │
                                    ┌──────────── CORE ───────────────────┴──┐
                                    │ HPF: ENV ─C─ A ─R─ VB, clamps on A      │
                                    │ FOLLOWER_PAIR: A → INP, VB → INN        │
                                    │ COMPARATOR: INP, INN → FMI (1.8 V)      │
                                    └──────────────────────┬─────────────────┘
                                              FMI ─────────┴── TESTMUX ── FMI_PAD
```

This is a first cut. Every block is drawn as a schematic and simulated as transistors. CORE is not drawn in
layout yet, and the Verilog-A model and the self-test counter are not built. The limiter holds the steady
strong field but is too slow when that field comes on, so the clamp limit is missed (section 1). What is
open is listed in signoff/pending, which CI prints.

## 1. Results

The table below gives the figures of the locked rows. Every figure comes from
the schematic (xschem netlists with junction areas and estimated wire loads, no layout). The run that made
each one is the CI run of `make test` (`signoff run signoff/nutask.toml`) on a clean clone on
22 December 2026, at the three corners tt_1v80_27C, ss_1v62_m20C and ff_1v98_85C unless a row names one.

| row | limit | figure (least to greatest over the corners) | worst at | status |
|---|---|---|---|---|
| frame25_pauses, frame25_lows | 4 of 4, at most 4 | 4, 4 | tt only | met |
| frame25_low_min | at least 7.94 us | 8.38 us | tt only | met |
| frame25_low_max | at most 10.94 us | 9.23 us | tt only | met |
| frame25_mod | at most 25 mV | 24.48 mV | tt only | met |
| frame50_pauses, frame50_lows, frame50_idle | 4, at most 4, no edge | 4, 4, 0 | every corner | met |
| frame50_low_min | at least 7.94 us | 8.84 to 9.37 us | ff | met |
| frame50_low_max | at most 10.94 us | 9.88 to 10.12 us | ss | met |
| frame50_mod | at most 50 mV | 44.5 to 49.1 mV | ss | met |
| frame400_pauses, frame400_lows, frame400_idle | 4, at most 4, no edge | 4, 4, 0 | every corner | met |
| frame400_low_min | at least 7.94 us | 8.39 to 8.50 us | ff | met |
| frame400_low_max | at most 10.94 us | 9.56 to 9.58 us | ff | met |
| frame400_mod | at least 400 mV | 408 to 433 mV | ff | met |
| trip (falling, with sign) | 5 to 30 mV | 9.06 to 11.24 mV | ff | met |
| trip_mismatch (30 samples a corner) | 5 to 30 mV | 6.60 to 13.16 mV | ff, sample 15 | met |
| delay_fall (10 mV overdrive) | at most 1 us | 0.146 to 0.242 us | ff | met |
| delay_rise (10 mV overdrive) | at most 1 us | 0.152 to 0.159 us | ss | met |
| clamp | at most 3.6 V | 6.40 to 7.78 V | ss | missed, pending (limiter attack) |
| power (27 C) | at most 30 uW | 9.9 to 11.9 uW | ff_1v98_85C, run at 27 C | met |
| model_trip, logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | not built | | pending |
| frame20_pauses (stretch) | 4 of 4 | 4 | tt only | met |

The project's own rows are in the next table, from the same run.

| own row | limit | figure | worst at | status |
|---|---|---|---|---|
| delay_fall3 (3 mV overdrive) | at most 0.5 us | 0.281 to 0.442 us | ff | met |
| frame50_settled (lead A - VB at 350 us) | at most 1 mV | 0.04 to 0.91 mV | ff | met |
| frame400_settled | at most 1 mV | 0.10 to 1.27 mV | ff | missed, pending |
| frame50_limiting pauses, lows | 4, at most 4 | 4, 4 | every corner | met |
| frame50_limiting low_min, low_max | 7.94 to 10.94 us | 8.50 to 9.54 us | ss, tt | met |
| frame400_mod_max | at most 440 mV | 432.8 mV | ss | met |
| testmux_entry (TIN at 0.4 V) | no edge | 0 | tt | met |
| testmux_exit (TIN at 1.4 V) | no edge | 0 | tt | met |

The planted fault F1, the offset resistor moved into the other source leg, is caught by the trip row in the
same run. The verdict of that run is SIGNOFF OPEN: everything that failed is on the pending list, and the
channel is not signed off. CI took 6 min 42 s of wall time on 8 cores.

## 2. Pins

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

## 3. Layout of the project

The project is organised as follows.

| path            | contents                                                             |
|-----------------|----------------------------------------------------------------------|
| xschem/         | leaf blocks: limiter, rectifier, bias, hpf, follower_pair, comparator, testmux |
| spice/          | CORE and the channel NUTASK, hand-written above the leaf blocks      |
| benches/        | ngspice decks, the coil fixture, the frame timeline and the test-mode ramp |
| nutask/         | frame measurement and plotting (Python)                              |
| tests/          | pytest tests of the measurement, planted faults                      |
| signoff/        | sign-off configuration, locked limits, pending list                  |
| doc/            | design review, plots                                                 |
| notes/          | design failures met, with cause and fix                              |

## 4. Use

The project needs ngspice, xschem, the sky130A PDK under $PDK_ROOT, Python 3 with the packages of
requirements.txt, and the sign-off command `signoff`, which judges every figure against the locked limits.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, which is not a sign-off.

| command     | what it does                                                                                  |
|-------------|-----------------------------------------------------------------------------------------------|
| `make demo` | simulates the 25 mV burst at tt_1v80_27C, prints its figures and writes build/demo/frame25_tt.png |
| `make test` | builds the netlists, runs pytest, runs `signoff run` on each configuration in signoff/, prints signoff/pending |

CI (.ci/run) installs what it needs and calls `make test`.

## 5. Run times

The table below gives the CPU time of one run of each bench at one corner.

| bench            | CPU time at tt_1v80_27C | run length                          |
|------------------|-------------------------|-------------------------------------|
| frame25          | about 2.5 min           | 740 us, 2 ns steps                  |
| frame20          | about 3 min             | 740 us                              |
| frame50          | about 3 min             | 740 us                              |
| frame50_limiting | about 2.8 min           | 740 us                              |
| frame400         | about 2.7 min           | 740 us                              |
| trip             | 1.1 s                   | no carrier, servoed filter lead     |
| delay            | 3.1 s                   | two transients                      |
| clamp            | 47 s                    | 70 us, twice (both carrier polarities) |
| power            | about 1.5 min           | 450 us                              |
| testmux          | 4.6 s                   | 1.3 ms, no carrier                  |

Each time is that of one run on one thread (wall time of `signoff sim` on a shared 8-core machine, so
approximate), taken while the blocks were sized. The trip row also runs 30 mismatch samples at each corner.

![25 mV burst at tt_1v80_27C](doc/frame25_tt.png)

The plot shows the burst of the 25 mV frame at tt_1v80_27C on the schematic: the antenna, ENV, the
comparator input and FMI. It was drawn by `make demo`'s plot step from a `signoff sim` run of frame25 that
gave the same figures as CI (shortest low 8.38 us, modulation 24.48 mV).
