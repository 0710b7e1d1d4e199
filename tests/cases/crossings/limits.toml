# A case of tests/crossings.rs: one row of each kind of limit, a stretch row, a layout row and the trim rows.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = { cload = 2e-12, vos_max = 0.5e-3 }

[[spec]]
name = "dc_gain"
figure = "loop.dc_gain_db"
min = 60
unit = "dB"

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
min = 0
max = 400
unit = "uA"

[[spec]]
name = "dac_dnl"
figure = "dac.dnl_lsb"
min = -0.5
max = 0.5
unit = "LSB"

[[spec]]
name = "noise_10k"
figure = "noise.vn_10k_nv"
max = 30
stretch = true
unit = "nV/rtHz"

[[spec]]
name = "area"
figure = "fdota.area_um2"
max = 40000
stretch = true
unit = "um2"

[[spec]]
name = "trimmed_offset"
figure = "trim.trim_ok"
min = 0.95
samples = 40
statistic = "mean"
unit = "1"

[[spec]]
name = "cm_error_mc"
figure = "trim.cm_error_mv"
min = -10
max = 10
samples = 40
statistic = "3sigma"
unit = "mV"
