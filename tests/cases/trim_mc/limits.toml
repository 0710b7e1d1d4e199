[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = { cload = 2e-12, vos_max = 0.5e-3 }

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = 85
params = { cload = 2e-12, vos_max = 0.6e-3 }

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = -40
params = { cload = 2e-12, vos_max = 0.5e-3 }
