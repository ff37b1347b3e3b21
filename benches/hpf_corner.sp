NUTASK filter corner from ENV to A
* ==============================================================================
* hpf_corner.sp  filter corner frequency and time constant
* ==============================================================================

* CPU time at tt_1v80_27C: 0.2 s on one thread

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vdd     VDD   0 {vdd}

* ENV at its weak-field level, from the rectifier's hold capacitor
venv    ESRC  0 1.5 ac 1
renv    ESRC  ENV 10k
cenv    ENV   0 5p

* VB from the VBI level through its output resistance
vvbi    VBI   0 0.5
rvb     VBI   VB 50k

* PBIAS for the follower pair that loads the filter
ipbias  PBIAS 0 0.5u
rpbias  PBIAS 0 100meg
xpdiode PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Filter, loaded by the follower pair
* ------------------------------------------------------------------------------

xdut    ENV A VB VDD 0 hpf
xload   A VB INP INN PBIAS VDD 0 follower_pair

.control
set num_threads=1

* The xhigh_po resistor can settle at a false operating point, so A must sit on VB.
op
let lead_mv = (v(a) - v(vb)) * 1000
print lead_mv

if abs(lead_mv) lt 1
  ac dec 100 100 10meg
  let gain = mag(v(a) / v(env))
  meas ac band find gain at=1meg > /dev/null
  let edge = band / sqrt(2)
  meas ac f3db when gain=$&edge cross=1 > /dev/null
  let corner_khz = f3db / 1000
  let rc_us = 1e6 / (2 * pi * f3db)
  print band corner_khz rc_us
else
  echo "error: A is not at VB before the AC run"
end
.endc
.end
