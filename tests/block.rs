//! The block's netlist against the flat schematic of the same sizing, and bad placement descriptions refused.

use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

mod common;
use common::{build_block, root};

use pattern_tiler::circuit;
use pattern_tiler::circuit::{Circuit, Element};
use pattern_tiler::fdota::block::{self, BlockPlacement};
use pattern_tiler::fdota::cells::sized_schematic;
use pattern_tiler::fdota::schematic::Schematic;

/// The block built from the committed inputs into a scratch folder.
fn built() -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    build_block(folder.path());
    folder
}

fn read(folder: &Path, file: &str) -> String {
    fs::read_to_string(folder.join("fdota").join(file)).unwrap_or_else(|e| panic!("reading {file}: {e}"))
}

fn flat() -> Schematic {
    let at = |path: &str| root().join(path);
    sized_schematic(&at("specs/fdota.toml"), &at("signoff/fdota.limits.toml"), &at("tables")).unwrap().1
}

/// Model, W, L, count and terminal nets of a device; None for a cell instance.
fn device(element: &Element) -> Option<(String, i32, i32, usize, Vec<String>)> {
    match element {
        Element::Mos { model, d, g, s, b, w, l, m } => {
            Some((model.clone(), *w, *l, *m, vec![d.clone(), g.clone(), s.clone(), b.clone()]))
        }
        Element::Cap { model, plus, minus, w, l, m } => Some((model.clone(), *w, *l, *m, vec![plus.clone(), minus.clone()])),
        Element::Cell { .. } => None,
    }
}

/// A device whose terminals all lie on one net: a dummy, which stands for no device of the schematic.
fn dummy(element: &Element) -> bool {
    device(element).is_some_and(|(.., nets)| nets.iter().all(|n| *n == nets[0]))
}

fn devices_tsv(text: &str) -> BTreeMap<String, String> {
    let mut rows = text.lines().filter(|l| !l.starts_with('#'));
    assert_eq!(rows.next(), Some("role\tpath"));
    rows.map(|row| {
        let (role, path) = row.split_once('\t').unwrap();
        (role.to_string(), path.to_string())
    })
    .collect()
}

#[test]
fn the_block_holds_every_device_of_the_flat_schematic_and_no_other() {
    let folder = built();
    let flattened = circuit::flatten(&read(folder.path(), "fdota.spice"), "fdota").unwrap();
    let schematic = flat();
    let paths = devices_tsv(&read(folder.path(), "devices.tsv"));
    assert_eq!(flattened.ports, schematic.circuit.ports);

    // device counts, dummies apart
    let drawn: Vec<_> = flattened.instances.iter().filter(|i| !dummy(&i.element)).collect();
    assert_eq!(drawn.len(), schematic.circuit.instances.len());
    assert_eq!(paths.len(), schematic.circuit.instances.len());

    // the same device and the same net on every terminal, found through devices.tsv
    let by_path: BTreeMap<String, &Element> = drawn.iter().map(|i| (i.name.to_lowercase(), &i.element)).collect();
    let mut width: BTreeMap<String, [i64; 2]> = BTreeMap::new();
    for instance in &schematic.circuit.instances {
        let role = block::role_of(&instance.name);
        let path = paths.get(role).unwrap_or_else(|| panic!("devices.tsv has no {role}"));
        let element = by_path.get(path).unwrap_or_else(|| panic!("the block has no {path} for {role}"));
        let (want, got) = (device(&instance.element).unwrap(), device(element).unwrap());
        assert_eq!(got, want, "{role} at {path}");
        let kind = schematic.roles.get(&instance.name).copied().unwrap_or("CMFB capacitor").to_string();
        let sums = width.entry(kind).or_default();
        sums[0] += (want.1 as i64) * want.3 as i64;
        sums[1] += (got.1 as i64) * got.3 as i64;
    }
    // total W of each role, the way a netlist compare would add it up
    let mut in_block: BTreeMap<String, i64> = BTreeMap::new();
    for (role, path) in &paths {
        let kind = schematic.roles.get(&format!("X{role}")).copied().unwrap_or("CMFB capacitor").to_string();
        let (_, w, _, m, _) = device(by_path[path]).unwrap();
        *in_block.entry(kind).or_default() += w as i64 * m as i64;
    }
    for (kind, [flat_w, block_w]) in &width {
        assert_eq!(flat_w, block_w, "{kind}");
        assert_eq!(in_block[kind], *flat_w, "{kind}");
    }
}

