* The sinks are an instance of a subcircuit whose port g reaches the two gates only, so the port moves whole.
.subckt sinks d1 d2 g vss
X0 d1 g vss vss sg13_hv_nmos w=8u l=4u
X1 d2 g vss vss sg13_hv_nmos w=8u l=4u
.ends sinks
.subckt fdota outp outn vdd vss
Xsinks sp sn cmc vss sinks
.ends fdota
