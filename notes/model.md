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
  positive feedback of the hysteresis. h is the comparator's output CMP, which the latch of section 7 takes
  to FMI.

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
signoff/nutask.toml model --corner ...`, run by `make sweep` with the release path in the channel and in the
model). Trip points are the value at rest less the value at the falling FMI edge. CPU time is that of the
ngspice runs of the bench, of which the release block's run (release_path.sp) takes about 11 s. A corner took
about 25 s of wall time on one thread.

| figure | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C |
|---|---|---|---|
| circuit trip at A - VB (mV) | 10.260 | 11.356 | 9.157 |
| model trip at A - VB (mV) | 10.186 | 11.265 | 9.215 |
| trip_err_mv | 0.074 | 0.090 | 0.058 |
| comparator trip (mV) | 10.18 | 11.27 | 9.23 |
| comparator hysteresis (mV) | 4.25 | 4.52 | 3.70 |
| model hysteresis on the ramp, at the comparator (mV) | 4.13 | 4.38 | 3.58 |
| model trip_fall, hyst (mV) | 9.55, 2.98 | 10.67, 3.33 | 8.54, 2.33 |
| delay at 10 mV, circuit and model (us) | 0.155, 0.153 | 0.145, 0.144 | 0.180, 0.176 |
| delay at 3 mV, circuit and model (us) | 0.300, 0.292 | 0.270, 0.264 | 0.345, 0.335 |
| comp_rate (1/us) | 3.44 | 3.59 | 2.96 |
| comp_slope (mV) | 7.21 | 6.62 | 7.23 |
| follower gain | 0.9938 | 0.9935 | 0.9939 |
| RC (us) | 34.36 | 43.99 | 26.12 |
| rectifier gain | 0.850 | 0.845 | 0.853 |
| droop (mV/us) | 53.0 | 47.6 | 59.1 |
| CPU time (s) | 18.9 | 19.1 | 18.1 |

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

`make sweep` (SWEEP_JOBS, default 3) runs the model across a whole 1-out-of-4 frame (SOF, the bytes 0xE4
0x0C 0x26, EOF) at 13.553, 13.56 and 13.567 MHz with each corner's parameters. The weak field (2.0 V peak)
takes dips of 25 to 400 mV, 46% (a modulation index of 30%) and 100%, and the strong field (3.3 V peak)
takes 400 mV, 46% and 100%. The results are in doc/model_sweep.rst. A case takes about 8 s of one core with
a 2 ns largest step. With 1 ns and 0.5 ns steps the FMI widths of one case moved by up to 0.15 us, well
inside the 1.5 us tolerance.

The antenna follows the reader's envelope through one pole of 0.70 us, the tuned coil's envelope. Without
it the sweep gave the longest low at 50 mV as 9.77 to 9.80 us, while frame50 on the transistors, through the
coil, gives 10.03 to 10.16 us. With it the model gives 10.08 to 10.21 us. The comparator falls early on the
dip and rises late on the coil's slow return, so the coil lengthens every low of 50 to 200 mV by about
0.4 to 0.8 us.

The _silicon_rc cases move tau_lag with the filter's RC, since R1 of RELEASE is res_xhigh_po too.

The run of the table below was `make sweep SWEEP_JOBS=3` with the final release path (C3 at 12 um, V_RET at
57 mV at tt), 147 of 150 cases passing. Each cell gives the shortest and longest FMI low over the three
carriers.

| field, depth | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C | ss, silicon RC | ff, silicon RC |
|---|---|---|---|---|---|
| weak, 25 mV | 8.31 to 9.31 | 8.14 to 9.12 | 8.36 to 9.34 | 8.22 to 9.11 | 8.22 to 9.25 |
| weak, 50 mV | 9.31 to 10.18 | 9.34 to 10.21 | 9.22 to 10.08 | 9.42 to 10.24 | 9.11 to 9.98 |
| weak, 100 mV | 9.63 to 10.57 | 9.74 to 10.69 | 9.48 to 10.40 | 9.81 to 10.75 | 9.37 to 10.29 |
| weak, 200 mV | 9.65 to 10.74 | 9.78 to 10.91 | 9.48 to 10.54 | 9.86 to 10.98 | 9.37 to 10.43 |
| weak, 400 mV | 9.10 to 9.47 | 8.98 to 9.50 | 9.16 to 9.43 | 9.02 to 9.50 | 9.13 to 9.43 |
| weak, 46% | 9.34 to 9.36 | 9.36 to 9.39 | 9.33 to 9.36 | 9.37 to 9.40 | 9.33 to 9.35 |
| weak, 100% | 9.87 to 9.89 | 9.95 to 9.98 | 9.79 to 9.83 | 9.95 to 9.99 | 9.79 to 9.81 |
| strong, 400 mV | 9.10 to 9.47 | 8.99 to 9.49 | 9.17 to 9.43 | 9.03 to 9.49 | 9.14 to 9.43 |
| strong, 46% | 9.35 to 9.37 | 9.34 to 9.39 | 9.34 to 9.38 | 9.31 to 9.41 | 9.34 to 9.36 |
| strong, 100% | 9.66 to 9.70 | 9.58 to 9.72 | 9.63 to 9.68 | 9.54 to 9.75 | 9.63 to 9.67 |

Every pause of 400 mV or deeper gives one low of 8.98 to 9.99 us, where RET ends it and DEEP takes the fall
of the deep ones. The three failures are 200 mV at the weak field with the silicon RC at ss, 10.97 to
10.98 us against 10.94 us, which notes/release_gap.md describes.

## 7. Deep-pause path

The model carries RELEASE after its comparator, with no event function. The comparator's level is now CMP,
and FMI comes from the latch.

- Fast envelope. A diode of current rect_is * exp((envf_gain * antenna - envf_offset - V(envf)) /
  rect_slope), turning resistive at rect_max, charges c_envf, and a sink of c_envf * envf_droop *
  tanh(V(envf) / 0.1 V) drains it.
- Lagging copy. dD/dt = coupling * dENVF/dt - (D - vmd) / tau_lag - kick_deep * d(deep)/dt + kick_ret *
  d(ret)/dt, where deep and ret are the levels of the two detector states. The kick that each detector
  gives D as it sets is its hysteresis, as on the block.
- Detectors. Each state integrates det_rate * tanh(overdrive / det_slope) between walls at 0 and 1, like the
  comparator's. DEEP's overdrive is vmd - v_deep - D, and RET's is D - vmd - v_ret.
- Latch. With pause = 1 - cmp * (1 - deep), FMI is vdd * (1 - pause * (1 - latch)). The latch state
  integrates latch_rate * (2 * ret * (1 - fmi) * (1 - cmp) - 2 * cmp + 0.5 * (2 * latch - 1)). RET sets it
  only while FMI is low, CMP high clears it and wins over RET, and the last term holds it in between. Its
  edges take about 5 ns.

det_rate (16 per us, a full swing in 62 ns), det_slope (5 mV), latch_rate (100 per us) and the latch's
feedback are set, not measured, from the block's gate delays of a few ns and its comparators' of tens of ns.

### 7.1 Extraction

release_path.sp runs the release block alone, with CMP held high and each coil end carrying one half wave,
on the timeline of release_field.spice. The table below gives each parameter with the part of the run that
gives it. D is read against VMD, which moves by about 4% of D's excursion because it is fed through about
120 kohm, and VL and VH move with it.

| parameter | part of the run | extraction |
|---|---|---|
| envf_gain, envf_offset | peaks of 2.0 V (14 to 22 us) and 3.3 V (47 to 55 us) | ENVF means, each peak from the antenna's RMS, line through both with the model diode's drive added |
| envf_droop | no carrier from 31.5 us | slope of ENVF from 31.55 to 31.65 us, before DEEP can set |
| coupling, tau_lag | peak stepped from 2.0 to 2.08 V at 22 us | exponential fitted to D - VMD over carrier periods from 22.3 to 31.4 us, amplitude less what D held before the step, over the step of ENVF |
| v_ret, kick_ret | peak ramped up at 150 mV/us from 33 us | D - VMD over the carrier period before RETX leaves its rail, carried to the edge along its slope, less the model's lag on that slope; kick from the period 0.3 us after the edge, scaled back for its decay |
| v_deep, kick_deep | peak ramped down at 150 mV/us from 55 us | as for RET, at DEEPB |
| vmd | 14 to 22 us | mean of VMD |

A kick also moves ENVF while it floats above the carrier's peaks, and the carrier then restores it, so the
kick is read once ENVF has settled. Read at once it would be about 90 mV. A small step was chosen for the
coupling because a step that sets RET kicks D within the fit.

release_model.sp then runs the model on the same timeline and reads its own nodes (nchan#envf, nchan#d and
the detector states) with the same code. On its first run its ENVF lies 2 to 7 mV above the block's and its
trips 1.5 to 2 mV short, because its exponential diode and its ripple differ from the block's. The card is
moved once by what the model missed, and the figures marked model below come from a second run. The model's
ENVF jitters by about 1 mV at the sweep's 2 ns step, so its coupling reads about 1% high.

### 7.2 Figures

The table below gives the path's figures from the model bench of the CI run of 23 December 2026 (the same
runs as the table of section 4), with C3 at 12 um and V_RET's resistor at 430 um (release note, section
4.6).

| figure | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C |
|---|---|---|---|
| ENVF at peaks of 2.0 and 3.3 V (V) | 0.943, 2.071 | 0.843, 1.965 | 1.057, 2.188 |
| ENVF gain, offset (V) | 0.870, 0.790 | 0.866, 0.884 | 0.873, 0.683 |
| ENVF droop (mV/us) | 867 | 823 | 918 |
| coupling | 0.543 | 0.549 | 0.532 |
| tau_lag (us) | 2.91 | 3.71 | 2.22 |
| VMD (V) | 0.594 | 0.643 | 0.539 |
| VMD - VL and VH - VMD at rest (mV) | 96.5, 57.4 | 107.9, 62.6 | 84.8, 51.3 |
| DEEP and RET trips on D (mV) | 102.3, 66.6 | 115.1, 72.2 | 88.1, 59.8 |
| DEEP and RET kicks on D (mV) | 49.8, 55.7 | 49.4, 53.1 | 43.1, 58.9 |
| ripple on D at 2.0 V (mV peak to peak) | 14.2 | 12.7 | 14.3 |
| model coupling, tau_lag (us) | 0.549, 2.90 | 0.553, 3.72 | 0.538, 2.24 |
| model DEEP and RET trips (mV) | 102.2, 66.7 | 115.4, 72.0 | 88.4, 59.9 |
| model DEEP and RET kicks (mV) | 50.5, 56.1 | 49.9, 55.0 | 42.9, 60.4 |

The detectors trip 3 to 7 mV beyond VL and 8 to 10 mV beyond VH, from their pairs' offset and delay. The
block differs from its first estimates: the droop is 0.82 to 0.92 V/us against 0.6 V/us, and the coupling
0.53 to 0.55 against C2/(C2+C3) = 0.64, since D also carries C5, C7, C8, the pairs' gates and the clamps.
The model has no clamps on D, which a 100% pause at the strong field comes close to.
