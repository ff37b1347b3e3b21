# Tester's DC step search

benches/tester_step.sp runs the tester's trip measurement as the datasheet gives it: no field, TIN at
0.4 V when TEST_EN rises, then steps of TIN from 6.0 to 15.5 mV in 0.5 mV, each held 300 us and followed by
300 us at 0.4 V, with FMI read on FMI_PAD. The smallest step that sets FMI_PAD low is the trip at the filter
output.

The first deck wrote the staircase with parameters in braces inside the B-source expression. ngspice took
those wrongly (the step number stayed at zero), so only the first step was ever applied and no step
tripped. The expression now names the parameters bare.

The figures from `signoff sim signoff/nutask.toml tester_step` are in the table below, beside the trip
bench's servoed figure referred to the filter output (fall_mv over the follower gain of 0.993).

| corner | step search (mV) | trip bench at A - VB (mV) |
|---|---|---|
| tt_1v80_27C  | 11.0 | 10.25 |
| ss_1v62_m20C | 12.0 | 11.35 |
| ff_1v98_85C  | 10.0 |  9.13 |

The step search reads 0.65 to 0.87 mV high. After the step the lead decays with the filter's time constant
while the comparator answers a small overdrive slowly, so a step just past the trip decays back under it
before FMI falls. The 0.5 mV resolution adds up to another 0.5 mV. The datasheet gives the tester's limits
with this in mind.
