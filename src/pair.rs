//! A matched pair in rows of ABBA over BAAB: end dummies, straps on Metal2 that cross over at the axis, Metal3
//! spines between rows and a body tie ring.

use anyhow::{Result, bail};

use crate::device::{Device, Polarity};
use crate::draw::{Drawing, draw_unit, gate_contacts, track_above, track_below};
use crate::geom::{Rect, bounding};
use crate::layers;
use crate::leaf::Leaf;
use crate::pattern::pair_rows;
use crate::placement::{Placement, Port, PortUse, Terminals, Unit};
use crate::ring;
use crate::rules::*;

/// Activ to Activ across the axis, where the straps of each differential pair cross over.
pub const CENTRE_GAP: i32 = 1800;
/// From the axis to the Via2 where the p-side net changes tracks.
pub const CROSS_OFFSET: i32 = 600;
/// Every Activ of an NMOS pair lies within this distance of a p+ tie (LU.b).
const LATCH_UP_REACH: i32 = 20_000;

/// The nets of the two groups. A and B may share a gate (a current source pair) but never a drain, and the
/// source may be the rail (PMOS sources on vdd).
#[derive(Clone, Debug, PartialEq)]
pub struct PairNets {
    pub a_gate: String,
    pub a_drain: String,
    pub b_gate: String,
    pub b_drain: String,
    pub source: String,
    pub p_side: Vec<String>, // the net of each differential pair whose pin lies left of the axis
}

impl PairNets {
    /// The pair command's own names, with group A on the p side.
    pub fn generic() -> PairNets {
        PairNets {
            a_gate: "ga".into(),
            a_drain: "da".into(),
            b_gate: "gb".into(),
            b_drain: "db".into(),
            source: "s".into(),
            p_side: vec!["ga".into(), "da".into()],
        }
    }

    /// The differential pairs as (p side, n side): the gates when they differ, then the drains.
    pub fn pairs(&self) -> Vec<(String, String)> {
        let mut pairs = Vec::new();
        for (a, b) in [(&self.a_gate, &self.b_gate), (&self.a_drain, &self.b_drain)] {
            if a == b {
                continue;
            }
            let (p, n) = if self.p_side.contains(a) { (a, b) } else { (b, a) };
            pairs.push((p.clone(), n.clone()));
        }
        pairs
    }

    fn check(&self, rail: &str) -> Result<()> {
        let named = [&self.a_gate, &self.a_drain, &self.b_gate, &self.b_drain, &self.source];
        if named.iter().any(|n| n.is_empty()) {
            bail!("a net of the pair has no name");
        }
        if self.a_drain == self.b_drain {
            bail!("both groups drain into {}, which makes one device and not a pair", self.a_drain);
        }
        for signal in [&self.a_gate, &self.a_drain, &self.b_gate, &self.b_drain] {
            if signal == rail || signal == &self.source {
                bail!("{signal} is both a gate or drain and the source or rail");
            }
        }
        if [&self.a_gate, &self.b_gate].iter().any(|g| *g == &self.a_drain || *g == &self.b_drain) {
            bail!("a gate of the pair is also a drain; diode-connected pairs are not drawn by pair");
        }
        for (a, b) in [(&self.a_gate, &self.b_gate), (&self.a_drain, &self.b_drain)] {
            if a != b && (self.p_side.contains(a) == self.p_side.contains(b)) {
                bail!("exactly one of {a} and {b} must be named as the p side");
            }
        }
        Ok(())
    }

    fn gate(&self, group: char) -> &str {
        if group == 'A' { &self.a_gate } else { &self.b_gate }
    }

    fn drain(&self, group: char) -> &str {
        if group == 'A' { &self.a_drain } else { &self.b_drain }
    }
}

pub struct PairSpec {
    pub cell: String,
    pub device: Device,
    pub w: i32,
    pub l: i32,
    pub m: usize,
    pub rows: usize,
    pub pattern: String,
    pub dummies: usize,
    pub nets: PairNets,
    pub command: String,
    pub kit_version: String,
}

