//! Sizing of fdota: a square-law first cut of the currents and ratios, then W from the gm/ID tables.

use std::path::Path;

use anyhow::{Context, Result, ensure};

use super::design::{Design, SizeInput};
use crate::capa;
use crate::device;
use crate::kitmodels::KitModels;
use crate::limits::Limits;
use crate::tables::Tables;
use crate::units::{format_length, parse_length};

/// Cc+, Cs+, Cs- and Cc-, one unit each.
pub const CMFB_RATIO: [usize; 4] = [1, 1, 1, 1];

pub const NMOS: &str = "sg13_hv_nmos";
pub const PMOS: &str = "sg13_hv_pmos";
pub const CORNERS: [&str; 3] = ["tt", "ss", "ff"];

// SIZES

/// One unit device of the schematic.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mos {
    pub model: &'static str,
    pub w: i32,
    pub l: i32,
}

impl Mos {
    pub fn area_um2(&self) -> f64 {
        self.w as f64 * self.l as f64 * 1e-6
    }
}

#[derive(Clone, Debug)]
pub struct Sizes {
    pub pair: Mos,
    pub pair_m: usize,
    pub bias_unit: Mos,
    pub ibias_units: usize,
    pub tail_units: usize,
    pub source_unit: Mos,
    pub source_units: usize, // per side, also the number of branch units and the replica's scale
    pub sink_unit: Mos,
    pub cascode_p: Mos,
    pub cascode_n: Mos,
    pub reference_pull_units: usize, // bias units that carry one source unit's current
    pub replica_units: usize,        // of M4, M6, M8 and M10 in the vbn_ref replica
    pub replica_tail_units: usize,
    pub replica_pair_units: usize,
    pub vcp_diode: Mos,
    pub vcn_diode: Mos,
    pub bits: u32,
    pub dac_unit: Mos,
    pub dac_reference_units: usize,
    pub dac_reference_sink: Mos,
    pub replica_dac_units: usize,
    pub dac_switch: Mos,
    pub cmfb_switch_n: Mos,
    pub cmfb_switch_p: Mos,
    pub logic_n: Mos,
    pub logic_p: Mos,
    pub cap_half: (i32, i32),
    pub cap_halves: usize,
    pub cap_unit_ff: f64, // one CMFB capacitor, the capa command's unit
    // currents in uA
    pub ibias: f64,
    pub bias_unit_current: f64,
    pub pair_current: f64,
    pub source_current: f64,
    pub branch_unit_current: f64,
    pub reference_current: f64,
    pub dac_unit_current: f64,
}

impl Sizes {
    /// Units of one DAC bit, in binary weights.
    pub fn bit_units(&self, bit: u32) -> usize {
        1 << bit
    }

    pub fn dac_units(&self) -> usize {
        (1usize << self.bits) - 1
    }

    pub fn branch_current(&self) -> f64 {
        self.source_current - self.pair_current
    }

    /// Static current from vdd and ibias at any trim code.
    pub fn supply_current(&self) -> f64 {
        let references = (3 + self.replica_units) as f64 * self.source_unit_current(); // vbp, vcp, vcn and the replica
        2.0 * self.source_current
            + references
            + self.reference_current
            + (self.dac_units() + self.replica_dac_units) as f64 * self.dac_unit_current
            + self.ibias
    }

    pub fn source_unit_current(&self) -> f64 {
        self.source_current / self.source_units as f64
    }
}

/// Operating figures of the sized block at one corner, by table lookup.
#[derive(Clone, Debug)]
pub struct FirstCut {
    pub what: &'static str,
    pub gm_id: f64,
    pub square_law_w: f64, // um
    pub table_w: f64,      // um
}

/// The sized design before any corner is predicted.
pub struct Sizing {
    pub sizes: Sizes,
    pub first_cut: Vec<FirstCut>,
    pub cap_ff: Vec<(String, f64)>, // one half unit at each cap section
}

fn length(text: &str, what: &str) -> Result<i32> {
    parse_length(text).with_context(|| what.to_string())
}

