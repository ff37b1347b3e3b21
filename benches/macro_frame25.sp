* macro_frame25  25 mV burst at the weak field, on the macro's flat extraction

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* The flat extraction names CORE's inner nets by their path (xcore/A becomes
* xcore_A), and its NUTASK comes first, so the hierarchy's is not used.
.control
set env_net = xdut.env
set inp_net = xdut.xcore_inp
set inn_net = xdut.xcore_inn
set a_net   = xdut.xcore_a
set vb_net  = xdut.vb
.endc

* frame25's field and depth, and its full start-up
.param ipeak = 0.397m
.param depth = 0.0127
.param start = 350u

.include benches/frame.spice
.end
