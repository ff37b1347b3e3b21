# ==============================================================================
# time_corner.tcl  routed counter timed at one Liberty corner
# ==============================================================================

foreach name {CORNER_NAME CORNER_LIB FLOW_RESULTS SELFTEST_SDC TIMING_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "time_corner.tcl: $name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)

# ------------------------------------------------------------------------------
# Design and parasitics
# ------------------------------------------------------------------------------

read_liberty $::env(CORNER_LIB)
read_db      $results/6_final.odb
read_spef    $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(SELFTEST_SDC)

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# A register input without a timed path would drop out of the worst slack
# unseen, so each is counted. Inputs tied to a constant have none by nature.
set untimed 0
foreach pin [all_registers -data_pins] {
    set drivers [get_pins -quiet -of_objects [get_nets -quiet -of_objects $pin] -filter "direction == output"]
    if {[llength $drivers] == 1 && [string match *conb* [get_property [get_cells -of_objects $drivers] ref_name]]} {
        continue
    }
    if {[llength [find_timing_paths -to $pin -path_delay max]] == 0} {
        incr untimed
        puts "untimed register input: [get_full_name $pin]"
    }
}

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -violators
check_setup -verbose

set out [open $::env(TIMING_OUT) w]
puts $out "corner = $::env(CORNER_NAME)"
puts $out "setup_slack_ns = [format %.4f [expr {$setup * 1e9}]]"
puts $out "hold_slack_ns = [format %.4f [expr {$hold * 1e9}]]"
puts $out "untimed_registers = $untimed"
close $out

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

# Test mode first, with the tool's default activity on the data inputs. Then
# outside test mode: the latch holds TEST_EN low, so nothing behind the AND
# gate switches and only the carrier's own two pins remain.
puts "power in test mode, carrier at 13.56 MHz"
report_power

puts "power outside test mode"
set_power_activity -input -activity 0
set_power_activity -pins [get_pins -of_objects [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlxtn*" *] -filter "direction == output"] -activity 0 -duty 0
set_power_activity -pins [get_pins -of_objects [get_nets clock] -filter "direction == output"] -activity 0 -duty 0
report_power
