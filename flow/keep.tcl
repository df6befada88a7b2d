# ==========================================================================
# keep.tcl  hand-placed sequencer gates kept as written
# ==========================================================================

# The enable gate, its drivers and the output drivers are kept as the RTL
# places them. Gates on CLK and the wordline and TSTART gates stay free,
# because the tree builder and the fanout repair must rewire their inputs.
set kept {u_enable_gate u_tdone_inv u_pre_drv u_wake_drv u_sel0_drv u_sel1_drv u_tie_high}

foreach name $kept {
  set_dont_touch [get_cells $name]
}
foreach cell [get_cells {g_enable*u_drv}] {
  set_dont_touch $cell
}
