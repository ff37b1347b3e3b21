* frame25  25 mV burst at the weak field

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* weak field, 2.0 V peak at tt; depth for a 25 mV dip at the antenna
.param ipeak = 0.397m
.param depth = 0.0127

* field-on start-up judged in full: the idle window opens 350 us after field on
.param start = 350u

.include benches/frame.spice
.end
