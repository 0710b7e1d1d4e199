* c1 has a top plate port and no bottom plate port.
.subckt cmfb_caps c0_top c0_bot c1_top vss
X0 c0_top c0_bot cap_cmim l=10u w=10u
X1 c1_top vss cap_cmim l=10u w=10u
.ends cmfb_caps
