* fdota holds an npn13g2, a model the bench does not know and no subcircuit of the netlist.
.subckt fdota inp inn outp outn vcm ibias phi1 phi2 trim[4] trim[3] trim[2] trim[1] trim[0] vdd vss
XM1 zr vbn_ref vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XQ1 vdd inp outp npn13g2
.ends fdota
