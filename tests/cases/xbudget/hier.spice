* fdota.spice with one subcircuit per cell and a dummy in each: xm1, the replica, has its gate on sink's port g,
* which is on vbn_ref; xm2 has its l on a continuation line; xm3 is loose.
.subckt sink g d vss
XMA d g vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XMDUMMY vss vss vss vss sg13_hv_nmos w=4u l=1u ng=1 m=2
.ends sink
.subckt pair inp xp tail vss
XMA xp inp tail vss sg13_hv_nmos w=2u
+ l=0.5u ng=1 m=2
XMDUMMY vss vss vss vss sg13_hv_nmos w=2u l=0.5u ng=1 m=2
.ends pair
.subckt caps top bot vss
XC0 top bot cap_cmim w=10u l=10u m=2
XDUMMY vss vss cap_cmim w=10u l=10u m=4
.ends caps
.subckt fdota inp inn outp outn vcm ibias phi1 phi2 trim[4] trim[3] trim[2] trim[1] trim[0] vdd vss
Xsink vbn_ref zr vss sink
Xpair inp xp tail vss pair
XM3 vbn_ref vcp xr vdd sg13_hv_pmos w=2u l=1u ng=1 m=2
Xcaps cmc outp vss caps
C1 cmc vss 1.5f
.ends fdota
