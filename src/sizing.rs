//! Sizing of fdota: a square-law first cut of the currents and ratios, then W from the gm/ID tables.

use std::f64::consts::PI;
use std::path::Path;

use anyhow::{Context, Result, bail, ensure};
use serde::Deserialize;

use crate::capa;
use crate::device;
use crate::kitmodels::{KitModels, Mismatch};
use crate::limits::Limits;
use crate::tables::{Point, Tables};
use crate::units::{format_length, parse_length};

/// Cc+, Cs+, Cs- and Cc-, one unit each.
pub const CMFB_RATIO: [usize; 4] = [1, 1, 1, 1];

pub const NMOS: &str = "sg13_hv_nmos";
pub const PMOS: &str = "sg13_hv_pmos";
pub const CORNERS: [&str; 3] = ["tt", "ss", "ff"];
const BOLTZMANN: f64 = 1.380649e-23;
pub const HEADROOM_MIN_V: f64 = 0.1;

// DESIGN INPUTS

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub pair: PairInput,
    pub bias: BiasInput,
    pub sources: SourceInput,
    pub sinks: SinkInput,
    pub cascodes: CascodeInput,
    pub cascode_bias: CascodeBiasInput,
    pub trim: TrimInput,
    pub cmfb: CmfbInput,
    pub replica: ReplicaInput,
    pub logic: LogicInput,
    pub estimates: Estimates,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PairInput {
    pub w: String,
    pub l: String,
    pub m: usize,
    pub current_ua: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct BiasInput {
    pub ibias_ua: f64,
    pub unit_ua: f64,
    pub l: String,
    pub gm_id: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SourceInput {
    pub current_ua: f64,
    pub unit_ua: f64,
    pub l: String,
    pub gm_id: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SinkInput {
    pub l: String,
    pub gm_id: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CascodeInput {
    pub l: String,
    pub gm_id_p: f64,
    pub gm_id_n: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CascodeBiasInput {
    pub l: String,
    pub margin_v: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TrimInput {
    pub bits: u32,
    pub delta_mv: f64,
    pub reference_ua: f64,
    pub unit_l: String,
    pub unit_gm_id: f64,
    pub switch: SizeInput,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CmfbInput {
    pub cap_ff: f64,
    pub switch_n: SizeInput,
    pub switch_p: SizeInput,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ReplicaInput {
    pub units: usize,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LogicInput {
    pub n: SizeInput,
    pub p: SizeInput,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SizeInput {
    pub w: String,
    pub l: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Estimates {
    pub body_p_v: f64,
    pub body_n_v: f64,
    pub body_pair_v: f64,
    pub wiring_ff: f64,
    pub drain_share: f64,
    pub residual_share: f64,
    pub range_sigmas: f64,
}

impl Design {
    pub fn load(path: &Path) -> Result<Design> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading the design inputs {}", path.display()))?;
        Design::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Design> {
        toml::from_str(text).map_err(|e| anyhow::anyhow!("{}", e.message()))
    }
}

// SIZES

/// One unit device of the schematic.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mos {
    pub model: &'static str,
    pub w: i32,
    pub l: i32,
}

impl Mos {
    fn area_um2(&self) -> f64 {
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
#[derive(Clone, Debug)]
pub struct FirstCut {
    pub what: &'static str,
    pub gm_id: f64,
    pub square_law_w: f64, // um
    pub table_w: f64,      // um
}

pub struct Sizing {
    pub sizes: Sizes,
    pub first_cut: Vec<FirstCut>,
    pub predictions: Vec<Prediction>,
    pub cap_ff: Vec<(String, f64)>, // one half unit at each cap section
    pub residual_limit_mv: f64,
    pub range_limit_sigmas: f64,
    pub limits_used: Vec<(String, f64)>,
    pub cload_pf: f64,
    pub design_wiring_ff: f64,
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

pub fn size(design: &Design, limits: &Limits, tables: &Tables, kit: &KitModels) -> Result<Sizing> {
    let tt = |model: &str| tables.get(model, "tt");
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

    // CURRENTS AND RATIOS
    let pair_current = design.pair.current_ua;
    let source_current = design.sources.current_ua;
    ensure!(source_current > pair_current, "sources.current_ua must exceed pair.current_ua, or the output branch has no current");
    let source_units = whole(source_current / design.sources.unit_ua, "sources.current_ua / sources.unit_ua")?;
    let branch_unit_current = (source_current - pair_current) / source_units as f64;
    let tail_units = whole(2.0 * pair_current / design.bias.unit_ua, "the tail (2 x pair.current_ua / bias.unit_ua)")?;
    let ibias_units = whole(design.bias.ibias_ua / design.bias.unit_ua, "bias.ibias_ua / bias.unit_ua")?;
    let reference_pull_units = whole(design.sources.unit_ua / design.bias.unit_ua, "sources.unit_ua / bias.unit_ua")?;
    let replica_units = design.replica.units;
    ensure!((1..=source_units).contains(&replica_units), "replica.units must lie between 1 and the {source_units} units of M4");
    let replica_scale = replica_units as f64 / source_units as f64;
    let replica_tail_units = whole(
        replica_scale * pair_current / design.bias.unit_ua,
        "the replica's tail share (replica.units / M4 units x pair.current_ua / bias.unit_ua)",
    )?;

    // PAIR
    let pair_m = design.pair.m;
    ensure!(pair_m >= 1, "pair.m must be at least 1");
    let replica_pair_units =
        whole(replica_scale * pair_m as f64, "the replica input device (replica.units / M4 units x pair.m)")?;
    let pair = Mos { model: NMOS, w: length(&design.pair.w, "pair.w")?, l: length(&design.pair.l, "pair.l")? };
    device::lookup(NMOS)?.check_size(pair.w, pair.l).context("pair")?;
    let pair_point = tt(NMOS).at_density(pair.l, density(pair_current, pair, pair_m)).context("the input pair")?;
    let gm1 = pair_point.gm_id * pair_current;

    // MIRRORS, SINKS AND CASCODES
    let bias_l = length(&design.bias.l, "bias.l")?;
    let bias_point = tt(NMOS).at_gm_id(bias_l, design.bias.gm_id).context("bias.gm_id")?;
    let bias_unit = width(NMOS, design.bias.unit_ua, bias_point.id_w, bias_l, "the NMOS bias unit")?;
    let source_l = length(&design.sources.l, "sources.l")?;
    let source_point = tt(PMOS).at_gm_id(source_l, design.sources.gm_id).context("sources.gm_id")?;
    let source_unit = width(PMOS, design.sources.unit_ua, source_point.id_w, source_l, "the PMOS source unit")?;
    let sink_l = length(&design.sinks.l, "sinks.l")?;
    let sink_point = tt(NMOS).at_gm_id(sink_l, design.sinks.gm_id).context("sinks.gm_id")?;
    let sink_unit = width(NMOS, branch_unit_current, sink_point.id_w, sink_l, "the sink unit")?;
    let cascode_l = length(&design.cascodes.l, "cascodes.l")?;
    let p_point = tt(PMOS).at_gm_id(cascode_l, design.cascodes.gm_id_p).context("cascodes.gm_id_p")?;
    let cascode_p = width(PMOS, branch_unit_current, p_point.id_w, cascode_l, "the PMOS cascode unit")?;
    let n_point = tt(NMOS).at_gm_id(cascode_l, design.cascodes.gm_id_n).context("cascodes.gm_id_n")?;
    let cascode_n = width(NMOS, branch_unit_current, n_point.id_w, cascode_l, "the NMOS cascode unit")?;

    // CASCODE GATES
    // Each diode is sized so that M4 and M10 keep margin_v above VDS,sat at tt, with the rounded sizes.
    // The tables hold VSB = 0, so the cascodes' threshold rise from their source voltage is added.
    let at = |model: &str, corner: &str, mos: Mos, current: f64, m: usize| -> Result<Point> {
        tables.get(model, corner).at_density(mos.l, density(current, mos, m))
    };
    let reference_current = design.sources.unit_ua;
    let bias_l_diode = length(&design.cascode_bias.l, "cascode_bias.l")?;
    let vsg6 = at(PMOS, "tt", cascode_p, branch_unit_current, 1)?.vgs + design.estimates.body_p_v;
    let vdsat4 = at(PMOS, "tt", source_unit, design.sources.unit_ua, 1)?.vdsat;
    let vcp_point = tt(PMOS).at_vgs(bias_l_diode, vsg6 + vdsat4 + design.cascode_bias.margin_v).context("the vcp diode")?;
    let vcp_diode = width(PMOS, reference_current, vcp_point.id_w, bias_l_diode, "the vcp diode")?;
    let vgs8 = at(NMOS, "tt", cascode_n, branch_unit_current, 1)?.vgs + design.estimates.body_n_v;
    let vdsat10 = at(NMOS, "tt", sink_unit, branch_unit_current, 1)?.vdsat;
    let vcn_point = tt(NMOS).at_vgs(bias_l_diode, vgs8 + vdsat10 + design.cascode_bias.margin_v).context("the vcn diode")?;
    let vcn_diode = width(NMOS, reference_current, vcn_point.id_w, bias_l_diode, "the vcn diode")?;

    // TRIM DAC
    // The unit current follows from the code step at tt; the reference sink is a bias unit scaled in W.
    let bits = design.trim.bits;
    let dac_units = (1usize << bits) - 1;
    let unit_target = design.trim.delta_mv * 1e-3 * gm1 / 2.0; // uA, with gm1 in uA/V
    let dac_reference_units = (design.trim.reference_ua / unit_target).round().max(1.0) as usize;
    let sink_w = bias_unit.w as f64 * dac_reference_units as f64 * unit_target / design.bias.unit_ua;
    let dac_reference_sink = Mos { model: NMOS, w: ((sink_w / 10.0).round() as i32) * 10, l: bias_l };
    device::lookup(NMOS)?.check_size(dac_reference_sink.w, dac_reference_sink.l).context("the DAC reference sink")?;
    let reference_dac = design.bias.unit_ua * dac_reference_sink.w as f64 / bias_unit.w as f64;
    let dac_unit_current = reference_dac / dac_reference_units as f64;
    let unit_l = length(&design.trim.unit_l, "trim.unit_l")?;
    let unit_point = tt(PMOS).at_gm_id(unit_l, design.trim.unit_gm_id).context("trim.unit_gm_id")?;
    let dac_unit = width(PMOS, dac_unit_current, unit_point.id_w, unit_l, "the DAC unit")?;
    let replica_dac_units = ((replica_scale * dac_units as f64 / 2.0).round() as usize).max(1);

    // SQUARE-LAW FIRST CUT
    let k_n = square_law_k(tt(NMOS))?;
    let k_p = square_law_k(tt(PMOS))?;
    let cuts = [
        ("NMOS bias unit", k_n, design.bias.unit_ua, bias_unit, design.bias.gm_id),
        ("PMOS source unit", k_p, design.sources.unit_ua, source_unit, design.sources.gm_id),
        ("sink unit", k_n, branch_unit_current, sink_unit, design.sinks.gm_id),
        ("PMOS cascode unit", k_p, branch_unit_current, cascode_p, design.cascodes.gm_id_p),
        ("NMOS cascode unit", k_n, branch_unit_current, cascode_n, design.cascodes.gm_id_n),
        ("DAC unit", k_p, dac_unit_current, dac_unit, design.trim.unit_gm_id),
    ];
    let first_cut = cuts
        .iter()
        .map(|&(what, k, current, mos, gm_id)| FirstCut {
            what,
            gm_id,
            square_law_w: square_law_w(k, current, mos.l, gm_id),
            table_w: mos.w as f64 * 1e-3,
        })
        .collect();

    // CMFB CAPACITORS
    let typical = kit.mim_area("cap_typ");
    // The capa command draws the four capacitors from the same groups, as two half units each.
    let caps = capa::groups(kit, design.cmfb.cap_ff, &CMFB_RATIO)?;
    let (side_nm, halves) = (caps[0].side, caps[0].drawn);
    let cap_ff = ["cap_typ", "cap_wcs", "cap_bcs"]
        .iter()
        .map(|section| (section.to_string(), capa::capacitance(kit, section, side_nm, side_nm)))
        .collect();

    let sizes = Sizes {
        pair,
        pair_m,
        bias_unit,
        ibias_units,
        tail_units,
        source_unit,
        source_units,
        sink_unit,
        cascode_p,
        cascode_n,
        reference_pull_units,
        replica_units,
        replica_tail_units,
        replica_pair_units,
        vcp_diode,
        vcn_diode,
        bits,
        dac_unit,
        dac_reference_units,
        dac_reference_sink,
        replica_dac_units,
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
        pair_current,
        source_current,
        branch_unit_current,
        reference_current: reference_dac,
        dac_unit_current,
    };

    // PREDICTIONS
    let tt_corner = limits.corner("tt")?;
    let cload_pf = limits.param(tt_corner, "cload")? * 1e12;
    let vos_max_mv = limits.param(limits.corner("ss")?, "vos_max")? * 1e3;
    let mut limits_used = vec![
        ("ugf min, MHz".to_string(), limits.min("ugf")?),
        ("pm_diff min, deg".to_string(), limits.min("pm_diff")?),
        ("supply_current max, uA".to_string(), limits.max("supply_current")?),
        ("noise_10k max, nV/rtHz".to_string(), limits.max("noise_10k")?),
    ];
    limits_used.push(("vos_max at ss, mV".to_string(), vos_max_mv));
    let mut predictions = Vec::new();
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
        predictions.push(predict(&sizes, design, tables, kit, corner, spec_corner.vdd, spec_corner.temp, cload, cap_scale)?);
    }
    let residual_limit_mv = design.estimates.residual_share * vos_max_mv;
    Ok(Sizing {
        sizes,
        first_cut,
        predictions,
        cap_ff,
        residual_limit_mv,
        range_limit_sigmas: design.estimates.range_sigmas,
        limits_used,
        cload_pf,
        design_wiring_ff: design.estimates.wiring_ff,
    })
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

fn density(current_ua: f64, mos: Mos, m: usize) -> f64 {
    current_ua / (mos.w as f64 * 1e-3 * m as f64)
}

/// sigma in mV of an instance's gate voltage at a fixed current: its threshold, and its current factor, W and L
/// through its gm/ID. The kit draws one W and one L for the whole instance whatever its m, so those two terms do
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
    let cx = cgg6 + share * (cgg1 + cgg4);
    let cy = cgg8 + share * cgg10;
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
pub fn check_trim(sizing: &Sizing) -> Result<()> {
    let find = |corner: &str| {
        sizing.predictions.iter().find(|p| p.corner == corner).with_context(|| format!("no prediction at {corner}"))
    };
    trim_conditions(find("ff")?.range_sigmas, find("ss")?.residual_mv, sizing.range_limit_sigmas, sizing.residual_limit_mv)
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

// REPORT

pub fn report(sizing: &Sizing, schematic: &crate::fdota::Schematic, tables: &Tables, command: &str, trim_seeds: &str) -> String {
    use crate::circuit::Element;
    let mut text = String::new();
    let mut line = |s: String| {
        text.push_str(&s);
        text.push('\n');
    };
    line("# fdota sizing".into());
    line(String::new());
    line(format!(
        "Generated by `{command}` from specs/fdota.toml, the specification, the gm/ID tables and the kit's model files. Do not edit."
    ));
    line(String::new());
    line("## Devices".into());
    line(String::new());
    line("| Instance | Role | Model | W | L | m | Current, uA | gm/ID at tt, 1/V |".into());
    line("|---|---|---|---|---|---|---|---|".into());
    for instance in &schematic.circuit.instances {
        match &instance.element {
            Element::Mos { model, w, l, m, .. } => {
                let current = schematic.currents.get(&instance.name).copied().unwrap_or(0.0);
                let gm_id = if current > 0.0 {
                    let density = current / (*w as f64 * 1e-3 * *m as f64);
                    match tables.get(model, "tt").at_density(*l, density) {
                        Ok(point) => format!("{:.1}", point.gm_id),
                        Err(_) => "off the table".into(),
                    }
                } else {
                    "switch".into()
                };
                let current = if current > 0.0 { format!("{current:.2}") } else { "-".into() };
                line(format!(
                    "| {} | {} | {model} | {} | {} | {m} | {current} | {gm_id} |",
                    instance.name,
                    schematic.roles.get(&instance.name).copied().unwrap_or(""),
                    format_length(*w),
                    format_length(*l)
                ));
            }
            Element::Cap { model, w, l, m, .. } => {
                line(format!(
                    "| {} | CMFB capacitor | {model} | {} | {} | {m} | - | - |",
                    instance.name,
                    format_length(*w),
                    format_length(*l)
                ));
            }
            Element::Cell { .. } => {}
        }
    }
    line(String::new());
    let caps: Vec<String> = sizing.cap_ff.iter().map(|(section, ff)| format!("{ff:.2} fF at {section}")).collect();
    line(format!(
        "One half unit of cap_cmim is {} x {}, {} by the kit's area and perimeter coefficients.",
        format_length(sizing.sizes.cap_half.0),
        format_length(sizing.sizes.cap_half.1),
        caps.join(", ")
    ));
    line(String::new());

    line("## First cut".into());
    line(String::new());
    line("The square law, with k' taken from the tables at gm/ID 5 and L = 2u, against the W that the tables give for the same current and gm/ID.".into());
    line(String::new());
    line("| Unit | gm/ID, 1/V | Square-law W, um | Table W, um |".into());
    line("|---|---|---|---|".into());
    for cut in &sizing.first_cut {
        line(format!("| {} | {} | {:.2} | {:.2} |", cut.what, cut.gm_id, cut.square_law_w, cut.table_w));
    }
    line(String::new());
    line("## Predictions".into());
    line(String::new());
    line(format!(
        "From the tables at each corner's supply and temperature, with {:.1} pF of load per output, Cc and Cs in phi2, {:.0} fF of wiring and the pair's gate. The tables hold VSB = 0, so the cascodes' threshold rise over their source-bulk voltage is taken from the design inputs. They give gds at |VDS| of half the supply, which overstates the output resistance of M4 and M10 near VDS,sat, so the DC gain is left to the loop bench.",
        sizing.cload_pf, sizing.design_wiring_ff
    ));
    line(String::new());
    line("| Figure | tt | ss | ff |".into());
    line("|---|---|---|---|".into());
    let row = |name: &str, value: &dyn Fn(&Prediction) -> f64, digits: usize| {
        let cells: Vec<String> = sizing.predictions.iter().map(|p| format!("{:.*}", digits, value(p))).collect();
        format!("| {name} | {} |", cells.join(" | "))
    };
    line(row("gm of one input device, uS", &|p| p.gm1_us, 0));
    line(row("gm/ID of the input pair, 1/V", &|p| p.pair.gm_id, 1));
    line(row("load per output, pF", &|p| p.load_pf, 2));
    line(row("UGF, MHz", &|p| p.ugf_mhz, 1));
    line(row("folding-node pole, MHz", &|p| p.fold_pole_mhz, 0));
    line(row("NMOS cascode source pole, MHz", &|p| p.cascode_pole_mhz, 0));
    line(row("phase margin, deg", &|p| p.pm_deg, 1));
    line(row("supply current, uA", &|p| p.supply_ua, 1));
    line(row("trim step, mV", &|p| p.delta_mv, 3));
    line(row("sigma of the untrimmed offset, mV", &|p| p.sigma_mv, 2));
    line(row("sigma of the DAC's MSB step, mV", &|p| p.sigma_dac_mv, 3));
    line(row("sigma of the DAC's MSB step, LSB", &|p| p.sigma_dac_mv / p.delta_mv, 3));
    line(row("trim range, sigma of the offset", &|p| p.range_sigmas, 2));
    line(row("trimmed residual (step/2 + 3 sigma of the DAC), mV", &|p| p.residual_mv, 3));
    line(row("sigma of cmc - vbn_ref, mV", &|p| p.sigma_cm_mv, 2));
    line(row("input noise at 10 kHz, nV/rtHz", &|p| p.noise_nv, 1));
    if let Some(first) = sizing.predictions.first() {
        for (index, margin) in first.margins.iter().enumerate() {
            line(row(&format!("{}, V", margin.name), &|p| p.margins[index].value, 3));
        }
    }
    line(String::new());
    if let Some(first) = sizing.predictions.first() {
        line("## Spread of cmc - vbn_ref".into());
        line(String::new());
        line("Each instance's share of sigma(cmc - vbn_ref) at each corner's operating point, from the kit's mismatch coefficients: the threshold and current factor over the instance's gate area, and the one W and one L that the kit's models draw for a whole instance whatever its m, with the slope of the current against L from the tables. A current error is the group's share of its branch current times its relative error, referred to the sinks' gate through their gm/ID. The bias diodes and cascode gates that both branches share cancel; the replica's cascodes, the replica input device and the DAC bits are left out.".into());
        line(String::new());
        line("| Instance | Role | tt | ss | ff |".into());
        line("|---|---|---|---|---|".into());
        for (index, part) in first.cm_parts.iter().enumerate() {
            let cells: Vec<String> = sizing.predictions.iter().map(|p| format!("{:.3}", p.cm_parts[index].sigma_mv)).collect();
            line(format!("| {} | {} | {} |", part.device, part.role, cells.join(" | ")));
        }
        let total: Vec<String> = sizing.predictions.iter().map(|p| format!("{:.3}", p.sigma_cm_mv)).collect();
        line(format!("| root sum of squares, mV | | {} |", total.join(" | ")));
        line(String::new());
    }
    if let Some(tt) = sizing.predictions.iter().find(|p| p.corner == "tt") {
        line("## Noise at tt".into());
        line(String::new());
        line(format!(
            "Each side's devices at 10 kHz, from the tables at their operating points and {:.0} C. The input noise is the square root of twice the sum of each device's gate PSD times (gm/gm1)^2.",
            tt.temp_c
        ));
        line(String::new());
        line("| Device | W L m, um2 | flicker x W L, V^2 um^2/Hz | gamma | gm, uS |".into());
        line("|---|---|---|---|---|".into());
        for part in &tt.noise_parts {
            line(format!(
                "| {} | {:.1} | {:.4e} | {:.3} | {:.0} |",
                part.device, part.area_um2, part.flicker_wl, part.gamma, part.gm_us
            ));
        }
        line(String::new());
    }
    line(trim_seeds.to_string());
    let verdict = match check_trim(sizing) {
        Ok(()) => "met".to_string(),
        Err(e) => format!("not met: {e}"),
    };
    line(format!(
        "Trim conditions (trim range at least {} sigma at ff, residual at most {:.3} mV at ss): {verdict}.",
        sizing.range_limit_sigmas, sizing.residual_limit_mv
    ));
    let margins = sizing.predictions.iter().map(|p| (p.corner.as_str(), p.margins.as_slice()));
    let headroom = match check_headroom(margins, HEADROOM_MIN_V) {
        Ok(()) => "met".to_string(),
        Err(e) => format!("not met: {e}"),
    };
    line(format!(
        "Headroom condition (every device row of the predictions at least {HEADROOM_MIN_V} V at tt, ss and ff): {headroom}."
    ));
    line(String::new());
    let limits: Vec<String> = sizing.limits_used.iter().map(|(name, value)| format!("{name} {value}")).collect();
    line(format!("Limits read from the specification: {}.", limits.join(", ")));
    text
}

#[cfg(test)]
mod tests {
    use super::*;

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
    fn square_law_width_by_hand() {
        // gm/ID 5 gives Vov 0.4 V; 10 uA at L = 2 um with k' = 100 uA/V^2 needs W = 2 x 10 x 2 / (100 x 0.16) = 2.5 um
        assert!((square_law_w(100.0, 10.0, 2000, 5.0) - 2.5).abs() < 1e-9);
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
