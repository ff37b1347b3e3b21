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

## 3. Fix

Not fixed yet, and RELEASE is unchanged. RET's trip on D must fall below D's step after a 200 mV dip at
every corner (about 73 mV) with room for the 10 mV of carrier ripple, while staying above its step after a
100 mV dip (about 37 mV). A trip near 55 mV at ss meets both. The string gives 71 mV at ss
against 65 mV at tt, and the pair adds 6 to 10 mV, so VH would move down by about 20 mV. Until then the sweep
records the three cases as failed, and no frame bench at 200 mV on the weak field is in the sign-off set.
