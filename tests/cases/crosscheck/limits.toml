[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = { cload = 2e-12, vos_max = 0.5e-3 }