/// A horizontal track of one row: which net runs on it left and right of the axis.
#[derive(Clone, Debug)]
struct Track {
    band: Rect, // y extent, in the row's coordinates
    left: String,
    right: String,
}

/// The tracks of one row in the unit's coordinates: the gates above, then source, drains and rail below.
struct RowTracks {
    tracks: Vec<Track>,
}

impl RowTracks {
    fn new(leaf: &Leaf, pad: Rect, nets: &PairNets, rail: &str) -> RowTracks {
        let mut tracks = Vec::new();
        let pairs = nets.pairs();
        let p_first = |a: &str, b: &str| -> (String, String) {
            match pairs.iter().find(|(p, n)| (p == a && n == b) || (p == b && n == a)) {
                Some((p, n)) => (p.clone(), n.clone()),
                None => (a.to_string(), b.to_string()),
            }
        };

        // GATES: the p side runs next to the row left of the axis and crosses over to the outer track
        let above = pad.y1 + TRACK_SPACE;
        if nets.a_gate == nets.b_gate {
            tracks.push(Track { band: track_above(above, 0), left: nets.a_gate.clone(), right: nets.a_gate.clone() });
        } else {
            let (p, n) = p_first(&nets.a_gate, &nets.b_gate);
            tracks.push(Track { band: track_above(above, 0), left: p.clone(), right: n.clone() });
            tracks.push(Track { band: track_above(above, 1), left: n, right: p });
        }

        // SOURCE, DRAINS AND RAIL
        let below = leaf.activ.y0 - FIRST_TRACK_GAP;
        let mut slot = 0;
        let mut next = || {
            slot += 1;
            track_below(below, slot - 1)
        };
        if nets.source != rail {
            tracks.push(Track { band: next(), left: nets.source.clone(), right: nets.source.clone() });
        }
        let (p, n) = p_first(&nets.a_drain, &nets.b_drain);
        tracks.push(Track { band: next(), left: p.clone(), right: n.clone() });
        tracks.push(Track { band: next(), left: n, right: p });
        tracks.push(Track { band: next(), left: rail.to_string(), right: rail.to_string() });
        RowTracks { tracks }
    }

    /// The track that carries `net` on the given side.
    fn find(&self, net: &str, right: bool) -> Rect {
        let side = |t: &&Track| if right { t.right == net } else { t.left == net };
        self.tracks.iter().find(side).map(|t| t.band).expect("every terminal net has a track")
    }

    fn extent(&self) -> Rect {
        bounding(self.tracks.iter().map(|t| &t.band)).expect("a row has tracks")
    }
}

fn units(spec: &PairSpec, rows: &[Vec<char>], leaf: &Leaf, pitch_x: i32, pitch_y: i32) -> Vec<Unit> {
    let rail = spec.device.rail();
    let columns = rows[0].len() + 2 * spec.dummies;
    let mut units = Vec::new();
    for (row, order) in rows.iter().enumerate() {
        let mut roles: Vec<Option<char>> = vec![None; spec.dummies];
        roles.extend(order.iter().map(|c| Some(*c)));
        roles.extend(vec![None; spec.dummies]);
        for (column, role) in roles.iter().enumerate() {
            let nets = match role {
                Some(group) => Terminals::new(spec.nets.drain(*group), spec.nets.gate(*group), &spec.nets.source, rail),
                None => Terminals::new(rail, rail, rail, rail),
            };
            units.push(Unit {
                name: if rows.len() == 1 { format!("u{column}") } else { format!("u{row}_{column}") },
                group: role.map_or("dummy".to_string(), |c| c.to_string()),
                model: spec.device.model.to_string(),
                leaf: leaf.key.cell_name(),
                w: spec.w,
                l: spec.l,
                column,
                row,
                x: column_x(column, columns, pitch_x),
                y: row as i32 * pitch_y,
                nets,
            });
        }
    }
    units
}

/// A column's x: the right half moves out by the extra width of the centre gap.
fn column_x(column: usize, columns: usize, pitch_x: i32) -> i32 {
    column as i32 * pitch_x + if column >= columns / 2 { CENTRE_GAP - UNIT_GAP } else { 0 }
}

