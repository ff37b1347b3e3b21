.. ==============================================================================
.. datasheet.rst  NUTASK ASK demodulator channel datasheet
.. ==============================================================================

NUTASK: 10% ASK demodulator channel for ISO/IEC 15693 tags
==========================================================

1. Design
---------

NUTASK is the demodulator channel of a battery-less ISO/IEC 15693 (NFC type 5) tag on SKY130. It takes the
13.56 MHz voltage on the tag coil and gives FMI, a 1.8 V logic signal that is low during each 9.44 us reader
pause. It detects 25 mV of modulation at the antenna and takes 400 mV without a false edge.

The coil voltage is held under 3.6 V by a shunt limiter, peak-detected onto 5 pF by diode-connected 5 V
NMOS devices, high-pass filtered at about 5 kHz, and shifted by two matched PMOS source followers into one
comparator. The comparator's weak-inversion NMOS input pair carries a res_high_po resistor in one source
leg, so it trips only when its input falls about 10 mV below its idle value. That preset offset is about
ten times the random offset of the pair, so FMI rests high in every mismatch sample, and no trim is needed.
Every bias current is mirrored from the 1 uA reference on IREF. A test mux lets a tester drive the
filter's reference VB through TIN, and a self-test counter clocked by the carrier counts and times the
pauses in test mode.

Deep pauses (100% ASK, or 10% ASK at a modulation index of up to 30%) are taken by a release path. Two
small 5 V diodes charge a fast envelope ENVF of its own, and a capacitive divider passes 0.54 of each ENVF
step to a node D that relaxes to its rest level within 2 to 4 us. DEEP is set when D falls about 0.1 V
below rest and RET when it rises about 60 mV above it. FMI is low while the comparator's output is low or
DEEP is set, and RET seen while FMI is low holds FMI high until the comparator returns, so a deep pause ends
when the field comes back rather than when the filter has settled. Pauses of up to 100 mV set neither
detector.

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - block
     - function
     - view
   * - limiter
     - held shunt pair on a 20 pF hold and a fast shunt pair, both sensed by 5 V PMOS devices against VDD
     - xschem schematic
   * - rectifier
     - peak detector onto 5 pF with a 0.2 uA discharge sink
     - xschem schematic
   * - bias
     - mirrors from IREF and the VBI reference (about 0.5 V)
     - xschem schematic
   * - hpf
     - 5 pF MIM from ENV to A, res_xhigh_po from A to VB, clamps on A
     - schematic and Magic layout
   * - follower_pair
     - PMOS followers A to INP and VB to INN, each in its own n-well
     - schematic and Magic layout
   * - comparator
     - preset-offset comparator with 4 mV hysteresis and a 1.8 V output stage (CMP)
     - schematic and Magic layout
   * - release
     - fast envelope, DEEP and RET detectors and the latch that makes FMI from CMP
     - xschem schematic
   * - testmux
     - VB = TEST_EN ? TIN : VBI, FMI to FMI_PAD in test mode
     - xschem schematic
   * - selftest
     - pause counter and width timer, clock-gated by TEST_EN
     - SystemVerilog, placed and routed on sky130_fd_sc_hd
   * - nutask_channel
     - continuous-time Verilog-A model of the channel
     - Verilog-A (OpenVAF)

2. Pins
-------

The channel has the pins in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 26 48

   * - pin
     - direction
     - range
     - function
   * - LA, LB
     - analog
     - 0 to 3.6 V peak, differential
     - coil terminals
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - 1.8 V rail
   * - VSS
     - supply
     - 0 V
     - ground and substrate
   * - IREF
     - input
     - 1.0 uA into the pin
     - reference current from the tag's bias generator
   * - TEST_EN
     - input
     - 1.8 V logic
     - high selects test mode
   * - TIN
     - analog
     - 0.4 to 1.4 V
     - tester pin, drives VB in test mode
   * - FMI
     - output
     - 1.8 V logic
     - low during a pause, to the tag logic
   * - FMI_PAD
     - output
     - 1.8 V logic
     - FMI on a pad in test mode, pulled low otherwise

The self-test counter has the ports in the table below. Its outputs are read by the tag's test access.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - port
     - direction
     - function
   * - carrier
     - input
     - the 13.56 MHz carrier as a logic clock
   * - test_en
     - input
     - TEST_EN; opens the clock gate, and holds the counter in reset while low
   * - fmi
     - input
     - FMI, taken through a two-flop synchroniser
   * - clear
     - input
     - clears the count and the widths, through a two-flop synchroniser
   * - pauses[7:0]
     - output
     - pauses seen since reset or clear, saturating at 255
   * - width_last[7:0]
     - output
     - carrier cycles of the last low of FMI, saturating at 255
   * - width_shortest[7:0]
     - output
     - the shortest low since reset or clear; 255 when none
   * - width_longest[7:0]
     - output
     - the longest low since reset or clear; 0 when none

