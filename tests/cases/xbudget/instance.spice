* fdota holds an instance of the subcircuit bias, whose device has no role in the device table and is no dummy.
.subckt fdota inp inn outp outn vcm ibias phi1 phi2 trim[4] trim[3] trim[2] trim[1] trim[0] vdd vss
XM1 zr vbn_ref vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XB1 ibias vbn_ref vss bias
.ends fdota
.subckt bias ibias vbn vss
XM1 vbn ibias vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
.ends bias
