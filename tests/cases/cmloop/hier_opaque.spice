* A port on cmc reaches a diode inside its cell, which the edit cannot read as a gate or a passive terminal.
.subckt sinks g vss sp sn
X0 sp g vss vss sg13_hv_nmos w=8u l=4u
X1 sn g vss vss sg13_hv_nmos w=8u l=4u
D1 vss g dantenna
.ends sinks
.subckt fdota outp outn vdd vss
Xsinks cmc vss sp sn sinks
.ends fdota