/// Draws the crossover of a differential pair at the axis. `left_p` is the track of the p side left of the axis
/// and `left_n` that of the n side; right of the axis they swap. The p side changes tracks through Via2 and Metal3,
/// and the n side jogs on Metal2 across the axis.
#[allow(clippy::too_many_arguments)]
pub fn crossover(drawing: &mut Drawing, axis: i32, p: &str, n: &str, left_p: Rect, left_n: Rect, x0: i32, x1: i32) {
    let half_pad = VIA2_PAD / 2;
    let jog = TRACK_WIDTH / 2;
    let (low, high) = (left_p.y0.min(left_n.y0), left_p.y1.max(left_n.y1));

    drawing.add(layers::METAL2, Rect::new(x0, left_p.y0, axis - CROSS_OFFSET + half_pad, left_p.y1), Some(p));
    drawing.add(layers::METAL2, Rect::new(axis + CROSS_OFFSET - half_pad, left_n.y0, x1, left_n.y1), Some(p));
    drawing.via2(axis - CROSS_OFFSET, left_p.center_y(), p);
    drawing.via2(axis + CROSS_OFFSET, left_n.center_y(), p);
    let column = Rect::new(axis - CROSS_OFFSET - SPINE_WIDTH / 2, low, axis - CROSS_OFFSET + SPINE_WIDTH / 2, high);
    drawing.add(layers::METAL3, column, Some(p));
    let run = Rect::new(axis - CROSS_OFFSET - SPINE_WIDTH / 2, left_n.y0, axis + CROSS_OFFSET + SPINE_WIDTH / 2, left_n.y1);
    drawing.add(layers::METAL3, run, Some(p));

    drawing.add(layers::METAL2, Rect::new(x0, left_n.y0, axis + jog, left_n.y1), Some(n));
    drawing.add(layers::METAL2, Rect::new(axis - jog, low, axis + jog, high), Some(n));
    drawing.add(layers::METAL2, Rect::new(axis - jog, left_p.y0, x1, left_p.y1), Some(n));
}

/// The pin of a differential net on a track: the part of the p side's strap left of its crossover, or the mirror
/// image of that part for the n side.
pub fn pin_piece(axis: i32, band: Rect, x0: i32, x1: i32, right: bool) -> Rect {
    let inner = CROSS_OFFSET - VIA2_PAD / 2;
    if right { Rect::new(axis + inner, band.y0, x1, band.y1) } else { Rect::new(x0, band.y0, axis - inner, band.y1) }
}

