fdota cross-check of the trim step against 2 Iu/gm1, on the schematic only
* Reads devices by name, so no row uses it and signoff run leaves it out. make crosscheck runs it
* through signoff sim --schematic at tt. benches/named.py fills in each device's instance path by its role from
* build/fdota/devices.tsv, and includes the header and the netlist.
.param code=0
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iib vdd ibias 10u
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
xdut inp inn outp outn vcm ibias phi1 phi2 t4 t3 t2 t1 t0 vdd 0 fdota
vfp inn outp 0
vfn inp outn 0
cloadp outp 0 {cload}
cloadn outn 0 {cload}
eservo servo 0 vol='{vdd}*(0.5+0.5*tanh(3000*((v(outp)+v(outn))/2-v(vcm))))'
lservo servo xdut.cmc 1G

.control
set num_threads = 1
option reltol = 1e-6 vntol = 1e-10

* OUTPUT AT THE RANGE ENDS AND AROUND THE MIDDLE
foreach code 0 15 16 17 31
  alterparam code = $code
  reset
  op
  let vout{$code}_mv = 1000*(v(outp)-v(outn))
  print vout{$code}_mv
  if $code = 16
    let gm1_us = 1e6*(@n.xdut.<<M1>>.nsg13_hv_nmos[gm]+@n.xdut.<<M2>>.nsg13_hv_nmos[gm])/2
    let iu_ua = 1e6*abs(@n.xdut.<<MU0>>.nsg13_hv_pmos[ids])
    let iu_msb_ua = 1e6*abs(@n.xdut.<<MU4>>.nsg13_hv_pmos[ids])/16
    print gm1_us iu_ua iu_msb_ua
  end
end
.endc
.end
