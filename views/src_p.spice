* src_p written by pattern-tiler from its placement description
.subckt src_p vbp xp xn vdd
XMA xp vbp vdd vdd sg13_hv_pmos w=9.5u l=2u ng=1 m=8
XMB xn vbp vdd vdd sg13_hv_pmos w=9.5u l=2u ng=1 m=8
XMDUMMY vdd vdd vdd vdd sg13_hv_pmos w=9.5u l=2u ng=1 m=4
.ends src_p
