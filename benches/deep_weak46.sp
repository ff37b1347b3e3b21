* deep_weak46  pauses of index 30% at the weak field

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* weak field, 2.0 V peak at tt; an index (a - b)/(a + b) of 30% leaves b/a at
* 0.7/1.3, a dip of 46.15% of the drive
.param ipeak = 0.397m
.param depth = 0.4615

* start from a settled filter
.include benches/frame_held.spice
.end
