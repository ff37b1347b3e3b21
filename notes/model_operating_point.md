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
