use anyhow::{Result, bail};

use crate::array::{self, ArrayGroup, ArraySpec};
use crate::device::Device;
use crate::leaf::Leaf;
use crate::pattern;
use crate::placement::{Placement, Unit};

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

/// The mirror as a matched array: every group on the one gate net with its source on the rail.
pub fn array_spec(spec: &MirrorSpec) -> ArraySpec {
    let rail = spec.device.rail();
    let groups = groups(spec)
        .into_iter()
        .map(|g| ArrayGroup { name: g.name, drain: g.drain, gate: GATE.into(), source: rail.into(), count: g.count })
        .collect();
    ArraySpec {
        cell: spec.cell.clone(),
        device: spec.device,
        w: spec.w,
        l: spec.l,
        groups,
        pairs: Vec::new(),
        dummies: spec.dummies,
        command: spec.command.clone(),
        kit_version: spec.kit_version.clone(),
    }
}

/// Rows of units in the auto pattern, drawn by the matched array: one gate track above each row, the rail and drain
/// tracks below, Metal3 columns on both sides and a tie ladder.
pub fn build(spec: &MirrorSpec, leaf: &Leaf) -> Result<Placement> {
    check(spec)?;
    array::build(&array_spec(spec), leaf)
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
    use crate::device::{self, Polarity};
    use crate::geom::Rect;
    use crate::leaf::LeafKey;
    use crate::placement::{PortUse, Terminals};
    use crate::rules::*;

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
