# ------------------------------------------------------------------------------
# slack.tcl         worst slack of the routed logic at one corner
# ------------------------------------------------------------------------------
# Run through ORFS 'make run' with SLACK_CORNER set to slow or fast. Only that
# corner's Liberty is read, because with both corners in one session the
# generated clock takes its latency from the other corner too.
set flow_dir [file dirname [file normalize [info script]]]
source $flow_dir/readback.tcl

set corner $::env(SLACK_CORNER)
set libraries $::env([string toupper $corner]_LIB_FILES)
set results $::env(RESULTS_DIR)

foreach library $libraries {
  read_liberty $library
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Readback
lassign [readback $::env(OBJECTS_DIR)/7_slack_$corner.sdc] figures missing

# Slack, which the timer gives in seconds
set setup [expr { [sta::worst_slack_cmd max] * 1e12 }]
set hold  [expr { [sta::worst_slack_cmd min] * 1e12 }]

set handle [open $::env(REPORTS_DIR)/7_slack_$corner.txt w]
puts $handle "corner = $corner"
puts $handle "setup_slack_ps = [format %.4f $setup]"
puts $handle "hold_slack_ps = [format %.4f $hold]"
foreach pair $figures {
  lassign $pair name value
  if { [string match derate_* $name] } {
    puts $handle "$name = $value"
  }
}
foreach item $missing {
  puts $handle "missing: $item"
}
close $handle

report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
