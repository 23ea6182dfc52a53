define_corners slow fast slow_100c fast_100c
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_liberty -corner slow_100c $::env(SLOW_100C_LIB)
read_liberty -corner fast_100c $::env(FAST_100C_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# every driven net annotated from the SPEF; what remains unannotated must drive nothing
set annotation_report $::env(FLOW_ANNOTATION)
report_parasitic_annotation -report_unannotated > $annotation_report
set channel [open $annotation_report]
set annotation_text [read $channel]
close $channel
if { ![regexp {Found (\d+) unannotated drivers} $annotation_text -> unannotated] } {
  puts "report_slack: no parasitic annotation report"
  exit 1
}
set loaded_unannotated {}
foreach line [split $annotation_text "\n"] {
  if { ![regexp {^\s+(\S+)$} $line -> name] } { continue }
  set pin [get_pins -quiet $name]
  if { $pin ne "" } {
    set nets [get_nets -quiet -of_objects $pin]
  } elseif { [get_ports -quiet $name] ne "" } {
    set nets [get_nets -quiet $name]
  } else {
    puts "report_slack: unannotated driver $name not found"
    exit 1
  }
  foreach net $nets {
    # an output pin left unconnected has no net
    if { $net eq "NULL" } { continue }
    foreach load [get_pins -quiet -of_objects $net] {
      if { [get_property $load direction] eq "input" } { lappend loaded_unannotated $name }
    }
    foreach port [get_ports -quiet -of_objects $net] {
      if { [get_property $port direction] eq "output" } { lappend loaded_unannotated $name }
    }
  }
}
if { [llength $loaded_unannotated] > 0 } {
  puts "report_slack: drivers with loads and no parasitics: [lsort -unique $loaded_unannotated]"
  exit 1
}
puts "# SPEF read; $unannotated unannotated drivers, none with a load"

# every endpoint and interface port constrained, one clock, no loop
set setup_report $::env(FLOW_CHECK_SETUP)
# check_setup returns 1 when it finds nothing to report
set setup_ok [check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay \
                    -multiple_clock -no_clock -loops -generated_clocks > $setup_report]
set channel [open $setup_report]
set setup_text [string trim [read $channel]]
close $channel
if { $setup_ok != 1 || $setup_text ne "" } {
  puts $setup_text
  puts "report_slack: check_setup found unconstrained or unclocked timing"
  exit 1
}

proc worst_slacks {corners} {
  set setup 1e30
  set hold 1e30
  foreach corner $corners {
    set scene [sta::find_scene $corner]
    set s [sta::time_sta_ui [sta::worst_slack_scene $scene max]]
    set h [sta::time_sta_ui [sta::worst_slack_scene $scene min]]
    puts [format "# %s: setup %.4f ns, hold %.4f ns" $corner $s $h]
    if { $s < $setup } { set setup $s }
    if { $h < $hold } { set hold $h }
  }
  return [list $setup $hold]
}

lassign [worst_slacks {slow fast}] setup hold
lassign [worst_slacks {slow_100c fast_100c}] setup_100c hold_100c

foreach corner {slow fast slow_100c fast_100c} {
  puts "# worst paths at $corner"
  report_checks -path_delay max -scenes $corner -group_path_count 1 -format full_clock_expanded
  report_checks -path_delay min -scenes $corner -group_path_count 1 -format full_clock_expanded
}
report_check_types -violators

foreach {name value} [list setup_slack_ns $setup hold_slack_ns $hold \
                        setup_slack_100c_ns $setup_100c hold_slack_100c_ns $hold_100c] {
  if { $value >= 1e29 } {
    puts "report_slack: no constrained path for $name"
    exit 1
  }
  puts [format "%s = %.4f" $name $value]
}
