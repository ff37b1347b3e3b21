* frame20  20 mV burst at the weak field

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* weak field, 2.0 V peak at tt; depth for a 20 mV dip at the antenna
.param ipeak = 0.397m
.param depth = 0.0101

* start from a settled filter
.include benches/frame_held.spice
.end
