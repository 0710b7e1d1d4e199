//! The ring command: a built cell placed whole inside a closed guard ring.

use std::fs;
use std::path::Path;

use anyhow::{Context, Result, anyhow, bail};
use gds21::{GdsElement, GdsLibrary, GdsStruct};

use crate::draw::Drawing;
use crate::geom::{Rect, bounding};
use crate::layers;
use crate::leaf;
use crate::placement::{Connection, Instance, Placement, Port, PortUse};
use crate::ring::{self, Kind, Surroundings};
use crate::rules::*;

/// A cell as its command built it: the placement description, every structure of its GDS and its SPICE text.
pub struct Built {
    pub placement: Placement,
    pub structs: Vec<GdsStruct>,
    pub spice: String,
    pub extent: Rect, // of everything its GDS draws
    pub nwell: Vec<Rect>,
}

fn one_line(text: String) -> String {
    text.split_whitespace().collect::<Vec<_>>().join(" ")
}

pub fn read_built(folder: &Path) -> Result<Built> {
    let json = folder.join("placement.json");
    if !json.is_file() {
        bail!("--around {} holds no built cell: there is no placement.json", folder.display());
    }
    let text = fs::read_to_string(&json).with_context(|| format!("reading {}", json.display()))?;
    let placement: Placement =
        serde_json::from_str(&text).map_err(|e| anyhow!("{} is garbled: {}", json.display(), one_line(e.to_string())))?;
    let cell = placement.cell.clone();

    let gds = folder.join(format!("{cell}.gds"));
    if !gds.is_file() {
        bail!("--around {} holds no {cell}.gds beside its placement.json", folder.display());
    }
    let library = GdsLibrary::load(&gds).map_err(|e| anyhow!("cannot read {}: {}", gds.display(), one_line(format!("{e:?}"))))?;

    let netlist = folder.join(format!("{cell}.spice"));
    let spice = fs::read_to_string(&netlist).map_err(|_| anyhow!("--around {} holds no {cell}.spice", folder.display()))?;
    if !spice.lines().any(|l| l.split_whitespace().take(2).eq([".subckt", cell.as_str()])) {
        bail!("{} has no subcircuit {cell}", netlist.display());
    }
    Built::of(placement, library, spice).with_context(|| format!("reading {}", gds.display()))
}

impl Built {
    /// A cell from its views in memory, measured as its GDS draws it.
    pub fn of(placement: Placement, library: GdsLibrary, spice: String) -> Result<Built> {
        let cell = placement.cell.clone();
        let mut extent = Vec::new();
        let mut nwell = Vec::new();
        flatten(&library, &cell, (0, 0), 0, &mut |layer, datatype, rect| {
            extent.push(rect);
            if (layer, datatype) == (layers::NWELL.number, layers::NWELL.datatype) {
                nwell.push(rect);
            }
        })?;
        let extent = bounding(&extent).ok_or_else(|| anyhow!("the GDS draws nothing in {cell}"))?;
        Ok(Built { placement, structs: library.structs, spice, extent, nwell })
    }
}

/// The extent of everything that the structure `name` draws, with the structures below it.
pub fn extent_of(library: &GdsLibrary, name: &str) -> Result<Rect> {
    let mut shapes = Vec::new();
    flatten(library, name, (0, 0), 0, &mut |_, _, rect| shapes.push(rect))?;
    bounding(&shapes).ok_or_else(|| anyhow!("the GDS draws nothing in {name}"))
}

/// Calls `visit` with the layer, datatype and extent of every shape under the structure `name`, moved by `offset`.
pub fn flatten(
    library: &GdsLibrary,
    name: &str,
    offset: (i32, i32),
    depth: usize,
    visit: &mut dyn FnMut(i16, i16, Rect),
) -> Result<()> {
    if depth > 16 {
        bail!("the GDS nests deeper than 16 levels below {name}");
    }
    let cell = library.structs.iter().find(|s| s.name == name).ok_or_else(|| anyhow!("the GDS has no cell {name}"))?;
    let points_extent =
        |points: &[gds21::GdsPoint], grow: i32| leaf::extent(points).map(|r| r.enlarged(grow, grow).shifted(offset.0, offset.1));
    for element in &cell.elems {
        match element {
            GdsElement::GdsBoundary(b) => {
                if let Some(r) = points_extent(&b.xy, 0) {
                    visit(b.layer, b.datatype, r);
                }
            }
            GdsElement::GdsPath(p) => {
                if let Some(r) = points_extent(&p.xy, (p.width.unwrap_or(0).abs() + 1) / 2) {
                    visit(p.layer, p.datatype, r);
                }
            }
            GdsElement::GdsStructRef(r) => {
                if r.strans.is_some() {
                    bail!("{name} places {} turned or mirrored, which the ring cannot measure", r.name);
                }
                flatten(library, &r.name, (offset.0 + r.xy.x, offset.1 + r.xy.y), depth + 1, visit)?;
            }
            GdsElement::GdsTextElem(_) => {}
            _ => bail!("{name} holds an array, node or box element, which the ring cannot measure"),
        }
    }
    Ok(())
}

