* schematic.spice with one subcircuit per cell: M10 and M11 sit in sink, 2u x 4 each, beside its dummies.
.subckt sink g sp sn vss
XM10 sp g vss vss sg13_hv_nmos w=2u l=4u ng=1 m=4
XM11 sn g vss vss sg13_hv_nmos w=2u l=4u ng=1 m=4
XMDUMMY vss vss vss vss sg13_hv_nmos w=2u l=4u ng=1 m=2
.ends sink
.subckt fdota outp outn vdd vss
Xsink cmc sp sn vss sink
XM8 outp vcn sp vss sg13_hv_nmos w=3.2u l=0.5u ng=1 m=4
XCCP cmc outp cap_cmim w=5.72u l=5.72u m=2
.ends fdota
