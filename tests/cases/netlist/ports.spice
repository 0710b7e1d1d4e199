* core's instance has one node fewer than core has ports.
.subckt core a b c
XM1 a b c c sg13_hv_nmos w=1u l=1u
.ends core
.subckt fdota a b c
Xcore a b core
.ends fdota
