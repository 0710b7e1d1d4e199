//! The block's cells from the sizing: each matched group of the schematic drawn as a cell of its own.

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};

use super::schematic::{Schematic, schematic};
use super::sizing::{self, CMFB_RATIO, Sizes};
use crate::array::{ArrayGroup, ArraySpec};
use crate::capa::CapaSpec;
use crate::circuit::{Circuit, Element};
use crate::device;
use crate::kitmodels::KitModels;
use crate::mirror::{self, MirrorSpec};
use crate::pair::{PairNets, PairSpec};

/// The p side of each differential pair of the block, in the order of the n side below.
pub const P_SIDE: [&str; 4] = ["inp", "xp", "sp", "outp"];
pub const N_SIDE: [&str; 4] = ["inn", "xn", "sn", "outn"];

/// Rows of each pair. In one ABBA row the group at the row's ends and centre has fewer neighbours on the other
/// net than the group between them, which BAAB in the second row makes up for.
const PAIR_ROWS: usize = 2;

/// The CMFB capacitors c0 to c3 of cmfb_caps. Cc+ Cs+ Cs- Cc- over its reverse shares one centroid and is its own
/// mirror image with each p-side capacitor swapped for its partner.
pub const CMFB_ROLES: [&str; 4] = ["XCCP", "XCSP", "XCSN", "XCCN"];

/// How a cell is drawn: a pair in rows, a matched array, the trim DAC's mirror or the capacitor array.
pub enum CellSpec {
    Pair(PairSpec),
    Array(ArraySpec),
    Mirror(MirrorSpec),
    Capa(CapaSpec),
}

/// One cell: how it is drawn, which schematic instance each of its groups stands for, and the block's net on each
/// of its ports.
pub struct CellPlan {
    pub name: String,
    pub spec: CellSpec,
    pub roles: Vec<(String, String)>, // (group, instance of the flat schematic)
    pub ports: BTreeMap<String, String>,
}

impl CellPlan {
    /// The device, W and L of the cell's unit; the capacitor array has none.
    pub fn unit(&self) -> Option<(device::Device, i32, i32)> {
        match &self.spec {
            CellSpec::Pair(s) => Some((s.device, s.w, s.l)),
            CellSpec::Array(s) => Some((s.device, s.w, s.l)),
            CellSpec::Mirror(s) => Some((s.device, s.w, s.l)),
            CellSpec::Capa(_) => None,
        }
    }

    /// The differential pairs, p side first.
    pub fn pairs(&self) -> Vec<(String, String)> {
        match &self.spec {
            CellSpec::Pair(s) => s.nets.pairs(),
            CellSpec::Array(s) => s.pairs.clone(),
            CellSpec::Mirror(_) => Vec::new(),
            CellSpec::Capa(s) => {
                let count = s.ratio.len();
                (0..count / 2)
                    .flat_map(|i| ["top", "bot"].map(|plate| (format!("c{i}_{plate}"), format!("c{}_{plate}", count - 1 - i))))
                    .collect()
            }
        }
    }

    /// The name that the cell's netlist gives a group's device.
    pub fn device(&self, group: &str) -> String {
        match &self.spec {
            CellSpec::Capa(_) => format!("X{}", group.to_uppercase()),
            _ => format!("XM{}", group.to_uppercase()),
        }
    }

    /// The block's net on one of the cell's ports.
    pub fn net_of(&self, port: &str) -> Result<&str> {
        match self.ports.get(port) {
            Some(net) => Ok(net),
            None => bail!("port {port} of cell {} is on no net of the block", self.name),
        }
    }
}

/// The core cells name their ports by the block's nets.
fn same_names<'a>(nets: impl IntoIterator<Item = &'a String>) -> BTreeMap<String, String> {
    nets.into_iter().map(|net| (net.clone(), net.clone())).collect()
}

