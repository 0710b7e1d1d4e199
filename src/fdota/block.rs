//! fdota as one block: its cells and loose units on the block's nets, and the netlist written from them.

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{Context, Result, bail, ensure};
use serde::{Deserialize, Serialize};

use super::cells::{CellPlan, CellSpec};
use super::floorplan::Floorplan;
use super::schematic::Schematic;
use crate::circuit::{Circuit, Element};
use crate::kitmodels::KitModels;
use crate::leaf::{LeafCache, LeafKey};
use crate::placement::{Connection, Terminals};
use crate::views::CellViews;
use crate::{array, mirror, pair};

pub const TITLE: &str = "fdota written by pattern-tiler from its placement description";

/// Draws every cell of the plan from the kit's leaves.
pub fn build_cells(plans: &[CellPlan], cache: &LeafCache, models: &KitModels) -> Result<Vec<CellViews>> {
    plans.iter().map(|plan| build_cell(plan, cache, models).with_context(|| format!("cell {}", plan.name))).collect()
}

fn build_cell(plan: &CellPlan, cache: &LeafCache, models: &KitModels) -> Result<CellViews> {
    let (device, w, l) = match (&plan.spec, plan.unit()) {
        (CellSpec::Capa(spec), _) => return CellViews::capa(spec, cache, models),
        (_, Some(unit)) => unit,
        (_, None) => bail!("no unit device"),
    };
    let leaf = cache.get(&LeafKey::mos(&device, w, l))?;
    let placement = match &plan.spec {
        CellSpec::Pair(spec) => pair::build(spec, &leaf)?,
        CellSpec::Array(spec) => array::build(spec, &leaf)?,
        CellSpec::Mirror(spec) => mirror::build(spec, &leaf)?,
        CellSpec::Capa(_) => unreachable!("drawn above"),
    };
    CellViews::of_leaf(placement, &leaf)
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
    #[serde(skip_serializing_if = "Option::is_none", default)]
    pub leaf: Option<String>,
    #[serde(skip_serializing_if = "Option::is_none", default)]
    pub row: Option<String>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct BlockPlacement {
    pub block: String,
    pub command: String,
    pub kit_version: String,
    pub ports: Vec<String>,
    pub cells: Vec<CellInstance>,
    pub units: Vec<LooseUnit>,
    #[serde(skip_serializing_if = "Option::is_none", default)]
    pub floorplan: Option<Floorplan>,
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
    built: &[CellViews],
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
        let role = schematic.roles.get(&instance.name).with_context(|| format!("{} has no role", instance.name))?;
        units.push(LooseUnit {
            name: instance.name.clone(),
            role: role.to_string(),
            model: model.clone(),
            w: *w,
            l: *l,
            m: *m,
            nets: Terminals::new(d, g, s, b),
            position: Position::default(),
            leaf: None,
            row: None,
        });
    }
    Ok(BlockPlacement {
        block: flat.name.clone(),
        command: command.to_string(),
        kit_version: kit_version.to_string(),
        ports: flat.ports.clone(),
        cells,
        units,
        floorplan: None,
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
    text.push_str(&top.body());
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
