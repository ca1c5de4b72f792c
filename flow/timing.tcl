# Times the routed block with one Liberty loaded, or reports its power
# after done.
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef

if { $::env(FLOW_MODE) == "timing" } {
  read_sdc $::env(FLOW_RESULTS)/6_final.sdc
  set_propagated_clock [all_clocks]

  # 5% derate
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05

  report_checks -path_delay max -group_path_count 3 -digits 3
  report_checks -path_delay min -group_path_count 3 -digits 3
  report_check_types -violators
  check_setup -verbose

  puts "result setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
  puts "result hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"
} else {
  # done state
  # The gate's arc from CLK to GCLK is disabled and GCLK is given no
  # activity, because set_case_analysis anywhere on a clock makes
  # report_power crash in this OpenROAD. ring_div gets no clock, since cal
  # has opened the ring, and the other inputs are static.
  create_clock -name clk -period 16.026 [get_ports clk]
  set_propagated_clock [all_clocks]
  set_disable_timing -from CLK -to GCLK [get_cells clock_gate]
  set_power_activity -pins [get_pins clock_gate/GCLK] -activity 0 -duty 0
  set_power_activity -input -activity 0

  report_power -digits 6
  report_power -instances [get_cells *] -digits 6
  set total [lindex [sta::design_power [sta::cmd_scene]] 3]
  puts "result power [expr {$total * 1e3}]"
}