/// The least distance from a shape inside `extent` to its edge, None without shapes.
pub fn nearest_to_edge(extent: &Rect, shapes: &[Rect]) -> Option<i32> {
    shapes.iter().map(|r| (r.x0 - extent.x0).min(extent.x1 - r.x1).min(r.y0 - extent.y0).min(extent.y1 - r.y1)).min()
}

pub struct RingSpec {
    pub cell: String,
    pub kind: Kind,
    pub gap: i32, // from the inner cell's extent to the ring's Activ
    pub command: String,
}

/// The ring cell: the inner cell at its own origin, the ring around its extent, and every port of the inner cell
/// with the ring's net added. Where the inner cell already has a port of that net, the ring becomes a second
/// piece of it.
pub fn build(spec: &RingSpec, inner: &Built) -> Result<Placement> {
    let name = &inner.placement.cell;
    if *name == spec.cell {
        bail!("the ring cell needs a name of its own; {name} is the cell inside it");
    }
    let extent = inner.extent.union(&inner.placement.bbox);
    let around = Surroundings { cell: name.clone(), nwell_gap: nearest_to_edge(&extent, &inner.nwell).map(|d| d + spec.gap) };
    ring::check_gap(spec.kind, spec.gap, &around)?;

    let mut drawing = Drawing::new();
    let inner_edge = extent.enlarged(spec.gap, spec.gap);
    let outer = ring::draw(&mut drawing, inner_edge, RING_WIDTH, spec.kind, spec.kind.net());
    if spec.kind == Kind::Nwell {
        ring::nwell_band(&mut drawing, inner_edge, RING_WIDTH);
    }

    let mut ports = inner.placement.ports.clone();
    let usage = if spec.kind == Kind::Psub { PortUse::Ground } else { PortUse::Power };
    let bottom = ring::sides(inner_edge, RING_WIDTH)[0];
    ports.push(Port { name: spec.kind.net().into(), layer: layers::METAL1.name.into(), rect: bottom, usage });
    let nets = inner.placement.port_names().into_iter().map(|p| Connection { port: p.clone(), net: p }).collect();
    let instance = Instance { name: name.clone(), cell: name.clone(), x: 0, y: 0, nets };

    let mut placement = Placement {
        cell: spec.cell.clone(),
        command: spec.command.clone(),
        kit_version: inner.placement.kit_version.clone(),
        unit_pitch: inner.placement.unit_pitch,
        units: Vec::new(),
        caps: Vec::new(),
        instances: vec![instance],
        shapes: drawing.shapes,
        ports,
        bbox: outer,
        pairs: inner.placement.pairs.clone(),
    };
    placement.normalise();
    Ok(placement)
}

/// The ring cell with the inner cell's shapes drawn in place, for the LEF's obstructions.
pub fn flattened(placement: &Placement, inner: &Built) -> Placement {
    let mut view = placement.clone();
    for instance in &placement.instances {
        for shape in &inner.placement.shapes {
            let mut moved = shape.clone();
            moved.rect = shape.rect.shifted(instance.x, instance.y);
            view.shapes.push(moved);
        }
    }
    view
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn nearest_shape_in_either_order() {
        let extent = Rect::new(0, 0, 10_000, 5_000);
        let near = Rect::new(2_000, 300, 4_000, 4_000); // 300 from the bottom
        let far = Rect::new(1_000, 1_000, 9_500, 4_000); // 500 from the right
        assert_eq!(nearest_to_edge(&extent, &[near, far]), Some(300));
        assert_eq!(nearest_to_edge(&extent, &[far, near]), Some(300));
        assert_eq!(nearest_to_edge(&extent, &[Rect::new(0, 2_000, 1_000, 3_000)]), Some(0));
        assert_eq!(nearest_to_edge(&extent, &[]), None);
    }
}
