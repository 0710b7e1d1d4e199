//! The block's cells against the flat schematic, device by device, and their abstracts against the mirror rules.

use std::fs;
use std::path::Path;
use std::process::Command;

mod common;
use common::root;

use pattern_tiler::fdota::cells::{CellPlan, CellSpec, plan, role_findings, sized_schematic};
use pattern_tiler::kitmodels::KitModels;
use pattern_tiler::pins::{centre_findings, mirror_findings, read_lef};

fn sized() -> (pattern_tiler::fdota::sizing::Sizes, pattern_tiler::fdota::schematic::Schematic) {
    let at = |path: &str| root().join(path);
    sized_schematic(&at("specs/fdota.toml"), &at("signoff/fdota.limits.toml"), &at("tables")).unwrap()
}

fn plans() -> Vec<CellPlan> {
    let (sizes, schematic) = sized();
    plan(&schematic, &sizes, &KitModels::from_env().unwrap(), "", "").unwrap()
}

/// The flat schematic of the committed sizing, which the block's netlist divides into cells.
fn flat() -> String {
    sized().1.circuit.spice("flat")
}

fn view(name: &str) -> String {
    let path = root().join("views").join(name);
    fs::read_to_string(&path).unwrap_or_else(|e| panic!("reading {}: {e}", path.display()))
}

// DEVICE ROLES

#[test]
fn every_device_of_every_cell_matches_its_role() {
    let flat = flat();
    let plans = plans();
    let names: Vec<&str> = plans.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, ["pair_in", "src_p", "casc_p", "casc_n", "sink_n", "bias_n", "trim_dac", "cmfb_caps"]);
    for plan in &plans {
        let findings = role_findings(plan, &view(&format!("{}.spice", plan.name)), &flat).unwrap();
        assert!(findings.is_empty(), "{}", findings.join("\n"));
    }
}

#[test]
fn a_source_moved_to_another_net_is_found() {
    let flat = flat();
    let plans = plans();
    let pair_in = plans.iter().find(|p| p.name == "pair_in").unwrap();
    let cell = view("pair_in.spice");
    let moved = cell.replace("XMA xn inp tail vss ", "XMA xn inp vss vss ");
    assert_ne!(moved, cell, "the case no longer edits the netlist");
    let findings = role_findings(pair_in, &moved, &flat).unwrap();
    assert_eq!(findings, ["pair_in: XMA (XM1) has source vss, and XM1 of the schematic has tail"]);
}

#[test]
fn a_group_s_source_moved_to_the_rail_is_found() {
    let flat = flat();
    let plans = plans();
    let casc_n = plans.iter().find(|p| p.name == "casc_n").unwrap();
    let cell = view("casc_n.spice");
    let moved = cell.replace("XM8 outp vcn sp vss ", "XM8 outp vcn vss vss ");
    assert_ne!(moved, cell, "the case no longer edits the netlist");
    let findings = role_findings(casc_n, &moved, &flat).unwrap();
    assert_eq!(findings, ["casc_n: XM8 (XM8) has source vss, and XM8 of the schematic has sp"]);
}

#[test]
fn a_wrong_count_size_or_gate_is_found() {
    let flat = flat();
    let plans = plans();
    let src_p = plans.iter().find(|p| p.name == "src_p").unwrap();
    let cell = view("src_p.spice");
    let line = cell.lines().find(|l| l.starts_with("XMB ")).unwrap().to_string();
    for (edited, words) in [
        (line.replace("m=8", "m=7"), "has m 7, and XM5 of the schematic has 8"),
        (line.replace("l=2u", "l=1u"), "has l 1000, and XM5 of the schematic has 2000"),
        (line.replace("xn vbp", "xn vcp"), "has gate src_p/vcp, and XM5 of the schematic has vbp"),
    ] {
        let findings = role_findings(src_p, &cell.replace(&line, &edited), &flat).unwrap();
        assert!(findings.iter().any(|f| f.contains(words)), "{words}: {findings:?}");
    }
}

