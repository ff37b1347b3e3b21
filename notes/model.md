# Channel model

The channel model (model/nutask.va, module `nutask_channel`) is a continuous-time chain in Verilog-A,
compiled by OpenVAF (`make model`, build/model/nutask.osdi) and run in ngspice. Its parameters come from
block runs on the transistors at each corner, which the model bench makes (`python3 -m nutask.model`, bench
`model` in signoff/nutask.toml). The bench then runs the whole channel and the model on the same test-mode
ramp and prints both falling trip points at the filter output (A - VB).

The channel's ramp (channel.sp) follows the servo of servo.spice down to -70 mV and stops there. While
A - VB is held below zero, A and VB drift up at about 1.5 mV/us. On a first version that ramped back up, the
comparator's common mode had risen by 0.5 V when FMI rose, and at ss_1v62_m20C FMI rose at -44 mV. Only the
falling trip is therefore read, which at tt comes with A 53 mV below its rest. The model's comparator has no
common mode, so its ramp (model.sp) comes back up, which gives the model's hysteresis.

## 1. Ports

The model has the ports in the table below, in this order. All are electrical and referred to ground.

| port | direction | function |
|---|---|---|
| la, lb | input | coil ends, of which only the magnitude of LA - LB is used |
| test_en | input | above vdd/2 selects TIN as the filter reference |
| tin | input | tester pin |
| fmi | output | 0 or vdd, low during a pause |
| a | output | filter output |
| vb | output | filter reference, TIN in test mode, else vbi |

## 2. Equations

- Rectifier. The antenna level is sqrt((V(la) - V(lb))^2 + v_smooth^2). A diode of current
  rect_is * exp((rect_gain * antenna - rect_offset - V(env)) / rect_slope), turning resistive at rect_max,
  charges c_env, and a sink of c_env * droop * tanh(V(env) / 0.1 V) drains it. In steady state ENV follows
  the carrier peak with the incremental gain rect_gain.
- Test multiplexer. VB = s * TIN + (1 - s) * vbi, with s = (1 + tanh((V(test_en) - vdd/2) / 50 mV)) / 2.
- High-pass. c_hpf from ENV to A, R = hpf_band * rc / c_hpf from A to VB, and c_hpf * (1 - hpf_band) /
  hpf_band from A to ground, so the passband gain is hpf_band and the time constant rc.
- Followers. The comparator sees f_gain * (A - VB). The followers are taken as matched, so no offset is
  modelled.
- Comparator. The state y integrates comp_rate * tanh(overdrive / comp_slope) between walls at 0 and 1
  (softplus terms of width 0.01, 1000 times the full slew). The switch h = (1 + tanh((y - 0.5) / 0.02)) / 2
  sets the threshold to -trip_fall with h at 1 and to -(trip_fall - hyst) with h at 0, which is the
  positive feedback of the hysteresis. FMI = vdd * h.

No event function is used. The delay after a step of overdrive is about 0.48 / (comp_rate * tanh(overdrive /
comp_slope)), so it grows as the overdrive falls.

## 3. Extraction

Every block run is a plain deck in benches/model/, run through the corner's header and netlist (the filter,
follower pair and comparator extracted from their layouts, the rest on the schematic). Bias comes from the
bias cell on a 1 uA reference, as in the channel. The figures are computed in nutask/extract.py. The table
below gives each parameter with its run.

| parameter | run | extraction |
|---|---|---|
| f_gain | follower.sp: pair loaded by the comparator, 10 mV steps on A and then VB | mean of the INP/A and INN/VB step ratios |
| trip_fall, hyst | comparator_ramp.sp: comparator alone, inputs through 50 kohm at the follower run's INN level, ramp of 200 V/s | value at rest less the input at each FMI edge, extrapolated from 4 and 2 us before it |
| comp_rate, comp_slope | comparator_step.sp: steps 10 mV beyond each trip and 3 mV beyond the falling one | the two falling delays solved for both constants |
| rc, hpf_band | hpf.sp: AC from ENV to A, filter loaded by the followers | gain at 1 MHz, and RC from the -3 dB frequency |
| rect_gain, rect_offset | rectifier.sp: half waves on LA and LB, peaks of 1.95 V and 2.05 V | ENV means over 5 us, gain from their difference |
| droop | rectifier.sp, carrier off | slope of ENV from 26 to 28 us |

The comparator's trip points are read on a ramp, so they hold the comparator's own lag, and the model would
add its own lag of sqrt(2 * 0.48 * comp_slope * 200 V/s / comp_rate), about 0.6 mV. That lag is taken off
trip_fall, and twice that lag off the hysteresis, since the rising trip is passed the other way. Each delay
step then overdrives the model by the lag more than its nominal 10 or 3 mV, so the fit of comp_rate and
comp_slope uses those overdrives and is repeated until the lag settles. Before this, the model's trip point
came out 0.5 mV above the circuit's at tt, and its 3 mV delay 15% short. The model bench checks the fit by
stepping the model as comparator_step.sp steps the comparator (model_step.sp), and checks the hysteresis on
the model's ramp, which comes back up (model.sp).

