* pair_in written by pattern-tiler from its placement description
.subckt pair_in inp inn xp xn tail vss
XMA xn inp tail vss sg13_hv_nmos w=8u l=1u ng=1 m=32
XMB xp inn tail vss sg13_hv_nmos w=8u l=1u ng=1 m=32
XMDUMMY vss vss vss vss sg13_hv_nmos w=8u l=1u ng=1 m=4
.ends pair_in
* pair_in_ring written by pattern-tiler from its placement description
.subckt pair_in_ring inp inn xp xn tail vss
Xpair_in inp inn xp xn tail vss pair_in
.ends pair_in_ring
