NUTASK rectifier gain and droop on the block alone
* ==============================================================================
* rectifier_gain.sp  incremental gain and droop of the peak detector
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* ------------------------------------------------------------------------------
* Sink bias
* ------------------------------------------------------------------------------

* NB5 from a copy of the bias block's diode at its design current
inb     0 NB5 0.2u
xnb5    NB5 NB5 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.5 as=0.5 pd=3 ps=3
+ nrd=0.5 nrs=0.5 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Carrier
* ------------------------------------------------------------------------------

* Peak 1.95 V from 1 us, 2.05 V from 15 us, no carrier from 25 us. Each coil
* end carries one half wave.
.param carrier = 13.56e6
vpeak   PEAK  0 pwl(0 0 1u 1.95 15u 1.95 15.1u 2.05 25u 2.05 25.05u 0)
bla     LASRC 0 v = max(v(PEAK) * sin(2 * pi * {carrier} * time), 0)
blb     LBSRC 0 v = max(-v(PEAK) * sin(2 * pi * {carrier} * time), 0)
rla     LASRC LA 100
rlb     LBSRC LB 100

xdut    LA LB ENV NB5 0 rectifier

.save v(LA) v(LB) v(ENV)

.control
set num_threads=1
tran 1n 30u 0 1n
let antenna = v(la) - v(lb)
meas tran peak_low max antenna from=10u to=15u
meas tran peak_high max antenna from=20u to=25u
meas tran env_low avg v(env) from=10u to=15u
meas tran env_high avg v(env) from=20u to=25u
meas tran env_start find v(env) at=26u
meas tran env_stop find v(env) at=28u
let gain = (env_high - env_low) / (peak_high - peak_low)
let droop_mv_us = (env_start - env_stop) * 1e3 / 2
print gain droop_mv_us
.endc
.end