rect_offset is the measured offset less the forward drive that the model's diode needs to replace the sink's
charge at each peak (about 20 mV). Only the AC part of ENV reaches A.

## 4. Figures

The table below gives the figures that the model bench printed at each corner (`signoff sim
signoff/nutask.toml model --corner ...`). Trip points are the value at rest less the value at the falling FMI
edge. CPU time is that of the ngspice runs in the block runs of `make sweep`. Repeated runs took 5 to 9 s,
and about 10 s of wall time a corner on one thread.

| figure | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C |
|---|---|---|---|
| circuit trip at A - VB (mV) | 10.260 | 11.363 | 9.140 |
| model trip at A - VB (mV) | 10.186 | 11.265 | 9.205 |
| trip_err_mv | 0.074 | 0.097 | 0.065 |
| comparator trip (mV) | 10.18 | 11.27 | 9.23 |
| comparator hysteresis (mV) | 4.25 | 4.52 | 3.70 |
| model hysteresis on the ramp, at the comparator (mV) | 4.13 | 4.38 | 3.55 |
| model trip_fall, hyst (mV) | 9.55, 2.98 | 10.67, 3.33 | 8.54, 2.33 |
| delay at 10 mV, circuit and model (us) | 0.155, 0.153 | 0.145, 0.144 | 0.180, 0.176 |
| delay at 3 mV, circuit and model (us) | 0.300, 0.292 | 0.270, 0.264 | 0.345, 0.335 |
| comp_rate (1/us) | 3.44 | 3.59 | 2.96 |
| comp_slope (mV) | 7.21 | 6.62 | 7.23 |
| follower gain | 0.9938 | 0.9935 | 0.9939 |
| RC (us) | 34.36 | 43.99 | 26.12 |
| rectifier gain | 0.850 | 0.845 | 0.853 |
| droop (mV/us) | 53.0 | 47.6 | 59.1 |
| CPU time (s) | 7.4 | 6.6 | 8.0 |

The rectifier gain (0.85) and droop (48 to 59 mV/us) differ from the first estimates of 0.77 and 40 mV/us.
The sink's bias device in the bias cell (W=2, L=8 from the 0.5 uA PBIAS diode of W=2, L=4) gives about
0.25 uA rather than 0.2 uA. The gain is taken with each coil end carrying one half wave and the other held at
ground.

## 5. Fault F2

F2 (tests/faults/f2_follower_source.patch) draws the INN follower's current source M4 at half width, W=12
for 24 in the schematic and W=6 for 12 in each of M4a and M4b in the layout, L unchanged. The INN follower
then runs at half current, so INN sits lower and INP - INN rests positive. The comparator must be taken
further down before it trips, so the channel's falling trip at A - VB rises. The model, whose followers are
matched, keeps the comparator's trip. The table below gives the model bench under the fault.

| figure | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C |
|---|---|---|---|
| follower offset, INP - INN with A at VB (mV) | 35.79 | 31.54 | 40.06 |
| comparator trip (mV) | 10.18 | 11.27 | 9.15 |
| circuit trip at A - VB (mV) | 46.22 | 43.11 | 49.56 |
| rise from the clean circuit (mV) | 35.96 | 31.75 | 40.42 |
| trip_err_mv | 36.03 | 31.84 | 40.43 |

The figures come from `signoff sim` of the model bench on a patched copy of the project. The fault copy
made by `signoff run signoff/nutask.toml --only faults` failed model_trip at all three corners too; that run
was stopped in its clean pass, which runs every row. The comparator's own trip moves by less than 0.1 mV,
since only its common mode changes. The half-width source moves the channel's trip by 32 to 40 mV, about
twice the estimate of 15 to 21 mV in the plan, section 6. The followers (64 by 4 um lvt at 0.75 uA) are
likely near moderate inversion, where halving the current costs more than n kT/q ln 2. The servo ramp of channel.sp and model.sp therefore goes to
-70 mV, below the -35 mV of servo.spice, so that a trip this far out is still measured. Halving the INP side
instead was not simulated. It would leave INP - INN some 36 mV below its rest at A = VB, beyond the falling
trip, so FMI would be low with no field.

## 6. Sweep

`make sweep` (SWEEP_JOBS, default 3) runs the model over depths of 25 to 400 mV on a 2.0 V carrier at
13.553, 13.56 and 13.567 MHz, across a whole 1-out-of-4 frame (SOF, the bytes 0xE4 0x0C 0x26, EOF) at each
corner's parameters. The results are in doc/model_sweep.rst. A case takes about 8 s of one core with a 2 ns
largest step. With 1 ns and 0.5 ns steps the FMI widths of one case moved by up to 0.15 us, well inside the
1.5 us tolerance.
