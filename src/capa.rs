//! The capa command: matched cap_cmim capacitors in a two-row common-centroid array inside a ring of dummies.

use std::collections::BTreeMap;

use anyhow::{Result, bail, ensure};

use crate::draw::Drawing;
use crate::geom::{Rect, snap};
use crate::kitmodels::KitModels;
use crate::layers;
use crate::leaf::CapLeaf;
use crate::pair;
use crate::placement::{CapUnit, Placement, Port, PortUse, Shape};
use crate::rules::*;
use crate::units::{GRID, format_length};

pub const MODEL: &str = "cap_cmim";
pub const MAX_UNITS: usize = 64;
pub const MIN_SIDE: i32 = 1140; // the PCell's Wmin and Lmin
const RAIL: &str = "vss";
const SIDE_STEP: i32 = 2 * GRID;

// Tab offsets from a unit's centre. The two TopMetal1 tabs of a column keep TM1.b between them, and each Metal5 tab
// stays clear of the islands under the TopVia1s.
const TOP_TAB: i32 = 1700;
const BOTTOM_TAB: i32 = 500;
const BOTTOM_TAB_WIDTH: i32 = 500;
const TAB_INTO_PLATE: i32 = 1000;
const LEVEL_PITCH: i32 = 800; // Metal2 levels in the channel
const CHANNEL_MARGIN: i32 = 2000; // from a row's Metal5 to the nearest level, TM1.b against the far plate
const JOG_PITCH: i32 = 800;
const JOG_CLEARANCE: i32 = 3600; // from the first active column's centre to the first jog

pub struct CapaSpec {
    pub cell: String,
    pub unit_ff: f64,
    pub ratio: Vec<usize>,
    pub command: String,
    pub kit_version: String,
}

/// One capacitor of the array: `units` of the ratio, drawn as `drawn` squares of `side`.
#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub name: String,
    pub units: usize,
    pub drawn: usize,
    pub side: i32,
    pub ff_each: f64, // at cap_typ
}

impl Group {
    pub fn top(&self) -> String {
        format!("{}_top", self.name)
    }

    pub fn bottom(&self) -> String {
        format!("{}_bot", self.name)
    }

    pub fn ff(&self) -> f64 {
        self.drawn as f64 * self.ff_each
    }
}

/// Capacitance of a w by l cap_cmim from the kit's area and perimeter coefficients at one cap section.
pub fn capacitance(kit: &KitModels, section: &str, w: i32, l: i32) -> f64 {
    let (w, l) = (w as f64 * 1e-3, l as f64 * 1e-3);
    kit.mim_area(section) * w * l + kit.mim_perimeter_ff_um * 2.0 * (w + l)
}

/// The side of the square cap_cmim, an even number of grid steps, whose capacitance at cap_typ is nearest `ff`.
/// On an odd number of steps the PCell cannot centre its TopMetal1 and vias on the MIM, and they lie 2.5 nm off.
pub fn side_for(kit: &KitModels, ff: f64) -> Result<i32> {
    ensure!(ff.is_finite() && ff > 0.0, "a capacitance of {ff} fF cannot be drawn");
    let (area, perimeter) = (kit.mim_area("cap_typ"), kit.mim_perimeter_ff_um);
    let side_um = (-4.0 * perimeter + ((4.0 * perimeter).powi(2) + 4.0 * area * ff).sqrt()) / (2.0 * area);
    let near = (side_um * 1e3 / SIDE_STEP as f64).floor() as i32 * SIDE_STEP;
    let side = [near, near + SIDE_STEP]
        .into_iter()
        .min_by(|a, b| {
            (capacitance(kit, "cap_typ", *a, *a) - ff).abs().total_cmp(&(capacitance(kit, "cap_typ", *b, *b) - ff).abs())
        })
        .unwrap_or(near);
    ensure!(
        side >= MIN_SIDE,
        "{ff} fF needs a cap_cmim of {} square, below the PCell's minimum of {}",
        format_length(side.max(GRID)),
        format_length(MIN_SIDE)
    );
    let drawn = capacitance(kit, "cap_typ", side, side);
    ensure!((drawn / ff - 1.0).abs() <= 0.01, "a {} square gives {drawn:.2} fF, more than 1% from {ff} fF", format_length(side));
    Ok(side)
}

