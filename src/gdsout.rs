//! The GDS of a cell: its leaves as they came from the cache, placed, with the drawn shapes and port labels.

use std::collections::BTreeMap;

use anyhow::Result;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem};

use crate::geom::Rect;
use crate::layers::{self, Layer};
use crate::placement::Placement;

fn boundary(layer: Layer, r: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.number,
        datatype: layer.datatype,
        xy: GdsPoint::vec(&[(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)]),
        ..Default::default()
    })
}

fn label(layer: Layer, text: &str, x: i32, y: i32) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: text.to_string(),
        layer: layer.number,
        texttype: layer.datatype,
        xy: GdsPoint::new(x, y),
        ..Default::default()
    })
}

/// A labelled pin: the shape on the metal's pin layer with the net's name at its centre.
pub fn pin(metal: &str, name: &str, rect: &Rect) -> Result<[GdsElement; 2]> {
    let layer = layers::pin_of(layers::by_name(metal)?)?;
    Ok([boundary(layer, rect), label(layer, name, rect.center_x(), rect.center_y())])
}

/// Every library and structure carries the same date, the Unix epoch, so that a cell built twice is the same file.
fn fixed_dates() -> GdsDateTimes {
    let epoch = chrono::DateTime::UNIX_EPOCH.naive_utc();
    GdsDateTimes { modified: epoch, accessed: epoch }
}

/// The cell's library: its leaves, the built cells that it places (`cells`, with everything below them), and its
/// own structure with the drawn shapes and a labelled pin for every port.
pub fn library(placement: &Placement, leaves: &[&GdsStruct], cells: &[GdsStruct]) -> Result<GdsLibrary> {
    let mut library = GdsLibrary::new("pattern_tiler");
    let by_name: BTreeMap<String, &GdsStruct> = leaves.iter().map(|l| (l.name.clone(), *l)).collect();
    for leaf in by_name.values() {
        library.structs.push((*leaf).clone());
    }
    for cell in cells {
        anyhow::ensure!(library.structs.iter().all(|s| s.name != cell.name), "two cells are named {}", cell.name);
        library.structs.push(cell.clone());
    }
    for instance in &placement.instances {
        anyhow::ensure!(
            library.structs.iter().any(|s| s.name == instance.cell),
            "no cell {} for {}",
            instance.cell,
            instance.name
        );
    }

    let mut top = GdsStruct::new(placement.cell.clone());
    for unit in &placement.units {
        anyhow::ensure!(by_name.contains_key(&unit.leaf), "no leaf {} for unit {}", unit.leaf, unit.name);
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: unit.leaf.clone(),
            xy: GdsPoint::new(unit.x, unit.y),
            ..Default::default()
        }));
    }
    for cap in &placement.caps {
        anyhow::ensure!(by_name.contains_key(&cap.leaf), "no leaf {} for unit {}", cap.leaf, cap.name);
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: cap.leaf.clone(),
            xy: GdsPoint::new(cap.x, cap.y),
            ..Default::default()
        }));
    }
    for instance in &placement.instances {
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.clone(),
            xy: GdsPoint::new(instance.x, instance.y),
            ..Default::default()
        }));
    }
    for shape in &placement.shapes {
        top.elems.push(boundary(layers::by_name(&shape.layer)?, &shape.rect));
    }
    for port in &placement.ports {
        top.elems.extend(pin(&port.layer, &port.name, &port.rect)?);
    }
    library.structs.push(top);
    library.dates = fixed_dates();
    for cell in &mut library.structs {
        cell.dates = fixed_dates();
    }
    Ok(library)
}
