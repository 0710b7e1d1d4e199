* trim_dac written by pattern-tiler from its placement description
.subckt trim_dac g d0 d1 d2 d3 d4 d5 vdd
XMD0 d0 g vdd vdd sg13_hv_pmos w=2.04u l=4u ng=1 m=1
XMD1 d1 g vdd vdd sg13_hv_pmos w=2.04u l=4u ng=1 m=2
XMD2 d2 g vdd vdd sg13_hv_pmos w=2.04u l=4u ng=1 m=4
XMD3 d3 g vdd vdd sg13_hv_pmos w=2.04u l=4u ng=1 m=8
XMD4 d4 g vdd vdd sg13_hv_pmos w=2.04u l=4u ng=1 m=16
XMD5 d5 g vdd vdd sg13_hv_pmos w=2.04u l=4u ng=1 m=8
XMREF g g vdd vdd sg13_hv_pmos w=2.04u l=4u ng=1 m=16
XMDUMMY vdd vdd vdd vdd sg13_hv_pmos w=2.04u l=4u ng=1 m=10
.ends trim_dac
