* The subcircuit has no .ends.
.subckt cmfb_caps c0_top c0_bot vss
X0 c0_top c0_bot cap_cmim l=10u w=10u