/// fdota's sizes and flat schematic from its design inputs, the specification's limits and the gm/ID tables.
pub fn sized_schematic(spec: &Path, limits: &Path, tables: &Path) -> Result<(Sizes, Schematic)> {
    let (design, _, tables) = sizing::load_inputs(spec, limits, tables)?;
    let sized = sizing::size(&design, &tables, &KitModels::from_env()?)?;
    let schematic = schematic(&sized.sizes);
    Ok((sized.sizes, schematic))
}

/// The cells of the block, with W, L, m and nets taken from the schematic's own instances. The capacitor array's
/// unit is the sizing's.
pub fn plan(schematic: &Schematic, sizes: &Sizes, models: &KitModels, command: &str, kit_version: &str) -> Result<Vec<CellPlan>> {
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
        let rail = device.rail().to_string();
        let ports = same_names([&nets.a_gate, &nets.a_drain, &nets.b_gate, &nets.b_drain, &nets.source, &rail]);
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
            ports,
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
        let rail = device.rail().to_string();
        let nets = spec.groups.iter().flat_map(|g| [&g.drain, &g.gate, &g.source]).chain([&rail]);
        let ports = same_names(nets);
        let roles = instances.iter().map(|i| (group(i), i.to_string())).collect();
        Ok(CellPlan { name: name.to_string(), spec: CellSpec::Array(spec), roles, ports })
    };
    Ok(vec![
        pair("pair_in", "XM1", "XM2", PAIR_ROWS)?,
        pair("src_p", "XM4", "XM5", PAIR_ROWS)?,
        array("casc_p", &["XM6", "XM7", "XMR6"])?,
        array("casc_n", &["XM8", "XM9", "XMR8"])?,
        array("sink_n", &["XM10", "XM11", "XMR10"])?,
        array("bias_n", &["XM3", "XMB0", "XMB1", "XMB3", "XMR3"])?,
        trim_dac(schematic, sizes, command, kit_version)?,
        cmfb_caps(schematic, sizes, models, command, kit_version)?,
    ])
}

/// The DAC's bits from the LSB up and the replica's share, each a group on its own drain, beside the
/// diode-connected reference on the common gate.
fn trim_dac(schematic: &Schematic, sizes: &Sizes, command: &str, kit_version: &str) -> Result<CellPlan> {
    let name = "trim_dac";
    let mut outputs: Vec<String> = (0..sizes.bits).map(|bit| format!("XMU{bit}")).collect();
    outputs.push("XMRD".into());
    let reference = mos_of(&schematic.circuit, "XMDR")?;
    let device = device::lookup(&reference.model)?;
    let mut ratio = Vec::new();
    let mut roles = vec![("ref".to_string(), "XMDR".to_string())];
    let mut ports = BTreeMap::from([(mirror::GATE.to_string(), reference.g.clone())]);
    ports.insert(device.rail().to_string(), device.rail().to_string());
    for (index, instance) in outputs.iter().enumerate() {
        let line = mos_of(&schematic.circuit, instance)?;
        if (&line.model, line.w, line.l) != (&reference.model, reference.w, reference.l) {
            bail!("{instance} of cell {name} is not of the cell's unit {} w={} l={}", reference.model, reference.w, reference.l);
        }
        if line.g != reference.g || line.s != device.rail() || line.b != device.rail() {
            bail!("{instance} of cell {name} is not mirrored from {} with its source on {}", reference.g, device.rail());
        }
        ratio.push(line.m);
        roles.push((format!("d{index}"), instance.clone()));
        ports.insert(format!("d{index}"), line.d.clone());
    }
    if reference.d != reference.g || reference.s != device.rail() {
        bail!("XMDR of cell {name} is not a diode on {}", device.rail());
    }
    let spec = MirrorSpec {
        cell: name.into(),
        device,
        w: reference.w,
        l: reference.l,
        ratio,
        reference: reference.m,
        dummies: 1,
        command: command.to_string(),
        kit_version: kit_version.to_string(),
    };
    mirror::check(&spec).with_context(|| format!("cell {name}"))?;
    Ok(CellPlan { name: name.into(), spec: CellSpec::Mirror(spec), roles, ports })
}

