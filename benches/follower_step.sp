NUTASK follower pair offset, gain and lag after a common step
* ==============================================================================
* follower_step.sp  follower pair offset, gain and lag
* ==============================================================================

* CPU time at tt_1v80_27C: 0.4 s on one thread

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

* One 10 mV rise at 5 us reaches VB through VBI's output resistance and A
* through the filter resistor alone. The filter capacitor is left out, so that
* A's lag comes from the pair's own input capacitance.
.param step   = 10m
.param t_step = 5u
.param edge   = 1n
.csparam t_step = {t_step}
.csparam t_rest = {t_step - 1u}
.csparam t_read = {t_step + 15u}
.csparam t_stop = {t_step + 16u}
vvbi    VBI   0 pwl(0 0.5 {t_step} 0.5 {t_step + edge} {0.5 + step})
rvb     VBI   VB 50k
ra      VBI   A 6.3meg

* ------------------------------------------------------------------------------
* Pair, loaded by the comparator
* ------------------------------------------------------------------------------

xdut    A VB INP INN PBIAS VDD 0 follower_pair
xload   INP INN FMI NBIAS VDD 0 comparator
cfmi    FMI 0 10f

.save v(A) v(VB) v(INP) v(INN)

.control
set num_threads=1
tran 1n $&t_stop 0 0.1u

* Rest and settled levels
meas tran inp_rest find v(inp) at=$&t_rest > /dev/null
meas tran inn_rest find v(inn) at=$&t_rest > /dev/null
meas tran a_rest find v(a) at=$&t_rest > /dev/null
meas tran vb_rest find v(vb) at=$&t_rest > /dev/null
meas tran inp_step find v(inp) at=$&t_read > /dev/null
meas tran inn_step find v(inn) at=$&t_read > /dev/null
meas tran a_step find v(a) at=$&t_read > /dev/null

let offset_mv = (inp_rest - inn_rest) * 1000
let lead_mv = (a_rest - vb_rest) * 1000
let gain = (inp_step - inp_rest) / (a_step - a_rest)
print offset_mv lead_mv gain

* Lag of INP behind INN, as the difference of the first moments of their
* step responses. A plain crossing time sits on a shallow slope after the
* comparator's kick and wanders by tens of ns with mismatch.
let inp_left = (inp_step - v(inp)) / (inp_step - inp_rest)
let inn_left = (inn_step - v(inn)) / (inn_step - inn_rest)
let behind = inp_left - inn_left
let lag = -1
meas tran lag integ behind from=$&t_step to=$&t_read > /dev/null
if lag gt -1
  let lag_ns = lag * 1e9
  print lag_ns
else
  echo "error: no lag from the step responses"
end
.endc
.end
