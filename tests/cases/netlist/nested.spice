* pair is defined inside core.
.subckt core a b
.subckt pair a b
XM1 a b b b sg13_hv_nmos w=1u l=1u
.ends pair
Xpair a b pair
.ends core
.subckt fdota a b
Xcore a b core
.ends fdota
