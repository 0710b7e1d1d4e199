* core is defined twice.
.subckt core a b
XM1 a b b b sg13_hv_nmos w=1u l=1u
.ends core
.subckt core a b
XM2 a b b b sg13_hv_nmos w=1u l=1u
.ends core
.subckt fdota a b
Xcore a b core
.ends fdota
