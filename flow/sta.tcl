# Sign-off timing of the routed logic at one Liberty corner, on OpenRCX's parasitics.
foreach lib $::env(HUTIL_LIBS) {
  read_liberty $lib
}
read_db $::env(HUTIL_ODB)
read_sdc $::env(HUTIL_SDC)
read_spef $::env(HUTIL_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# in seconds, the timer's own unit
puts "setup_slack_s = [sta::worst_slack_cmd max]"
puts "hold_slack_s = [sta::worst_slack_cmd min]"
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -group_path_count 3 -format end

# Power in lock at 3.6 GHz: FB at 250 MHz (N = 14.4) in place of its fastest, search's.
if {[info exists ::env(HUTIL_POWER)]} {
  create_clock -name fb_clk -period 4000 [get_ports fb_clk]
  set_propagated_clock [all_clocks]
  report_power
}
