fdota cross-check of gm, the UGF and the headroom, on the schematic only
* Reads devices by name, so no row uses it and signoff run leaves it out. make crosscheck runs it
* through signoff sim --schematic at tt. benches/named.py fills in each device's instance path by its role from
* build/fdota/devices.tsv, and includes the header and the netlist.
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iib vdd ibias 10u
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xdut inp inn outp outn vcm ibias phi1 phi2 t4 t3 t2 t1 t0 vdd 0 fdota
cloadp outp 0 {cload}
cloadn outn 0 {cload}
eservo servo 0 vol='{vdd}*(0.5+0.5*tanh(3000*((v(outp)+v(outn))/2-v(vcm))))'
lservo servo xdut.cmc 1G
vprobep inn outp dc 0 ac 0
vproben inp outn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

.control
set num_threads = 1
op
let gm1_us = 1e6*@n.xdut.<<M1>>.nsg13_hv_nmos[gm]
let gm2_us = 1e6*@n.xdut.<<M2>>.nsg13_hv_nmos[gm]
let gm4_us = 1e6*@n.xdut.<<M4>>.nsg13_hv_pmos[gm]
let gm10_us = 1e6*@n.xdut.<<M10>>.nsg13_hv_nmos[gm]
let id1_ua = 1e6*@n.xdut.<<M1>>.nsg13_hv_nmos[ids]
let itail_ua = 1e6*@n.xdut.<<M3>>.nsg13_hv_nmos[ids]
let cgg1_ff = 1e15*(@n.xdut.<<M1>>.nsg13_hv_nmos[cgg]+@n.xdut.<<M1>>.nsg13_hv_nmos[cgsol]+@n.xdut.<<M1>>.nsg13_hv_nmos[cgdol]+@n.xdut.<<M1>>.nsg13_hv_nmos[lp_cgbov])
let m4_margin_v = @n.xdut.<<M4>>.nsg13_hv_pmos[vds]-@n.xdut.<<M4>>.nsg13_hv_pmos[vdss]
let m10_margin_v = @n.xdut.<<M10>>.nsg13_hv_nmos[vds]-@n.xdut.<<M10>>.nsg13_hv_nmos[vdss]
let mr10_margin_v = @n.xdut.<<MR10>>.nsg13_hv_nmos[vds]-@n.xdut.<<MR10>>.nsg13_hv_nmos[vdss]
let m3_margin_v = @n.xdut.<<M3>>.nsg13_hv_nmos[vds]-@n.xdut.<<M3>>.nsg13_hv_nmos[vdss]
let mr3_margin_v = @n.xdut.<<MR3>>.nsg13_hv_nmos[vds]-@n.xdut.<<MR3>>.nsg13_hv_nmos[vdss]
let vbn_ref_error_mv = 1000*(v(xdut.cmc)-v(xdut.vbn_ref))
print gm1_us gm2_us gm4_us gm10_us id1_ua itail_ua cgg1_ff m4_margin_v m10_margin_v vbn_ref_error_mv
print mr10_margin_v m3_margin_v mr3_margin_v

alter vprobep acmag = 1
alter vproben acmag = -1
ac dec 20 1 1g
let injected = (v(outp)-v(outn))/2
set voltage = $curplot
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 1
alter iproben acmag = -1
ac dec 20 1 1g
let returned = (i(vprobep)-i(vproben))/2
let tv = -{$voltage}.injected/({$voltage}.injected+1)
let ti = -(1+returned)/returned
let gain_db = db((tv*ti-1)/(tv+ti+2))
meas ac crossing when gain_db = 0
let ugf_mhz = crossing/1e6
print ugf_mhz
.endc
.end
