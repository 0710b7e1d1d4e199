//! fdota as one block: its cells and loose units on the block's nets, and the netlist written from them.

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{Context, Result, bail, ensure};
use serde::{Deserialize, Serialize};

use super::cells::{CellPlan, CellSpec};
use super::schematic::Schematic;
use crate::circuit::{Circuit, Element};
use crate::kitmodels::KitModels;
use crate::leaf::{LeafCache, LeafKey};
use crate::placement::{Connection, Placement, Terminals};
use crate::{array, capa, gdsout, lefout, mirror, pair, spice};

pub const TITLE: &str = "fdota written by pattern-tiler from its placement description";

/// A cell's views, as its own command writes them.
pub struct BuiltCell {
    pub placement: Placement,
    pub spice: String,
    pub lef: String,
    pub gds: gds21::GdsLibrary,
    pub report: Option<String>,
}

/// Draws every cell of the plan from the kit's leaves.
pub fn build_cells(plans: &[CellPlan], cache: &LeafCache, models: &KitModels) -> Result<Vec<BuiltCell>> {
    let mut built = Vec::new();
    for plan in plans {
        let cell = build_cell(plan, cache, models).with_context(|| format!("cell {}", plan.name))?;
        built.push(cell);
    }
    Ok(built)
}

fn build_cell(plan: &CellPlan, cache: &LeafCache, models: &KitModels) -> Result<BuiltCell> {
    if let CellSpec::Capa(spec) = &plan.spec {
        let groups = capa::groups(models, spec.unit_ff, &spec.ratio)?;
        let mut leaves = BTreeMap::new();
        for side in groups.iter().map(|g| g.side) {
            leaves.insert(side, cache.get_cap(&LeafKey::cmim(side, side))?);
        }
        let built = capa::build(spec, &groups, &leaves)?;
        let placement = built.placement;
        let cells: Vec<&gds21::GdsStruct> = leaves.values().map(|l| &l.cell).collect();
        return Ok(BuiltCell {
            spice: spice::subcircuit(&placement),
            lef: lefout::abstract_with(&placement, &built.plates)?,
            gds: gdsout::library(&placement, &cells, &[])?,
            report: Some(capa::report(spec, &groups, models, &placement)),
            placement,
        });
    }
    let (device, w, l) = plan.unit().context("no unit device")?;
    let leaf = cache.get(&LeafKey::mos(&device, w, l))?;
    let placement = match &plan.spec {
        CellSpec::Pair(spec) => pair::build(spec, &leaf)?,
        CellSpec::Array(spec) => array::build(spec, &leaf)?,
        CellSpec::Mirror(spec) => mirror::build(spec, &leaf)?,
        CellSpec::Capa(_) => unreachable!(),
    };
    Ok(BuiltCell {
        spice: spice::subcircuit(&placement),
        lef: lefout::abstract_text(&placement)?,
        gds: gdsout::library(&placement, &[&leaf.cell], &[])?,
        report: None,
        placement,
    })
}

// PLACEMENT DESCRIPTION

/// Where a cell or a unit sits; empty until the block is placed.
#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Position {
    pub x: Option<i32>,
    pub y: Option<i32>,
}

/// A device of a cell and the role of the sizing that it stands for.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Role {
    pub device: String,
    pub role: String,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellInstance {
    pub name: String,
    pub cell: String,
    #[serde(flatten)]
    pub position: Position,
    pub nets: Vec<Connection>,
    pub roles: Vec<Role>,
}

/// A device that matches nothing in particular, drawn by the block itself.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct LooseUnit {
    pub name: String,
    pub role: String,
    pub model: String,
    pub w: i32,
    pub l: i32,
    pub m: usize,
    pub nets: Terminals,
    #[serde(flatten)]
    pub position: Position,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct BlockPlacement {
    pub block: String,
    pub command: String,
    pub kit_version: String,
    pub ports: Vec<String>,
    pub cells: Vec<CellInstance>,
    pub units: Vec<LooseUnit>,
}

/// The role of a flat schematic instance: its name without the leading X.
pub fn role_of(instance: &str) -> &str {
    instance.strip_prefix('X').unwrap_or(instance)
}

