* The replica's gate is on vbn instead of vbn_ref, so no device is gated by vbn_ref.
.subckt fdota inp inn outp outn vcm ibias phi1 phi2 trim[4] trim[3] trim[2] trim[1] trim[0] vdd vss
XM1 zr vbn vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XM2 xp inp tail vss sg13_hv_nmos w=2u l=0.5u ng=1 m=2
XM3 vbn_ref vcp xr vdd sg13_hv_pmos w=2u l=1u ng=1 m=2
.ends fdota
