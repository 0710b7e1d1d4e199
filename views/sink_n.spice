* sink_n written by pattern-tiler from its placement description
.subckt sink_n cmc vbn_ref sp sn zr vss
XM10 sp cmc vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=8
XM11 sn cmc vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=8
XMR10 zr vbn_ref vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=4
XMDUMMY vss vss vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=10
.ends sink_n
