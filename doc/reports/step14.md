# Step 14: fdota's schematic from the block's placement

fdota's schematic is now written from the block's placement description, one subcircuit per cell, so that the layout's LVS will compare like with like. `block fdota` runs the sizing, builds the eight cells (pair_in, src_p, casc_p, casc_n, sink_n, bias_n, trim_dac and cmfb_caps), and writes build/fdota/placement.json, build/fdota/fdota.spice and build/fdota/devices.tsv. The netlist holds each cell's own view word for word, then fdota with eight cell instances and 47 loose units (the PMOS bias diodes and sources, the vcn diode, the DAC reference sink, the replica input device, the switches and the inverters). views/fdota.spice is that file. The sizing alone no longer writes a flat schematic.

The cmloop edit follows cmc through Xsink_n's port and moves that port whole to cmc_gate (2 gates, 138.56 µm, M10 plus M11 of the sizing as read through devices.tsv), flattening nothing. xcheck and xtrim run through benches/named.py, which puts each role's path from devices.tsv into the deck, and xbudget alters each role at its path. `make crosscheck` passed every check on the new schematic.

## Flat against hierarchical

Both schematics were run by `signoff sim signoff/fdota.toml op loop cmloop noise step dac --schematic` at tt, ss and ff: the flat views/fdota.spice of 8ad7bff, the same file with fdota's device lines in reverse order, and the hierarchical file of this step. scripts/agreement.py takes every value that the benches print, 96 figures by bench and corner with every value of each, and holds each hierarchical value within 0.1% of the flat one or three times the reordered run's difference, whichever is larger. The floors are committed in doc/reorder_floor.csv. All 96 agree. At six significant digits 88 of them are equal in all three runs; these are the eight that move, each at its value of least margin:

| Bench | Corner | Figure | Flat | Reordered | Hierarchical | Bound |
|---|---|---|---|---|---|---|
| cmloop | ss | cm_error_mv | 0.161266 | 0.16132 | 0.161319 | 0.000162 |
| cmloop | ss | ugf_mhz (phi2) | 8.04536 | 8.04527 | 8.04539 | 0.00805 |
| step | ss | cm_error_mv | 0.224609 | 0.224621 | 0.224614 | 0.000225 |
| step | ss | cm_phi1 | 1.79374 | 1.79371 | 1.79373 | 0.00179 |
| step | ss | cm_phi2 | -0.224609 | -0.224621 | -0.224614 | 0.000225 |
| step | tt | cm_error_mv | 2.68251 | 2.68381 | 2.68262 | 0.00392 |
| step | tt | cm_phi1 | 2.68251 | 2.68381 | 2.68262 | 0.00392 |
| step | tt | cm_phi2 | -0.106852 | -0.106199 | -0.106797 | 0.00196 |

The figures of the rows, equal in all three runs to the digits shown:

| Figure | tt | ss | ff |
|---|---|---|---|
| dc_gain_db (loop) | 81.525 | 81.0454 | 81.728 |
| ugf_mhz (loop, least) | 41.491 | 35.689 | 48.937 |
| pm_deg (loop, least) | 79.2324 | 79.6978 | 78.5894 |
| pm_deg (cmloop, least) | 82.612 | 80.743 | 84.083 |
| idd_ua (op, greatest) | 251.671 | 249.865 | 254.152 |
| vn_10k_nv | 22.2396 | 26.1704 | 18.0211 |
| slew_v_us (least) | 23.1612 | 22.5753 | 23.8235 |
| swing_vpp | 4.2695 | 3.4432 | 5.0903 |
| cm_error_mv (step, greatest) | 2.7166 | 1.8185 | 3.8572 |
| dnl_lsb (least) | -0.0016136 | -0.0020404 | -0.0012889 |

## Mismatch rows

The kit draws each instance's mismatch in the order of the netlist, and the cells' dummies draw too, so single samples move. `signoff sim signoff/fdota.toml trim --schematic --samples 40` on both schematics (the second run is `make trim-seeds`, which wrote doc/trim_seeds.csv):

| Figure | Flat tt | ss | ff | Hierarchical tt | ss | ff |
|---|---|---|---|---|---|---|
| σ of vos_before, mV | 0.735 | 0.736 | 0.740 | 0.791 | 0.791 | 0.795 |
| σ of the step delta, mV | 0.0317 | 0.0323 | 0.0315 | 0.0303 | 0.0306 | 0.0304 |
| σ of vos_after, mV | 0.0784 | 0.0979 | 0.0685 | 0.0773 | 0.108 | 0.0701 |
| σ of cmc - vbn_ref, mV | 1.37 | 1.40 | 1.37 | 1.37 | 1.40 | 1.36 |
| yield of trimmed_offset | 1 | 1 | 1 | 1 | 1 | 1 |
| worst of cm_error_mc (mean ± 3σ), mV | | -4.44 (ss) | | | -4.71 (ss) | |

Both rows are met as before. The sizing predicts σ of 0.76, 0.77 and 0.75 mV for the untrimmed offset and 1.27, 1.30 and 1.26 mV for cmc - vbn_ref, and each run of 40 samples lies within the spread that 40 samples give. The mean of cmc - vbn_ref moved from -0.23 to -0.51 mV, 1.3 standard errors of a mean of 40. msb_half_units is still not caught: 0 of 40 seeds lie beyond 11.5 steps + vos_max (3.78, 4.33 and 3.24 mV against a greatest |vos| of 1.74 to 1.86 mV), and trim_ok stays 1 in all 120 samples under the fault (`signoff run signoff/fdota.toml --only faults` on this step, 4 of 5 caught as before).

## Not built

A replica of one unit cannot be drawn (casc_p's replica group would hold one unit, an odd count, in a mirrored array), and since the sizing report's seeds belong to the block's netlist, `size fdota` refuses it too. doc/trim_mc.md still reports the 400-seed run of the flat schematic, which it names by its sha256.
