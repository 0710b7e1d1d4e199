* One finger's width lost its number.
.subckt fdota outp outn vdd vss
X0 sp cmc vss vss sg13_hv_nmos w=8u l=4u
X1 sn cmc vss vss sg13_hv_nmos w=u l=4u
.ends fdota
