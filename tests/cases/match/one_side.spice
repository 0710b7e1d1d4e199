* Neighbours that couple to one side of the pair inp/inn only. In fF:
*   out couples to inp alone, 1.2 against nothing
*   bn couples to inn alone. Its partner bp couples to neither side, so C(inp, bp) 0 is compared with C(inn, bn) 1.5.
* vss takes up the difference, so the totals agree (11.5 on either side).
.subckt one_side inp inn bp bn out vss
C0 inp out 1.2f
C1 inn bn 1.5f
C2 inp vss 10.3f
C3 inn vss 10f
C4 bp vss 1.5f
.ends one_side
