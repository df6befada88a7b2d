# ==========================================================================
# limits.toml  made-up rows and corners for the datasheet tests
# ==========================================================================

kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[spec]]
name   = "clock_to_data"
figure = "column.tcq_ns"
max    = 3.5
at     = {pattern = [0, 1]}
unit   = "ns"

[[spec]]
name      = "offset_sigma"
figure    = "offset.vos_mv"
statistic = "sigma"
samples   = 3
corners   = ["tt", "ss_hot"]
max       = 8
unit      = "mV"

[[spec]]
name    = "margin_cpk"
figure  = "sens.cpk_margin"
min     = 1.5

[[spec]]
name    = "margin_cpk_stretch"
figure  = "sens.cpk_margin"
min     = 2.0
stretch = true

[[spec]]
name    = "read_energy"
figure  = "energy.e_read_pj"
max     = 2.5
corners = ["tt"]
unit    = "pJ"

[[spec]]
name    = "model_margin"
figure  = "model.margin_err_pct"
max     = 15
unit    = "%"
