//! SG13G2 layout rules that the tiler draws to, in nm, with a margin where it costs little area.

pub const CONT: i32 = 160; // Cnt.a
pub const CONT_SPACE: i32 = 180; // Cnt.b
pub const CONT_IN_POLY: i32 = 70; // Cnt.d
pub const CONT_PITCH_RING: i32 = 360; // Cnt.b with margin for long rows
pub const M1_ENDCAP: i32 = 50; // M1.c1
pub const VIA1: i32 = 190; // V1.a
pub const VIA_PAD: i32 = VIA1 + 2 * 50; // Metal1 and Metal2 around a Via1, V1.c1 and M2.c1 on every side
pub const METAL_EXTEND: i32 = 100; // track end past its last via

// Placement choices
pub const UNIT_GAP: i32 = 600; // Activ to Activ between units
pub const GATE_CONT_FROM_ACTIV: i32 = 300; // Cnt.e is 140
pub const TRACK_WIDTH: i32 = 400;
pub const TRACK_SPACE: i32 = 400; // M2.b is 210
pub const FIRST_TRACK_GAP: i32 = 500; // from Activ to the first source or drain track
pub const RING_GAP: i32 = 600; // from the content to the ring's inner edge
pub const RING_WIDTH: i32 = 500; // Activ and Metal1 of the body tie ring
pub const PSD_OVER_ACTIV: i32 = 30; // as the kit's ptap1 draws it
pub const VIA2: i32 = 190; // V2.a
pub const VIA2_PAD: i32 = VIA2 + 2 * 50; // Metal2 and Metal3 around a Via2
pub const SPINE_WIDTH: i32 = 400; // Metal3 columns that join a net's tracks across rows
pub const SPINE_PITCH: i32 = 800;
pub const NWELL_OVER_TIE: i32 = 620; // as the kit's PMOS PCells draw NWell around Activ

// Guard rings, from the inner cell's extent to the ring's Activ
pub const GUARD_GAP_PSUB: i32 = 1000;
pub const GUARD_GAP_NWELL: i32 = 2500; // NWell band 1.88 um from the cell, NW.b1 is 1.8
pub const GUARD_LEAST_GAP: i32 = 300; // TGO.b is 0.27, Act.b 0.21
pub const NW_TO_PTAP: i32 = 240; // NW.f
pub const NW_TO_NACTIV: i32 = 620; // NW.d1, N+ Activ under ThickGateOx
pub const NW_TO_OTHER_NW: i32 = 1800; // NW.b1

// Upper metals and the MIM, for the capacitor arrays
pub const VIA_N: i32 = 190; // Vn.a, Via2 to Via4
pub const VIA_N_PAD: i32 = 400; // Metal3 and Metal4 around a Via3, clear of Mn.d's 0.144 um2
pub const TOPVIA1: i32 = 420; // TV1.a
pub const TOPVIA1_PAD: i32 = 800; // Metal5 under a TopVia1, TV1.c is 0.1
pub const TOPMETAL1_WIDTH: i32 = 1640; // TM1.a, and TM1.b between tabs
pub const MIM_PLATE: i32 = 600; // MIM.c, Metal5 around the MIM as the PCell draws it
pub const PLATE_GAP: i32 = 1000; // Metal5 to Metal5 between units
