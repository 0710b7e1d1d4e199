# Step 16: fdota placed

`block fdota` now places the block from its placement description before anything is routed. The floorplan is fixed code (src/fdota/floorplan.rs). It stacks twelve levels about one vertical axis, from the vdd edge down: the PMOS bias row, trim_dac, src_p with the steering switches as two mirrored rows beside it and casc_p, all in one NWell band, then pair_in in its p+ guard ring, bias_n, the NMOS bias row, casc_n, sink_n, cmfb_caps, and at the bottom the inverters' NMOS and PMOS rows with the CMFB switches as mirrored rows beside them. A tie strip with a Metal5 strap runs between every two levels. The cells are label-free copies of the signed-off cells, and the top cell alone carries labels.

| | Figure | From |
|---|---|---|
| Size | 94.18 by 416.09 µm | doc/fdota_floorplan.md, `make cells` |
| Area | 39,187 µm², 2.0% under the area row's 40,000 µm² | same |
| Farthest N+ Activ from a pSD tie | 11.90 µm, inside pair_in (LU.b allows 20 µm) | same |
| signoff drc and lef of all cells and the placed block | 11 of 11 and 33 of 33 items pass, drc in 9 to 10 s on two cores | `make placed` |
| Antenna deck on the placed block | no violation, 2.2 s | checks/antenna.py, as `make antenna` runs it |
| Symmetry | 18 items where the description puts them, the 12 on the axis centred, 13 mirrored pairs of loose units and 3 pin pairs exact | `make placed-checks` |
| xor of each placed cell against its signed-off GDS | 9 of 9 equal | `make placed-checks` |

The first floorplan stacked every row of loose units as a level of its own and came to 95.18 by 445.73 µm, 42,425 µm². Putting the steering switches beside src_p and the CMFB switches beside the inverter rows, each as a pair of mirrored rows, took three levels out. The gaps between a level and its tie strip went from 1.5 to 1.3 µm and the side margin from 3.0 to 2.5 µm, and the kit's DRC deck still finds nothing.

## Critical nets

The half-perimeter is that of the smallest box that touches every pin of the net, and the capacitance is that length times the kit's capacitance per µm of a wire of least width (0.0920 fF/µm on Metal3, 0.0918 fF/µm on Metal4, from its technology LEF).

| Net | Pins | Half-perimeter, µm | Metal3, fF | Metal4, fF | Sizing's wiring, fF |
|---|---|---|---|---|---|
| xp, xn | 10 | 110.4 | 10.2 | 10.1 | 11 |
| sp, sn | 2 | 51.4 | 4.7 | 4.7 | 5 |
| cmc | 7 | 142.6 | 13.1 | 13.1 | none |
| tail | 3 | 50.9 | 4.7 | 4.7 | none |
| outp, outn | 6 | 301.6 | 27.7 | 27.7 | 100 |

The sizing added wiring only to the outputs, 100 fF each with the drain junctions, which the outputs' 27.7 fF stay under. It assumed none on the folding nodes and the cascode sources, so the estimate was raised there: specs/fdota.toml adds 11 fF to each folding node and 5 fF to each cascode source in the predictions. The predicted folding-node pole moves from 172 to 167 MHz at tt (159 to 154 MHz at ss) and the predicted phase margin from 71.9 to 71.4° at tt. The estimates change no size, so views/fdota.spice is the same file and the schematic figures of the main run are those of the run before. cmc is held by Cc+ and Cc- (800 fF), and no prediction reads cmc's or the tail's wiring; the extracted block of the router's step will show both.

## Not done here

The block is not routed. Its layout and LEF stay empty in signoff/fdota.toml, so lvs, pex and the rows on the extracted block wait for the router, and the area row has no figure of signoff's yet. The Metal5 straps tie down onto the block's own tie strips; the cells' rails reach them only once they are routed.

## CI

`taskset -c 0,1 bash .ci/run` on a clean clone of 4c0124d with an empty HOME passed in 1119 s, SIGNOFF OPEN with every failure on the open list, and the placed stage PARTIAL with drc and lef passing.

| Stage | Seconds |
|---|---|
| cells | 73 |
| cargo-test | 202 |
| check | 35 |
| placed-checks | 66 |
| antenna | 21 |
| match | 6 |
| crosscheck | 37 |
| step | 66 |
| signoff | 605 |
| placed | 8 |
| total | 1119 |

placed-checks, which starts KLayout 44 times, and the placed stage are new here.
