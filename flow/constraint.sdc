# ==============================================================================
# constraint.sdc  carrier clock and port budgets of the self-test counter
# ==============================================================================

current_design selftest

set period       73.75
set port_budget  [expr {0.2 * $period}]

# ------------------------------------------------------------------------------
# Carrier clock
# ------------------------------------------------------------------------------

# The gated clock is carrier AND the latched TEST_EN. The carrier propagates
# through the AND gate to every register behind it, and the gate's enable pin
# gets the inferred clock gating check, so no generated clock is created.
create_clock -name carrier -period $period [get_ports carrier]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs  [get_ports {test_en fmi clear}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

# TEST_EN, FMI and CLEAR are asynchronous to the carrier. FMI and CLEAR meet a
# two-flop synchroniser and TEST_EN meets the clock gate's latch and the reset
# synchroniser, so a late change only costs one carrier cycle. The budget of a
# fifth of the period, for both the earliest and the latest change, keeps the
# routes to those first stages short and leaves every hold check in place.
set_input_delay $port_budget -clock carrier $inputs

# The outputs are read by a tester with the counter held still, so they get
# the same budget.
set_output_delay $port_budget -clock carrier $outputs
