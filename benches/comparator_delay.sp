NUTASK comparator delay at 10 mV overdrive
* ==============================================================================
* comparator_delay.sp  comparator trip points and delay, driven by the followers
* ==============================================================================

* CPU time at tt_1v80_27C: 1.3 s on one thread

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

vdd     VDD   0 {vdd}

* PBIAS and NBIAS from mirror diodes on the 1 uA reference
ipbias  PBIAS 0 0.5u
rpbias  PBIAS 0 100meg
xpdiode PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
inbias  0 NBIAS 1u
rnbias  NBIAS 0 100meg
xndiode NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Filter lead A - VB (V): rest, a lead that sets FMI high whatever the offset,
* a slow fall past the falling trip, and back past the rising one.
.param lead   = 26m
.param below  = -35m
.param slope  = 200
.param t_step = 5u
.param t_ramp = 25u
.param t_low  = {t_ramp + (lead - below) / slope}
.param t_back = {t_low + 10u}
.param t_high = {t_back + (lead - below) / slope}
.param t_stop = {t_high + 10u}
.csparam ramp_start = {t_ramp}
.csparam ramp_stop  = {t_stop}
vramp   RAMP  0 pwl(0 0 {t_step} 0 {t_step + 1u} {lead} {t_ramp} {lead}
+ {t_low} {below} {t_back} {below} {t_high} {lead})

* Steps of the lead (V), set from the ramp's trip points before the second run:
* beyond the falling trip, then beyond the rising trip.
.param fall_step = 0
.param rise_step = 0
.param edge      = 20n
.param t_fall    = 5u
.param t_rise    = 10u
.csparam step_fall = {t_fall + edge / 2}
.csparam step_rise = {t_rise + edge / 2}
.csparam step_stop = {t_rise + 10u}
vsteps  STEPS 0 pwl(0 0 {t_fall} 0 {t_fall + edge} {fall_step}
+ {t_rise} {fall_step} {t_rise + edge} {rise_step})

.param stepping = 0
blead   LEAD  0 v = (1 - {stepping}) * v(RAMP) + {stepping} * v(STEPS)

* VB at the VBI level through its output resistance; A from the lead through
* the low source impedance that the filter capacitor gives a fast edge
vvbi    VBI   0 0.5
rvb     VBI   VB 50k
ba      ASRC  0 v = 0.5 + v(LEAD)
ra      ASRC  A 10k

* ------------------------------------------------------------------------------
* Comparator, driven by the follower pair and loaded by the tag logic
* ------------------------------------------------------------------------------

xsource A VB INP INN PBIAS VDD 0 follower_pair
xdut    INP INN FMI NBIAS VDD 0 comparator
vlogic  VLOGIC 0 {vdd}
xlogic  FMI 0 0 VLOGIC VLOGIC FMI_LOGIC sky130_fd_sc_hd__inv_1
cfmi    FMI 0 10f
clogic  FMI_LOGIC 0 10f

.save v(FMI) v(VDD) v(INP) v(INN)

.control
set num_threads=1

* Trip points from the ramp
tran 0.1u $&ramp_stop 0 0.2u

let half = v(vdd)[0] / 2
let input = (v(inp) - v(inn)) * 1000
let high = v(fmi) gt half
let n = length(high)
let t = time[1,n-1]
let falls = (high[0,n-2] - high[1,n-1]) gt 0
let rises = (high[1,n-1] - high[0,n-2]) gt 0

meas tran in_rest find input at=4u > /dev/null
meas tran in_lead find input at=20u > /dev/null
meas tran fmi_lead find v(fmi) at=$&ramp_start > /dev/null
let gain = (in_lead - in_rest) / 26
let n_fall = mean(falls * (t gt ramp_start)) * (n - 1)
let n_rise = 0
let found = 0

* The edge kicks INP - INN through the hysteresis switch, so the input at the
* edge is extrapolated from the 4 us before it.
if fmi_lead gt half and n_fall gt 0
  meas tran t_edge when v(fmi)=$&half fall=1 td=$&ramp_start > /dev/null
  let t_early = t_edge - 4u
  let t_late = t_edge - 2u
  meas tran in_early find input at=$&t_early > /dev/null
  meas tran in_late find input at=$&t_late > /dev/null
  let fall_mv = in_rest - (2 * in_late - in_early)
  let n_rise = mean(rises * (t gt t_edge)) * (n - 1)
  print fall_mv
else
  echo "error: FMI never fell from high during the ramp"
end

if n_rise gt 0
  meas tran t_edge when v(fmi)=$&half rise=1 td=$&t_edge > /dev/null
  let t_early = t_edge - 4u
  let t_late = t_edge - 2u
  meas tran in_early find input at=$&t_early > /dev/null
  meas tran in_late find input at=$&t_late > /dev/null
  let rise_mv = in_rest - (2 * in_late - in_early)
  let found = 1
  print rise_mv
else
  echo "error: FMI never rose after its fall"
end

* Steps 10 mV beyond each trip point, referred back through the follower gain
if found gt 0
  let fall_step = (-fall_mv - 10) / gain / 1000
  let rise_step = (-rise_mv + 10) / gain / 1000
  alterparam stepping = 1
  alterparam fall_step = $&fall_step
  alterparam rise_step = $&rise_step
  reset
  tran 1n $&step_stop 0 5n

  let half = v(vdd)[0] / 2
  let high = v(fmi) gt half
  let n = length(high)
  let t = time[1,n-1]
  let falls = (high[0,n-2] - high[1,n-1]) gt 0
  let rises = (high[1,n-1] - high[0,n-2]) gt 0
  let n_fall = mean(falls * (t gt step_fall) * (t lt step_rise)) * (n - 1)
  let n_rise = mean(rises * (t gt step_rise)) * (n - 1)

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
end
.endc
.end
