//! The SPICE subcircuit of a cell, from its placement description.

use crate::placement::Placement;
use crate::units::format_length;

pub fn subcircuit(placement: &Placement) -> String {
    let ports: Vec<&str> = placement.ports.iter().map(|p| p.name.as_str()).collect();
    let mut text = format!("* {} written by pattern-tiler from its placement description\n", placement.cell);
    text.push_str(&format!(".subckt {} {}\n", placement.cell, ports.join(" ")));
    let mut used = std::collections::BTreeMap::<String, usize>::new();
    for (unit, count) in placement.device_groups() {
        let base = format!("XM{}", unit.group.to_uppercase());
        let seen = used.entry(base.clone()).or_insert(0);
        *seen += 1;
        let name = if *seen == 1 { base } else { format!("{base}{seen}") };
        let n = &unit.nets;
        text.push_str(&format!(
            "{name} {} {} {} {} {} w={} l={} ng=1 m={count}\n",
            n.d,
            n.g,
            n.s,
            n.b,
            unit.model,
            format_length(unit.w),
            format_length(unit.l)
        ));
    }
    text.push_str(&format!(".ends {}\n", placement.cell));
    text
}
