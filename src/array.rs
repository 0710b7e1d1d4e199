//! A matched array: groups of unit devices, each on its own gate, source and drain nets, in a two-dimensional
//! common-centroid order with end dummies, Metal2 tracks, Metal3 spines and a tie ladder.

use std::collections::BTreeMap;

use anyhow::{Result, bail};

use crate::device::{Device, Polarity};
use crate::draw::{Drawing, draw_unit, gate_contacts, track_above, track_below};
use crate::geom::{Rect, bounding};
use crate::layers;
use crate::leaf::Leaf;
use crate::pair::{CENTRE_GAP, crossover, pin_piece};
use crate::pattern::{self, Grid};
use crate::placement::{Placement, Port, PortUse, Terminals, Unit};
use crate::ring;
use crate::rules::*;

#[derive(Clone, Debug, PartialEq)]
pub struct ArrayGroup {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub count: usize,
}

pub struct ArraySpec {
    pub cell: String,
    pub device: Device,
    pub w: i32,
    pub l: i32,
    pub groups: Vec<ArrayGroup>,
    pub pairs: Vec<(String, String)>, // differential nets, p side first
    pub dummies: usize,
    pub command: String,
    pub kit_version: String,
}

impl ArraySpec {
    /// The partner of a net under the pairs, or the net itself.
    fn swapped<'a>(&'a self, net: &'a str) -> &'a str {
        for (p, n) in &self.pairs {
            if net == p {
                return n;
            }
            if net == n {
                return p;
            }
        }
        net
    }

    /// Each group's mirror partner: the group whose nets are its own with every pair swapped.
    pub fn partners(&self) -> Result<Vec<Option<usize>>> {
        let mut partners = Vec::new();
        for group in &self.groups {
            let twin = (self.swapped(&group.drain), self.swapped(&group.gate), self.swapped(&group.source));
            if twin == (group.drain.as_str(), group.gate.as_str(), group.source.as_str()) {
                partners.push(None);
                continue;
            }
            let found: Vec<usize> = (0..self.groups.len())
                .filter(|i| {
                    let other = &self.groups[*i];
                    (other.drain.as_str(), other.gate.as_str(), other.source.as_str()) == twin
                })
                .collect();
            match found.as_slice() {
                [one] if self.groups[*one].count == group.count => partners.push(Some(*one)),
                [one] => bail!(
                    "group {} has {} units and its mirror partner {} {}",
                    group.name,
                    group.count,
                    self.groups[*one].name,
                    self.groups[*one].count
                ),
                _ => bail!("group {} has no mirror partner on {} {} {}", group.name, twin.0, twin.1, twin.2),
            }
        }
        Ok(partners)
    }
}

/// A group from the command line, NAME:DRAIN:GATE:SOURCE:UNITS.
pub fn parse_group(text: &str) -> Result<ArrayGroup> {
    let fields: Vec<&str> = text.split(':').collect();
    let [name, drain, gate, source, count] = fields.as_slice() else {
        bail!("group '{text}' is not NAME:DRAIN:GATE:SOURCE:UNITS");
    };
    let count = match count.parse::<usize>() {
        Ok(n) if !count.starts_with('+') => n,
        _ => bail!("group '{text}' has '{count}', which is not a whole number of units"),
    };
    Ok(ArrayGroup { name: name.to_string(), drain: drain.to_string(), gate: gate.to_string(), source: source.to_string(), count })
}

/// A differential pair from the command line, P:N.
pub fn parse_pair(text: &str) -> Result<(String, String)> {
    match text.split(':').collect::<Vec<_>>().as_slice() {
        [p, n] => Ok((p.to_string(), n.to_string())),
        _ => bail!("pair '{text}' is not P:N"),
    }
}