/// The capacitors of a ratio. A one-unit capacitor is drawn as two half units, so that it can share the centroid;
/// larger ones are drawn as whole units, an even number of them.
pub fn groups(kit: &KitModels, unit_ff: f64, ratio: &[usize]) -> Result<Vec<Group>> {
    ensure!(ratio.len() >= 2, "a capacitor array matches at least two capacitors, and the ratio has {}", ratio.len());
    ensure!(!ratio.contains(&0), "a capacitor of zero units has nothing to draw");
    let total: usize = ratio.iter().sum();
    ensure!(total <= MAX_UNITS, "{total} units is more than the {MAX_UNITS} that one capacitor array takes");
    if let Some(odd) = ratio.iter().find(|n| **n > 1 && *n % 2 == 1) {
        bail!("a capacitor of {odd} units cannot share the centroid in two rows; give 1 or an even number of units");
    }
    let (half, whole) = (unit_ff / 2.0, unit_ff);
    let mut found = Vec::new();
    for (index, units) in ratio.iter().enumerate() {
        let (drawn, ff) = if *units == 1 { (2, half) } else { (*units, whole) };
        let side = side_for(kit, ff)?;
        found.push(Group {
            name: format!("c{index}"),
            units: *units,
            drawn,
            side,
            ff_each: capacitance(kit, "cap_typ", side, side),
        });
    }
    Ok(found)
}

/// The top row's groups from left to right; the lower row is its reverse, so every group shares the centroid and
/// the array is its own mirror image with each group swapped for its partner (the group as far from the other end).
pub fn top_row(groups: &[Group]) -> Vec<usize> {
    groups.iter().enumerate().flat_map(|(index, group)| std::iter::repeat_n(index, group.drawn / 2)).collect()
}

/// Where a position among `count` lies: left of the axis, right of it, or on it. A group's ports take its place
/// among the groups, and a unit's tabs its column.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Left,
    Axis,
    Right,
}

pub fn side_of(index: usize, count: usize) -> Side {
    match (2 * index + 1).cmp(&count) {
        std::cmp::Ordering::Less => Side::Left,
        std::cmp::Ordering::Equal => Side::Axis,
        std::cmp::Ordering::Greater => Side::Right,
    }
}

/// Metal2 levels of the channel from the top down: for each pair of partners and each plate, the left group's
/// track, the pair's port level and the right group's track; then the middle group's tracks. Each track holds its
/// group left of the axis and the group's partner right of it, so both nets of a pair have the same neighbours.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Level {
    Track(usize, bool), // group left of the axis, top plate
    Port(usize, bool),  // the left group of the pair
}

fn levels(count: usize) -> Vec<Level> {
    let mut order = Vec::new();
    for group in 0..count / 2 {
        for plate in [true, false] {
            order.extend([Level::Track(group, plate), Level::Port(group, plate), Level::Track(count - 1 - group, plate)]);
        }
    }
    if count % 2 == 1 {
        order.extend([Level::Track(count / 2, true), Level::Track(count / 2, false)]);
    }
    order
}

/// A built array: its placement and the leaves' plates, which the LEF needs among its obstructions.
pub struct Built {
    pub placement: Placement,
    pub plates: Vec<Shape>,
}

