use std::collections::BTreeMap;

use anyhow::{Result, bail};

use crate::device::{Device, Polarity};
use crate::draw::{Drawing, gate_contacts, track_above, track_below};
use crate::geom::{Rect, bounding};
use crate::layers;
use crate::leaf::Leaf;
use crate::pattern;
use crate::placement::{Placement, Port, PortUse, Terminals, Unit};
use crate::ring;
use crate::rules::*;

pub struct MirrorSpec {
    pub cell: String,
    pub device: Device,
    pub w: i32,
    pub l: i32,
    pub ratio: Vec<usize>,
    pub reference: usize, // units of the diode-connected reference group, 0 for none
    pub dummies: usize,
    pub command: String,
    pub kit_version: String,
}

pub struct Group {
    pub name: String,
    pub drain: String,
    pub count: usize,
}

pub const GATE: &str = "g";

/// The reference group first, when there is one, then the ratio's groups d0, d1, ... in its order.
pub fn groups(spec: &MirrorSpec) -> Vec<Group> {
    let mut groups = Vec::new();
    if spec.reference > 0 {
        groups.push(Group { name: "ref".into(), drain: GATE.into(), count: spec.reference });
    }
    for (index, count) in spec.ratio.iter().enumerate() {
        groups.push(Group { name: format!("d{index}"), drain: format!("d{index}"), count: *count });
    }
    groups
}

pub fn check(spec: &MirrorSpec) -> Result<()> {
    if spec.ratio.is_empty() {
        bail!("the ratio has no group");
    }
    let counts: Vec<usize> = groups(spec).iter().map(|g| g.count).collect();
    pattern::check_counts(&counts)?;
    Ok(())
}

