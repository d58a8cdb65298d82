# Test input: a three-corner configuration for the datasheet tests, with an
# include, a drawn cell, a model bench and a row that has no bench.
include = "datasheet_limits.toml"

[[cell]]
name       = "vco_core"
layout     = "build/layout/vco_core.gds"
parasitics = "c"

[[bench]]
name    = "vco"
command = "python3 benches/vco.py"
cell    = ["coil_pi", "vco_core"]

[[bench]]
name    = "model"
command = "python3 benches/model.py"
cell    = ["coil_pi", "vco_core"]

[[bench]]
name    = "divider"
command = "python3 benches/divider.py"
cell    = ["tspc_div2"]

[[spec]]
name   = "divider_speed"
figure = "divider.f_max_ghz"
min    = 3.6
unit   = "GHz"
about  = "Highest input frequency of the first stage (test)"
