* A schematic whose sinks M10 and M11 are 2u x 4 each, 16 um of gate in all.
.subckt fdota outp outn vdd vss
XM8 outp vcn sp vss sg13_hv_nmos w=3.2u l=0.5u ng=1 m=4
XM10 sp cmc vss vss sg13_hv_nmos w=2u l=4u ng=1 m=4
XM11 sn cmc vss vss sg13_hv_nmos w=2u l=4u ng=1 m=4
XCCP cmc outp cap_cmim w=5.72u l=5.72u m=2
.ends fdota
