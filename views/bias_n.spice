* bias_n written by pattern-tiler from its placement description
.subckt bias_n ibias tail vbp vcp tr vss
XM3 tail ibias vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=16
XMB0 ibias ibias vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=2
XMB1 vbp ibias vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=2
XMB3 vcp ibias vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=2
XMR3 tr ibias vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=4
XMDUMMY vss vss vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=7
.ends bias_n
