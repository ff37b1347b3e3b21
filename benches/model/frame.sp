NUTASK model sweep: one reader frame
* ==============================================================================
* frame.sp  channel model under one reader frame
* ==============================================================================

* The sweep adds the model card chan, the carrier (Hz), coil_tau (s), t_stop
* (s) and the reader's envelope ENVELOPE, the antenna peak in volts as a pwl
* source.

* ------------------------------------------------------------------------------
* Field and tester pins
* ------------------------------------------------------------------------------

* The tuned coil's envelope follows the reader's with one pole.
rcoil   ENVELOPE COIL 1k
ccoil   COIL  0 {coil_tau / 1000}

* The model reads LA - LB alone, so LB stays at ground.
bla     LA    0 v = v(COIL) * sin(2 * pi * {carrier} * time)
vlb     LB    0 0

* normal mode, VB from VBI
vtest   TEST_EN 0 0
vtin    TIN   0 0.5

* ------------------------------------------------------------------------------
* Model
* ------------------------------------------------------------------------------

nchan   LA LB TEST_EN TIN FMI A VB chan

.save v(FMI) v(A) v(VB)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n $&t_stop 0 2n
linearize v(fmi) v(a) v(vb)
let fmi = v(fmi)
let lead = v(a) - v(vb)
wrdata frame.txt fmi lead
.endc
.end