/// The rows with their tracks, crossovers, spines and body ring: p+ on vss for NMOS units, n+ in an NWell on vdd
/// for PMOS units.
pub fn build(spec: &PairSpec, leaf: &Leaf) -> Result<Placement> {
    let rail = spec.device.rail();
    spec.nets.check(rail)?;
    let rows = pair_rows(&spec.pattern, spec.m, spec.rows)?;
    let (_, _, pad) = gate_contacts(leaf);
    let row_tracks = RowTracks::new(leaf, pad, &spec.nets, rail);
    let pairs = spec.nets.pairs();

    // GRID
    let pitch_x = leaf.activ.width() + UNIT_GAP;
    let band = row_tracks.extent();
    let row_bottom = band.y0.min(leaf.bbox.y0);
    let row_top = band.y1.max(leaf.bbox.y1);
    let pitch_y = row_top - row_bottom + TRACK_SPACE;
    let units = units(spec, &rows, leaf, pitch_x, pitch_y);
    let columns = rows[0].len() + 2 * spec.dummies;
    let last_x = column_x(columns - 1, columns, pitch_x);
    let units_x0 = leaf.bbox.x0;
    let axis2 = 2 * leaf.activ.x0 + last_x + leaf.activ.width(); // twice the axis, so that it may lie on a half nm
    if axis2 % 2 != 0 {
        bail!("the pair's axis falls on a half nm; its units are not on the grid");
    }
    let axis = axis2 / 2;
    let mirror = |x: i32| 2 * axis - x;

    // SPINES: Metal3 columns outside the units that join each net's tracks across rows
    let mut spine_nets: Vec<(String, String)> = Vec::new(); // (net left, net right)
    if spec.rows > 1 {
        if spec.nets.a_gate == spec.nets.b_gate {
            spine_nets.push((spec.nets.a_gate.clone(), spec.nets.a_gate.clone()));
        }
        spine_nets.extend(pairs.iter().cloned());
        if spec.nets.source != rail {
            spine_nets.push((spec.nets.source.clone(), spec.nets.source.clone()));
        }
    }
    let spine_x = |k: usize| units_x0 - RING_GAP - SPINE_WIDTH / 2 - k as i32 * SPINE_PITCH;
    let track_x0 = if spine_nets.is_empty() { units_x0 } else { spine_x(spine_nets.len() - 1) - SPINE_WIDTH / 2 };
    let track_x1 = mirror(track_x0);

    // RING, around the units, tracks and spines
    let rows_top = (rows.len() as i32 - 1) * pitch_y + row_top;
    let content = Rect::new(track_x0, row_bottom, track_x1, rows_top);
    let ring_inner = content.enlarged(RING_GAP, RING_GAP);
    let [_, _, ring_left, ring_right] = ring::sides(ring_inner, RING_WIDTH);

    let mut drawing = Drawing::new();

    // OXIDE AND IMPLANT OVER ALL ROWS
    for (layer, shape) in [(layers::THICKGATEOX, leaf.thick_oxide), (layers::PSD, leaf.psd)] {
        let placed: Vec<Rect> = units.iter().filter_map(|u| shape.map(|s| s.shifted(u.x, u.y))).collect();
        if let Some(extent) = bounding(&placed) {
            drawing.add(layer, extent, None);
        }
    }

    // UNITS: right of the axis the source and drain stripes swap, so each unit is the mirror image of its partner
    for unit in &units {
        let right = unit.x > axis;
        draw_unit(&mut drawing, unit, leaf, right, rail, &mut |net, _| row_tracks.find(net, right).shifted(0, unit.y));
    }

    // TRACKS AND CROSSOVERS
    let mut ports = Vec::new();
    for row in 0..rows.len() {
        let dy = row as i32 * pitch_y;
        for track in &row_tracks.tracks {
            let band = track.band.shifted(0, dy);
            if track.left == rail {
                let strap = Rect::new(ring_left.center_x(), band.y0, ring_right.center_x(), band.y1);
                drawing.add(layers::METAL2, strap, Some(rail));
                drawing.via1(ring_left.center_x(), band.center_y(), rail);
                drawing.via1(ring_right.center_x(), band.center_y(), rail);
            } else if track.left == track.right {
                let strap = Rect::new(track_x0, band.y0, track_x1, band.y1);
                drawing.add(layers::METAL2, strap, Some(&track.left));
                ports.push(Port {
                    name: track.left.clone(),
                    layer: layers::METAL2.name.into(),
                    rect: strap,
                    usage: PortUse::Signal,
                });
            }
        }
        for (p, n) in &pairs {
            let left_p = row_tracks.find(p, false).shifted(0, dy);
            let left_n = row_tracks.find(n, false).shifted(0, dy);
            crossover(&mut drawing, axis, p, n, left_p, left_n, track_x0, track_x1);
            for (net, right) in [(p, false), (n, true)] {
                let rect = pin_piece(axis, left_p, track_x0, track_x1, right);
                ports.push(Port { name: net.clone(), layer: layers::METAL2.name.into(), rect, usage: PortUse::Signal });
            }
        }
    }

    // SPINES
    for (k, (left, right)) in spine_nets.iter().enumerate() {
        for (x, net, on_right) in [(spine_x(k), left, false), (mirror(spine_x(k)), right, true)] {
            let bands: Vec<Rect> =
                (0..rows.len()).map(|r| row_tracks.find(net, on_right).shifted(0, r as i32 * pitch_y)).collect();
            let extent = bounding(&bands).expect("a spine has tracks");
            drawing.add(layers::METAL3, Rect::new(x - SPINE_WIDTH / 2, extent.y0, x + SPINE_WIDTH / 2, extent.y1), Some(net));
            for band in &bands {
                drawing.via2(x, band.center_y(), net);
            }
        }
    }

    // BODY RING
    let kind = ring::Kind::body_of(spec.device.polarity);
    let outer = ring::draw(&mut drawing, ring_inner, RING_WIDTH, kind, rail);
    if spec.device.polarity == Polarity::P {
        drawing.add(layers::NWELL, outer.enlarged(NWELL_OVER_TIE, NWELL_OVER_TIE), None);
    }
    if spec.device.polarity == Polarity::N {
        check_latch_up(&units, leaf, ring_inner)?;
    }
    let usage = if kind == ring::Kind::Psub { PortUse::Ground } else { PortUse::Power };
    let bottom = ring::sides(ring_inner, RING_WIDTH)[0];
    ports.push(Port { name: rail.into(), layer: layers::METAL1.name.to_string(), rect: bottom, usage });
    let order = port_order(&spec.nets, rail);
    ports.sort_by_key(|p| order.iter().position(|n| *n == p.name).unwrap_or(order.len()));

    let mut placement = Placement {
        cell: spec.cell.clone(),
        command: spec.command.clone(),
        kit_version: spec.kit_version.clone(),
        unit_pitch: pitch_x,
        units,
        caps: Vec::new(),
        instances: Vec::new(),
        shapes: drawing.shapes,
        ports,
        bbox: outer,
        pairs: pairs.iter().map(|(p, n)| [p.clone(), n.clone()]).collect(),
    };
    placement.normalise();
    Ok(placement)
}

