* Three MOS devices and two capacitors: xm1 is the replica on vbn_ref, xm2 has its l on a continuation line.
* With mismatch.lib the threshold sigma is 8 mV / sqrt(4) = 4 mV for xm1 and 5 mV / sqrt(2 * 2) = 2.5 mV for xm3.
.subckt fdota inp inn outp outn vcm ibias phi1 phi2 trim[4] trim[3] trim[2] trim[1] trim[0] vdd vss
XM1 zr vbn_ref vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XM2 xp inp tail vss sg13_hv_nmos w=2u
+ l=0.5u ng=1 m=2
XM3 vbn_ref vcp xr vdd sg13_hv_pmos w=2u l=1u ng=1 m=2
XCCP cmc outp cap_cmim w=10u l=10u m=2
C1 cmc vss 1.5f
.ends fdota
