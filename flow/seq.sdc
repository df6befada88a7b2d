# ==========================================================================
# seq.sdc  timing constraints of the read sequencer
# ==========================================================================

current_design seq

# --------------------------------------------------------------------------
# Clock
# --------------------------------------------------------------------------

# The clock is defined at the clock buffer's output, which feeds every
# latch and register, so CTS builds its tree there. CLK into the read gate
# stays data launched at the rising edge, off the tree.
create_clock -name clk -period 10.0 [get_pins u_clk_buf/X]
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

# Clock to wordline, through the enable. Paths from the latches and from
# RST_N are left out, because a wordline can only rise after CLK does.
set_max_delay 1.35 -from [concat [get_ports CLK] [all_registers -edge_triggered]] \
  -to [get_ports {WL[*]}]

# The row selects against the enable at each wordline NAND3 are read from
# the arrival times by the flow's report, because a data check between
# edges of the two clock halves pairs the wrong cycles.

# The select lines are latched in the low half and must settle before the
# next rising edge starts a read.
set_output_delay -clock clk -max 0.0 [get_ports {SEL0_N SEL1_N}]

# Between reads the column latch takes back its own output, which changes
# nothing, so that loop is no timing path.
set_false_path -from [get_cells u_col] -to [get_pins u_col/D]

# The read phase rises with CLK: the latched REN settles in the low half,
# and its setup is checked at the latch.
set_disable_timing -from B -to X [get_cells u_read_gate]