/// Rows of units in the auto pattern. Each row has its gate track above it and its rail and drain tracks below,
/// on Metal2. Metal3 columns on both sides join each net's tracks across rows, mirrored about the array's axis, so
/// every port spans the cell symmetrically. Tie strips run between the rows and join the two side strips.
pub fn build(spec: &MirrorSpec, leaf: &Leaf) -> Result<Placement> {
    check(spec)?;
    let groups = groups(spec);
    let rail = spec.device.rail();
    let psd_ties = spec.device.polarity == Polarity::N;

    // NETS: the rail's track lies next to the row, the drains below it, and the gate above the row
    let mut drains: Vec<&str> = Vec::new();
    for group in &groups {
        if !drains.contains(&group.drain.as_str()) {
            drains.push(&group.drain);
        }
    }
    let mut spine_nets: Vec<&str> = vec![GATE];
    spine_nets.extend(drains.iter().filter(|n| **n != GATE));

    // ROW GEOMETRY, in a unit's coordinates
    let (contacts, poly, pad) = gate_contacts(leaf);
    let gate_track = track_above(pad.y1 + TRACK_SPACE, 0);
    let below = leaf.activ.y0 - FIRST_TRACK_GAP;
    let track_index = |net: &str| -> i32 {
        if net == rail { 0 } else { 1 + drains.iter().position(|n| *n == net).expect("a drain net") as i32 }
    };
    let lowest = track_below(below, drains.len() as i32);
    let row_top = gate_track.y1.max(leaf.bbox.y1) + RING_GAP;
    let row_bottom = lowest.y0.min(leaf.bbox.y0) - RING_GAP;
    let pitch_x = leaf.activ.width() + UNIT_GAP;
    let pitch_y = row_top - row_bottom + RING_WIDTH;

    let counts: Vec<usize> = groups.iter().map(|g| g.count).collect();
    let grid = pattern::auto_grid(&counts, pitch_x as i64, pitch_y as i64, spec.dummies)?;
    let columns = grid.columns + 2 * spec.dummies;

    // UNITS
    let mut units = Vec::new();
    for row in 0..grid.rows {
        for column in 0..columns {
            let inside = column >= spec.dummies && column < spec.dummies + grid.columns;
            let role = if inside { grid.at(row, column - spec.dummies) } else { None };
            let (group, nets) = match role {
                Some(g) => (groups[g].name.clone(), Terminals::new(&groups[g].drain, GATE, rail, rail)),
                None => ("dummy".to_string(), Terminals::new(rail, rail, rail, rail)),
            };
            units.push(Unit {
                name: format!("u{row}_{column}"),
                group,
                model: spec.device.model.to_string(),
                leaf: leaf.key.cell_name(),
                w: spec.w,
                l: spec.l,
                column,
                row,
                x: column as i32 * pitch_x,
                y: row as i32 * pitch_y,
                nets,
            });
        }
    }

    // SPINES AND SIDES, mirrored about the axis of the unit columns
    let units_x0 = leaf.bbox.x0;
    let units_x1 = (columns as i32 - 1) * pitch_x + leaf.bbox.x1;
    let mirror = |x: i32| units_x0 + units_x1 - x;
    let spine_x = |net: &str| -> i32 {
        let k = spine_nets.iter().position(|n| *n == net).expect("a spine net") as i32;
        units_x0 - RING_GAP - SPINE_WIDTH / 2 - k * SPINE_PITCH
    };
    let outermost = units_x0 - RING_GAP - SPINE_WIDTH - (spine_nets.len() as i32 - 1) * SPINE_PITCH;
    let left_side = Rect::new(outermost - RING_GAP - RING_WIDTH, 0, outermost - RING_GAP, 0);
    let rail_span = (left_side.center_x(), mirror(left_side.center_x()));
    let span_of = |net: &str| -> (i32, i32) {
        if net == rail { rail_span } else { (spine_x(net) - SPINE_WIDTH / 2, mirror(spine_x(net)) + SPINE_WIDTH / 2) }
    };

    let mut drawing = Drawing::new();
    let mut tracks: BTreeMap<(usize, i32), (String, Rect)> = BTreeMap::new(); // (row, slot), slot -1 above the row
    let mut use_track = |row: usize, slot: i32, net: &str| -> Rect {
        let local = if slot < 0 { gate_track } else { track_below(below, slot) };
        let (x0, x1) = span_of(net);
        let y = row as i32 * pitch_y;
        tracks.entry((row, slot)).or_insert((net.to_string(), Rect::new(x0, local.y0 + y, x1, local.y1 + y))).1
    };

    for unit in &units {
        let (dx, dy) = (unit.x, unit.y);
        drawing.add(layers::GATPOLY, poly.shifted(dx, dy), Some(&unit.nets.g));
        for contact in &contacts {
            drawing.add(layers::CONT, contact.shifted(dx, dy), Some(&unit.nets.g));
        }
        let pad = pad.shifted(dx, dy);
        let source = leaf.source.shifted(dx, dy);
        let drain = leaf.drain.shifted(dx, dy);
        if unit.group == "dummy" {
            drawing.add(layers::METAL1, Rect::new(source.x0, source.y0, drain.x1, pad.y1), Some(rail));
        } else {
            let track = use_track(unit.row, -1, GATE);
            drawing.add(layers::METAL1, Rect::new(pad.x0, pad.y0, pad.x1, track.y1), Some(GATE));
            drawing.via1(pad.center_x(), track.center_y(), GATE);
        }
        for (stripe, net) in [(source, &unit.nets.s), (drain, &unit.nets.d)] {
            let track = use_track(unit.row, track_index(net), net);
            drawing.add(layers::METAL1, Rect::new(stripe.x0, track.center_y() - VIA_PAD / 2, stripe.x1, stripe.y0), Some(net));
            drawing.via1(stripe.center_x(), track.center_y(), net);
        }
    }

    // OXIDE AND IMPLANT OVER EACH ROW
    for row in 0..grid.rows {
        let placed: Vec<&Unit> = units.iter().filter(|u| u.row == row).collect();
        for (layer, shape) in [(layers::THICKGATEOX, leaf.thick_oxide), (layers::PSD, leaf.psd)] {
            if let Some(extent) = bounding(&placed.iter().filter_map(|u| shape.map(|s| s.shifted(u.x, u.y))).collect::<Vec<_>>())
            {
                drawing.add(layer, extent, None);
            }
        }
    }

    // TRACKS, SPINES AND VIAS
    for (net, track) in tracks.values() {
        drawing.add(layers::METAL2, *track, Some(net));
    }
    for net in &spine_nets {
        let mine: Vec<&Rect> = tracks.values().filter(|(n, _)| n == net).map(|(_, t)| t).collect();
        let Some(extent) = bounding(mine.iter().copied()) else { continue };
        for x in [spine_x(net), mirror(spine_x(net))] {
            drawing.add(layers::METAL3, Rect::new(x - SPINE_WIDTH / 2, extent.y0, x + SPINE_WIDTH / 2, extent.y1), Some(net));
            for track in &mine {
                drawing.via2(x, track.center_y(), net);
            }
        }
    }

    // TIE LADDER: a closed ring with a rung between every two rows
    let bottom = row_bottom - RING_WIDTH;
    let top = (grid.rows as i32 - 1) * pitch_y + row_top + RING_WIDTH;
    let left = Rect::new(left_side.x0, bottom, left_side.x1, top);
    let right = Rect::new(mirror(left.x1), bottom, mirror(left.x0), top);
    let loop_inner = Rect::new(left.x1, row_bottom, right.x0, top - RING_WIDTH);
    ring::draw(&mut drawing, loop_inner, RING_WIDTH, ring::Kind::body_of(spec.device.polarity), rail);
    for rung in 1..grid.rows {
        let y = rung as i32 * pitch_y + row_bottom;
        drawing.tie(Rect::new(left.x1, y - RING_WIDTH, right.x0, y), CONT_SPACE, psd_ties, rail);
    }
    for (net, track) in tracks.values() {
        if net == rail {
            drawing.via1(left.center_x(), track.center_y(), rail);
            drawing.via1(right.center_x(), track.center_y(), rail);
        }
    }
    let ladder = Rect::new(left.x0, bottom, right.x1, top);
    if !psd_ties {
        drawing.add(layers::NWELL, ladder.enlarged(NWELL_OVER_TIE, NWELL_OVER_TIE), None);
    }

    // PORTS on the tracks of the row nearest the centre
    let mut by_centre: Vec<usize> = (0..grid.rows).collect();
    by_centre.sort_by_key(|r| ((2 * *r as i64 - (grid.rows as i64 - 1)).abs(), *r));
    let mut ports = Vec::new();
    let mut names: Vec<(&str, i32)> = vec![(GATE, -1)];
    names.extend(drains.iter().filter(|n| **n != GATE).map(|n| (*n, track_index(n))));
    names.push((rail, 0));
    for (name, slot) in names {
        let Some((_, track)) = by_centre.iter().find_map(|r| tracks.get(&(*r, slot))) else {
            bail!("net {name} has no track");
        };
        let usage = match (name == rail, psd_ties) {
            (false, _) => PortUse::Signal,
            (true, true) => PortUse::Ground,
            (true, false) => PortUse::Power,
        };
        ports.push(Port { name: name.to_string(), layer: layers::METAL2.name.to_string(), rect: *track, usage });
    }

    let mut placement = Placement {
        cell: spec.cell.clone(),
        command: spec.command.clone(),
        kit_version: spec.kit_version.clone(),
        unit_pitch: pitch_x,
        units,
        shapes: drawing.shapes,
        caps: Vec::new(),
        instances: Vec::new(),
        ports,
        bbox: ladder,
        pairs: Vec::new(),
    };
    placement.normalise();
    Ok(placement)
}

