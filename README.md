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
layout yet, and the Verilog-A model and the self-test counter are not built. What is open is listed in
signoff/pending, which CI prints.

## 1. Results

The table below gives the figures of the locked rows and of the project's own rows. Every figure comes from
the schematic (xschem netlists with junction areas and estimated wire loads, no layout). The run that made
each one is named in its last column: CI is `make test`, which runs `signoff run signoff/nutask.toml`, and
`signoff sim` is a single bench run at one corner.

RESULTS_TABLE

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
| benches/        | ngspice decks, the coil fixture and the frame timeline               |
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

The table below gives the CPU time of one run of each bench at one corner, on one core, from `signoff sim`.

RUN_TIMES

![25 mV burst at tt_1v80_27C](doc/frame25_tt.png)

The plot shows the burst of the 25 mV frame at tt_1v80_27C on the schematic, from `make demo`.