/// The block's description: each cell as an instance on the block's nets, and every device of the flat schematic
/// that no cell holds as a loose unit. Each device of the schematic is held once.
pub fn describe(
    schematic: &Schematic,
    plans: &[CellPlan],
    built: &[BuiltCell],
    command: &str,
    kit_version: &str,
) -> Result<BlockPlacement> {
    let flat = &schematic.circuit;
    let mut held: BTreeMap<&str, String> = BTreeMap::new();
    let mut cells = Vec::new();
    for (plan, cell) in plans.iter().zip(built) {
        let netlist = Circuit::parse(&cell.spice).with_context(|| format!("reading cell {}", plan.name))?;
        let nets = netlist
            .ports
            .iter()
            .map(|port| Ok(Connection { port: port.clone(), net: plan.net_of(port)?.to_string() }))
            .collect::<Result<Vec<_>>>()?;
        let mut roles = Vec::new();
        for (group, instance) in &plan.roles {
            let device = plan.device(group);
            ensure!(
                netlist.instances.iter().any(|i| i.name == device),
                "cell {} has no device {device} for {instance}",
                plan.name
            );
            ensure!(flat.instances.iter().any(|i| i.name == *instance), "the schematic has no {instance}");
            if let Some(other) = held.insert(instance, plan.name.clone()) {
                bail!("{instance} is held by both {other} and {}", plan.name);
            }
            roles.push(Role { device, role: role_of(instance).to_string() });
        }
        cells.push(CellInstance {
            name: format!("X{}", plan.name),
            cell: plan.name.clone(),
            position: Position::default(),
            nets,
            roles,
        });
    }

    let mut units = Vec::new();
    for instance in flat.instances.iter().filter(|i| !held.contains_key(i.name.as_str())) {
        let Element::Mos { model, d, g, s, b, w, l, m } = &instance.element else {
            bail!("{} is held by no cell, and the block draws only transistors as loose units", instance.name);
        };
        let role = schematic.roles.get(&instance.name).copied().unwrap_or("");
        units.push(LooseUnit {
            name: instance.name.clone(),
            role: role.to_string(),
            model: model.clone(),
            w: *w,
            l: *l,
            m: *m,
            nets: Terminals::new(d, g, s, b),
            position: Position::default(),
        });
    }
    Ok(BlockPlacement {
        block: flat.name.clone(),
        command: command.to_string(),
        kit_version: kit_version.to_string(),
        ports: flat.ports.clone(),
        cells,
        units,
    })
}

// NETLIST

/// The block's netlist: each cell's own subcircuit as its view gives it, then the block instancing the cells and
/// its loose units. `cells` holds each cell's netlist by cell name.
pub fn netlist(description: &BlockPlacement, cells: &BTreeMap<String, String>) -> Result<String> {
    let mut text = format!("* {TITLE}\n");
    let mut top = Circuit { name: description.block.clone(), ports: description.ports.clone(), instances: Vec::new() };
    let mut seen = BTreeSet::new();
    for instance in &description.cells {
        if !seen.insert(&instance.cell) {
            bail!("cell {} is listed twice in the block", instance.cell);
        }
        let view = cells.get(&instance.cell).with_context(|| format!("cell {} has no netlist", instance.cell))?;
        let cell = Circuit::parse(view).with_context(|| format!("reading cell {}", instance.cell))?;
        ensure!(cell.name == instance.cell, "the netlist of cell {} is of {}", instance.cell, cell.name);
        for connection in &instance.nets {
            ensure!(
                cell.ports.contains(&connection.port),
                "{} connects {} to {}, which is no port of {}",
                instance.name,
                connection.net,
                connection.port,
                instance.cell
            );
        }
        let mut nets = Vec::new();
        for port in &cell.ports {
            let found: Vec<&Connection> = instance.nets.iter().filter(|c| c.port == *port).collect();
            let [connection] = found.as_slice() else {
                bail!("{} gives port {port} of {} {} nets, not one", instance.name, instance.cell, found.len());
            };
            nets.push(connection.net.clone());
        }
        for role in &instance.roles {
            ensure!(
                cell.instances.iter().any(|i| i.name == role.device),
                "{} gives {} to {}, which is no device of {}",
                instance.name,
                role.role,
                role.device,
                instance.cell
            );
        }
        text.push_str(view);
        top.cell(&instance.name, &instance.cell, nets);
    }
    for unit in &description.units {
        let n = &unit.nets;
        top.mos(&unit.name, &unit.model, [&n.d, &n.g, &n.s, &n.b], unit.w, unit.l, unit.m);
    }
    let names: Vec<&str> = top.instances.iter().map(|i| i.name.as_str()).collect();
    if let Some(twice) = names.iter().enumerate().find(|(i, name)| names[..*i].contains(name)) {
        bail!("{} is listed twice in the block", twice.1);
    }
    let block = top.spice(TITLE);
    text.push_str(block.split_once('\n').map_or("", |(_, rest)| rest));
    Ok(text)
}

