* limiter_dc  held and fast limiter thresholds from a DC sweep
* CPU time under 1 s of one core at tt_1v80_27C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* ------------------------------------------------------------------------------
* Limiter on its bias
* ------------------------------------------------------------------------------

vdd     VDD   0 {vdd}
iref    0 IREF 1u
riref   IREF  0 100meg
ciref   IREF  0 0.2p
xbias   VDD 0 IREF NB5 NBIAS PBIAS VBI bias

* LA swept with LB at VSS, as at the top of a carrier half cycle
vla     LA    0 2
xlimiter LA 0 NB5 VDD 0 limiter

* The held gate is forced to VSS, so that the current drawn above the held
* threshold is the fast path's alone.
vgate   xlimiter.g 0 0

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
dc vla 1.5 4.0 1m
let drawn = -i(vla)

* held threshold: the sense current passes IH and HA lifts
meas dc held_v find v(la) when v(xlimiter.ha)=0.4
* fast threshold and the fast path's 20 mA point
meas dc fast_v find v(la) when drawn=100u
meas dc fast_20ma_v find v(la) when drawn=20m
let fast_margin_v = fast_v - held_v
print held_v fast_v fast_margin_v fast_20ma_v
.endc
.end
