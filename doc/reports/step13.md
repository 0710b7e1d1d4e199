# Step 13: casc_p, casc_n, sink_n and bias_n as matched arrays

The four remaining core cells are drawn by a matched array in which each group names its own drain, gate and source. The cascodes have their sources on the folding nodes and the cascode sources, and sink_n's replica has its gate on vbn_ref, so cells drawn by `mirror`, which ties every source to the rail and every gate to one net, would have been wrong for the block. `mirror` is now the array's case with one gate and the rail, and trim_dac's spice, LEF, GDS and placement.json came out byte for byte as before.

## The cells

| Cell | Groups | Order | Unit pitch, µm | Size, µm | Area, µm² | Wiring, fF |
|---|---|---|---|---|---|---|
| casc_p | XM6, XM7 (8 each), XMR6 (4), 5.44u/0.5u | 2 by 10 | 1.78 | 35.04 by 30.04 | 1052.6 | 110.1 |
| casc_n | XM8, XM9 (8 each), XMR8 (4), 3.2u/0.5u | 2 by 10 | 1.78 | 33.16 by 24.38 | 808.4 | 93.3 |
| sink_n | XM10, XM11 (8 each), XMR10 (4), 8.66u/4u | 3 by 8 | 5.28 | 63.00 by 47.87 | 3015.8 | 170.4 |
| bias_n | XM3 (16), XMB0, XMB1, XMB3 (2 each), XMR3 (4), 8.66u/4u | 3 by 9 | 5.28 | 68.68 by 50.27 | 3452.5 | 267.9 |

Sizes, areas and wiring are signoff's lef, lvs and pex figures (`signoff run signoff/fdota.toml --only drc,lvs,pex,lef,rebuilt` on this step's cells), and each cell passes drc, lvs, pex and lef there. `make check` passes centroid, dummies, ring, antenna and match on each. Every group lies 0.000 unit pitch from its cell's common centre. With pair_in and src_p the six core cells take 12138 µm², and with trim_dac and cmfb_caps 22480 µm², before the loose units, the rings and the routing, against the 0.04 mm² of the area row.

casc_p, casc_n and sink_n have differential pairs, so their order is its own mirror image with each cascode or sink swapped for its partner (cascodes, top row first):

    --   6   7   6   7  r6  r6   6   7   6   7  --
    --   7   6   7   6  r6  r6   7   6   7   6  --

The replica takes the four units around the centre. sink_n came out in three rows, its replica in the middle row between six dummies. bias_n has no pair and keeps the auto pattern.

## Match

| Cell | Pair | p side, fF | n side, fF | Apart, fF |
|---|---|---|---|---|
| casc_p | xp/xn | 26.919 | 26.966 | 0.047 |
| casc_p | outp/outn | 24.630 | 24.650 | 0.020 |
| casc_n | sp/sn | 23.629 | 23.676 | 0.047 |
| casc_n | outp/outn | 21.516 | 21.539 | 0.022 |
| sink_n | sp/sn | 35.723 | 35.742 | 0.019 |

The bound is 1 fF for each (2% of the larger is below it). These are `make match` on this step's cells. The worst difference per cell is 0.047 fF in casc_p and casc_n and 0.019 fF in sink_n, against 0.082 fF in pair_in and 0.009 fF in src_p.

## Not built

The devices that match nothing in particular (the PMOS bias diodes and sources, the vcn diode, the DAC reference sink, the replica input device, the switches and the inverters) are left to the block. A group of its own with an odd count (a replica of one or three units) has no place in a mirrored array and is refused, so a sizing with such a replica stops `cells`.

## CI time

`taskset -c 0,1 bash .ci/run` on a clean clone of 9980c8a with an empty HOME was green (SIGNOFF OPEN) in 2283 s, against 2135 s for step 12. The stages took: cells 148 s, cargo-test 383 s, check 81 s, antenna 43 s, match 15 s, crosscheck 89 s, step 144 s and signoff 1379 s (spec 448 s, faults 930 s, drc 25 s, lvs and pex 32 s each). The four cells add about 150 s, most of it in `make check`, the antenna stage and the faults' copies.
