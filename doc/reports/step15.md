# Step 15: cmfb_caps wired as its own mirror image

cmfb_caps passed drc, lvs, pex and lef, but its own match check missed on three of its four plate pairs. The units were their own mirror image with c0 swapped for c3 and c1 for c2, while the Metal2 channel between the rows was not: each pair of partners had the left net's track above its port level and the right net's below it, so partners had different neighbours. Each pair now has two tracks per plate that swap nets at the axis, through the crossover of the pair cells, and the whole channel is its own mirror image with each net swapped for its partner (the cargo test `the_channel_is_its_own_mirror_image_with_each_net_swapped_for_its_partner` in src/capa.rs, on the block's array and on 2:2, 1:1:1:1:1:1 and 2:4:4:2).

The cell was also 81.195 µm wide, an odd number of 5 nm grid steps, so it had no on-grid centre, and its TopMetal1 lay 5 nm off its axis. The kit's PCell cannot centre its TopMetal1 and vias on a MIM square of an odd number of grid steps (at 11.495u it draws them 75 nm from one edge and 80 nm from the other). The square is now an even number of grid steps, 11.49u, where the PCell centres them. Each half unit is 199.87 fF at cap_typ against 200.04 fF before, and each capacitor 399.74 fF. The capacitance cross-check still passes: by hand from the extracted MIM 399.74 fF, and from the AC current of the extracted cell 402.69 to 402.84 fF (`make crosscheck-servo`).

| | Before | After |
|---|---|---|
| Size, µm | 81.195 by 65.59 | 81.14 by 65.56 |
| Width in grid steps | 16239 | 16228 |
| Area, µm² | 5325.6 | 5319.5 |

The area is signoff's lef figure. cmfb_caps passes drc, lvs, pex and lef there (`signoff run signoff/fdota.toml --only drc,lvs,pex,lef,rebuilt`), and centroid, dummies, antenna and match in `make check`. The mirror rules of src/pins.rs find nothing on its LEF, and `centre_findings` finds every cell that the block centres (the eight cells and the two ring cells) an even number of grid steps wide.

## Match

checks/match.py now compares each pair neighbour by neighbour as well as in total: C(p, N) against C(n, N'), N' being N's partner where N is one side of a pair and N itself otherwise, within 2% of the larger or 1 fF. From `make match` on signoff's extraction of the cell alone:

| Pair | p side, fF | n side, fF | Apart, fF | Worst neighbour | Apart, fF | Bound, fF |
|---|---|---|---|---|---|---|
| c0_top / c3_top | 18.365 | 18.322 | 0.043 | C(c0_top, c3_bot) 2.840, C(c3_top, c0_bot) 2.824 | 0.016 | 1.000 |
| c0_bot / c3_bot | 21.668 | 21.652 | 0.016 | C(c0_bot, c3_top) 2.824, C(c3_bot, c0_top) 2.840 | 0.016 | 1.000 |
| c1_top / c2_top | 20.309 | 20.309 | 0.000 | untied_substrate, 3.753 and 3.776 | 0.023 | 1.000 |
| c1_bot / c2_bot | 20.094 | 20.092 | 0.002 | C(c1_bot, c1_top) 2.968, C(c2_bot, c2_top) 2.955 | 0.014 | 1.000 |

Before, the totals were 2.757, 1.088, 1.121 and 0.887 fF apart, and C(c0_bot, c3_top) was 4.524 fF against C(c3_bot, c0_top) 0.247 fF.

In the block c0_top and c3_top are both cmc, c0_bot is outp and c3_bot is outn. With the two top plates joined, C(outp, cmc) = C(c0_bot, c0_top) + C(c0_bot, c3_top) and C(outn, cmc) = C(c3_bot, c3_top) + C(c3_bot, c0_top):

| | C(outp, cmc), fF | C(outn, cmc), fF | Apart, fF |
|---|---|---|---|
| Before | 3.20 + 4.52 = 7.72 | 3.09 + 0.25 = 3.33 | 4.39 |
| After | 3.101 + 2.824 = 5.925 | 3.091 + 2.840 = 5.931 | 0.006 |

A difference ΔC between Cc+ and Cc- turns a differential output v_d into v_d ΔC / (4 Cc) on cmc. At 1.7 V of output that was about 4.7 mV and is now 6 µV.

The other cells pass the extended check. Their worst neighbour differences are 0.144 fF in pair_in (C(xp, tail) against C(xn, tail)), 0.104 fF in src_p, 0.152 fF in casc_p and casc_n (each to vbn_ref), 0.012 fF in sink_n, and 0.144 and 0.099 fF in the two ring cells. cmfb_caps has left the Makefile's list of match misses, and the list is empty. signoff/pending keeps unbuilt:check:match for the routed block.

## Figures

The schematic's capacitors moved from 11.495u to 11.49u. The rows moved in the fourth or fifth digit (`signoff sim signoff/fdota.toml op loop cmloop noise step dac --schematic`): cm_error 3.857 to 3.860 mV at ff, the least UGF 35.689 to 35.694 MHz at ss, pm_cm 80.743 to 80.746 degrees. The trim bench works at DC, where the capacitors carry no current, and `make trim-seeds` gave the same 120 samples as on the schematic before.
