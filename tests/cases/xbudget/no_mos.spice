* fdota holds capacitors only.
.subckt fdota inp inn outp outn vcm ibias phi1 phi2 trim[4] trim[3] trim[2] trim[1] trim[0] vdd vss
XCCP cmc outp cap_cmim w=10u l=10u m=2
C1 cmc vss 1.5f
.ends fdota
