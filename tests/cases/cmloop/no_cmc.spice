* The sinks' gates sit on a net named cm_ctrl, so nothing is on cmc.
.subckt fdota outp outn vdd vss
X0 sp cm_ctrl vss vss sg13_hv_nmos w=8u l=4u
X1 sn cm_ctrl vss vss sg13_hv_nmos w=8u l=4u
.ends fdota