#[test]
fn a_device_with_no_role_or_a_missing_group_is_found() {
    let flat = flat();
    let plans = plans();
    let pair_in = plans.iter().find(|p| p.name == "pair_in").unwrap();
    let cell = view("pair_in.spice");
    let extra = cell.replace(".ends pair_in", "XMC xp inp tail vss sg13_hv_nmos w=8u l=1u ng=1 m=1\n.ends pair_in");
    let findings = role_findings(pair_in, &extra, &flat).unwrap();
    assert_eq!(findings, ["pair_in: XMC stands for no instance of the schematic"]);
    let without_b: String = cell.lines().filter(|l| !l.starts_with("XMB ")).map(|l| format!("{l}\n")).collect();
    let findings = role_findings(pair_in, &without_b, &flat).unwrap();
    assert_eq!(findings, ["pair_in: group B is drawn as 0 devices, not one"]);
}

#[test]
fn garbled_netlists_are_refused() {
    let flat = flat();
    let plans = plans();
    let pair_in = plans.iter().find(|p| p.name == "pair_in").unwrap();
    let cell = view("pair_in.spice");
    assert!(role_findings(pair_in, &cell.replace("w=8u", "w=8q"), &flat).is_err());
    assert!(role_findings(pair_in, &cell.replace(".ends pair_in", ""), &flat).is_err());
    assert!(role_findings(pair_in, &cell, &flat.replace("XM1 ", "XM1x ")).is_err(), "the schematic has no XM1");
    assert!(role_findings(pair_in, &view("src_p.spice"), &flat).is_err(), "another cell's netlist");
}

// PINS

/// The findings of the mirror rules on a committed abstract.
fn pin_findings(name: &str, pairs: &[(&str, &str)]) -> Vec<String> {
    mirror_findings(&read_lef(&view(&format!("{name}.lef"))).unwrap(), pairs)
}

#[test]
fn core_cells_and_the_ring_cells_have_mirror_image_pins() {
    for plan in plans().into_iter().filter(|p| matches!(p.spec, CellSpec::Pair(_) | CellSpec::Array(_))) {
        let pairs = plan.pairs();
        let pairs: Vec<(&str, &str)> = pairs.iter().map(|(p, n)| (p.as_str(), n.as_str())).collect();
        let mut names = vec![plan.name.clone()];
        if ["pair_in", "src_p"].contains(&plan.name.as_str()) {
            names.push(format!("{}_ring", plan.name));
        }
        for name in names {
            let findings = pin_findings(&name, &pairs);
            assert!(findings.is_empty(), "{name}:\n{}", findings.join("\n"));
        }
    }
}

#[test]
fn the_dac_is_symmetric() {
    let findings = pin_findings("trim_dac", &[]);
    assert!(findings.is_empty(), "{}", findings.join("\n"));
}

#[test]
fn the_capacitor_array_has_mirror_image_pins() {
    // Cc+ and Cs+ are c0 and c1, their partners c3 and c2
    let pairs = [("c0_top", "c3_top"), ("c0_bot", "c3_bot"), ("c1_top", "c2_top"), ("c1_bot", "c2_bot")];
    let planned = plans().into_iter().find(|p| p.name == "cmfb_caps").unwrap().pairs();
    let planned: Vec<(&str, &str)> = planned.iter().map(|(p, n)| (p.as_str(), n.as_str())).collect();
    assert_eq!(planned, [pairs[0], pairs[1], pairs[2], pairs[3]]);
    let findings = pin_findings("cmfb_caps", &pairs);
    assert!(findings.is_empty(), "{}", findings.join("\n"));
}

