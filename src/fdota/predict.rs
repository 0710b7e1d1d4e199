//! Operating figures of the sized fdota at each corner, by table lookup.

use std::f64::consts::PI;

use anyhow::{Context, Result, bail};

use super::design::Design;
use super::sizing::{CORNERS, Mos, Sizes, density};
use crate::kitmodels::{KitModels, Mismatch};
use crate::limits::Limits;
use crate::tables::{Point, Tables};

const BOLTZMANN: f64 = 1.380649e-23;
pub const HEADROOM_MIN_V: f64 = 0.1;

#[derive(Clone, Debug)]
pub struct Prediction {
    pub corner: String,
    pub temp_c: f64,
    pub pair: Point,
    pub gm1_us: f64,
    pub load_pf: f64,
    pub ugf_mhz: f64,
    pub fold_pole_mhz: f64,
    pub cascode_pole_mhz: f64,
    pub pm_deg: f64,
    pub supply_ua: f64,
    pub delta_mv: f64,
    pub sigma_mv: f64,
    pub sigma_dac_mv: f64,
    pub range_sigmas: f64,
    pub residual_mv: f64,
    pub sigma_cm_mv: f64,
    pub cm_parts: Vec<CmPart>,
    pub noise_nv: f64,
    pub noise_parts: Vec<NoisePart>,
    pub margins: Vec<Margin>,
}

/// One row of the headroom table, in V. A device row must keep HEADROOM_MIN_V at every corner.
#[derive(Clone, Debug)]
pub struct Margin {
    pub name: &'static str,
    pub value: f64,
    pub device: bool,
}

/// One instance's share of sigma(cmc - vbn_ref), in mV.
#[derive(Clone, Debug)]
pub struct CmPart {
    pub device: &'static str,
    pub role: &'static str,
    pub sigma_mv: f64,
}

/// One device's share of the input noise at 10 kHz, from the tables at its operating point.
#[derive(Clone, Debug)]
pub struct NoisePart {
    pub device: &'static str,
    pub area_um2: f64,   // W L m of one side
    pub flicker_wl: f64, // V^2 um^2/Hz at its own gate
    pub gamma: f64,
    pub gm_us: f64,
}

impl NoisePart {
    /// Gate-referred PSD in V^2/Hz: flicker over the gate area plus 4kT gamma/gm.
    fn psd(&self, temp: f64) -> f64 {
        self.flicker_wl / self.area_um2 + 4.0 * BOLTZMANN * (temp + 273.15) * self.gamma / (self.gm_us * 1e-6)
    }
}

/// One unit's W from the square law, beside the W that the tables give for the same current and gm/ID.

/// The predictions at tt, ss and ff with the limits that the report quotes.
pub struct Predictions {
    pub corners: Vec<Prediction>,
    pub residual_limit_mv: f64,
    pub range_limit_sigmas: f64,
    pub limits_used: Vec<(String, f64)>,
    pub cload_pf: f64,
    pub design_wiring_ff: f64,
    pub fold_wiring_ff: f64,
    pub cascode_wiring_ff: f64,
}

pub fn predictions(sizes: &Sizes, design: &Design, limits: &Limits, tables: &Tables, kit: &KitModels) -> Result<Predictions> {
    let tt_corner = limits.corner("tt")?;
    let cload_pf = limits.param(tt_corner, "cload")? * 1e12;
    let vos_max_mv = limits.param(limits.corner("ss")?, "vos_max")? * 1e3;
    let limits_used = vec![
        ("ugf min, MHz".to_string(), limits.min("ugf")?),
        ("pm_diff min, deg".to_string(), limits.min("pm_diff")?),
        ("supply_current max, uA".to_string(), limits.max("supply_current")?),
        ("noise_10k max, nV/rtHz".to_string(), limits.max("noise_10k")?),
        ("vos_max at ss, mV".to_string(), vos_max_mv),
    ];
    let typical = kit.mim_area("cap_typ");
    let mut found = Vec::new();
    for corner in CORNERS {
        let spec_corner = limits.corner(corner)?;
        let section = match spec_corner.cap.as_deref() {
            Some("wcs") => "cap_wcs",
            Some("bcs") => "cap_bcs",
            None => "cap_typ",
            Some(other) => bail!("corner {corner} has a cap corner '{other}' that the sizing does not know"),
        };
        let cload = limits.param(spec_corner, "cload")? * 1e12;
        let cap_scale = kit.mim_area(section) / typical;
        found.push(predict(sizes, design, tables, kit, corner, spec_corner.vdd, spec_corner.temp, cload, cap_scale)?);
    }
    Ok(Predictions {
        corners: found,
        residual_limit_mv: design.estimates.residual_share * vos_max_mv,
        range_limit_sigmas: design.estimates.range_sigmas,
        limits_used,
        cload_pf,
        design_wiring_ff: design.estimates.wiring_ff,
        fold_wiring_ff: design.estimates.fold_wiring_ff,
        cascode_wiring_ff: design.estimates.cascode_wiring_ff,
    })
}

