# A case of tests/crossings.rs: a study configuration with two crossings beyond the corner of limits.toml.
include = "limits.toml"
name = "crossings"

[[corner]]
name = "cold"
process = "ss"
vdd = 3.0
temp = -40
params = { cload = 2e-12, vos_max = 0.5e-3 }

[[corner]]
name = "hot"
process = "ff"
vdd = 3.0
temp = 85
res = "bcs"
cap = "bcs"
params = { cload = 2e-12, vos_max = 0.5e-3 }
