NUTASK model block run: channel trip point at the filter output
* ==============================================================================
* channel.sp  channel in test mode on a deep servo ramp
* ==============================================================================

.param ipeak = 0

.include benches/fixture.spice

* ------------------------------------------------------------------------------
* Ramp
* ------------------------------------------------------------------------------

* The ramp and servo of servo.spice at the same slope, taken to -70 mV so that a
* trip point far from the comparator's own is still found. Only the falling trip
* is read, and the run stops at the bottom of the ramp: while A - VB is held below
* zero, A and VB drift up at about 1.5 mV/us, and the comparator's common mode
* with them.
.param rest    = 0.5
.param lead    = 26m
.param below   = -70m
.param slope   = 200
.param t_step  = 5u
.param t_ramp  = 25u
.param t_low   = {t_ramp + (lead - below) / slope}
.param t_stop  = {t_low + 10u}
.param anchor  = 0.02
.csparam ramp_stop = {t_stop}

vramp   DSET  0 pwl(0 0 {t_step} 0 {t_step + 1u} {lead} {t_ramp} {lead} {t_low} {below})

* ------------------------------------------------------------------------------
* Tester
* ------------------------------------------------------------------------------

btin    TSRC  0 v = v(xdut.xcore.a) - v(DSET) + {anchor} * ({rest} - v(xdut.xcore.a))
vtest   TEN   0 {vdd}
bfield  DRIVE 0 v = 0

.save v(FMI) v(xdut.xcore.a) v(xdut.vb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u $&ramp_stop 0 0.2u
let a = v(xdut.xcore.a)
let vb = v(xdut.vb)
let fmi = v(fmi)
wrdata channel.txt a vb fmi
.endc
.end
