* frame50_limiting  50 mV burst with the limiter conducting

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* Drive of 1.08 mA peak, so the shunts carry about 0.5 mA at the typical
* clamp of 2.74 V. With G held, the shunts are current sinks and the dip is the
* drive step across the coil's 5.14 kohm, so the depth is 50 mV / (1.08 mA * 5.14 kohm).
.param ipeak = 1.08m
.param depth = 0.037

.include benches/frame.spice
.end