/// Each role against its instance path inside the block, in lower case as ngspice names it. A bench puts its own
/// instance of the block in front (xdut.).
pub fn devices_tsv(description: &BlockPlacement) -> Result<String> {
    let mut rows: Vec<(String, String)> = Vec::new();
    for instance in &description.cells {
        for role in &instance.roles {
            rows.push((role.role.clone(), format!("{}.{}", instance.name, role.device).to_lowercase()));
        }
    }
    for unit in &description.units {
        rows.push((role_of(&unit.name).to_string(), unit.name.to_lowercase()));
    }
    let mut seen = BTreeSet::new();
    for (role, _) in &rows {
        ensure!(seen.insert(role.clone()), "role {role} stands twice in the block");
    }
    let mut text =
        format!("# Written by pattern-tiler from the placement description of {}; do not edit.\nrole\tpath\n", description.block);
    for (role, path) in rows {
        text.push_str(&format!("{role}\t{path}\n"));
    }
    Ok(text)
}

// FLATTENING

/// Every subcircuit of a netlist, by name.
pub fn subcircuits(text: &str) -> Result<BTreeMap<String, Circuit>> {
    let mut found = BTreeMap::new();
    let mut current = String::new();
    for line in text.lines() {
        let word = line.split_whitespace().next().unwrap_or("").to_lowercase();
        if word == ".subckt" {
            ensure!(current.trim().is_empty(), "a .subckt inside another: {line}");
            current = format!("{line}\n");
        } else if word == ".ends" {
            current.push_str(line);
            current.push('\n');
            let circuit = Circuit::parse(&current)?;
            if found.contains_key(&circuit.name) {
                bail!("subcircuit {} is defined twice", circuit.name);
            }
            found.insert(circuit.name.clone(), circuit);
            current.clear();
        } else if !current.is_empty() {
            current.push_str(line);
            current.push('\n');
        } else if !(word.is_empty() || word.starts_with('*')) {
            bail!("a line outside every subcircuit: {line}");
        }
    }
    ensure!(current.is_empty(), "the last subcircuit has no .ends");
    Ok(found)
}

/// One subcircuit of a netlist with every cell instance replaced by its devices. A device inside an instance is
/// named by its path (XSINK_N.XM10), and a net inside it that is no port by the path of the net.
pub fn flatten(text: &str, top: &str) -> Result<Circuit> {
    let all = subcircuits(text)?;
    let circuit = all.get(top).with_context(|| format!("the netlist has no subcircuit {top}"))?;
    let mut flat = Circuit { name: circuit.name.clone(), ports: circuit.ports.clone(), instances: Vec::new() };
    inline(&all, circuit, "", &BTreeMap::new(), &mut flat, 0)?;
    Ok(flat)
}

fn inline(
    all: &BTreeMap<String, Circuit>,
    circuit: &Circuit,
    prefix: &str,
    outer: &BTreeMap<String, String>,
    flat: &mut Circuit,
    depth: usize,
) -> Result<()> {
    ensure!(depth < 16, "subcircuit {} instances itself", circuit.name);
    let net = |name: &String| -> String {
        match outer.get(name) {
            Some(mapped) => mapped.clone(),
            None if prefix.is_empty() => name.clone(),
            None => format!("{prefix}{name}"),
        }
    };
    for instance in &circuit.instances {
        let name = format!("{prefix}{}", instance.name);
        let element = match &instance.element {
            Element::Mos { model, d, g, s, b, w, l, m } => {
                Element::Mos { model: model.clone(), d: net(d), g: net(g), s: net(s), b: net(b), w: *w, l: *l, m: *m }
            }
            Element::Cap { model, plus, minus, w, l, m } => {
                Element::Cap { model: model.clone(), plus: net(plus), minus: net(minus), w: *w, l: *l, m: *m }
            }
            Element::Cell { cell, nets } => {
                let inner = all.get(cell).with_context(|| format!("{name} is an instance of {cell}, which is not defined"))?;
                ensure!(
                    inner.ports.len() == nets.len(),
                    "{name} gives {} nets to the {} ports of {cell}",
                    nets.len(),
                    inner.ports.len()
                );
                let map = inner.ports.iter().cloned().zip(nets.iter().map(&net)).collect();
                inline(all, inner, &format!("{name}."), &map, flat, depth + 1)?;
                continue;
            }
        };
        flat.instances.push(crate::circuit::Instance { name, element });
    }
    Ok(())
}
