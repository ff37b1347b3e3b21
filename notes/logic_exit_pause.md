# Pause counted when TIN rises for exit

The first logic bench run against the channel model read pauses = 5 for a burst of four. The fifth pause
was not in the burst. It began at 735 us, when TIN moved from 0.4 to 1.4 V with TEST_EN still high, and it
ended when test mode was left at 740 us.

In test mode VB follows TIN, while A follows VB only through the filter's time constant (31.8 us). The step
of TIN puts A about 1 V below VB, so FMI falls and stays low until TEST_EN falls and VB returns to VBI. The
counter counts that low as a pause. TIN must be at 1.4 V when test mode is left, so that A sits above VBI
and FMI gives no edge at an exit with a 20 ns TEST_EN edge (the testmux_exit row), and leaving test mode
resets the counter anyway.

The design is not changed. The bench reads the counter just before TIN moves up, and the tester must do
the same, reading the counter after the burst and before TIN is raised. With that read the bench prints
pauses_seen = 4 and failures = 0.