/// The four CMFB capacitors in the order of CMFB_ROLES, each of the sizing's unit.
fn cmfb_caps(schematic: &Schematic, sizes: &Sizes, models: &KitModels, command: &str, kit_version: &str) -> Result<CellPlan> {
    let name = "cmfb_caps";
    let spec = CapaSpec {
        cell: name.into(),
        unit_ff: sizes.cap_unit_ff,
        ratio: CMFB_RATIO.to_vec(),
        command: command.to_string(),
        kit_version: kit_version.to_string(),
    };
    let groups = crate::capa::groups(models, spec.unit_ff, &spec.ratio).with_context(|| format!("cell {name}"))?;
    if groups.len() != CMFB_ROLES.len() {
        bail!("cell {name} holds {} capacitors, and the block has {}", groups.len(), CMFB_ROLES.len());
    }
    let mut roles = Vec::new();
    let mut ports = BTreeMap::from([("vss".to_string(), "vss".to_string())]);
    for (group, instance) in groups.iter().zip(CMFB_ROLES) {
        let Some(found) = schematic.circuit.instances.iter().find(|i| i.name == instance) else {
            bail!("{} has no instance {instance}", schematic.circuit.name);
        };
        let Element::Cap { plus, minus, .. } = &found.element else { bail!("{instance} is not a capacitor") };
        roles.push((group.name.clone(), instance.to_string()));
        ports.insert(group.top(), plus.clone());
        ports.insert(group.bottom(), minus.clone());
    }
    Ok(CellPlan { name: name.into(), spec: CellSpec::Capa(spec), roles, ports })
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

/// Model, W, L, count and the named terminals of a device; a cell instance has none.
fn device_terms(element: &Element) -> Option<(String, i32, i32, usize, Vec<(&'static str, String)>)> {
    match element {
        Element::Mos { model, d, g, s, b, w, l, m } => Some((
            model.clone(),
            *w,
            *l,
            *m,
            vec![("drain", d.clone()), ("gate", g.clone()), ("source", s.clone()), ("body", b.clone())],
        )),
        Element::Cap { model, plus, minus, w, l, m } => {
            Some((model.clone(), *w, *l, *m, vec![("top plate", plus.clone()), ("bottom plate", minus.clone())]))
        }
        Element::Cell { .. } => None,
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
        let prefix = plan.device(group);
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
        let element = |circuit: &Circuit, name: &str| -> Result<Element> {
            let found = circuit.instances.iter().find(|i| i.name == name);
            found.map(|i| i.element.clone()).with_context(|| format!("{} has no instance {name}", circuit.name))
        };
        let (Some(built), Some(want)) = (device_terms(&element(&cell, line)?), device_terms(&element(&flat, role)?)) else {
            bail!("{line} of {} or {role} of the schematic is no device", plan.name);
        };
        let map = |net: &str| -> String {
            if cell.ports.iter().any(|p| p == net) {
                plan.net_of(net).map_or_else(|_| format!("{}/{net} (no net)", plan.name), str::to_string)
            } else {
                format!("{}/{net}", plan.name)
            }
        };
        let mut compared = vec![
            ("model", built.0.clone(), want.0.clone()),
            ("w", built.1.to_string(), want.1.to_string()),
            ("l", built.2.to_string(), want.2.to_string()),
            ("m", built.3.to_string(), want.3.to_string()),
        ];
        for ((what, got), (_, expected)) in built.4.iter().zip(&want.4) {
            compared.push((what, map(got), expected.clone()));
        }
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
        let shorted = match device_terms(&instance.element) {
            Some((.., terms)) => terms.iter().all(|(_, net)| *net == terms[0].1),
            None => false,
        };
        if !shorted {
            findings.push(format!("{}: {} stands for no instance of the schematic", plan.name, instance.name));
        }
    }
    Ok(findings)
}
