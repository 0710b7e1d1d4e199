* c1's plates hold wiring only, no cap_cmim.
.subckt cmfb_caps c0_top c0_bot c1_top c1_bot vss
X0 c0_top c0_bot cap_cmim l=10u w=10u
C0 c1_top c1_bot 400f
.ends cmfb_caps
