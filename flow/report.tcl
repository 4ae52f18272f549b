# Controller timing and power
package require json

proc fail { message } {
  puts stderr "error: $message"
  exit 1
}

proc read_text { path } {
  if { ![file readable $path] } {
    fail "$path is missing"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

# Count routing violations
# The metric and the router's own report must agree, so that a stale or cut-off report fails.
set metrics [json::json2dict [read_text $::env(LOG_DIR)/5_2_route.json]]
if { ![dict exists $metrics detailedroute__route__drc_errors] } {
  fail "5_2_route.json has no detailedroute__route__drc_errors"
}
set route_violations [dict get $metrics detailedroute__route__drc_errors]
if { ![string is integer -strict $route_violations] || $route_violations < 0 } {
  fail "unreadable violation count '$route_violations'"
}
set drc_report [read_text $::env(REPORTS_DIR)/5_route_drc.rpt]
set reported [regexp -all -line {^\s*violation type:} $drc_report]
if { $reported != $route_violations } {
  fail "5_route_drc.rpt lists $reported violations, the metrics $route_violations"
}

# Load corners
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane
# Define typical first: OpenSTA's leakage at a corner shifted with the corners defined before it
# (218 nW after ss_100C_1v60, against 1.35 nW alone), and typical first matches a session of its own.
set corners {typical slow fast}
set corner_libs [dict create \
  typical $::env(TYPICAL_LIB_FILES) slow $::env(SLOW_LIB_FILES) fast $::env(FAST_LIB_FILES)]
set corner_rc [dict create typical nom slow max fast min]

define_corners {*}$corners
foreach corner $corners {
  foreach lib [dict get $corner_libs $corner] {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Extract parasitics
# Extract each corner with the kit's own rules, max RC at slow and min at fast, where the flow's
# 6_final.spef comes from the platform's single nominal set.
define_process_corner -ext_model_index 0 X
foreach corner $corners {
  set rc [dict get $corner_rc $corner]
  extract_parasitics -ext_model_file $rules/rules.openrcx.sky130A.$rc.calibre
  write_spef $::env(RESULTS_DIR)/6_final_$rc.spef
}
file delete -force $::env(DESIGN_NAME).totCap
foreach corner $corners {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final_[dict get $corner_rc $corner].spef
}
report_parasitic_annotation

# Check constraints
if { ![check_setup -verbose] } {
  fail "check_setup found unconstrained or unclocked paths"
}

# Measure slack
foreach corner {slow fast} {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  foreach slack [list $setup $hold] {
    if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
      fail "no timed path at the $corner corner"
    }
  }
  set slack_ns($corner) [expr { min($setup, $hold) }]
  report_checks -scenes $corner -path_delay min_max -format full_clock_expanded -digits 3
}

# Measure power while chopping
# Hold every data input still, as in the steady chopping where the overhead is taken: PHASE, CODE and
# TEST are held and COMP_LOW stays low on the nominal load. The clock toggles every cycle.
set_power_activity -input -activity 0.0 -duty 0.0
report_power -scene typical
set power_w [lindex [sta::design_power [sta::find_scene typical]] 3]
if { ![string is double -strict $power_w] || $power_w <= 0 } {
  fail "unreadable power '$power_w'"
}
set power_uw [expr { $power_w * 1e6 }]
set vddl 1.8

# Write figures
set channel [open $::env(FLOW_FIGURES) w]
puts $channel "route_violations = $route_violations"
puts $channel [format "slack_slow_ns = %.3f" $slack_ns(slow)]
puts $channel [format "slack_fast_ns = %.3f" $slack_ns(fast)]
puts $channel [format "power_uw = %.2f" $power_uw]
puts $channel [format "current_ua = %.2f" [expr { $power_uw / $vddl }]]
close $channel
