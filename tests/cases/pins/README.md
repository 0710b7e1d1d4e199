# Pin mirror cases

pair_in_m4.lef is the abstract that the pair command wrote for the four-unit input pair (the Makefile's pair_in rule, sg13_hv_nmos, ABBA). It is a copy of views/pair_in.lef as committed at 78e0d37, kept here so that the case does not follow the views when the cells change.

tests/pins.rs reads it with the pairs (ga, gb) and (da, db) and expects the mirror check to fail. The cell is 25 µm wide, so the axis is at x = 12.5 µm. Each strap of a pair runs across the axis on a track of its own, and the source strap is off centre.

| Pin | Finding |
|---|---|
| db | not the mirror image of da, which would put it at (3.585, 1.930)-(20.035, 2.330) µm |
| gb | not the mirror image of ga, which would put it at (4.275, 12.540)-(20.725, 12.940) µm |
| da, ga | not left of the axis |
| db, gb | not right of the axis |
| s | not its own mirror image |

The vss rail and the Metal1 obstruction are symmetric and give no finding.
