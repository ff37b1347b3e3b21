# Idle window and filter settling

With the idle window at 150 to 250 us, the slow corner still had the filter charged from field-on when the
window opened. frame50 at ss_1v62_m20C (signoff sim) shows A - VB at 27.4 mV at 150 us and 2.3 mV at
250 us, so a false dip of 15 mV from the coil side would have left FMI high and idle_edges at 0 for most of
the window.

The frame timeline now runs start-up to 350 us, the idle window from 350 to 450 us and the burst from
450 us, and the power window moved to 350 to 450 us. The same run gives 0.009 mV at 350 us. The frame
benches print the lead at 150, 250 and 350 us, and own rows hold it under 1 mV when the window opens.

## Carrier ripple in the settling figure

The first settling figures were single points of A - VB. ENV carries the carrier ripple, which the filter
passes to A, so at ff_1v98_85C frame50_settled read 1.43 mV in a CI run while the filter had settled. The
frame benches now take each lead as the mean over the 5 us before 150, 250 and 350 us, about 68 carrier
periods. frame50 at ff_1v98_85C then reads 0.82 mV (signoff sim, schematic).
