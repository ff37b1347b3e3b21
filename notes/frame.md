# Frame measurement notes

## 1. Test frame with an FMI glitch out of order

The synthetic FMI is a PWL evaluated with numpy's interp, which needs its points in time order. A test that
added an idle-window glitch after the burst pulses gave a wrong waveform and pauses_seen of 0. The builder now
sorts the low pulses before it makes the PWL.

## 2. Carrier lost for part of a pause

The first check asked for ten carrier peaks in each amplitude window, so a carrier that vanished for 7 us of a
9 us pause still passed and the depth came from the few peaks left. Each window must now also hold at least half
of the peaks that the carrier's own half-cycle length predicts.

## 3. Median over the flat part

With a 0.70 us coil envelope the median of the peaks over a pause's flat part sits about 0.2% of the depth above
the settled level, because a monotone settling makes the median equal the value at the window's middle. For a
25 mV pause that is 0.03 mV less depth (24.97 mV in the lagged synthetic test), which was accepted.
