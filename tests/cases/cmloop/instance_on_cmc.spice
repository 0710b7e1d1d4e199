* The sinks are an instance of a subcircuit, so the edit cannot tell which of its pins are gates.
.subckt sinks d1 d2 g vss
X0 d1 g vss vss sg13_hv_nmos w=8u l=4u
X1 d2 g vss vss sg13_hv_nmos w=8u l=4u
.ends sinks
.subckt fdota outp outn vdd vss
Xsinks sp sn cmc vss sinks
.ends fdota
