NUTASK model block run: fast envelope, lagging copy and detector thresholds
* ==============================================================================
* release_path.sp  release block on ideal coil voltages, both field levels
* ==============================================================================

* The command bench adds the corner, the cells, the carrier peaks and the ramp
* rate of release_field.spice.

* ------------------------------------------------------------------------------
* Bias from the 1 uA reference
* ------------------------------------------------------------------------------

vdd     VDD   0 {vdd}
iref    0 IREF 1u
riref   IREF  0 100meg
ciref   IREF  0 0.2p
xbias   VDD 0 IREF NB5 NBIAS PBIAS VBI bias

.include benches/model/release_field.spice

* ------------------------------------------------------------------------------
* Release block, comparator output high, loaded by the tag logic
* ------------------------------------------------------------------------------

vcmp    CMP   0 {vdd}
xdut    LA LB CMP FMI NB5 PBIAS VDD 0 release
vlogic  VLOGIC 0 {vdd}
xlogic  FMI 0 0 VLOGIC VLOGIC FMI_LOGIC sky130_fd_sc_hd__inv_1
cfmi    FMI 0 10f
clogic  FMI_LOGIC 0 10f

.save v(LA) v(LB) v(xdut.envf) v(xdut.d) v(xdut.vmd) v(xdut.vl) v(xdut.vh) v(xdut.deepb) v(xdut.retx)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n $&stop 0 2n
linearize v(la) v(lb) v(xdut.envf) v(xdut.d) v(xdut.vmd) v(xdut.vl) v(xdut.vh) v(xdut.deepb) v(xdut.retx)
let antenna = v(la) - v(lb)
let envf = v(xdut.envf)
let lag = v(xdut.d) - v(xdut.vmd)
let vmd = v(xdut.vmd)
let deep_low = v(xdut.vmd) - v(xdut.vl)
let ret_high = v(xdut.vh) - v(xdut.vmd)
let deep = v(xdut.deepb)
let ret = v(xdut.retx)
wrdata release_path.txt antenna envf lag vmd deep_low ret_high deep ret
.endc
.end
