* One finger lost its bulk node.
.subckt fdota outp outn vdd vss
X0 sp cmc vss vss sg13_hv_nmos w=8u l=4u
X1 sn cmc vss sg13_hv_nmos w=8u l=4u
.ends fdota
