# ==========================================================================
# seq.sdc  timing constraints of the read sequencer
# ==========================================================================

current_design seq

# --------------------------------------------------------------------------
# Clock
# --------------------------------------------------------------------------

# The clock is defined on the pins of the row flops' buffer and the REN
# latch, so that CLK into the read gate stays data. The read phase then
# times the wordline enable, precharge and TSTART as data paths launched
# at the rising edge, and the tree builder does not buffer it as a clock.
create_clock -name clk -period 10.0 [get_pins {u_clk_buf/A u_ren_latch/GATE_N}]
set_clock_transition 0.15 [get_clocks clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_input_delay -clock clk 0.0 [get_ports CLK]
set_input_transition 0.15 [get_ports CLK]

set_timing_derate -late  1.05
set_timing_derate -early 0.95

# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------

# REN, A and RST_N change on the falling edge before a read, from kit buffers
set inputs [get_ports {REN A[*] RST_N}]
set_input_delay -clock clk -max 5.3 $inputs
set_input_delay -clock clk -min 5.0 $inputs
set_input_transition 0.15 $inputs

# TDONE comes from the replica timer, whose timing the transistor benches judge
set_false_path -from [get_ports TDONE]
set_input_transition 0.15 [get_ports TDONE]

# --------------------------------------------------------------------------
# Outputs
# --------------------------------------------------------------------------

source $::env(SEQ_LOADS_SDC)

# Clock to wordline, through the row flops and through the enable. Paths
# from the REN latch and from RST_N are left out, because a wordline can
# only rise after CLK does.
set_max_delay 1.35 -from [concat [get_ports CLK] [all_registers -edge_triggered]] \
  -to [get_ports {WL[*]}]

# The row selects must settle before the enable rises at each wordline
# NAND3 (zero-cycle checks, both launched by the rising edge).
foreach gate [get_cells {g_wordline*u_gate}] {
  set name [get_full_name $gate]
  foreach select {A B} {
    set_data_check -rise_from [get_pins $name/C] -to [get_pins $name/$select] -setup 0.0
  }
}

# The enable rises with the last of its inputs, the delayed read phase.
# The undelayed input only ends it, so its arc is left out of timing;
# otherwise the check above would take the enable's rise from it.
set_disable_timing -from B -to Y [get_cells u_enable_gate]

# Likewise the read phase rises with CLK: the latched REN settles in the
# low half, and its setup is checked at the latch.
set_disable_timing -from B -to X [get_cells u_read_gate]
