* deep_strong100  100% pauses at the strong field

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* strong field, 20 mA above the 0.70 mA that gives 3.6 V unloaded; the drive
* falls to zero in each pause
.param ipeak = 20.7m
.param depth = 1.0

* start from a settled filter
.include benches/frame_held.spice
.end