3. Operating conditions
-----------------------

Every figure in this datasheet is taken at the three corners in the table below. The limiter and the
filter were also run at four crossing corners (section 6).

.. list-table::
   :header-rows: 1
   :widths: 20 14 12 12 42

   * - corner
     - process
     - VDD
     - temperature
     - poly resistors and MIM capacitors
   * - tt_1v80_27C
     - typical
     - 1.80 V
     - 27 C
     - nominal
   * - ss_1v62_m20C
     - slow
     - 1.62 V
     - -20 C
     - high
   * - ff_1v98_85C
     - fast
     - 1.98 V
     - 85 C
     - low

The benches drive the antenna through a coil of 2.0 uH with Q = 30 (5.11 kohm in parallel), tuned to
13.56 MHz with the channel's own capacitance, and the tag's power-path pair of cross-coupled 5 V NMOS
devices. The drive is the coil's induced current with 0.5 us edges. A weak field gives 2.0 V peak at the
antenna with the limiter idle, and a strong field adds 20 mA peak to the 0.70 mA that gives 3.6 V
unloaded. IREF comes from 100 Mohm with 0.2 pF. FMI drives a sky130_fd_sc_hd__inv_1 and 10 fF, and
FMI_PAD drives 5 pF.

4. Results at every corner
--------------------------

