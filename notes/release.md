# Release path for deep pauses

## 1. Design

RELEASE takes both edges of a deep pause from a fast envelope ENVF, so that neither depends on the
filter's baseline. Two 5 V diodes from LA and LB charge about 0.4 pF, which a 0.3 uA sink from NB5 drains
at 0.8 to 0.9 V/us with no carrier. ENVF is coupled onto D through C2 against C3, so D moves by 0.54 of
each ENVF step, and R1 (3 Mohm) pulls D back to its rest level VMD with 2.2 to 3.7 us over the corners. D
against VMD is therefore the step of ENVF against a lagging copy of itself. ENVF sits near 2 V at the
strong field, so it never reaches a 1.8 V gate directly.

DEEP is set while D is below VL = VMD - V_DEEP, and RET while D is above VH = VMD + V_RET. Each
detector is a weak-inversion lvt PMOS pair with a second stage and an inverter, and the inverter kicks D
through 32 fF in the direction of the change, which gives 43 to 59 mV of hysteresis. The latch holds FMI
low while the comparator's output CMP is low or DEEP is set. RET seen while FMI is low holds FMI high
until CMP returns high, and RET is ignored while FMI is high. No state outlives a pause.

## 2. Thresholds

The choice comes from the release bench (benches/release.sp): RELEASE alone on ideal coil voltages,
with the comparator's output replaced by a source that returns 2.5 us after each deep pause. The weak level
is 2.0 V peak and the strong level 3.3 V. The bench reads D against VL and VH at rest and at its closest
approach in the dips of 25, 50 and 100 mV. A seventh weak pause, an index of 10% (an 18% dip), must be
ended by RET, and section 6 gives what the bench reads of D about its rest. The table below gives the
figures of `signoff sim signoff/nutask.toml release --corner tt_1v80_27C,ss_1v62_m20C,ff_1v98_85C`, on the
schematic. The rows below the line come from the model bench (`signoff sim signoff/nutask.toml model`),
whose release block run ramps the field slowly and reads where each detector sets.

| figure | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C |
|---|---|---|---|
| V_DEEP, D above VL at rest (mV) | 96.5 | 107.9 | 84.8 |
| V_RET, VH above D at rest (mV) | 57.4 | 62.6 | 51.3 |
| carrier ripple on D, peak to peak (mV) | 11.1 | 11.0 | 11.3 |
| least D above VL in the dips up to 100 mV (mV) | 63.2 | 72.5 | 54.0 |
| least VH above D in the dips up to 100 mV (mV) | 24.8 | 29.5 | 20.2 |
| DEEP or RET events on steady drive and in those dips | 0 | 0 | 0 |
| DEEP after the falling half-depth point, six deep pauses (us) | 0.10 to 0.40 | 0.22 to 0.44 | 0.11 to 0.34 |
| RET after the rising half-depth point, six deep pauses (us) | 0.18 to 0.64 | 0.22 to 0.76 | 0.16 to 0.53 |
| current from VDD with the field steady (uA) | 0.80 | 0.81 | 0.93 |
| D's share of an ENVF step | 0.543 | 0.549 | 0.532 |
| lagging copy's time constant (us) | 2.91 | 3.71 | 2.22 |
| DEEP sets, D below rest on a slow ramp (mV) | 102.3 | 115.1 | 88.1 |
| RET sets, D above rest on a slow ramp (mV) | 66.6 | 72.2 | 59.8 |

ENVF moves by 0.87 times the antenna's change. At the end of a pause D therefore rises by 0.47 times the
antenna's dip, less what the lagging copy has followed during the pause (4 to 8%). A 100 mV dip lifts D by
about 45 mV and a 200 mV dip by about 88 mV at ss, so RET's trip lies between the two at every corner, and
it ends every pause of 200 mV or more when the field returns. V_DEEP is higher, because the comparator
already falls within half a microsecond for every pause but the third of a deep burst. The thresholds are the
drop of 0.13 uA across res_high_po, which keeps its temperature coefficient in the simulator, and they
spread with the resistor corner (ss high, ff low). The 400 mV dip at the strong level sets DEEP after the
comparator has fallen, so the path shapes only its end.

## 3. Coil tuning

The new diodes, ENVF's hold and the coupling capacitors hang on LA and LB, so the coil's tuning at tt was
checked with scratch runs of the weak field alone (40 us, the antenna peak read from 35 to 40 us), with the
channel as landed and with RELEASE (C3 still at 16 um, before section 4.6; the diodes and the sink, which
load the coil, are unchanged since), at several values of ctune. The table gives the peaks in volts.

