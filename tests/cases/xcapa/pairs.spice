* Two capacitors as signoff's extraction writes them: c0 of two 10u squares, c1 of one 10u by 5u, and wiring.
* By hand c0 holds 200 um2 and 80 um of MIM, c1 50 um2 and 30 um.
.subckt cmfb_caps c0_top c0_bot c1_top c1_bot vss
X0 c0_top c0_bot cap_cmim l=10u w=10u m=2
X1 C1_TOP c1_bot cap_cmim l=5u w=10u
X2 vss vss cap_cmim l=10u w=10u
C0 c0_top c0_bot 3.2f
C1 c1_top vss 1.5f
R0 vss vss 0.1
.ends cmfb_caps
