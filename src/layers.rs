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

pub const ALL: [Layer; 15] = [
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
        _ => bail!("{} has no pin layer here", metal.name),
    }
}