| ctune (pF) | 67.00 | 67.20 | 67.35 | 67.50 |
|---|---|---|---|---|
| without RELEASE | 1.9980 | 1.9939 | 1.9814 | 1.9620 |
| with RELEASE | 1.9934 | 1.9895 | 1.9770 | 1.9576 |

RELEASE lowers the level by 0.22 to 0.23% at every setting, so it loads the coil slightly and does not
detune it, and ctune stays at 67.5 pF. The benches whose depth was set by runs (frame25, frame50,
frame400, frame50_limiting) keep their depths. Note that the fixture peaks near 67.0 to 67.1 pF with or
without RELEASE, about 1.8% above its level at 67.5 pF; that setting was not changed.

## 4. Failures met

### 4.1 Thresholds on the resistor string that biased D

The first cut biased D through R1 from the middle of the threshold string. During a deep pause the current
through R1 moved the whole string with D (VL from 0.40 V down to 0.26 V and up to 0.50 V in a 46% pause at
tt), so RET came 1.2 us after the rising half-depth point. D now rests on VMD, a diode carrying 0.27 uA
with 0.8 pF across it, and the threshold string hangs about VMD with its current taken back out below VL.

### 4.2 DEEP output on the D side of the pair

With the output at the drain of the device whose gate is D, the pair's common source followed D down once D
was below VL, and the output could no longer rise far enough to turn on the second stage. DEEP was never
set at ff_1v98_85C. The output now sits on the VL side, which is pulled to VSS once D is below VL.

### 4.3 RET pair out of range at ss 1.62 V

A regular-threshold PMOS pair with VH at 0.80 V had no tail headroom at ss_1v62_m20C, and RET was never set
there. The pairs are lvt, and the rest level is a weak-inversion diode at 0.54 to 0.64 V.

### 4.4 RET hovering at its threshold

At ss, after a 46% pause, D hovered at VH for about 200 ns while ENVF came back slowly with its ripple, and
the RET stage's output dipped halfway several times. A kick on D through a small capacitor (now 32 fF)
gives each detector hysteresis above the ripple, and the latch reads RET only after the inverter that
drives the kick, so it never sees a half swing.

### 4.5 Releases counted with the comparator

The bench's first count of FMI releases ahead of the comparator counted every pause at ss and ff, because FMI
rises within a few ns of CMP when CMP releases it, and the two crossings fell into one 2 ns sample. A
release is now counted only when CMP is still low 50 ns after FMI has risen.

### 4.6 Pauses of 200 mV at ss

With D taking 0.42 of each ENVF step and V_RET at 65 mV, a 200 mV dip lifted D by about 74 mV at ss,
under RET's trip of 79 mV, so the comparator ended the low about 2 us after the drive's half-depth point.
The model sweep gave 10.98 us at ss with the filter's silicon RC, against 10.94 us, and a transistor run at
ss gave 10.87 us (the release gap note). C3 was made smaller, so that D takes 0.54 of each step, the kick
capacitors were cut to 32 fF to keep the hysteresis near 50 mV, and V_RET was lowered to 57 mV at tt. A
200 mV dip now lifts D about 15 mV past RET's trip at ss, and a 100 mV dip stays 14 mV under it at ff.

## 5. Step of the release bench

RELEASE on ideal coil voltages has no tank for the step to detune, so a 4 ns ceiling was tried against the
2 ns one. The trial ran at ff_1v98_85C, where the quiet dips leave the least margin to VL and VH, the
ripple on D is largest and the lagging copy is fastest, so that the figures there move most with the step.
Both runs were `signoff sim signoff/nutask.toml release --corner ff_1v98_85C` on the schematic, with the
deck's run line at `tran 2n 256u 0 2n` and at `tran 4n 256u 0 4n`, each timed with /usr/bin/time. The
table gives every printed figure of the two runs.

| figure | 2 ns | 4 ns | within tolerance |
|---|---|---|---|
| pauses_weak, lows_weak | 7, 7 | 7, 7 | yes |
| pauses_strong, lows_strong | 4, 4 | 4, 4 | yes |
| v_deep_mv | 84.7525 | 84.7513 | yes |
| v_ret_mv | 51.3022 | 51.3037 | yes |
| ripple_mv | 11.3363 | 10.2023 | no |
| quiet_deep_margin_mv | 54.0402 | 54.4416 | no |
| quiet_ret_margin_mv | 20.1517 | 20.5752 | no |
| quiet_deep_fall_mv | 33.8802 | 33.4131 | no |
| quiet_ret_rise_mv | 34.9872 | 34.4515 | no |
| rise18_mv | 96.6074 | 96.8783 | no |
| steady_events, shallow_events | 0, 0 | 0, 0 | yes |
| deep_pauses, ret_releases | 6, 7 | 6, 7 | yes |
| deep_fall_min_us, deep_fall_max_us | 0.1118, 0.3437 | 0.1116, 0.3433 | yes |
| ret_rise_min_us, ret_rise_max_us | 0.1560, 0.5259 | 0.1540, 0.5263 | yes |
| ret_after_edge_us | 0.4060 | 0.4040 | yes |
| rest_ua | 0.9322 | 0.9322 | yes |
| time points | 128290 | 64323 | |
| CPU time, signoff sim with the post script (s) | 97.6 | 54.3 | |

