NUTASK bias block supply current and VBI
* ==============================================================================
* bias_op.sp  operating point of the bias block alone
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

vdd     VDD   0 {vdd}
iref    0 IREF 1u

xdut    VDD 0 IREF NB5 NBIAS PBIAS VBI bias

.control
set num_threads=1
op
let idd_ua = -i(vdd) * 1e6
let vbi_v = v(vbi)
print idd_ua vbi_v
.endc
.end