The figures in this section come from `signoff run signoff/nutask.toml` on 23 December 2026 on commit
2d2df25 (8 cores), `signoff run signoff/leaf.toml` and `signoff run signoff/macro.toml` on the same design,
and the CI run that the README names gave the same verdicts. Every leaf block is simulated as extracted from
its layout (capacitance only, with each cell's parallel fingers joined into one device), and so is the kit
inverter that loads FMI. The model row compares the Verilog-A model with that same netlist. frame25 and
frame50 start at field on, with the idle window at 350 us. The other frames, limiter_step and power start
from a filter held through start-up by a bench element, with the first window at 50 to 70 us.

The specification's rows are given in the table below. frame25 and the stretch row frame20 hold at the
typical corner alone. The power bench runs each corner's process and supply at 27 C.

==================================  =================  =====  =====  =====  ====
figure                              limit              tt     ss     ff     unit
==================================  =================  =====  =====  =====  ====
frame25 pauses seen, FMI lows       4 of 4, at most 4  4
frame25 shortest FMI low            at least 7.94      8.16                 us
frame25 longest FMI low             at most 10.94      9.09                 us
frame25 modulation at the antenna   at most 25         22.58                mV
frame50 pauses seen, FMI lows       4 of 4, at most 4  4      4      4
frame50 shortest FMI low            at least 7.94      9.30   9.38   9.11   us
frame50 longest FMI low             at most 10.94      10.09  10.11  9.98   us
frame50 modulation                  at most 50         45.0   45.6   45.2   mV
frame50 edges in the idle window    0                  0      0      0
frame400 pauses seen, FMI lows      4 of 4, at most 4  4      4      4
frame400 shortest FMI low           at least 7.94      9.23   9.16   9.31   us
frame400 longest FMI low            at most 10.94      9.43   9.41   9.45   us
frame400 modulation                 at least 400       403.8  405.1  410.1  mV
frame400 edges in the idle window   0                  0      0      0
falling trip, no mismatch           5 to 30            10.18  11.28  9.07   mV
delay, 10 mV overdrive, falling     at most 1          0.166  0.151  0.196  us
delay, 10 mV overdrive, rising      at most 1          0.193  0.194  0.182  us
antenna peak, 20 mA excess drive    at most 3.6        3.29   3.20   3.40   V
rail power at 27 C                  at most 30         12.5   11.3   13.7   uW
model trip against the channel      at most 3          0.075  0.101  0.074  mV
20 mV burst, pauses seen (stretch)  4 of 4             4
==================================  =================  =====  =====  =====  ====

The falling trip of 30 mismatch samples at each corner (trip_mismatch, 5 to 30 mV) lies within 8.31 to
14.08 mV at tt, 9.34 to 15.24 mV at ss and 7.19 to 12.94 mV at ff. The plot below gives every sample; it is
drawn by `make trip-plot` (nutask/plot_trip.py) from the values of the same run.

.. image:: trip_spread.png
   :width: 70%

The project's own rows, from the same run, are given in the table below.

================================================  =============  =====  =====  =====  ====
figure                                            limit          tt     ss     ff     unit
================================================  =============  =====  =====  =====  ====
delay, 3 mV overdrive                             at most 0.5    0.321  0.286  0.381  us
filter lead at 350 us, weak field                 at most 1      0.12   0.30   0.19   mV
filter lead, held start, strong                   at most 1      0.05   0.34   0.14   mV
frame50_limiting shortest low                     at least 7.94  8.94   8.96   8.89   us
frame50_limiting longest low                      at most 10.94  9.34   9.22   9.40   us
frame400 modulation, upper bound                  at most 440    403.8  405.1  410.1  mV
weak-field carrier level                          own corner     1.920  1.933  1.904  V
limiter held threshold (DC)                       2.2 to 2.9     2.592  2.490  2.686  V
fast threshold above held                         at least 0     0.125  0.116  0.134  V
fast path 20 mA point                             at most 3.4    2.803  2.685  2.925  V
limiter step, antenna peak                        at most 3.6    3.28   3.19   3.39   V
limiter step, ENV wander                          at most 0.3    0.040  0.030  0.073  mV
noise margin (trip over total noise)              at least 7.5   45.8   69.3   40.5
offset resistors' input noise                     at least 1     28.4   26.4   25.7   uV
tester's DC step search                           5.04 to 30.2   11.0   12.0   10.0   mV
test mode entry, TIN at 0.4 V, 20 ns edge, edges  0              0      0      0
test mode exit, TIN at 1.4 V, 20 ns edge, edges   0              0      0      0
================================================  =============  =====  =====  =====  ====

The carrier level's bounds are 3% either side of each corner's level with the limiter's gates held at VSS
(1.904 to 2.021 V at tt, 1.910 to 2.027 V at ss, 1.895 to 2.011 V at ff), taken on the schematics. The drawn
antenna side adds capacitance on LA and LB and detunes the coil by about 1.7%, so the extracted levels sit
0.5 to 0.8% above the lower bounds.

The rows of the release path are given in the table below, from the same run. The release bench runs
RELEASE on the bias block with ideal coil voltages at every corner. The deep-pause frames run the channel on
the frame timeline with four pauses, where they bind: 100% at the weak field at ss and ff, and an index of
30% at the weak field and both depths at the strong field at ff. Each gives four pauses seen, four lows and
no edge in the idle window.

=======================================  =============  =====  =====  =====  ====
figure                                   limit          tt     ss     ff     unit
=======================================  =============  =====  =====  =====  ====
DEEP or RET, steady or dips to 100 mV    0              0      0      0
DEEP after the falling point, latest     at most 1.2    0.66   0.73   0.59   us
RET after the rising point, latest       at most 1.2    0.85   0.99   0.73   us
RET after the rising edge begins         at least 0     0.63   0.71   0.61   us
FMI released by RET, of seven pauses     7              7      7      7
release block current at rest            at most 1.5    0.80   0.81   0.93   uA
100%, weak field, lows                   7.94 to 10.94         9.85   9.76   us
                                                               10.10  9.88   us
index 30%, weak field, lows              7.94 to 10.94                9.38   us
                                                                      9.59   us
100%, strong field, lows                 7.94 to 10.94                9.31   us
                                                                      9.38   us
index 30%, strong field, lows            7.94 to 10.94                9.20   us
                                                                      9.28   us
=======================================  =============  =====  =====  =====  ====

The release bench's seven weak pauses are dips of 25, 50 and 100 mV, an index of 30%, two of 100% and an
index of 10% (an 18% dip). The detector thresholds over 30 mismatch samples at each corner, from the
release_threshold bench in the same run, are given in the table below. Each bound is a figure of the release
bench at that corner on the schematic, D's largest fall and rise in and after the dips of up to 100 mV,
ripple included, and its rise after the 18% dip with RET's kick taken off; the extracted block's figures
(32.7 to 37.1 mV, 34.9 to 35.5 mV and 117.5 to 121.9 mV) are each less strict, so the bounds stand.

=====================================  =======  ==============  ==============  ==============  ====
figure                                 bound    tt              ss              ff              unit
=====================================  =======  ==============  ==============  ==============  ====
DEEP below rest, least to greatest     above    85.5 to 110.5   94.5 to 124.5   75.5 to 97.5    mV
DEEP's bound, D's largest fall                  36.03           37.74           33.89           mV
RET above rest, least to greatest      between  51.5 to 64.5    56.5 to 70.5    44.5 to 57.5    mV
RET's lower bound, D's largest rise             36.05           35.98           34.99           mV
RET's upper bound, rise after 18%               102.27          105.43          96.60           mV
=====================================  =======  ==============  ==============  ==============  ====

Each frame row gives its shortest low above its longest. Before the release path, a 100% pause at the weak
field left FMI low for up to 12.08 us at ss and an index of 30% for 11.14 us at ff.

The drawn leaf cells are also held alone, extracted, by `signoff run signoff/leaf.toml`, with zero DRC
errors and an LVS match for each. The figures are given in the table below.

==================================  ==============  =====  =====  =====  ======
figure                              limit           tt     ss     ff     unit
==================================  ==============  =====  =====  =====  ======
filter time constant (hpf_rc)       20.8 to 46      33.99  43.62  25.74  us
follower lag, INP behind INN        at most 318     100.4  102.4  102.2  ns
follower mismatch, sigma (30)       at most 1.33    0.880                mV
follower gain                       at least 0.95   0.994  0.993  0.994
comparator delay, 10 mV, falling    at most 1       0.167  0.155  0.195  us
rectifier gain                      0.75 to 0.95    0.848  0.844  0.852
rectifier droop, carrier off        25 to 60        37.8   33.6   42.8   mV/us
bias block current from VDD         at most 3       1.41   1.42   1.39   uA
VBI                                 0.38 to 0.62    0.517  0.573  0.452  V
test mux, TIN to VB at mid-rail     at most 400     10.5   194.1  2.9    kohm
test mux, FMI to FMI_PAD            at most 100     3.86   59.2   1.07   kohm
RELEASE, DEEP after falling point   at most 1.2     0.66   0.73   0.59   us
RELEASE, RET after rising point     at most 1.2     0.85   0.99   0.73   us
RELEASE, FMI released by RET        at least 7      7      7      7
limiter held threshold, ideal bias  2.2 to 2.9      2.666  2.574  2.764  V
==================================  ==============  =====  =====  =====  ======

The follower lag is the difference of the first moments of INP's and INN's responses to one 10 mV rise of
VBI, which reaches A through the filter resistor, so it grows with the pair's load on A. It replaces a DC
offset row that a capacitance-only extraction could not move. The macro's own row, frame25 at tt on its flat
extraction, which includes the coupling between the antenna straps and the filter, gave four pauses seen,
four lows of 8.17 to 9.12 us and 22.21 mV at the antenna (`signoff run signoff/macro.toml`, SIGNOFF PASS with
DRC, LVS and the LEF check).

The planted faults are listed in the table below. Each is a patch that signoff applies to a copy of the
project, and each was caught in the runs named at the start of this section.

=====  ===============================================================  ===================================
fault  slip                                                             caught by
=====  ===============================================================  ===================================
F1     offset resistors in the other source leg, both views             trip: -10.20 to -6.83 mV
F2     INN follower's current source at half width, both views          model_trip: 31.8 to 40.5 mV
F3     offset resistor routed to the wrong source, layout only          LVS of the comparator
F4     width counter not restarted when a pause starts                  logic bench: 2 failures
F5     latch's RET input taken off RETX, both views of RELEASE          release_ret_releases: 0 at tt, ss
F6     one main shunt's gate strap on VSS, limiter layout only          LVS of the limiter
=====  ===============================================================  ===================================

Under F5 the SET node has no driver while FMI is low, because the patch takes both devices of the RET input
off RETX. At ss and tt FMI is never released by RET, and at ff the node's leakage released it 11 times,
which the row (at least 7) does not catch there.

F2 moves the channel's trip by more than the plan's 15 to 21 mV, while the comparator's own trip moves by
under 0.1 mV, and the model, which carries no follower offset, stays where it was.

5. Limiter and filter
---------------------

The limiter compares each coil terminal with VDD + \|Vtp\| through a 5 V PMOS sense device whose gate is on
VDD. Its held path passes the excess of a 20/1 sense device's current over a reference IH of about 1.5 uA
into a 20 pF MIM hold capacitor on the gate G of the main shunts, bled by about 8 nA, so that G holds through
a pause. Its fast path drives a second shunt pair from a 200/1 sense device into 5 kohm, with no hold, and
takes the field-on transient within a quarter carrier cycle. Both thresholds come from the same kind of
device, so they track over corners and supply.

The DC thresholds of the limiter are given in the table below, from the limiter_dc bench of the run named in
section 4 (extracted).

==============================  =====  =====  =====  =================  ====
threshold (antenna, LA to VSS)  tt     ss     ff     ff at 1.62 V       unit
==============================  =====  =====  =====  =================  ====
held path passes IH             2.592  2.490  2.686  2.327              V
fast path draws 100 uA          2.717  2.606  2.820                     V
fast path draws 20 mA           2.803  2.685  2.925                     V
==============================  =====  =====  =====  =================  ====

With 20 mA of excess drive the antenna peaks at 3.20 to 3.40 V at field on and after a 100% pause (clamp
row), and at 3.56 V at ss with 1.98 V (own row clamp_high_supply). The limiter_step bench shows no limit
cycle: ENV wanders by 0.03 to 0.07 mV in the quiet windows before its drive steps of +10% and -10%, after
which G follows at the bleed's rate. With the weak field the carrier level is 1.8 to 2.5% below the level
with the limiter's gates held at VSS on the schematics (frame50_carrier rows, 3% either side). About 1.7% of
that is the drawn antenna side's capacitance, which detunes the coil, and the rest is the idle limiter's
compression.

The filter's time constant is given in the table below. The simulated figures are from the hpf_corner bench
of `signoff run signoff/leaf.toml` named in section 4, on the extracted filter. ngspice's res_xhigh_po has
no temperature coefficient, so the silicon figures are estimated by hand with its -2.5e-3/K from 27 C.

====================  =====  =====  =====  ====
filter time constant  tt     ss     ff     unit
====================  =====  =====  =====  ====
simulated, extracted  33.99  43.62  25.74  us
on silicon, by hand   33.99  48.74  22.01  us
====================  =====  =====  =====  ====

On silicon the slow corner's time constant leaves the plan's 20.8 to 46 us by 2.7 us. A longer time
constant loses less of each pause, and it slows the filter's settling after field on. frame50 and frame400
were run once at ss_1v62_m20C with the filter resistor lengthened by 11.75% (L = 957.7 um, a scratch copy
simulated from the schematics, `signoff sim ... --schematic`): the lead at 350 us, where the idle window
opens, read 0.38 mV and 0.97 mV against the own rows' 1 mV, and every frame row was met (shortest low 9.39
and 8.87 us). The strong field is the one with little margin there. The model sweep (section 8) reruns the
slow and fast corners with the silicon time constant. Every pause is still seen once, and every low is
within 9.44 +- 1.5 us except the 200 mV dip at the weak field at ss, 0.03 to 0.04 us too long (section
12).

