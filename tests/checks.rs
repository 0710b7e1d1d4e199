//! The centroid and dummies checks on cases drawn from tests/cases, and on pair and mirror cells as the tiler builds them.

use std::fs;
use std::path::PathBuf;
use std::process::Command;
use std::sync::OnceLock;

mod common;
use common::{Verdict, check, draw_cases, root};

/// Every case of tests/cases, drawn once for the whole test run.
fn drawn(name: &str) -> PathBuf {
    static FOLDER: OnceLock<PathBuf> = OnceLock::new();
    let gds = FOLDER.get_or_init(|| draw_cases("check-cases")).join(format!("{name}.gds"));
    assert!(gds.is_file(), "no case {name}");
    gds
}

fn both(name: &str) -> (Verdict, Verdict) {
    let gds = drawn(name);
    (check("centroid", &gds), check("dummies", &gds))
}

// ORDERS

#[test]
fn abba_row_passes() {
    let (centroid, dummies) = both("abba");
    centroid.passes().has("+0.000 unit pitch from the common centre in x");
    dummies.passes();
}

#[test]
fn aabb_row_fails_by_the_hand_calculation() {
    // A at 1.5 and B at 3.5 pitches: each group 1 pitch from the centre, the two 2 pitches apart.
    let (centroid, dummies) = both("aabb");
    centroid
        .fails()
        .has("FAIL group sg13_hv_nmos g=ga sd=da/s (2 units) lies -1.000 unit pitch from the common centre in x")
        .has("FAIL group sg13_hv_nmos g=gb sd=db/s (2 units) lies +1.000 unit pitch")
        .has("group centroids lie up to 2.000 unit pitch apart in x");
    dummies.passes();
}

#[test]
fn one_unit_groups_fail() {
    let (centroid, _) = both("ab");
    centroid.fails().has("(one unit, which must sit on the centre position) lies -0.500 unit pitch");
}

#[test]
fn one_unit_group_on_the_centre_passes() {
    let (centroid, dummies) = both("one_unit_on_centre");
    centroid.passes().has("g=gc sd=dc/s (one unit, which must sit on the centre position) lies +0.000");
    dummies.passes();
}

// LIMIT

#[test]
fn just_past_the_limit_fails() {
    let (centroid, _) = both("just_past_limit");
    centroid.fails().has("lies -0.102 unit pitch").has("FAIL group sg13_hv_nmos g=gb sd=db/s (2 units) lies +0.102");
}

#[test]
fn just_inside_the_limit_passes() {
    let (centroid, _) = both("just_inside_limit");
    centroid.passes().has("lies -0.098 unit pitch").has("lies +0.098 unit pitch");
}

#[test]
fn worst_group_is_found_in_either_order() {
    let (a, _) = both("a_worst");
    a.fails().has("worst group sg13_hv_nmos g=ga sd=da/s: 0.167 unit pitch");
    let (b, _) = both("b_worst");
    b.fails().has("worst group sg13_hv_nmos g=gb sd=db/s: 0.167 unit pitch");
}

// DUMMIES

#[test]
fn row_without_its_last_dummy_fails() {
    let (_, dummies) = both("no_last_dummy");
    dummies.fails().has("begins with a dummy and ends with sg13_hv_nmos g=ga sd=da/s");
}

#[test]
fn row_without_its_first_dummy_fails() {
    let (_, dummies) = both("no_first_dummy");
    dummies.fails().has("begins with sg13_hv_nmos g=ga sd=da/s at x = 0.000 um and ends with a dummy");
}

#[test]
fn every_row_is_judged() {
    let (centroid, dummies) = both("upper_row_no_dummy");
    centroid.passes().has("2 rows");
    dummies.fails().has("pass row 1 of 2").has("FAIL row 2 of 2");
}

#[test]
fn one_group_is_no_matched_cell() {
    let (centroid, dummies) = both("one_group");
    centroid.fails().has("1 group of matched devices; a matched cell has at least two");
    dummies.passes();
}

// INPUT THAT CANNOT BE JUDGED

#[test]
fn missing_file_fails() {
    let dir = tempfile::tempdir().unwrap();
    for name in ["centroid", "dummies"] {
        check(name, &dir.path().join("none.gds")).fails().has("is not a file");
    }
}

#[test]
fn garbled_file_fails() {
    let dir = tempfile::tempdir().unwrap();
    let gds = dir.path().join("garbled.gds");
    fs::write(&gds, b"\x00\x06\x00\x02\x02\x58 this is not a stream of records").unwrap();
    for name in ["centroid", "dummies"] {
        check(name, &gds).fails().has("FAIL");
    }
}

#[test]
fn cell_without_devices_fails() {
    let (centroid, dummies) = both("empty");
    centroid.fails().has("holds no MOS device");
    dummies.fails().has("holds no MOS device");
}

#[test]
fn unlabelled_net_fails() {
    let (centroid, dummies) = both("unlabelled_drain");
    centroid.fails().has("has an unlabelled drain net");
    dummies.fails().has("has an unlabelled drain net");
}

#[test]
fn net_with_two_labels_fails() {
    let (centroid, dummies) = both("two_labels");
    centroid.fails().has("has a drain net with several labels (da,db)");
    dummies.fails().has("several labels");
}

// CAPACITORS

