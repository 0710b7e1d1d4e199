//! The fdota schematic from its sizes: core, bias, vbn_ref replica, trim DAC and switched-capacitor CMFB.

use std::collections::BTreeMap;

use super::sizing::{CMFB_RATIO, Mos, Sizes};
use crate::circuit::Circuit;
use crate::units::{format_capacitance, format_length};

/// The plan's port order, with one trim bit per DAC bit from the MSB down.
pub fn ports(bits: u32) -> Vec<String> {
    let mut ports: Vec<String> = ["inp", "inn", "outp", "outn", "vcm", "ibias", "phi1", "phi2"].map(String::from).to_vec();
    ports.extend((0..bits).rev().map(|bit| format!("trim[{bit}]")));
    ports.extend(["vdd".to_string(), "vss".to_string()]);
    ports
}

/// The arguments of the mirror command that draws the trim DAC's units: bits 0 up to the MSB, then the replica's
/// share, beside the diode-connected reference group.
pub fn trim_dac_args(s: &Sizes) -> String {
    let mut ratio: Vec<String> = (0..s.bits).map(|bit| s.bit_units(bit).to_string()).collect();
    ratio.push(s.replica_dac_units.to_string());
    format!(
        "mirror --dev {} --ratio {} --ref {} --unit-w {} --l {} --pattern auto",
        s.dac_unit.model,
        ratio.join(":"),
        s.dac_reference_units,
        format_length(s.dac_unit.w),
        format_length(s.dac_unit.l)
    )
}

/// The arguments of the capa command that draws the CMFB capacitors.
pub fn cmfb_caps_args(s: &Sizes) -> String {
    let ratio: Vec<String> = CMFB_RATIO.iter().map(|n| n.to_string()).collect();
    format!("capa --dev {} --unit {} --ratio {}", crate::capa::MODEL, format_capacitance(s.cap_unit_ff), ratio.join(":"))
}

/// The schematic and the design current of every transistor, in uA.
pub struct Schematic {
    pub circuit: Circuit,
    pub currents: BTreeMap<String, f64>,
    pub roles: BTreeMap<String, &'static str>,
}

impl Schematic {
    fn mos(&mut self, name: &str, role: &'static str, mos: Mos, nets: [&str; 4], m: usize, current: f64) {
        self.circuit.mos(name, mos.model, nets, mos.w, mos.l, m);
        self.currents.insert(name.to_string(), current);
        self.roles.insert(name.to_string(), role);
    }
}

