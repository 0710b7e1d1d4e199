* casc_p written by pattern-tiler from its placement description
.subckt casc_p vcp outp outn xp xn vbn_ref xr vdd
XM6 outp vcp xp vdd sg13_hv_pmos w=5.44u l=0.5u ng=1 m=8
XM7 outn vcp xn vdd sg13_hv_pmos w=5.44u l=0.5u ng=1 m=8
XMR6 vbn_ref vcp xr vdd sg13_hv_pmos w=5.44u l=0.5u ng=1 m=4
XMDUMMY vdd vdd vdd vdd sg13_hv_pmos w=5.44u l=0.5u ng=1 m=4
.ends casc_p
