* frame50_limiting  50 mV burst with the limiter conducting
* CPU time about 5.5 min of one core at tt_1v80_27C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* 1.08 mA of drive holds the antenna at the 2.74 V clamp at tt, with about 0.5 mA
* peak in the shunts.
.param ipeak = 1.08m

* The held shunts sit in weak inversion here, and the droop of G through a pause
* takes back part of the dip, so the depth was set by runs for 50 mV at the
* antenna at tt.
.param depth = 0.050

* start from a settled filter
.include benches/frame_held.spice
.end
