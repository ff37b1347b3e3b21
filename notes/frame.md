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

## 4. Full pauses

A 100% pause leaves no carrier in its flat part, so no peak window can give its depth. A pause whose drive
falls to 0.1% of its full level or below is taken as a full pause, and its depth is the carrier level before
the burst. The antenna must then stay under 5% of that level in the second half of the time the drive sits
at zero, or the run fails. Any other pause with no carrier in its flat part still fails as before.

The first version looked for the quiet antenna in the second half of the flat part, which ends where the
drive is back at 10% of its level. The synthetic full pauses then read 0.15 to 0.22 V there and failed. The
window now ends where the drive leaves zero. In deep_weak100 at ss_1v62_m20C the antenna reads 2.4 mV in
that window.
