* limiter_step  held limiter loop under drive steps at the strong field
* CPU time about 11 min of one core at ff_1v98_85C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* strong field, 20 mA above the 0.70 mA that gives 3.6 V unloaded
.param ipeak = 20.7m

.include benches/fixture.spice

* ------------------------------------------------------------------------------
* Tester pins
* ------------------------------------------------------------------------------

vtest   TEN   0 0
vtin    TSRC  0 0.5

* ------------------------------------------------------------------------------
* Field
* ------------------------------------------------------------------------------

* No field to 20 us, then the strong field with a 0.5 us time constant. The
* drive steps by +10% at 120 us and by -10% of that level at 270 us, each step
* with a 0.5 us edge. Quiet windows of 50 us precede both steps. The filter is
* held until 50 us, so the first window opens on a settled load on ENV.
.param on      = 20u
.param up      = 120u
.param down    = 270u
.param edge    = 0.5u
.param hold_end = 50u

vstep   STEP  0 pwl(0 1 {up} 1 {up + edge} 1.1 {down} 1.1 {down + edge} 0.99)
bfield  DRIVE 0 v = (time > {on} ? 1 - exp(-(time - {on}) / 0.5u) : 0) * v(STEP)

.include benches/settled.spice

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The loop's wander is a fraction of a millivolt on ENV, below what the default
* tolerance resolves on the rectifier's peak charge, so reltol is tightened.
.options reltol=1e-4

.save v(LA) v(LB) v(xdut.env) v(xdut.xlimiter.g) v(xdut.xlimiter.fa) v(xdut.xlimiter.fb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 370u 0 1n

* gates with no field, as magnitudes
let gate = abs(v(xdut.xlimiter.g))
let fast = abs(v(xdut.xlimiter.fa)) + abs(v(xdut.xlimiter.fb))
meas tran g_idle max gate from=1u to=19u
meas tran f_idle max fast from=1u to=19u
let g_idle_mv = g_idle * 1000
let f_idle_mv = f_idle * 1000
print g_idle_mv f_idle_mv

linearize v(la) v(lb) v(xdut.env)
let antenna = v(la) - v(lb)
let env = v(xdut.env)
wrdata limiter_step.txt antenna env
.endc
.end
