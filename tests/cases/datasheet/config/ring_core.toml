# The ring core's configuration of the datasheet tables' test run
name = "ring_core"

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[bench]]
name = "ring"

[[spec]]
name    = "ring_range_margin"
figure  = "ring.fmax_mhz"
min     = 840
unit    = "MHz"
corners = ["ss"]
about   = "Fastest band, ring core with four balanced buffers, slow corner"