pub fn build(spec: &CapaSpec, groups: &[Group], leaves: &BTreeMap<i32, CapLeaf>) -> Result<Built> {
    let leaf_of = |side: i32| leaves.get(&side).ok_or_else(|| anyhow::anyhow!("no cap_cmim leaf of {}", format_length(side)));
    let count = groups.len();
    let top = top_row(groups);
    let dummy_side = groups.iter().map(|g| g.side).min().expect("at least two groups");

    // SLOTS: every unit centred in a square slot of the largest side, plates PLATE_GAP apart
    let widest = groups.iter().map(|g| g.side).max().expect("at least two groups");
    let tab_span = 2 * (TOP_TAB + TOPMETAL1_WIDTH / 2) + TOPMETAL1_WIDTH;
    let pitch = ((widest + 2 * MIM_PLATE + PLATE_GAP).max(tab_span) + 9) / 10 * 10;
    let columns = top.len() + 2;
    let axis_twice = (columns as i32 - 1) * pitch + widest; // x + mirror(x), in MIM coordinates
    ensure!(axis_twice % (2 * GRID) == 0, "the array's axis falls off the grid");
    let axis = axis_twice / 2;
    let mirror = |x: i32| axis_twice - x;
    let partner = |group: usize| count - 1 - group;
    let side_of_column = |column: usize| side_of(column, columns);
    let origin_x = |column: usize, side: i32| -> i32 {
        let centred = |c: usize| c as i32 * pitch + snap((widest - side) / 2, GRID);
        match side_of_column(column) {
            Side::Right => mirror(centred(columns - 1 - column)) - side,
            _ => centred(column),
        }
    };

    // ROWS: dummies, the lower row, the channel, the upper row, dummies
    let order = levels(count);
    let channel = 2 * CHANNEL_MARGIN + (order.len() as i32 - 1) * LEVEL_PITCH;
    let lower_y = pitch;
    let upper_y = lower_y + widest + 2 * MIM_PLATE + channel;
    let row_y = [0, lower_y, upper_y, upper_y + pitch];
    let level_y = |level: Level| -> i32 {
        let index = order.iter().position(|l| *l == level).expect("a level of the array") as i32;
        upper_y - MIM_PLATE - CHANNEL_MARGIN - index * LEVEL_PITCH
    };

    // UNITS
    let mut caps = Vec::new();
    for (row, y) in row_y.iter().enumerate() {
        for column in 0..columns {
            let active = (row == 1 || row == 2) && column > 0 && column < columns - 1;
            let group = if !active {
                None
            } else if row == 2 {
                Some(top[column - 1])
            } else {
                Some(top[top.len() - column])
            };
            let side = group.map_or(dummy_side, |g| groups[g].side);
            let leaf = leaf_of(side)?;
            let (x, y) = (origin_x(column, side), y + snap((widest - side) / 2, GRID));
            let (name, top_net, bottom_net) = match group {
                Some(g) => (groups[g].name.clone(), groups[g].top(), groups[g].bottom()),
                None => ("dummy".to_string(), RAIL.to_string(), RAIL.to_string()),
            };
            caps.push(CapUnit {
                name: format!("u{row}_{column}"),
                group: name,
                model: MODEL.to_string(),
                leaf: leaf.key.cell_name(),
                w: side,
                l: side,
                column,
                row,
                x,
                y,
                plate: leaf.bottom.shifted(x, y),
                top: top_net,
                bottom: bottom_net,
            });
        }
    }

    let mut drawing = Drawing::new();
    let mut plates = Vec::new();
    for cap in &caps {
        let leaf = leaf_of(cap.w)?;
        plates.push(Shape { layer: layers::METAL5.name.into(), rect: cap.plate, net: Some(cap.bottom.clone()) });
        plates.push(Shape {
            layer: layers::TOPMETAL1.name.into(),
            rect: leaf.top.shifted(cap.x, cap.y),
            net: Some(cap.top.clone()),
        });
    }

    // TABS: each unit drops a TopMetal1 and a Metal5 tab into the channel, at its plate's track on its side
    let mut spans: BTreeMap<(usize, bool, bool), Vec<i32>> = BTreeMap::new(); // (group, top plate, right): x of each stack
    for cap in caps.iter().filter(|c| c.group != "dummy") {
        let leaf = leaf_of(cap.w)?;
        let group = groups.iter().position(|g| g.name == cap.group).expect("a group of the array");
        let upper = cap.row == 2;
        let centre = snap(cap.w / 2, GRID);
        let sign = if upper { -1 } else { 1 };
        for (is_top, offset) in [(true, TOP_TAB), (false, BOTTOM_TAB)] {
            let local = centre + sign * offset;
            let x = match side_of_column(cap.column) {
                Side::Right => cap.x + cap.w - local,
                _ => cap.x + local,
            };
            let right = side_of_column(cap.column) == Side::Right;
            let y = level_y(Level::Track(if right { partner(group) } else { group }, is_top));
            let net = if is_top { cap.top.as_str() } else { cap.bottom.as_str() };
            if is_top {
                let plate = leaf.top.shifted(cap.x, cap.y);
                if x - TOPMETAL1_WIDTH / 2 < plate.x0 || x + TOPMETAL1_WIDTH / 2 > plate.x1 {
                    bail!(
                        "a {} square is too narrow for the TopMetal1 tabs of its top plate; give a larger unit",
                        format_length(cap.w)
                    );
                }
                let reach = if upper { plate.y0 + TAB_INTO_PLATE } else { plate.y1 - TAB_INTO_PLATE };
                let tab = Rect::new(x - TOPMETAL1_WIDTH / 2, y, x + TOPMETAL1_WIDTH / 2, reach);
                drawing.add(layers::TOPMETAL1, tab.union(&Rect::around(x, y, TOPMETAL1_WIDTH, TOPMETAL1_WIDTH)), Some(net));
                drawing.topvia1(x, y, net);
            } else {
                let reach = if upper { cap.plate.y0 + TAB_INTO_PLATE } else { cap.plate.y1 - TAB_INTO_PLATE };
                let end = if upper { y - VIA_N_PAD / 2 } else { y + VIA_N_PAD / 2 };
                drawing.add(layers::METAL5, Rect::new(x - BOTTOM_TAB_WIDTH / 2, end, x + BOTTOM_TAB_WIDTH / 2, reach), Some(net));
            }
            drawing.stack_to_metal5(x, y, net);
            spans.entry((group, is_top, right)).or_default().push(x);
        }
    }

    // JOGS AND PORT PIECES: a left net climbs from its port level to its track on Metal3, its partner mirrored
    let first_active = origin_x(1, widest) + snap(widest / 2, GRID);
    let left_nets: Vec<(usize, bool)> = (0..count / 2).flat_map(|g| [(g, true), (g, false)]).collect();
    let jog_x = |index: usize| first_active - JOG_CLEARANCE - index as i32 * JOG_PITCH;
    let edge = (caps.iter().map(|c| c.plate.x0).min().expect("units")).min(jog_x(left_nets.len().max(1) - 1) - VIA_N_PAD);
    let mut ports = Vec::new();
    let mut pieces: BTreeMap<(usize, bool), Rect> = BTreeMap::new();
    for (index, &(group, is_top)) in left_nets.iter().enumerate() {
        let port_y = level_y(Level::Port(group, is_top));
        let track_y = level_y(Level::Track(group, is_top));
        for (net_group, x) in [(group, jog_x(index)), (partner(group), mirror(jog_x(index)))] {
            let net = if is_top { groups[net_group].top() } else { groups[net_group].bottom() };
            drawing.add(layers::METAL3, Rect::new(x - SPINE_WIDTH / 2, port_y, x + SPINE_WIDTH / 2, track_y), Some(&net));
            for y in [port_y, track_y] {
                drawing.via2(x, y, &net);
            }
            spans.entry((net_group, is_top, net_group != group)).or_default().push(x);
            let piece = if net_group == group {
                Rect::new(edge, port_y - TRACK_WIDTH / 2, x + VIA_N_PAD / 2 + METAL_EXTEND, port_y + TRACK_WIDTH / 2)
            } else {
                Rect::new(mirror(edge), port_y - TRACK_WIDTH / 2, x - VIA_N_PAD / 2 - METAL_EXTEND, port_y + TRACK_WIDTH / 2)
            };
            drawing.add(layers::METAL2, piece, Some(&net));
            pieces.insert((net_group, is_top), piece);
        }
    }

    // TRACKS: a pair's nets swap tracks at the axis, the middle group keeps one
    let band = |group: usize, is_top: bool| {
        let y = level_y(Level::Track(group, is_top));
        Rect::new(0, y - TRACK_WIDTH / 2, 0, y + TRACK_WIDTH / 2)
    };
    let reach = |keys: &[(usize, bool, bool)]| -> (i32, i32) {
        let xs: Vec<i32> = keys.iter().flat_map(|key| spans.get(key).into_iter().flatten().copied()).collect();
        let (low, high) = (xs.iter().min().expect("a via"), xs.iter().max().expect("a via"));
        (low - VIA_N_PAD / 2 - METAL_EXTEND, high + VIA_N_PAD / 2 + METAL_EXTEND)
    };
    let mut tracks: BTreeMap<(usize, bool), Rect> = BTreeMap::new();
    for &(group, is_top) in &left_nets {
        let (p, n) = (group, partner(group));
        let net = |g: usize| if is_top { groups[g].top() } else { groups[g].bottom() };
        let (x0, _) = reach(&[(p, is_top, false), (n, is_top, false)]);
        let (_, x1) = reach(&[(p, is_top, true), (n, is_top, true)]);
        ensure!(x0 + x1 == axis_twice, "the tracks of {} and {} are not mirror images", net(p), net(n));
        pair::crossover(&mut drawing, axis, &net(p), &net(n), band(p, is_top), band(n, is_top), x0, x1);
    }
    if count % 2 == 1 {
        let middle = count / 2;
        for is_top in [true, false] {
            let (x0, x1) = reach(&[(middle, is_top, false), (middle, is_top, true)]);
            let track = Rect::new(x0, band(middle, is_top).y0, x1, band(middle, is_top).y1);
            let net = if is_top { groups[middle].top() } else { groups[middle].bottom() };
            drawing.add(layers::METAL2, track, Some(&net));
            tracks.insert((middle, is_top), track);
        }
    }
    for (index, group) in groups.iter().enumerate() {
        for (is_top, net) in [(true, group.top()), (false, group.bottom())] {
            let rect = match side_of(index, count) {
                Side::Axis => tracks[&(index, is_top)],
                _ => pieces[&(index, is_top)],
            };
            ports.push(Port { name: net, layer: layers::METAL2.name.into(), rect, usage: PortUse::Signal });
        }
    }

    // DUMMY RING: Metal5 across every gap between neighbouring dummies, with a TopVia1 under a TopMetal1 bridge that
    // puts each top plate on vss; across the channel Metal5 alone
    let at = |row: usize, column: usize| caps.iter().find(|c| c.row == row && c.column == column).expect("a unit");
    let mut neighbours = Vec::new();
    for row in [0, 3] {
        neighbours.extend((0..columns - 1).map(|c| (at(row, c), at(row, c + 1), true)));
    }
    for column in [0, columns - 1] {
        neighbours.extend((0..3).map(|r| (at(r, column), at(r + 1, column), r != 1)));
    }
    for (first, second, bridged) in neighbours {
        let across_x = first.row == second.row;
        let (a, b) = (first.plate, second.plate);
        let gap = if across_x {
            Rect::new(a.x1, a.y0.max(b.y0), b.x0, a.y1.min(b.y1))
        } else {
            Rect::new(a.x0.max(b.x0), a.y1, a.x1.min(b.x1), b.y0)
        };
        drawing.add(layers::METAL5, gap, Some(RAIL));
        if !bridged {
            continue;
        }
        let (top_a, top_b) =
            (leaf_of(first.w)?.top.shifted(first.x, first.y), leaf_of(second.w)?.top.shifted(second.x, second.y));
        let (x, y) = (snap(gap.center_x(), GRID), snap(gap.center_y(), GRID));
        let bridge = if across_x {
            Rect::new(top_a.x1 - TAB_INTO_PLATE, y - TOPMETAL1_WIDTH / 2, top_b.x0 + TAB_INTO_PLATE, y + TOPMETAL1_WIDTH / 2)
        } else {
            Rect::new(x - TOPMETAL1_WIDTH / 2, top_a.y1 - TAB_INTO_PLATE, x + TOPMETAL1_WIDTH / 2, top_b.y0 + TAB_INTO_PLATE)
        };
        drawing.add(layers::TOPMETAL1, bridge, Some(RAIL));
        drawing.add(layers::TOPVIA1, Rect::around(x, y, TOPVIA1, TOPVIA1), Some(RAIL));
    }

    // VSS PORT: stacks from the lower dummy row, in the plate margins on either side of the axis
    let bottom_row: Vec<&CapUnit> = (0..columns).map(|c| at(0, c)).collect();
    let near_axis = bottom_row.iter().filter(|c| 2 * c.plate.x1 <= axis_twice).map(|c| c.plate.x1).max().expect("a left dummy");
    let stack_x = near_axis + PLATE_GAP / 2 - VIA_N_PAD;
    let stack_y = snap((bottom_row[0].plate.y0 + bottom_row[0].plate.center_y()) / 2, GRID);
    for x in [stack_x, mirror(stack_x)] {
        drawing.stack_to_metal5(x, stack_y, RAIL);
    }
    let rail =
        Rect::new(stack_x - VIA_N_PAD / 2, stack_y - VIA_N_PAD / 2, mirror(stack_x) + VIA_N_PAD / 2, stack_y + VIA_N_PAD / 2);
    for layer in [layers::METAL3, layers::METAL4, layers::METAL2] {
        drawing.add(layer, rail, Some(RAIL));
    }
    ports.push(Port { name: RAIL.into(), layer: layers::METAL2.name.into(), rect: rail, usage: PortUse::Ground });

    let mut placement = Placement {
        cell: spec.cell.clone(),
        command: spec.command.clone(),
        kit_version: spec.kit_version.clone(),
        unit_pitch: pitch,
        units: Vec::new(),
        caps,
        instances: Vec::new(),
        shapes: drawing.shapes,
        ports,
        bbox: Rect::new(0, 0, 0, 0),
        pairs: left_nets
            .iter()
            .map(|&(group, is_top)| {
                let net = |g: usize| if is_top { groups[g].top() } else { groups[g].bottom() };
                [net(group), net(count - 1 - group)]
            })
            .collect(),
    };
    let before = placement.caps[0].plate;
    placement.normalise();
    let after = placement.caps[0].plate;
    let (dx, dy) = (after.x0 - before.x0, after.y0 - before.y0);
    for plate in &mut plates {
        plate.rect = plate.rect.shifted(dx, dy);
    }
    Ok(Built { placement, plates })
}

