//! The kit's devices that the tiler can place, with the PCell that draws each.

use anyhow::{Result, bail};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Device {
    pub model: &'static str, // SPICE subcircuit of the kit's models
    pub pcell: &'static str, // SG13_dev PCell
    pub polarity: Polarity,
    pub min_w: i32,
    pub min_l: i32,
}

pub const DEVICES: [Device; 2] = [
    Device { model: "sg13_hv_nmos", pcell: "nmosHV", polarity: Polarity::N, min_w: 300, min_l: 450 },
    Device { model: "sg13_hv_pmos", pcell: "pmosHV", polarity: Polarity::P, min_w: 300, min_l: 400 },
];

pub fn lookup(model: &str) -> Result<Device> {
    match DEVICES.iter().find(|d| d.model == model) {
        Some(d) => Ok(*d),
        None => {
            let known: Vec<_> = DEVICES.iter().map(|d| d.model).collect();
            bail!("unknown device '{model}'; this kit offers {}", known.join(", "))
        }
    }
}

impl Device {
    /// The net that bodies, ties and dummies share.
    pub fn rail(&self) -> &'static str {
        match self.polarity {
            Polarity::P => "vdd",
            Polarity::N => "vss",
        }
    }

    pub fn check_size(&self, w: i32, l: i32) -> Result<()> {
        if w < self.min_w {
            bail!("{} needs w of at least {} nm, got {w} nm", self.model, self.min_w);
        }
        if l < self.min_l {
            bail!("{} needs l of at least {} nm, got {l} nm", self.model, self.min_l);
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_device_is_named() {
        let err = lookup("nokit").unwrap_err().to_string();
        assert!(err.contains("nokit"), "{err}");
    }

    #[test]
    fn short_channel_is_refused() {
        let nmos = lookup("sg13_hv_nmos").unwrap();
        assert!(nmos.check_size(8000, 445).is_err());
        assert!(nmos.check_size(8000, 450).is_ok());
        assert!(nmos.check_size(295, 1000).is_err());
    }
}
