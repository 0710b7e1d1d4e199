* casc_n written by pattern-tiler from its placement description
.subckt casc_n vcn outp outn sp sn vbn_ref zr vss
XM8 outp vcn sp vss sg13_hv_nmos w=3.2u l=0.5u ng=1 m=8
XM9 outn vcn sn vss sg13_hv_nmos w=3.2u l=0.5u ng=1 m=8
XMR8 vbn_ref vcn zr vss sg13_hv_nmos w=3.2u l=0.5u ng=1 m=4
XMDUMMY vss vss vss vss sg13_hv_nmos w=3.2u l=0.5u ng=1 m=4
.ends casc_n
