# ==========================================================================
# garbled.toml  a points file that is not TOML
# ==========================================================================

[[point]]
name    = "f1
family  = "first_cut"
netlist = "benches/pareto/sense_amp_first_cut.sp"