/// not shrink with m. `l_slope` is d ln(ID) / d ln(L) at the instance's bias.
fn instance_gate_error_mv(mismatch: Mismatch, mos: Mos, m: usize, gm_id: f64, l_slope: f64) -> f64 {
    let area = mos.area_um2() * m as f64;
    let vt = mismatch.vt_mv_um / area.sqrt();
    let beta = mismatch.beta_pct_um / 100.0 / area.sqrt();
    let width = mismatch.dw_nm / mos.w as f64;
    let length = l_slope * mismatch.dl_nm / mos.l as f64;
    let current = (beta * beta + width * width + length * length).sqrt();
    (vt * vt + (current / gm_id * 1e3).powi(2)).sqrt()
}

#[allow(clippy::too_many_arguments)]
fn predict(
    sizes: &Sizes,
    design: &Design,
    tables: &Tables,
    kit: &KitModels,
    corner: &str,
    vdd: f64,
    temp: f64,
    cload_pf: f64,
    cap_scale: f64,
) -> Result<Prediction> {
    let at = |mos: Mos, current: f64, m: usize, what: &str| -> Result<Point> {
        tables.get(mos.model, corner).at_density(mos.l, density(current, mos, m)).with_context(|| format!("{what} at {corner}"))
    };
    let s = sizes;
    let branch = s.branch_current();
    let units = s.source_units;
    let p1 = at(s.pair, s.pair_current, s.pair_m, "the input pair")?;
    let p3 = at(s.bias_unit, s.bias_unit_current, 1, "the tail")?;
    let p4 = at(s.source_unit, s.source_current / units as f64, 1, "M4")?;
    let p6 = at(s.cascode_p, s.branch_unit_current, 1, "M6")?;
    let p8 = at(s.cascode_n, s.branch_unit_current, 1, "M8")?;
    let p10 = at(s.sink_unit, s.branch_unit_current, 1, "M10")?;
    let pu = at(s.dac_unit, s.dac_unit_current, 1, "the DAC unit")?;
    let pcp = at(s.vcp_diode, s.source_unit_current(), 1, "the vcp diode")?;
    let pcn = at(s.vcn_diode, s.source_unit_current(), 1, "the vcn diode")?;

    // gm in uS, capacitances in fF
    let gm1 = p1.gm_id * s.pair_current;
    let gm4 = p4.gm_id * s.source_current;
    let gm6 = p6.gm_id * branch;
    let gm8 = p8.gm_id * branch;
    let gm10 = p10.gm_id * branch;
    let cgg = |p: &Point, mos: Mos, m: usize| p.cgg_w * mos.w as f64 * 1e-3 * m as f64;
    let cgg1 = cgg(&p1, s.pair, s.pair_m);
    let cgg4 = cgg(&p4, s.source_unit, units);
    let cgg6 = cgg(&p6, s.cascode_p, units);
    let cgg8 = cgg(&p8, s.cascode_n, units);
    let cgg10 = cgg(&p10, s.sink_unit, units);
    let share = design.estimates.drain_share;
    let cap = 2.0 * design.cmfb.cap_ff * cap_scale; // Cc and Cs in phi2
    let load = cload_pf * 1e3 + cap + design.estimates.wiring_ff + cgg1 + share * (cgg6 + cgg8);
    let ugf = gm1 * 1e-6 / (2.0 * PI * load * 1e-15) / 1e6;
    let cx = cgg6 + share * (cgg1 + cgg4) + design.estimates.fold_wiring_ff;
    let cy = cgg8 + share * cgg10 + design.estimates.cascode_wiring_ff;
    let fold = gm6 * 1e-6 / (2.0 * PI * cx * 1e-15) / 1e6;
    let cascode = gm8 * 1e-6 / (2.0 * PI * cy * 1e-15) / 1e6;
    let pm = 90.0 - (ugf / fold).atan().to_degrees() - (ugf / cascode).atan().to_degrees();

    // OFFSET AND TRIM
    // Each side's device is an instance of its own, so a pair differs by sqrt(2) times one instance's error.
    let slope = |mos: Mos, p: &Point| tables.get(mos.model, corner).length_slope(mos.l, p.vgs);
    let gate = |mismatch, mos: Mos, m: usize, p: &Point| -> Result<f64> {
        Ok(instance_gate_error_mv(mismatch, mos, m, p.gm_id, slope(mos, p)?))
    };
    let vos4 = 2f64.sqrt() * gate(kit.pmos, s.source_unit, units, &p4)? * gm4 / gm1;
    let vos10 = 2f64.sqrt() * gate(kit.nmos, s.sink_unit, units, &p10)? * gm10 / gm1;
    let vos1 = 2f64.sqrt() * gate(kit.nmos, s.pair, s.pair_m, &p1)?;
    let sigma = (vos1 * vos1 + vos4 * vos4 + vos10 * vos10).sqrt();
    let delta = 2.0 * s.dac_unit_current / gm1 * 1e3;
    // The DAC's spread is summed unit by unit, so it takes each unit's threshold and current factor only; the one
    // W and L drawn for each bit are left out.
    let per_unit = Mismatch { dw_nm: 0.0, dl_nm: 0.0, ..kit.pmos };
    let unit_sigma = instance_gate_error_mv(per_unit, s.dac_unit, 1, pu.gm_id, 0.0) * pu.gm_id * 1e-3; // relative
    let sigma_dac = 2.0 * (s.dac_units() as f64).sqrt() * unit_sigma * s.dac_unit_current / gm1 * 1e3;
    let half_range = s.dac_units() as f64 / 2.0 * delta;

    // CMC - VBN_REF
    // The replica's current and its M10's gate voltage against those of both output branches. A current error is
    // the group's share of its branch current times its relative error, referred to the sinks' gate through their
    // gm/ID. M4 and M5, and M10 and M11, are separate instances, so each carries half of its branch's term.
    let iu = s.dac_unit_current;
    let r = s.replica_units;
    let dac_share = s.replica_dac_units as f64 * iu;
    let replica_source = r as f64 * s.source_unit_current();
    let replica_share = r as f64 * s.pair_current / units as f64;
    let replica_current = replica_source - replica_share + dac_share;
    let main_current = branch + s.dac_units() as f64 / 2.0 * iu;
    let referred = |share: f64, gate_mv: f64, p: &Point| share * gate_mv * p.gm_id / p10.gm_id;
    let mut cm_parts = Vec::new();
    let mut part = |device, role, sigma_mv| cm_parts.push(CmPart { device, role, sigma_mv });
    part("XMR4", "replica M4", referred(replica_source / replica_current, gate(kit.pmos, s.source_unit, r, &p4)?, &p4));
    part(
        "XMR3",
        "replica tail",
        referred(replica_share / replica_current, gate(kit.nmos, s.bias_unit, s.replica_tail_units, &p3)?, &p3),
    );
    part(
        "XMRD",
        "replica DAC share",
        referred(dac_share / replica_current, gate(kit.pmos, s.dac_unit, s.replica_dac_units, &pu)?, &pu),
    );
    part("XMR10", "replica M10", gate(kit.nmos, s.sink_unit, r, &p10)?);
    part("XM3", "tail", referred(s.pair_current / main_current, gate(kit.nmos, s.bias_unit, s.tail_units, &p3)?, &p3));
    for device in ["XM4", "XM5"] {
        part(
            device,
            "folding source",
            referred(s.source_current / main_current / 2.0, gate(kit.pmos, s.source_unit, units, &p4)?, &p4),
        );
    }
    for device in ["XM10", "XM11"] {
        part(device, "CMFB sink", gate(kit.nmos, s.sink_unit, units, &p10)? / 2.0);
    }
    let sigma_cm = cm_parts.iter().map(|part| part.sigma_mv.powi(2)).sum::<f64>().sqrt();

    // NOISE
    let part = |device, p: &Point, mos: Mos, m: usize, gm_us| NoisePart {
        device,
        area_um2: mos.area_um2() * m as f64,
        flicker_wl: p.svg_flicker_wl,
        gamma: p.gamma,
        gm_us,
    };
    let noise_parts = vec![
        part("M1 (input pair)", &p1, s.pair, s.pair_m, gm1),
        part("M4 (folding source)", &p4, s.source_unit, units, gm4),
        part("M10 (CMFB sink)", &p10, s.sink_unit, units, gm10),
    ];
    let input: f64 = noise_parts.iter().map(|part| (part.gm_us / gm1).powi(2) * part.psd(temp)).sum();
    let noise = (2.0 * input).sqrt() * 1e9;

    // HEADROOM
    // Every device row holds VDS above VDS,sat, or VGS for a diode; the two output rows give the swing's headroom.
    let vsd4 = pcp.vgs - p6.vgs - design.estimates.body_p_v;
    let vds10 = pcn.vgs - p8.vgs - design.estimates.body_n_v;
    let vds3 = vdd / 2.0 - p1.vgs - design.estimates.body_pair_v;
    let pdn = at(s.dac_reference_sink, s.reference_current, 1, "the DAC reference sink")?;
    let device = |name, value| Margin { name, value, device: true };
    let margins = vec![
        device("M4 and the DAC units: VSD - VDS,sat of M4", vsd4 - p4.vdsat),
        device("DAC unit: VSD - VDS,sat", vsd4 - pu.vdsat),
        device("M10: VDS - VDS,sat", vds10 - p10.vdsat),
        device("XMR10 (replica M10): VDS - VDS,sat", vds10 - p10.vdsat),
        device("M3: VDS - VDS,sat at vcm", vds3 - p3.vdsat),
        device("XMR3 (replica tail): VDS - VDS,sat at vcm", vds3 - p3.vdsat),
        device("XMB0 (ibias diode): VGS - VDS,sat", p3.vgs - p3.vdsat),
        device("XMB1 (vbp pull): VDS - VDS,sat", vdd - p4.vgs - p3.vdsat),
        device("XMB3 (vcp pull): VDS - VDS,sat", vdd - pcp.vgs - p3.vdsat),
        device("XMB6 (vcn diode): VGS - VDS,sat", pcn.vgs - pcn.vdsat),
        device("XMDN (DAC reference sink): VDS - VDS,sat", vdd - pu.vgs - pdn.vdsat),
        Margin { name: "output top: vdd - VSD(M4) - VDS,sat(M6) - vcm", value: vdd - vsd4 - p6.vdsat - vdd / 2.0, device: false },
        Margin { name: "output bottom: vcm - VDS(M10) - VDS,sat(M8)", value: vdd / 2.0 - vds10 - p8.vdsat, device: false },
    ];

    Ok(Prediction {
        corner: corner.to_string(),
        temp_c: temp,
        pair: p1,
        gm1_us: gm1,
        load_pf: load / 1e3,
        ugf_mhz: ugf,
        fold_pole_mhz: fold,
        cascode_pole_mhz: cascode,
        pm_deg: pm,
        supply_ua: s.supply_current(),
        delta_mv: delta,
        sigma_mv: sigma,
        sigma_dac_mv: sigma_dac,
        range_sigmas: half_range / sigma,
        residual_mv: delta / 2.0 + 3.0 * sigma_dac,
        sigma_cm_mv: sigma_cm,
        cm_parts,
        noise_nv: noise,
        noise_parts,
        margins,
    })
}

