NUTASK drawn release block on ideal coil voltages and an ideal bias
* ==============================================================================
* release_drawn.sp  DEEP and RET timing of RELEASE alone
* ==============================================================================

* CPU time about 100 s of one core at tt_1v80_27C, post script included

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* ------------------------------------------------------------------------------
* Timeline (s)
* ------------------------------------------------------------------------------

* Field on at 0, steady drive 40 to 55 us, then one pause every 30 us. Each time
* is the pause's half-depth point. The last deep pause of each level follows
* the one before it by the burst's shortest gap, and the weak level's index of
* 10% takes the next free slot after it.
.param width = 9.44u
.param edge  = 0.5u
.param gap   = 9.44u
.param p1 = 60u
.param p2 = 90u
.param p3 = 120u
.param p4 = 150u
.param p5 = 180u
.param p6 = {p5 + width + gap}
.param p7 = 240u

* weak level: 25, 50 and 100 mV, an index of 30% (46%), 100% twice, an index
* of 10% (18%)
.param weak  = 2.0
.param dw1 = {0.025 / weak}
.param dw2 = {0.050 / weak}
.param dw3 = {0.100 / weak}
.param dw4 = 0.4615
.param dw5 = 1
.param dw6 = 1
.param dw7 = 0.18

* strong level: 400 mV, an index of 30%, 100% twice
.param strong = 3.3
.param ds1 = {0.400 / strong}
.param ds2 = 0.4615
.param ds3 = 1
.param ds4 = 1

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* The bias block is not drawn, so its two outputs come from its own diodes
* fed by ideal currents: 0.5 uA into the PBIAS diode and 0.25 uA into the NB5
* diode, as the bias mirrors them from its 1 uA reference.
vdd     VDD   0 {vdd}
vrel    VREL  0 {vdd}
ipbias  PBIAS 0 0.5u
xpbias  PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpbias  PBIAS 0 0.2p
inb5    VDD NB5 0.25u
xnb5    NB5 NB5 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
cnb5    NB5 0 0.2p

* ------------------------------------------------------------------------------
* Coil voltages
* ------------------------------------------------------------------------------

* The drive rises with a 0.5 us time constant at field on and dips at each
* pause; RC takes the coil's 0.70 us envelope (Q of 30). Each terminal carries
* its half of the carrier, as the power-path pair leaves it.
.subckt coil_ideal LA LB DRIVE params: peak=2 t1=1 d1=0 t2=1 d2=0 t3=1 d3=0 t4=1 d4=0 t5=1 d5=0 t6=1 d6=0
+ t7=1 d7=0
vpause PAUSE 0 pwl(
+ 0 1
+ {t1 - edge/2} 1 {t1 + edge/2} {1 - d1} {t1 + width - edge/2} {1 - d1} {t1 + width + edge/2} 1
+ {t2 - edge/2} 1 {t2 + edge/2} {1 - d2} {t2 + width - edge/2} {1 - d2} {t2 + width + edge/2} 1
+ {t3 - edge/2} 1 {t3 + edge/2} {1 - d3} {t3 + width - edge/2} {1 - d3} {t3 + width + edge/2} 1
+ {t4 - edge/2} 1 {t4 + edge/2} {1 - d4} {t4 + width - edge/2} {1 - d4} {t4 + width + edge/2} 1
+ {t5 - edge/2} 1 {t5 + edge/2} {1 - d5} {t5 + width - edge/2} {1 - d5} {t5 + width + edge/2} 1
+ {t6 - edge/2} 1 {t6 + edge/2} {1 - d6} {t6 + width - edge/2} {1 - d6} {t6 + width + edge/2} 1
+ {t7 - edge/2} 1 {t7 + edge/2} {1 - d7} {t7 + width - edge/2} {1 - d7} {t7 + width + edge/2} 1)
bdrive DRIVE 0 v = (1 - exp(-time / 0.5u)) * v(PAUSE)
renv   DRIVE ENV 1k
cenv   ENV   0 0.7n
bla    LAS   0 v = {peak} * v(ENV) * max(sin(2 * pi * 13.56e6 * time), 0)
blb    LBS   0 v = {peak} * v(ENV) * max(-sin(2 * pi * 13.56e6 * time), 0)
rla    LAS   LA 1k
rlb    LBS   LB 1k
.ends coil_ideal

xweak   LAW LBW DRIVEW coil_ideal peak={weak}
+ t1={p1} d1={dw1} t2={p2} d2={dw2} t3={p3} d3={dw3} t4={p4} d4={dw4} t5={p5} d5={dw5} t6={p6} d6={dw6}
+ t7={p7} d7={dw7}
xstrong LAS LBS DRIVES coil_ideal peak={strong}
+ t1={p1} d1={ds1} t2={p2} d2={ds2} t3={p5} d3={ds3} t4={p6} d4={ds4} t5=1 d5=0 t6=1 d6=0