6. Crossing corners
-------------------

Each block's shortest bench was run once, outside CI, at the four crossings of the specification's ranges:
slow and cold at 1.98 V (ss_1v98_m20C), fast and hot at 1.62 V (ff_1v62_85C), and slow transistors with fast
passives and the reverse at the locked supplies. The runs are `make crossings` (crossings/crossings.toml,
with the extracted core and reltol 1e-4), and every figure is in the crossings note.

Every row held at the crossings is met there. The weak-field carrier level at ss_1v62_m20C_rc_low, which
once read above the old upper bound of frame50_carrier_ss, reads 1.9796 V with RELEASE in place, inside
the bounds taken with the limiter's capacitance in the tank (section 5 and the crossings note). The release
bench meets every row at the four crossings, with RET 27.8 mV above D's rise after a 100 mV dip at
ss_1v62_m20C_rc_low, its least margin. The highest clamp figure at a crossing is 3.553 V at ss_1v98_m20C, and
the held threshold at ff_1v62_85C is 2.312 V; both are kept as own rows at the locked corners run at the
other supply. The other benches were not run again at the crossings with RELEASE in place.

7. Noise
--------

The noise figures are an estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in a transient. The noise bench biases the followers and the comparator at rest, as in
the channel, and refers the total noise at the comparator's first-stage output (100 Hz to 100 MHz) to the
filter output through the gain at 100 Hz. VBI's noise is taken as reaching the comparator at every
frequency, which overstates it below the filter corner. The filter's kT/C noise is added by hand, because
ngspice's res_xhigh_po makes none: a lone res_xhigh_po of the filter's size gives 0.6% of its thermal noise
in the same deck, while a lone res_high_po of the offset resistor's size gives all of it. The figures in the
table below are from the noise bench of the run named in section 4 (every block extracted).

