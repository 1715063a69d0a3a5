# configuration that includes the rows above and adds its own
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name    = "speedup_worst"
figure  = "speedup.ratio_edge"
min     = 1.4
stretch = true

[[spec]]
name   = "model_agreement"
figure = "model.settle_diff_mv"
max    = 0.3
unit   = "mV"