* ------------------------------------------------------------------------------
* Comparator output
* ------------------------------------------------------------------------------

* The comparator falls 0.3 us after each half-depth point and returns 0.3 us
* after a shallow pause ends and 2.5 us after a deep one or an index of 10%, as
* the filter holds it low; a kit inverter gives it real edges.
.param fall = 0.3u
.param back = 0.3u
.param slow = 2.5u
vcmpw   CMPWB 0 pwl(0 0
+ {p1 + fall} 0 {p1 + fall + 1n} {vdd} {p1 + width + back} {vdd} {p1 + width + back + 1n} 0
+ {p2 + fall} 0 {p2 + fall + 1n} {vdd} {p2 + width + back} {vdd} {p2 + width + back + 1n} 0
+ {p3 + fall} 0 {p3 + fall + 1n} {vdd} {p3 + width + back} {vdd} {p3 + width + back + 1n} 0
+ {p4 + fall} 0 {p4 + fall + 1n} {vdd} {p4 + width + slow} {vdd} {p4 + width + slow + 1n} 0
+ {p5 + fall} 0 {p5 + fall + 1n} {vdd} {p5 + width + slow} {vdd} {p5 + width + slow + 1n} 0
+ {p6 + fall} 0 {p6 + fall + 1n} {vdd} {p6 + width + slow} {vdd} {p6 + width + slow + 1n} 0
+ {p7 + fall} 0 {p7 + fall + 1n} {vdd} {p7 + width + slow} {vdd} {p7 + width + slow + 1n} 0)
vcmps   CMPSB 0 pwl(0 0
+ {p1 + fall} 0 {p1 + fall + 1n} {vdd} {p1 + width + back} {vdd} {p1 + width + back + 1n} 0
+ {p2 + fall} 0 {p2 + fall + 1n} {vdd} {p2 + width + slow} {vdd} {p2 + width + slow + 1n} 0
+ {p5 + fall} 0 {p5 + fall + 1n} {vdd} {p5 + width + slow} {vdd} {p5 + width + slow + 1n} 0
+ {p6 + fall} 0 {p6 + fall + 1n} {vdd} {p6 + width + slow} {vdd} {p6 + width + slow + 1n} 0)
xinvw   CMPWB 0 0 VDD VDD CMPW sky130_fd_sc_hd__inv_1
xinvs   CMPSB 0 0 VDD VDD CMPS sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Release blocks, each loaded as in the channel
* ------------------------------------------------------------------------------

xrelw   LAW LBW CMPW FMIW NB5 PBIAS VREL 0 release
xrels   LAS LBS CMPS FMIS NB5 PBIAS VREL 0 release
vlogic  VLOGIC 0 {vdd}
xlogw   FMIW 0 0 VLOGIC VLOGIC FMIW_LOGIC sky130_fd_sc_hd__inv_1
xlogs   FMIS 0 0 VLOGIC VLOGIC FMIS_LOGIC sky130_fd_sc_hd__inv_1
cfmiw   FMIW 0 30f
cfmis   FMIS 0 30f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(DRIVEW) v(DRIVES) v(CMPW) v(CMPS) v(FMIW) v(FMIS) i(vrel)
+ v(xrelw.deepb) v(xrelw.retx) v(xrels.deepb) v(xrels.retx) v(xrelw.d) v(xrelw.vl) v(xrelw.vh)
+ v(xrels.d) v(xrels.vl) v(xrels.vh)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 256u 0 2n
let rail = -i(vrel)
let lag_low_weak = v(xrelw.d) - v(xrelw.vl)
let lag_high_weak = v(xrelw.vh) - v(xrelw.d)
let lag_low_strong = v(xrels.d) - v(xrels.vl)
let lag_high_strong = v(xrels.vh) - v(xrels.d)
let drive_weak = v(drivew)
let drive_strong = v(drives)
let cmp_weak = v(cmpw)
let cmp_strong = v(cmps)
let fmi_weak = v(fmiw)
let fmi_strong = v(fmis)
let deep_weak = v(xrelw.deepb)
let deep_strong = v(xrels.deepb)
let ret_weak = v(xrelw.retx)
let ret_strong = v(xrels.retx)
let d_weak = v(xrelw.d)
linearize drive_weak drive_strong cmp_weak cmp_strong fmi_weak fmi_strong deep_weak deep_strong ret_weak ret_strong rail lag_low_weak lag_high_weak lag_low_strong lag_high_strong d_weak
wrdata release.txt drive_weak drive_strong cmp_weak cmp_strong fmi_weak fmi_strong deep_weak deep_strong ret_weak ret_strong rail lag_low_weak lag_high_weak lag_low_strong lag_high_strong d_weak
.endc
.end
