trim bench stand-in for tests/xbudget.rs: a trim bench whose trim sources lack e16, the MSB of code 16
vdd vdd 0 3.3
e8 t3 0 vdd 0 0
xdut inp inn outp outn vcm ibias phi1 phi2 t4 t3 t2 t1 t0 vdd 0 fdota
.control
op
.endc
.end
