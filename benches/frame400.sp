* frame400  burst of at least 400 mV at the strong field
* CPU time about 5 min of one core at tt_1v80_27C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* strong field, 20 mA above the 0.70 mA that gives 3.6 V unloaded
.param ipeak = 20.7m

* The limiter compresses the dip, so the depth was set by runs for 400 to 440 mV
* at the antenna: 421 mV at tt, 426 mV at ss -20 C and 423 mV at ff 85 C.
.param depth = 0.150

* start from a settled filter
.include benches/frame_held.spice
.end
