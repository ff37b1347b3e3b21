* ==============================================================================
* servo.spice  test-mode ramp of the filter lead, shared by trip and delay
* ==============================================================================

.include benches/fixture.spice

* ------------------------------------------------------------------------------
* Ramp
* ------------------------------------------------------------------------------

* Filter lead A - VB (V): rest, a lead that sets FMI high whatever the offset,
* a slow fall past the trip, and back. Halving the slope (V/s) moves either trip
* by at most 0.16 mV.
.param rest    = 0.5
.param lead    = 26m
.param below   = -35m
.param slope   = 200
.param t_step  = 5u
.param t_ramp  = 25u
.param t_low   = {t_ramp + (lead - below) / slope}
.param t_back  = {t_low + 10u}
.param t_high  = {t_back + (lead - below) / slope}
.param t_stop  = {t_high + 10u}
.csparam ramp_start = {t_ramp}
.csparam ramp_stop  = {t_stop}

vramp   RAMP  0 pwl(0 0 {t_step} 0 {t_step + 1u} {lead} {t_ramp} {lead}
+ {t_low} {below} {t_back} {below} {t_high} {lead})

* ------------------------------------------------------------------------------
* Tester
* ------------------------------------------------------------------------------

* TIN servoes A - VB to DSET, which the bench drives, since A follows VB with the
* 32 us filter time constant. The small pull towards rest gives the operating
* point a common mode.
.param anchor  = 0.02
btin    TSRC  0 v = v(xdut.xcore.a) - v(DSET) + {anchor} * ({rest} - v(xdut.xcore.a))

vtest   TEN   0 {vdd}
bfield  DRIVE 0 v = 0