/// Refuses groups and pairs that no array can draw, before anything is drawn.
pub fn check(spec: &ArraySpec) -> Result<()> {
    let rail = spec.device.rail();
    let mut names: Vec<&str> = Vec::new();
    for group in &spec.groups {
        if group.name.is_empty() || names.contains(&group.name.as_str()) {
            bail!("a group name is empty or given twice: '{}'", group.name);
        }
        names.push(&group.name);
        for (terminal, net) in [("drain", &group.drain), ("gate", &group.gate), ("source", &group.source)] {
            if net.is_empty() {
                bail!("group {} has no {terminal} net", group.name);
            }
        }
        if group.count == 0 {
            bail!("group {} has no units", group.name);
        }
        if group.drain == group.source || group.gate == group.source {
            bail!("group {} has a net twice among its terminals ({} {} {})", group.name, group.drain, group.gate, group.source);
        }
        if group.drain == rail || group.gate == rail {
            bail!("group {} has its drain or gate on the rail {rail}", group.name);
        }
    }
    let mut paired: Vec<&str> = Vec::new();
    for (p, n) in &spec.pairs {
        for net in [p, n] {
            if net.is_empty() || net == rail || paired.contains(&net.as_str()) {
                bail!("the pair {p}/{n} names an empty net, the rail or a net of another pair");
            }
            if !spec.groups.iter().any(|g| &g.drain == net || &g.source == net) {
                bail!("the pair {p}/{n} names {net}, which is no group's drain or source");
            }
            paired.push(net);
        }
        if p == n {
            bail!("the pair {p}/{n} names one net twice");
        }
    }
    let counts: Vec<usize> = spec.groups.iter().map(|g| g.count).collect();
    pattern::check_counts(&counts)?;
    spec.partners()?;
    Ok(())
}

