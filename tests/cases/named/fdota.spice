* Every role that benches/xcheck.sp and benches/xtrim.sp read, in cells as fdota's schematic holds them.
.subckt pair_in inp inn xp xn tail vss
XMA xn inp tail vss sg13_hv_nmos w=8u l=1u ng=1 m=32
XMB xp inn tail vss sg13_hv_nmos w=8u l=1u ng=1 m=32
XMDUMMY vss vss vss vss sg13_hv_nmos w=8u l=1u ng=1 m=4
.ends pair_in
.subckt src_p vbp xp xn vdd
XMA xp vbp vdd vdd sg13_hv_pmos w=9.5u l=2u ng=1 m=8
XMB xn vbp vdd vdd sg13_hv_pmos w=9.5u l=2u ng=1 m=8
.ends src_p
.subckt sink_n cmc vbn_ref sp sn zr vss
XM10 sp cmc vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=8
XM11 sn cmc vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=8
XMR10 zr vbn_ref vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=4
.ends sink_n
.subckt bias_n ibias tail tr vss
XM3 tail ibias vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=16
XMR3 tr ibias vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=4
.ends bias_n
.subckt trim_dac g d0 d4 vdd
XMD0 d0 g vdd vdd sg13_hv_pmos w=2.04u l=4u ng=1 m=1
XMD4 d4 g vdd vdd sg13_hv_pmos w=2.04u l=4u ng=1 m=16
.ends trim_dac
.subckt fdota inp inn outp outn vcm ibias phi1 phi2 trim[4] trim[3] trim[2] trim[1] trim[0] vdd vss
Xpair_in inp inn xp xn tail vss pair_in
Xsrc_p vbp xp xn vdd src_p
Xsink_n cmc vbn_ref sp sn zr vss sink_n
Xbias_n ibias tail tr vss bias_n
Xtrim_dac dref u0 u4 vdd trim_dac
.ends fdota
