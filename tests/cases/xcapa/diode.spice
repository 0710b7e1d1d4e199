* A diode line, which the bench cannot read as a capacitor, resistor or instance.
.subckt cmfb_caps c0_top c0_bot vss
X0 c0_top c0_bot cap_cmim l=10u w=10u
D0 vss c0_bot dantenna
.ends cmfb_caps
