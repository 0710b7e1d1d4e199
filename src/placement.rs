//! The placement description: one record that the netlister, the GDS writer and the LEF writer all read.

use std::collections::BTreeMap;

use serde::{Deserialize, Serialize};

use crate::geom::{Rect, bounding};

#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Terminals {
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
}

impl Terminals {
    pub fn new(d: &str, g: &str, s: &str, b: &str) -> Terminals {
        Terminals { d: d.into(), g: g.into(), s: s.into(), b: b.into() }
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Unit {
    pub name: String,
    pub group: String, // "A", "B", or "dummy"
    pub model: String,
    pub leaf: String, // cell name of the cached leaf
    pub w: i32,
    pub l: i32,
    pub column: usize,
    pub row: usize,
    pub x: i32,
    pub y: i32,
    pub nets: Terminals,
}

/// A capacitor unit: the leaf's origin at (x, y), its Metal5 plate at `plate` in the cell.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CapUnit {
    pub name: String,
    pub group: String, // "c0", "c1", ... or "dummy"
    pub model: String,
    pub leaf: String,
    pub w: i32,
    pub l: i32,
    pub column: usize,
    pub row: usize,
    pub x: i32,
    pub y: i32,
    pub plate: Rect,
    pub top: String,
    pub bottom: String,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Shape {
    pub layer: String,
    pub rect: Rect,
    #[serde(skip_serializing_if = "Option::is_none", default)]
    pub net: Option<String>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum PortUse {
    Signal,
    Ground,
    Power,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Port {
    pub name: String,
    pub layer: String, // a metal
    pub rect: Rect,
    #[serde(rename = "use")]
    pub usage: PortUse,
}

#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Connection {
    pub port: String,
    pub net: String,
}

/// A built cell placed inside this one, its origin at (x, y), with the net on each of its ports in the cell's order.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub x: i32,
    pub y: i32,
    pub nets: Vec<Connection>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Placement {
    pub cell: String,
    pub command: String,
    pub kit_version: String,
    pub unit_pitch: i32,
    pub units: Vec<Unit>,
    #[serde(skip_serializing_if = "Vec::is_empty", default)]
    pub caps: Vec<CapUnit>,
    #[serde(skip_serializing_if = "Vec::is_empty", default)]
    pub instances: Vec<Instance>,
    pub shapes: Vec<Shape>,
    pub ports: Vec<Port>,
    pub bbox: Rect,
    #[serde(skip_serializing_if = "Vec::is_empty", default)]
    pub pairs: Vec<[String; 2]>, // differential nets, p side first
}

impl Placement {
    /// Moves everything so that the cell's lower left corner is the origin.
    pub fn normalise(&mut self) {
        let Some(extent) = bounding(self.shapes.iter().map(|s| &s.rect).chain(self.caps.iter().map(|c| &c.plate))) else {
            return;
        };
        let (dx, dy) = (-extent.x0, -extent.y0);
        for unit in &mut self.units {
            unit.x += dx;
            unit.y += dy;
        }
        for cap in &mut self.caps {
            cap.x += dx;
            cap.y += dy;
            cap.plate = cap.plate.shifted(dx, dy);
        }
        for instance in &mut self.instances {
            instance.x += dx;
            instance.y += dy;
        }
        for shape in &mut self.shapes {
            shape.rect = shape.rect.shifted(dx, dy);
        }
        for port in &mut self.ports {
            port.rect = port.rect.shifted(dx, dy);
        }
        self.bbox = extent.shifted(dx, dy);
    }

    /// Port names in order, each once; a port may be drawn in several places.
    pub fn port_names(&self) -> Vec<String> {
        let mut names: Vec<String> = Vec::new();
        for port in &self.ports {
            if !names.contains(&port.name) {
                names.push(port.name.clone());
            }
        }
        names
    }

    /// Units that share model, size and nets, in the order of their first unit, dummies last.
    pub fn device_groups(&self) -> Vec<(&Unit, usize)> {
        let key = |u: &Unit| (u.model.clone(), u.w, u.l, u.nets.d.clone(), u.nets.g.clone(), u.nets.s.clone(), u.nets.b.clone());
        counted(&self.units, key, |u| &u.group)
    }

    /// Capacitor units that share model, size and plates, in the same order.
    pub fn cap_groups(&self) -> Vec<(&CapUnit, usize)> {
        let key = |c: &CapUnit| (c.model.clone(), c.w, c.l, c.top.clone(), c.bottom.clone());
        counted(&self.caps, key, |c| &c.group)
    }
}

/// Items with equal keys counted on their first item, in the order of first items, then by group with dummies last.
fn counted<'a, T, K: Ord>(items: &'a [T], key: impl Fn(&T) -> K, group: impl Fn(&T) -> &str) -> Vec<(&'a T, usize)> {
    let mut order: Vec<(&T, usize)> = Vec::new();
    let mut index: BTreeMap<K, usize> = BTreeMap::new();
    for item in items {
        match index.get(&key(item)) {
            Some(&i) => order[i].1 += 1,
            None => {
                index.insert(key(item), order.len());
                order.push((item, 1));
            }
        }
    }
    order.sort_by(|a, b| (group(a.0) == "dummy", group(a.0)).cmp(&(group(b.0) == "dummy", group(b.0))));
    order
}