============================================  =====  =====  =====  ======
figure                                        tt     ss     ff     unit
============================================  =====  =====  =====  ======
falling trip at the filter output (ramp)      10.27  11.40  9.20   mV
gain, filter output to first-stage output     8.50   3.59   10.68
input-referred noise, followers, comparator   222.1  162.3  225.0  uV rms
of which the two offset resistors             28.4   26.4   25.7   uV rms
filter kT/C with 5 pF, by hand                28.8   26.4   31.5   uV rms
total                                         224.0  164.5  227.2  uV rms
margin, trip over total                       45.8   69.3   40.5   sigma
============================================  =====  =====  =====  ======

The idle window is 100 us, and the noise bandwidth at the first-stage output is under 10 MHz, so the window
holds at most about 1000 independent tries. A margin of 7.5 sigma keeps the false edges under 1e-9 a window,
and the channel has more than 40. With the lowest falling trip of the 90 mismatch samples (5.83 mV at ff)
in place of the nominal one, the margin is still about 25 sigma.

8. Model
--------

The Verilog-A model nutask_channel (model/nutask.va, compiled by OpenVAF) is a continuous-time chain with
no events. A smooth diode charges 5 pF against the droop current, the high-pass takes its RC and passband
gain from the filter's block run, the followers apply their measured gain to A - VB, and the comparator's
state integrates comp_rate * tanh(overdrive / comp_slope) between soft walls at 0 and 1, so its delay grows
as the overdrive falls. The hysteresis is a smooth positive-feedback term that moves the threshold as the
state passes its middle. The release path follows the comparator: a second smooth diode charges ENVF
against its own droop, D is the high-pass of the coupling times ENVF about VMD with its lag time constant,
DEEP and RET are states like the comparator's that kick D as they set, and a latch state with positive
feedback makes FMI by the release block's rule. The limiter is not modelled, so the antenna's level is set
by the stimulus. The model's ports are la, lb, test_en, tin, fmi, a and vb, in that order.

