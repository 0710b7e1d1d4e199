# Floorplan case

small.json is a placed block written by hand in the form of build/fdota/placement.json after `pattern-tiler block`. It is 61 µm wide and 120 µm tall, with the symmetry axis at x = 30.5 µm. Four items are placed on the axis: Xtrim_dac (trim_dac) in the NWell band, the row row_steer (fdota_row_steer), Xcmfb_caps (cmfb_caps) and Xpair_in (pair_in_ring) inside its guard ring. The row steer holds four slots from left to right: a dummy, XSP0, XSN0 and a dummy, 8 µm apart and mirrored about the axis. Pins sit on all four sides, with inp and outp on the left, inn and outn on the right, vdd on top and vss at the bottom.

tests/floorplan_svg.rs compares the drawing with these pixel positions, which follow from 900 px for the block's height (7.5 px/µm), 100 px left of the block and 120 px above it:

| Shape | Position, px |
|---|---|
| axis | x = 100 + 30.5 × 7.5 = 328.75, from y = 120 - 10 = 110 to 120 + 900 + 10 = 1030 |
| inp name, right-aligned | x = 100 - 6 = 94, centred on y = 120 + (120 - 31) × 7.5 = 787.5 |
| inn name | x = 100 + 61 × 7.5 + 6 = 563.5, centred on y = 787.5 |
| vdd name, reading upwards | from (328.75, 120 - 6 = 114) |
| vss name, reading upwards | up to (328.75, 1020 + 6 = 1026) |

A text is centred on its line by a baseline 0.35 of its size below it, so the 9 px pin names have their baseline 3.15 px lower.
