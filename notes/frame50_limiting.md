# Bursts with the limiter conducting

## 1. Dip smaller than a current sink gives

frame50_limiting drives the coil with 1.08 mA, which holds the antenna at 2.74 V at tt with about 0.5 mA
peak in the shunts. The first depth (0.0090) was sized as if the held shunts were ideal current sinks, so
that the dip would be the drive step across the coil's 5.14 kohm. It gave a dip of 12.1 mV at tt instead of
about 50 mV, three pauses seen and a shortest FMI low of 3.76 us. The measured dip implies that the
shunts load the antenna with about three times the coil's conductance at this current, so they take up
about three quarters of the step.

The depth is now 0.033, set by two further runs at tt (0.037 gave 56.5 mV). The results are in the table
below.

| corner | mod_mv | pauses_seen | fmi_lows | low_min_us | low_max_us |
|---|---|---|---|---|---|
| tt_1v80_27C  | 47.7 | 4 | 4 | 9.15 | 9.66 |
| ss_1v62_m20C | 53.7 | 4 | 4 | 8.67 | 9.66 |
| ff_1v98_85C  | 40.1 | 4 | 4 | 8.42 | 9.27 |

## 2. Strong-field depth

The same compression sets the frame400 depth. A depth of 0.30 gave 722 mV at tt, well above the 440 mV
bound that keeps a collapsing pause from passing unseen. A depth of 0.193 gives 406 mV at ff 85 C, 424 mV
at tt and 433 mV at ss -20 C, with four pauses and FMI low for 8.24 to 9.54 us at every corner.

## 3. Filter not settled at the strong field

The first frame400 runs at depth 0.193 read the filter lead A - VB at 350 us as 1.12 mV (ss -20 C) and
1.14 mV (ff 85 C), against the 1 mV of the own row frame400_settled. Those readings were single points and
carried the carrier ripple that ENV passes to A. Taken as a 5 us mean, the lead is 0.94 mV at ss and
1.27 mV at ff (signoff sim). At ss it is the filter's own decay from a start-up step larger than the weak
field's, falling from -75 mV at 150 us to -7.2 mV at 250 us. At ff the lead is already -0.46 mV at 250 us,
but ENV then wanders by about 1 mV with a period of some 50 us through the idle window, as the limiter gate
charges in bursts and bleeds, and the comparator input follows it. The row stays open with the limiter.
