# Step 10: the CMFB capacitor array

The four CMFB capacitors, Cc+, Cs+, Cs- and Cc- at 400 fF each, are now one cell, cmfb_caps, drawn by the new `capa` command from the sizing's arguments. Four one-unit groups cannot share a centroid, so each capacitor is two cap_cmim half units of 200 fF.

## The array

The sizing writes `capa --dev cap_cmim --unit 400f --ratio 1:1:1:1` to build/fdota/cmfb_caps.args, and the half unit in fdota's schematic comes from the same function, so the schematic and the cell hold the same 11.495u square. By the kit's coefficients that square is 1.5 × 11.495² + 0.04 × 4 × 11.495 = 198.20 + 1.84 = 200.04 fF, 0.02% above 200 fF.

    -- -- -- -- -- --
    -- c0 c1 c2 c3 --
    -- c3 c2 c1 c0 --
    -- -- -- -- -- --

The lower row is the upper row reversed, so every capacitor shares the centroid, and the array is its own mirror image with c0 (Cc+) swapped for c3 (Cc-) and c1 (Cs+) for c2 (Cs-). A ring of 16 dummy units with both plates on vss surrounds the eight active units. Each active unit drops a TopMetal1 tab and a Metal5 tab into a channel between the rows, and a via stack (TopVia1, Via4, Via3, Via2) takes each tab down to its net's Metal2 track. The channel holds twelve Metal2 levels: a track for each of the eight nets and a port level for each partner pair and plate. The ports of c0 and c1 sit on the left edge and those of c3 and c2 on the right, each the exact mirror image of its partner, and a Metal3 jog takes each net from its port level to its track. The tracks of c0 and c3 therefore cross the axis at different heights.

| Figure | Value | Source |
|---|---|---|
| Cell | 81.195 µm by 65.59 µm, 5325.6 µm² | signoff's lef and lvs, `signoff run signoff/fdota.toml --only drc,lvs,pex,lef -v` on this step's tree |
| Unit pitch | 13.70 µm in x and in y | the centroid check |
| Wiring of the extraction | 141.2 fF | signoff's pex, the same run |
| Build, leaf drawn afresh | 3.9 s | `pattern-tiler capa` into an empty cache, one core |
| Build, leaf from the cache | 0.01 s | the same, run again |
| DRC of the cell alone | 13.4 s front end, 13.4 s back end, 14.2 s the maximal deck | the three deck runs of signoff's drc, each on one thread, on this cell's GDS alone |

The kit's cmim PCell draws no pin shapes, so the tiler reads the plates from its Metal5 and TopMetal1 drawing layers.

## Capacitance three ways

| Capacitor | Report (cap_typ), fF | By hand from the extracted MIM, fF | AC run on the extraction, fF |
|---|---|---|---|
| c0 (Cc+) | 400.08 | 400.08 | 403.28 |
| c1 (Cs+) | 400.08 | 400.08 | 403.44 |
| c2 (Cs-) | 400.08 | 400.08 | 403.39 |
| c3 (Cc-) | 400.08 | 400.08 | 403.17 |

The hand figure is 1.5 fF/µm² times 264.27 µm² plus 0.04 fF/µm times 91.96 µm, the MIM of each capacitor in signoff's extracted netlist. The AC figure is the current into the bottom port at 1 MHz with 1 V on the top port and every other port at 0 V (benches/xcapa.py on signoff's extraction), so it holds the plates' own wiring between the two nets, about 3.2 fF. c0 and c3 differ by 0.11 fF and c1 and c2 by 0.05 fF. These are `make crosscheck-servo` in the two-core CI run below, which allows 2% and 10%.

## Checks

checks/devices.py now extracts cap_cmim devices as well as MOS devices, so the centroid and dummies checks pass on cmfb_caps (every group +0.000 unit pitch from the centre). The same array without the split, four one-unit capacitors in a 2 by 2 block (tests/cases/caps_one_unit.case), fails the centroid check with every group 0.500 unit pitch off in x and in y, as the case's hand calculation gives. The antenna stage passes on the cell.

Arrays of 100 fF units at 1:1:1:1, 1:2, 1:1:2, 2:2 and 2:4:2 were built by the same command and run once through the kit's main DRC deck and its maximal deck outside CI, with no violation. tests/capa.rs runs the centroid and dummies checks on the first four in `cargo test`; DRC on them is not in CI.

## CI

A clean clone of 373205b with an empty HOME passed .ci/run with SIGNOFF OPEN on two cores (`taskset -c 0,1`) in 1943 s.

| Stage | Two cores, s | Step 9, two cores, s |
|---|---|---|
| install | 2 | 2 |
| cells | 162 | 139 |
| cargo-test | 368 | 268 |
| check | 55 | 41 |
| antenna | 35 | 29 |
| crosscheck | 94 | 82 |
| step | 184 | 197 |
| signoff | 1042 | 1121 |
| total | 1943 | 1879 |

The step 9 run shared the machine with `make trim-mc`, so its signoff stage ran slower. This step adds about 100 s of cargo tests (tests/capa.rs builds four arrays, and tests/checks.rs draws and checks seven more cases), 14 s of layout checks, 6 s of antenna and 12 s of cross-check. The run stays under the 45 minutes that the plan allows on two cores.

Still open from this step: the match check on the array's two sides, which comes with the core cells, and the block's routing to the array.
