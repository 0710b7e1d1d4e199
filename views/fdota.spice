* fdota written by pattern-tiler from its placement description
* pair_in written by pattern-tiler from its placement description
.subckt pair_in inp inn xp xn tail vss
XMA xn inp tail vss sg13_hv_nmos w=8u l=1u ng=1 m=32
XMB xp inn tail vss sg13_hv_nmos w=8u l=1u ng=1 m=32
XMDUMMY vss vss vss vss sg13_hv_nmos w=8u l=1u ng=1 m=4
.ends pair_in
* src_p written by pattern-tiler from its placement description
.subckt src_p vbp xp xn vdd
XMA xp vbp vdd vdd sg13_hv_pmos w=9.5u l=2u ng=1 m=8
XMB xn vbp vdd vdd sg13_hv_pmos w=9.5u l=2u ng=1 m=8
XMDUMMY vdd vdd vdd vdd sg13_hv_pmos w=9.5u l=2u ng=1 m=4
.ends src_p
* casc_p written by pattern-tiler from its placement description
.subckt casc_p vcp outp outn xp xn vbn_ref xr vdd
XM6 outp vcp xp vdd sg13_hv_pmos w=5.44u l=0.5u ng=1 m=8
XM7 outn vcp xn vdd sg13_hv_pmos w=5.44u l=0.5u ng=1 m=8
XMR6 vbn_ref vcp xr vdd sg13_hv_pmos w=5.44u l=0.5u ng=1 m=4
XMDUMMY vdd vdd vdd vdd sg13_hv_pmos w=5.44u l=0.5u ng=1 m=4
.ends casc_p
* casc_n written by pattern-tiler from its placement description
.subckt casc_n vcn outp outn sp sn vbn_ref zr vss
XM8 outp vcn sp vss sg13_hv_nmos w=3.2u l=0.5u ng=1 m=8
XM9 outn vcn sn vss sg13_hv_nmos w=3.2u l=0.5u ng=1 m=8
XMR8 vbn_ref vcn zr vss sg13_hv_nmos w=3.2u l=0.5u ng=1 m=4
XMDUMMY vss vss vss vss sg13_hv_nmos w=3.2u l=0.5u ng=1 m=4
.ends casc_n
* sink_n written by pattern-tiler from its placement description
.subckt sink_n cmc vbn_ref sp sn zr vss
XM10 sp cmc vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=8
XM11 sn cmc vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=8
XMR10 zr vbn_ref vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=4
XMDUMMY vss vss vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=10
.ends sink_n
* bias_n written by pattern-tiler from its placement description
.subckt bias_n ibias tail vbp vcp tr vss
XM3 tail ibias vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=16
XMB0 ibias ibias vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=2
XMB1 vbp ibias vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=2
XMB3 vcp ibias vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=2
XMR3 tr ibias vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=4
XMDUMMY vss vss vss vss sg13_hv_nmos w=8.66u l=4u ng=1 m=7
.ends bias_n
* trim_dac written by pattern-tiler from its placement description
.subckt trim_dac g d0 d1 d2 d3 d4 d5 vdd
XMD0 d0 g vdd vdd sg13_hv_pmos w=2.04u l=4u ng=1 m=1
XMD1 d1 g vdd vdd sg13_hv_pmos w=2.04u l=4u ng=1 m=2
XMD2 d2 g vdd vdd sg13_hv_pmos w=2.04u l=4u ng=1 m=4
XMD3 d3 g vdd vdd sg13_hv_pmos w=2.04u l=4u ng=1 m=8
XMD4 d4 g vdd vdd sg13_hv_pmos w=2.04u l=4u ng=1 m=16
XMD5 d5 g vdd vdd sg13_hv_pmos w=2.04u l=4u ng=1 m=8
XMREF g g vdd vdd sg13_hv_pmos w=2.04u l=4u ng=1 m=16
XMDUMMY vdd vdd vdd vdd sg13_hv_pmos w=2.04u l=4u ng=1 m=10
.ends trim_dac
* cmfb_caps written by pattern-tiler from its placement description
.subckt cmfb_caps c0_top c0_bot c1_top c1_bot c2_top c2_bot c3_top c3_bot vss
XC0 c0_top c0_bot cap_cmim w=11.49u l=11.49u m=2
XC1 c1_top c1_bot cap_cmim w=11.49u l=11.49u m=2
XC2 c2_top c2_bot cap_cmim w=11.49u l=11.49u m=2
XC3 c3_top c3_bot cap_cmim w=11.49u l=11.49u m=2
XDUMMY vss vss cap_cmim w=11.49u l=11.49u m=16
.ends cmfb_caps
.subckt fdota inp inn outp outn vcm ibias phi1 phi2 trim[4] trim[3] trim[2] trim[1] trim[0] vdd vss
Xpair_in inp inn xp xn tail vss pair_in
Xsrc_p vbp xp xn vdd src_p
Xcasc_p vcp outp outn xp xn vbn_ref xr vdd casc_p
Xcasc_n vcn outp outn sp sn vbn_ref zr vss casc_n
Xsink_n cmc vbn_ref sp sn zr vss sink_n
Xbias_n ibias tail vbp vcp tr vss bias_n
Xtrim_dac dref u0 u1 u2 u3 u4 xr vdd trim_dac
Xcmfb_caps cmc outp csp_t csp_b csn_t csn_b cmc outn vss cmfb_caps
XMB2 vbp vbp vdd vdd sg13_hv_pmos w=9.5u l=2u ng=1 m=1
XMB4 vcp vcp vdd vdd sg13_hv_pmos w=2.42u l=2u ng=1 m=1
XMB5 vcn vbp vdd vdd sg13_hv_pmos w=9.5u l=2u ng=1 m=1
XMB6 vcn vcn vss vss sg13_hv_nmos w=0.89u l=2u ng=1 m=1
XMR4 xr vbp vdd vdd sg13_hv_pmos w=9.5u l=2u ng=1 m=4
XMR2 xr vcm tr vss sg13_hv_nmos w=8u l=1u ng=1 m=16
XMDN dref ibias vss vss sg13_hv_nmos w=3.46u l=4u ng=1 m=1
XSP4 xp trimb4 u4 vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XSN4 xn trim[4] u4 vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XIN4 trimb4 trim[4] vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XIP4 trimb4 trim[4] vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XSP3 xp trimb3 u3 vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XSN3 xn trim[3] u3 vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XIN3 trimb3 trim[3] vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XIP3 trimb3 trim[3] vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XSP2 xp trimb2 u2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XSN2 xn trim[2] u2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XIN2 trimb2 trim[2] vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XIP2 trimb2 trim[2] vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XSP1 xp trimb1 u1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XSN1 xn trim[1] u1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XIN1 trimb1 trim[1] vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XIP1 trimb1 trim[1] vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XSP0 xp trimb0 u0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XSN0 xn trim[0] u0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XIN0 trimb0 trim[0] vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XIP0 trimb0 trim[0] vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XT1N csp_b phi1 vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XT1P csp_b phi1b vcm vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XT2N csp_t phi1 vbn_ref vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XT2P csp_t phi1b vbn_ref vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XT3N csn_b phi1 vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XT3P csn_b phi1b vcm vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XT4N csn_t phi1 vbn_ref vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XT4P csn_t phi1b vbn_ref vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XT5N csp_b phi2 outp vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XT5P csp_b phi2b outp vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XT6N csp_t phi2 cmc vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XT6P csp_t phi2b cmc vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XT7N csn_b phi2 outn vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XT7P csn_b phi2b outn vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XT8N csn_t phi2 cmc vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XT8P csn_t phi2b cmc vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XK1N phi1b phi1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XK1P phi1b phi1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XK2N phi2b phi2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XK2P phi2b phi2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ends fdota
