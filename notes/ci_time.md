# CI wall time with the release path

## 1. Failure

With RELEASE and the deep-pause rows, `.ci/run` on a clean clone took 34 min 5 s, then 32 min 10 s and
33 min 8 s once the rows of the longest benches were moved first, against the 30 minutes that CI aims at.
Each run gave SIGNOFF PASS and the same figures. The last two used 222 core-minutes, and the spec check of
signoff/nutask.toml alone took 29 min of them in wall time, the planted faults a further 2.5 min.

## 2. Cause

- RELEASE adds about 50 devices to every channel bench. A scratch run of the weak field alone for 60 us at
  tt took 35.3 s with RELEASE and 27.9 s without it, with the same 34 thousand time points, so every channel
  bench costs about a quarter more per step.
- The five deep-pause frames add about 36 core-minutes, and the release bench with F5 about 8.
- limiter_step takes about 19 min a corner and is the longest run. Benches start in the order of their rows,
  and the locked file's rows come first, so limiter_step starts only after about 9.5 min, once the locked
  frame benches have finished, and ends about 28 min in.
- 222 core-minutes on 8 cores take at least 28 min even when every core is busy, so a change of order alone
  cannot bring CI under 30 minutes.

## 3. Fix

Not fixed, and listed in signoff/pending. About 30 core-minutes must come out without easing a row. The
candidates are fewer devices in RELEASE (the latch and its three inverters are 26 of its 49 transistors),
a cheaper lag resistor than res_xhigh_po (about a tenth of RELEASE's cost in the release bench), and
starting limiter_step at once, for example from a second configuration of the project's own rows run
beside signoff/nutask.toml.
