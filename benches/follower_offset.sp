NUTASK follower pair offset with A equal to VB
* ==============================================================================
* follower_offset.sp  follower pair systematic offset and gain
* ==============================================================================

* CPU time at tt_1v80_27C: 0.3 s on one thread

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vdd     VDD   0 {vdd}

* PBIAS from a mirror diode carrying half of the 1 uA reference
ipbias  PBIAS 0 0.5u
rpbias  PBIAS 0 100meg
xpdiode PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* NBIAS for the comparator that loads the pair
inbias  0 NBIAS 1u
rnbias  NBIAS 0 100meg
xndiode NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* VB from the VBI level through its output resistance, A through the filter
* resistor. A steps by 10 mV at 20 us for the gain.
vvbi    VBI   0 0.5
rvb     VBI   VB 50k
vstep   ASRC  VBI pwl(0 0 20u 0 20.1u 10m)
ra      ASRC  A 6.3meg

* ------------------------------------------------------------------------------
* Pair, loaded by the comparator
* ------------------------------------------------------------------------------

xdut    A VB INP INN PBIAS VDD 0 follower_pair
xload   INP INN FMI NBIAS VDD 0 comparator
cfmi    FMI 0 10f

.save v(A) v(VB) v(INP) v(INN)

.control
set num_threads=1
tran 0.1u 60u

meas tran inp_rest find v(inp) at=18u > /dev/null
meas tran inn_rest find v(inn) at=18u > /dev/null
meas tran a_rest find v(a) at=18u > /dev/null
meas tran vb_rest find v(vb) at=18u > /dev/null
meas tran inp_step find v(inp) at=58u > /dev/null
meas tran a_step find v(a) at=58u > /dev/null

let offset_mv = abs(inp_rest - inn_rest) * 1000
let lead_mv = (a_rest - vb_rest) * 1000
let gain = (inp_step - inp_rest) / (a_step - a_rest)
let inp_v = inp_rest
print offset_mv lead_mv gain inp_v
.endc
.end
