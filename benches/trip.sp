NUTASK comparator trip points in test mode
* ==============================================================================
* trip.sp  comparator falling and rising trip points
* ==============================================================================

* CPU time at tt_1v80_27C: 1.1 s on one thread

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param ipeak = 0

.include benches/servo.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vset    DSET  RAMP 0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(FMI) v(VDD) v(xdut.xcore.inp) v(xdut.xcore.inn)

.control
set num_threads=1
tran 0.1u $&ramp_stop 0 0.2u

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