pub fn schematic(s: &Sizes) -> Schematic {
    let circuit = Circuit { name: "fdota".into(), ports: ports(s.bits), instances: Vec::new() };
    let mut out = Schematic { circuit, currents: BTreeMap::new(), roles: BTreeMap::new() };
    let o = &mut out;
    let source_unit = s.source_unit_current();
    let branch = s.branch_unit_current;
    let k = s.source_units;

    // CORE
    o.mos("XM1", "input pair", s.pair, ["xn", "inp", "tail", "vss"], s.pair_m, s.pair_current);
    o.mos("XM2", "input pair", s.pair, ["xp", "inn", "tail", "vss"], s.pair_m, s.pair_current);
    o.mos("XM3", "tail", s.bias_unit, ["tail", "ibias", "vss", "vss"], s.tail_units, 2.0 * s.pair_current);
    o.mos("XM4", "folding source", s.source_unit, ["xp", "vbp", "vdd", "vdd"], k, s.source_current);
    o.mos("XM5", "folding source", s.source_unit, ["xn", "vbp", "vdd", "vdd"], k, s.source_current);
    o.mos("XM6", "PMOS cascode", s.cascode_p, ["outp", "vcp", "xp", "vdd"], k, branch * k as f64);
    o.mos("XM7", "PMOS cascode", s.cascode_p, ["outn", "vcp", "xn", "vdd"], k, branch * k as f64);
    o.mos("XM8", "NMOS cascode", s.cascode_n, ["outp", "vcn", "sp", "vss"], k, branch * k as f64);
    o.mos("XM9", "NMOS cascode", s.cascode_n, ["outn", "vcn", "sn", "vss"], k, branch * k as f64);
    o.mos("XM10", "CMFB sink", s.sink_unit, ["sp", "cmc", "vss", "vss"], k, branch * k as f64);
    o.mos("XM11", "CMFB sink", s.sink_unit, ["sn", "cmc", "vss", "vss"], k, branch * k as f64);

    // BIAS
    o.mos("XMB0", "ibias diode", s.bias_unit, ["ibias", "ibias", "vss", "vss"], s.ibias_units, s.ibias);
    o.mos("XMB1", "vbp pull", s.bias_unit, ["vbp", "ibias", "vss", "vss"], s.reference_pull_units, source_unit);
    o.mos("XMB2", "vbp diode", s.source_unit, ["vbp", "vbp", "vdd", "vdd"], 1, source_unit);
    o.mos("XMB3", "vcp pull", s.bias_unit, ["vcp", "ibias", "vss", "vss"], s.reference_pull_units, source_unit);
    o.mos("XMB4", "vcp diode", s.vcp_diode, ["vcp", "vcp", "vdd", "vdd"], 1, source_unit);
    o.mos("XMB5", "vcn source", s.source_unit, ["vcn", "vbp", "vdd", "vdd"], 1, source_unit);
    o.mos("XMB6", "vcn diode", s.vcn_diode, ["vcn", "vcn", "vss", "vss"], 1, source_unit);

    // VBN_REF REPLICA
    // A half output branch at r/k: M4, less the pair's share, plus the DAC's share, through M6 and M8 into M10.
    // The pair's share flows through a replica input device at vcm, so that its tail units see the tail's VDS.
    let r = s.replica_units;
    let dac_share = s.replica_dac_units as f64 * s.dac_unit_current;
    let share = r as f64 * s.pair_current / k as f64;
    let replica = r as f64 * branch + dac_share;
    o.mos("XMR4", "replica M4", s.source_unit, ["xr", "vbp", "vdd", "vdd"], r, r as f64 * source_unit);
    o.mos("XMR2", "replica input device", s.pair, ["xr", "vcm", "tr", "vss"], s.replica_pair_units, share);
    o.mos("XMR3", "replica tail", s.bias_unit, ["tr", "ibias", "vss", "vss"], s.replica_tail_units, share);
    o.mos("XMRD", "replica DAC share", s.dac_unit, ["xr", "dref", "vdd", "vdd"], s.replica_dac_units, dac_share);
    o.mos("XMR6", "replica M6", s.cascode_p, ["vbn_ref", "vcp", "xr", "vdd"], r, replica);
    o.mos("XMR8", "replica M8", s.cascode_n, ["vbn_ref", "vcn", "zr", "vss"], r, replica);
    o.mos("XMR10", "replica M10", s.sink_unit, ["zr", "vbn_ref", "vss", "vss"], r, replica);

    // TRIM DAC
    // Each bit steers its units to xp when set and to xn when clear.
    let iu = s.dac_unit_current;
    o.mos("XMDR", "DAC reference", s.dac_unit, ["dref", "dref", "vdd", "vdd"], s.dac_reference_units, s.reference_current);
    o.mos("XMDN", "DAC reference sink", s.dac_reference_sink, ["dref", "ibias", "vss", "vss"], 1, s.reference_current);
    for bit in (0..s.bits).rev() {
        let units = s.bit_units(bit);
        let (drain, trim, inverse) = (format!("u{bit}"), format!("trim[{bit}]"), format!("trimb{bit}"));
        o.mos(&format!("XMU{bit}"), "DAC bit", s.dac_unit, [&drain, "dref", "vdd", "vdd"], units, units as f64 * iu);
        o.mos(&format!("XSP{bit}"), "DAC switch to xp", s.dac_switch, ["xp", &inverse, &drain, "vdd"], 1, 0.0);
        o.mos(&format!("XSN{bit}"), "DAC switch to xn", s.dac_switch, ["xn", &trim, &drain, "vdd"], 1, 0.0);
        o.mos(&format!("XIN{bit}"), "trim inverter", s.logic_n, [&inverse, &trim, "vss", "vss"], 1, 0.0);
        o.mos(&format!("XIP{bit}"), "trim inverter", s.logic_p, [&inverse, &trim, "vdd", "vdd"], 1, 0.0);
    }

    // CMFB
    // The top plate (PLUS) faces cmc and vbn_ref; the bottom plates sit on the outputs and on vcm.
    let (w, l) = s.cap_half;
    let halves = s.cap_halves;
    o.circuit.cap("XCCP", "cap_cmim", ["cmc", "outp"], w, l, halves);
    o.circuit.cap("XCCN", "cap_cmim", ["cmc", "outn"], w, l, halves);
    o.circuit.cap("XCSP", "cap_cmim", ["csp_t", "csp_b"], w, l, halves);
    o.circuit.cap("XCSN", "cap_cmim", ["csn_t", "csn_b"], w, l, halves);
    let switches = [
        ("1", "csp_b", "vcm", "phi1", "phi1b"),
        ("2", "csp_t", "vbn_ref", "phi1", "phi1b"),
        ("3", "csn_b", "vcm", "phi1", "phi1b"),
        ("4", "csn_t", "vbn_ref", "phi1", "phi1b"),
        ("5", "csp_b", "outp", "phi2", "phi2b"),
        ("6", "csp_t", "cmc", "phi2", "phi2b"),
        ("7", "csn_b", "outn", "phi2", "phi2b"),
        ("8", "csn_t", "cmc", "phi2", "phi2b"),
    ];
    for (index, a, b, clock, inverse) in switches {
        o.mos(&format!("XT{index}N"), "CMFB switch", s.cmfb_switch_n, [a, clock, b, "vss"], 1, 0.0);
        o.mos(&format!("XT{index}P"), "CMFB switch", s.cmfb_switch_p, [a, inverse, b, "vdd"], 1, 0.0);
    }
    for phase in ["phi1", "phi2"] {
        let inverse = format!("{phase}b");
        let tag = phase.trim_start_matches("phi");
        o.mos(&format!("XK{tag}N"), "clock inverter", s.logic_n, [&inverse, phase, "vss", "vss"], 1, 0.0);
        o.mos(&format!("XK{tag}P"), "clock inverter", s.logic_p, [&inverse, phase, "vdd", "vdd"], 1, 0.0);
    }
    out
}
