# Crossings of the ranges (R20)
kind = "models"
kit = "ihp-sg13g2"
name = "crossings"

[models]
no_liberty = "a mixed-signal column macro has no Liberty view; these rows judge its blocks at the crossings"

# slow and cold at the high supply
[[corner]]
name = "ss_cold_hi"
process = "ss"
vdd = 3.6
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddl = 1.32}

# fast and hot at the low supply
[[corner]]
name = "ff_hot_lo"
process = "ff"
vdd = 3.0
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddl = 1.08}

# passives against the transistors: slow MOS, fast R and C
[[corner]]
name = "ss_rc_fast"
process = "ss"
vdd = 3.0
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddl = 1.08}

# fast MOS, slow R and C
[[corner]]
name = "ff_rc_slow"
process = "ff"
vdd = 3.6
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddl = 1.32}

[library]
cells = ["ota", "boost_n", "boost_p", "caparray", "cmp", "sh", "bias", "ls"]
schematic = "cells/{cell}.spice"

# the drawn core: each bench that includes it simulates its extraction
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
name = "bias_start"
deck = "benches/bias_start.spice"

[[bench]]
name = "ls_delay"
deck = "benches/ls_delay.spice"

[[bench]]
name = "cmp_az"
deck = "benches/cmp_az.spice"

[[bench]]
name = "cmp_threshold"
deck = "benches/cmp_threshold.spice"

[[bench]]
name = "sh_hold"
deck = "benches/sh_hold.spice"

[[bench]]
name = "cds_settle"
deck = "benches/cds_settle.spice"

[[bench]]
name = "ota_wrong"
deck = "benches/ota_wrong.spice"

[[bench]]
name = "ota_loop"
deck = "benches/ota_loop.spice"
minutes = 60

[[spec]]
name = "bias_start"
figure = "bias_start.start_us"
unit = "us"
max = 10

[[spec]]
name = "ls_delay"
figure = "ls_delay.delay_ns"
unit = "ns"
max = 15

[[spec]]
name = "ls_skew"
figure = "ls_delay.skew_ns"
unit = "ns"
max = 5

[[spec]]
name = "pm_az"
figure = "cmp_az.pm_az_deg"
unit = "deg"
min = 60

[[spec]]
name = "threshold"
figure = "cmp_threshold.thr_mv"
about = "nominal threshold only (no mismatch at the crossings)"
unit = "mV"
min = 80
max = 120

[[spec]]
name = "dec_time"
figure = "cmp_threshold.dec_ns"
unit = "ns"
max = 50

[[spec]]
name = "sh_pedestal"
figure = "sh_hold.ped_mv"
unit = "mV"
max = 1

[[spec]]
name = "settle_g8"
figure = "cds_settle.settle_us"
unit = "us"
max = 2

[[spec]]
name = "g8_block"
figure = "cds_settle.g8"
unit = "V/V"
min = 7.6
max = 8.4

[[spec]]
name = "ota_recover"
figure = "ota_wrong.rec_us"
unit = "us"
max = 1.5

[[spec]]
name = "ota_pm"
figure = "ota_loop.pm_deg"
unit = "deg"
min = 60

[[spec]]
name = "ota_gain"
figure = "ota_loop.gain_db"
unit = "dB"
min = 90
