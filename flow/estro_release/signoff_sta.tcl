# ------------------------------------------------------------------------------
# signoff_sta.tcl  Slack and antennas of the routed estro_release
# ------------------------------------------------------------------------------
# Environment: FINAL_ODB, FINAL_SPEF, SDC, SLOW_LIB, FAST_LIB

# corners and design
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# parasitics from the flow's own extraction
read_spef -corner slow $::env(FINAL_SPEF)
read_spef -corner fast $::env(FINAL_SPEF)

# worst slack at each corner
foreach corner {slow fast} {
  set setup [sta::worst_slack -corner $corner -max]
  set hold  [sta::worst_slack -corner $corner -min]
  puts [format "corner_setup_ns %s %.4f" $corner $setup]
  puts [format "corner_hold_ns %s %.4f" $corner $hold]
}
report_checks -path_delay min_max -group_path_count 1 -corner slow
report_checks -path_delay min_max -group_path_count 1 -corner fast

# antennas on the routed nets
set antenna_nets [check_antennas]
puts "antenna_nets $antenna_nets"
