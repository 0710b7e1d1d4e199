# A case of tests/benches.rs: two crossings of signoff/crossings.toml where a bench failed before its mend. At ss,
# -40 C and 3.0 V two of the ten trim samples drawn with seed 8086 found no .op before the trim bench swept the
# servo's gain up from zero. At ss, 85 C with bcs passives the cmloop bench took a notch near 300 Hz, below the
# servo's path, for the loop's unity crossing.
include = "signoff/fdota.toml"
name = "crossing_benches"

[[corner]]
name = "ss_cold_3v0"
process = "ss"
vdd = 3.0
temp = -40
params = { cload = 2e-12, vos_max = 0.5e-3 }

[[corner]]
name = "ss_hot_bcs"
process = "ss"
vdd = 3.0
temp = 85
res = "bcs"
cap = "bcs"
params = { cload = 2e-12, vos_max = 0.5e-3 }
