# Self-test counter flow

The self-test counter (rtl/selftest.sv) is taken through the stock OpenROAD-flow-scripts flow for sky130hd
by flow/run_flow.sh (`make flow`, or the bench `flow` in signoff/nutask.toml). Synthesis uses the stock Yosys
script with the read_slang front end. The flow runs with CORNERS = slow fast and works in build/flow. The routed
design (6_final.odb with the flow's OpenRCX parasitics) is then timed by OpenSTA inside openroad, once with
the slow Liberty and once with the fast, using the 5% derate of flow/constraint.sdc. The script prints the
worst setup and hold slack over both runs and the violations left after detailed routing. Those are the
figures of the rows flow_setup, flow_hold and flow_route.

## 1. Constraints

The carrier clock is defined on port carrier with a period of 73.75 ns. OpenSTA propagates it through the
clock gate's AND gate to the 47 registers behind it, so no generated clock is needed. The enable latch
(dlxtn, transparent while the carrier is low) is timed from TEST_EN, and the AND gate gets the inferred
clock gating setup and hold checks. The inputs are asynchronous and each one meets a synchroniser first
(FMI and CLEAR a two-flop synchroniser, TEST_EN the enable latch and the reset synchroniser). They are given
one input delay of a fifth of the period for both the earliest and the latest change. That bounds the
route to the first stage and keeps every hold, recovery and removal check. The SDC has no false path.

## 2. Floorplan

The die is sized by the flow from the synthesised area. The settings are listed below.

| setting            | value                   |
|--------------------|-------------------------|
| CORE_UTILIZATION   | 40 %                    |
| CORE_ASPECT_RATIO  | 1                       |
| CORE_MARGIN        | 2 um                    |
| PLACE_DENSITY      | 0.60                    |
| die                | 81.5 x 81.5 um          |
| pins               | flow's placer, met2 and met3 |
| HOLD_SLACK_MARGIN  | 0.1 ns                  |
| clock tree         | net clock only (CTS_ARGS -clk_nets clock) |

Timing is repaired after the tree by flow/post_cts.tcl (SKIP_CTS_REPAIR_TIMING = 1), which reads the SDC
again with the clocks propagated. In the runs so far it found no setup or hold violation to repair there.

## 3. Cells and area

Yosys gives 245 cells and 2401 um2. The routed counter has the cells below (report_cell_usage of the
final step). Of the timing repair buffers, 35 are the flow's buffers on the data ports and 3 were added
during placement.

| type                           | count | area (um2) |
|--------------------------------|------:|-----------:|
| sequential (47 flops, 1 latch) |    48 |    1207.4  |
| combinational                  |   170 |    1079.8  |
| inverters                      |    18 |      67.6  |
| timing repair buffers          |    38 |     365.4  |
| clock buffers                  |     5 |     125.1  |
| clock inverters                |     3 |      20.0  |
| total, without fill and taps   |   282 |    2865.3  |
| tap cells                      |    75 |      93.8  |

The design area is 2959 um2, 51% of the core.

## 4. Timing

The slack at each corner is listed below, from build/flow/timing_slow.txt and timing_fast.txt.

| corner | Liberty              | setup slack (ns) | hold slack (ns) |
|--------|----------------------|-----------------:|----------------:|
| slow   | ss_100C_1v60         |           21.491 |           0.216 |
| fast   | ff_n40C_1v95         |           21.759 |           0.0997|

The worst setup path runs from TEST_EN to the enable latch, which opens half a period after the edge that
the input delay counts from. The worst hold check is the removal of the reset from reset_sync[1] at the
width counter, at the fast corner. Detailed routing ends with 0 violations. The bench printed:

    setup_slack_ns = 21.4910
    hold_slack_ns = 0.0997
    route_violations = 0

## 5. Power

The power below is reported by time_corner.tcl with the routed parasitics. In test mode OpenSTA's default
activity is on the data inputs, with the carrier at 13.56 MHz. Outside test mode the latch holds the enable
low, so only the latch's gate pin and the AND gate's carrier input switch, besides leakage.

| corner | test mode (uW) | outside test mode (uW) | leakage (uW) |
|--------|---------------:|-----------------------:|-------------:|
| slow   |           26.7 |                   2.05 |         1.74 |
| fast   |           37.0 |                   0.45 |        0.002 |

The flow's own report (6_finish.rpt, report_power per corner) gives 26.7 uW at slow and 36.7 uW at fast.

## 6. Run time

The flow takes 100 to 111 s of wall time on two threads (about 2 min of CPU), of which detailed routing is
34 s and global routing 15 s. The two timing runs take a few seconds each.

## 7. Failures met

| failure | cause | fix |
|---|---|---|
| 21 uW drawn ahead of the gate at tt | the tree builder treated the enable latch and the AND gate as two sinks of carrier and balanced them with eight clkbuf_16, which switch outside test mode as well | CTS_ARGS names the gated net clock as the only tree root, so carrier reaches the latch and the AND gate unbuffered (0.39 uW outside test mode at tt) |
| no clock tree at all (CTS-0042, CTS-0083) | set_cts_config -skip_nets carrier also skips every tree below that root | -clk_nets clock in place of -skip_nets |
| one register input reported untimed | reset_sync[0] takes a constant 1 from a tie cell, so no path ends there | register inputs driven by a tie cell are left out of the count |
