# Supply rejection at typical (make psrr)
kind = "models"
kit = "ihp-sg13g2"
name = "psrr"

[models]
no_liberty = "a mixed-signal column macro has no Liberty view; this configuration only runs the supply-rejection bench"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.2}

[library]
cells = ["ota", "boost_n", "boost_p", "caparray", "cmp", "sh", "bias", "ls"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "caparray"
layout = "build/gds/caparray.gds"

[[cell]]
name = "ota"
layout = "build/gds/ota.gds"
schematic = ["cells/ota.spice", "cells/boost_n.spice", "cells/boost_p.spice"]

[spice]
options = "method=gear"

[[bench]]
name = "column_psrr"
deck = "benches/column_psrr.spice"
minutes = 30
