//! SG13G2 GDS layers, as the kit's layer map gives them.

use anyhow::{Result, bail};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub number: i16,
    pub datatype: i16,
    pub lef: Option<&'static str>, // routing layer name in LEF, for metals
}

const fn layer(name: &'static str, number: i16, datatype: i16, lef: Option<&'static str>) -> Layer {
    Layer { name, number, datatype, lef }
}

pub const ACTIV: Layer = layer("Activ", 1, 0, None);
pub const GATPOLY: Layer = layer("GatPoly", 5, 0, None);
pub const GATPOLY_PIN: Layer = layer("GatPoly.pin", 5, 2, None);
pub const CONT: Layer = layer("Cont", 6, 0, None);
pub const PSD: Layer = layer("pSD", 14, 0, None);
pub const NWELL: Layer = layer("NWell", 31, 0, None);
pub const THICKGATEOX: Layer = layer("ThickGateOx", 44, 0, None);
pub const METAL1: Layer = layer("Metal1", 8, 0, Some("Metal1"));
pub const METAL1_PIN: Layer = layer("Metal1.pin", 8, 2, None);
pub const VIA1: Layer = layer("Via1", 19, 0, None);
pub const METAL2: Layer = layer("Metal2", 10, 0, Some("Metal2"));
pub const METAL2_PIN: Layer = layer("Metal2.pin", 10, 2, None);
pub const VIA2: Layer = layer("Via2", 29, 0, None);
pub const METAL3: Layer = layer("Metal3", 30, 0, Some("Metal3"));
pub const METAL3_PIN: Layer = layer("Metal3.pin", 30, 2, None);
pub const VIA3: Layer = layer("Via3", 49, 0, None);
pub const METAL4: Layer = layer("Metal4", 50, 0, Some("Metal4"));
pub const METAL4_PIN: Layer = layer("Metal4.pin", 50, 2, None);
pub const VIA4: Layer = layer("Via4", 66, 0, None);
pub const METAL5: Layer = layer("Metal5", 67, 0, Some("Metal5"));
pub const METAL5_PIN: Layer = layer("Metal5.pin", 67, 2, None);
pub const MIM: Layer = layer("MIM", 36, 0, None);
pub const VMIM: Layer = layer("Vmim", 129, 0, None);
pub const TOPVIA1: Layer = layer("TopVia1", 125, 0, None);
pub const TOPMETAL1: Layer = layer("TopMetal1", 126, 0, Some("TopMetal1"));
pub const TOPMETAL1_PIN: Layer = layer("TopMetal1.pin", 126, 2, None);

pub const ALL: [Layer; 26] = [
    ACTIV,
    GATPOLY,
    GATPOLY_PIN,
    CONT,
    PSD,
    NWELL,
    THICKGATEOX,
    METAL1,
    METAL1_PIN,
    VIA1,
    METAL2,
    METAL2_PIN,
    VIA2,
    METAL3,
    METAL3_PIN,
    VIA3,
    METAL4,
    METAL4_PIN,
    VIA4,
    METAL5,
    METAL5_PIN,
    MIM,
    VMIM,
    TOPVIA1,
    TOPMETAL1,
    TOPMETAL1_PIN,
];

pub fn by_name(name: &str) -> Result<Layer> {
    match ALL.iter().find(|l| l.name == name) {
        Some(l) => Ok(*l),
        None => bail!("unknown layer '{name}'"),
    }
}

/// The pin layer that goes with a metal, where labels are placed.
pub fn pin_of(metal: Layer) -> Result<Layer> {
    match metal.name {
        "Metal1" => Ok(METAL1_PIN),
        "Metal2" => Ok(METAL2_PIN),
        "Metal3" => Ok(METAL3_PIN),
        "Metal4" => Ok(METAL4_PIN),
        "Metal5" => Ok(METAL5_PIN),
        "TopMetal1" => Ok(TOPMETAL1_PIN),
        _ => bail!("{} has no pin layer here", metal.name),
    }
}