/// Fails when the sizing cannot meet a condition of the trim design review (R5).
pub fn check_trim(predictions: &Predictions) -> Result<()> {
    let find = |corner: &str| {
        predictions.corners.iter().find(|p| p.corner == corner).with_context(|| format!("no prediction at {corner}"))
    };
    trim_conditions(
        find("ff")?.range_sigmas,
        find("ss")?.residual_mv,
        predictions.range_limit_sigmas,
        predictions.residual_limit_mv,
    )
}

/// Fails on the device row with the least headroom at any corner, when that is below `least`.
pub fn check_headroom<'a>(corners: impl IntoIterator<Item = (&'a str, &'a [Margin])>, least: f64) -> Result<()> {
    let mut worst: Option<(&str, &str, f64)> = None;
    for (corner, margins) in corners {
        for margin in margins.iter().filter(|margin| margin.device) {
            if margin.value.is_nan() {
                bail!("{} at {corner} is not a number", margin.name);
            }
            if worst.is_none_or(|(_, _, value)| margin.value < value) {
                worst = Some((margin.name, corner, margin.value));
            }
        }
    }
    let (name, corner, value) = worst.context("no device headroom to check")?;
    if value < least {
        bail!("{name} is {value:.4} V at {corner}, below {least} V");
    }
    Ok(())
}

