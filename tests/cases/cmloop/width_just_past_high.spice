* Two fingers of the eight have 2.0125u of gate, so the sum is off the schematic's 16 um by +0.16 %.
.subckt fdota outp outn vdd vss
X0 sp cmc vss vss sg13_hv_nmos w=2.0125u l=4u
X1 sp cmc vss vss sg13_hv_nmos w=2u l=4u
X2 sp cmc vss vss sg13_hv_nmos w=2u l=4u
X3 sp cmc vss vss sg13_hv_nmos w=2u l=4u
X4 sn cmc vss vss sg13_hv_nmos w=2.0125u l=4u
X5 sn cmc vss vss sg13_hv_nmos w=2u l=4u
X6 sn cmc vss vss sg13_hv_nmos w=2u l=4u
X7 sn cmc vss vss sg13_hv_nmos w=2u l=4u
.ends fdota
