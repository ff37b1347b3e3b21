# Logic bench of the self-test counter

The self-test counter (rtl/selftest.sv) is verified by two testbenches that one command runs,
benches/logic/run. signoff runs it as the bench logic with no corners, and it prints the figures
logic.unknown_after_reset and logic.failures. The first is a plain Icarus reset test. The second is the
counter on the channel's Verilog-A model in ngspice, with the counter simulated by Icarus through the
d_cosim code model. Both compile the RTL afresh in the run folder ($SIGNOFF_DIR, else build/logic), and
the channel model is read from build/model/nutask.osdi, which `make model` builds.

## 1. Reset test

benches/logic/selftest_reset_tb.sv places four counters side by side, each from its own power-up state, and
applies reset as the chip does. TEST_EN is low first and rises at 2 us with the carrier running at
13.56 MHz, and test mode is left at 6 us. The power-up states are given in the following table.

| case | carrier | TEST_EN | FMI | CLEAR |
|---|---|---|---|---|
| 0 | x, then running | x, then low | x, then high | x, then low |
| 1 | x, then running | x, then low | x until entry, then low for 1 us | x, then held high until 1 us after entry |
| 2 | z, held until just before entry | z, then low | z, then high | z, then low |
| 3 | running | high, then low | x, then high | x, then low |

From ten carrier half periods after entry to the end of the run, every output bit of every counter is sampled
on each carrier edge. A bit that is x or z at any sample counts once, and unknown_after_reset is the total
over the four counters (128 bits). The test stops with an error if fewer than 100 samples were taken.

## 2. Logic bench

### 2.1 Circuit

benches/logic/logic.sp drives the channel model nutask_channel from a 13.56 MHz carrier of 2.0 V peak
between LA and LB, in opposite phase about ground through 100 ohm each. Pauses are cut as a dip of 2.5% of
the field (50 mV at the antenna) with 0.5 us edges, and each pause is 9.44 us long between its half-depth
points. TEST_EN, CLEAR and TIN are PWL sources with 20 ns edges behind 1 kohm.

The carrier becomes the counter's clock through an adc_bridge at its zero crossings. TEST_EN, CLEAR and FMI
are converted at half the supply. The counter is wrapped in benches/logic/selftest_cosim.sv, which has one
input vector and one 32-bit output vector. The gated clock is brought out on a second output port so that
the bench can see it stop. The ports of the wrapper are listed in the following table.

| port | bits | contents (most significant first) |
|---|---|---|
| inputs | 4 | clear, test_en, fmi, carrier |
| counts | 32 | pauses, width_last, width_shortest, width_longest |
| gated_clock | 1 | the counter's gated carrier |

### 2.2 Timeline

The stimulus follows the tester's sequence. The timeline is given in the following table.

| time (us) | event |
|---|---|
| 0 | field on, TIN at 1.4 V |
| 290 | TIN to 0.4 V |
| 300 | TEST_EN rises |
| 420 to 421 | CLEAR pulse |
| 450 | burst of four pauses, symbols 00, 11, 00, 01 (pauses at +9.44, +141.60, +160.48 and +254.88 us) |
| 735 | TIN to 1.4 V |
| 740 | TEST_EN falls |
| 770 | end |

### 2.3 Checks

ngspice writes the digital nodes to logic.vcd (eprvcd), and nutask/logic.py checks them. The expected
values are taken from the stimulus itself. CUT marks each pause between its half-depth points, and the
expected width of a pause is the number of carrier rising edges within it. The counter is read just before
TIN moves up for exit. A width passes if it lies within the expected width plus or minus 1.5 us of carrier
cycles and one more cycle for the synchroniser (106 to 150 cycles for a 9.44 us pause). Each failed check
adds one to failures. The checks are listed in the following table.

| check | passes when |
|---|---|
| reset before entry | every register holds its reset value when TEST_EN rises |
| known at CLEAR | no register bit is unknown when CLEAR arrives |
| clear | pauses reads 0 when the burst starts |
| pause count | pauses equals the number of pauses after CLEAR |
| widths | width_last, width_shortest and width_longest lie within the window of the last, shortest and longest pause |
| order | width_shortest does not exceed width_longest |
| reset after exit | 1 us after TEST_EN falls, the registers hold 0, 0, 255 and 0, and none of them changes up to the end |
| gated clock | it runs in test mode and has no rising edge before entry or later than two carrier periods after exit |

Besides failures, the checker prints pauses_held, cycles_shortest_held and cycles_longest_held from the
stimulus, the values read (pauses_seen, width_last, width_shortest, width_longest) and gated_edges_outside.
A run takes about 20 s of one core.

## 3. Results

The following figures were printed by `signoff sim signoff/nutask.toml logic --corner tt_1v80_27C` and by
benches/logic/run, against the channel model (model/nutask.va before it was merged) and against a simple
stand-in of the same ports (an ideal envelope, a high-pass onto VB and a comparator with a 10 mV offset).

| model | unknown_after_reset | pauses_seen | width_last | width_shortest | width_longest | failures |
|---|---|---|---|---|---|---|
| channel model | 0 | 4 | 130 | 123 | 132 | 0 |
| stand-in | 0 | 4 | 130 | 127 | 130 | 0 |

With fault F4 (tests/faults/f4_width_runs_on.patch) applied, width_last and width_longest read 255 and
failures is 2.

## 4. Simulator notes

d_cosim maps the wrapper's ports in declaration order and each vector most significant bit first. Icarus
passes at most 32 bits of a port to it, so no port is wider. Icarus steps in the unit of the top module's
timescale, so the wrapper is at 1 ps.

With d_cosim's default output delay of 1 ns, ngspice printed several thousand time reversal warnings from
the Icarus shim, because the time step after an output could not be cut short enough. The counter's d_cosim
model sets the delay to 10 ns, which removes them, and the run script fails on any warning or error in the ngspice log.

ngspice loads its code models through its own spinit, so the bench needs no .spiceinit and runs with an
empty HOME. Icarus is installed under /opt/sim and linked into /usr/local/bin, and d_cosim loads libvvp,
ivlng.so and ivlng.vpi from ngspice's library folder, which the run script checks first.
