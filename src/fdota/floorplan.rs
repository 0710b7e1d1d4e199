//! fdota placed: its cells and rows of loose units stacked about one vertical axis, with tie strips, Metal5
//! supply straps, pins on the edge and the internal nets labelled, before any routing.

use std::collections::BTreeMap;

use anyhow::{Context, Result, anyhow, bail, ensure};
use gds21::{GdsElement, GdsLibrary, GdsStruct, GdsTextElem};
use serde::{Deserialize, Serialize};

use super::block::{BlockPlacement, LooseUnit};
use super::cells::CellPlan;
use crate::device::{self, Polarity};
use crate::draw::{Drawing, draw_gate, dummy_join};
use crate::geom::{Rect, bounding};
use crate::layers::{self, Layer};
use crate::leaf::{Leaf, LeafCache, LeafKey};
use crate::placement::{Instance, Placement, Port, PortUse, Shape, Terminals, Unit};
use crate::ring::{self, Kind as RingKind};
use crate::ringcell::{self, Built, RingSpec};
use crate::rules::*;
use crate::units::GRID;
use crate::views::CellViews;
use crate::{gdsout, lefout};

// FLOORPLAN RULES
const SIDE: i32 = 2_500; // widest level to the block's left and right edges
const SIDE_GAP: i32 = 2_500; // between the parts of one level, NW.b1 with a margin
const GAP: i32 = 1_300; // item edge to a tie strip
const STRAP: i32 = 1_600; // Metal5 strap over a tie strip
const TAP_IN: i32 = 1_500; // tie strips end this far from the side edges
const BAR: i32 = 1_200; // Metal5 bars at the side edges join each rail's straps
const STACK_PITCH: i32 = 10_000; // via stacks along a tie strip
const STACK_CLEAR: i32 = TRACK_SPACE; // a via stack's pads to a pin of another net, M2.b to M4.b with a margin
const PIN: i32 = 1_000;
const PIN_PITCH: i32 = 4_000; // pins along the bottom edge
pub const LATCH_UP_REACH: i32 = 20_000; // LU.b
const M1_LEAST_AREA: i64 = 90_000; // nm2, M1.d

/// The pins along the bottom, left to right, the shared vcm on the axis.
const BOTTOM_PINS: [&str; 9] = ["ibias", "trim[4]", "trim[3]", "phi1", "vcm", "phi2", "trim[2]", "trim[1]", "trim[0]"];

/// Differential pins and labels, p side first; the n side is the mirror image.
pub const PIN_PAIRS: [[&str; 2]; 3] = [["inp", "inn"], ["outp", "outn"], ["xp", "xn"]];

// PLACEMENT DESCRIPTION

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum ItemKind {
    Cell,
    Row,
}

/// The well that an item's devices sit in: n for PMOS, p for NMOS and the capacitors.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Well {
    N,
    P,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Side {
    Left,
    Right,
    Top,
    Bottom,
}

/// A structure placed in the top cell, its origin at (x, y) and its drawn extent at `bbox`.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Item {
    pub name: String,
    pub kind: ItemKind,
    pub gds: String,
    pub x: i32,
    pub y: i32,
    pub bbox: Rect,
    pub well: Well,
    pub band: bool,
    pub on_axis: bool,
}

