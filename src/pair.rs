//! A matched pair in one row: units in ABBA order, end dummies, straps on Metal2 and a body tie ring.

use anyhow::Result;

use crate::device::{Device, Polarity};
use crate::draw::{Drawing, Straps, gate_contacts, track_above, track_below};
use crate::geom::{Rect, bounding};
use crate::layers;
use crate::leaf::Leaf;
use crate::pattern::pair_row;
use crate::placement::{Placement, Port, PortUse, Terminals, Unit};
use crate::ring;
use crate::rules::*;

/// The signal ports in order; the rail that carries the body ring follows them.
pub const SIGNAL_PORTS: [&str; 5] = ["da", "db", "ga", "gb", "s"];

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

/// Where a unit's terminals go: the gate tracks above the row, the source and drain tracks below it, and the body
/// ring for the terminals of the dummies.
struct Wiring {
    contacts: Vec<Rect>,
    poly: Rect,
    pad: Rect,
    gate_tracks: [(&'static str, Rect); 2],
    source_drain_tracks: [(&'static str, Rect); 3],
    ring_inner: Rect,
    rail: &'static str,
}

impl Wiring {
    fn new(leaf: &Leaf, rail: &'static str, units: &[Unit]) -> Wiring {
        let (contacts, poly, pad) = gate_contacts(leaf);
        let gate_tracks = [("ga", track_above(pad.y1 + TRACK_SPACE, 0)), ("gb", track_above(pad.y1 + TRACK_SPACE, 1))];
        let below = leaf.activ.y0 - FIRST_TRACK_GAP;
        let source_drain_tracks = [("s", track_below(below, 0)), ("da", track_below(below, 1)), ("db", track_below(below, 2))];
        let placed: Vec<Rect> = units.iter().map(|u| leaf.bbox.shifted(u.x, u.y)).collect();
        let row = bounding(&placed).expect("a pair has units");
        let content = Rect::new(row.x0, source_drain_tracks[2].1.y0.min(row.y0), row.x1, gate_tracks[1].1.y1.max(row.y1));
        let ring_inner = content.enlarged(RING_GAP, RING_GAP);
        Wiring { contacts, poly, pad, gate_tracks, source_drain_tracks, ring_inner, rail }
    }

    fn draw_unit(&self, drawing: &mut Drawing, straps: &mut Straps, unit: &Unit, leaf: &Leaf) {
        let (dx, dy) = (unit.x, unit.y);
        let ring_middle = |edge: i32, outward: i32| edge + outward * RING_WIDTH / 2;
        drawing.add(layers::GATPOLY, self.poly.shifted(dx, dy), Some(&unit.nets.g));
        for contact in &self.contacts {
            drawing.add(layers::CONT, contact.shifted(dx, dy), Some(&unit.nets.g));
        }
        let pad = self.pad.shifted(dx, dy);
        match self.gate_tracks.iter().find(|t| t.0 == unit.nets.g).map(|t| t.1) {
            Some(t) => {
                drawing.add(layers::METAL1, Rect::new(pad.x0, pad.y0, pad.x1, t.y1), Some(&unit.nets.g));
                drawing.via1(pad.center_x(), t.center_y(), &unit.nets.g);
                straps.note(&unit.nets.g, pad.center_x(), t);
            }
            None => {
                let top = ring_middle(self.ring_inner.y1, 1);
                drawing.add(layers::METAL1, Rect::new(pad.x0, pad.y0, pad.x1, top), Some(self.rail));
            }
        }

        for (stripe, net) in [(leaf.source, &unit.nets.s), (leaf.drain, &unit.nets.d)] {
            let stripe = stripe.shifted(dx, dy);
            match self.source_drain_tracks.iter().find(|t| t.0 == net.as_str()).map(|t| t.1) {
                Some(t) => {
                    let via_y = t.center_y();
                    drawing.add(layers::METAL1, Rect::new(stripe.x0, via_y - VIA_PAD / 2, stripe.x1, stripe.y0), Some(net));
                    drawing.via1(stripe.center_x(), via_y, net);
                    straps.note(net, stripe.center_x(), t);
                }
                None => {
                    let bottom = ring_middle(self.ring_inner.y0, -1);
                    drawing.add(layers::METAL1, Rect::new(stripe.x0, bottom, stripe.x1, stripe.y0), Some(self.rail));
                }
            }
        }
    }
}

fn units(spec: &PairSpec, row: &[char], leaf: &Leaf, pitch: i32) -> Vec<Unit> {
    let rail = spec.device.rail();
    let mut roles: Vec<Option<char>> = vec![None; spec.dummies];
    roles.extend(row.iter().map(|c| Some(*c)));
    roles.extend(vec![None; spec.dummies]);
    roles
        .iter()
        .enumerate()
        .map(|(column, role)| Unit {
            name: format!("u{column}"),
            group: role.map_or("dummy".to_string(), |c| c.to_string()),
            model: spec.device.model.to_string(),
            leaf: leaf.key.cell_name(),
            w: spec.w,
            l: spec.l,
            column,
            row: 0,
            x: column as i32 * pitch,
            y: 0,
            nets: match role {
                Some('A') => Terminals::new("da", "ga", "s", rail),
                Some(_) => Terminals::new("db", "gb", "s", rail),
                None => Terminals::new(rail, rail, rail, rail),
            },
        })
        .collect()
}

/// The row with its tracks, straps and body ring: p+ on vss for NMOS units, n+ in an NWell on vdd for PMOS units.
pub fn build(spec: &PairSpec, leaf: &Leaf) -> Result<Placement> {
    let row = pair_row(&spec.pattern, spec.m)?;
    let rail = spec.device.rail();
    let pitch = leaf.activ.width() + UNIT_GAP;
    let units = units(spec, &row, leaf, pitch);
    let mut drawing = Drawing::new();

    // OXIDE AND IMPLANT OVER THE WHOLE ROW
    for (layer, shape) in [(layers::THICKGATEOX, leaf.thick_oxide), (layers::PSD, leaf.psd)] {
        let placed: Vec<Rect> = units.iter().filter_map(|u| shape.map(|s| s.shifted(u.x, u.y))).collect();
        if let Some(extent) = bounding(&placed) {
            drawing.add(layer, extent, None);
        }
    }

    // UNITS AND THEIR TRACKS
    let wiring = Wiring::new(leaf, rail, &units);
    let mut straps = Straps::new();
    for unit in &units {
        wiring.draw_unit(&mut drawing, &mut straps, unit, leaf);
    }
    let mut ports = straps.draw(&mut drawing);

    // BODY RING
    let kind = ring::Kind::body_of(spec.device.polarity);
    let outer = ring::draw(&mut drawing, wiring.ring_inner, RING_WIDTH, kind, rail);
    if spec.device.polarity == Polarity::P {
        drawing.add(layers::NWELL, outer.enlarged(NWELL_OVER_TIE, NWELL_OVER_TIE), None);
    }
    let usage = if kind == ring::Kind::Psub { PortUse::Ground } else { PortUse::Power };
    let bottom = ring::sides(wiring.ring_inner, RING_WIDTH)[0];
    ports.push(Port { name: rail.into(), layer: layers::METAL1.name.to_string(), rect: bottom, usage });
    ports.sort_by_key(|p| SIGNAL_PORTS.iter().position(|n| *n == p.name).unwrap_or(SIGNAL_PORTS.len()));

    let mut placement = Placement {
        cell: spec.cell.clone(),
        command: spec.command.clone(),
        kit_version: spec.kit_version.clone(),
        unit_pitch: pitch,
        units,
        caps: Vec::new(),
        instances: Vec::new(),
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
        assert_eq!(names, ["da", "db", "ga", "gb", "s", "vss"]);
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
