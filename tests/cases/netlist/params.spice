* hier.spice with a multiplier on core's instance, which would change every device inside.
.subckt pair inp inn dp dn tail vss
XMA dp inp tail vss sg13_hv_nmos w=8u l=1u ng=1 m=4
XMB dn inn tail vss sg13_hv_nmos w=8u l=1u ng=1 m=4
.ends pair
.subckt core in1 in2 o1 o2 bias vss
Xpair in1 in2 o1 o2 mid vss pair
.ends core
.subckt fdota inp inn outp outn ibias vdd vss
Xcore inp inn outp outn ibias vss core m=2
.ends fdota
