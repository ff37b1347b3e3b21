# Pauses between the release path's thresholds

## 1. Failure

`make sweep SWEEP_JOBS=2` with the release path in the model gave 147 of 150 cases. The three failures are
200 mV at the weak field on ss_1v62_m20C with the silicon RC, at all three carriers, where the first pause
of the frame gives an FMI low of 10.98 to 10.99 us against 10.94 us. At ss_1v62_m20C with ngspice's RC the
same case passes at 10.92 us, and at tt_1v80_27C at 10.75 us.

The case was then run once on the transistors as a check, outside signoff: benches/frame.spice with a drive
depth of 0.1 (a 189 mV dip of the 1.961 V carrier), through the header and netlist of the model bench at
ss_1v62_m20C (CORE extracted, the rest on the schematic). The table below gives what nutask.frame read.

| figure | transistors | model, 200 mV, ss_1v62_m20C |
|---|---|---|
| shortest and longest low (us) | 9.88, 10.87 | 9.78, 10.92 |
| FMI rise after each rising half-depth point (us) | 2.05, 2.00, 1.60, 1.89 | |
| FMI fall after each falling half-depth point (us) | 0.61, 0.64, 1.17, 0.78 | |

## 2. Cause

A 200 mV dip moves ENVF by about 0.17 V and D by about 74 mV, which lies between the detectors' trips on D
at ss (113.7 mV for DEEP and 78.8 mV for RET, from the model bench). Neither acts, so the comparator ends
the low once ENV is back near its level before the pause, about 2 us after the drive's half-depth point, as
it did for every deep pause before RELEASE. At tt RET's trip (72.4 mV) lies at D's step, so RET takes some
pauses and misses others. Dips of 50 and 100 mV give lows up to 10.2 and 10.7 us at ss for the same reason,
and no threshold may act on them.

The sweep before this one drove the antenna with linear 0.5 us edges and gave 9.91 us for this case. The
coil's 0.70 us envelope, which the sweep now applies, delays the comparator's release more than its fall.

## 3. First attempt

C3 was made smaller, so that D takes 0.54 of each ENVF step instead of 0.43, the kick capacitors were cut
to 32 fF, and V_RET was lowered from 65 to 57 mV at tt (release note, section 4.6). The model bench then
gives RET's trip on D as 66.6, 72.2 and 59.8 mV at tt, ss and ff. `make sweep SWEEP_JOBS=3` again gave 147
of 150 cases, with the same three failing at 10.97 to 10.98 us (the first pause of the frame).

A scratch run of the failing case with the model's inner nodes saved showed why. At the end of the pause
ENVF comes back by 150 to 170 mV only as the coil rings up, which takes about 2 us with its 0.70 us
envelope, and the lagging copy (4.15 us with the silicon RC at ss) follows a third of that meanwhile. D
therefore rises only 57 mV above rest against a trip of 68 mV. The ring-up costs about 40% of the step, so
a trip that catches a 200 mV dip at ss (under about 50 mV there) would leave RET only a few millivolts above
the rise after a 100 mV dip at ff (about 31 mV with the ripple), which the plan keeps free of either
detector.

## 4. State

The three cases stay failed in doc/model_sweep.rst and are listed in signoff/pending, with one attempt
recorded. Every row of the specification and every deep-pause row is met on the transistors. A 200 mV dip at
the weak field is an index of 5.3%, below the 10 to 30% of ISO/IEC 15693-2, and the transistor run at ss
with ngspice's RC gave 10.87 us, inside the window.
