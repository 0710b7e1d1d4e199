//! The block's core cells from the sizing: each matched group of the schematic drawn as a cell of its own.

use std::path::Path;

use anyhow::{Context, Result, bail};

use super::schematic::{Schematic, schematic};
use super::sizing;
use crate::array::{ArrayGroup, ArraySpec};
use crate::circuit::{Circuit, Element};
use crate::device;
use crate::kitmodels::KitModels;
use crate::pair::{PairNets, PairSpec};

/// The p side of each differential pair of the block, in the order of the n side below.
pub const P_SIDE: [&str; 4] = ["inp", "xp", "sp", "outp"];
pub const N_SIDE: [&str; 4] = ["inn", "xn", "sn", "outn"];

/// Rows of each pair. In one ABBA row the group at the row's ends and centre has fewer neighbours on the other
/// net than the group between them, which BAAB in the second row makes up for.
const PAIR_ROWS: usize = 2;

/// How a core cell is drawn: a pair in rows, or a matched array.
pub enum CellSpec {
    Pair(PairSpec),
    Array(ArraySpec),
}

/// One core cell: how it is drawn, and which schematic instance each of its groups stands for.
pub struct CellPlan {
    pub name: String,
    pub spec: CellSpec,
    pub roles: Vec<(String, String)>, // (group, instance of the flat schematic)
}

impl CellPlan {
    /// The device, W and L of the cell's unit.
    pub fn unit(&self) -> (device::Device, i32, i32) {
        match &self.spec {
            CellSpec::Pair(s) => (s.device, s.w, s.l),
            CellSpec::Array(s) => (s.device, s.w, s.l),
        }
    }

    /// The differential pairs, p side first.
    pub fn pairs(&self) -> Vec<(String, String)> {
        match &self.spec {
            CellSpec::Pair(s) => s.nets.pairs(),
            CellSpec::Array(s) => s.pairs.clone(),
        }
    }

    /// The block's net on each of the cell's ports. The core cells name their ports by the block's nets.
    pub fn net_of<'a>(&self, port: &'a str) -> &'a str {
        port
    }
}

/// fdota's schematic from its design inputs, the specification's limits and the gm/ID tables.
pub fn sized_schematic(spec: &Path, limits: &Path, tables: &Path) -> Result<Schematic> {
    let (design, _, tables) = sizing::load_inputs(spec, limits, tables)?;
    let sized = sizing::size(&design, &tables, &KitModels::from_env()?)?;
    Ok(schematic(&sized.sizes))
}

/// The cells that `cells fdota` builds, with W, L, m and nets taken from the schematic's own instances.
pub fn plan(schematic: &Schematic, command: &str, kit_version: &str) -> Result<Vec<CellPlan>> {
    let pair = |name: &str, a: &str, b: &str, rows: usize| -> Result<CellPlan> {
        let (a_mos, b_mos) = (mos_of(&schematic.circuit, a)?, mos_of(&schematic.circuit, b)?);
        let key = |m: &MosLine| (m.model.clone(), m.w, m.l, m.m, m.s.clone(), m.b.clone());
        if key(&a_mos) != key(&b_mos) {
            bail!("{a} and {b} of cell {name} differ in size, count, source or body, so they make no matched pair");
        }
        let p_side =
            [&a_mos.g, &a_mos.d, &b_mos.g, &b_mos.d].into_iter().filter(|net| P_SIDE.contains(&net.as_str())).cloned().collect();
        let nets = PairNets {
            a_gate: a_mos.g.clone(),
            a_drain: a_mos.d.clone(),
            b_gate: b_mos.g.clone(),
            b_drain: b_mos.d.clone(),
            source: a_mos.s.clone(),
            p_side,
        };
        for (p, n) in nets.pairs() {
            let known = P_SIDE.iter().zip(N_SIDE).any(|(kp, kn)| *kp == p && kn == n);
            if !known {
                bail!("cell {name} pairs {p} with {n}, which is no differential pair of the block");
            }
        }
        let device = device::lookup(&a_mos.model)?;
        if a_mos.b != device.rail() {
            bail!("{a} has its body on {}, and cell {name} ties bodies to {}", a_mos.b, device.rail());
        }
        let spec = PairSpec {
            cell: name.to_string(),
            device,
            w: a_mos.w,
            l: a_mos.l,
            m: a_mos.m,
            rows,
            pattern: "ABBA".into(),
            dummies: 1,
            nets,
            command: command.to_string(),
            kit_version: kit_version.to_string(),
        };
        Ok(CellPlan {
            name: name.to_string(),
            spec: CellSpec::Pair(spec),
            roles: vec![("A".into(), a.into()), ("B".into(), b.into())],
        })
    };
    let array = |name: &str, instances: &[&str]| -> Result<CellPlan> {
        let lines = instances.iter().map(|i| mos_of(&schematic.circuit, i)).collect::<Result<Vec<_>>>()?;
        let first = &lines[0];
        let device = device::lookup(&first.model)?;
        for (instance, line) in instances.iter().zip(&lines) {
            if (&line.model, line.w, line.l) != (&first.model, first.w, first.l) {
                bail!("{instance} of cell {name} is not of the cell's unit {} w={} l={}", first.model, first.w, first.l);
            }
            if line.b != device.rail() {
                bail!("{instance} has its body on {}, and cell {name} ties bodies to {}", line.b, device.rail());
            }
        }
        let ones: Vec<&str> = instances.iter().zip(&lines).filter(|(_, l)| l.m == 1).map(|(i, _)| *i).collect();
        if ones.len() > 1 {
            bail!(
                "cell {name} would hold {} one-unit groups ({}), and only one can sit on the centre",
                ones.len(),
                ones.join(", ")
            );
        }
        // Groups take the schematic's names without XM, so the cell's devices carry the schematic's names
        let group = |instance: &str| instance.trim_start_matches("XM").to_lowercase();
        let groups: Vec<ArrayGroup> = instances
            .iter()
            .zip(&lines)
            .map(|(i, l)| ArrayGroup { name: group(i), drain: l.d.clone(), gate: l.g.clone(), source: l.s.clone(), count: l.m })
            .collect();
        let on_terminal = |net: &str| groups.iter().any(|g| g.drain == net || g.source == net);
        let pairs = P_SIDE
            .iter()
            .zip(N_SIDE)
            .filter(|(p, n)| on_terminal(p) && on_terminal(n))
            .map(|(p, n)| (p.to_string(), n.to_string()))
            .collect();
        let spec = ArraySpec {
            cell: name.to_string(),
            device,
            w: first.w,
            l: first.l,
            groups,
            pairs,
            dummies: 1,
            command: command.to_string(),
            kit_version: kit_version.to_string(),
        };
        crate::array::check(&spec).with_context(|| format!("cell {name}"))?;
        let roles = instances.iter().map(|i| (group(i), i.to_string())).collect();
        Ok(CellPlan { name: name.to_string(), spec: CellSpec::Array(spec), roles })
    };
    Ok(vec![
        pair("pair_in", "XM1", "XM2", PAIR_ROWS)?,
        pair("src_p", "XM4", "XM5", PAIR_ROWS)?,
        array("casc_p", &["XM6", "XM7", "XMR6"])?,
        array("casc_n", &["XM8", "XM9", "XMR8"])?,
        array("sink_n", &["XM10", "XM11", "XMR10"])?,
        array("bias_n", &["XM3", "XMB0", "XMB1", "XMB3", "XMR3"])?,
    ])
}

