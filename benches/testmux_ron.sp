NUTASK test mux on-resistance at mid-rail
* ==============================================================================
* testmux_ron.sp  TIN to VB and FMI to FMI_PAD in test mode
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* Test mode on, both gates held 10 mV across about half the supply
vdd     VDD     0 {vdd}
vten    TEST_EN 0 {vdd}
vvbi    VBI     0 0.5
vtin    TIN     0 {vdd / 2}
vvb     VB      0 {vdd / 2 - 0.01}
vfmi    FMI     0 {vdd / 2}
vpad    FMI_PAD 0 {vdd / 2 - 0.01}

xdut    TEST_EN TIN VBI VB FMI FMI_PAD VDD 0 testmux

.control
set num_threads=1
op
let tin_kohm = 0.01 / i(vvb) / 1000
let fmi_kohm = 0.01 / i(vpad) / 1000
print tin_kohm fmi_kohm
.endc
.end
