* ==============================================================================
* release_field.spice  coil voltages of the release path runs
* ==============================================================================

* The including deck sets the carrier peaks (V): weak, nudge (a small step
* above weak) and strong, and the ramp rate (V/s).

* ------------------------------------------------------------------------------
* Timeline (s)
* ------------------------------------------------------------------------------

* Field on to weak at 0, a small step to nudge at t_nudge, no carrier from
* t_off to t_on, a rising ramp for RET from t_rise, strong from t_strong, a
* falling ramp for DEEP from t_fall, end at t_stop. D has about 10 us to come
* back to rest before each measurement.
.param t_nudge  = 22u
.param t_off    = 31.5u
.param t_on     = 31.9u
.param t_rise   = 33u
.param t_ramp   = 4u
.param t_strong = {t_rise + t_ramp}
.param t_fall   = 55u
.param t_stop   = {t_fall + t_ramp}
.param edge     = 20n
.csparam stop = {t_stop}

vpeak   PEAK  0 pwl(0 0 1u {weak} {t_nudge} {weak} {t_nudge + edge} {nudge}
+ {t_off} {nudge} {t_off + edge} 0 {t_on} 0 {t_on + edge} {nudge}
+ {t_rise} {nudge} {t_strong} {nudge + rate * t_ramp} {t_strong + edge} {strong}
+ {t_fall} {strong} {t_stop} {strong - rate * t_ramp})

* ------------------------------------------------------------------------------
* Coil voltages
* ------------------------------------------------------------------------------

* Each coil end carries one half wave, as the power-path pair holds the other
* end near VSS.
.param carrier = 13.56e6
bla     LASRC 0 v = max(v(PEAK) * sin(2 * pi * {carrier} * time), 0)
blb     LBSRC 0 v = max(-v(PEAK) * sin(2 * pi * {carrier} * time), 0)
rla     LASRC LA 100
rlb     LBSRC LB 100
