* Two pairs wired across, as in an input pair: each gate couples mostly to the drain on the other side. In fF:
*   C(inp, outn) 5 against C(inn, outp) 5.2, partners, 0.2 apart
*   C(inp, outp) 0.5 against C(inn, outn) 0.5, partners, 0 apart
* Taken as the same net on both sides, C(inp, outn) 5 against C(inn, outn) 0.5 would miss.
.subckt partners inp inn outp outn vss
C0 inp outn 5f
C1 inn outp 5.2f
C2 inp outp 0.5f
C3 inn outn 0.5f
C4 inp vss 10f
C5 inn vss 10f
C6 outp vss 10f
C7 outn vss 10f
.ends partners
