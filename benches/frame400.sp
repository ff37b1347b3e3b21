* frame400  burst of at least 400 mV at the strong field

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* strong field, 20 mA above the 0.70 mA that gives 3.6 V unloaded
.param ipeak = 20.7m
.param depth = 0.175

.include benches/frame.spice
.end