The model bench (python3 -m nutask.model) runs the blocks on the transistors at its corner (every block
extracted from its layout), extracts the model's
parameters, and
compares the model's falling trip with the whole channel's on the same test-mode ramp, both at the filter
output. The figures in the table below are from the model bench of the run named in section 4.

==========================================  ======  ======  ======  =====
figure                                      tt      ss      ff      unit
==========================================  ======  ======  ======  =====
channel's falling trip at A - VB            10.260  11.366  9.140   mV
model's falling trip at A - VB              10.185  11.265  9.214   mV
error (model_trip, at most 3)               0.075   0.101   0.074   mV
comparator's own falling trip               10.18   11.27   9.23    mV
comparator's own hysteresis                 4.25    4.52    3.70    mV
comparator delay, 10 mV, circuit            0.155   0.145   0.180   us
model delay, 10 mV                          0.153   0.144   0.176   us
comparator delay, 3 mV, circuit             0.300   0.269   0.345   us
model delay, 3 mV                           0.292   0.264   0.335   us
follower gain                               0.9938  0.9935  0.9939
filter RC, loaded by the followers          34.36   43.98   26.12   us
rectifier incremental gain                  0.850   0.845   0.853
envelope droop with no carrier              50.4    45.3    56.0    mV/us
ENVF droop with no carrier                  749     713     789     mV/us
share of an ENVF step on D                  0.527   0.538   0.512
lag time constant of D                      3.41    4.43    2.57    us
DEEP trip on D, slow ramp                   118.2   134.9   100.0   mV
RET trip on D, slow ramp                    86.8    93.4    78.8    mV
==========================================  ======  ======  ======  =====

The model's trip point agrees with the circuit's to 0.1 mV, against the specification's 3 mV, and its
delays to within 3%. The rectifier's incremental gain is 0.85 and its droop 45 to 56 mV/us, above the plan's
0.77 and 40 mV/us, because the discharge sink runs at about 0.25 uA. The model takes the measured figures.

`make sweep` runs the model over whole ISO/IEC 15693 reader frames in 1-out-of-4 coding (start of frame,
three data bytes and end of frame, 15 pauses) on carriers of 13.553, 13.56 and 13.567 MHz, at each corner's
parameters and at the slow and fast corners with the silicon time constant. The antenna follows the
reader's envelope through the coil's 0.70 us envelope. The weak field (2.0 V) takes dips of 25 to 400 mV,
46% and 100%, and the strong field (3.3 V) 400 mV, 46% and 100%. 147 of the 150 cases detect every pause
once within 9.44 +- 1.5 us with no other edge. Pauses of 400 mV or deeper give lows of 8.98 to 9.99 us at
either field. The three failures are a 200 mV dip at the weak field at ss with the silicon time constant,
10.97 to 10.98 us against 10.94 us, where neither detector acts and the comparator releases late; they are
listed as open (section 12). The model sweep page (doc/model_sweep.rst) gives every case, and the plot
below its widths.

.. image:: model_sweep.png
   :width: 80%

9. Self-test counter
--------------------

The self-test counter (rtl/selftest.sv) is clocked by the carrier through a latch clock gate that TEST_EN
opens, so outside test mode its registers see no clock edge and it draws mostly leakage. While TEST_EN is
low it is held in reset, and the reset is released on the second gated edge. FMI and CLEAR each pass a two-flop synchroniser.
A pause is counted when the synchronised FMI falls, and its width is the number of carrier cycles in which
FMI was sampled low. The width register starts at zero after reset and after a clear, so a low already under
way when the clear is released is neither timed nor recorded. The count and the widths saturate at 255.

The counter is checked by one command bench (benches/logic/run) with no corner. A plain Icarus reset test
starts four counters from unknown and floating inputs and counts every unknown output bit after reset. The
logic bench runs the counter through ngspice's d_cosim code model with Icarus, on the channel model at its
typical parameters, through the tester's sequence: entry with TIN at 0.4 V, the clear, a burst of four 50 mV
pauses, the read, and exit. The bench takes its expected counts from the pauses in its own stimulus. The
figures of the last CI run are given in the table below.

