* The cell is named fdota_core, so the netlist holds no fdota.
.subckt fdota_core inp inn outp outn vdd vss
XM1 zr vbn_ref vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
.ends fdota_core
