# Limiter first cut

## 1. Clamp too high with an all-NMOS diode stack

The first gate drive was three diode-connected nfet_g5v0d10v5 from the antenna to G. With the substrate as
body, each diode's threshold grows with its source voltage, and the stack dropped about 2.7 V at the peak.
On the coil fixture alone at tt, 20.7 mA of drive held the antenna at 3.74 V with G at only 1.03 V. With
two NMOS diodes the clamp fell to 2.85 V, but the 2.0 V weak field was then compressed to 1.69 V at ff 85 C.

The fix keeps the NMOS peak diodes on LA and LB and replaces the rest of the stack by one pfet_g5v0d10v5
diode whose n-well sits on its own source, so it has no body effect. With the shunts doubled to
2 x 1000/0.5 the scratch runs gave 3.15 V at tt and 3.54 V at ss -20 C with 20.7 mA, and 2.11 V with no
compression of the weak field at ff 85 C. The steady clamp at ss -20 C is still above the 3.2 V budget.

## 2. Off-bin device sizes

The kit bins nfet_g5v0d10v5 in discrete lengths up to 20 um and in width per instance, and ngspice stops
with "could not find a valid modelname" outside them. A 24 um bleed device and a single 2000 um shunt
failed this way. The bleed is now two 0.42/20 devices in series, and each shunt is a 1000/0.5 device with
mult = 2 (the shunts are not matched, so a shared mismatch draw does no harm).
