NUTASK model block run: follower pair gain
* ==============================================================================
* follower.sp  follower pair gain from A and from VB
* ==============================================================================

* The command bench adds the corner, the cells and vbi (V), the VB level.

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

* A steps by 10 mV at 20 us, then VB at 40 us.
.param step = 10m
va      ASRC  0 pwl(0 {vbi} 20u {vbi} 20.1u {vbi + step})
vvb     VBSRC 0 pwl(0 {vbi} 40u {vbi} 40.1u {vbi + step})
ra      ASRC  A  10k
rvb     VBSRC VB 10k

* ------------------------------------------------------------------------------
* Pair, loaded by the comparator and the tag logic
* ------------------------------------------------------------------------------

xdut    A VB INP INN PBIAS VDD 0 follower_pair
xload   INP INN FMI NBIAS VDD 0 comparator
vlogic  VLOGIC 0 {vdd}
xlogic  FMI 0 0 VLOGIC VLOGIC FMI_LOGIC sky130_fd_sc_hd__inv_1
cfmi    FMI 0 10f
clogic  FMI_LOGIC 0 10f

.save v(A) v(VB) v(INP) v(INN)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 60u 0 0.1u
linearize v(a) v(vb) v(inp) v(inn)
let a = v(a)
let vb = v(vb)
let inp = v(inp)
let inn = v(inn)
wrdata follower.txt a vb inp inn
.endc
.end