fn size_input(input: &SizeInput, model: &'static str, what: &str) -> Result<Mos> {
    let mos = Mos { model, w: length(&input.w, &format!("{what}.w"))?, l: length(&input.l, &format!("{what}.l"))? };
    device::lookup(model)?.check_size(mos.w, mos.l).with_context(|| what.to_string())?;
    Ok(mos)
}

/// W in nm on a 10 nm grid for a current at a density, within the kit's minimum.
fn width(model: &'static str, current_ua: f64, id_w: f64, l: i32, what: &str) -> Result<Mos> {
    let w = ((current_ua / id_w * 100.0).round() as i32) * 10;
    let mos = Mos { model, w, l };
    device::lookup(model)?
        .check_size(w, l)
        .with_context(|| format!("{what} comes out at {} / {}", format_length(w), format_length(l)))?;
    Ok(mos)
}

fn whole(value: f64, what: &str) -> Result<usize> {
    let rounded = value.round();
    ensure!(rounded >= 1.0 && (value - rounded).abs() < 1e-6, "{what} must be a whole number of units, got {value:.3}");
    Ok(rounded as usize)
}

/// The design inputs, the specification's limits and the gm/ID tables at the specification's corners.
pub fn load_inputs(spec: &Path, limits: &Path, tables: &Path) -> Result<(Design, Limits, Tables)> {
    let design = Design::load(spec)?;
    let limits = Limits::load(limits)?;
    let corners = CORNERS.iter().map(|name| limits.corner(name)).collect::<Result<Vec<_>>>()?;
    let tables = Tables::load(tables, &[NMOS, PMOS], &corners)?;
    Ok((design, limits, tables))
}

/// Unit counts and currents of the branches, from the design's currents alone.
struct Counts {
    source_units: usize,
    branch_unit_current: f64,
    tail_units: usize,
    ibias_units: usize,
    reference_pull_units: usize,
    replica_units: usize,
    replica_scale: f64,
    replica_tail_units: usize,
    replica_pair_units: usize,
}

/// The unit devices that the tables size at tt.
struct Units {
    pair: Mos,
    bias_unit: Mos,
    source_unit: Mos,
    sink_unit: Mos,
    cascode_p: Mos,
    cascode_n: Mos,
}

struct Dac {
    unit: Mos,
    unit_current: f64,
    reference_units: usize,
    reference_sink: Mos,
    reference_current: f64,
    replica_units: usize,
}

pub fn size(design: &Design, tables: &Tables, kit: &KitModels) -> Result<Sizing> {
    check_inputs(design)?;
    let counts = counts(design)?;
    let units = units(design, tables, counts.branch_unit_current)?;
    let pair_point = tables
        .get(NMOS, "tt")
        .at_density(units.pair.l, density(design.pair.current_ua, units.pair, design.pair.m))
        .context("the input pair")?;
    let gm1 = pair_point.gm_id * design.pair.current_ua;
    let (vcp_diode, vcn_diode) = cascode_diodes(design, tables, &units, counts.branch_unit_current)?;
    let dac = trim_dac(design, tables, gm1, units.bias_unit, counts.replica_scale)?;

    // CMFB CAPACITORS
    // The capa command draws the four capacitors from the same groups, as two half units each.
    let caps = capa::groups(kit, design.cmfb.cap_ff, &CMFB_RATIO)?;
    let (side_nm, halves) = (caps[0].side, caps[0].drawn);
    let cap_ff = ["cap_typ", "cap_wcs", "cap_bcs"]
        .iter()
        .map(|section| (section.to_string(), capa::capacitance(kit, section, side_nm, side_nm)))
        .collect();

    let sizes = Sizes {
        pair: units.pair,
        pair_m: design.pair.m,
        bias_unit: units.bias_unit,
        ibias_units: counts.ibias_units,
        tail_units: counts.tail_units,
        source_unit: units.source_unit,
        source_units: counts.source_units,
        sink_unit: units.sink_unit,
        cascode_p: units.cascode_p,
        cascode_n: units.cascode_n,
        reference_pull_units: counts.reference_pull_units,
        replica_units: counts.replica_units,
        replica_tail_units: counts.replica_tail_units,
        replica_pair_units: counts.replica_pair_units,
        vcp_diode,
        vcn_diode,
        bits: design.trim.bits,
        dac_unit: dac.unit,
        dac_reference_units: dac.reference_units,
        dac_reference_sink: dac.reference_sink,
        replica_dac_units: dac.replica_units,
        dac_switch: size_input(&design.trim.switch, PMOS, "trim.switch")?,
        cmfb_switch_n: size_input(&design.cmfb.switch_n, NMOS, "cmfb.switch_n")?,
        cmfb_switch_p: size_input(&design.cmfb.switch_p, PMOS, "cmfb.switch_p")?,
        logic_n: size_input(&design.logic.n, NMOS, "logic.n")?,
        logic_p: size_input(&design.logic.p, PMOS, "logic.p")?,
        cap_half: (side_nm, side_nm),
        cap_halves: halves,
        cap_unit_ff: design.cmfb.cap_ff,
        ibias: design.bias.ibias_ua,
        bias_unit_current: design.bias.unit_ua,
        pair_current: design.pair.current_ua,
        source_current: design.sources.current_ua,
        branch_unit_current: counts.branch_unit_current,
        reference_current: dac.reference_current,
        dac_unit_current: dac.unit_current,
    };
    let first_cut = first_cut(design, tables, &sizes)?;
    Ok(Sizing { sizes, first_cut, cap_ff })
}

