NUTASK model block run: model comparator delay
* ==============================================================================
* model_step.sp  channel model after steps of A - VB in test mode
* ==============================================================================

* The command bench adds the model card chan, loads the compiled model and sets
* the steps of A - VB (V) beyond the trip points as in comparator_step.sp:
* fall10, rise10 and fall3.

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

.param edge = 20n
vsteps  STEPS 0 pwl(0 0 5u 0 {5u + edge} {fall10}
+ 10u {fall10} {10u + edge} {rise10}
+ 15u {rise10} {15u + edge} 0
+ 30u 0 {30u + edge} {fall3})

* TIN holds A - VB at the steps while A follows VB through the filter.
btin    TIN   0 v = v(A) - v(STEPS)
vtest   TEST_EN 0 {vdd}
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
tran 1n 40u 0 5n
let fmi = v(fmi)
wrdata model_step.txt fmi
.endc
.end
