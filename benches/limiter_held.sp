NUTASK limiter held threshold on its own bias diode
* ==============================================================================
* limiter_held.sp  held limiter threshold from a DC sweep of LA
* ==============================================================================

* CPU time under 1 s of one core at tt_1v80_27C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* ------------------------------------------------------------------------------
* Limiter on an ideal bias
* ------------------------------------------------------------------------------

vdd     VDD   0 {vdd}

* NB5 from 1 uA into a diode of the bias block's size
ib      0 NB5 1u
xdiode  NB5 NB5 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
+ nrd=0.5 nrs=0.5 sa=0 sb=0 sd=0 mult=1 m=1

* LA swept with LB at VSS, G held at VSS so that HA reads the sense current
vla     LA    0 2
xlimiter LA 0 NB5 VDD 0 limiter
vgate   xlimiter.g 0 0

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
dc vla 1.5 4.0 1m
meas dc held_v find v(la) when v(xlimiter.ha)=0.4
print held_v
.endc
.end
