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
# Row selects against the enable
# --------------------------------------------------------------------------

# The row selects are launched by the latches opening at the falling edge,
# the enable's rise by the next rising edge and its fall by the falling
# edge. CLK into the read gate is data at time 0, so its falling edge is
# taken half a period later. The clock starts at the clock buffer's output,
# so the selects' arrivals leave out that buffer, which only adds to both
# margins.
set period [sta::time_sta_ui [[get_clocks clk] period]]
set gates [get_cells {g_wordline*u_gate}]
if { [llength $gates] != 16 } {
  error "expected 16 wordline gates, found [llength $gates]"
}
set setup 1e9
set hold 1e9
foreach gate $gates {
  set name [get_full_name $gate]
  set enable [get_pins $name/C]
  foreach select {A B} {
    set pin [get_pins $name/$select]
    set latest [expr { max([get_property $pin arrival_max_rise], [get_property $pin arrival_max_fall]) }]
    set earliest [expr { min([get_property $pin arrival_min_rise], [get_property $pin arrival_min_fall]) }]
    set setup [expr { min($setup, $period + [get_property $enable arrival_min_rise] - $latest) }]
    set hold [expr { min($hold, $earliest - $period / 2.0 - [get_property $enable arrival_max_fall]) }]
  }
}
puts $out "enable_after_rows_ps = [format %.1f [expr { $setup * 1000.0 }]]"
puts $out "rows_after_enable_ps = [format %.1f [expr { $hold * 1000.0 }]]"
close $out
