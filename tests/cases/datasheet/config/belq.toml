# The datasheet tables' test configuration, cut down from signoff/belq.toml
include = "tests/cases/datasheet/config/belq.limits.toml"
name    = "belq"

[[bench]]
name       = "flow"
no_corners = "no corner"

[[bench]]
name = "loop"

[[bench]]
name = "model"

[[bench]]
name       = "logic"
no_corners = "no corner"

[[bench]]
name = "vco"

[[bench]]
name = "phases"

[[spec]]
name    = "vco_start_state"
figure  = "vco.start_state_pct"
max     = 0.1
unit    = "%"
corners = ["ss", "ff"]
about   = "Frequency difference after two start states"
