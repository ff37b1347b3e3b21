# Filter time constant on silicon

ngspice's res_xhigh_po has no temperature coefficient, so every bench sees the filter resistor at its
27 C value. With the kit's -2.5e-3/K the resistor is 11.75% higher at -20 C and 14.5% lower at 85 C. The
extracted filter's simulated time constant (hpf_corner, CI run) then becomes, by hand, 33.99 us at tt,
48.74 us at ss_1v62_m20C and 22.01 us at ff_1v98_85C. The slow corner leaves the plan's 20.8 to 46 us.

Two runs check what the longer time constant does:

- frame50 and frame400 at ss_1v62_m20C in a scratch copy whose filter resistor is 957.7 um long instead of
  857 um, simulated from the schematics (`signoff sim signoff/nutask.toml frame50 --corner ss_1v62_m20C
  --schematic`, and the same for frame400). Every frame row is met. The filter lead at 350 us reads 0.38 mV
  (weak field) and 0.97 mV (strong field) against the own rows' 1 mV, against 0.47 and 0.44 mV in the CI
  run with the simulated time constant. The strong field has almost no margin left there.
- `make sweep` reruns the slow and fast corners with the time constant moved the same way in the model.
  All 30 of those cases pass, and the FMI widths move by under 0.1 us.

The design is not changed. The settling rows are held at the simulated time constant in CI, and the hand
figures are in the datasheet.
