# Step 5: the trim DAC array and the antenna stage

The trim DAC's current sources are now a cell of their own, trim_dac, drawn by the new `mirror` command with `--pattern auto`. It holds the 49 PMOS units of the sizing run: the diode-connected reference group of 16, the five bits of 1, 2, 4, 8 and 16 units and the vbn_ref replica's share of 2, each 2.05u/4u. The cell passes signoff's drc, lvs, pex and lef, the centroid and dummies checks, and the kit's antenna deck, which `make check` now runs on every cell.

## The auto pattern

The grid is chosen for the least area with a penalty for an elongated shape, counting the end dummies and the row pitch that the tracks set. Every group's centroid falls exactly on the array centre:
- the one-unit group (the LSB) takes the centre position, so the grid has an odd number of rows and columns;
- a group with an odd count takes three positions that sum to the centre, and the mirrored three go to the next odd group (or become dummies);
- every other unit goes in point-mirrored pairs, filled from the centre outwards, with each group spread over every radius in proportion to its size;
- left-over positions at the corners are dummies, as are the units at both ends of every row.

For trim_dac this gives 5 rows of 11 with six corner dummies (`make cells`, top row first, `--` a dummy):

    --  --  d4  ref ref d5  d4  ref d4  d4  --  --  --
    --  d3  d4  d3  d2  ref d3  d4  ref d1  d3  ref --
    --  d2  ref d4  d4  ref d0  ref d4  d4  ref d2  --
    --  ref d3  d1  ref d4  d3  ref d2  d3  d4  d3  --
    --  --  --  d4  d4  ref d4  d5  ref ref d4  --  --

checks/centroid.py reads the GDS and finds every one of the seven groups +0.000 unit pitch from the common centre in x and y, with the LSB on the centre position. The unit pitch is 5.28 µm in x and 11.56 µm in y. The row pitch is set by the eight tracks under each row (vdd, g for the reference drains and d0 to d5), and it is the larger part of the cell's area.

## Layout

| Figure | trim_dac |
|---|---|
| size | 84.32 µm by 59.54 µm |
| area | 5020 µm² |
| wiring capacitance (signoff pex, "c") | 366.5 fF |
| drc, lvs | no violation; 8 devices and 8 ports match |

The figures are from `signoff run signoff/fdota.toml` in `make test`. Each drain port is a whole Metal2 track centred on the cell's vertical axis, and the Metal3 columns that join each net's tracks across the rows are mirror images on both sides. The block can therefore take a bit's current out at the left end for its xp switch and at the right end for its xn switch over equal wires.

mirror also takes sg13_hv_nmos, with p+ tie strips and no NWell. The same DAC drawn in NMOS (build/mirror_n, 82.44 µm by 58.36 µm) passed drc, lvs, pex and lef through a scratch configuration with `signoff run --only drc,lvs,pex,lef`; no NMOS mirror is listed in signoff/fdota.toml until the block's bias_n and sink_n cells are built.

## Build times

| Command (2u/2u PMOS units) | Grid with dummies | Size | Time |
|---|---|---|---|
| `--ratio 1:2:4:8:16`, leaf not cached | 3 by 13 | 56.7 µm by 31.5 µm | 4.73 s |
| `--ratio 1:2:4:8:16`, leaf cached | 3 by 13 | 56.7 µm by 31.5 µm | 0.01 s |
| `--ratio 1:2:4:8:16:32:64:128`, leaf cached | 9 by 31 | 120.6 µm by 112.5 µm | 0.03 s |

Nearly all of the first run is KLayout drawing the PCell into the cache.

## Antenna stage

checks/antenna.py runs the kit's run_drc.py with --antenna_only and fails on any violation, a run that exits non-zero or passes 1200 s, and a result database that is missing, unreadable or lacks any of the deck's 31 rule categories. The last case matters because a deck cut short exits 0 and reports nothing. A gate of 0.45 µm² with a 300 µm Metal1 strap gives a ratio of 333 against 200, as 150 µm² over 0.45 µm² gives by hand, and straps of 184 µm and 176 µm fall just past and just inside the limit.

| Stage of `make test` | 8 cores |
|---|---|
| antenna (pair_in and trim_dac) | 12 s |
| check (centroid and dummies) | 17 s |
| cargo-test | 79 s |

## CI

.ci/run on a clean clone of commit 1a56568 with `taskset -c 0,1` and an empty HOME passed in 507 s (8.5 minutes), against 374 s for step 4:

| Stage | Seconds |
|---|---|
| install | 2 |
| cells | 121 |
| cargo-test | 192 |
| check | 18 |
| antenna | 12 |
| crosscheck | 36 |
| signoff | 126 |

cargo-test grew by 69 s. The pattern's property test takes about 9 s on two cores, and tests/checks.rs and tests/antenna.rs start KLayout for each mirror and strap they check. The signoff stage grew by 38 s with trim_dac's drc and with the pair_aabb fault copy, which now builds trim_dac too.
