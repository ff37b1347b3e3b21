NUTASK model block run: comparator trip points
* ==============================================================================
* comparator_ramp.sp  comparator alone on a slow input ramp
* ==============================================================================

* The command bench adds the corner, the cells and vcm (V), the INN level that
* the follower pair gives with VB at VBI.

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

* INP - INN (V): rest, a lead that sets FMI high, a slow fall past the falling
* trip and back past the rising one, at the slope of the trip bench.
.param lead   = 26m
.param below  = -35m
.param slope  = 200
.param t_step = 5u
.param t_ramp = 25u
.param t_low  = {t_ramp + (lead - below) / slope}
.param t_back = {t_low + 10u}
.param t_high = {t_back + (lead - below) / slope}
.param t_stop = {t_high + 10u}
.csparam ramp_stop = {t_stop}
vramp   RAMP  0 pwl(0 0 {t_step} 0 {t_step + 1u} {lead} {t_ramp} {lead}
+ {t_low} {below} {t_back} {below} {t_high} {lead})

* Both inputs through 50 kohm, about the output resistance of a follower at 0.75 uA
vinn    INNSRC 0 {vcm}
binp    INPSRC 0 v = {vcm} + v(RAMP)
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

.save v(INP) v(INN) v(FMI)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u $&ramp_stop 0 0.2u
let input = v(inp) - v(inn)
let fmi = v(fmi)
wrdata comparator_ramp.txt input fmi
.endc
.end
