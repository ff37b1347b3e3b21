# Deep pauses on the channel without a release path

## 1. Failure

The four deep-pause benches were run once each with signoff sim, CORE extracted from its layout and the
limiter, rectifier, bias and test mux from their schematics. Both weak-field benches miss the 10.94 us
bound on the longest FMI low, and both strong-field benches meet every row. The runs give the figures in
the table below. Each fall and rise is the FMI edge less the drive's half-depth point of that pause.

| bench | corner | mod_mv | low_min_us | low_max_us | fall1 to fall4 (us) | rise1 to rise4 (us) |
|---|---|---|---|---|---|---|
| deep_weak100   | ss_1v62_m20C | 1964.2 | 10.52 | 12.08 | 0.30, 0.39, 1.40, 0.65 | 2.94, 2.89, 2.48, 2.78 |
| deep_weak46    | ff_1v98_85C  | 881.7  | 9.57  | 11.14 | 0.34, 0.37, 1.54, 0.46 | 2.04, 2.04, 1.67, 2.00 |
| deep_strong100 | ff_1v98_85C  | 2937.9 | 8.76  | 9.97  | 0.19, 0.21, 1.23, 0.29 | 0.71, 0.71, 0.55, 0.69 |
| deep_strong46  | ff_1v98_85C  | 1519.8 | 8.71  | 9.90  | 0.21, 0.22, 1.24, 0.31 | 0.67, 0.66, 0.51, 0.64 |

Every run saw four pauses as four lows, with no FMI edge in the idle window. deep_weak100 was not run at
ff_1v98_85C, where its rows also apply.

## 2. Cause

ENV droops through a deep pause and the filter output follows it. The comparator releases only once ENV
has come back close to its level before the pause, which at the weak field takes 1.7 to 2.9 us after the
drive's half-depth point, because the coil's envelope rings up with a 0.70 us time constant. At the strong
field the held shunts shorten the ring-up, and the release comes 0.5 to 0.7 us after it.

The third pause starts 9.44 us after the second, while the filter still holds part of the second pause's
droop, so it falls 1.2 to 1.5 us late at every run, against 0.2 to 0.7 us for the other pauses. Its low is
therefore the shortest of the burst, and it stays in the window only because its release is late as well.

## 3. Fix

Both edges of a deep pause are now taken from a fast envelope by RELEASE (the release note), so that
neither depends on the filter's baseline. The same four benches, run again with RELEASE in the channel
(`signoff sim signoff/nutask.toml BENCH --corner CORNER`, CORE extracted and the rest on the schematic),
give the figures below, and every deep-pause row is met.

| bench | corner | low_min_us | low_max_us | fall1 to fall4 (us) | rise1 to rise4 (us) |
|---|---|---|---|---|---|
| deep_weak100   | ss_1v62_m20C | 9.89 | 9.90 | 0.29, 0.29, 0.29, 0.29 | 0.74, 0.75, 0.75, 0.75 |
| deep_weak100   | ff_1v98_85C  | 9.76 | 9.77 | 0.20, 0.20, 0.19, 0.20 | 0.52, 0.52, 0.52, 0.52 |
| deep_weak46    | ff_1v98_85C  | 9.35 | 9.36 | 0.34, 0.35, 0.34, 0.35 | 0.26, 0.26, 0.26, 0.26 |
| deep_strong100 | ff_1v98_85C  | 9.46 | 9.47 | 0.03, 0.03, 0.02, 0.03 | 0.05, 0.05, 0.05, 0.05 |
| deep_strong46  | ff_1v98_85C  | 9.29 | 9.30 | 0.05, 0.05, 0.04, 0.05 | -0.09, -0.09, -0.09, -0.09 |

The third pause now falls with the others, because DEEP sets on ENVF's fall whatever the filter still
holds, and every low ends when RET sees the field come back. At the strong field with an index of 30% FMI
rises 0.09 us before the drive's half-depth point, after the drive's rising edge has begun, because the
held shunts let the antenna ring up within a fraction of a microsecond.