=========================================  =============  ==========
figure                                     result         expected
=========================================  =============  ==========
unknown output bits after reset (Icarus)   0              0
pauses counted in the burst                4              4
width_last, width_shortest, width_longest  131, 125, 132  108 to 148
gated clock edges with TEST_EN low         0              0
failures                                   0              0
=========================================  =============  ==========

The counter is taken through the stock OpenROAD flow for sky130hd by flow/run_flow.sh, with the slow and fast
Liberty corners, and timed after routing at each corner with a 5% derate. The clock tree is built behind the
clock gate only, so that no clock buffer switches outside test mode. The figures in the table below are from
the flow bench of the last CI run, with the area and power from the flow's reports.

==============================================  ============  ============
figure                                          slow corner   fast corner
==============================================  ============  ============
Liberty                                         ss_100C_1v60  ff_n40C_1v95
worst setup slack, 73.75 ns clock, 5% derate    21.48 ns      21.76 ns
worst hold slack, 5% derate                     0.222 ns      0.104 ns
power in test mode, default activity            25.8 uW       35.4 uW
power outside test mode                         2.19 uW       0.45 uW
==============================================  ============  ============

Detailed routing left no violation. The routed counter holds 48 sequential cells (47 flip-flops and the
enable latch) in 3039 um2 of cells, 51% of its 81.5 um square die. Outside test mode it draws mostly
leakage (1.88 uW of the 2.19 uW at the slow corner), the rest being the clock gate's input on the running
carrier, which is small beside the channel's 10.0 to 12.1 uW from the rail. The power in test mode takes
the tool's default switching activity at 13.56 MHz, not a simulated workload.

.. image:: selftest_layout.png
   :width: 40%

10. Tester procedure
--------------------

The channel is tested in two steps: a forced DC step on TIN gives the falling trip point, and a pulse test
read from the self-test counter shows that real pauses are detected and timed. In test mode the test mux
connects TIN to VB, the filter's reference, and FMI to FMI_PAD. A step on TIN moves VB at once while A
follows it with the filter's time constant, so the step appears at the comparator as a filter lead
A - VB of minus the step, which then decays.

10.1 Entering and leaving test mode
'''''''''''''''''''''''''''''''''''

TIN must be at 0.4 V when TEST_EN rises. A TEST_EN edge of about 1 ns gives FMI a runt low of a few
nanoseconds on entry, while FMI_PAD's 5 pF load is connected, so the tag logic must ignore FMI as TEST_EN
rises. Entry can still leave one false pause while the filter settles, so the counter is cleared once
FMI_PAD has been high for 100 us. To leave test mode, TIN is raised to 1.4 V, which holds FMI low until A
has followed it (up to about 250 us on silicon), and TEST_EN is lowered once FMI_PAD is high again. Leaving
with TIN below VBI instead gives a false pause of 120 to 180 us on FMI. The counter must therefore be read
before TIN is raised, since the rise of TIN is itself counted as a pause.

10.2 Trip point by a forced DC step
'''''''''''''''''''''''''''''''''''

1. Apply VDD and IREF with no field. Set TIN to 0.4 V and raise TEST_EN.
2. Wait 600 us, over ten of the longest filter time constants on silicon, with FMI_PAD high.
3. Step TIN up by S from 0.4 V with an edge under 1 us and hold it for 300 us. If FMI_PAD falls, S is past
   the falling trip. Return TIN to 0.4 V and wait 300 us before the next step.
4. Raise S from 6 mV in 0.5 mV steps. The smallest S that sets FMI_PAD low is the falling trip at the
   filter output, and every larger S must set it low too.

The specification's 5 to 30 mV at the comparator input is 5.04 to 30.2 mV of step through the follower gain
of 0.993. The tester_step bench runs this sequence and finds 11.0, 12.0 and 10.0 mV at tt, ss and ff (last
CI run), which is 0.65 to 0.87 mV above the trip bench's figure referred to the filter output: the lead
decays while the comparator answers a small overdrive, and the 0.5 mV resolution adds up to 0.5 mV more.
Allowing 1.4 mV for both, a part whose step reads 6.5 to 30.2 mV meets the specification's row.

10.3 Pulse test from the counter
''''''''''''''''''''''''''''''''

1. Apply the weak field (2.0 V peak at the antenna), whose carrier clocks the counter. Set TIN to 0.4 V,
   raise TEST_EN and wait 600 us.
2. Pulse CLEAR high for at least 1 us once FMI_PAD has been high for 100 us.
3. Send a burst of four pauses at 10% ASK with 25 or 50 mV of modulation at the antenna, at 1-out-of-4
   spacing with the symbols 00, 11, 00 and 01. The burst holds the shortest gap between pauses (9.44 us)
   and a long one (122.7 us).
