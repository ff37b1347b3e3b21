# Model operating point

## 1. Comparator state lost at the operating point

The first model kept the comparator's output state y on its internal node directly. In the test-mode ramp
the operating point failed (dynamic gmin, true gmin and source stepping all gave up with a singular matrix at
the state node), and the transient operating point left the node at -2.8e6 V with FMI low for the whole run.
Newton starts every node at 0 V, that is at the lower wall, and its first step takes y into the span between the
walls, where the equation has almost no slope, so the next step is huge.

The node now holds 1 - y. Newton then starts at the upper wall, where the wall's slope guides it, and the
operating point with FMI high is found directly. Every bench of the project starts with A at VB, which gives
FMI high. An operating point with FMI low is reached only through a transient, as the comment in the model
says.

## 2. OpenVAF crash on analysis()

A separate static equation for the state, under `if (analysis("static"))`, stopped OpenVAF with an LLVM
error (Cannot select: fmul of an i32) while building the model. The model uses no analysis() call.

## 3. Detector kick read inside the output's swing

With RELEASE extracted, the model bench stopped at ff_1v98_85C with "DEEP set with D -106.3 mV from rest,
kicked by 1.2 mV, on a slope of -137.0 mV/us; each must be negative". The extracted DEEPB takes about 100 ns
to fall from its rail to mid-level, and the kick through C7 starts with that swing, so D's mean over the
period that ended 15 ns before the mid-level crossing already held part of the kick, and the slope read from
it (-137 mV/us) cancelled the rest. extract.detector_trip now reads D's means before the output leaves 95%
of its rail. At ff the kick reads 44.7 mV, and at tt 47.2 mV against 36.5 mV before (tests/test_model.py
has a slow edge as a known answer).
