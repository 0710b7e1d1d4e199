* One pair, inp and inn, extracted with resistance, so each net is split into pieces (inp__1, inn__2).
* By hand, in fF:
*   inp = C0 2.5 + C1 1.25 + C2 0.75 + C7 0.125 = 4.625
*   inn = C2 0.75 + C4 3.2 + C6 0.5 + C7 0.125 + c8 0.25 = 4.825
* C3 joins two pieces of inp and adds nothing. inp_1 of C5 is another net, not a piece of inp.
* The pair is 0.200 fF apart, 4.15% of the larger, so the 1 fF floor is the bound.
.subckt totals inp inn out vss
X0 out inp tail vss sg13_hv_nmos w=2u l=1u
+ pre_layout=0
X1 out inn__2 tail vss sg13_hv_nmos w=2u l=1u pre_layout=0
R0 inp inp__1 12.5
R1 inn inn__2 12.5
C0 inp vss 2.5f
C1 inp__1 vss 1.25e-15
C2 inp inn 0.75f
C3 inp inp__1 4f
C4 inn vss 3.2fF
C5 inp_1 vss 7f
C6 inn__2 tail
+ 0.5f
C7 inp__1 inn__2 0.125f
c8 inn out 250a
C9 tail vss 10f
.ends totals
