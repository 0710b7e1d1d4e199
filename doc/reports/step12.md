# Step 12: pair_in at m = 32 and src_p, with mirror-image pins and the match check

The input pair and the folding sources are now cells of the block's own sizes. `pattern-tiler cells fdota` runs the sizing and draws pair_in (M1 and M2) and src_p (M4 and M5) with the pair code, taking model, W, L, count and nets from the sized schematic's instances. The four-unit pair_in and the PMOS pair pair_p are gone, and the ring cells now surround the new cells (pair_in_ring and src_p_ring).

## The cells

| Cell | Units a side | Rows | Unit pitch, µm | Size, µm | Area, µm² | Wiring, fF |
|---|---|---|---|---|---|---|
| pair_in | 32 of 8u/1u | ABBA over BAAB | 2.28 | 86.12 by 29.48 | 2538.8 | 282.8 |
| src_p | 8 of 9.5u/2u | ABBA over BAAB | 3.28 | 41.68 by 30.46 | 1269.6 | 97.0 |
| pair_in_ring | | | | 89.18 by 32.54 | 2901.9 | 282.8 |
| src_p_ring | | | | 48.92 by 37.70 | 1844.3 | 104.5 |

Sizes, areas and wiring are signoff's lef, lvs and pex figures (`signoff run signoff/fdota.toml --only drc,lvs,pex,lef,rebuilt` on this step's cells). Every cell passes drc, lvs, pex and lef there, and `make check` passes the centroid, dummies, ring, antenna and match checks on every one. Both groups of pair_in and of src_p lie +0.000 unit pitch from the common centre in x and y, so the worst centroid offset is 0.000 pitch.

The unit pitch is the Activ width plus 0.6 µm. The units leave 1.8 µm of Activ free on the axis, where the straps of each differential pair cross over, so the step across the axis is 1.2 µm longer than the pitch. The centroid check takes the most common step as the pitch, and the wider centre step is symmetric about the axis, so it moves no centroid.

## Pins and crossovers

Each strap of a differential pair runs on the track next to the row left of the axis and on the outer track right of it, or the other way round for its partner. The p-side net climbs over on Metal3 and the n-side net jogs on Metal2. The pin of the p side is its strap left of the crossover, and the n side's pin is its exact mirror image. src/pins.rs holds these rules on each committed LEF (tests/cells.rs), and it fails the four-unit pair_in of the commit before (tests/pins.rs), whose da and db straps crossed the axis on tracks of their own.

## Match

| Cell | Pair | p side, fF | n side, fF | Apart, fF | Bound, fF |
|---|---|---|---|---|---|
| pair_in | inp/inn | 84.770 | 84.719 | 0.051 | 1.695 |
| pair_in | xp/xn | 79.004 | 79.086 | 0.082 | 1.582 |
| src_p | xp/xn | 27.442 | 27.451 | 0.009 | 1.000 |
| pair_in_ring | inp/inn | 84.761 | 84.708 | 0.053 | 1.695 |
| pair_in_ring | xp/xn | 79.004 | 79.086 | 0.082 | 1.582 |
| src_p_ring | xp/xn | 27.440 | 27.449 | 0.009 | 1.000 |

These are `make match`, which extracts each cell through `signoff extract` and sums every capacitor on each net of a pair. The worst pair is xp/xn of pair_in, 0.082 fF apart against a bound of 1.582 fF.

src_p was first drawn in one row. Its drains then came out 0.683 fF apart (xp 22.49 fF, xn 23.17 fF), nearly all of it in the coupling to vdd (11.75 against 12.49 fF). We read it from the placement: in one ABBA row an A unit sits on each side of the axis, where its drain faces the centre gap instead of the next unit's source on vdd, so eight B drains had a vdd neighbour and six A drains. In the complement row the B units sit there, and in two rows the drains are 0.009 fF apart.

The same stage prints cmfb_caps without failing on it, because its pairs miss: c0_top/c3_top 2.76 fF apart (both join cmc in the block), c0_bot/c3_bot 1.09 fF and c1_top/c2_top 1.12 fF, with c1_bot/c2_bot 0.89 fF inside the bound. The pin rules also find its TopMetal1 5 nm off its axis. Both stand in signoff/pending.

## The planted AABB order

With tests/faults/pair_aabb.patch the first row reads AABB and the second row, written afresh from BAAB, stays BAAB. In a patched copy `make check` gave each group of pair_in and of src_p 0.500 unit pitch off the centre in x, which signoff's faults check now holds for pair_in. A cargo test applies the same patch to a copy of the pattern code, compiles it alone and finds the rows AABB over BAAB.

## Source tree

fdota's code moved to src/fdota/: design.rs (inputs), sizing.rs, predict.rs, report.rs, schematic.rs and cells.rs, which import only downward. The size function is split by stage and is 62 lines. The schematic, the sizing report and both argument files came out byte for byte as before.

## CI time

`taskset -c 0,1 bash .ci/run` on a clean clone of 74ddad9 with an empty HOME was green (SIGNOFF OPEN) in 2135 s, against 2303 s before this step. The stages took: cells 114 s, cargo-test 342 s, check 35 s, antenna 29 s, match 11 s, crosscheck 98 s, step 184 s and signoff 1320 s (spec 524 s, faults 795 s, drc 30 s, lvs and pex 20 s each).

The run before it, on 4b2886b, failed in signoff's faults check. The Makefile rebuilt the tool only for sources directly under src/, so the fault copies of cs_to_vss and msb_half_units, whose patches now touch src/fdota/, kept their old views. The prerequisites now take src/fdota/ too, and tests/makefile.rs holds that a change to any source file rebuilds the tool.