The timings hold within 0.02 us and the counts are equal, but the ripple on D reads 1.13 mV less at 4 ns,
and the quiet margins, D's excursions and the kick-free rise move by 0.27 to 0.54 mV, beyond the 0.2 mV
allowed. The 2 ns run, read at every other point, gives the same ripple of 11.34 mV, so the difference lies
in the solution, where the diodes conduct briefly at each carrier peak, and not in the sampling. A 4 ns run
at ss_1v62_m20C read 9.60 mV of ripple against 11.01 mV. The bench keeps its 2 ns step.

## 6. Thresholds over mismatch

The release bench reads three figures of D against its rest mean at the weak level, all on the schematic at
the 2 ns step. D's largest fall and largest rise in and after the dips of up to 100 mV are read point by
point, so they include the ripple's trough and crest, and neither detector may act there. After the 18% dip
RET sets on the way up and its kick lifts D further, so the bench takes the kick off the peak. The kick is
D's jump across RETX's edge, read in carrier-period means. The mean of the last period before the edge is
carried forward on the slope between the last two periods and compared with the period that begins two
periods after the edge, by which time ENVF, which the kick lifts too, has drained back through its sink. The
peak is read in carrier-period means from that point on. The whole kick is taken off although R1 has drained
part of it by the peak, so the figure is a lower bound of the natural rise. A scratch run of the release
bench at each corner, on the schematic's netlist with C8 tied to VSS in place of RET so that there is no
kick, read a natural rise of 105.6, 108.1 and 99.4 mV (tt, ss, ff) in carrier-period means and 113.4, 115.4
and 107.9 mV point by point, above the bench's figures.

The threshold bench (benches/release_threshold.sp) holds D at an offset from VMD with a controlled source
on the block's inner nets, with no field and CMP high, and sweeps the offset from +150 to -180 mV in
1 mV steps. It reads where DEEPB and RETX cross VDD/2, interpolated between two points. Since the source
holds D, the kicks give no hysteresis, and each figure is the detector's own threshold. Without mismatch,
swept in 0.1 mV steps, it reads 95.65 and 58.15 mV at tt, 107.15 and 63.35 mV at ss and 82.14 and 52.25 mV
at ff for DEEP and RET, within 2.7 mV of V_DEEP and V_RET in section 2. At tt the 1 mV steps read 95.50 and
58.50 mV, and take 2.2 s of CPU a run against 18.6 s.

Each corner has its own rows, whose bounds are the release bench's figures at that corner from
`signoff sim signoff/nutask.toml release --corner CORNER`, each lower bound rounded up and each upper one
down. DEEP's threshold must lie beyond D's largest fall, and RET's beyond D's largest rise and within the
kick-free rise after the 18% dip. The table gives the bounds and the least and greatest thresholds over 30
mismatch samples from `signoff run signoff/nutask.toml` with the 1 mV steps, on the schematic.

| figure (mV) | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C |
|---|---|---|---|
| D's largest fall in the dips up to 100 mV, DEEP's bound | 36.03 | 37.74 | 33.89 |
| D's largest rise after those dips, RET's lower bound | 36.05 | 35.98 | 34.99 |
| kick-free rise after the 18% dip, RET's upper bound | 102.27 | 105.43 | 96.60 |
| DEEP threshold, least to greatest | 72.5 to 118.5 | 82.5 to 133.5 | 61.5 to 101.5 |
| RET threshold, least to greatest | 46.5 to 70.5 | 51.5 to 76.5 | 42.5 to 64.5 |
| DEEP's least margin | 36.5 | 44.8 | 27.6 |
| RET's least margin above the quiet rise | 10.5 | 15.5 | 7.5 |
| RET's least margin below the 18% rise | 31.8 | 28.9 | 32.1 |

Every sample holds at every corner. The spread is wide, with a sigma of 8.6 to 10.8 mV for DEEP and 6.8
to 7.1 mV for RET over the samples of the 0.1 mV sweep, and RET's margin above the quiet rise is the
smallest. At ff it is 7.5 mV in the worst sample and about 2.5 sigma from the threshold without mismatch.
