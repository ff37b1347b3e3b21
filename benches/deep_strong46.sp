* deep_strong46  pauses of index 30% at the strong field

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* strong field, 20 mA above the 0.70 mA that gives 3.6 V unloaded; an index
* (a - b)/(a + b) of 30% leaves b/a at 0.7/1.3, a dip of 46.15% of the drive
.param ipeak = 20.7m
.param depth = 0.4615

* start from a settled filter
.include benches/frame_held.spice
.end