/// One leaf of a row; a dummy has no unit.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Slot {
    pub unit: Option<String>,
    pub leaf: String,
    pub x: i32,
    pub y: i32,
    pub bbox: Rect,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Row {
    pub name: String,
    pub gds: String,
    pub slots: Vec<Slot>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Pin {
    pub name: String,
    pub layer: String,
    pub rect: Rect,
    pub side: Option<Side>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Tap {
    pub net: String,
    pub rect: Rect,
    pub psd: bool,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Strap {
    pub net: String,
    pub layer: String,
    pub rect: Rect,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Floorplan {
    pub axis: i32,
    pub bbox: Rect,
    pub items: Vec<Item>,
    pub rows: Vec<Row>,
    pub mirrored: Vec<[String; 2]>,
    pub pins: Vec<Pin>,
    pub pin_pairs: Vec<[String; 2]>,
    pub labels: Vec<Pin>,
    pub nwell: Vec<Rect>,
    pub rings: Vec<Rect>,
    pub taps: Vec<Tap>,
    pub straps: Vec<Strap>,
}

// ROWS OF LOOSE UNITS

/// A row of the block's own units, left to right. A unit of m fingers named at k places takes m / k at each.
struct RowSpec {
    name: &'static str,
    polarity: Polarity,
    units: &'static [&'static str],
}

const fn row(name: &'static str, polarity: Polarity, units: &'static [&'static str]) -> RowSpec {
    RowSpec { name, polarity, units }
}

/// Every loose unit of the block. A row of p-side units left of the axis has a partner row right of it that holds
/// their partners in mirrored order.
const ROWS: [RowSpec; 10] = [
    row("bias_p", Polarity::P, &["XMB2", "XMR4", "XMB4", "XMR4", "XMB5"]),
    row("steer_p", Polarity::P, &["XSP0", "XSP1", "XSP2", "XSP3", "XSP4"]),
    row("steer_n", Polarity::P, &["XSN4", "XSN3", "XSN2", "XSN1", "XSN0"]),
    row("bias_n", Polarity::N, &["XMR2", "XMB6", "XMDN", "XMR2"]),
    row("switch_np", Polarity::N, &["XT1N", "XT2N", "XT5N", "XT6N"]),
    row("switch_nn", Polarity::N, &["XT8N", "XT7N", "XT4N", "XT3N"]),
    row("switch_pp", Polarity::P, &["XT1P", "XT2P", "XT5P", "XT6P"]),
    row("switch_pn", Polarity::P, &["XT8P", "XT7P", "XT4P", "XT3P"]),
    row("logic_n", Polarity::N, &["XIN4", "XIN3", "XK1N", "XK2N", "XIN2", "XIN1", "XIN0"]),
    row("logic_p", Polarity::P, &["XIP4", "XIP3", "XK1P", "XK2P", "XIP2", "XIP1", "XIP0"]),
];

/// One level of the stack: a part centred on the axis (a cell instance or a row), and a pair of rows at mirrored
/// places left and right of it.
struct Level {
    centre: &'static str,
    sides: Option<(&'static str, &'static str)>,
    band: bool, // inside the NWell band
}

const fn level(centre: &'static str, sides: Option<(&'static str, &'static str)>, band: bool) -> Level {
    Level { centre, sides, band }
}

/// The stack from the vdd edge down.
const STACK: [Level; 12] = [
    level("bias_p", None, true),
    level("Xtrim_dac", None, true),
    level("Xsrc_p", Some(("steer_p", "steer_n")), true),
    level("Xcasc_p", None, true),
    level("Xpair_in", None, false),
    level("Xbias_n", None, false),
    level("bias_n", None, false),
    level("Xcasc_n", None, false),
    level("Xsink_n", None, false),
    level("Xcmfb_caps", None, false),
    level("logic_n", Some(("switch_np", "switch_nn")), false),
    level("logic_p", Some(("switch_pp", "switch_pn")), false),
];

/// The cell whose ports carry the labels of the internal nets.
const LABELS: [(&str, &str); 4] = [("xp", "Xpair_in"), ("xn", "Xpair_in"), ("cmc", "Xsink_n"), ("vbn_ref", "Xsink_n")];

/// The height at which a Metal1 shape of this width reaches M1.d's least area, at least its own.
fn least_height(shape: &Rect) -> i32 {
    let least = ((M1_LEAST_AREA + shape.width() as i64 - 1) / shape.width() as i64) as i32;
    (least.max(shape.height()) + GRID - 1) / GRID * GRID
}

/// A row drawn into a structure of its own, origin at its lower left.
struct RowDrawn {
    placement: Placement,
    slots: Vec<Slot>, // in the row's coordinates
    leaves: Vec<GdsStruct>,
}

fn leaf_of(unit: &LooseUnit, cache: &LeafCache) -> Result<Leaf> {
    let device = device::lookup(&unit.model)?;
    cache.get(&LeafKey::mos(&device, unit.w, unit.l))
}

/// The row's units side by side on their Activ's bottom edge, gate contacts above each, a dummy of the end unit's
/// size at both ends, one oxide and implant over all, and a closed body ring.
fn draw_row(spec: &RowSpec, units: &BTreeMap<String, &LooseUnit>, cache: &LeafCache) -> Result<RowDrawn> {
    let named =
        |name: &str| units.get(name).copied().ok_or_else(|| anyhow!("row {} names {name}, which is no loose unit", spec.name));
    let mut order: Vec<Option<&str>> = vec![None];
    for name in spec.units {
        let places = spec.units.iter().filter(|n| *n == name).count();
        let m = named(name)?.m;
        ensure!(m % places == 0, "{name} has m = {m}, which does not split evenly over its {places} places in row {}", spec.name);
        order.extend(std::iter::repeat_n(Some(*name), m / places));
    }
    order.push(None);
    let rail = match spec.polarity {
        Polarity::N => "vss",
        Polarity::P => "vdd",
    };

    let mut leaves: BTreeMap<String, Leaf> = BTreeMap::new();
    let mut placed = Vec::new();
    let mut cursor = 0;
    for (index, entry) in order.iter().enumerate() {
        let unit = match entry {
            Some(name) => named(name)?,
            None => named(order[if index == 0 { 1 } else { index - 1 }].expect("rows hold units"))?,
        };
        let leaf = leaf_of(unit, cache)?;
        ensure!(
            device::lookup(&unit.model)?.polarity == spec.polarity,
            "{} is a {} and cannot sit in row {}",
            unit.name,
            unit.model,
            spec.name
        );
        let (x, y) = (cursor - leaf.activ.x0, -leaf.activ.y0);
        cursor += leaf.activ.width() + UNIT_GAP;
        let nets = match entry {
            Some(_) => unit.nets.clone(),
            None => Terminals::new(rail, rail, rail, rail),
        };
        placed.push(Unit {
            name: entry.map_or(format!("dummy{index}"), str::to_string),
            group: entry.map_or("dummy".to_string(), str::to_string),
            model: unit.model.clone(),
            leaf: leaf.key.cell_name(),
            w: unit.w,
            l: unit.l,
            column: index,
            row: 0,
            x,
            y,
            nets,
        });
        leaves.insert(leaf.key.cell_name(), leaf);
    }

    let mut drawing = Drawing::new();
    let mut content = Vec::new();
    for unit in &placed {
        let leaf = &leaves[&unit.leaf];
        let (dx, dy) = (unit.x, unit.y);
        // A lone gate pad is drawn up to M1.d's least area
        let pad = draw_gate(&mut drawing, unit, leaf);
        let pad = Rect::new(pad.x0, pad.y0, pad.x1, pad.y0 + least_height(&pad));
        let (source, drain) = (leaf.source.shifted(dx, dy), leaf.drain.shifted(dx, dy));
        if unit.group == "dummy" {
            drawing.add(layers::METAL1, dummy_join(source, drain, pad), Some(rail));
        } else {
            drawing.add(layers::METAL1, pad, Some(&unit.nets.g));
            // The stripes of a narrow unit grow down to the same least area
            for (stripe, net) in [(source, &unit.nets.s), (drain, &unit.nets.d)] {
                let grown = Rect::new(stripe.x0, stripe.y1 - least_height(&stripe), stripe.x1, stripe.y1);
                drawing.add(layers::METAL1, grown, Some(net));
                content.push(grown);
            }
        }
        content.push(leaf.bbox.shifted(dx, dy));
        content.push(pad);
    }
    for layer in [layers::THICKGATEOX, layers::PSD] {
        let shapes: Vec<Rect> = placed
            .iter()
            .filter_map(|u| {
                let leaf = &leaves[&u.leaf];
                if layer == layers::PSD { leaf.psd } else { leaf.thick_oxide }.map(|r| r.shifted(u.x, u.y))
            })
            .collect();
        if let Some(extent) = bounding(&shapes) {
            drawing.add(layer, extent, None);
        }
    }
    let content = bounding(&content).expect("a row holds units");
    let kind = RingKind::body_of(spec.polarity);
    let outer = ring::draw(&mut drawing, content.enlarged(RING_GAP, RING_GAP), RING_WIDTH, kind, rail);
    if spec.polarity == Polarity::P {
        drawing.add(layers::NWELL, outer.enlarged(NWELL_OVER_TIE, NWELL_OVER_TIE), None);
    }

    let mut placement = Placement {
        cell: format!("fdota_row_{}", spec.name),
        command: String::new(),
        kit_version: String::new(),
        unit_pitch: 0,
        units: placed,
        caps: Vec::new(),
        instances: Vec::new(),
        shapes: drawing.shapes,
        ports: Vec::new(),
        bbox: outer,
        pairs: Vec::new(),
    };
    placement.normalise();
    let slots = placement
        .units
        .iter()
        .map(|u| Slot {
            unit: (u.group != "dummy").then(|| u.group.clone()),
            leaf: u.leaf.clone(),
            x: u.x,
            y: u.y,
            bbox: leaves[&u.leaf].bbox.shifted(u.x, u.y),
        })
        .collect();
    Ok(RowDrawn { placement, slots, leaves: leaves.into_values().map(|l| l.cell).collect() })
}

// LABEL-FREE COPIES

fn is_label(text: &GdsTextElem) -> bool {
    text.texttype == 2 || text.texttype == 25
}

/// Every structure of a cell's GDS with its net labels taken out, so that a port name of one cell cannot join a net
/// of another once the block is flattened.
pub fn label_free(library: &GdsLibrary) -> Vec<GdsStruct> {
    let mut structs = library.structs.clone();
    for cell in &mut structs {
        cell.elems.retain(|e| !matches!(e, GdsElement::GdsTextElem(t) if is_label(t)));
    }
    structs
}

/// Adds structures to a set, each name once; a second structure of one name must be the same.
fn gather(into: &mut Vec<GdsStruct>, structs: Vec<GdsStruct>) -> Result<()> {
    for cell in structs {
        match into.iter().find(|s| s.name == cell.name) {
            Some(known) => ensure!(known.elems == cell.elems, "two different structures are named {}", cell.name),
            None => into.push(cell),
        }
    }
    Ok(())
}

// PLACING

/// What the block is built from: the cells as drawn, pair_in's ring, the rows and the block's description.
pub struct Placed {
    pub floorplan: Floorplan,
    pub gds: GdsLibrary,
    pub lef: String,
    pub report: String,
}

struct Part {
    name: String,
    kind: ItemKind,
    gds: String,
    extent: Rect, // in the structure's own coordinates
    well: Well,
    ring: Option<Rect>, // a guard ring's outer edge, in the structure's coordinates
}

/// PMOS cells sit in NWell; NMOS cells and the capacitors on the substrate.
fn well_of(plan: &CellPlan) -> Well {
    match plan.unit() {
        Some((device, ..)) if device.polarity == Polarity::P => Well::N,
        _ => Well::P,
    }
}

/// Places the block: positions of every cell and loose unit go into `description`.
pub fn place(
    description: &mut BlockPlacement,
    plans: &[CellPlan],
    cells: &[CellViews],
    cache: &LeafCache,
    tech_lef: &str,
    wiring: &Wiring,
) -> Result<Placed> {
    let caps = (wire_cap(tech_lef, "Metal3")?, wire_cap(tech_lef, "Metal4")?);
    let mut structs: Vec<GdsStruct> = Vec::new();
    let mut parts: BTreeMap<String, Part> = BTreeMap::new();
    let mut views: BTreeMap<String, &CellViews> = BTreeMap::new();
    for (plan, cell) in plans.iter().zip(cells) {
        views.insert(format!("X{}", plan.name), cell);
    }

    // CELLS, pair_in inside its own p+ ring
    for (plan, cell) in plans.iter().zip(cells) {
        let instance = format!("X{}", plan.name);
        let mut library = cell.gds.clone();
        let (gds, ring) = if plan.name == "pair_in" {
            let inner = Built::of(cell.placement.clone(), cell.gds.clone(), cell.spice.clone())?;
            let spec = RingSpec {
                cell: "pair_in_ring".into(),
                kind: RingKind::Psub,
                gap: RingKind::Psub.default_gap(),
                command: String::new(),
            };
            let ringed = ringcell::build(&spec, &inner)?;
            library = gdsout::library(&ringed, &[], &inner.structs)?;
            ("pair_in_ring".to_string(), Some(ringed.bbox))
        } else {
            (plan.name.clone(), None)
        };
        let extent = ringcell::extent_of(&library, &gds)?;
        gather(&mut structs, label_free(&library)).with_context(|| format!("cell {}", plan.name))?;
        parts.insert(instance.clone(), Part { name: instance, kind: ItemKind::Cell, gds, extent, well: well_of(plan), ring });
    }

    // ROWS
    let units: BTreeMap<String, &LooseUnit> = description.units.iter().map(|u| (u.name.clone(), u)).collect();
    let mut rows_drawn = BTreeMap::new();
    for spec in &ROWS {
        let drawn = draw_row(spec, &units, cache)?;
        let well = if spec.polarity == Polarity::P { Well::N } else { Well::P };
        let leaves: Vec<&GdsStruct> = drawn.leaves.iter().collect();
        let library = gdsout::library(&drawn.placement, &leaves, &[])?;
        let gds = drawn.placement.cell.clone();
        let extent = ringcell::extent_of(&library, &gds)?;
        gather(&mut structs, library.structs)?;
        parts.insert(
            spec.name.to_string(),
            Part { name: format!("row_{}", spec.name), kind: ItemKind::Row, gds, extent, well, ring: None },
        );
        rows_drawn.insert(spec.name, drawn);
    }
    for unit in &description.units {
        let rows = ROWS.iter().filter(|r| r.units.contains(&unit.name.as_str())).count();
        ensure!(rows == 1, "{} sits in {rows} rows of the floorplan, not one", unit.name);
    }
    let placed_parts: Vec<&str> =
        STACK.iter().flat_map(|l| std::iter::once(l.centre).chain(l.sides.into_iter().flat_map(|(a, b)| [a, b]))).collect();
    for name in parts.keys() {
        ensure!(placed_parts.contains(&name.as_str()), "the floorplan has no place for {name}");
    }
    let part = |name: &str| parts.get(name).ok_or_else(|| anyhow!("the floorplan places {name}, which is no cell or row"));

    // STACK, from the vdd edge down
    let mut widest = 0;
    for level in &STACK {
        let mut width = part(level.centre)?.extent.width();
        if let Some((left_name, right_name)) = level.sides {
            let (left, right) = (part(left_name)?.extent, part(right_name)?.extent);
            ensure!(left.width() == right.width(), "rows {left_name} and {right_name} differ in width");
            width += 2 * (SIDE_GAP + left.width());
        }
        widest = widest.max(width);
    }
    let width = (widest + 2 * SIDE + 9) / 10 * 10;
    let axis = width / 2;
    let mut items = Vec::new();
    let mut taps = Vec::new();
    let mut top = -NWELL_OVER_TIE; // the first tie strip's top; the vdd edge is at 0
    let mut band_bottom = 0;
    let item_of = |part: &Part, x: i32, y: i32, band: bool, on_axis: bool| Item {
        name: part.name.clone(),
        kind: part.kind,
        gds: part.gds.clone(),
        x,
        y,
        bbox: part.extent.shifted(x, y),
        well: part.well,
        band,
        on_axis,
    };
    for (index, level) in STACK.iter().enumerate() {
        let above_in_band = index == 0 || STACK[index - 1].band;
        let tap = Rect::new(TAP_IN, top - RING_WIDTH, width - TAP_IN, top);
        let vdd = above_in_band && level.band;
        taps.push(Tap { net: if vdd { "vdd" } else { "vss" }.into(), rect: tap, psd: !vdd });
        let level_top = tap.y0 - GAP;

        let centre = part(level.centre)?;
        ensure!(
            (centre.extent.x0 + centre.extent.x1) % 10 == 0,
            "{} is an odd number of grid steps wide, so it has no centre on the grid",
            centre.name
        );
        let x = axis - (centre.extent.x0 + centre.extent.x1) / 2;
        let middle = item_of(centre, x, level_top - centre.extent.y1, level.band, true);
        let mut bottom = middle.bbox.y0;
        if let Some((left, right)) = level.sides {
            let (left, right) = (part(left)?, part(right)?);
            let left_x = middle.bbox.x0 - SIDE_GAP - left.extent.x1;
            let right_x = middle.bbox.x1 + SIDE_GAP - right.extent.x0;
            for (side, x) in [(left, left_x), (right, right_x)] {
                let item = item_of(side, x, level_top - side.extent.y1, level.band, false);
                bottom = bottom.min(item.bbox.y0);
                items.push(item);
            }
        }
        items.push(middle);
        if level.band {
            band_bottom = bottom;
        }
        top = bottom - GAP;
    }
    let last = Rect::new(TAP_IN, top - RING_WIDTH, width - TAP_IN, top);
    taps.push(Tap { net: "vss".into(), rect: last, psd: true });
    let bottom = last.y0 - NWELL_OVER_TIE;

    // Everything moves up so that the block's lower left corner is the origin
    let dy = -bottom;
    let height = -bottom;
    for item in &mut items {
        item.y += dy;
        item.bbox = item.bbox.shifted(0, dy);
    }
    for tap in &mut taps {
        tap.rect = tap.rect.shifted(0, dy);
    }
    let bbox = Rect::new(0, 0, width, height);
    let band = Rect::new(TAP_IN - NWELL_OVER_TIE, band_bottom + dy, width - TAP_IN + NWELL_OVER_TIE, height);

    // STRAPS over every tie strip, the edge straps being the vdd and vss pins, and bars at both sides
    let mut straps = Vec::new();
    for (index, tap) in taps.iter().enumerate() {
        let centre = tap.rect.center_y();
        let rect = if index == 0 {
            Rect::new(0, centre - STRAP / 2, width, height)
        } else if index == taps.len() - 1 {
            Rect::new(0, 0, width, centre + STRAP / 2)
        } else {
            Rect::new(0, centre - STRAP / 2, width, centre + STRAP / 2)
        };
        straps.push(Strap { net: tap.net.clone(), layer: layers::METAL5.name.into(), rect });
    }
    for net in ["vdd", "vss"] {
        let mine: Vec<Rect> = straps.iter().filter(|s| s.net == net).map(|s| s.rect).collect();
        let extent = bounding(&mine).expect("both rails have straps");
        for x0 in [0, width - BAR] {
            straps.push(Strap {
                net: net.into(),
                layer: layers::METAL5.name.into(),
                rect: Rect::new(x0, extent.y0, x0 + BAR, extent.y1),
            });
        }
    }

    // UNITS take their positions from their rows
    let mut rows = Vec::new();
    let mut mirrored_pairs = Vec::new();
    for spec in &ROWS {
        let item = items.iter().find(|i| i.name == format!("row_{}", spec.name)).expect("every row is stacked");
        let drawn = &rows_drawn[spec.name];
        let slots: Vec<Slot> = drawn
            .slots
            .iter()
            .map(|s| Slot {
                unit: s.unit.clone(),
                leaf: s.leaf.clone(),
                x: s.x + item.x,
                y: s.y + item.y,
                bbox: s.bbox.shifted(item.x, item.y),
            })
            .collect();
        rows.push(Row { name: spec.name.into(), gds: item.gds.clone(), slots });
    }
    for (left, right) in STACK.iter().filter_map(|l| l.sides) {
        let row = |name: &str| ROWS.iter().find(|r| r.name == name).expect("levels name rows");
        let (left, right) = (row(left), row(right));
        ensure!(left.units.len() == right.units.len(), "rows {} and {} hold different counts", left.name, right.name);
        for (p, n) in left.units.iter().zip(right.units.iter().rev()) {
            mirrored_pairs.push([p.to_string(), n.to_string()]);
        }
    }
    for unit in &mut description.units {
        let slot =
            rows.iter().flat_map(|r| r.slots.iter().map(move |s| (r, s))).find(|(_, s)| s.unit.as_deref() == Some(&unit.name));
        let (row, slot) = slot.expect("every loose unit has a slot");
        unit.position.x = Some(slot.x);
        unit.position.y = Some(slot.y);
        unit.leaf = Some(slot.leaf.clone());
        unit.row = Some(row.name.clone());
    }
    for instance in &mut description.cells {
        let item = items.iter().find(|i| i.name == instance.name).expect("every cell is stacked");
        instance.position.x = Some(item.x);
        instance.position.y = Some(item.y);
    }

    // PINS
    // A cell's ports move by its item's origin, and pair_in's also by its place inside the ring
    let offset_of = |instance: &str| -> Result<(i32, i32)> {
        let item = items.iter().find(|i| i.name == instance).ok_or_else(|| anyhow!("no item {instance}"))?;
        let cell = views.get(instance).ok_or_else(|| anyhow!("no cell {instance}"))?;
        let inner =
            if item.gds == cell.placement.cell { (0, 0) } else { offset_below(&structs, &item.gds, &cell.placement.cell)? };
        Ok((item.x + inner.0, item.y + inner.1))
    };
    let mut ports: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    let mut layers_of: BTreeMap<String, String> = BTreeMap::new();
    for instance in &description.cells {
        let (dx, dy) = offset_of(&instance.name)?;
        for port in &views[&instance.name].placement.ports {
            let key = format!("{}.{}", instance.name, port.name);
            ports.entry(key.clone()).or_default().push(port.rect.shifted(dx, dy));
            layers_of.entry(key).or_insert(port.layer.clone());
        }
    }
    let port_of = |instance: &str, port: &str| -> Result<(Rect, String)> {
        let key = format!("{instance}.{port}");
        let first = ports.get(&key).and_then(|p| p.first()).ok_or_else(|| anyhow!("{instance} has no port {port}"))?;
        Ok((*first, layers_of[&key].clone()))
    };
    let mut pins = Vec::new();
    let edge_pin = |name: &str, y: i32, side: Side| Pin {
        name: name.into(),
        layer: layers::METAL3.name.into(),
        rect: match side {
            Side::Left => Rect::new(0, y - PIN / 2, PIN, y - PIN / 2 + PIN),
            _ => Rect::new(width - PIN, y - PIN / 2, width, y - PIN / 2 + PIN),
        },
        side: Some(side),
    };
    for (p, n, instance) in [("inp", "inn", "Xpair_in"), ("outp", "outn", "Xcasc_n")] {
        let (rect, _) = port_of(instance, p)?;
        pins.push(edge_pin(p, rect.center_y(), Side::Left));
        pins.push(edge_pin(n, rect.center_y(), Side::Right));
    }
    for (index, name) in BOTTOM_PINS.iter().enumerate() {
        let x = axis + (index as i32 - (BOTTOM_PINS.len() as i32 - 1) / 2) * PIN_PITCH;
        pins.push(Pin {
            name: name.to_string(),
            layer: layers::METAL4.name.into(),
            rect: Rect::new(x - PIN / 2, 0, x - PIN / 2 + PIN, PIN),
            side: Some(Side::Bottom),
        });
    }
    pins.push(Pin { name: "vdd".into(), layer: layers::METAL5.name.into(), rect: straps[0].rect, side: Some(Side::Top) });
    pins.push(Pin {
        name: "vss".into(),
        layer: layers::METAL5.name.into(),
        rect: straps[taps.len() - 1].rect,
        side: Some(Side::Bottom),
    });
    let mut labels = Vec::new();
    for (net, instance) in LABELS {
        let (rect, layer) = port_of(instance, net)?;
        labels.push(Pin { name: net.into(), layer, rect, side: None });
    }

    let rings = items
        .iter()
        .filter_map(|i| parts.values().find(|p| p.name == i.name).and_then(|p| p.ring).map(|r| r.shifted(i.x, i.y)))
        .collect();
    let floorplan = Floorplan {
        axis,
        bbox,
        items,
        rows,
        mirrored: mirrored_pairs,
        pins,
        pin_pairs: PIN_PAIRS.iter().map(|[p, n]| [p.to_string(), n.to_string()]).collect(),
        labels,
        nwell: vec![band],
        rings,
        taps,
        straps,
    };
    check(&floorplan, &description.ports)?;
    let gds = draw(&description.block, &floorplan, structs)?;
    let worst = latch_up(&gds, &description.block)?;
    ensure!(
        worst.0 <= LATCH_UP_REACH,
        "N+ Activ at {} lies {:.2} um from the nearest pSD tie, beyond LU.b's {} um",
        worst.1,
        worst.0 as f64 / 1e3,
        LATCH_UP_REACH / 1000
    );
    let lef = abstract_text(&description.block, &floorplan, &gds)?;
    let report = report(description, &floorplan, &ports, caps, wiring, &worst);
    Ok(Placed { report, floorplan, gds, lef })
}

/// Where a structure places one below it.
fn offset_below(structs: &[GdsStruct], outer: &str, inner: &str) -> Result<(i32, i32)> {
    let cell = structs.iter().find(|s| s.name == outer).ok_or_else(|| anyhow!("no structure {outer}"))?;
    cell.elems
        .iter()
        .find_map(|e| match e {
            GdsElement::GdsStructRef(r) if r.name == inner => Some((r.xy.x, r.xy.y)),
            _ => None,
        })
        .ok_or_else(|| anyhow!("{outer} places no {inner}"))
}

// CHECKS

fn overlap(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

/// Overlapping or abutting, which joins two shapes of one layer.
fn touch(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

/// Refuses a floorplan whose items overlap, whose pins leave the edge or lie on the top cell's metal of another
/// net, or whose NWell band holds an item of the wrong well, naming the two parts.
pub fn check(floorplan: &Floorplan, ports: &[String]) -> Result<()> {
    let items = &floorplan.items;
    for (index, a) in items.iter().enumerate() {
        for b in &items[index + 1..] {
            ensure!(!overlap(&a.bbox, &b.bbox), "{} and {} overlap", a.name, b.name);
        }
        ensure!(floorplan.bbox.contains(&a.bbox), "{} reaches past the block's edge", a.name);
    }
    for item in items {
        let in_band = floorplan.nwell.iter().any(|w| overlap(w, &item.bbox));
        ensure!(!(item.band && item.well != Well::N), "{} holds NMOS devices and cannot sit in the NWell band", item.name);
        ensure!(!(in_band && item.well != Well::N), "{} holds NMOS devices and lies in the NWell band", item.name);
    }
    for pin in &floorplan.pins {
        let b = &floorplan.bbox;
        let on_edge = b.contains(&pin.rect)
            && match pin.side {
                Some(Side::Left) => pin.rect.x0 == b.x0,
                Some(Side::Right) => pin.rect.x1 == b.x1,
                Some(Side::Top) => pin.rect.y1 == b.y1,
                Some(Side::Bottom) => pin.rect.y0 == b.y0,
                None => false,
            };
        let side = pin.side.map_or("no".to_string(), |s| format!("{s:?}").to_lowercase());
        ensure!(on_edge, "pin {} lies off the block's {side} edge", pin.name);
    }
    for port in ports {
        ensure!(floorplan.pins.iter().any(|p| p.name == *port), "port {port} has no pin on the block's edge");
    }
    let drawn = top_drawing(floorplan)?;
    for pin in &floorplan.pins {
        layers::by_name(&pin.layer).with_context(|| format!("pin {}", pin.name))?;
        for shape in &drawn.shapes {
            let net = shape.net.as_deref().unwrap_or("no net");
            ensure!(
                !(shape.layer == pin.layer && net != pin.name && touch(&shape.rect, &pin.rect)),
                "pin {} lies on {net} {} at {:?}",
                pin.name,
                shape.layer,
                shape.rect
            );
        }
    }
    Ok(())
}

// DRAWING

/// The via stacks that tie each strip up to its strap: every STACK_PITCH from the axis, less any whose pads would
/// come within STACK_CLEAR of a pin of another net, as the bottom strip's stack on the axis would on vcm.
pub fn stacks(floorplan: &Floorplan) -> Vec<(i32, i32, String)> {
    let mut stacks = Vec::new();
    for tap in &floorplan.taps {
        let y = tap.rect.center_y();
        let reach = (tap.rect.x1 - floorplan.axis) - VIA_N_PAD;
        let count = reach / STACK_PITCH;
        for k in -count..=count {
            let x = floorplan.axis + k * STACK_PITCH;
            let keep_out = Rect::around(x, y, VIA_N_PAD, VIA_N_PAD).enlarged(STACK_CLEAR, STACK_CLEAR);
            if floorplan.pins.iter().any(|p| p.name != tap.net && overlap(&p.rect, &keep_out)) {
                continue;
            }
            stacks.push((x, y, tap.net.clone()));
        }
    }
    stacks
}

/// The top cell's own shapes: tie strips with their via stacks, straps, the NWell band and the labels' metal.
fn top_drawing(floorplan: &Floorplan) -> Result<Drawing> {
    let mut drawing = Drawing::new();
    for tap in &floorplan.taps {
        drawing.tie(tap.rect, 0, tap.psd, &tap.net);
    }
    for (x, y, net) in stacks(floorplan) {
        drawing.via1(x, y, &net);
        drawing.stack_to_metal5(x, y, &net);
    }
    for strap in &floorplan.straps {
        drawing.add(layers::by_name(&strap.layer)?, strap.rect, Some(&strap.net));
    }
    for well in &floorplan.nwell {
        drawing.add(layers::NWELL, *well, None);
    }
    for label in &floorplan.labels {
        drawing.add(layers::by_name(&label.layer)?, label.rect, Some(&label.name));
    }
    Ok(drawing)
}

fn usage(net: &str) -> PortUse {
    match net {
        "vdd" => PortUse::Power,
        "vss" => PortUse::Ground,
        _ => PortUse::Signal,
    }
}

/// The top cell as a placement: the items as instances, its own shapes and the pins.
fn top_placement(block: &str, floorplan: &Floorplan) -> Result<Placement> {
    let mut shapes = top_drawing(floorplan)?.shapes;
    for pin in &floorplan.pins {
        shapes.push(Shape { layer: pin.layer.clone(), rect: pin.rect, net: Some(pin.name.clone()) });
    }
    Ok(Placement {
        cell: block.to_string(),
        command: String::new(),
        kit_version: String::new(),
        unit_pitch: 0,
        units: Vec::new(),
        caps: Vec::new(),
        instances: floorplan
            .items
            .iter()
            .map(|i| Instance { name: i.name.clone(), cell: i.gds.clone(), x: i.x, y: i.y, nets: Vec::new() })
            .collect(),
        shapes,
        ports: floorplan
            .pins
            .iter()
            .map(|p| Port { name: p.name.clone(), layer: p.layer.clone(), rect: p.rect, usage: usage(&p.name) })
            .collect(),
        bbox: floorplan.bbox,
        pairs: Vec::new(),
    })
}

/// The block's GDS: the label-free cells and the rows below a top cell that alone carries labels.
pub fn draw(block: &str, floorplan: &Floorplan, structs: Vec<GdsStruct>) -> Result<GdsLibrary> {
    let placement = top_placement(block, floorplan)?;
    let mut library = gdsout::library(&placement, &[], &structs)?;
    let top = library.structs.iter_mut().find(|s| s.name == block).expect("the library holds its top cell");
    for label in &floorplan.labels {
        top.elems.extend(gdsout::pin(&label.layer, &label.name, &label.rect)?);
    }
    Ok(library)
}

/// The LEF: every pin, and an obstruction over the metal of each layer.
fn abstract_text(block: &str, floorplan: &Floorplan, library: &GdsLibrary) -> Result<String> {
    let placement = top_placement(block, floorplan)?;
    let mut hidden = Vec::new();
    for item in &floorplan.items {
        ringcell::flatten(library, &item.gds, (item.x, item.y), 0, &mut |number, datatype, rect| {
            if let Some(metal) = layers::ALL.iter().find(|l| l.number == number && l.datatype == datatype && l.lef.is_some()) {
                hidden.push(Shape { layer: metal.name.to_string(), rect, net: None });
            }
        })?;
    }
    lefout::abstract_with(&placement, &hidden)
}

// LATCH-UP

fn distance(x: i32, y: i32, r: &Rect) -> f64 {
    let dx = (r.x0 - x).max(0).max(x - r.x1) as f64;
    let dy = (r.y0 - y).max(0).max(y - r.y1) as f64;
    dx.hypot(dy)
}

/// The farthest that any N+ Activ in PWell lies from a pSD tie (Activ under pSD, out of every NWell, with no gate on
/// it), in nm, and where. Points of each Activ are taken every 500 nm and at its corners.
pub fn latch_up(library: &GdsLibrary, top: &str) -> Result<(i32, String)> {
    let mut shapes: BTreeMap<(i16, i16), Vec<Rect>> = BTreeMap::new();
    ringcell::flatten(library, top, (0, 0), 0, &mut |layer, datatype, rect| {
        shapes.entry((layer, datatype)).or_default().push(rect);
    })?;
    let on = |layer: Layer| shapes.get(&(layer.number, layer.datatype)).cloned().unwrap_or_default();
    let (activ, psd, nwell, poly) = (on(layers::ACTIV), on(layers::PSD), on(layers::NWELL), on(layers::GATPOLY));
    let inside = |r: &Rect, of: &[Rect]| of.iter().any(|o| o.contains(r));
    let touches = |r: &Rect, of: &[Rect]| of.iter().any(|o| overlap(o, r));
    let ties: Vec<Rect> =
        activ.iter().filter(|a| inside(a, &psd) && !touches(a, &nwell) && !touches(a, &poly)).copied().collect();
    let mut worst = (0, String::from("nowhere"));
    for a in activ.iter().filter(|a| !touches(a, &psd) && !touches(a, &nwell)) {
        let steps = |from: i32, to: i32| {
            let count = ((to - from) / 500).max(1);
            (0..=count).map(move |k| from + (to - from) * k / count)
        };
        for x in steps(a.x0, a.x1) {
            for y in steps(a.y0, a.y1) {
                let nearest = ties.iter().map(|t| distance(x, y, t)).fold(f64::INFINITY, f64::min);
                if nearest.is_infinite() {
                    bail!("the block has no pSD tie, so no N+ Activ can keep within LU.b's reach");
                }
                if nearest.ceil() as i32 > worst.0 {
                    worst = (nearest.ceil() as i32, format!("({:.2}, {:.2}) um", x as f64 / 1e3, y as f64 / 1e3));
                }
            }
        }
    }
    Ok(worst)
}

// CRITICAL NETS

/// The nets whose capacitance moves a figure, with the sizing's wiring on each (None where it assumes none).
pub const CRITICAL: [&str; 8] = ["xp", "xn", "sp", "sn", "cmc", "tail", "outp", "outn"];

/// The wiring that the sizing assumes on the outputs, the folding nodes and the cascode sources, in fF.
pub struct Wiring {
    pub output_ff: f64,
    pub fold_ff: f64,
    pub cascode_ff: f64,
}

/// Capacitance per um of a wire of the kit's least width on one metal, from its technology LEF.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct WireCap {
    pub width_um: f64,
    pub area_pf_um2: f64,
    pub edge_pf_um: f64,
}

impl WireCap {
    pub fn ff_per_um(&self) -> f64 {
        (self.area_pf_um2 * self.width_um + 2.0 * self.edge_pf_um) * 1e3
    }
}

/// WIDTH, CAPACITANCE CPERSQDIST and EDGECAPACITANCE of a routing layer of a technology LEF.
pub fn wire_cap(lef: &str, layer: &str) -> Result<WireCap> {
    let start = lef
        .lines()
        .position(|l| l.split_whitespace().eq(["LAYER", layer]))
        .ok_or_else(|| anyhow!("the LEF has no layer {layer}"))?;
    let mut found = (None, None, None);
    for line in lef.lines().skip(start + 1) {
        let words: Vec<&str> = line.split_whitespace().filter(|w| *w != ";").collect();
        let number = |index: usize| -> Result<f64> {
            words
                .get(index)
                .and_then(|w| w.trim_end_matches(';').parse().ok())
                .ok_or_else(|| anyhow!("unreadable line in layer {layer}: {}", line.trim()))
        };
        match words.as_slice() {
            ["END", name] if *name == layer => break,
            ["WIDTH", _] if found.0.is_none() => found.0 = Some(number(1)?),
            ["CAPACITANCE", "CPERSQDIST", _] => found.1 = Some(number(2)?),
            ["EDGECAPACITANCE", _] => found.2 = Some(number(1)?),
            _ => {}
        }
    }
    match found {
        (Some(width_um), Some(area_pf_um2), Some(edge_pf_um)) => Ok(WireCap { width_um, area_pf_um2, edge_pf_um }),
        _ => bail!("layer {layer} of the LEF lacks its WIDTH, CPERSQDIST or EDGECAPACITANCE"),
    }
}

/// Half the perimeter of the smallest box that touches every pin, in nm.
pub fn half_perimeter(pins: &[Rect]) -> i32 {
    let span = |low: fn(&Rect) -> i32, high: fn(&Rect) -> i32| {
        let reach = pins.iter().map(low).max().unwrap_or(0) - pins.iter().map(high).min().unwrap_or(0);
        reach.max(0)
    };
    span(|r| r.x0, |r| r.x1) + span(|r| r.y0, |r| r.y1)
}

/// Every pin of a net in the placed block: the ports of the cells on it, the loose units' leaves with a terminal on
/// it and its pins on the edge.
fn net_pins(net: &str, description: &BlockPlacement, floorplan: &Floorplan, ports: &BTreeMap<String, Vec<Rect>>) -> Vec<Rect> {
    let mut pins = Vec::new();
    for instance in &description.cells {
        for connection in instance.nets.iter().filter(|c| c.net == net) {
            pins.extend(ports.get(&format!("{}.{}", instance.name, connection.port)).into_iter().flatten());
        }
    }
    for unit in &description.units {
        let n = &unit.nets;
        if [&n.d, &n.g, &n.s].iter().any(|t| *t == net) {
            let slots = floorplan.rows.iter().flat_map(|r| &r.slots).filter(|s| s.unit.as_deref() == Some(&unit.name));
            pins.extend(slots.map(|s| s.bbox));
        }
    }
    pins.extend(floorplan.pins.iter().filter(|p| p.name == net).map(|p| p.rect));
    pins
}

fn um(nm: i32) -> String {
    format!("{:.2}", nm as f64 / 1e3)
}

/// The floorplan's report: the block's size, the stack and the critical nets against the sizing's wiring.
pub fn report(
    description: &BlockPlacement,
    floorplan: &Floorplan,
    ports: &BTreeMap<String, Vec<Rect>>,
    caps: (WireCap, WireCap),
    wiring: &Wiring,
    reach: &(i32, String),
) -> String {
    let b = floorplan.bbox;
    let area = b.area() as f64 / 1e6;
    let mut text = format!(
        "# fdota floorplan\n\nWritten by `{}` from the block's placement description; do not edit.\n\n",
        description.command
    );
    text += &format!(
        "The placed block is {} um wide and {} um tall, {:.0} um2 ({:.4} mm2). Its cells and rows are stacked about \
         the axis at x = {} um, PMOS in one NWell band under vdd. The N+ Activ farthest from a pSD tie lies {} um \
         from it, at {} (LU.b allows {} um).\n\n",
        um(b.width()),
        um(b.height()),
        area,
        area / 1e6,
        um(floorplan.axis),
        um(reach.0),
        reach.1,
        LATCH_UP_REACH / 1000
    );
    text += "| Item | Structure | Lower left, um | Width x height, um | Well |\n|---|---|---|---|---|\n";
    for item in &floorplan.items {
        let well = match (item.well, item.band) {
            (Well::N, true) => "NWell band",
            (Well::N, false) => "own NWell",
            (Well::P, _) => "substrate",
        };
        text += &format!(
            "| {} | {} | {}, {} | {} x {} | {} |\n",
            item.name,
            item.gds,
            um(item.bbox.x0),
            um(item.bbox.y0),
            um(item.bbox.width()),
            um(item.bbox.height()),
            well
        );
    }
    let (m3, m4) = (caps.0.ff_per_um(), caps.1.ff_per_um());
    text += &format!(
        "\n## Critical nets\n\nThe half-perimeter is that of the smallest box that touches every pin of the net: the \
         cells' ports, the leaves of the loose units with a terminal on it and its pins on the edge. A wire of the \
         kit's least width takes {m3:.4} fF/um on Metal3 and {m4:.4} fF/um on Metal4 (CPERSQDIST x width + 2 x \
         EDGECAPACITANCE of the kit's technology LEF). The sizing's estimate of each net's wiring is given beside \
         it; on the outputs it holds the drain junctions too. cmc is held by Cc+ and Cc- (800 fF) and no prediction \
         of the sizing reads its wiring or the tail's, which the extracted block will show.\n\n"
    );
    text +=
        "| Net | Pins | Half-perimeter, um | On Metal3, fF | On Metal4, fF | Sizing's wiring, fF |\n|---|---|---|---|---|---|\n";
    for net in CRITICAL {
        let pins = net_pins(net, description, floorplan, ports);
        let length = half_perimeter(&pins) as f64 / 1e3;
        let assumed = match net {
            "outp" | "outn" => format!("{:.0}", wiring.output_ff),
            "xp" | "xn" => format!("{:.0}", wiring.fold_ff),
            "sp" | "sn" => format!("{:.0}", wiring.cascode_ff),
            _ => "none".to_string(),
        };
        text += &format!("| {net} | {} | {length:.1} | {:.1} | {:.1} | {assumed} |\n", pins.len(), length * m3, length * m4);
    }
    text
}
