# fdota floorplan

Written by `pattern-tiler block fdota --spec specs/fdota.toml -o build/fdota` from the block's placement description; do not edit.

The placed block is 94.18 um wide and 416.09 um tall, 39187 um2 (0.0392 mm2). Its cells and rows are stacked about the axis at x = 47.09 um, PMOS in one NWell band under vdd. The N+ Activ farthest from a pSD tie lies 11.90 um from it, at (16.55, 248.52) um (LU.b allows 20 um).

| Item | Structure | Lower left, um | Width x height, um | Well |
|---|---|---|---|---|
| row_bias_p | fdota_row_bias_p | 30.29, 399.49 | 33.60 x 14.18 | NWell band |
| Xtrim_dac | trim_dac | 4.93, 336.90 | 84.32 x 59.49 | NWell band |
| row_steer_p | fdota_row_steer_p | 7.21, 328.12 | 16.54 x 5.68 | NWell band |
| row_steer_n | fdota_row_steer_n | 70.43, 328.12 | 16.54 x 5.68 | NWell band |
| Xsrc_p | src_p | 26.25, 303.34 | 41.68 x 30.46 | NWell band |
| Xcasc_p | casc_p | 29.57, 270.20 | 35.04 x 30.04 | NWell band |
| Xpair_in | pair_in_ring | 2.50, 234.56 | 89.18 x 32.54 | substrate |
| Xbias_n | bias_n | 12.75, 181.19 | 68.68 x 50.27 | substrate |
| row_bias_n | fdota_row_bias_n | 21.19, 166.79 | 51.80 x 11.30 | substrate |
| Xcasc_n | casc_n | 30.51, 139.31 | 33.16 x 24.38 | substrate |
| Xsink_n | sink_n | 15.59, 88.34 | 63.00 x 47.87 | substrate |
| Xcmfb_caps | cmfb_caps | 6.52, 19.68 | 81.14 x 65.56 | substrate |
| row_switch_np | fdota_row_switch_np | 22.90, 12.90 | 12.58 x 3.68 | substrate |
| row_switch_nn | fdota_row_switch_nn | 58.70, 12.90 | 12.58 x 3.68 | substrate |
| row_logic_n | fdota_row_logic_n | 37.98, 12.20 | 18.22 x 4.38 | substrate |
| row_switch_pp | fdota_row_switch_pp | 20.08, 4.12 | 14.46 x 4.98 | own NWell |
| row_switch_pn | fdota_row_switch_pn | 59.64, 4.12 | 14.46 x 4.98 | own NWell |
| row_logic_p | fdota_row_logic_p | 37.04, 2.42 | 20.10 x 6.68 | own NWell |

## Critical nets

The half-perimeter is that of the smallest box that touches every pin of the net: the cells' ports, the leaves of the loose units with a terminal on it and its pins on the edge. A wire of the kit's least width takes 0.0920 fF/um on Metal3 and 0.0918 fF/um on Metal4 (CPERSQDIST x width + 2 x EDGECAPACITANCE of the kit's technology LEF). The sizing's estimate of each net's wiring is given beside it; on the outputs it holds the drain junctions too. cmc is held by Cc+ and Cc- (800 fF) and no prediction of the sizing reads its wiring or the tail's, which the extracted block will show.

| Net | Pins | Half-perimeter, um | On Metal3, fF | On Metal4, fF | Sizing's wiring, fF |
|---|---|---|---|---|---|
| xp | 10 | 110.4 | 10.2 | 10.1 | 11 |
| xn | 10 | 110.4 | 10.2 | 10.1 | 11 |
| sp | 2 | 51.4 | 4.7 | 4.7 | 5 |
| sn | 2 | 51.4 | 4.7 | 4.7 | 5 |
| cmc | 7 | 142.6 | 13.1 | 13.1 | none |
| tail | 3 | 50.9 | 4.7 | 4.7 | none |
| outp | 6 | 301.6 | 27.7 | 27.7 | 100 |
| outn | 6 | 301.6 | 27.7 | 27.7 | 100 |
