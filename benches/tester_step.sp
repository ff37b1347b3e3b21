NUTASK trip point by forced DC steps on TIN
* ==============================================================================
* tester_step.sp  tester's DC step search for the falling trip
* ==============================================================================

* CPU time at tt_1v80_27C: 14 s on one thread

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param ipeak = 0

.include benches/fixture.spice

* ------------------------------------------------------------------------------
* Tester sequence
* ------------------------------------------------------------------------------

* No field. TIN is at 0.4 V when TEST_EN rises at 20 us. From 600 us TIN steps up
* by 6.0, 6.5, ... 15.5 mV, each step held for 300 us and followed by 300 us at
* 0.4 V, which is over six filter time constants at every corner.
.param base     = 0.4
.param first    = 6m
.param spacing  = 0.5m
.param steps    = 20
.param start    = 600u
.param hold     = 300u
.param edge     = 1u
.csparam first_mv   = {first * 1000}
.csparam spacing_mv = {spacing * 1000}
.csparam start_at   = {start}
.csparam hold_for   = {hold}
.csparam step_count = {steps}
.csparam stop_at    = {start + 2 * steps * hold}

bfield  DRIVE 0 v = 0
vtest   TEN   0 pwl(0 0 20u 0 20.02u {vdd})

* staircase of pulses: step k is first + k * spacing, from start + 2 k hold.
* Parameters are named bare in the expression; in braces inside it they were
* taken wrongly.
.param period = {2 * hold}
bsteps  TSRC  0 v = base + u(time - start) * (first + spacing * floor((time - start) / period))
+ * min(max((time - start - period * floor((time - start) / period)) / edge, 0), 1)
+ * min(max((hold - (time - start - period * floor((time - start) / period))) / edge + 1, 0), 1)

.save v(FMI_PAD) v(VDD) v(TSRC)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 0.2u $&stop_at 0 0.5u

let half = v(vdd)[0] / 2
let k = 0
let trips = 0
let step_trip_mv = -1
let misses = 0
* The first step that sets FMI_PAD low is the trip; every larger step must trip too.
repeat $&step_count
  let t_up = start_at + 2 * k * hold_for
  let t_down = t_up + hold_for
  meas tran pad_min min v(fmi_pad) from=$&t_up to=$&t_down > /dev/null
  if pad_min lt half
    let trips = trips + 1
    if step_trip_mv lt 0
      let step_trip_mv = first_mv + k * spacing_mv
    end
  else
    if step_trip_mv ge 0
      let misses = misses + 1
    end
  end
  let k = k + 1
end

* FMI_PAD must be high before the first step, and some step must trip.
meas tran pad_before min v(fmi_pad) from=300u to=$&start_at > /dev/null
let low_before = pad_before lt half
if step_trip_mv lt 0
  echo "error: no step set FMI_PAD low"
else
  print step_trip_mv trips misses low_before
end
.endc
.end