fn check_inputs(design: &Design) -> Result<()> {
    let positive = [
        ("pair.current_ua", design.pair.current_ua),
        ("bias.ibias_ua", design.bias.ibias_ua),
        ("bias.unit_ua", design.bias.unit_ua),
        ("sources.current_ua", design.sources.current_ua),
        ("sources.unit_ua", design.sources.unit_ua),
        ("trim.delta_mv", design.trim.delta_mv),
        ("trim.reference_ua", design.trim.reference_ua),
        ("cmfb.cap_ff", design.cmfb.cap_ff),
    ];
    for (name, value) in positive {
        ensure!(value > 0.0 && value.is_finite(), "{name} must be above zero");
    }
    ensure!(design.trim.bits >= 1 && design.trim.bits <= 8, "trim.bits must lie between 1 and 8");
    ensure!(design.pair.m >= 1, "pair.m must be at least 1");
    Ok(())
}

fn counts(design: &Design) -> Result<Counts> {
    let pair_current = design.pair.current_ua;
    let source_current = design.sources.current_ua;
    ensure!(source_current > pair_current, "sources.current_ua must exceed pair.current_ua, or the output branch has no current");
    let source_units = whole(source_current / design.sources.unit_ua, "sources.current_ua / sources.unit_ua")?;
    let replica_units = design.replica.units;
    ensure!((1..=source_units).contains(&replica_units), "replica.units must lie between 1 and the {source_units} units of M4");
    let replica_scale = replica_units as f64 / source_units as f64;
    Ok(Counts {
        source_units,
        branch_unit_current: (source_current - pair_current) / source_units as f64,
        tail_units: whole(2.0 * pair_current / design.bias.unit_ua, "the tail (2 x pair.current_ua / bias.unit_ua)")?,
        ibias_units: whole(design.bias.ibias_ua / design.bias.unit_ua, "bias.ibias_ua / bias.unit_ua")?,
        reference_pull_units: whole(design.sources.unit_ua / design.bias.unit_ua, "sources.unit_ua / bias.unit_ua")?,
        replica_units,
        replica_scale,
        replica_tail_units: whole(
            replica_scale * pair_current / design.bias.unit_ua,
            "the replica's tail share (replica.units / M4 units x pair.current_ua / bias.unit_ua)",
        )?,
        replica_pair_units: whole(
            replica_scale * design.pair.m as f64,
            "the replica input device (replica.units / M4 units x pair.m)",
        )?,
    })
}

