* cmfb_caps written by pattern-tiler from its placement description
.subckt cmfb_caps c0_top c0_bot c1_top c1_bot c2_top c2_bot c3_top c3_bot vss
XC0 c0_top c0_bot cap_cmim w=11.49u l=11.49u m=2
XC1 c1_top c1_bot cap_cmim w=11.49u l=11.49u m=2
XC2 c2_top c2_bot cap_cmim w=11.49u l=11.49u m=2
XC3 c3_top c3_bot cap_cmim w=11.49u l=11.49u m=2
XDUMMY vss vss cap_cmim w=11.49u l=11.49u m=16
.ends cmfb_caps
