* ==============================================================================
* nutask.spice  ASK demodulator channel, top level
* ==============================================================================

.include spice/core.spice

.subckt nutask LA LB VDD VSS IREF TEST_EN TIN FMI FMI_PAD

* coil side
xlimiter   LA LB NB5 VDD VSS                    limiter
xrectifier LA LB ENV NB5 VSS                    rectifier

* bias and test access
xbias      VDD VSS IREF NB5 NBIAS PBIAS VBI     bias
xtestmux   TEST_EN TIN VBI VB FMI FMI_PAD VDD VSS testmux

* filter, followers and comparator
xcore      ENV VB CMP PBIAS NBIAS VDD VSS       core

* deep pauses: both edges from the fast envelope, FMI latch
xrelease   LA LB CMP FMI NB5 PBIAS VDD VSS      release

.ends nutask
