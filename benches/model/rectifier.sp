NUTASK model block run: rectifier gain and droop
* ==============================================================================
* rectifier.sp  envelope at two carrier levels and with no carrier
* ==============================================================================

* The command bench adds the corner, the cells and the two carrier peaks
* peak1 and peak2 (V).

* ------------------------------------------------------------------------------
* Bias from the 1 uA reference
* ------------------------------------------------------------------------------

vdd     VDD   0 {vdd}
iref    0 IREF 1u
riref   IREF  0 100meg
ciref   IREF  0 0.2p
xbias   VDD 0 IREF NB5 NBIAS PBIAS VBI bias

* ------------------------------------------------------------------------------
* Carrier
* ------------------------------------------------------------------------------

* Peak: peak1 from 1 us, peak2 from 15 us, no carrier from 25 us. Each coil end
* carries one half wave, as the power-path pair holds the other end near VSS.
.param carrier = 13.56e6
vpeak   PEAK  0 pwl(0 0 1u {peak1} 15u {peak1} 15.1u {peak2} 25u {peak2} 25.05u 0)
bla     LASRC 0 v = max(v(PEAK) * sin(2 * pi * {carrier} * time), 0)
blb     LBSRC 0 v = max(-v(PEAK) * sin(2 * pi * {carrier} * time), 0)
rla     LASRC LA 100
rlb     LBSRC LB 100

* ------------------------------------------------------------------------------
* Rectifier
* ------------------------------------------------------------------------------

xdut    LA LB ENV NB5 0 rectifier

.save v(LA) v(LB) v(ENV)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 30u 0 1n
linearize v(la) v(lb) v(env)
let antenna = v(la) - v(lb)
let env = v(env)
wrdata rectifier.txt antenna env
.endc
.end