#[test]
fn each_cell_of_the_netlist_is_the_cell_s_own_view() {
    let folder = built();
    let netlist = read(folder.path(), "fdota.spice");
    for cell in ["pair_in", "src_p", "casc_p", "casc_n", "sink_n", "bias_n", "trim_dac", "cmfb_caps"] {
        let view = read(folder.path(), &format!("cells/{cell}/{cell}.spice"));
        assert!(netlist.contains(&view), "{cell} differs from its view");
    }
    assert_eq!(netlist, fs::read_to_string(root().join("views/fdota.spice")).unwrap(), "views/fdota.spice is stale");
}

/// The block's description and its cells' netlists, as the block command wrote them.
fn description(folder: &Path) -> (BlockPlacement, BTreeMap<String, String>) {
    let placed: BlockPlacement = serde_json::from_str(&read(folder, "placement.json")).unwrap();
    let cells = placed.cells.iter().map(|c| (c.cell.clone(), read(folder, &format!("cells/{0}/{0}.spice", c.cell)))).collect();
    (placed, cells)
}

fn refused(placed: &BlockPlacement, cells: &BTreeMap<String, String>, words: &str) {
    let error = format!("{:#}", block::netlist(placed, cells).unwrap_err());
    assert_eq!(error.lines().count(), 1, "{error}");
    assert!(error.contains(words), "'{words}' is not in: {error}");
}

#[test]
fn the_description_as_written_gives_the_written_netlist() {
    let folder = built();
    let (placed, cells) = description(folder.path());
    assert_eq!(block::netlist(&placed, &cells).unwrap(), read(folder.path(), "fdota.spice"));
    assert_eq!(block::devices_tsv(&placed).unwrap(), read(folder.path(), "devices.tsv"));
    assert!(placed.cells.iter().all(|c| c.position.x.is_some() && c.position.y.is_some()), "every cell is placed");
    assert!(placed.units.iter().all(|u| u.position.x.is_some() && u.leaf.is_some()), "every loose unit is placed");
}

#[test]
fn a_net_on_no_port_of_its_cell_is_refused() {
    let folder = built();
    let (mut placed, cells) = description(folder.path());
    let sink = placed.cells.iter_mut().find(|c| c.cell == "sink_n").unwrap();
    sink.nets.iter_mut().find(|c| c.port == "cmc").unwrap().port = "cmcx".into();
    refused(&placed, &cells, "Xsink_n connects cmc to cmcx, which is no port of sink_n");
}

#[test]
fn a_port_left_open_is_refused() {
    let folder = built();
    let (mut placed, cells) = description(folder.path());
    let dac = placed.cells.iter_mut().find(|c| c.cell == "trim_dac").unwrap();
    dac.nets.retain(|c| c.port != "d5");
    refused(&placed, &cells, "Xtrim_dac gives port d5 of trim_dac 0 nets, not one");
}

#[test]
fn a_cell_listed_twice_is_refused() {
    let folder = built();
    let (mut placed, cells) = description(folder.path());
    let mut again = placed.cells[0].clone();
    again.name = "Xpair_in2".into();
    placed.cells.push(again);
    refused(&placed, &cells, "cell pair_in is listed twice in the block");
}

#[test]
fn a_role_on_no_device_of_its_cell_is_refused() {
    let folder = built();
    let (mut placed, cells) = description(folder.path());
    placed.cells[0].roles[0].device = "XMQ".into();
    refused(&placed, &cells, "Xpair_in gives M1 to XMQ, which is no device of pair_in");
}

#[test]
fn a_role_given_twice_is_refused() {
    let folder = built();
    let (mut placed, _) = description(folder.path());
    placed.units[0].name = "XM1".into();
    let error = format!("{:#}", block::devices_tsv(&placed).unwrap_err());
    assert_eq!(error, "role M1 stands twice in the block");
}

#[test]
fn a_flattened_instance_of_an_undefined_cell_or_with_too_few_nets_is_refused() {
    let text = "* t\n.subckt inner a b\nXM1 a b a b sg13_hv_nmos w=1u l=1u ng=1 m=1\n.ends inner\n\
                .subckt top x y\nXI x y inner\n.ends top\n";
    let flat = circuit::flatten(text, "top").unwrap();
    assert_eq!(flat.instances.len(), 1);
    assert_eq!(flat.instances[0].name, "XI.XM1");
    for (bad, words) in [
        (text.replace("XI x y inner", "XI x y other"), "which is not defined"),
        (text.replace("XI x y inner", "XI x inner"), "gives 1 nets to the 2 ports of inner"),
        (text.replace(".ends inner\n", ""), "a .subckt inside another"),
        (format!("{text}{}", &text[4..]), "defined twice"),
    ] {
        let error = format!("{:#}", circuit::flatten(&bad, "top").unwrap_err());
        assert!(error.contains(words), "{words}: {error}");
    }
    let circuit: Circuit = circuit::flatten(text, "inner").unwrap();
    assert_eq!(circuit.instances[0].name, "XM1");
}
