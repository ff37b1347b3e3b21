* ==============================================================================
* coil.spice  tag coil, tuning and power-path fixture
* ==============================================================================

* Parallel tank of the coil, driven by its induced current. The envelope node is
* a 0 to 1 voltage made by the bench; the carrier phase sets the first polarity.
.subckt coil LA LB VSS ENVELOPE params: ipeak=0.4m phase=0 ctune=66p

* coil
lcoil  LA LB 2u
rcoil  LA LB 5.11k
ctune  LA LB {ctune}

* induced current
bdrive LB LA i = {ipeak} * v(ENVELOPE) * sin(2 * pi * 13.56e6 * time + {phase})

* power-path pair, sets the coil's DC level
xpa    LA LB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=200 L=0.5 nf=10 ad=27 as=27 pd=220 ps=220 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 mult=1 m=1
xpb    LB LA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=200 L=0.5 nf=10 ad=27 as=27 pd=220 ps=220 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 mult=1 m=1

.ends coil
