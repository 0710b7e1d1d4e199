* The line of one finger was cut short after its gate.
.subckt fdota outp outn vdd vss
X0 sp cmc vss vss sg13_hv_nmos w=8u l=4u
X1 sn cmc
.ends fdota
