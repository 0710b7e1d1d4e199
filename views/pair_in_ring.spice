* pair_in written by pattern-tiler from its placement description
.subckt pair_in da db ga gb s vss
XMA da ga s vss sg13_hv_nmos w=8u l=1u ng=1 m=4
XMB db gb s vss sg13_hv_nmos w=8u l=1u ng=1 m=4
XMDUMMY vss vss vss vss sg13_hv_nmos w=8u l=1u ng=1 m=2
.ends pair_in
* pair_in_ring written by pattern-tiler from its placement description
.subckt pair_in_ring da db ga gb s vss
Xpair_in da db ga gb s vss pair_in
.ends pair_in_ring
