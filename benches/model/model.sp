NUTASK model block run: model trip point at the filter output
* ==============================================================================
* model.sp  channel model in test mode on the servo ramp
* ==============================================================================

* The command bench adds the model card chan, with the figures of the block
* runs, and loads the compiled model.

* ------------------------------------------------------------------------------
* Ramp and tester
* ------------------------------------------------------------------------------

* The ramp of channel.sp and the servo of servo.spice, with the model in place
* of the channel. The model's comparator has no common mode, so the ramp comes
* back up for its rising trip.
.param rest    = 0.5
.param lead    = 26m
.param below   = -70m
.param slope   = 200
.param t_step  = 5u
.param t_ramp  = 25u
.param t_low   = {t_ramp + (lead - below) / slope}
.param t_back  = {t_low + 10u}
.param t_high  = {t_back + (lead - below) / slope}
.param t_stop  = {t_high + 10u}
.param anchor  = 0.02
.csparam ramp_stop = {t_stop}

vramp   DSET  0 pwl(0 0 {t_step} 0 {t_step + 1u} {lead} {t_ramp} {lead} {t_low} {below}
+ {t_back} {below} {t_high} {lead})
btin    TSRC  0 v = v(A) - v(DSET) + {anchor} * ({rest} - v(A))
rtin    TSRC  TIN 1k
vtest   TEN   0 {vdd}
rtest   TEN   TEST_EN 1k

* no field
vla     LA    0 0
vlb     LB    0 0

* ------------------------------------------------------------------------------
* Model
* ------------------------------------------------------------------------------

nchan   LA LB TEST_EN TIN FMI A VB chan

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u $&ramp_stop 0 0.2u
let a = v(a)
let vb = v(vb)
let fmi = v(fmi)
wrdata model.txt a vb fmi
.endc
.end