fn trim_conditions(range_ff: f64, residual_ss: f64, range_limit: f64, residual_limit: f64) -> Result<()> {
    if range_ff.is_nan() || range_ff < range_limit {
        bail!("the trim range covers {range_ff:.2} sigma at ff, below {range_limit}");
    }
    if residual_ss.is_nan() || residual_ss > residual_limit {
        bail!("the trimmed residual at ss is {residual_ss:.3} mV, above {residual_limit:.3} mV");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fdota::sizing::NMOS;

    #[test]
    fn trim_conditions_hold_up_to_their_limits() {
        assert!(trim_conditions(2.5, 0.4, 2.5, 0.4).is_ok());
        assert!(trim_conditions(2.49, 0.3, 2.5, 0.4).unwrap_err().to_string().contains("2.49 sigma"));
        assert!(trim_conditions(3.0, 0.401, 2.5, 0.4).unwrap_err().to_string().contains("0.401 mV"));
        assert!(trim_conditions(f64::NAN, 0.3, 2.5, 0.4).is_err());
    }

    #[test]
    fn an_instance_s_gate_error_by_hand() {
        // 4u/4u: 7 mV um over 4 um is 1.75 mV; current factor 0.125 %, W and L 3 nm over 4 um each 0.075 %, together
        // 0.1639 % over gm/ID 10, so 0.1639 mV; in all sqrt(1.75^2 + 0.1639^2)
        let nmos = Mismatch { vt_mv_um: 7.0, beta_pct_um: 0.5, dw_nm: 3.0, dl_nm: 3.0 };
        let unit = Mos { model: NMOS, w: 4000, l: 4000 };
        let one = instance_gate_error_mv(nmos, unit, 1, 10.0, -1.0);
        assert!((one - 1.75f64.hypot(0.16394)).abs() < 1e-4, "{one}");
        // four units: threshold and current factor halve, the one W and L drawn for the instance do not
        let four = instance_gate_error_mv(nmos, unit, 4, 10.0, -1.0);
        let current = (0.000625f64.powi(2) + 2.0 * 0.00075f64.powi(2)).sqrt();
        assert!((four - 0.875f64.hypot(current / 10.0 * 1e3)).abs() < 1e-6, "{four}");
        // a steeper slope against L weighs the L term by it
        let steep =
            instance_gate_error_mv(Mismatch { vt_mv_um: 0.0, beta_pct_um: 0.0, dw_nm: 0.0, dl_nm: 3.0 }, unit, 1, 10.0, -1.2);
        assert!((steep - 0.09).abs() < 1e-9, "{steep}");
    }

    fn rows(rows: &[(&'static str, f64, bool)]) -> Vec<Margin> {
        rows.iter().map(|&(name, value, device)| Margin { name, value, device }).collect()
    }

    #[test]
    fn headroom_holds_down_to_its_limit_and_names_the_worst_device() {
        let check = |tt: f64, ss: f64| {
            let tt = rows(&[("M10", tt, true), ("M3", 0.8, true)]);
            let ss = rows(&[("M10", 0.5, true), ("M3", ss, true)]);
            check_headroom([("tt", tt.as_slice()), ("ss", ss.as_slice())], 0.1).map_err(|e| e.to_string())
        };
        assert!(check(0.1, 0.2).is_ok());
        assert!(check(0.0999, 0.2).unwrap_err().contains("M10 is 0.0999 V at tt"));
        // the least of two failing rows is named, whichever comes first
        assert!(check(0.09, 0.05).unwrap_err().contains("M3 is 0.0500 V at ss"));
        assert!(check(0.05, 0.09).unwrap_err().contains("M10 is 0.0500 V at tt"));
        assert!(check(f64::NAN, 0.2).unwrap_err().contains("not a number"));
    }

    #[test]
    fn swing_rows_do_not_count_as_headroom_and_none_at_all_fails() {
        let swing = rows(&[("M10", 0.3, true), ("output top", 0.05, false)]);
        assert!(check_headroom([("tt", swing.as_slice())], 0.1).is_ok());
        let none = rows(&[("output top", 0.5, false)]);
        assert!(check_headroom([("tt", none.as_slice())], 0.1).unwrap_err().to_string().contains("no device headroom"));
    }

    #[test]
    fn offset_of_a_pair_follows_pelgrom() {
        // 7 mV um over sqrt(128 um2), times sqrt(2): 0.875 mV, plus 0.5 % um of beta at gm/ID 17
        let pair = Mos { model: NMOS, w: 8000, l: 1000 };
        let threshold = Mismatch { vt_mv_um: 7.0, beta_pct_um: 0.0, dw_nm: 0.0, dl_nm: 0.0 };
        let sigma = 2f64.sqrt() * instance_gate_error_mv(threshold, pair, 16, 17.0, -1.0);
        assert!((sigma - 0.875).abs() < 0.001, "{sigma}");
        let with_beta = 2f64.sqrt() * instance_gate_error_mv(Mismatch { beta_pct_um: 0.5, ..threshold }, pair, 16, 17.0, -1.0);
        assert!(with_beta > sigma && with_beta < sigma * 1.01, "{with_beta}");
    }
}
