* deep_weak100  100% pauses at the weak field

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* weak field, 2.0 V peak at tt; the drive falls to zero in each pause
.param ipeak = 0.397m
.param depth = 1.0

* start from a settled filter
.include benches/frame_held.spice
.end
