* logic  self-test counter on the channel model, through d_cosim and Icarus

* ==============================================================================
* logic.sp  counter and channel model under a test-mode burst
* ==============================================================================

* The run script places nutask.osdi and selftest_cosim.vvp in the working folder.

.control
pre_osdi nutask.osdi
.endc

.param vdd   = 1.8
.param peak  = 2.0
.param depth = 0.025

* ------------------------------------------------------------------------------
* Timeline (s)
* ------------------------------------------------------------------------------

* Field on at 0, TIN moved to 0.4 V at 290 us, test mode entered at 300 us,
* CLEAR at 420 us, burst of four pauses from 450 us (symbols 00, 11, 00, 01),
* TIN moved to 1.4 V at 735 us, test mode left at 740 us, end at 770 us. Each
* pause time is its half-depth point.
.param tin_low  = 290u
.param entry    = 300u
.param clear_at = 420u
.param burst    = 450u
.param p1       = {burst + 9.44u}
.param p2       = {burst + 141.60u}
.param p3       = {burst + 160.48u}
.param p4       = {burst + 254.88u}
.param tin_high = 735u
.param exit     = 740u
.param width    = 9.44u
.param edge     = 0.5u
.param pin_edge = 20n
.param low      = {1 - depth}

* ------------------------------------------------------------------------------
* Field
* ------------------------------------------------------------------------------

* The envelope rises with a 0.5 us time constant and dips at each pause. The
* coil is driven differentially, LA and LB in opposite phase about ground.
vpause  PAUSE 0 pwl(
+ 0 1
+ {p1 - edge/2} 1 {p1 + edge/2} {low} {p1 + width - edge/2} {low} {p1 + width + edge/2} 1
+ {p2 - edge/2} 1 {p2 + edge/2} {low} {p2 + width - edge/2} {low} {p2 + width + edge/2} 1
+ {p3 - edge/2} 1 {p3 + edge/2} {low} {p3 + width - edge/2} {low} {p3 + width + edge/2} 1
+ {p4 - edge/2} 1 {p4 + edge/2} {low} {p4 + width - edge/2} {low} {p4 + width + edge/2} 1)
bfield  FIELD 0 v = {peak / 2} * (1 - exp(-time / 0.5u)) * v(PAUSE) * sin(2 * pi * 13.56e6 * time)
ela     SRCA 0 FIELD 0 1
elb     SRCB 0 FIELD 0 -1
rla     SRCA LA 100
rlb     SRCB LB 100

* ------------------------------------------------------------------------------
* Tester pins
* ------------------------------------------------------------------------------

vtin    TSRC 0 pwl(0 1.4 {tin_low} 1.4 {tin_low + pin_edge} 0.4 {tin_high} 0.4 {tin_high + pin_edge} 1.4)
vtest   TEN  0 pwl(0 0 {entry} 0 {entry + pin_edge} {vdd} {exit} {vdd} {exit + pin_edge} 0)
vclear  CSRC 0 pwl(0 0 {clear_at} 0 {clear_at + pin_edge} {vdd} {clear_at + 1u} {vdd} {clear_at + 1u + pin_edge} 0)
rtest   TEN  TEST_EN 1k
rtin    TSRC TIN 1k
rclear  CSRC CLEAR 1k

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

nchannel LA LB TEST_EN TIN FMI A VB channel
.model channel nutask_channel vdd={vdd}

* ------------------------------------------------------------------------------
* Counter
* ------------------------------------------------------------------------------

* The carrier becomes the clock at its zero crossings. CUT marks each pause at
* its half-depth points, for the checker's expected counts, and TIN_D marks
* TIN at 1.4 V.
aclock  [%vd(LA LB)] [CARRIER] zero_cross
.model zero_cross adc_bridge in_low=0 in_high=0
apins   [%v(TEST_EN) %v(FMI) %v(CLEAR)] [TEST_EN_D FMI_D CLEAR_D] half_rail
.model half_rail adc_bridge in_low={vdd / 2} in_high={vdd / 2}
atin    [%v(TIN)] [TIN_D] tin_level
.model tin_level adc_bridge in_low=0.9 in_high=0.9
acut    [%v(PAUSE)] [CUT] half_depth
.model half_depth adc_bridge in_low={1 - depth / 2} in_high={1 - depth / 2}

acounter [CLEAR_D TEST_EN_D FMI_D CARRIER] [
+ pauses7 pauses6 pauses5 pauses4 pauses3 pauses2 pauses1 pauses0
+ last7 last6 last5 last4 last3 last2 last1 last0
+ shortest7 shortest6 shortest5 shortest4 shortest3 shortest2 shortest1 shortest0
+ longest7 longest6 longest5 longest4 longest3 longest2 longest1 longest0
+ GATED] counter
* With the default output delay of 1 ns d_cosim cannot cut the time step short
* enough after an output and reports time reversals, so the delay is 10 ns.
.model counter d_cosim simulation="ivlng" sim_args=["selftest_cosim.vvp"] delay=10n

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 2n 770u 0 2n
.save v(FMI)

.control
set num_threads=1
run
eprvcd CARRIER GATED CUT TEST_EN_D FMI_D CLEAR_D TIN_D
+ pauses7 pauses6 pauses5 pauses4 pauses3 pauses2 pauses1 pauses0
+ last7 last6 last5 last4 last3 last2 last1 last0
+ shortest7 shortest6 shortest5 shortest4 shortest3 shortest2 shortest1 shortest0
+ longest7 longest6 longest5 longest4 longest3 longest2 longest1 longest0 > logic.vcd
.endc
.end
