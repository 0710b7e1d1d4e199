* Two levels of cells: pair sits in core, and core sits in fdota beside loose elements. pair's inner net sub and
* core's inner net mid come out as nets of fdota named after the instances above them.
.subckt pair inp inn dp dn tail vss
XMA dp inp tail sub sg13_hv_nmos w=8u l=1u ng=1 m=4
XMB dn inn tail sub sg13_hv_nmos w=8u l=1u ng=1 m=4
XMDUMMY vss vss vss vss sg13_hv_nmos w=8u l=1u ng=1 m=2
.ends pair
.subckt core in1 in2 o1 o2 bias vss
Xpair in1 in2 o1 o2 mid vss pair
XMT mid bias 0 vss sg13_hv_nmos w=4u l=2u ng=1 m=2
XC o1 o2 cap_cmim w=10u l=10u m=1
.ends core
.subckt fdota inp inn outp outn ibias vdd vss
Xcore inp inn outp outn ibias vss core
XMB0 ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
R1 outp outn 10k
.ends fdota
