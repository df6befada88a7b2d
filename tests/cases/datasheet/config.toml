# ==========================================================================
# config.toml  made-up configuration for the datasheet tests
# ==========================================================================

include = "tests/cases/datasheet/limits.toml"

[[spec]]
name   = "skew"
figure = "column.skew_ps"
max    = 100
unit   = "ps"
