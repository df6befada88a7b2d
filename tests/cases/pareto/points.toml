# ==========================================================================
# points.toml  two points for the sweep's tests
# ==========================================================================

[[point]]
name    = "f1"
family  = "first_cut"
netlist = "benches/pareto/sense_amp_first_cut.sp"

[point.sizes]
XMN5 = { w = "2u", l = "0.4u" }

[[point]]
name    = "p1"
family  = "pmos"
netlist = "benches/pareto/sense_amp_pmos.sp"
