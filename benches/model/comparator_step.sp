NUTASK model block run: comparator delay
* ==============================================================================
* comparator_step.sp  comparator alone after steps beyond its trip points
* ==============================================================================

* The command bench adds the corner, the cells, vcm (V) and the step levels of
* INP - INN (V): fall10 and fall3 beyond the falling trip by 10 mV and 3 mV,
* rise10 beyond the rising trip by 10 mV.

* ------------------------------------------------------------------------------
* Bias from the 1 uA reference
* ------------------------------------------------------------------------------

vdd     VDD   0 {vdd}
iref    0 IREF 1u
riref   IREF  0 100meg
ciref   IREF  0 0.2p
xbias   VDD 0 IREF NB5 NBIAS PBIAS VBI bias

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* From rest: fall10 at 5 us, rise10 at 10 us, rest at 15 us, fall3 at 30 us
.param edge = 20n
vsteps  STEPS 0 pwl(0 0 5u 0 {5u + edge} {fall10}
+ 10u {fall10} {10u + edge} {rise10}
+ 15u {rise10} {15u + edge} 0
+ 30u 0 {30u + edge} {fall3})

vinn    INNSRC 0 {vcm}
binp    INPSRC 0 v = {vcm} + v(STEPS)
rinp    INPSRC INP 50k
rinn    INNSRC INN 50k

* ------------------------------------------------------------------------------
* Comparator, loaded by the tag logic
* ------------------------------------------------------------------------------

xdut    INP INN FMI NBIAS VDD 0 comparator
vlogic  VLOGIC 0 {vdd}
xlogic  FMI 0 0 VLOGIC VLOGIC FMI_LOGIC sky130_fd_sc_hd__inv_1
cfmi    FMI 0 10f
clogic  FMI_LOGIC 0 10f

.save v(STEPS) v(FMI)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 40u 0 5n
let steps = v(steps)
let fmi = v(fmi)
wrdata comparator_step.txt steps fmi
.endc
.end
