* pair_p written by pattern-tiler from its placement description
.subckt pair_p da db ga gb s vdd
XMA da ga s vdd sg13_hv_pmos w=9.5u l=2u ng=1 m=4
XMB db gb s vdd sg13_hv_pmos w=9.5u l=2u ng=1 m=4
XMDUMMY vdd vdd vdd vdd sg13_hv_pmos w=9.5u l=2u ng=1 m=2
.ends pair_p
* pair_p_ring written by pattern-tiler from its placement description
.subckt pair_p_ring da db ga gb s vdd
Xpair_p da db ga gb s vdd pair_p
.ends pair_p_ring