#[test]
fn split_capacitor_block_passes() {
    let (centroid, dummies) = both("caps_split");
    centroid
        .passes()
        .has("unit pitch 14.000 um in x and 14.000 um in y, 4 rows, 4 groups")
        .has("pass group cap_cmim top=ca_top bottom=ca_bot (2 units) lies +0.000 unit pitch from the common centre in x")
        .has("pass group cap_cmim top=ce_top bottom=ce_bot (2 units) lies +0.000");
    dummies.passes().has("pass row 1 of 4").has("pass row 4 of 4");
}

#[test]
fn one_unit_capacitor_groups_fail_by_the_hand_calculation() {
    // Centre (1.5, 1.5) pitches, A at (1, 2) and E at (2, 1).
    let (centroid, dummies) = both("caps_one_unit");
    centroid
        .fails()
        .has(
            "FAIL group cap_cmim top=ca_top bottom=ca_bot (one unit, which must sit on the centre position) lies -0.500 \
             unit pitch from the common centre in x and +0.500 in y",
        )
        .has("FAIL group cap_cmim top=ce_top bottom=ce_bot (one unit, which must sit on the centre position) lies +0.500")
        .lacks("holds no");
    dummies.passes();
}

#[test]
fn worst_capacitor_group_is_found_in_either_order() {
    let (a, _) = both("caps_a_worst");
    a.fails().has("worst group cap_cmim top=ca_top bottom=ca_bot: 0.167 unit pitch");
    let (b, _) = both("caps_b_worst");
    b.fails().has("worst group cap_cmim top=cb_top bottom=cb_bot: 0.167 unit pitch");
}

#[test]
fn plates_without_a_mim_fail() {
    let (centroid, dummies) = both("caps_empty");
    centroid.fails().has("holds no MOS device or capacitor");
    dummies.fails().has("holds no MOS device or capacitor");
}

#[test]
fn unlabelled_plate_fails() {
    let (centroid, dummies) = both("caps_unlabelled_plate");
    centroid.fails().has("cap_cmim at (42.000, 14.000) um has an unlabelled bottom plate net");
    dummies.fails().has("has an unlabelled bottom plate net");
}

#[test]
fn plate_with_two_labels_fails() {
    let (centroid, dummies) = both("caps_two_labels");
    centroid.fails().has("has a top plate net with several labels (ca_top,cb_top)");
    dummies.fails().has("several labels");
}

#[test]
fn truncated_capacitor_array_fails() {
    let dir = tempfile::tempdir().unwrap();
    let gds = dir.path().join("truncated.gds");
    let whole = fs::read(drawn("caps_split")).unwrap();
    fs::write(&gds, &whole[..whole.len() / 2]).unwrap();
    for name in ["centroid", "dummies"] {
        check(name, &gds).fails().has("cannot read");
    }
}

// CELLS FROM THE TILER

/// Runs the tiler with ARGS into a temporary folder CELL, with the project's leaf cache, and gives the GDS.
fn tiled(cell: &str, args: &[&str]) -> (tempfile::TempDir, PathBuf) {
    let dir = tempfile::tempdir().unwrap();
    let target = dir.path().join(cell);
    let output = Command::new(env!("CARGO_BIN_EXE_pattern-tiler"))
        .arg("--cache")
        .arg(root().join("build/cache"))
        .args(args)
        .arg("-o")
        .arg(&target)
        .output()
        .unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    (dir, target.join(format!("{cell}.gds")))
}

fn tiled_pair(m: &str, pattern: &str) -> (tempfile::TempDir, PathBuf) {
    tiled("pair_in", &["pair", "--dev", "sg13_hv_nmos", "--w", "8u", "--l", "1u", "--m", m, "--pattern", pattern])
}

#[test]
fn tiled_pairs_pass() {
    for (m, pattern, devices) in [("4", "ABBA", "10 devices"), ("16", "ABBA", "34 devices"), ("2", "BAAB", "6 devices")] {
        let (_dir, gds) = tiled_pair(m, pattern);
        check("centroid", &gds).passes().has("unit pitch 2.280 um in x").has("2 groups");
        check("dummies", &gds).passes().has(devices);
    }
}

fn tiled_mirror(dev: &str, ratio: &str, reference: &str) -> (tempfile::TempDir, PathBuf) {
    let size = ["--unit-w", "2u", "--l", "2u", "--pattern", "auto"];
    let mut args = vec!["mirror", "--dev", dev, "--ratio", ratio, "--ref", reference];
    args.extend(size);
    tiled("mirror", &args)
}

#[test]
fn tiled_mirrors_pass() {
    // A one-unit group on the centre; odd groups in mirrored triples; an NMOS array with a reference group
    for (dev, ratio, reference, groups) in [
        ("sg13_hv_pmos", "1:2:4:8:16", "0", "5 groups"),
        ("sg13_hv_pmos", "3:5:7", "0", "3 groups"),
        ("sg13_hv_nmos", "1:3:4", "2", "4 groups"),
    ] {
        let (_dir, gds) = tiled_mirror(dev, ratio, reference);
        let centroid = check("centroid", &gds);
        centroid.passes().has(groups).has("+0.000 in y");
        if ratio.starts_with("1:") {
            centroid.has("one unit, which must sit on the centre position");
        }
        check("dummies", &gds).passes();
    }
}