fn units(design: &Design, tables: &Tables, branch_unit_current: f64) -> Result<Units> {
    let tt = |model: &str| tables.get(model, "tt");
    let pair = Mos { model: NMOS, w: length(&design.pair.w, "pair.w")?, l: length(&design.pair.l, "pair.l")? };
    device::lookup(NMOS)?.check_size(pair.w, pair.l).context("pair")?;
    let bias_l = length(&design.bias.l, "bias.l")?;
    let bias_point = tt(NMOS).at_gm_id(bias_l, design.bias.gm_id).context("bias.gm_id")?;
    let source_l = length(&design.sources.l, "sources.l")?;
    let source_point = tt(PMOS).at_gm_id(source_l, design.sources.gm_id).context("sources.gm_id")?;
    let sink_l = length(&design.sinks.l, "sinks.l")?;
    let sink_point = tt(NMOS).at_gm_id(sink_l, design.sinks.gm_id).context("sinks.gm_id")?;
    let cascode_l = length(&design.cascodes.l, "cascodes.l")?;
    let p_point = tt(PMOS).at_gm_id(cascode_l, design.cascodes.gm_id_p).context("cascodes.gm_id_p")?;
    let n_point = tt(NMOS).at_gm_id(cascode_l, design.cascodes.gm_id_n).context("cascodes.gm_id_n")?;
    Ok(Units {
        pair,
        bias_unit: width(NMOS, design.bias.unit_ua, bias_point.id_w, bias_l, "the NMOS bias unit")?,
        source_unit: width(PMOS, design.sources.unit_ua, source_point.id_w, source_l, "the PMOS source unit")?,
        sink_unit: width(NMOS, branch_unit_current, sink_point.id_w, sink_l, "the sink unit")?,
        cascode_p: width(PMOS, branch_unit_current, p_point.id_w, cascode_l, "the PMOS cascode unit")?,
        cascode_n: width(NMOS, branch_unit_current, n_point.id_w, cascode_l, "the NMOS cascode unit")?,
    })
}

/// The vcp and vcn diodes, each sized so that M4 and M10 keep margin_v above VDS,sat at tt with the rounded sizes.
/// The tables hold VSB = 0, so the cascodes' threshold rise from their source voltage is added.
fn cascode_diodes(design: &Design, tables: &Tables, units: &Units, branch_unit_current: f64) -> Result<(Mos, Mos)> {
    let tt = |model: &str| tables.get(model, "tt");
    let at = |mos: Mos, current: f64| tt(mos.model).at_density(mos.l, density(current, mos, 1));
    let reference_current = design.sources.unit_ua;
    let diode_l = length(&design.cascode_bias.l, "cascode_bias.l")?;
    let margin = design.cascode_bias.margin_v;

    let vsg6 = at(units.cascode_p, branch_unit_current)?.vgs + design.estimates.body_p_v;
    let vdsat4 = at(units.source_unit, design.sources.unit_ua)?.vdsat;
    let vcp_point = tt(PMOS).at_vgs(diode_l, vsg6 + vdsat4 + margin).context("the vcp diode")?;
    let vcp_diode = width(PMOS, reference_current, vcp_point.id_w, diode_l, "the vcp diode")?;

    let vgs8 = at(units.cascode_n, branch_unit_current)?.vgs + design.estimates.body_n_v;
    let vdsat10 = at(units.sink_unit, branch_unit_current)?.vdsat;
    let vcn_point = tt(NMOS).at_vgs(diode_l, vgs8 + vdsat10 + margin).context("the vcn diode")?;
    let vcn_diode = width(NMOS, reference_current, vcn_point.id_w, diode_l, "the vcn diode")?;
    Ok((vcp_diode, vcn_diode))
}