/// Rows of units in a common-centroid order. Each row has its gate tracks above it and its rail, drain and source
/// tracks below, on Metal2. Metal3 spines on both sides join each net's tracks across rows, mirrored about the
/// array's axis, so every port of a shared net spans the cell symmetrically. Where the array has differential
/// pairs, the order is its own mirror image with partners swapped, each unit right of the axis swaps its source and
/// drain stripes, the units leave the centre gap free, and each pair's straps cross over there: the p side's spine
/// is on the left and the n side's at the mirrored x. Tie strips run between the rows and join the two side strips.
pub fn build(spec: &ArraySpec, leaf: &Leaf) -> Result<Placement> {
    check(spec)?;
    let rail = spec.device.rail();
    let psd_ties = spec.device.polarity == Polarity::N;
    let symmetric = !spec.pairs.is_empty();
    let groups = &spec.groups;

    // NETS: the gates above the row; below it the rail next to the row, then drains and sources with each pair's
    // nets side by side
    let mut gates: Vec<&str> = Vec::new();
    for group in groups {
        if !gates.contains(&group.gate.as_str()) {
            gates.push(&group.gate);
        }
    }
    let mut signals: Vec<&str> = Vec::new();
    for group in groups {
        for net in [&group.drain, &group.source] {
            if net != rail && !signals.contains(&net.as_str()) {
                let partner = spec.swapped(net);
                let (first, second) =
                    if spec.pairs.iter().any(|(_, n)| n == net) { (partner, net.as_str()) } else { (net.as_str(), partner) };
                signals.push(first);
                if second != first {
                    signals.push(second);
                }
            }
        }
    }
    // Each spine carries one net on the left and its mirror-side net on the right
    let mut spines: Vec<(&str, &str)> = gates.iter().map(|g| (*g, *g)).collect();
    for net in &signals {
        if !gates.contains(net) && !spec.pairs.iter().any(|(_, n)| n == net) {
            spines.push((net, spec.swapped(net)));
        }
    }

    // ROW GEOMETRY, in a unit's coordinates
    let (_, _, pad) = gate_contacts(leaf);
    let gate_slot = |net: &str| -> i32 { -1 - gates.iter().position(|g| *g == net).expect("a gate net") as i32 };
    let below = leaf.activ.y0 - FIRST_TRACK_GAP;
    let signal_slot = |net: &str| -> i32 {
        if net == rail { 0 } else { 1 + signals.iter().position(|n| *n == net).expect("a signal net") as i32 }
    };
    let band = |slot: i32| if slot < 0 { track_above(pad.y1 + TRACK_SPACE, -1 - slot) } else { track_below(below, slot) };
    let lowest = track_below(below, signals.len() as i32);
    let highest = band(-(gates.len() as i32));
    let row_top = highest.y1.max(leaf.bbox.y1) + RING_GAP;
    let row_bottom = lowest.y0.min(leaf.bbox.y0) - RING_GAP;
    let pitch_x = leaf.activ.width() + UNIT_GAP;
    let pitch_y = row_top - row_bottom + RING_WIDTH;

    let counts: Vec<usize> = groups.iter().map(|g| g.count).collect();
    let grid: Grid = if symmetric {
        pattern::mirrored_grid(&counts, &spec.partners()?, pitch_x as i64, pitch_y as i64, spec.dummies)?
    } else {
        pattern::auto_grid(&counts, pitch_x as i64, pitch_y as i64, spec.dummies)?
    };
    let columns = grid.columns + 2 * spec.dummies;
    let column_x = |column: usize| -> i32 {
        let shift = if symmetric && column >= columns / 2 { CENTRE_GAP - UNIT_GAP } else { 0 };
        column as i32 * pitch_x + shift
    };

    // UNITS
    let mut units = Vec::new();
    for row in 0..grid.rows {
        for column in 0..columns {
            let inside = column >= spec.dummies && column < spec.dummies + grid.columns;
            let role = if inside { grid.at(row, column - spec.dummies) } else { None };
            let (group, nets) = match role {
                Some(g) => (groups[g].name.clone(), Terminals::new(&groups[g].drain, &groups[g].gate, &groups[g].source, rail)),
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
                x: column_x(column),
                y: row as i32 * pitch_y,
                nets,
            });
        }
    }

    // SPINES AND SIDES, mirrored about the axis of the unit columns
    let units_x0 = leaf.bbox.x0;
    let units_x1 = column_x(columns - 1) + leaf.bbox.x1;
    let mirror = |x: i32| units_x0 + units_x1 - x;
    let axis2 = units_x0 + units_x1;
    if symmetric && axis2 % 2 != 0 {
        bail!("the array's axis falls on a half nm; its units are not on the grid");
    }
    let axis = axis2 / 2;
    let spine_index =
        |net: &str| -> usize { spines.iter().position(|(left, right)| *left == net || *right == net).expect("a spine net") };
    let spine_x = |net: &str| -> i32 { units_x0 - RING_GAP - SPINE_WIDTH / 2 - spine_index(net) as i32 * SPINE_PITCH };
    let outermost = units_x0 - RING_GAP - SPINE_WIDTH - (spines.len() as i32 - 1) * SPINE_PITCH;
    let left_side = Rect::new(outermost - RING_GAP - RING_WIDTH, 0, outermost - RING_GAP, 0);
    let rail_span = (left_side.center_x(), mirror(left_side.center_x()));
    let span_of = |net: &str| -> (i32, i32) {
        if net == rail { rail_span } else { (spine_x(net) - SPINE_WIDTH / 2, mirror(spine_x(net)) + SPINE_WIDTH / 2) }
    };
    let pair_of = |net: &str| spec.pairs.iter().position(|(p, n)| p == net || n == net);
    // The slot of a net on one side: right of the axis the two slots of a pair swap
    let slot_on = |net: &str, right: bool| -> i32 {
        if pair_of(net).is_some() && right { signal_slot(spec.swapped(net)) } else { signal_slot(net) }
    };

    let mut drawing = Drawing::new();
    let mut tracks: BTreeMap<(usize, i32), (String, Rect)> = BTreeMap::new(); // (row, slot), slots below 0 above the row
    let mut crossings: BTreeMap<(usize, usize), ()> = BTreeMap::new(); // (row, pair)
    let mut use_track = |row: usize, slot: i32, net: &str| -> Rect {
        let local = band(slot);
        let y = row as i32 * pitch_y;
        if let Some(pair) = pair_of(net) {
            crossings.insert((row, pair), ());
            return local.shifted(0, y);
        }
        let (x0, x1) = span_of(net);
        tracks.entry((row, slot)).or_insert((net.to_string(), Rect::new(x0, local.y0 + y, x1, local.y1 + y))).1
    };

    for unit in &units {
        let right = symmetric && unit.x > axis;
        let mut track = |net: &str, gate: bool| {
            let slot = if gate { gate_slot(net) } else { slot_on(net, right) };
            use_track(unit.row, slot, net)
        };
        draw_unit(&mut drawing, unit, leaf, right, rail, &mut track);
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

    // TRACKS, CROSSOVERS, SPINES AND VIAS
    for (net, track) in tracks.values() {
        drawing.add(layers::METAL2, *track, Some(net));
    }
    let mut pair_bands: Vec<(usize, usize, Rect, Rect)> = Vec::new(); // row, pair, p's left band, n's left band
    for &(row, pair) in crossings.keys() {
        let (p, n) = &spec.pairs[pair];
        let y = row as i32 * pitch_y;
        let (left_p, left_n) = (band(signal_slot(p)).shifted(0, y), band(signal_slot(n)).shifted(0, y));
        let (x0, x1) = span_of(p);
        crossover(&mut drawing, axis, p, n, left_p, left_n, x0, x1);
        pair_bands.push((row, pair, left_p, left_n));
    }
    for (left, right) in &spines {
        for (net, x, on_right) in [(*left, spine_x(left), false), (*right, mirror(spine_x(left)), true)] {
            let mine: Vec<Rect> = if let Some(pair) = pair_of(net) {
                let p_side = spec.pairs[pair].0 == net;
                // The p side's left band is its own, and right of the axis the n side runs on that band
                pair_bands.iter().filter(|b| b.1 == pair && p_side != on_right).map(|b| b.2).collect()
            } else {
                tracks.values().filter(|(n, _)| n == net).map(|(_, t)| *t).collect()
            };
            let Some(extent) = bounding(&mine) else { continue };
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
    let mut names: Vec<(&str, i32)> = gates.iter().map(|g| (*g, gate_slot(g))).collect();
    names.extend(signals.iter().filter(|n| !gates.contains(n)).map(|n| (*n, signal_slot(n))));
    names.push((rail, 0));
    for (name, slot) in names {
        let usage = match (name == rail, psd_ties) {
            (false, _) => PortUse::Signal,
            (true, true) => PortUse::Ground,
            (true, false) => PortUse::Power,
        };
        let rect = if let Some(pair) = pair_of(name) {
            let p_side = spec.pairs[pair].0 == name;
            let Some(row) = by_centre.iter().find(|r| crossings.contains_key(&(**r, pair))) else {
                bail!("net {name} has no track")
            };
            let left_p = band(signal_slot(&spec.pairs[pair].0)).shifted(0, *row as i32 * pitch_y);
            let (x0, x1) = span_of(name);
            pin_piece(axis, left_p, x0, x1, !p_side)
        } else {
            let Some((_, track)) = by_centre.iter().find_map(|r| tracks.get(&(*r, slot))) else {
                bail!("net {name} has no track");
            };
            *track
        };
        ports.push(Port { name: name.to_string(), layer: layers::METAL2.name.to_string(), rect, usage });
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
        pairs: spec.pairs.iter().map(|(p, n)| [p.clone(), n.clone()]).collect(),
    };
    placement.normalise();
    Ok(placement)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device;
    use crate::leaf::LeafKey;

    /// The kit's nmosHV PCell at 3.2u/0.5u, in the shape that build/cache holds: Activ 1.18 um wide.
    fn leaf() -> Leaf {
        let device = device::lookup("sg13_hv_nmos").unwrap();
        let key = LeafKey::mos(&device, 3200, 500);
        Leaf {
            cell: gds21::GdsStruct::new(key.cell_name()),
            key,
            bbox: Rect::new(-270, -520, 1450, 3720),
            activ: Rect::new(0, 0, 1180, 3200),
            gate: Rect::new(340, -180, 840, 3380),
            source: Rect::new(70, 0, 230, 3200),
            drain: Rect::new(950, 0, 1110, 3200),
            thick_oxide: Some(Rect::new(-270, -520, 1450, 3720)),
            psd: None,
        }
    }

    fn group(name: &str, drain: &str, gate: &str, source: &str, count: usize) -> ArrayGroup {
        ArrayGroup { name: name.into(), drain: drain.into(), gate: gate.into(), source: source.into(), count }
    }

    fn casc_n() -> ArraySpec {
        ArraySpec {
            cell: "casc_n".into(),
            device: device::lookup("sg13_hv_nmos").unwrap(),
            w: 3200,
            l: 500,
            groups: vec![
                group("8", "outp", "vcn", "sp", 8),
                group("9", "outn", "vcn", "sn", 8),
                group("r8", "vbn_ref", "vcn", "zr", 4),
            ],
            pairs: vec![("outp".into(), "outn".into()), ("sp".into(), "sn".into())],
            dummies: 1,
            command: String::new(),
            kit_version: String::new(),
        }
    }

    #[test]
    fn partners_swap_every_pair() {
        assert_eq!(casc_n().partners().unwrap(), [Some(1), Some(0), None]);
        let mut lopsided = casc_n();
        lopsided.groups[1].source = "sp".into();
        assert!(lopsided.partners().unwrap_err().to_string().contains("no mirror partner"));
    }

    #[test]
    fn each_n_side_pin_mirrors_its_p_side_pin() {
        let placement = build(&casc_n(), &leaf()).unwrap();
        let axis2 = placement.bbox.x0 + placement.bbox.x1;
        for [p, n] in &placement.pairs {
            let pin = |net: &str| placement.ports.iter().find(|q| q.name == net).unwrap().rect;
            let (pp, nn) = (pin(p), pin(n));
            assert!(2 * pp.x1 <= axis2, "{p} is not left of the axis");
            assert_eq!(nn, Rect::new(axis2 - pp.x1, pp.y0, axis2 - pp.x0, pp.y1), "{n} against {p}");
        }
        let shared = placement.ports.iter().find(|q| q.name == "vcn").unwrap().rect;
        assert_eq!(shared.x0 + shared.x1, axis2, "the shared gate is centred");
    }

    #[test]
    fn each_unit_mirrors_its_partner() {
        let spec = casc_n();
        let placement = build(&spec, &leaf()).unwrap();
        let axis2 = placement.bbox.x0 + placement.bbox.x1;
        let partner = |group: &str| -> String {
            match group {
                "8" => "9".into(),
                "9" => "8".into(),
                other => other.into(),
            }
        };
        for unit in &placement.units {
            let (x0, x1) = (unit.x + leaf().activ.x0, unit.x + leaf().activ.x1);
            let twin = placement.units.iter().find(|u| u.row == unit.row && u.x + leaf().activ.x1 == axis2 - x0).unwrap();
            assert_eq!(twin.group, partner(&unit.group), "{} at {x0}..{x1}", unit.name);
        }
    }

    #[test]
    fn a_mirror_is_an_array_with_one_gate_and_the_rail() {
        let mut spec = casc_n();
        spec.pairs.clear();
        spec.groups = vec![group("ref", "g", "g", "vss", 4), group("d0", "d0", "g", "vss", 2)];
        let placement = build(&spec, &leaf()).unwrap();
        assert_eq!(placement.port_names(), ["g", "d0", "vss"]);
        assert!(placement.pairs.is_empty());
    }
}
