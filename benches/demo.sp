* demo  25 mV burst at the weak field, from a settled filter

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* weak field, 2.0 V peak at tt; depth for a 25 mV dip at the antenna, as frame25
.param ipeak = 0.397m
.param depth = 0.0127

* start from a settled filter
.include benches/frame_held.spice
.end
