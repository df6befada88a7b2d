# ==========================================================================
# unknown_device.toml  an override of a device the netlist lacks
# ==========================================================================

[[point]]
name    = "f1"
family  = "first_cut"
netlist = "benches/pareto/sense_amp_first_cut.sp"

[point.sizes]
XMPD1 = { w = "2u" }