#[test]
fn every_cell_that_the_block_centres_has_an_on_grid_centre() {
    let mut names: Vec<String> = plans().iter().map(|p| p.name.clone()).collect();
    names.extend(["pair_in_ring".to_string(), "src_p_ring".to_string()]);
    for name in names {
        let findings = centre_findings(&read_lef(&view(&format!("{name}.lef"))).unwrap());
        assert!(findings.is_empty(), "{}", findings.join("\n"));
    }
}

// PLANTED AABB ORDER

/// The pair_aabb patch applied to a copy of the pattern code, compiled alone and run on a pair of 32 units per side
/// in two rows. Gives the rows as printed.
fn patched_rows(work: &Path) -> Vec<String> {
    fs::create_dir_all(work.join("src")).unwrap();
    fs::copy(root().join("src/pattern.rs"), work.join("src/pattern.rs")).unwrap();
    let applied =
        Command::new("git").arg("apply").arg(root().join("tests/faults/pair_aabb.patch")).current_dir(work).output().unwrap();
    assert!(applied.status.success(), "the patch does not apply: {}", String::from_utf8_lossy(&applied.stderr));
    let mut code = fs::read_to_string(work.join("src/pattern.rs")).unwrap();
    code.push_str(
        "\n#[test]\nfn rows_of_the_input_pair() {\n    for row in pair_rows(\"ABBA\", 32, 2).unwrap() {\n        \
         println!(\"row {}\", row.iter().collect::<String>());\n    }\n}\n",
    );
    fs::write(work.join("pattern.rs"), code).unwrap();

    // anyhow is the pattern code's one dependency; the test binary's own folder holds its build
    let deps = std::env::current_exe().unwrap().parent().unwrap().to_path_buf();
    let anyhow = fs::read_dir(&deps)
        .unwrap()
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| {
            p.file_name().unwrap().to_string_lossy().starts_with("libanyhow-") && p.extension().is_some_and(|e| e == "rlib")
        })
        .max_by_key(|p| fs::metadata(p).unwrap().modified().unwrap())
        .expect("an anyhow build beside the test binary");
    let compiled = Command::new("rustc")
        .args(["--edition", "2024", "--test", "-O", "--crate-name", "patched", "-L"])
        .arg(&deps)
        .arg("--extern")
        .arg(format!("anyhow={}", anyhow.display()))
        .arg("-o")
        .arg(work.join("patched"))
        .arg(work.join("pattern.rs"))
        .output()
        .unwrap();
    assert!(compiled.status.success(), "compiling the patched code: {}", String::from_utf8_lossy(&compiled.stderr));
    let ran = Command::new(work.join("patched")).args(["rows_of_the_input_pair", "--exact", "--nocapture"]).output().unwrap();
    assert!(ran.status.success(), "{}", String::from_utf8_lossy(&ran.stderr));
    String::from_utf8_lossy(&ran.stdout).lines().filter_map(|l| l.strip_prefix("row ")).map(str::to_string).collect()
}

#[test]
fn the_planted_aabb_order_leaves_the_two_row_pair_half_a_pitch_off() {
    let work = tempfile::tempdir().unwrap();
    let rows = patched_rows(work.path());
    assert_eq!(rows, ["AABB".repeat(8), "BAAB".repeat(8)], "the second row is not the complement written afresh");

    // A sits at 14.5 pitches in the first row and 15.5 in the second, against a centre at 15.5
    let cells: Vec<(usize, char)> = rows.iter().flat_map(|r| r.chars().enumerate()).collect();
    let mean = |group: char| {
        let xs: Vec<f64> = cells.iter().filter(|(_, c)| *c == group).map(|(x, _)| *x as f64).collect();
        xs.iter().sum::<f64>() / xs.len() as f64
    };
    let centre = (rows[0].len() as f64 - 1.0) / 2.0;
    assert!((mean('A') - centre).abs() >= 0.5, "A lies {:.3} pitch from the centre", mean('A') - centre);
    assert!((mean('B') - centre).abs() >= 0.5, "B lies {:.3} pitch from the centre", mean('B') - centre);
}
