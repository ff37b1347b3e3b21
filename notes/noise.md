# Noise of the comparator input

benches/noise.sp biases the followers and the comparator as in the channel (bias block from the 1 uA
reference, test mux with TEST_EN low) and drives A from a source at VBI's operating point. A slow ramp of
A - VB at 200 V/s gives the falling trip. A DC sweep was tried first and is not used: under the
compatibility mode that signoff runs ngspice in, the sweep settled on the low branch of the hysteresis and
gave the rising trip (6.1 mV instead of 10.2 mV at tt). The .noise run is made at rest, with A at VB and
FMI high, and the total at the first-stage output OUT1 (100 Hz to 100 MHz) is referred to the input by the
gain at 100 Hz. KLU is not used. The post script nutask/noise.py adds the filter's kT/C with 5 pF at the
corner's temperature, because ngspice's res_xhigh_po is silent.

The figures below are from `signoff sim signoff/nutask.toml noise` at each corner, with the comparator and
followers extracted from the layout.

| corner | trip (mV) | gain to OUT1 | input noise (uV rms) | offset resistors (uV rms) | kT/C (uV rms) | margin (sigma) |
|---|---|---|---|---|---|---|
| tt_1v80_27C  | 10.27 | 8.50  | 222.3 | 28.4 | 28.8 | 45.8 |
| ss_1v62_m20C | 11.40 | 3.59  | 162.7 | 26.4 | 26.4 | 69.1 |
| ff_1v98_85C  |  9.20 | 10.68 | 225.3 | 25.7 | 31.5 | 40.5 |

The input noise is mostly the input pair and the tail source of the comparator, whose noise does not
cancel because the offset resistor unbalances the pair. The two res_high_po offset resistors give 26 to
28 uV rms of it. The same deck feeds a test current into a lone res_high_po of the offset resistor's size
and a lone res_xhigh_po of the filter's size: the first gives exactly its thermal noise (ratio 1.00), the
second 0.6% of it, which is the silent filter resistor of the plan's review.

The own row noise_margin asks for 7.5 sigma. The noise bandwidth at OUT1 is under 10 MHz, so a 100 us idle
window holds at most about 1000 independent tries, and 7.5 sigma leaves under 1e-9 false edges a window.
With the lowest mismatch sample's trip (5.83 mV at ff, trip_mismatch) the margin is still about 25 sigma.