/// Gates, then drains, then the source, each pair with its p side first, and the rail last.
fn port_order(nets: &PairNets, rail: &str) -> Vec<String> {
    let mut order: Vec<String> = Vec::new();
    let pairs = nets.pairs();
    for (a, b) in [(&nets.a_gate, &nets.b_gate), (&nets.a_drain, &nets.b_drain)] {
        match pairs.iter().find(|(p, _)| p == a || p == b) {
            Some((p, n)) => order.extend([p.clone(), n.clone()]),
            None => order.push(a.clone()),
        }
    }
    if nets.source != rail {
        order.push(nets.source.clone());
    }
    order.push(rail.to_string());
    order
}

/// Refuses a pair whose rows reach farther from the ring's top and bottom than LU.b allows.
fn check_latch_up(units: &[Unit], leaf: &Leaf, ring_inner: Rect) -> Result<()> {
    for unit in units {
        let activ = leaf.activ.shifted(unit.x, unit.y);
        let reach = (activ.y1 - ring_inner.y0).min(ring_inner.y1 - activ.y0);
        if reach >= LATCH_UP_REACH {
            bail!(
                "row {} lies up to {:.2} um from the ring's p+ ties, beyond LU.b's {} um; draw fewer rows",
                unit.row,
                reach as f64 / 1000.0,
                LATCH_UP_REACH / 1000
            );
        }
    }
    Ok(())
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

    fn spec(pattern: &str, m: usize, rows: usize, dummies: usize) -> PairSpec {
        PairSpec {
            cell: "pair_in".into(),
            device: device::lookup("sg13_hv_nmos").unwrap(),
            w: 8000,
            l: 1000,
            m,
            rows,
            pattern: pattern.into(),
            dummies,
            nets: PairNets::generic(),
            command: String::new(),
            kit_version: String::new(),
        }
    }

    /// The input pair's nets: M1 is A, with its gate on the p side and its drain on the n side.
    fn input_pair(m: usize, rows: usize) -> PairSpec {
        let nets = PairNets {
            a_gate: "inp".into(),
            a_drain: "xn".into(),
            b_gate: "inn".into(),
            b_drain: "xp".into(),
            source: "tail".into(),
            p_side: vec!["inp".into(), "xp".into()],
        };
        PairSpec { nets, ..spec("ABBA", m, rows, 1) }
    }

    fn row(placement: &Placement, row: usize) -> String {
        let mut units: Vec<&Unit> = placement.units.iter().filter(|u| u.row == row).collect();
        units.sort_by_key(|u| u.column);
        units.iter().map(|u| if u.group == "dummy" { 'D' } else { u.group.chars().next().unwrap() }).collect()
    }

    fn axis(placement: &Placement) -> i32 {
        placement.bbox.center_x()
    }

    #[test]
    fn abba_row_with_end_dummies() {
        let placement = build(&spec("ABBA", 4, 1, 1), &leaf()).unwrap();
        assert_eq!(row(&placement, 0), "DABBAABBAD");
        let chars: Vec<char> = row(&placement, 0).chars().collect();
        assert_eq!(centroid(&chars, 'A'), centroid(&chars, 'B'));
    }

    #[test]
    fn two_rows_are_abba_over_baab_and_mirror_about_the_axis() {
        let placement = build(&input_pair(32, 2), &leaf()).unwrap();
        assert_eq!(row(&placement, 0), format!("D{}D", "ABBA".repeat(8)));
        assert_eq!(row(&placement, 1), format!("D{}D", "BAAB".repeat(8)));
        let axis = axis(&placement);
        for unit in &placement.units {
            let twin = placement
                .units
                .iter()
                .find(|u| u.row == unit.row && u.x + leaf().activ.x1 == 2 * axis - unit.x - leaf().activ.x0);
            let twin = twin.unwrap_or_else(|| panic!("{} has no mirror image", unit.name));
            assert_eq!(twin.group, unit.group, "{} and {}", unit.name, twin.name);
        }
        for (group, count) in [("A", 32), ("B", 32), ("dummy", 4)] {
            assert_eq!(placement.units.iter().filter(|u| u.group == group).count(), count);
        }
    }

    #[test]
    fn only_the_centre_gap_is_wider() {
        let placement = build(&spec("ABBA", 4, 1, 1), &leaf()).unwrap();
        let xs: Vec<i32> = placement.units.iter().map(|u| u.x).collect();
        let steps: Vec<i32> = xs.windows(2).map(|w| w[1] - w[0]).collect();
        let pitch = placement.unit_pitch;
        assert_eq!(steps, [pitch, pitch, pitch, pitch, pitch + CENTRE_GAP - UNIT_GAP, pitch, pitch, pitch, pitch]);
    }

    #[test]
    fn dummies_have_every_terminal_on_the_rail() {
        let placement = build(&input_pair(32, 2), &leaf()).unwrap();
        for unit in placement.units.iter().filter(|u| u.group == "dummy") {
            assert_eq!(unit.nets, Terminals::new("vss", "vss", "vss", "vss"));
        }
    }

    #[test]
    fn ports_in_order_and_inside_the_cell() {
        let placement = build(&input_pair(32, 2), &leaf()).unwrap();
        assert_eq!(placement.port_names(), ["inp", "inn", "xp", "xn", "tail", "vss"]);
        assert_eq!(placement.pairs, [["inp".to_string(), "inn".to_string()], ["xp".to_string(), "xn".to_string()]]);
        assert_eq!((placement.bbox.x0, placement.bbox.y0), (0, 0));
        for shape in &placement.shapes {
            assert!(placement.bbox.contains(&shape.rect), "{shape:?} sticks out");
        }
    }

    #[test]
    fn each_n_side_pin_is_the_mirror_image_of_its_p_side_pin() {
        let placement = build(&input_pair(32, 2), &leaf()).unwrap();
        let axis = axis(&placement);
        for [p, n] in &placement.pairs {
            let pins = |net: &str| -> Vec<Rect> { placement.ports.iter().filter(|q| q.name == net).map(|q| q.rect).collect() };
            let (p_pins, n_pins) = (pins(p), pins(n));
            assert_eq!(p_pins.len(), 2, "{p} has a pin in each row");
            for (pp, nn) in p_pins.iter().zip(&n_pins) {
                assert!(pp.x1 <= axis, "{p} is not left of the axis");
                assert_eq!(*nn, Rect::new(2 * axis - pp.x1, pp.y0, 2 * axis - pp.x0, pp.y1), "{n} against {p}");
            }
        }
    }

    #[test]
    fn every_differential_strap_crosses_over_at_the_axis() {
        // Away from the crossover, the metal under a mirrored point of the p side's strap is the n side's, in every
        // row and on every track.
        let placement = build(&input_pair(32, 2), &leaf()).unwrap();
        let axis = axis(&placement);
        let metal2 = |net: &str| -> Vec<Rect> {
            placement.shapes.iter().filter(|s| s.layer == "Metal2" && s.net.as_deref() == Some(net)).map(|s| s.rect).collect()
        };
        let covers = |rects: &[Rect], x: i32, y: i32| rects.iter().any(|r| r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1);
        for [p, n] in &placement.pairs {
            let (p_metal, n_metal) = (metal2(p), metal2(n));
            let straps: Vec<&Rect> = p_metal.iter().filter(|r| r.width() > 10 * TRACK_WIDTH).collect();
            assert_eq!(straps.len(), 4, "{p} has a strap on each side in each of two rows");
            for strap in straps {
                for x in (strap.x0..strap.x1).step_by(500).filter(|x| (x - axis).abs() > CROSS_OFFSET + VIA2_PAD) {
                    let (mx, y) = (2 * axis - x, strap.center_y());
                    assert!(covers(&n_metal, mx, y), "the mirror of {p} at ({x}, {y}) is not on {n}");
                    assert!(!covers(&p_metal, mx, y), "the mirror of {p} at ({x}, {y}) lands on {p}");
                }
            }
        }
    }

    #[test]
    fn a_shared_gate_and_sources_on_the_rail_take_one_track_each() {
        let nets = PairNets {
            a_gate: "vbp".into(),
            a_drain: "xp".into(),
            b_gate: "vbp".into(),
            b_drain: "xn".into(),
            source: "vdd".into(),
            p_side: vec!["xp".into()],
        };
        let pmos = PairSpec { nets, device: device::lookup("sg13_hv_pmos").unwrap(), ..spec("ABBA", 8, 1, 1) };
        let placement = build(&pmos, &leaf()).unwrap();
        assert_eq!(placement.port_names(), ["vbp", "xp", "xn", "vdd"]);
        assert_eq!(placement.pairs, [["xp".to_string(), "xn".to_string()]]);
        let vbp: Vec<&Port> = placement.ports.iter().filter(|p| p.name == "vbp").collect();
        assert_eq!(vbp.len(), 1);
        assert_eq!(vbp[0].rect.center_x(), axis(&placement), "the shared gate's pin is centred");
        assert!(placement.shapes.iter().any(|s| s.layer == "NWell"));
    }

    #[test]
    fn nets_that_make_no_pair_are_refused() {
        let mut nets = PairNets::generic();
        nets.b_drain = "da".into();
        assert!(nets.check("vss").unwrap_err().to_string().contains("one device"));
        let mut nets = PairNets::generic();
        nets.p_side = vec!["ga".into(), "gb".into(), "da".into()];
        assert!(nets.check("vss").unwrap_err().to_string().contains("exactly one of ga and gb"));
        let mut nets = PairNets::generic();
        nets.a_gate = "vss".into();
        assert!(nets.check("vss").is_err());
        let mut nets = PairNets::generic();
        nets.source = String::new();
        assert!(nets.check("vss").is_err());
    }

    #[test]
    fn each_gate_has_one_via_on_its_own_strap() {
        let placement = build(&spec("ABBA", 4, 1, 1), &leaf()).unwrap();
        for net in ["ga", "gb", "da", "db", "s"] {
            let vias = placement.shapes.iter().filter(|s| s.layer == "Via1" && s.net.as_deref() == Some(net)).count();
            let expected = if net == "s" { 8 } else { 4 };
            assert_eq!(vias, expected, "{net}");
        }
    }

    #[test]
    fn no_nmos_activ_is_far_from_the_ring() {
        // Every point of a unit lies within this distance of the ring's top or bottom side (LU.b asks 20 um).
        let placement = build(&input_pair(32, 2), &leaf()).unwrap();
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

    #[test]
    fn rows_beyond_the_ties_reach_are_refused() {
        let err = build(&input_pair(32, 4), &leaf()).unwrap_err().to_string();
        assert!(err.contains("beyond LU.b"), "{err}");
    }
}
