* power  rail power with the weak field on, unmodulated

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param ipeak = 0.397m

.include benches/fixture.spice

vtest   TEN   0 0
vtin    TSRC  0 0.5
bfield  DRIVE 0 v = 1 - exp(-time / 0.5u)

* The filter is held through start-up, so the channel has settled when the
* 100 us window opens at 50 us.
.param hold_end = 30u
.include benches/settled.spice

.save v(VDD) i(vdd)

.control
set num_threads=1
tran 2n 150u 0 2n
let power = -v(vdd) * i(vdd) * 1e6
meas tran rail_uw avg power from=50u to=150u
.endc
.end
