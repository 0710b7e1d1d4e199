# fdota floorplan

Written by `pattern-tiler block fdota --spec specs/fdota.toml -o build/fdota` from the block's placement description; do not edit.

The placed block is 95.18 um wide and 445.73 um tall, 42425 um2 (0.0424 mm2). Its cells and rows are stacked about the axis at x = 47.59 um, PMOS in one NWell band under vdd.

| Item | Structure | Lower left, um | Width x height, um | Well |
|---|---|---|---|---|
| row_bias_p | fdota_row_bias_p | 30.79, 428.93 | 33.60 x 14.18 | NWell band |
| Xtrim_dac | trim_dac | 5.43, 365.94 | 84.32 x 59.49 | NWell band |
| row_steer | fdota_row_steer | 34.87, 356.76 | 25.44 x 5.68 | NWell band |
| Xsrc_p | src_p | 26.75, 322.80 | 41.68 x 30.46 | NWell band |
| Xcasc_p | casc_p | 30.07, 289.26 | 35.04 x 30.04 | NWell band |
| Xpair_in | pair_in_ring | 3.00, 253.22 | 89.18 x 32.54 | substrate |
| Xbias_n | bias_n | 13.25, 199.45 | 68.68 x 50.27 | substrate |
| row_bias_n | fdota_row_bias_n | 21.69, 184.65 | 51.80 x 11.30 | substrate |
| Xcasc_n | casc_n | 31.01, 156.77 | 33.16 x 24.38 | substrate |
| Xsink_n | sink_n | 16.09, 105.40 | 63.00 x 47.87 | substrate |
| Xcmfb_caps | cmfb_caps | 7.02, 36.34 | 81.14 x 65.56 | substrate |
| row_switch_n | fdota_row_switch_n | 37.84, 29.16 | 19.50 x 3.68 | substrate |
| row_switch_p | fdota_row_switch_p | 36.90, 20.68 | 21.38 x 4.98 | own NWell |
| row_logic_n | fdota_row_logic_n | 38.48, 12.80 | 18.22 x 4.38 | substrate |
| row_logic_p | fdota_row_logic_p | 37.54, 2.62 | 20.10 x 6.68 | own NWell |

## Critical nets

The half-perimeter is that of the smallest box that touches every pin of the net: the cells' ports, the leaves of the loose units with a terminal on it and its pins on the edge. A wire of the kit's least width takes 0.0920 fF/um on Metal3 and 0.0918 fF/um on Metal4 (CPERSQDIST x width + 2 x EDGECAPACITANCE of the kit's technology LEF). The sizing's estimate of each net's wiring is given beside it; on the outputs it holds the drain junctions too. cmc is held by Cc+ and Cc- (800 fF) and no prediction of the sizing reads its wiring or the tail's, which the extracted block will show.

| Net | Pins | Half-perimeter, um | On Metal3, fF | On Metal4, fF | Sizing's wiring, fF |
|---|---|---|---|---|---|
| xp | 10 | 105.3 | 9.7 | 9.7 | 10 |
| xn | 10 | 105.3 | 9.7 | 9.7 | 10 |
| sp | 2 | 51.8 | 4.8 | 4.8 | 5 |
| sn | 2 | 51.8 | 4.8 | 4.8 | 5 |
| cmc | 7 | 143.1 | 13.2 | 13.1 | none |
| tail | 3 | 51.3 | 4.7 | 4.7 | none |
| outp | 6 | 314.2 | 28.9 | 28.8 | 100 |
| outn | 6 | 314.2 | 28.9 | 28.8 | 100 |