/// The array's order as rows of group names, top row first, with -- for a dummy.
pub fn order_text(placement: &Placement) -> String {
    let rows = placement.units.iter().map(|u| u.row).max().map_or(0, |r| r + 1);
    let width = placement.units.iter().filter(|u| u.group != "dummy").map(|u| u.group.len()).max().unwrap_or(0).max(2);
    let mut text = String::new();
    for row in (0..rows).rev() {
        let mut units: Vec<&Unit> = placement.units.iter().filter(|u| u.row == row).collect();
        units.sort_by_key(|u| u.column);
        let cells: Vec<String> =
            units.iter().map(|u| format!("{:width$}", if u.group == "dummy" { "--" } else { u.group.as_str() })).collect();
        text.push_str(cells.join(" ").trim_end());
        text.push('\n');
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device;
    use crate::leaf::LeafKey;

    /// The shapes that the kit's pmosHV PCell draws at 2.05u/4u, as read from build/cache. The NMOS leaf takes the
    /// same geometry without pSD.
    fn leaf(model: &str) -> Leaf {
        let device = device::lookup(model).unwrap();
        let key = LeafKey::mos(&device, 2050, 4000);
        Leaf {
            cell: gds21::GdsStruct::new(key.cell_name()),
            key,
            bbox: Rect::new(-620, -620, 5300, 2670),
            activ: Rect::new(0, 0, 4680, 2050),
            gate: Rect::new(340, -180, 4340, 2230),
            source: Rect::new(70, 0, 230, 2050),
            drain: Rect::new(4450, 0, 4610, 2050),
            thick_oxide: Some(Rect::new(-620, -620, 5300, 2670)),
            psd: (device.polarity == Polarity::P).then(|| Rect::new(-180, -400, 4860, 2450)),
        }
    }

    fn spec(model: &str, ratio: &[usize], reference: usize) -> MirrorSpec {
        MirrorSpec {
            cell: "trim_dac".into(),
            device: device::lookup(model).unwrap(),
            w: 2050,
            l: 4000,
            ratio: ratio.to_vec(),
            reference,
            dummies: 1,
            command: String::new(),
            kit_version: String::new(),
        }
    }

    fn build_for(model: &str, ratio: &[usize], reference: usize) -> Placement {
        build(&spec(model, ratio, reference), &leaf(model)).unwrap()
    }

    fn on(placement: &Placement, layer: &str) -> Vec<Rect> {
        placement.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    fn vias(placement: &Placement, net: &str) -> usize {
        placement.shapes.iter().filter(|s| s.layer == "Via1" && s.net.as_deref() == Some(net)).count()
    }

    #[test]
    fn groups_hold_their_units_and_rows_end_in_dummies() {
        let placement = build_for("sg13_hv_pmos", &[1, 2, 4, 8, 16], 16);
        for (group, count) in [("ref", 16), ("d0", 1), ("d1", 2), ("d2", 4), ("d3", 8), ("d4", 16)] {
            assert_eq!(placement.units.iter().filter(|u| u.group == group).count(), count, "{group}");
        }
        let rows = placement.units.iter().map(|u| u.row).max().unwrap() + 1;
        for row in 0..rows {
            let mut units: Vec<&Unit> = placement.units.iter().filter(|u| u.row == row).collect();
            units.sort_by_key(|u| u.column);
            assert_eq!(units.first().unwrap().group, "dummy");
            assert_eq!(units.last().unwrap().group, "dummy");
        }
        for unit in placement.units.iter().filter(|u| u.group == "dummy") {
            assert_eq!(unit.nets, Terminals::new("vdd", "vdd", "vdd", "vdd"));
        }
        let reference = placement.units.iter().find(|u| u.group == "ref").unwrap();
        assert_eq!(reference.nets, Terminals::new("g", "g", "vdd", "vdd"));
    }

    #[test]
    fn every_drain_and_gate_reaches_its_own_tracks() {
        let placement = build_for("sg13_hv_pmos", &[1, 2, 4, 8, 16], 16);
        for (net, count) in [("d0", 1), ("d1", 2), ("d2", 4), ("d3", 8), ("d4", 16)] {
            assert_eq!(vias(&placement, net), count, "{net}");
        }
        // A gate contact on each of the 47 units, and the reference group's 16 drains
        assert_eq!(vias(&placement, "g"), 47 + 16);
        let spines = placement.shapes.iter().filter(|s| s.layer == "Metal3" && s.rect.width() == SPINE_WIDTH).count();
        assert_eq!(spines, 2 * 6, "one Metal3 column on each side for g and d0 to d4");
    }

    #[test]
    fn ports_are_symmetric_about_the_axis() {
        let placement = build_for("sg13_hv_pmos", &[1, 2, 4, 8, 16, 2], 16);
        let names: Vec<&str> = placement.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["g", "d0", "d1", "d2", "d3", "d4", "d5", "vdd"]);
        let columns: Vec<&Unit> = placement.units.iter().filter(|u| u.row == 0).collect();
        let left = columns.iter().map(|u| u.x).min().unwrap();
        let right = columns.iter().map(|u| u.x).max().unwrap() + leaf("sg13_hv_pmos").activ.width();
        for port in &placement.ports {
            assert_eq!(port.rect.x0 + port.rect.x1, left + right, "{} is off the axis", port.name);
            assert_eq!(port.layer, "Metal2");
        }
        assert_eq!(placement.ports.last().unwrap().usage, PortUse::Power);
    }

    #[test]
    fn nmos_rows_get_psd_ties_and_no_nwell() {
        let placement = build_for("sg13_hv_nmos", &[1, 2, 4], 2);
        assert!(on(&placement, "NWell").is_empty());
        let ties: Vec<Rect> =
            placement.shapes.iter().filter(|s| s.layer == "Activ" && s.net.as_deref() == Some("vss")).map(|s| s.rect).collect();
        let implants = on(&placement, "pSD");
        assert!(!ties.is_empty());
        for tie in &ties {
            assert!(implants.iter().any(|p| p.contains(tie)), "tie {tie:?} has no pSD");
        }
        assert_eq!(placement.ports.last().unwrap().name, "vss");
        assert_eq!(placement.ports.last().unwrap().usage, PortUse::Ground);
    }

    #[test]
    fn pmos_ties_are_n_plus_inside_one_nwell() {
        let placement = build_for("sg13_hv_pmos", &[1, 2, 4, 8, 16], 16);
        let wells = on(&placement, "NWell");
        assert_eq!(wells.len(), 1);
        let implants = on(&placement, "pSD");
        for tie in placement.shapes.iter().filter(|s| s.layer == "Activ" && s.net.as_deref() == Some("vdd")) {
            assert!(wells[0].contains(&tie.rect));
            assert!(
                !implants.iter().any(|p| p.x0 < tie.rect.x1 && tie.rect.x0 < p.x1 && p.y0 < tie.rect.y1 && tie.rect.y0 < p.y1)
            );
        }
        for shape in &placement.shapes {
            assert!(placement.bbox.contains(&shape.rect), "{shape:?} sticks out");
        }
    }

    #[test]
    fn every_unit_lies_within_20_um_of_a_tie() {
        let placement = build_for("sg13_hv_nmos", &[1, 2, 4, 8, 16, 32, 64], 0);
        let ties: Vec<Rect> =
            placement.shapes.iter().filter(|s| s.layer == "Activ" && s.net.as_deref() == Some("vss")).map(|s| s.rect).collect();
        let distance = |x: i32, y: i32, r: &Rect| -> f64 {
            let dx = (r.x0 - x).max(0).max(x - r.x1) as f64;
            let dy = (r.y0 - y).max(0).max(y - r.y1) as f64;
            dx.hypot(dy)
        };
        let activ = leaf("sg13_hv_nmos").activ;
        for unit in &placement.units {
            let a = activ.shifted(unit.x, unit.y);
            for (x, y) in [(a.x0, a.y0), (a.x1, a.y0), (a.x0, a.y1), (a.x1, a.y1), (a.center_x(), a.center_y())] {
                let nearest = ties.iter().map(|t| distance(x, y, t)).fold(f64::MAX, f64::min);
                assert!(nearest < 20_000.0, "unit {} lies {nearest} nm from a tie", unit.name);
            }
        }
    }

    #[test]
    fn impossible_ratios_are_refused_before_drawing() {
        assert!(check(&spec("sg13_hv_pmos", &[1, 1], 0)).is_err());
        assert!(check(&spec("sg13_hv_pmos", &[1, 2], 1)).is_err(), "a one-unit reference beside a one-unit group");
        assert!(check(&spec("sg13_hv_pmos", &[], 16)).is_err());
        assert!(check(&spec("sg13_hv_pmos", &[4], 0)).is_err());
        assert!(check(&spec("sg13_hv_pmos", &[4], 4)).is_ok());
    }

    #[test]
    fn order_text_shows_the_grid() {
        let placement = build_for("sg13_hv_pmos", &[1, 2], 0);
        let text = order_text(&placement);
        assert!(text.lines().all(|l| l.starts_with("--") && l.ends_with("--")), "{text}");
        assert_eq!(text.matches("d0").count(), 1);
        assert_eq!(text.matches("d1").count(), 2);
    }
}
