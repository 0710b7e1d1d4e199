# Step 2: the centroid and dummies checks, with the pair_aabb fault

pair_in now passes two layout checks of our own, which read its built GDS: every group's centroid lies on the common centre, and the row begins and ends with a dummy. `make check` runs both on every matched cell, and `make test` runs it between the cargo tests and the sign-off. The README describes how the checks find devices, groups, rows and the unit pitch.

## pair_in

| Figure | Value | Run |
|---|---|---|
| Devices found | 10 sg13_hv_nmos, 8 in two groups and 2 dummies | `make check` |
| Unit pitch | 2.280 µm in x, one row | same run |
| Offset of groups A and B from the common centre | 0.000 unit pitch in x and y | same run |
| Row ends | a dummy at each end | same run |

With tests/faults/pair_aabb.patch applied, the pair command places AABBAABB. The centroid check then finds A 1.000 unit pitch left of the centre and B 1.000 to the right, 2.000 unit pitches apart, which is the hand calculation for that row (A at 3.5 and B at 5.5 positions of the ten). signoff's faults check reports the fault caught, because `make check` exits non-zero and prints `centroid pair_in: FAIL group`.

## Tests

tests/checks.rs runs the checks on fourteen cases that tests/draw_case.py draws from tests/cases and on three pairs that the tiler builds (ABBA with 4 and 16 units per side, BAAB with 2). Every case gave the expected verdict in the CI run below.

| Case | Centroid | Dummies |
|---|---|---|
| ABBA between dummies | pass, 0.000 | pass |
| AABB between dummies | fail, ±1.000, centroids 2.000 apart | pass |
| AB, two one-unit groups | fail, ±0.500 | pass |
| A, B, C with the one-unit C on the centre | pass | pass |
| ABBA with one A moved 0.408 pitch | fail, ±0.102 | |
| ABBA with one A moved 0.392 pitch | pass, ±0.098 | |
| three groups with A the worst | fail, worst A at 0.167 | |
| three groups with B the worst | fail, worst B at 0.167 | |
| last dummy missing, first dummy missing | | fail |
| two rows, the upper one without its last dummy | pass | fail on row 2 only |
| one group only | fail | pass |
| no device, drain net without a label, drain net with two labels, missing file, garbled file | fail | fail |

## CI

`taskset -c 0,1 bash .ci/run` on a fresh clone of commit 77804d8 ("Check cases for a net with two labels and for a cell with one group"), with an empty HOME and a copy of the shared folder beside it, was green in 227 s. Its stage lines were install 2 s, cells 93 s, cargo-test 84 s (the check tests alone 68 s), check 7 s and signoff 41 s, of which drc took 15 s and the pair_aabb fault 25 s. Each KLayout start costs about 3 s of one core, so the cases are drawn for all tests in one KLayout run.
