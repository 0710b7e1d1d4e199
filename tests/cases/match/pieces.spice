* One pair and its neighbours, each net extracted in pieces. By hand, in fF:
*   C(inp, out) = C0 1 + C1 0.75 + C2 0.75 = 2.5, against C(inn, out) = C3 2.5 + C4 1.5 = 4
*   C(inp, vss) = C5 3 + C6 1 = 4, against C(inn, vss) = C7 2.5 = 2.5
*   C(inp, out_1) = C8 0.5, against nothing on inn, as out_1 is another net and not a piece of out
* C9 joins inp to inn and belongs to neither neighbour. C10 and C11 join pieces of one net and add nothing.
* The totals are inp 8 and inn 7.5.
.subckt pieces inp inn out vss
R0 inp inp__1 10
R1 inp inp__2 10
R2 inn inn__1 10
R3 out out__1 10
R4 out out__2 10
C0 inp out 1f
C1 inp__1 out__1 0.75f
C2 inp__2 out__2 0.75f
C3 inn out__1 2.5f
C4 inn__1 out 1.5f
C5 inp__1 vss 3f
C6 inp__2 vss__1 1f
C7 inn__1 vss__2 2.5f
C8 inp out_1 0.5f
C9 inp__1 inn__1 1f
C10 inp inp__2 2f
C11 out out__1 2f
.ends pieces
