NUTASK model block run: filter corner
* ==============================================================================
* hpf.sp  filter passband gain and corner, ENV to A
* ==============================================================================

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vdd     VDD   0 {vdd}
iref    0 IREF 1u
riref   IREF  0 100meg
ciref   IREF  0 0.2p
xbias   VDD 0 IREF NB5 NBIAS PBIAS VBI bias

* ENV at its weak-field level, from the rectifier's hold capacitor
venv    ESRC  0 1.5 ac 1
renv    ESRC  ENV 10k
cenv    ENV   0 5p

* VB from VBI through the test multiplexer's on resistance
rvb     VBI   VB 50k

* ------------------------------------------------------------------------------
* Filter, loaded by the follower pair
* ------------------------------------------------------------------------------

xdut    ENV A VB VDD 0 hpf
xload   A VB INP INN PBIAS VDD 0 follower_pair

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The xhigh_po resistor can settle at a false operating point, so A is written
* for the command to check against VB.
op
let lead = v(a) - v(vb)
wrdata hpf_op.txt lead

ac dec 100 100 10meg
let gain = mag(v(a) / v(env))
wrdata hpf_ac.txt gain
.endc
.end
