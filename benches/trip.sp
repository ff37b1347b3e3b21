NUTASK comparator trip points in test mode
* ==============================================================================
* trip.sp  comparator falling and rising trip points
* ==============================================================================

* CPU time at tt_1v80_27C: 1.1 s on one thread

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param ipeak = 0

.include benches/fixture.spice

* ------------------------------------------------------------------------------
* Stimulus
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
.csparam stop = {t_stop}

vset    DSET  0 pwl(0 0 {t_step} 0 {t_step + 1u} {lead} {t_ramp} {lead}
+ {t_low} {below} {t_back} {below} {t_high} {lead})

* TIN servoes A - VB to DSET, since A follows VB with the 32 us filter time
* constant. The small pull towards rest gives the operating point a common mode.
.param anchor  = 0.02
btin    TSRC  0 v = v(xdut.xcore.a) - v(DSET) + {anchor} * ({rest} - v(xdut.xcore.a))

vtest   TEN   0 {vdd}
bfield  DRIVE 0 v = 0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(FMI) v(VDD) v(xdut.xcore.inp) v(xdut.xcore.inn)

.control
set num_threads=1
tran 0.1u $&stop 0 0.2u

let half = v(vdd)[0] / 2
let input = (v(xdut.xcore.inp) - v(xdut.xcore.inn)) * 1000
let high = v(fmi) gt half
let n = length(high)
let t = time[1,n-1]
let falls = (high[0,n-2] - high[1,n-1]) gt 0
let rises = (high[1,n-1] - high[0,n-2]) gt 0

* edges counted before any measure that depends on them
meas tran in_rest find input at=4u > /dev/null
meas tran fmi_lead find v(fmi) at=$&ramp_start > /dev/null
let n_fall = mean(falls * (t gt ramp_start)) * (n - 1)
let n_rise = 0

* The edge kicks INP - INN by about 1 mV through the hysteresis switch, so the
* input at the edge is extrapolated from the 4 us before it.
if fmi_lead gt half and n_fall gt 0
  meas tran t_fall when v(fmi)=$&half fall=1 td=$&ramp_start > /dev/null
  let t_early = t_fall - 4u
  let t_late = t_fall - 2u
  meas tran in_early find input at=$&t_early > /dev/null
  meas tran in_late find input at=$&t_late > /dev/null
  let fall_mv = in_rest - (2 * in_late - in_early)
  print fall_mv
  let n_rise = mean(rises * (t gt t_fall)) * (n - 1)
else
  echo "error: FMI never fell from high during the ramp"
end

if n_rise gt 0
  meas tran t_rise when v(fmi)=$&half rise=1 td=$&t_fall > /dev/null
  let t_early = t_rise - 4u
  let t_late = t_rise - 2u
  meas tran in_early find input at=$&t_early > /dev/null
  meas tran in_late find input at=$&t_late > /dev/null
  let rise_mv = in_rest - (2 * in_late - in_early)
  let hyst_mv = fall_mv - rise_mv
  print rise_mv hyst_mv
else
  echo "error: FMI never rose after its fall"
end
.endc
.end
