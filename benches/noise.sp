NUTASK comparator input noise
* ==============================================================================
* noise.sp  input-referred noise of followers and comparator
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* ------------------------------------------------------------------------------
* Bias and test mux, as in the channel
* ------------------------------------------------------------------------------

vdd      VDD      0 {vdd}
iref     0 IREF   1u
riref    IREF     0 100meg
ciref    IREF     0 0.2p
vten     TEST_EN  0 0
vtin     TIN      0 0.5
xbias    VDD 0 IREF NB5 NBIAS PBIAS VBI                 bias
xtestmux TEST_EN TIN VBI VB FMI FMI_PAD VDD 0           testmux
cpad     FMI_PAD  0 5p

* ------------------------------------------------------------------------------
* Followers and comparator, with the tag logic on FMI
* ------------------------------------------------------------------------------

* A is driven from ground, not from VB, so the noise of VBI reaches the
* comparator in full at every frequency. Above the filter corner that is how the
* channel sees it; below, it overstates it.
varef    AREF     0 0.5
vlead    A AREF   dc 0 ac 1 pwl(0 0 10u 0 135u -25m)
xfollow  A VB INP INN PBIAS VDD 0                       follower_pair
xcomp    INP INN FMI NBIAS VDD 0                        comparator
vlogic   VLOGIC   0 {vdd}
xlogic   FMI 0 0 VLOGIC VLOGIC FMI_LOGIC sky130_fd_sc_hd__inv_1
cfmi     FMI      0 10f

* ------------------------------------------------------------------------------
* Poly resistors alone
* ------------------------------------------------------------------------------

* The comparator's offset resistor and the filter resistor, each fed by a test
* current, show which of the two kinds makes noise in ngspice.
ihigh    0 RHIGH  dc 0 ac 1
xhigh    RHIGH 0 0 sky130_fd_pr__res_high_po  W=1.41 L=14.4 mult=1 m=1
ixhigh   0 RXHIGH dc 0 ac 1
xxhigh   RXHIGH 0 0 sky130_fd_pr__res_xhigh_po W=0.35 L=857 mult=1 m=1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1

* falling trip of the lead, from a slow ramp down from rest at 200 V/s; a DC
* sweep can settle on either side of the hysteresis
op
let vb_rest = v(vb)
set vb_value = "$&vb_rest"
alter varef dc = $vb_value
tran 0.1u 140u
let half = v(vdd)[0] / 2
meas tran t_trip when v(fmi)=$&half fall=1
let lead = v(a) - v(aref)
meas tran lead_trip find lead at=$&t_trip
let trip_mv = -lead_trip * 1000
print trip_mv

* Noise at rest (A at VB), where FMI is high and the first stage is linear.
* OUT1's total is referred to the input by the low-frequency gain, because the
* spectrum referred point by point grows without bound above the comparator's
* bandwidth.
ac dec 10 100 100meg
meas ac gain find vm(xcomp.out1) at=100
print gain
noise v(xcomp.out1) vlead dec 10 100 100meg 1
setplot noise2
let out_uv = onoise_total * 1e6
print out_uv
print all > noise_totals.txt

* each poly resistor alone, at 1 kHz
noise v(rhigh) ihigh lin 1 1k 1k
let high_density = onoise_spectrum
let high_ohms = onoise_spectrum / inoise_spectrum
print high_density high_ohms
noise v(rxhigh) ixhigh lin 1 1k 1k
let xhigh_density = onoise_spectrum
let xhigh_ohms = onoise_spectrum / inoise_spectrum
print xhigh_density xhigh_ohms
.endc
.end
