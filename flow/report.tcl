# ==========================================================================
# report.tcl  routed sequencer timing at one corner
# ==========================================================================

set corner  $::env(SEQ_CORNER)
set results $::env(SEQ_RESULTS)

define_corners $corner
read_liberty -corner $corner $::env(SEQ_LIB)
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

set out [open $::env(SEQ_OUT) w]

proc ns { time } {
  return [format %.4f [sta::time_sta_ui $time]]
}

# --------------------------------------------------------------------------
# Design rules
# --------------------------------------------------------------------------

# The fanout count crashes (CheckFanouts) unless the checks were set up by
# asking for a slack first.
sta::max_slew_check_slack
sta::max_capacitance_check_slack
sta::max_fanout_check_slack

set slew   [sta::max_slew_violation_count]
set cap    [sta::max_capacitance_violation_count]
set fanout [sta::max_fanout_violation_count]
puts $out "rule_violations = [expr { $slew + $cap + $fanout }]"

# --------------------------------------------------------------------------
# Slack
# --------------------------------------------------------------------------

puts $out "corner = $corner"
puts $out "setup_slack_ns = [ns [sta::worst_slack_cmd max]]"
puts $out "hold_slack_ns = [ns [sta::worst_slack_cmd min]]"

# --------------------------------------------------------------------------
# Clock to wordline
# --------------------------------------------------------------------------

set ends [find_timing_paths -to [get_ports {WL[*]}] -path_delay max]
if { [llength $ends] == 0 } {
  error "no path to a wordline"
}
puts $out "clk_wl_ns = [ns [[lindex $ends 0] data_arrival_time]]"

# --------------------------------------------------------------------------
# Enable behind the row selects
# --------------------------------------------------------------------------

set selects [get_pins {g_wordline*u_gate/A g_wordline*u_gate/B}]
if { [llength $selects] != 32 } {
  error "expected 32 row select pins, found [llength $selects]"
}
set ends [find_timing_paths -to $selects -path_delay max -endpoint_path_count 1 -group_path_count 100]
if { [llength $ends] != 32 } {
  error "expected a data check on each of the 32 row select pins, found [llength $ends]"
}
set worst 1e9
foreach end $ends {
  if { ![$end is_data_check] } {
    error "path to [get_full_name [[$end path] pin]] is no data check"
  }
  set worst [expr { min($worst, [sta::time_sta_ui [$end slack]]) }]
}
puts $out "enable_after_rows_ps = [format %.1f [expr { $worst * 1000.0 }]]"
close $out
