//! A matched pair in one row: units in ABBA order, end dummies, straps on Metal2 and a body tie ring.

use anyhow::{Result, bail};

use crate::device::{Device, Polarity};
use crate::draw::{Drawing, gate_contacts, track_above, track_below};
use crate::geom::{Rect, bounding};
use crate::layers;
use crate::leaf::Leaf;
use crate::pattern::pair_row;
use crate::placement::{Placement, Port, PortUse, Terminals, Unit};
use crate::rules::*;

pub const PORTS: [&str; 6] = ["da", "db", "ga", "gb", "s", "vss"];

pub struct PairSpec {
    pub cell: String,
    pub device: Device,
    pub w: i32,
    pub l: i32,
    pub m: usize,
    pub pattern: String,
    pub dummies: usize,
    pub command: String,
    pub kit_version: String,
}

/// The row sits in a p+ tie ring, which suits NMOS units only.
pub fn check_device(device: &Device) -> Result<()> {
    if device.polarity != Polarity::N {
        bail!("pair draws NMOS rows in a p+ tie ring only, and {} would need an NWell and n+ ties", device.model);
    }
    Ok(())
}

pub fn build(spec: &PairSpec, leaf: &Leaf) -> Result<Placement> {
    let row = pair_row(&spec.pattern, spec.m)?;
    let pitch = leaf.activ.width() + UNIT_GAP;
    let mut drawing = Drawing::new();

    // UNITS
    let mut roles: Vec<Option<char>> = vec![None; spec.dummies];
    roles.extend(row.iter().map(|c| Some(*c)));
    roles.extend(vec![None; spec.dummies]);
    let mut units = Vec::new();
    for (column, role) in roles.iter().enumerate() {
        let nets = match role {
            Some('A') => Terminals::new("da", "ga", "s", "vss"),
            Some(_) => Terminals::new("db", "gb", "s", "vss"),
            None => Terminals::new("vss", "vss", "vss", "vss"),
        };
        let group = role.map_or("dummy".to_string(), |c| c.to_string());
        units.push(Unit {
            name: format!("u{column}"),
            group,
            model: spec.device.model.to_string(),
            leaf: leaf.key.cell_name(),
            w: spec.w,
            l: spec.l,
            column,
            row: 0,
            x: column as i32 * pitch,
            y: 0,
            nets,
        });
    }

    // THICK OXIDE OVER THE WHOLE ROW
    let placed_oxide: Vec<Rect> = units.iter().filter_map(|u| leaf.thick_oxide.map(|t| t.shifted(u.x, u.y))).collect();
    if let Some(oxide) = bounding(&placed_oxide) {
        drawing.add(layers::THICKGATEOX, oxide, None);
    }

    // GATE CONTACTS AND GATE TRACKS ABOVE THE ROW
    let (contacts, poly, pad) = gate_contacts(leaf);
    let gate_tracks = [("ga", track_above(pad.y1 + TRACK_SPACE, 0)), ("gb", track_above(pad.y1 + TRACK_SPACE, 1))];
    let below = leaf.activ.y0 - FIRST_TRACK_GAP;
    let source_drain_tracks = [("s", track_below(below, 0)), ("da", track_below(below, 1)), ("db", track_below(below, 2))];
    let mut track_spans: Vec<(String, i32, i32, Rect)> = Vec::new(); // net, leftmost via x, rightmost via x, track
    let mut note_via = |net: &str, x: i32, rect: Rect| match track_spans.iter_mut().find(|t| t.0 == net) {
        Some(t) => {
            t.1 = t.1.min(x);
            t.2 = t.2.max(x);
        }
        None => track_spans.push((net.to_string(), x, x, rect)),
    };

    let content_top = gate_tracks[1].1.y1;
    let content_bottom = source_drain_tracks[2].1.y0;
    let unit_extent = bounding(&units.iter().map(|u| leaf.bbox.shifted(u.x, u.y)).collect::<Vec<_>>()).expect("a pair has units");
    let content = Rect::new(unit_extent.x0, content_bottom.min(unit_extent.y0), unit_extent.x1, content_top.max(unit_extent.y1));
    let inner = content.enlarged(RING_GAP, RING_GAP);
    let outer = inner.enlarged(RING_WIDTH, RING_WIDTH);

    for unit in &units {
        let (dx, dy) = (unit.x, unit.y);
        drawing.add(layers::GATPOLY, poly.shifted(dx, dy), Some(&unit.nets.g));
        for contact in &contacts {
            drawing.add(layers::CONT, contact.shifted(dx, dy), Some(&unit.nets.g));
        }
        let pad = pad.shifted(dx, dy);
        let gate_track = gate_tracks.iter().find(|t| t.0 == unit.nets.g).map(|t| t.1);
        match gate_track {
            Some(t) => {
                drawing.add(layers::METAL1, Rect::new(pad.x0, pad.y0, pad.x1, t.y1), Some(&unit.nets.g));
                drawing.via1(pad.center_x(), t.center_y(), &unit.nets.g);
                note_via(&unit.nets.g, pad.center_x(), t);
            }
            None => drawing.add(layers::METAL1, Rect::new(pad.x0, pad.y0, pad.x1, inner.y1 + RING_WIDTH / 2), Some("vss")),
        }

        for (stripe, net) in [(leaf.source, &unit.nets.s), (leaf.drain, &unit.nets.d)] {
            let stripe = stripe.shifted(dx, dy);
            match source_drain_tracks.iter().find(|t| t.0 == net.as_str()).map(|t| t.1) {
                Some(t) => {
                    let via_y = t.center_y();
                    drawing.add(layers::METAL1, Rect::new(stripe.x0, via_y - VIA_PAD / 2, stripe.x1, stripe.y0), Some(net));
                    drawing.via1(stripe.center_x(), via_y, net);
                    note_via(net, stripe.center_x(), t);
                }
                None => drawing.add(
                    layers::METAL1,
                    Rect::new(stripe.x0, inner.y0 - RING_WIDTH / 2, stripe.x1, stripe.y0),
                    Some("vss"),
                ),
            }
        }
    }

    // STRAPS AND THEIR PORTS
    let mut ports = Vec::new();
    for (net, left, right, t) in &track_spans {
        let strap = Rect::new(left - VIA_PAD / 2 - METAL_EXTEND, t.y0, right + VIA_PAD / 2 + METAL_EXTEND, t.y1);
        drawing.add(layers::METAL2, strap, Some(net));
        ports.push(Port { name: net.to_string(), layer: layers::METAL2.name.to_string(), rect: strap, usage: PortUse::Signal });
    }

    // BODY TIE RING
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    for (index, side) in sides.iter().enumerate() {
        let margin = if index < 2 { 0 } else { CONT_SPACE };
        drawing.tie(*side, margin, true, "vss");
    }
    ports.push(Port { name: "vss".into(), layer: layers::METAL1.name.to_string(), rect: sides[0], usage: PortUse::Ground });
    ports.sort_by_key(|p| PORTS.iter().position(|n| *n == p.name));

    let mut placement = Placement {
        cell: spec.cell.clone(),
        command: spec.command.clone(),
        kit_version: spec.kit_version.clone(),
        unit_pitch: pitch,
        units,
        shapes: drawing.shapes,
        ports,
        bbox: outer,
    };
    placement.normalise();
    Ok(placement)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device;
    use crate::leaf::LeafKey;
    use crate::pattern::centroid;

    /// The shapes that the kit's nmosHV PCell draws at 8u/1u, as read from build/cache.
    fn leaf() -> Leaf {
        let device = device::lookup("sg13_hv_nmos").unwrap();
        let key = LeafKey::mos(&device, 8000, 1000);
        Leaf {
            cell: gds21::GdsStruct::new(key.cell_name()),
            key,
            bbox: Rect::new(-270, -520, 1950, 8520),
            activ: Rect::new(0, 0, 1680, 8000),
            gate: Rect::new(340, -180, 1340, 8180),
            source: Rect::new(70, 0, 230, 8000),
            drain: Rect::new(1450, 0, 1610, 8000),
            thick_oxide: Some(Rect::new(-270, -520, 1950, 8520)),
            psd: None,
        }
    }

    fn spec(pattern: &str, m: usize, dummies: usize) -> PairSpec {
        PairSpec {
            cell: "pair_in".into(),
            device: device::lookup("sg13_hv_nmos").unwrap(),
            w: 8000,
            l: 1000,
            m,
            pattern: pattern.into(),
            dummies,
            command: String::new(),
            kit_version: String::new(),
        }
    }

    fn row(placement: &Placement) -> Vec<char> {
        placement.units.iter().map(|u| if u.group == "dummy" { 'D' } else { u.group.chars().next().unwrap() }).collect()
    }

    #[test]
    fn abba_row_with_end_dummies() {
        let placement = build(&spec("ABBA", 4, 1), &leaf()).unwrap();
        assert_eq!(row(&placement).into_iter().collect::<String>(), "DABBAABBAD");
        let xs: Vec<i32> = placement.units.iter().map(|u| u.x).collect();
        assert!(xs.windows(2).all(|w| w[1] - w[0] == placement.unit_pitch));
        let row = row(&placement);
        assert_eq!(centroid(&row, 'A'), centroid(&row, 'B'));
    }

    #[test]
    fn dummies_count_at_each_end() {
        let placement = build(&spec("BAAB", 2, 2), &leaf()).unwrap();
        assert_eq!(row(&placement).into_iter().collect::<String>(), "DDBAABDD");
        let bare = build(&spec("ABBA", 2, 0), &leaf()).unwrap();
        assert_eq!(row(&bare).into_iter().collect::<String>(), "ABBA");
    }

    #[test]
    fn dummies_have_every_terminal_on_the_rail() {
        let placement = build(&spec("ABBA", 4, 1), &leaf()).unwrap();
        for unit in placement.units.iter().filter(|u| u.group == "dummy") {
            assert_eq!(unit.nets, Terminals::new("vss", "vss", "vss", "vss"));
        }
    }

    #[test]
    fn ports_in_order_and_inside_the_cell() {
        let placement = build(&spec("ABBA", 4, 1), &leaf()).unwrap();
        let names: Vec<&str> = placement.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, PORTS);
        assert_eq!((placement.bbox.x0, placement.bbox.y0), (0, 0));
        for shape in &placement.shapes {
            assert!(placement.bbox.contains(&shape.rect), "{shape:?} sticks out");
        }
    }

    #[test]
    fn each_gate_has_one_via_on_its_own_strap() {
        let placement = build(&spec("ABBA", 4, 1), &leaf()).unwrap();
        for port in placement.ports.iter().filter(|p| p.layer == "Metal2") {
            let vias = placement.shapes.iter().filter(|s| s.layer == "Via1" && port.rect.contains(&s.rect)).count();
            let expected = match port.name.as_str() {
                "s" => 8,
                _ => 4,
            };
            assert_eq!(vias, expected, "{}", port.name);
        }
    }

    #[test]
    fn no_nmos_activ_is_far_from_the_ring() {
        // Every point of a unit lies within this distance of the ring's top or bottom side (LU.b asks 20 um).
        let placement = build(&spec("ABBA", 16, 1), &leaf()).unwrap();
        let sides: Vec<Rect> =
            placement.shapes.iter().filter(|s| s.layer == "Activ" && s.rect.width() > s.rect.height()).map(|s| s.rect).collect();
        let bottom = sides.iter().min_by_key(|r| r.y0).unwrap();
        let top = sides.iter().max_by_key(|r| r.y0).unwrap();
        for unit in &placement.units {
            let a = leaf().activ.shifted(unit.x, unit.y);
            let farthest = (a.y1 - bottom.y1).min(top.y0 - a.y0);
            assert!(farthest < 20_000, "unit {} lies up to {farthest} nm from the ring", unit.name);
        }
    }
}
