# Step 8: rings and the PMOS pair

The block needs a p+ guard ring around its input pair and n+ ties in an NWell for its PMOS cells. Both now come from one module, src/ring.rs, which draws a closed ring of tie strips: Activ and Metal1 0.5 µm wide with one row of contacts at 0.36 µm, under pSD for a p+ ring. The pair's own body ring, the outer loop of every mirror's tie ladder and the guard ring of the new `ring` command are all drawn by it, so a fault in it shows on every cell.

## Cells

`pair` now takes sg13_hv_pmos. The row then sits in one NWell inside an n+ ring on vdd, and the dummies and the last port are vdd. `ring --kind psub|nwell --around DIR` places a built cell whole, as its GDS holds it, and draws the guard ring at a gap from everything that the cell draws. The defaults are 1 µm for a p+ ring and 2.5 µm for an n+ ring, whose own NWell band then stays 1.88 µm from the cell (NW.b1 asks 1.8 µm between NWells of different nets). Narrower gaps given with `--gap` are refused where they would break NW.f, TGO.b, NW.b1 or NW.d1 against the cell inside.

| Cell | Built by | Size, µm | Area, µm² | drc alone, s |
|---|---|---|---|---|
| pair_in | `pair --dev sg13_hv_nmos --w 8u --l 1u --m 4` | 25.00 by 14.87 | 371.75 | 11 |
| pair_p | `pair --dev sg13_hv_pmos --w 9.5u --l 2u --m 4` | 36.88 by 17.55 | 647.24 | 13 |
| pair_in_ring | `ring --kind psub --around build/pair_in` | 28.06 by 17.93 | 503.12 | 11 |
| pair_p_ring | `ring --kind nwell --around build/pair_p` | 44.12 by 24.79 | 1093.7 | 13 |
| trim_dac | `mirror`, as before | 84.32 by 59.54 | 5020.4 | 11 |

Sizes and areas are those of signoff's lef and lvs checks in `signoff run signoff/fdota.toml`. The drc column is `signoff run --only drc` on a configuration that lists the one cell, 8 cores, and the deck's own start-up is most of it: all five cells together took 20 s in the same run of CI. Every cell passes drc, lvs, pex and lef. pair_in and trim_dac kept their committed views byte for byte.

The guard ring of pair_in_ring and the pair's own ring both tap the substrate, so the two pieces of vss are one net to Magic. In pair_p_ring the two NWells are apart and the two pieces of vdd meet only at the level above. signoff's lvs first reported "the port vdd is open: its labels ... are not connected"; the cell now lists vdd as joined, which is what the block's vdd straps will do. The guard ring costs 35% of pair_in's area at 1 µm and 69% of pair_p's at 2.5 µm.

Every GDS carries the Unix epoch as its date stamps, the leaves from KLayout and the inner cell of a ring included. tests/ring.rs builds pair_in and pair_in_ring twice, from leaves drawn afresh into two empty caches a second apart, and finds every view the same. With the fixed date taken out of either the library or the structures, that test fails.

## The ring check

checks/ring.py takes the tie Activ with the largest bounding box as the ring and asks that its Activ and the Metal1 on it each have a hole, that every device channel lies in the holes, that each of its four sides has contacts under Metal1, and that its Metal1 carries one label. On the built cells:

| Cell | Ring | Contacts, bottom / top / left / right | Net |
|---|---|---|---|
| pair_in | p+, 24.94 by 14.81 µm | 68 / 68 / 36 / 36 | vss |
| pair_p | n+, 35.64 by 16.31 µm | 98 / 98 / 41 / 41 | vdd |
| pair_in_ring | p+, 28.00 by 17.87 µm | 77 / 77 / 45 / 45 | vss |
| pair_p_ring | n+, 42.88 by 23.55 µm | 118 / 118 / 61 / 61 | vdd |
| trim_dac | n+, 83.08 by 58.30 µm | 230 / 230 / 157 / 157 | vdd |

In the drawn test case of a 20.9 µm by 9.1 µm ring, the bottom side holds int((20.9 - 0.2 - 0.16) / 0.36) + 1 = 58 contacts by hand, and the check prints 58. The planted fault ring_cut leaves the right side out of src/ring.rs. On a patched copy every one of the five cells failed with "the ring's Activ is not closed", an open Metal1 loop and no contact on the right side, and signoff's faults check reports the fault caught by `make check`.

## CI

A clean clone of ca6ced6 with an empty HOME passed .ci/run with SIGNOFF OPEN on two cores (`taskset -c 0,1`) in 1997 s, against 1482 s for step 7, and on 8 cores in 1004 s, against 878 s.

| Stage | Two cores, s | Step 7, two cores, s | 8 cores, s |
|---|---|---|---|
| install | 2 | 5 | 1 |
| cells | 116 | 130 | 60 |
| cargo-test | 258 | 185 | 140 |
| check | 38 | 10 | 49 |
| antenna | 23 | 8 | 29 |
| crosscheck | 58 | 45 | 54 |
| step | 200 | 189 | 122 |
| signoff | 1302 (spec 519, faults 782) | 910 (spec 407, faults 502) | 549 (spec 210, faults 338) |
| total | 1997 | 1482 | 1004 |

The ring_cut copy rebuilds the tool and every cell and runs `make check`, and every fault copy now builds pair_p and the two ring cells as well, which is most of the 280 s that faults grew by. check runs the ring check on five cells and antenna covers three more cells. cargo-test grew with tests/ring.rs and tests/ring_check.rs, which start the tiler and KLayout for each case. The run stays under the 45 minutes that the plan allows on two cores.
