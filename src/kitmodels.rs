//! Constants read from the kit's ngspice model files: mismatch coefficients and the MIM capacitance.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mismatch {
    pub vt_mv_um: f64,    // sigma of one device's threshold times sqrt(W L)
    pub beta_pct_um: f64, // sigma of one device's current factor times sqrt(W L)
    pub dw_nm: f64,       // sigma of an instance's W, one draw whatever its m
    pub dl_nm: f64,       // sigma of an instance's L, likewise
}

#[derive(Clone, Debug)]
pub struct KitModels {
    pub nmos: Mismatch,
    pub pmos: Mismatch,
    pub mim_area_ff_um2: BTreeMap<String, f64>, // by cap section: cap_typ, cap_wcs, cap_bcs
    pub mim_perimeter_ff_um: f64,
}

impl KitModels {
    pub fn from_env() -> Result<KitModels> {
        let root = std::env::var_os("PDK_ROOT").context("PDK_ROOT is not set; it must hold ihp-sg13g2")?;
        KitModels::load(&PathBuf::from(root).join("ihp-sg13g2/libs.tech/ngspice/models"))
    }

    pub fn load(folder: &Path) -> Result<KitModels> {
        let read = |name: &str| {
            let path = folder.join(name);
            std::fs::read_to_string(&path).with_context(|| format!("reading the kit's {}", path.display()))
        };
        let mismatch = read("sg13g2_moshv_mismatch.lib")?;
        let device = |kind: &str| -> Result<Mismatch> {
            Ok(Mismatch {
                vt_mv_um: 1000.0 * param(&mismatch, &format!("sg13g2_hv_{kind}_delvto_mm"))?,
                beta_pct_um: 100.0 * param(&mismatch, &format!("sg13g2_hv_{kind}_factuo_mm"))?,
                dw_nm: 1e9 * param(&mismatch, &format!("sg13g2_hv_{kind}_dw_mm"))?,
                dl_nm: 1e9 * param(&mismatch, &format!("sg13g2_hv_{kind}_dl_mm"))?,
            })
        };
        let corners = read("cornerCAP.lib")?;
        let mut mim_area_ff_um2 = BTreeMap::new();
        for section in ["cap_typ", "cap_wcs", "cap_bcs"] {
            let body = lib_section(&corners, section).with_context(|| format!("cornerCAP.lib has no section {section}"))?;
            mim_area_ff_um2.insert(section.to_string(), 1e15 * expression(&param_text(&body, "cap_carea")?)?);
        }
        let capacitors = read("capacitors_mod.lib")?;
        let cjsw = capacitors
            .lines()
            .find(|line| line.trim_start().starts_with(".model cmim_core"))
            .and_then(|line| line.split_whitespace().find_map(|word| word.strip_prefix("CJSW=")))
            .context("capacitors_mod.lib has no cmim_core model with CJSW")?;
        let perimeter = expression(cjsw.trim_end_matches(')'))?;
        Ok(KitModels { nmos: device("nmos")?, pmos: device("pmos")?, mim_area_ff_um2, mim_perimeter_ff_um: perimeter * 1e15 })
    }

    /// The area coefficient of one of the three sections that `load` reads.
    pub fn mim_area(&self, section: &str) -> f64 {
        self.mim_area_ff_um2[section]
    }
}

fn param_text(text: &str, name: &str) -> Result<String> {
    for line in text.lines() {
        let line = line.trim();
        let Some(rest) = line.strip_prefix(".param") else { continue };
        if let Some((key, value)) = rest.split_once('=')
            && key.trim() == name
        {
            return Ok(value.trim().to_string());
        }
    }
    bail!("no .param {name}")
}

fn param(text: &str, name: &str) -> Result<f64> {
    expression(&param_text(text, name)?).with_context(|| format!(".param {name}"))
}

/// A number, or a product of numbers as in "0.9*1.5E-15".
fn expression(text: &str) -> Result<f64> {
    text.split('*')
        .map(|factor| factor.trim().parse::<f64>())
        .product::<Result<f64, _>>()
        .with_context(|| format!("'{text}' is not a number"))
}

fn lib_section(text: &str, name: &str) -> Option<String> {
    let mut lines = text.lines().skip_while(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        !(words.len() == 2 && words[0].eq_ignore_ascii_case(".lib") && words[1] == name)
    });
    lines.next()?;
    let mut body = Vec::new();
    for line in lines {
        if line.trim_start().to_ascii_lowercase().starts_with(".endl") {
            return Some(body.join("\n"));
        }
        body.push(line);
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn products_and_numbers_parse() {
        assert!((expression("0.9*1.5E-15").unwrap() - 1.35e-15).abs() < 1e-25);
        assert_eq!(expression("0.007").unwrap(), 0.007);
        assert!(expression("cap_carea").is_err());
    }

    #[test]
    fn the_kit_s_constants_are_read_in_their_units() {
        // cornerCAP.lib: cap_carea 1.5E-15, 1.1 and 0.9 of it at wcs and bcs; capacitors_mod.lib: CJSW=40E-18;
        // sg13g2_moshv_mismatch.lib: delvto 0.007 and 0.0045, factuo 0.005 and 0.004, dw and dl 3e-9 for both
        let kit = KitModels::from_env().unwrap();
        let close = |a: f64, b: f64| (a - b).abs() < 1e-9 * b.abs().max(1.0);
        assert!(
            close(kit.mim_area("cap_typ"), 1.5) && close(kit.mim_area("cap_wcs"), 1.65) && close(kit.mim_area("cap_bcs"), 1.35)
        );
        assert!(close(kit.mim_perimeter_ff_um, 0.04), "{}", kit.mim_perimeter_ff_um);
        assert!(close(kit.nmos.vt_mv_um, 7.0) && close(kit.nmos.beta_pct_um, 0.5));
        assert!(close(kit.pmos.vt_mv_um, 4.5) && close(kit.pmos.beta_pct_um, 0.4));
        for device in [kit.nmos, kit.pmos] {
            assert!(close(device.dw_nm, 3.0) && close(device.dl_nm, 3.0), "{device:?}");
        }
    }

    #[test]
    fn sections_are_kept_apart() {
        let text = ".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n.LIB cap_bcs\n.param cap_carea = 0.9*1.5E-15\n.ENDL cap_bcs\n";
        let bcs = lib_section(text, "cap_bcs").unwrap();
        assert!((expression(&param_text(&bcs, "cap_carea").unwrap()).unwrap() - 1.35e-15).abs() < 1e-25);
        assert!(lib_section(text, "cap_wcs").is_none());
    }
}
