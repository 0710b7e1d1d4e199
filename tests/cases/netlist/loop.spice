* core holds pair, and pair holds core again.
.subckt pair a b
Xcore a b core
.ends pair
.subckt core a b
Xpair a b pair
.ends core
.subckt fdota a b
Xcore a b core
.ends fdota
