* ==============================================================================
* fixture.spice  channel on its coil, with the bench's sources and loads
* ==============================================================================

* A bench drives DRIVE (field envelope, 0 to 1), TEN (TEST_EN) and TSRC (TIN) and
* sets ipeak.

.include spice/nutask.spice
.include benches/coil.spice

* supplies and reference
vdd     VDD   0 {vdd}
iref    0 IREF 1u
riref   IREF  0 100meg
ciref   IREF  0 0.2p

* tester pins, through their source impedance
rtest   TEN   TEST_EN 1k
rtin    TSRC  TIN 1k

* coil and channel; ctune resonates the coil with the channel at tt
.param ctune = 67.5p
xcoil   LA LB 0 DRIVE coil ipeak={ipeak} ctune={ctune}
xdut    LA LB VDD 0 IREF TEST_EN TIN FMI FMI_PAD nutask

* The tag logic on FMI has a rail of its own, so that it stays out of the power figure.
vlogic  VLOGIC 0 {vdd}
xlogic  FMI 0 0 VLOGIC VLOGIC FMI_LOGIC sky130_fd_sc_hd__inv_1
cfmi    FMI 0 10f
clogic  FMI_LOGIC 0 10f
cpad    FMI_PAD 0 5p
