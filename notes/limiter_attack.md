# Limiter attack at field on

## 1. Failure

The clamp bench turns the strong field (20.7 mA peak) on at 0 with the 0.5 us drive envelope and runs the
carrier with both starting polarities. With the first-cut limiter the antenna reaches 7.27 V at
tt_1v80_27C, 7.78 V at ss_1v62_m20C and 6.40 V at ff_1v98_85C (signoff sim, clamp bench), against the
specification's 3.6 V. Both polarities give the same figure to five digits, because the limiter, the
rectifier and the power-path pair are symmetric in LA and LB.

## 2. Cause

G carries the 10 pF hold capacitor and about 8 pF of shunt gate, so it needs about 16 pC to reach its
20 mA level (0.9 V at tt). It gets that charge only through the W4/L1 peak diode and the W4/L1 PMOS level
shift, which at the overdrive left by a 3 to 4 V antenna pass tens of microamperes. A scratch run at tt
(the signoff deck with G saved) shows the half-cycle peaks growing by about 1.2 V each while G is at
0.05, 0.09, 0.15 and 0.28 V. The antenna passes 3.0 V in the third of them and reaches 7.27 V three
half-cycles later, when G is still at 0.76 V.

## 3. Why a stronger stack alone is no fix

Three budgets meet on G. The attack needs a charging current of roughly C x 1 V / 37 ns, the droop budget
of 10 mV in 12 us allows a bleed of C x 0.83 mV/us, and the ratio of the two (about 3e4) does not depend on
the hold capacitance. The diode stack must therefore swing its current by four to five decades between
the steady clamp and the 3.6 V limit. The first-cut stack of one NMOS and one PMOS diode moves about
0.27 V per decade at 27 C in the sweep below, so it needs more than 1 V where the budget leaves 0.4 V.

The stack's voltage at a fixed current also moves with the corner. A scratch DC sweep of the first-cut stack
(LA to G with G grounded) needs the voltages in the table below.

| current | ss_1v62_m20C | tt_1v80_27C | ff_1v98_85C |
|---|---|---|---|
| 10 nA  | 2.00 V | 1.68 V | 1.29 V |
| 1 uA   | 2.46 V | 2.21 V | 1.93 V |
| 10 uA  | 2.88 V | 2.68 V | 2.45 V |

A stronger stack lowers the whole table, so G rises at the weak field. At ff 85 C it then turns the
shunts on and compresses the 2.0 V weak field, which the weak-field budget (idle at 2.1 V at ff 85 C)
forbids.

## 4. Attempts

Each attempt was a scratch run of the clamp deck's first microsecond (field on) at ss_1v62_m20C, and a
200 us weak-field run at ff_1v98_85C with 0.417 mA of drive, which gives 1.99 V with the shunts removed.
The table below gives both figures. Bleed is two or four 0.42/20 devices in series from NB5.

| attempt | peak diodes and level shift | hold capacitor | shunts per side | bleed | peak at field on, ss | weak field at ff 85 C |
|---|---|---|---|---|---|---|
| first cut | W4/L1, W4/L1 | 10 pF | 2 x 1000/0.5 | 2 in series | 7.78 V | 1.98 V (G 0.38 V, still rising at 200 us) |
| h1 | W4/L1, W4/L1 | 10 pF | 1 x 1000/0.5 | 2 in series | 7.81 V | not run |
| h2 | W4/L1, W4/L1 | none | 2 x 1000/0.5 | 4 in series | 5.73 V | 1.82 V (G 0.41 V) |
| h3 | W4/L1, W4/L1 | none | 1 x 1000/0.5 | 4 in series | 5.39 V | 1.93 V (G 0.41 V) |
| c1 | W40/L0.5, W40/L0.5 | none | 1 x 1000/0.5 | 4 in series | 3.92 V | 1.46 V (G 0.52 V) |
| c4 | W40/L0.5, W40/L0.5 | none | 2 x 1000/0.5 | 4 in series | 4.02 V | 1.30 V (G 0.50 V) |
| c2 | W100/L0.5, W100/L0.5 | none | 1 x 1000/0.5 | 4 in series | 3.71 V | 1.37 V (G 0.53 V) |
| c5 | W200/L0.5, W200/L0.5 | none | 1 x 1000/0.5 | 4 in series | 3.59 V | 1.33 V (G 0.54 V) |
| k1 | current comparator (below) | 10 pF | 2 x 1000/0.5 | 2 in series | 4.45 V | not run |
| g1 | first cut, plus a gated strong path (below) | 10 pF | 2 x 1000/0.5 | 2 in series | 4.60 V | 2.09 V at 40 us, against 2.09 V for the first cut |
| g5 | as g1, with the strong path after the gate | 10 pF | 2 x 1000/0.5 | 2 in series | 4.05 V | 2.04 V at 40 us |
| cb3 | first cut, plus a crowbar (below) | 10 pF | 2 x 1000/0.5, plus 2 x 1000/0.5 | 2 in series | 3.63 V | 1.84 V at 40 us, against 2.09 V for the first cut |

