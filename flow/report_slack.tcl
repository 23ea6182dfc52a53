# Worst setup and hold slack of the routed guimon_ctrl, over the slow and fast
# corners. Run by flow/run_flow.sh:
#   openroad -no_init -exit flow/report_slack.tcl
# with env FLOW_ODB, FLOW_SDC, FLOW_SPEF (may be empty), SLOW_LIB, FAST_LIB.
# The constraints are flow/constraint.sdc itself, clock-gate data checks
# included. Prints each corner's figures, the clock-gate checks and the worst
# paths, then setup_slack_ns = X and hold_slack_ns = X.

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
if { $::env(FLOW_SPEF) ne "" } {
  read_spef $::env(FLOW_SPEF)
} else {
  source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
  estimate_parasitics -global_routing
}
set_propagated_clock [all_clocks]

set setup 1e30
set hold 1e30
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  set s [sta::time_sta_ui [sta::worst_slack_scene $scene max]]
  set h [sta::time_sta_ui [sta::worst_slack_scene $scene min]]
  puts [format "# %s: setup %.4f ns, hold %.4f ns" $corner $s $h]
  if { $s < $setup } { set setup $s }
  if { $h < $hold } { set hold $h }
}
foreach en {en_coarse en_flash} {
  set pin [lindex [guimon_gate $en] 1]
  puts "# clock gate of $en: data checks at [get_full_name $pin]"
  report_checks -path_delay min_max -to $pin -format full_clock_expanded
}
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded
report_check_types -violators
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
