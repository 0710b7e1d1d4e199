* The sinks' eight fingers reach cmc__1 and cmc__2 through ports, 16 um of gate in all. sinks holds two pairs on its
* port g, which moves whole. mixed has a switch's drain on g beside its gates, so it is flattened one level, and its
* own pair moves by its port. The capacitors' cell and its dummy stay.
.subckt pair d1 d2 g vss
X0 d1 g vss vss sg13_hv_nmos w=2u l=4u
X1 d2 g vss vss sg13_hv_nmos w=2u l=4u
XDUMMY vss vss vss vss sg13_hv_nmos w=2u l=4u
.ends pair
.subckt sinks g vss sp sn
Xa sp sn g vss pair
Xb sp sn g vss pair
.ends sinks
.subckt mixed g sp sn phi2 vss
X0 sp g vss vss sg13_hv_nmos w=2u l=4u
X1 sn g vss vss sg13_hv_nmos w=2u
+ l=4u
X2 hold phi2 g vss sg13_hv_nmos w=1u l=0.5u
Cw hold vss 1.2e-15
Xp sp sn g vss pair
.ends mixed
.subckt caps top bot vss
X0 top bot cap_cmim w=5.72u l=5.72u
XDUMMY vss vss cap_cmim w=5.72u l=5.72u m=4
.ends caps
.subckt fdota outp outn vdd vss
Xsinks cmc__1 vss sp sn sinks
Xmixed cmc__2 sp sn phi2 vss mixed
Xcaps cmc outp vss caps
X8 csp_t phi2 cmc vss sg13_hv_nmos w=1u l=0.5u
R0 cmc cmc__1 12.5
R1 cmc__1 cmc__2 8.1
.ends fdota
