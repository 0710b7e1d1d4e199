* core has no .ends.
.subckt fdota a b
Xcore a b core
.ends fdota
.subckt core a b
XM1 a b b b sg13_hv_nmos w=1u l=1u
