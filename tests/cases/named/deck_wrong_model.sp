fdota lookups by role, with M4 read as an NMOS device
xdut inp inn outp outn vcm ibias phi1 phi2 t4 t3 t2 t1 t0 vdd 0 fdota
.control
op
let gm1_us = 1e6*@n.xdut.<<M1>>.nsg13_hv_nmos[gm]
let gm4_us = 1e6*@n.xdut.<<M4>>.nsg13_hv_nmos[gm]
print gm1_us gm4_us
.endc
.end
