# Limiter thresholds at DC

## 1. Window

The limiter's held threshold must leave the 2.0 V weak field alone at ff 85 C, also at 1.62 V, so it must
be at least 2.2 V there. It must hold the strong field low enough at ss -20 C, so it must be at most 2.9 V
there. The fast path must start above the held threshold at every corner and crossing, and its 20 mA point
must stay at or below 3.4 V at ss -20 C, also at 1.98 V. The table below was taken before any transient was
run on the new limiter, to choose the sense element.

## 2. Candidate elements

Each figure is the single-ended antenna voltage at which the element passes the current named, from a scratch
DC sweep (LA swept, drain or far end held at a fixed voltage, res and cap typical). The scratch decks are not
part of the project.

| element | current | tt 1.80 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C | ss 1.98 V -20 C | ff 1.62 V 85 C |
|---|---|---|---|---|---|---|
| first-cut stack (NMOS diode 4/1, PMOS diode 4/1) | 10 nA | 1.675 | 2.002 | 1.285 | 2.002 | 1.285 |
| first-cut stack | 1 uA | 2.214 | 2.461 | 1.929 | 2.461 | 1.929 |
| first-cut stack | 10 uA | 2.678 | 2.877 | 2.451 | 2.877 | 2.451 |
| pfet_g5v0d10v5 10/1, gate on VDD | 1 uA | 2.827 | 2.781 | 2.852 | 3.139 | 2.493 |
| pfet_g5v0d10v5 10/1, gate on VDD | 100 uA | 3.476 | 3.374 | 3.566 | 3.730 | 3.211 |
| pfet_g5v0d10v5 100/1, gate on VDD | 1 uA | 2.717 | 2.687 | 2.722 | 3.046 | 2.364 |
| pfet_g5v0d10v5 100/1, gate on VDD | 1 mA | 3.478 | 3.373 | 3.572 | 3.729 | 3.217 |

The stack spreads by 0.53 V at 1 uA over the three corners and falls below 2.2 V at ff 85 C. The PMOS with
its gate on VDD spreads by only 0.06 V over the three corners, because its threshold VDD + |Vtp| falls with
the supply where |Vtp| rises. At the crossings it moves with the supply alone, 0.35 V down at ff 1.62 V and
0.33 V up at ss 1.98 V. Both thresholds were therefore taken from such PMOS devices, a 20/1 for the held path
against IH and a 200/1 into 5 kohm for the fast path, so that the two track.

## 3. The chosen limiter

The limiter_dc bench sweeps LA with LB at VSS and G forced to VSS. It prints the antenna level at which the
held sense current passes IH (HA lifts to 0.4 V), the level at which the fast path draws 100 uA, and the
level at which it draws 20 mA. The table gives the figures of the schematic from
`signoff sim signoff/nutask.toml limiter_dc` at the three corners and from
`signoff sim crossings/crossings.toml limiter_dc --corner ss_1v98_m20C,ff_1v62_85C,ss_1v62_m20C_rc_low,ff_1v98_85C_rc_high --samples 0`
at the crossings.

| corner | held threshold | fast threshold | fast minus held | fast 20 mA point |
|---|---|---|---|---|
| tt_1v80_27C | 2.578 V | 2.706 V | 0.128 V | 2.794 V |
| ss_1v62_m20C | 2.482 V | 2.603 V | 0.121 V | 2.684 V |
| ff_1v98_85C | 2.671 V | 2.806 V | 0.135 V | 2.913 V |
| ss_1v98_m20C | 2.841 V | 2.961 V | 0.120 V | 3.041 V |
| ff_1v62_85C | 2.312 V | 2.449 V | 0.137 V | 2.557 V |
| ss_1v62_m20C_rc_low | 2.482 V | 2.603 V | 0.121 V | 2.715 V |
| ff_1v98_85C_rc_high | 2.671 V | 2.793 V | 0.122 V | 2.881 V |

Every budget of the window holds with the sense PMOS: held threshold 2.31 V at ff 1.62 V 85 C against at
least 2.2 V, 2.48 V at ss -20 C (2.84 V at 1.98 V) against at most 2.9 V, and the fast 20 mA point 3.04 V at
ss 1.98 V -20 C against 3.4 V. The own rows limiter_held_threshold, limiter_fast_above_held and
limiter_fast_20ma keep these figures in CI.

Note that in a carrier the sense devices conduct only near each peak, so the held loop settles about 0.2 V
above the DC threshold (section 3 of the limiter attack note).
