* Extracted with "rc": the sinks' eight fingers sit on cmc, cmc__1 and cmc__2, 16 um of gate in all.
* A switch has its drain on cmc and stays; the capacitors and resistors stay.
.subckt fdota outp outn vdd vss
X0 sp cmc vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X1 sp cmc__1 vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X2 sp cmc__1 vss vss sg13_hv_nmos w=2u l=4u
X3 sp cmc__2 vss vss sg13_hv_nmos w=2u l=4u
X4 sn cmc__2 vss vss sg13_hv_nmos w=2u
+ l=4u
X5 sn cmc vss vss sg13_hv_nmos w = 2u l = 4u
X6 sn cmc__1 vss vss sg13_hv_nmos w=2u l=4u
X7 sn cmc__2 vss vss sg13_hv_nmos w=2u l=4u
X8 csp_t phi2 cmc vss sg13_hv_nmos w=1u l=0.5u
X9 cmc outp cap_cmim w=5.72u l=5.72u
R0 cmc cmc__1 12.5
R1 cmc__1 cmc__2 8.1
Cw0 cmc__2 vss 1.2e-15
Cw1 cmc outp 3.4e-16
.ends fdota