Halving the shunt width alone (h1) changes nothing, because the hold capacitor keeps most of the charge on G
and the 20 mA level of G rises. Removing the hold capacitor with the bleed halved (h2, h3) takes the field-on peak
to 5.4 to 5.7 V and already costs 3 to 8% of the weak field at ff 85 C.

At tt the same kind of change gave 4.41 V with W100/L1 diodes and the 10 pF capacitor kept, 3.92 V with the
capacitor removed and 3.71 V with W200/L0.5 diodes. Every stack strong enough to come near 3.6 V at ss
compresses the weak field at ff 85 C by a quarter or more.

Attempt k1 took the stack out of the G path. The stack (peak diode, PMOS diode, NMOS diode to VSS) fed a
PMOS mirror whose current was compared with 1 uA of NB5 sinks, and the comparator output charged G through a
PMOS mirror with a gain of 4. Its threshold no longer carries the shunt's threshold, but G became an
integrator with no proportional path. It overshot to 1.1 V at the first crossing, and the held current
sinks then pulled the antenna down to 0.1 to 0.4 V, where the 1.5 ms release would keep it. At ss it still
let the field-on peak reach 4.45 V.

Attempt cb3 kept the first cut and added a crowbar with no hold. Its own W200/L0.5 peak diodes and PMOS
diode drove a gate node F with a 300 kohm pull-down (an ideal resistor in the scratch run) and a second
pair of 2 x 1000/0.5 shunts. F releases within a microsecond, so it cannot collapse the antenna. It came
within 30 mV of the limit at ss, but at ff 85 C its threshold already compresses the weak field by 12%,
so the same window problem applies to it.

Attempts g1 and g5 also kept the first cut and added a strong path (W200 or W400 peak diodes to a node PS,
then a PMOS diode and a PMOS mirror output to G) that a comparator opens only above a threshold. The
comparator compares a PMOS from PS with its gate on VSS against about 10 uA of NB5 sinks, and a mirror
turns its output into the gate drive of the strong path. Below the threshold the weak field is left as it
was. At ss the comparator fires only on the half-cycle that peaks at 3.3 V, one half-cycle too late, and
in g1 the PMOS diode ahead of the mirror output left too little gate drive to charge G at all. In g5 G then
overshot to 1.0 V with the antenna at 4.05 V, and the held shunts pulled the antenna down to 1.3 to 1.7 V.
A lower threshold would let the comparator fire at ff 85 C, where it already takes 2% off the weak field.
Note that the 50 um NB5 sink of this comparator coupled its swing into NB5, which rose from 1.00 to 1.18 V
at ss, and NB5 also sets the rectifier's discharge current.

## 5. Status

The first cut stays recorded here with its figures. The limiter was rebuilt as a held path and a fast path
whose thresholds come from 5 V PMOS sense devices with their gates on VDD, chosen from the DC sweep in the
limiter threshold note. The attempts on the way and the built sizes are in the revised limiter note, and the
clamp row is met with it.
