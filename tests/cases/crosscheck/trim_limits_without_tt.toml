[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = -40
params = { cload = 2e-12, vos_max = 0.5e-3 }