/// The unit current follows from the code step at tt; the reference sink is a bias unit scaled in W.
fn trim_dac(design: &Design, tables: &Tables, gm1: f64, bias_unit: Mos, replica_scale: f64) -> Result<Dac> {
    let dac_units = (1usize << design.trim.bits) - 1;
    let unit_target = design.trim.delta_mv * 1e-3 * gm1 / 2.0; // uA, with gm1 in uA/V
    let reference_units = (design.trim.reference_ua / unit_target).round().max(1.0) as usize;
    let sink_w = bias_unit.w as f64 * reference_units as f64 * unit_target / design.bias.unit_ua;
    let reference_sink = Mos { model: NMOS, w: ((sink_w / 10.0).round() as i32) * 10, l: bias_unit.l };
    device::lookup(NMOS)?.check_size(reference_sink.w, reference_sink.l).context("the DAC reference sink")?;
    let reference_current = design.bias.unit_ua * reference_sink.w as f64 / bias_unit.w as f64;
    let unit_current = reference_current / reference_units as f64;
    let unit_l = length(&design.trim.unit_l, "trim.unit_l")?;
    let unit_point = tables.get(PMOS, "tt").at_gm_id(unit_l, design.trim.unit_gm_id).context("trim.unit_gm_id")?;
    Ok(Dac {
        unit: width(PMOS, unit_current, unit_point.id_w, unit_l, "the DAC unit")?,
        unit_current,
        reference_units,
        reference_sink,
        reference_current,
        replica_units: ((replica_scale * dac_units as f64 / 2.0).round() as usize).max(1),
    })
}

fn first_cut(design: &Design, tables: &Tables, s: &Sizes) -> Result<Vec<FirstCut>> {
    let k_n = square_law_k(tables.get(NMOS, "tt"))?;
    let k_p = square_law_k(tables.get(PMOS, "tt"))?;
    let branch = s.branch_unit_current;
    let cuts = [
        ("NMOS bias unit", k_n, design.bias.unit_ua, s.bias_unit, design.bias.gm_id),
        ("PMOS source unit", k_p, design.sources.unit_ua, s.source_unit, design.sources.gm_id),
        ("sink unit", k_n, branch, s.sink_unit, design.sinks.gm_id),
        ("PMOS cascode unit", k_p, branch, s.cascode_p, design.cascodes.gm_id_p),
        ("NMOS cascode unit", k_n, branch, s.cascode_n, design.cascodes.gm_id_n),
        ("DAC unit", k_p, s.dac_unit_current, s.dac_unit, design.trim.unit_gm_id),
    ];
    Ok(cuts
        .iter()
        .map(|&(what, k, current, mos, gm_id)| FirstCut {
            what,
            gm_id,
            square_law_w: square_law_w(k, current, mos.l, gm_id),
            table_w: mos.w as f64 * 1e-3,
        })
        .collect())
}

/// The square law's k' in uA/V^2, at the table's point of gm/ID 5 and L = 2 um: ID/W = k'/(2L) Vov^2 with Vov = 2/(gm/ID).
fn square_law_k(table: &crate::tables::Table) -> Result<f64> {
    let point = table.at_gm_id(2000, 5.0).context("the square-law point, gm/ID 5 at L = 2u")?;
    Ok(point.id_w * 2.0 * point.gm_id * point.gm_id / 2.0)
}

/// W in um that carries the current at the gm/ID asked, by the square law.
fn square_law_w(k: f64, current_ua: f64, l: i32, gm_id: f64) -> f64 {
    let overdrive = 2.0 / gm_id;
    2.0 * current_ua * (l as f64 * 1e-3) / (k * overdrive * overdrive)
}

pub fn density(current_ua: f64, mos: Mos, m: usize) -> f64 {
    current_ua / (mos.w as f64 * 1e-3 * m as f64)
}

/// sigma in mV of an instance's gate voltage at a fixed current: its threshold, and its current factor, W and L
/// through its gm/ID. The kit draws one W and one L for the whole instance whatever its m, so those two terms do

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn square_law_width_by_hand() {
        // gm/ID 5 gives Vov 0.4 V; 10 uA at L = 2 um with k' = 100 uA/V^2 needs W = 2 x 10 x 2 / (100 x 0.16) = 2.5 um
        assert!((square_law_w(100.0, 10.0, 2000, 5.0) - 2.5).abs() < 1e-9);
    }
}
