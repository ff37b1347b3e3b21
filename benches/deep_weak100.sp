* deep_weak100  100% pauses at the weak field

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* weak field, 2.0 V peak at tt; the drive falls to zero in each pause
.param ipeak = 0.397m
.param depth = 1.0

* start from a settled filter: held to 30 us, idle window from 50 us
.param start    = 50u
.param hold_end = 30u
.include benches/settled.spice

.include benches/frame.spice
.end
