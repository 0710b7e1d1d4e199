# Layout check cases

Each .case file describes a small layout for the centroid and dummies checks. tests/draw_case.py draws every case of this folder into a GDS of its own, and tests/checks.rs runs the checks on them. The units are sg13_hv_nmos devices drawn from Activ, GatPoly, Cont, Metal1 and ThickGateOx, with a Metal1 label on each terminal.

| Line | Meaning |
|---|---|
| `pitch 3.0` | unit pitch in x in µm, 3.0 where the line is missing |
| `row D A B B A D` | one row of units from left to right; rows stack upwards 8 µm apart |
| `row D A B@-0.4 D` | a unit moved along its row by a share of the pitch |
| `unlabelled da` | the net da is drawn without its labels |
| `also da db` | each piece of the net da carries the label db as well, as a short between the two nets would |

A unit of group X has its gate on gX, its drain on dX and its source on s. A dummy (D) has every terminal on vss. Text after # is a comment. Each case says in its first lines what it is and, where a test compares a printed offset, the hand calculation of that offset.