/// The array's order as rows of group names, top row first, with -- for a dummy.
pub fn order_text(placement: &Placement) -> String {
    let mut text = String::new();
    for row in (0..4).rev() {
        let mut units: Vec<&CapUnit> = placement.caps.iter().filter(|c| c.row == row).collect();
        units.sort_by_key(|c| c.column);
        let cells: Vec<String> =
            units.iter().map(|c| if c.group == "dummy" { "--".to_string() } else { c.group.clone() }).collect();
        text.push_str(&cells.join(" "));
        text.push('\n');
    }
    text
}

/// The cell's report: each capacitor with its ports, its drawn units and its capacitance at the three cap sections.
pub fn report(spec: &CapaSpec, groups: &[Group], kit: &KitModels, placement: &Placement) -> String {
    let mut text = format!("# {}\n\nWritten by {}.\n\n", spec.cell, spec.command);
    text.push_str("Capacitances are the kit's area and perimeter coefficients times the drawn MIM, at each cap section.\n\n");
    text.push_str(
        "| Capacitor | Top plate | Bottom plate | Units | Drawn | Side | Each, fF | cap_typ, fF | cap_wcs, fF | cap_bcs, fF |\n",
    );
    text.push_str("|---|---|---|---|---|---|---|---|---|---|\n");
    for group in groups {
        let at = |section: &str| group.drawn as f64 * capacitance(kit, section, group.side, group.side);
        text.push_str(&format!(
            "| {} | {} | {} | {} | {} | {} | {:.2} | {:.2} | {:.2} | {:.2} |\n",
            group.name,
            group.top(),
            group.bottom(),
            group.units,
            group.drawn,
            format_length(group.side),
            group.ff_each,
            at("cap_typ"),
            at("cap_wcs"),
            at("cap_bcs")
        ));
    }
    let dummies = placement.caps.iter().filter(|c| c.group == "dummy").count();
    let (w, h) = (placement.bbox.width() as f64 * 1e-3, placement.bbox.height() as f64 * 1e-3);
    text.push_str(&format!(
        "\n{dummies} dummy units with both plates on vss. The cell is {w:.2} um by {h:.2} um, {:.0} um2.\n\nOrder, top row first:\n\n```\n{}```\n",
        w * h,
        order_text(placement)
    ));
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit() -> KitModels {
        let mut area = BTreeMap::new();
        for (section, value) in [("cap_typ", 1.5), ("cap_wcs", 1.65), ("cap_bcs", 1.35)] {
            area.insert(section.to_string(), value);
        }
        KitModels {
            nmos: crate::kitmodels::Mismatch { vt_mv_um: 7.0, beta_pct_um: 0.5, dw_nm: 3.0, dl_nm: 3.0 },
            pmos: crate::kitmodels::Mismatch { vt_mv_um: 4.5, beta_pct_um: 0.4, dw_nm: 3.0, dl_nm: 3.0 },
            mim_area_ff_um2: area,
            mim_perimeter_ff_um: 0.04,
        }
    }

    /// A leaf of the shape that the kit's cmim PCell draws: Metal5 0.6 um around the MIM and TopMetal1 just inside.
    fn leaf(side: i32) -> CapLeaf {
        let key = crate::leaf::LeafKey::cmim(side, side);
        CapLeaf {
            cell: gds21::GdsStruct::new(key.cell_name()),
            key,
            mim: Rect::new(0, 0, side, side),
            bottom: Rect::new(-600, -600, side + 600, side + 600),
            top: Rect::new(75, 75, side - 75, side - 75),
        }
    }

    fn built(unit_ff: f64, ratio: &[usize]) -> Built {
        let groups = groups(&kit(), unit_ff, ratio).unwrap();
        let leaves = groups.iter().map(|g| (g.side, leaf(g.side))).collect();
        let spec = CapaSpec {
            cell: "cmfb_caps".into(),
            unit_ff,
            ratio: ratio.to_vec(),
            command: String::new(),
            kit_version: String::new(),
        };
        build(&spec, &groups, &leaves).unwrap()
    }

    #[test]
    fn a_half_unit_of_200_ff_by_hand() {
        // 1.5 x 11.49^2 + 0.04 x 4 x 11.49 = 198.03 + 1.84 = 199.87 fF, and 11.50u would give 200.22 fF
        let side = side_for(&kit(), 200.0).unwrap();
        assert_eq!(side, 11490);
        assert!((capacitance(&kit(), "cap_typ", side, side) - 199.87).abs() < 0.01);
        // 5.72u: 1.5 x 32.72 + 0.04 x 22.88 = 49.08 + 0.92 = 50.00 fF
        assert_eq!(side_for(&kit(), 50.0).unwrap(), 5720);
    }

    #[test]
    fn one_unit_groups_are_split_and_larger_ones_are_not() {
        let found = groups(&kit(), 400.0, &[1, 1, 1, 1]).unwrap();
        assert!(found.iter().all(|g| g.drawn == 2 && g.side == 11490));
        let mixed = groups(&kit(), 100.0, &[1, 2]).unwrap();
        assert_eq!((mixed[0].drawn, mixed[1].drawn), (2, 2));
        assert!((mixed[0].ff() - 100.0).abs() < 1.0 && (mixed[1].ff() - 200.0).abs() < 2.0);
    }

    #[test]
    fn bad_ratios_and_units_are_refused() {
        assert!(groups(&kit(), 400.0, &[1, 0]).unwrap_err().to_string().contains("zero"));
        assert!(groups(&kit(), 400.0, &[4]).is_err());
        assert!(groups(&kit(), 400.0, &[3, 1]).unwrap_err().to_string().contains("3 units"));
        assert!(groups(&kit(), 10.0, &[32, 32]).is_ok());
        assert!(groups(&kit(), 10.0, &[32, 34]).unwrap_err().to_string().contains("66 units"));
        // 1.14u gives 1.5 x 1.30 + 0.04 x 4.56 = 2.13 fF, so a 4 fF unit's 2 fF half is too small
        assert!(groups(&kit(), 4.0, &[1, 1]).unwrap_err().to_string().contains("minimum of 1.14u"));
        assert!(groups(&kit(), 4.4, &[1, 1]).is_ok());
    }

    #[test]
    fn the_block_s_order_shares_its_centroid_and_is_its_own_mirror() {
        let groups = groups(&kit(), 400.0, &[1, 1, 1, 1]).unwrap();
        let top = top_row(&groups);
        assert_eq!(top, [0, 1, 2, 3]);
        let placed = built(400.0, &[1, 1, 1, 1]).placement;
        assert_eq!(order_text(&placed), "-- -- -- -- -- --\n-- c0 c1 c2 c3 --\n-- c3 c2 c1 c0 --\n-- -- -- -- -- --\n");
        let centre = |caps: Vec<&CapUnit>| {
            let n = caps.len() as f64;
            (
                caps.iter().map(|c| c.plate.center_x() as f64).sum::<f64>() / n,
                caps.iter().map(|c| c.plate.center_y() as f64).sum::<f64>() / n,
            )
        };
        let all = centre(placed.caps.iter().filter(|c| c.group != "dummy").collect());
        for group in ["c0", "c1", "c2", "c3"] {
            let (x, y) = centre(placed.caps.iter().filter(|c| c.group == group).collect());
            assert!((x - all.0).abs() <= 2.5 && (y - all.1).abs() <= 2.5, "{group} at ({x}, {y}) against {all:?}");
        }
    }

    #[test]
    fn n_side_ports_mirror_their_p_side_partners() {
        let placed = built(400.0, &[1, 1, 1, 1]).placement;
        let port = |name: &str| placed.ports.iter().find(|p| p.name == name).unwrap().rect;
        let twice = placed.bbox.x0 + placed.bbox.x1;
        for (p, n) in [("c0", "c3"), ("c1", "c2")] {
            for plate in ["top", "bot"] {
                let (left, right) = (port(&format!("{p}_{plate}")), port(&format!("{n}_{plate}")));
                assert_eq!((left.y0, left.y1), (right.y0, right.y1), "{p}_{plate}");
                assert_eq!(left.x0 + right.x1, twice, "{p}_{plate}");
                assert_eq!(left.x1 + right.x0, twice, "{p}_{plate}");
                assert!(2 * left.x1 < twice, "{p}_{plate} crosses the axis");
            }
        }
        let vss = port("vss");
        assert_eq!(vss.x0 + vss.x1, twice);
        let names: Vec<&str> = placed.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["c0_top", "c0_bot", "c1_top", "c1_bot", "c2_top", "c2_bot", "c3_top", "c3_bot", "vss"]);
    }

    /// Every shape of the array, clipped to either side of the crossovers at the axis, against its mirror image on
    /// the same layer and on its partner's net. Gives the pieces that have no image.
    fn mirror_misses(placed: &Placement, count: usize) -> Vec<String> {
        let twice = placed.bbox.x0 + placed.bbox.x1;
        let partner = |net: &str| -> String {
            match net.strip_prefix('c').and_then(|rest| rest.split_once('_')) {
                Some((index, plate)) => format!("c{}_{plate}", count - 1 - index.parse::<usize>().unwrap()),
                None => net.to_string(),
            }
        };
        let window = 2 * (pair::CROSS_OFFSET + SPINE_WIDTH);
        let (left_edge, right_edge) = ((twice - 2 * window) / 2, (twice + 2 * window) / 2);
        let mut left = std::collections::BTreeSet::new();
        let mut right = std::collections::BTreeSet::new();
        for shape in &placed.shapes {
            let Some(net) = &shape.net else { continue };
            let r = shape.rect;
            if r.x0 < left_edge {
                left.insert((shape.layer.clone(), net.clone(), r.x0, r.y0, r.x1.min(left_edge), r.y1));
            }
            if r.x1 > right_edge {
                let x0 = r.x0.max(right_edge);
                right.insert((shape.layer.clone(), partner(net), twice - r.x1, r.y0, twice - x0, r.y1));
            }
        }
        let shown =
            |p: &(String, String, i32, i32, i32, i32)| format!("{} of {} at ({}, {})-({}, {})", p.0, p.1, p.2, p.3, p.4, p.5);
        let mut misses: Vec<String> = left.difference(&right).map(|p| format!("left {}", shown(p))).collect();
        misses.extend(right.difference(&left).map(|p| format!("right, mirrored, {}", shown(p))));
        misses
    }

    #[test]
    fn the_channel_is_its_own_mirror_image_with_each_net_swapped_for_its_partner() {
        // 1:2:1 and 1:1:2 are listed misses below
        for ratio in [&[1, 1, 1, 1][..], &[2, 2], &[1, 1, 1, 1, 1, 1], &[2, 4, 4, 2]] {
            let placed = built(100.0, ratio).placement;
            let misses = mirror_misses(&placed, ratio.len());
            assert!(misses.is_empty(), "{ratio:?}: {misses:#?}");
        }
        let placed = built(400.0, &[1, 1, 1, 1]).placement;
        assert_eq!(placed.bbox.width() % (2 * GRID), 0, "an odd number of grid steps wide");
        assert!(mirror_misses(&placed, 4).is_empty());

        // a pair's two tracks swap nets at the axis
        let twice = placed.bbox.x0 + placed.bbox.x1;
        let net_at = |x: i32, y: i32| -> Vec<&str> {
            let found = placed.shapes.iter().filter(|s| s.layer == layers::METAL2.name && s.rect.x0 <= x && x <= s.rect.x1);
            found.filter(|s| s.rect.y0 <= y && y <= s.rect.y1).filter_map(|s| s.net.as_deref()).collect()
        };
        let (c0, c3) = (
            placed.ports.iter().find(|p| p.name == "c0_top").unwrap(),
            placed.ports.iter().find(|p| p.name == "c3_top").unwrap(),
        );
        assert_eq!(c0.rect.y0, c3.rect.y0);
        for level in [c0.rect.center_y() + LEVEL_PITCH, c0.rect.center_y() - LEVEL_PITCH] {
            let x = twice / 2 - 5000;
            let (left, right) = (net_at(x, level), net_at(twice - x, level));
            assert_eq!(left.len(), 1, "{left:?} at {level}");
            let swapped = if left[0] == "c0_top" { "c3_top" } else { "c0_top" };
            assert_eq!(right, [swapped], "at {level}");
        }
    }

    #[test]
    fn listed_misses_of_the_mirror_image() {
        // A listed miss: the middle group of an odd count has its upper tabs left of its centre and its lower tabs
        // right of it, so its TopMetal1 tabs are each other's images across rows, not their own
        let misses = mirror_misses(&built(100.0, &[1, 2, 1]).placement, 3);
        assert_eq!(
            misses,
            [
                "left TopMetal1 of c1_top at (21560, 20405)-(22080, 29700)",
                "right, mirrored, TopMetal1 of c1_top at (21560, 16750)-(22080, 22045)"
            ]
        );
        // 1:1:2 pairs a capacitor of two half units with one of two whole units, whose tabs reach different depths
        assert_eq!(mirror_misses(&built(100.0, &[1, 1, 2]).placement, 3).len(), 10);
    }

    #[test]
    fn a_track_left_on_one_side_is_found() {
        // the test's own lookup must see a shape moved off its mirror image
        let mut placed = built(400.0, &[1, 1, 1, 1]).placement;
        let index =
            placed.shapes.iter().position(|s| s.layer == layers::METAL3.name && s.net.as_deref() == Some("c0_bot")).unwrap();
        placed.shapes[index].rect = placed.shapes[index].rect.shifted(GRID, 0);
        assert!(!mirror_misses(&placed, 4).is_empty());
    }

    #[test]
    fn other_ratios_are_placed_by_the_same_code() {
        for ratio in [&[1, 2][..], &[1, 1, 2], &[2, 2], &[2, 4, 2], &[1, 1, 1, 1, 1, 1]] {
            let placed = built(100.0, ratio).placement;
            let active: Vec<&CapUnit> = placed.caps.iter().filter(|c| c.group != "dummy").collect();
            let drawn: usize = groups(&kit(), 100.0, ratio).unwrap().iter().map(|g| g.drawn).sum();
            assert_eq!(active.len(), drawn, "{ratio:?}");
            for cap in &placed.caps {
                let ring = cap.row == 0
                    || cap.row == 3
                    || cap.column == 0
                    || cap.column == placed.caps.iter().map(|c| c.column).max().unwrap();
                assert_eq!(ring, cap.group == "dummy", "{ratio:?} {}", cap.name);
            }
            for shape in &placed.shapes {
                assert!(placed.bbox.contains(&shape.rect), "{ratio:?}: {shape:?} sticks out");
            }
        }
    }

    #[test]
    fn a_unit_too_narrow_for_its_tabs_is_refused() {
        let groups = groups(&kit(), 8.0, &[1, 1]).unwrap();
        let leaves = groups.iter().map(|g| (g.side, leaf(g.side))).collect();
        let spec =
            CapaSpec { cell: "c".into(), unit_ff: 8.0, ratio: vec![1, 1], command: String::new(), kit_version: String::new() };
        assert!(build(&spec, &groups, &leaves).err().unwrap().to_string().contains("too narrow"));
    }
}
