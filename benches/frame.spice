* ==============================================================================
* frame.spice  channel under one modulated burst, shared by the frame benches
* ==============================================================================

.include benches/fixture.spice

* ------------------------------------------------------------------------------
* Timeline (s)
* ------------------------------------------------------------------------------

* Start-up to the idle window at start, 100 us of idle carrier, then a burst of
* four pauses (symbols 00, 11, 00, 01). Each pause time is its half-depth point.
* The including deck sets start: 350 us from field on, or 50 us where the filter
* is held through start-up (frame_held.spice).
.param burst = {start + 100u}
.param p1 = {burst + 9.44u}
.param p2 = {burst + 141.60u}
.param p3 = {burst + 160.48u}
.param p4 = {burst + 254.88u}
.param width = 9.44u
.param edge  = 0.5u
.param low   = {1 - depth}
.csparam stop      = {burst + 290u}
.csparam lead_from = {start - 5u}
.csparam lead_to   = {start}

* ------------------------------------------------------------------------------
* Tester pins
* ------------------------------------------------------------------------------

vtest   TEN   0 0
vtin    TSRC  0 0.5

* ------------------------------------------------------------------------------
* Field
* ------------------------------------------------------------------------------

* The field envelope rises with a 0.5 us time constant and dips at each pause.
vpause  PAUSE 0 pwl(
+ 0 1
+ {p1 - edge/2} 1 {p1 + edge/2} {low} {p1 + width - edge/2} {low} {p1 + width + edge/2} 1
+ {p2 - edge/2} 1 {p2 + edge/2} {low} {p2 + width - edge/2} {low} {p2 + width + edge/2} 1
+ {p3 - edge/2} 1 {p3 + edge/2} {low} {p3 + width - edge/2} {low} {p3 + width + edge/2} 1
+ {p4 - edge/2} 1 {p4 + edge/2} {low} {p4 + width - edge/2} {low} {p4 + width + edge/2} 1)
bfield  DRIVE 0 v = (1 - exp(-time / 0.5u)) * v(PAUSE)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The inner nets go by their hierarchical names, unless the including deck
* names them first (a flat extraction of the macro names them otherwise).
.control
set num_threads=1
if $?env_net = 0
  set env_net = xdut.env
  set inp_net = xdut.xcore.inp
  set inn_net = xdut.xcore.inn
  set a_net   = xdut.xcore.a
  set vb_net  = xdut.vb
end
save v(DRIVE) v(FMI) v(LA) v(LB) v($env_net) v($inp_net) v($inn_net) v($a_net) v($vb_net)
set wr_singlescale
set wr_vecnames
tran 2n $&stop 0 2n
let drive = v(drive)
let fmi = v(fmi)
let antenna = v(la) - v(lb)
let env = v($env_net)
let input = v($inp_net) - v($inn_net)

* filter lead A - VB as the idle window opens, a 5 us mean, because the
* carrier ripple on ENV passes the filter to A
let lead = (v($a_net) - v($vb_net)) * 1000
meas tran lead_mv avg lead from=$&lead_from to=$&lead_to
let settle_mv = abs(lead_mv)
print settle_mv

linearize drive fmi antenna env input
wrdata frame.txt drive fmi antenna env input
.endc
