//! The SPICE subcircuit of a cell, from its placement description.

use crate::circuit::Circuit;
use crate::placement::Placement;

pub fn subcircuit(placement: &Placement) -> String {
    let ports = placement.port_names();
    let mut circuit = Circuit { name: placement.cell.clone(), ports, instances: Vec::new() };
    let mut used = std::collections::BTreeMap::<String, usize>::new();
    for (unit, count) in placement.device_groups() {
        let base = format!("XM{}", unit.group.to_uppercase());
        let seen = used.entry(base.clone()).or_insert(0);
        *seen += 1;
        let name = if *seen == 1 { base } else { format!("{base}{seen}") };
        let n = &unit.nets;
        circuit.mos(&name, &unit.model, [&n.d, &n.g, &n.s, &n.b], unit.w, unit.l, count);
    }
    for (cap, count) in placement.cap_groups() {
        circuit.cap(&format!("X{}", cap.group.to_uppercase()), &cap.model, [&cap.top, &cap.bottom], cap.w, cap.l, count);
    }
    for instance in &placement.instances {
        let nets = instance.nets.iter().map(|c| c.net.clone()).collect();
        circuit.cell(&format!("X{}", instance.name), &instance.cell, nets);
    }
    circuit.spice(&format!("{} written by pattern-tiler from its placement description", placement.cell))
}
