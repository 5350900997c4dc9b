set corner  $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set report  $::env(FLOW_REPORT)

# LOAD
read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design sequencer
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# CONSTRAINT CHECKS
if { ![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks] } {
  puts stderr "check_setup failed at the $corner corner"
  exit 1
}

# Each of the kit's clock gates must carry its setup and hold checks, or the worst
# slacks below would pass without them.
set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*"]
if { [llength $gates] != 2 } {
  puts stderr "expected two dlclkp clock gates, found [llength $gates]"
  exit 1
}
set enables [get_pins -of_objects $gates -filter "lib_pin_name == GATE"]
foreach enable $enables {
  foreach delay {max min} {
    if { [llength [find_timing_paths -to $enable -path_delay $delay]] == 0 } {
      puts stderr "the enable [get_full_name $enable] has no $delay check at the $corner corner"
      exit 1
    }
  }
}

# REPORTS
report_checks -path_delay max -group_path_count 5 -format end > $report
report_checks -path_delay min -group_path_count 5 -format end >> $report
report_checks -path_delay min_max -to $enables >> $report
report_checks -path_delay max -fields {slew cap fanout} >> $report
report_checks -path_delay min -fields {slew cap fanout} >> $report

# FIGURES
foreach {name delay} {setup max hold min} {
  set slack [worst_slack -$delay]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    puts stderr "no $name slack at the $corner corner"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.3f" $name $corner $slack]
}
