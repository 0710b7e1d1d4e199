# Layout check cases

Each .case file describes a small layout for the centroid, dummies and ring checks. tests/draw_case.py draws every case of this folder into a GDS of its own. tests/checks.rs runs the centroid and dummies checks on them, and tests/ring_check.rs runs the ring check on the ring_*.case files and on abba. The units are sg13_hv_nmos devices drawn from Activ, GatPoly, Cont, Metal1 and ThickGateOx, with a Metal1 label on each terminal.

In a case with a `caps` line every unit is a MIM capacitor instead, drawn on the layers of the kit's cap_cmim PCell. A unit is a 2 µm square of MIM, a Metal5 bottom plate 0.6 µm larger on every side, a TopMetal1 top plate 0.3 µm inside the MIM and one 0.42 µm Vmim in the middle. Each plate carries a text label (datatype 25), the top one in the middle of the TopMetal1 and the bottom one on the Metal5 margin left of the MIM. Capacitor units sit 14 µm apart in x and between rows.

| Line | Meaning |
|---|---|
| `pitch 3.0` | unit pitch in x in µm, 3.0 where the line is missing (14.0 for capacitors) |
| `row D A B B A D` | one row of units from left to right; rows stack upwards 8 µm apart (14 µm for capacitors) |
| `row D A B@-0.4 D` | a unit moved along its row by a share of the pitch |
| `unlabelled da` | the net da is drawn without its labels |
| `also da db` | each piece of the net da carries the label db as well, as a short between the two nets would |
| `caps` | every unit is a MIM capacitor |
| `caps nomim` | capacitor units drawn without their MIM, so that the plates form no capacitor |
| `ring p` | a closed p+ tie ring 1 µm around everything drawn before it, of 0.5 µm strips of Activ, pSD and Metal1 with a row of 0.16 µm contacts at 0.36 µm pitch along each strip, labelled vss |
| `ring n` | an n+ ring drawn the same way in an NWell 0.31 µm wider, labelled vdd, with the units turned into PMOS by pSD over their Activ |
| `ring p open right` | the ring without its right side (bottom, top, left or right) |
| `ring p gap activ left` | the ring with a gap of 0.36 µm in Activ only, in the middle of its left side (`gap metal1 left` for Metal1 only) |
| `ring p nocont left` | the ring without contacts on its left side |
| `ring p unlabelled` | the ring without its label |
| `stray inside` | one more unit on gx, s and dx whose channel begins 0.1 µm above the inner edge of the last ring's bottom side |
| `stray outside` | the same unit with its channel 0.1 µm above the outer edge of the last ring's top side |

Options of a ring line may be combined. A second ring line draws a second ring around the first, as a ring cell does around its pair. A stray unit has nothing below its channel, so that it can come that close to the ring without touching it.

A unit of group X has its gate on gX, its drain on dX and its source on s. A dummy (D) has every terminal on vss. A capacitor unit of group X has its top plate on cX_top and its bottom plate on cX_bot, and a dummy capacitor has both plates on vss. The capacitor cases use A, B, C and E for four groups, because D is the dummy. Text after # is a comment. Each case says in its first lines what it is and, where a test compares a printed offset, the hand calculation of that offset.
