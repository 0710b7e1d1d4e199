# Symmetry cases

draw.py draws a small stand-in for the placed block, a top cell fdota 40 µm wide with its axis at x = 20 µm, and writes its placement.json beside the GDS. tests/symmetry.rs draws every variant once with `klayout -zz -r tests/cases/symmetry/draw.py -rd out=DIR`, which gives one folder per variant, and runs checks/symmetry.py on each. With `-rd variant=NAME` only that variant is drawn, straight into DIR.

Every struct is a plain box. The leaf nmos_leaf is an Activ box from (-0.2, -0.1) to (0.8, 1.5) µm, off its origin, so that a mirror image depends on the leaf's extent and not only on its origin. The row fdota_row_steer holds eight leaves (a dummy, XSP0, XSP1 twice, XSN1 twice, XSN0 and a dummy) and is centred on the axis, as is the cell trim_dac. The cell bias_n sits off the axis. The pins inp, inn, outp and outn are Metal3 pin boxes at the left and right edges, each with its text in the middle.

| Variant | Change | Verdict |
|---|---|---|
| good | none | passes |
| unit_moved | the second slot of XSP1 5 nm to the right, in GDS and placement | fails, XSN1 5 nm off the image |
| p_moved | XSP0 5 nm to the left, in both | fails |
| n_moved | XSN0 5 nm to the right, in both | fails |
| unit_moved_gds | XSP0 5 nm to the right in the GDS only | fails, no leaf where the placement puts XSP0 |
| cell_moved | trim_dac 5 nm to the right, in both | fails, 5 nm off the axis |
| cell_moved_gds | trim_dac 5 nm to the right in the GDS only | fails, GDS and placement disagree |
| cell_mirrored | bias_n placed mirrored | fails |
| p_sides_across | pair listed as [XSN0, XSP0], inp and inn swapped, outp across the axis | fails on each p side |
| no_floorplan | placement without floorplan | cannot be judged |
| no_axis | floorplan without axis | cannot be judged |
| no_cell | placement names block fdota_top | cannot be judged |
