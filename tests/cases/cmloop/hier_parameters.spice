* The sinks' instance on cmc carries a multiplier, which the edit would have to apply to every width inside.
.subckt sinks g vss sp sn
X0 sp g vss vss sg13_hv_nmos w=4u l=4u
X1 sn g vss vss sg13_hv_nmos w=4u l=4u
.ends sinks
.subckt fdota outp outn vdd vss
Xsinks cmc vss sp sn sinks m=2
.ends fdota
