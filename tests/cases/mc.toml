# Column Monte Carlo at typical (make mc)
kind = "models"
kit = "ihp-sg13g2"
name = "mc"

[models]
no_liberty = "a mixed-signal column macro has no Liberty view; this configuration only runs the Monte Carlo bench"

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
name = "model_mc"
command = "python3 model/mc.py"
cell = ["ota", "caparray", "cmp", "sh", "bias", "ls"]
minutes = 60
