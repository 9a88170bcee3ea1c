# Limits of the datasheet tables' test run, cut down from signoff/belq.limits.toml
[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[spec]]
name   = "range_low"
figure = "vco.fmin_mhz"
max    = 400
unit   = "MHz"
about  = "Lowest output frequency, slowest band"

[[spec]]
name   = "range_high"
figure = "vco.fmax_mhz"
min    = 800
unit   = "MHz"
about  = "Highest output frequency, fastest band"

[[spec]]
name      = "quadrature"
figure    = "phases.quad_error_ps"
min       = -10
max       = 10
unit      = "ps"
samples   = 3
statistic = "3sigma"
about     = "Quadrature error, mean and 3 sigma"

[[spec]]
name    = "duty_cycle"
figure  = "phases.duty_pct"
min     = 47
max     = 53
unit    = "%"
samples = 3
about   = "Duty cycle of every output, every sample"

[[spec]]
name    = "lock_typical"
figure  = "loop.lock_residual_ps"
max     = 20
unit    = "ps"
corners = ["tt"]
about   = "Lock residual over the last 16 cycles"

[[spec]]
name   = "lock_corners"
figure = "loop.lock_residual_ps"
max    = 20
unit   = "ps"
about  = "Lock residual over the last 16 cycles"

[[spec]]
name    = "power"
figure  = "loop.power_mw"
max     = 14
unit    = "mW"
corners = ["tt"]
about   = "Supply power in lock"

[[spec]]
name    = "bandwidth_n8_tight"
figure  = "model.bw_n8_mhz"
min     = 1.8
max     = 2.2
unit    = "MHz"
stretch = true
about   = "Bandwidth within 10% of 2 MHz, N = 8"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
corners = ["tt"]
about   = "Failed logic bench cases"

[[spec]]
name    = "flow_setup_slow"
figure  = "flow.setup_slack_slow_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
about   = "Setup slack at the slow corner"

[[spec]]
name    = "flow_route"
figure  = "flow.route_violations"
max     = 0
corners = ["tt"]
