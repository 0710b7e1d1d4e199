# Placed block cases

draw.py draws the cells that tests/placed_checks.rs judges, with `klayout -zz -r tests/cases/placed/draw.py -rd out=DIR`. Each signed-off cell is one row of six sg13_hv_nmos units at 3 µm pitch, placed as instances of one leaf cell, inside a p+ tie ring with three contacts on each side. A unit is drawn as in tests/cases, with a Metal1 text (8/25) on each terminal, and the ring carries a Metal1 pin (a box and the text vss on 8/2).

| File | Top cell | Contents |
|---|---|---|
| abba.gds | abba | the row D A B B A D, which shares its centroid |
| aabb.gds | aabb | the same geometry labelled D A A B B D, each group one pitch off the centre |
| block.gds | block | label-free copies of abba (flattened) and aabb (with its leaf cell), and the rows block_row_ends (D U U U U D) and block_row_open (D U U U U) |
| block_moved.gds | block | block.gds with the drain strap of abba's first A unit moved 5 nm right |
| block_extra.gds | block | block.gds with a 1 µm Metal2 square (10/0) in abba, a layer the signed-off cell does not use |

A copy keeps every shape of its cell, the pin box included, and loses each text on datatype 2 or 25. The rows carry no text at all. Each unit of a row has its gate, source and drain on nets of their own, and each dummy (D) joins its three terminals with Metal1, so that a dummy can be told by its nets alone.
