NUTASK model block run: model of the release path on the same coil voltages
* ==============================================================================
* release_model.sp  channel model on the timeline of release_path.sp
* ==============================================================================

* The command bench adds the model card chan, loads the compiled model and sets
* the carrier peaks and the ramp rate of release_field.spice. The model's own
* nodes are read: ENVF, D, and the DEEP and RET states, written active low
* between 0 and 1.

.include benches/model/release_field.spice

* normal mode, VB from VBI
vtest   TEST_EN 0 0
vtin    TIN   0 0.5

nchan   LA LB TEST_EN TIN FMI A VB chan

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n $&stop 0 2n
linearize v(la) v(lb) v(nchan#envf) v(nchan#d) v(nchan#deep_state) v(nchan#ret_state)
let antenna = v(la) - v(lb)
let envf = v(nchan#envf)
let d = v(nchan#d)
let deep = 1 - v(nchan#deep_state)
let ret = 1 - v(nchan#ret_state)
wrdata release_model.txt antenna envf d deep ret
.endc
.end