/// A MOS instance of a circuit by name, with its terminals.
pub struct MosLine {
    pub model: String,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    pub w: i32,
    pub l: i32,
    pub m: usize,
}

fn mos_of(circuit: &Circuit, name: &str) -> Result<MosLine> {
    let instance =
        circuit.instances.iter().find(|i| i.name == name).with_context(|| format!("{} has no instance {name}", circuit.name))?;
    match &instance.element {
        Element::Mos { model, d, g, s, b, w, l, m } => {
            Ok(MosLine { model: model.clone(), d: d.clone(), g: g.clone(), s: s.clone(), b: b.clone(), w: *w, l: *l, m: *m })
        }
        _ => bail!("{name} of {} is not a MOS device", circuit.name),
    }
}

/// Compares each group of a built cell, through the cell's port map, with the flat schematic's instance of the same
/// role: model, W, L, count and the net on every terminal. Gives one line per difference; a netlist that cannot be
/// read, or a group or instance that is not found, is an error.
pub fn role_findings(plan: &CellPlan, cell_text: &str, flat_text: &str) -> Result<Vec<String>> {
    let cell = Circuit::parse(cell_text).with_context(|| format!("reading cell {}", plan.name))?;
    let flat = Circuit::parse(flat_text).context("reading the flat schematic")?;
    if cell.name != plan.name {
        bail!("the cell netlist is of {}, not {}", cell.name, plan.name);
    }
    let mut findings = Vec::new();
    let mut claimed: Vec<&str> = Vec::new();
    for (group, role) in &plan.roles {
        let prefix = format!("XM{}", group.to_uppercase());
        let lines: Vec<&str> = cell
            .instances
            .iter()
            .map(|i| i.name.as_str())
            .filter(|name| name.strip_prefix(&prefix).is_some_and(|rest| rest.chars().all(|c| c.is_ascii_digit())))
            .collect();
        claimed.extend(&lines);
        let [line] = lines.as_slice() else {
            findings.push(format!("{}: group {group} is drawn as {} devices, not one", plan.name, lines.len()));
            continue;
        };
        let built = mos_of(&cell, line)?;
        let want = mos_of(&flat, role)?;
        let map = |net: &str| -> String {
            if cell.ports.iter().any(|p| p == net) { plan.net_of(net).to_string() } else { format!("{}/{net}", plan.name) }
        };
        let compared = [
            ("model", built.model.clone(), want.model.clone()),
            ("w", built.w.to_string(), want.w.to_string()),
            ("l", built.l.to_string(), want.l.to_string()),
            ("m", built.m.to_string(), want.m.to_string()),
            ("drain", map(&built.d), want.d.clone()),
            ("gate", map(&built.g), want.g.clone()),
            ("source", map(&built.s), want.s.clone()),
            ("body", map(&built.b), want.b.clone()),
        ];
        for (what, got, expected) in compared {
            if got != expected {
                findings
                    .push(format!("{}: {line} ({role}) has {what} {got}, and {role} of the schematic has {expected}", plan.name));
            }
        }
    }
    for instance in &cell.instances {
        if claimed.contains(&instance.name.as_str()) {
            continue;
        }
        let shorted = match &instance.element {
            Element::Mos { d, g, s, b, .. } => d == g && g == s && s == b,
            _ => false,
        };
        if !shorted {
            findings.push(format!("{}: {} stands for no instance of the schematic", plan.name, instance.name));
        }
    }
    Ok(findings)
}
