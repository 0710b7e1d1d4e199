* One of the eight fingers has its gate on vbn_ref, so only 14 um of the schematic's 16 um move.
.subckt fdota outp outn vdd vss
X0 sp cmc vss vss sg13_hv_nmos w=2u l=4u
X1 sp cmc__1 vss vss sg13_hv_nmos w=2u l=4u
X2 sp cmc__1 vss vss sg13_hv_nmos w=2u l=4u
X3 sp vbn_ref vss vss sg13_hv_nmos w=2u l=4u
X4 sn cmc__2 vss vss sg13_hv_nmos w=2u l=4u
X5 sn cmc vss vss sg13_hv_nmos w=2u l=4u
X6 sn cmc__1 vss vss sg13_hv_nmos w=2u l=4u
X7 sn cmc__2 vss vss sg13_hv_nmos w=2u l=4u
R0 cmc cmc__1 12.5
R1 cmc__1 cmc__2 8.1
.ends fdota
