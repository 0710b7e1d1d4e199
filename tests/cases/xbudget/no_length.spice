* xm2 has no l, so its threshold sigma cannot be worked out.
.subckt fdota inp inn outp outn vcm ibias phi1 phi2 trim[4] trim[3] trim[2] trim[1] trim[0] vdd vss
XM1 zr vbn_ref vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XM2 xp inp tail vss sg13_hv_nmos w=2u ng=1 m=2
.ends fdota
