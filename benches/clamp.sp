* clamp  antenna peak with the strong field, at field on and after pauses
* CPU time about 47 s of one core at tt_1v80_27C, both runs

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

* Field on at 0 with a 0.5 us time constant, a 30% pause at 20 us and a 100%
* pause at 40 us. Each pause time is its half-depth point.
.param p1    = 20u
.param p2    = 40u
.param width = 9.44u
.param edge  = 0.5u

vpause  PAUSE 0 pwl(
+ 0 1
+ {p1 - edge/2} 1 {p1 + edge/2} 0.7 {p1 + width - edge/2} 0.7 {p1 + width + edge/2} 1
+ {p2 - edge/2} 1 {p2 + edge/2} 0   {p2 + width - edge/2} 0   {p2 + width + edge/2} 1)
bfield  DRIVE 0 v = (1 - exp(-time / 0.5u)) * v(PAUSE)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(LA) v(LB)

* The transient runs once with each starting polarity of the carrier, because
* the first peaks at field on alternate in sign and the larger one can fall on
* either terminal.
.control
set num_threads=1

* carrier starting with LA positive
tran 1n 70u 0 1n
let antenna = v(la) - v(lb)
let magnitude = vecmax(abs(antenna))
set first = "$&magnitude"

* carrier starting with LA negative
alterparam coil phase = 3.141592653589793
reset
tran 1n 70u 0 1n
let antenna = v(la) - v(lb)
let magnitude = vecmax(abs(antenna))
set second = "$&magnitude"

* figures
let peak_v_pos = $first
let peak_v_neg = $second
let peak_v = peak_v_pos * (peak_v_pos ge peak_v_neg) + peak_v_neg * (peak_v_neg gt peak_v_pos)
print peak_v_pos peak_v_neg peak_v
.endc
.end
