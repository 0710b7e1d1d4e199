trim bench stand-in for tests/xbudget.rs: the circuit of a trim bench with no control section
vdd vdd 0 3.3
e16 t4 0 vdd 0 0
xdut inp inn outp outn vcm ibias phi1 phi2 t4 t3 t2 t1 t0 vdd 0 fdota
.end
