NUTASK comparator delay in test mode
* ==============================================================================
* delay.sp  comparator delay beyond each trip point
* ==============================================================================

* CPU time at tt_1v80_27C: 3.1 s on one thread

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param ipeak = 0

.include benches/servo.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Steps of the lead (V), set from the ramp's trip points before the second run:
* beyond the falling trip, beyond the rising trip, rest, then just beyond the
* falling trip.
.param fall_step  = 0
.param rise_step  = 0
.param fall3_step = 0
.param edge    = 20n
.param t_fall  = 5u
.param t_rise  = 10u
.param t_rest  = 15u
.param t_fall3 = 30u
.csparam step_fall  = {t_fall + edge / 2}
.csparam step_rise  = {t_rise + edge / 2}
.csparam step_fall3 = {t_fall3 + edge / 2}
.csparam step_stop  = {t_fall3 + 10u}

vsteps  STEPS 0 pwl(0 0 {t_fall} 0 {t_fall + edge} {fall_step}
+ {t_rise} {fall_step} {t_rise + edge} {rise_step}
+ {t_rest} {rise_step} {t_rest + edge} 0
+ {t_fall3} 0 {t_fall3 + edge} {fall3_step})

.param stepping = 0
bset    DSET  0 v = (1 - {stepping}) * v(RAMP) + {stepping} * v(STEPS)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(FMI) v(VDD) v(xdut.xcore.inp) v(xdut.xcore.inn)

.control
set num_threads=1

* Trip points from the ramp
tran 0.1u $&ramp_stop 0 0.2u

let half = v(vdd)[0] / 2
let input = (v(xdut.xcore.inp) - v(xdut.xcore.inn)) * 1000
let high = v(fmi) gt half
let n = length(high)
let t = time[1,n-1]
let falls = (high[0,n-2] - high[1,n-1]) gt 0
let rises = (high[1,n-1] - high[0,n-2]) gt 0

meas tran in_rest find input at=4u > /dev/null
meas tran in_lead find input at=8u > /dev/null
meas tran fmi_lead find v(fmi) at=$&ramp_start > /dev/null
let gain = (in_lead - in_rest) / 26
let n_fall = mean(falls * (t gt ramp_start)) * (n - 1)
let n_rise = 0
let found = 0

* The edge kicks INP - INN by about 1 mV through the hysteresis switch, so the
* input at the edge is extrapolated from the 4 us before it.
if fmi_lead gt half and n_fall gt 0
  meas tran t_edge when v(fmi)=$&half fall=1 td=$&ramp_start > /dev/null
  let t_early = t_edge - 4u
  let t_late = t_edge - 2u
  meas tran in_early find input at=$&t_early > /dev/null
  meas tran in_late find input at=$&t_late > /dev/null
  let fall_trip = 2 * in_late - in_early - in_rest
  let n_rise = mean(rises * (t gt t_edge)) * (n - 1)
else
  echo "error: FMI never fell from high during the ramp"
end

if n_rise gt 0
  meas tran t_edge when v(fmi)=$&half rise=1 td=$&t_edge > /dev/null
  let t_early = t_edge - 4u
  let t_late = t_edge - 2u
  meas tran in_early find input at=$&t_early > /dev/null
  meas tran in_late find input at=$&t_late > /dev/null
  let rise_trip = 2 * in_late - in_early - in_rest
  let found = 1
else
  echo "error: FMI never rose after its fall"
end

* Steps from the trip points, referred back through the follower gain
if found gt 0
  let fall_step = (fall_trip - 10) / gain / 1000
  let rise_step = (rise_trip + 10) / gain / 1000
  let fall3_step = (fall_trip - 3) / gain / 1000
  alterparam stepping = 1
  alterparam fall_step = $&fall_step
  alterparam rise_step = $&rise_step
  alterparam fall3_step = $&fall3_step
  reset
  tran 1n $&step_stop 0 5n

  let half = v(vdd)[0] / 2
  let high = v(fmi) gt half
  let n = length(high)
  let t = time[1,n-1]
  let falls = (high[0,n-2] - high[1,n-1]) gt 0
  let rises = (high[1,n-1] - high[0,n-2]) gt 0
  let n_fall = mean(falls * (t gt step_fall) * (t lt step_rise)) * (n - 1)
  let n_rise = mean(rises * (t gt step_rise) * (t lt step_fall3)) * (n - 1)
  let n_fall3 = mean(falls * (t gt step_fall3)) * (n - 1)

  if n_fall gt 0
    meas tran t_edge when v(fmi)=$&half fall=1 td=$&step_fall > /dev/null
    let fall_us = (t_edge - step_fall) * 1e6
    print fall_us
  else
    echo "error: no FMI fall after the 10 mV step"
  end
  if n_rise gt 0
    meas tran t_edge when v(fmi)=$&half rise=1 td=$&step_rise > /dev/null
    let rise_us = (t_edge - step_rise) * 1e6
    print rise_us
  else
    echo "error: no FMI rise after the 10 mV step"
  end
  if n_fall3 gt 0
    meas tran t_edge when v(fmi)=$&half fall=1 td=$&step_fall3 > /dev/null
    let fall3_us = (t_edge - step_fall3) * 1e6
    print fall3_us
  else
    echo "error: no FMI fall after the 3 mV step"
  end
end
.endc
.end