4. Read the counter while TIN is still at 0.4 V. It must hold 4 pauses, and the shortest and the longest
   width must lie within 108 to 148 carrier cycles, which is 9.44 +- 1.5 us at 13.56 MHz. The synchroniser
   delays both edges of FMI alike, so it moves a width by one cycle at most.
5. Leave test mode as in section 10.1.

The logic bench runs this sequence on the channel model with a 50 mV burst and reads 4 pauses and widths of
125 to 132 cycles (last CI run).

11. Layout
----------

Every leaf block is drawn in Magic by a short script in layout/ with the kit's device generators and painted
wiring, and the macro NUTASK places the eight cells and wires the channel (layout/nutask.tcl). The macro is
389.0 by 446.9 um. The table gives each cell's area from `signoff run signoff/leaf.toml`, where every cell
has zero DRC errors in KLayout's deck and Magic's rules, matches its schematic and is extracted with
capacitance only.

=============  ==========
cell           area (um2)
=============  ==========
limiter        46991
release        21619
bias           15608
hpf            4972
rectifier      3899
follower_pair  2841
comparator     2314
testmux        397
=============  ==========

The macro's pins lie on its edge. The table gives each pin's shape from the LEF that Magic writes
(build/layout/nutask.lef, origin at the macro's lower left corner).

=========  =====  ====================================
pin        layer  shape (x1, y1 to x2, y2 in um)
=========  =====  ====================================
LA         met5   0.00, 166.75 to 3.00, 283.51 (west)
LB         met4   0.00, 20.00 to 5.05, 24.00 (west)
VSS        met4   0.00, 0.00 to 9.65, 4.00 (west)
VDD        met4   377.59, 138.50 to 389.00, 139.50 (east)
IREF       met4   309.09, 136.00 to 389.00, 137.00 (east)
FMI_PAD    met4   362.30, 183.70 to 389.00, 184.70 (east)
TIN        met4   351.10, 196.50 to 389.00, 197.50 (east)
TEST_EN    met4   348.30, 199.70 to 389.00, 200.70 (east)
FMI        met5   382.80, 378.78 to 384.40, 446.93 (north)
=========  =====  ====================================

The LA shape is the part of the antenna bus that the LEF gives as the pin; the bus runs along the whole west
column. The coil side (limiter, rectifier, RELEASE) is the west column, with an n-well ring on VDD around the
limiter and the rectifier, and the bias block, the test mux and CORE are the east column, where A, VB, INP
and INN cross no wire of LA, LB or FMI (notes/macro_layout.md). The picture below is drawn by `make plot`
from the macro's GDS.

.. image:: nutask_layout.png
   :width: 70%

CORE's three cells are shown below, from left to right the filter (four 25 um MIM units and the
res_xhigh_po snake), the follower pair over its interdigitated current sources, and the comparator with its
common-centroid input pair and dummies and the offset resistors beside the INN-side source.

.. image:: core_layout.png
   :width: 90%

The burst of the 25 mV frame at tt_1v80_27C with every block extracted is plotted below: the antenna, ENV,
the comparator input and FMI. It is drawn by `make demo` (nutask/plot.py) from a `signoff sim` run of the
demo bench on commit 2d2df25, the burst of frame25 from a filter held through start-up (shortest low 8.12 us,
longest 9.25 us, 23.38 mV, where frame25 in the run of section 4 gives 8.16 us, 9.09 us and 22.58 mV).

.. image:: frame25_tt.png
   :width: 90%

12. Open items
--------------

signoff/pending, which CI prints, holds what is not met. It holds only items of the project's own keys, and
the channel's, the leaf cells' and the macro's configurations give SIGNOFF PASS. The open items at the last
change of this datasheet are given in the table below.

================================  ========================================================================
item                              state
================================  ========================================================================
sweep_weak_200mv_ss_silicon_rc    model sweep, outside CI: 10.97 to 10.98 us against 10.94 us for a 200 mV
                                  dip at the weak field at ss with the filter's silicon RC; one attempt;
                                  the sweep was not run again on the extracted layouts
ci_cost                           .ci/run on 8 cores against 120 core-minutes and 20 min (150
                                  core-minutes once every block is extracted); figures in the README
bias_mirrors                      the ratio mirrors of the bias block side by side with dummies, not
                                  interdigitated; their output devices lie in other cells
reference_range                   IREF of 0.8 to 1.2 uA, its converter, rows and F7 not built
================================  ========================================================================

`make crossings` was not run again on the extracted layouts; notes/crossings.md gives its last run, on the
schematics of the blocks then not drawn.
