//! The checks of the placed block and the placed-checks stage on cells drawn by tests/cases/placed/draw.py.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

mod common;
use common::{Verdict, klayout, root};

/// The folder of drawn cases, drawn once for this test binary.
fn drawn(name: &str) -> PathBuf {
    static FOLDER: OnceLock<PathBuf> = OnceLock::new();
    let folder = FOLDER.get_or_init(|| {
        let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("placed-cases");
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        let output = klayout(&root().join("tests/cases/placed/draw.py"), &[("out", &folder)]);
        assert!(output.status.success(), "drawing the cases: {}", String::from_utf8_lossy(&output.stderr));
        folder
    });
    let gds = folder.join(format!("{name}.gds"));
    assert!(gds.is_file(), "no case {name}");
    gds
}

fn script(name: &str) -> PathBuf {
    root().join("checks").join(format!("{name}.py"))
}

fn xor(block: &Path, cell: &str, against: &Path) -> Verdict {
    Verdict::of(&klayout(&script("xor"), &[("gds", block), ("cell", Path::new(cell)), ("against", against)]))
}

/// checks/NAME.py on one cell of the block, with labels=FILE or labels=none where given.
fn placed(name: &str, cell: &str, labels: Option<&Path>) -> Verdict {
    let block = drawn("block");
    let mut variables = vec![("gds", block.as_path()), ("cell", Path::new(cell))];
    if let Some(labels) = labels {
        variables.push(("labels", labels));
    }
    Verdict::of(&klayout(&script(name), &variables))
}

fn one_line(verdict: &Verdict) -> &Verdict {
    assert_eq!(verdict.text.lines().count(), 1, "more than one line:\n{}", verdict.text);
    verdict
}

// XOR

#[test]
fn equal_copies_pass() {
    // abba is copied flat and aabb with its leaf cell. Texts are no shapes, so 8/25 is no layer here.
    xor(&drawn("block"), "abba", &drawn("abba"))
        .passes()
        .has("xor abba: pass layer 8/0 is the same (19 polygons)")
        .has("xor abba: pass layer 8/2 is the same (1 polygon)")
        .lacks("8/25")
        .ends_with("xor abba: PASS");
    xor(&drawn("block"), "aabb", &drawn("aabb")).passes().lacks("FAIL");
}

#[test]
fn shape_moved_by_5_nm_fails() {
    // The drain strap of the first A unit, 0.24 by 1.8 um, moved right by 5 nm leaves two slivers of 0.009 um2.
    xor(&drawn("block_moved"), "abba", &drawn("abba"))
        .fails()
        .has("xor abba: FAIL layer 8/0 differs, 0.018000 um2 from (3.210, -0.900) to (3.455, 0.900) um")
        .has("pass layer 1/0 is the same")
        .ends_with("xor abba: FAIL");
}

#[test]
fn shape_on_a_layer_the_cell_does_not_use_fails() {
    xor(&drawn("block_extra"), "abba", &drawn("abba"))
        .fails()
        .has("xor abba: FAIL layer 10/0 holds shapes only in the placed copy, 1.000000 um2 from (3.000, 1.000) to (4.000, 2.000) um")
        .has("pass layer 8/0 is the same");
}

#[test]
fn xor_input_that_cannot_be_judged_fails() {
    let dir = tempfile::tempdir().unwrap();
    let garbled = dir.path().join("garbled.gds");
    fs::write(&garbled, b"\x00\x06\x00\x02\x02\x58 this is not a stream of records").unwrap();
    let missing = dir.path().join("none.gds");
    let (block, abba) = (drawn("block"), drawn("abba"));

    one_line(xor(&block, "stray", &abba).fails()).has("xor stray: FAIL").has("has no cell stray");
    one_line(xor(&missing, "abba", &abba).fails()).has("xor abba: FAIL").has("none.gds is not a file");
    one_line(xor(&garbled, "abba", &abba).fails()).has("xor abba: FAIL cannot read");
    one_line(xor(&block, "abba", &drawn("aabb")).fails()).has("aabb.gds has top cell aabb, not abba");
}

// LABELS FROM THE SIGNED-OFF GDS

#[test]
fn copy_with_its_own_labels_is_judged_as_the_cell() {
    placed("centroid", "abba", Some(&drawn("abba")))
        .passes()
        .has("centroid abba: pass group sg13_hv_nmos g=ga sd=da/s (2 units) lies +0.000 unit pitch");
    placed("dummies", "abba", Some(&drawn("abba"))).passes().has("begins with a dummy and ends with a dummy");
    placed("ring", "abba", Some(&drawn("abba"))).passes().has("ring abba: pass the ring lies on net vss");
}

#[test]
fn labels_of_an_aabb_row_put_each_group_off_centre() {
    // The same geometry as abba, labelled A at 1.5 pitches and B at 3.5, each one pitch from the centre.
    placed("centroid", "aabb", Some(&drawn("aabb")))
        .fails()
        .has("FAIL group sg13_hv_nmos g=ga sd=da/s (2 units) lies -1.000 unit pitch from the common centre in x")
        .has("FAIL group sg13_hv_nmos g=gb sd=db/s (2 units) lies +1.000 unit pitch");
}

#[test]
fn copy_without_labels_fails() {
    one_line(placed("centroid", "abba", None).fails()).has("centroid abba: FAIL").has("has an unlabelled gate net");
    placed("ring", "abba", None).fails().has("ring abba: FAIL the ring's Metal1 lies on a net without a label");
}

#[test]
fn labels_of_another_cell_fail() {
    one_line(placed("centroid", "abba", Some(&drawn("aabb"))).fails())
        .has("centroid abba: FAIL the labels' GDS")
        .has("has top cell aabb, not abba");
    let dir = tempfile::tempdir().unwrap();
    one_line(placed("centroid", "abba", Some(&dir.path().join("none.gds"))).fails()).has("none.gds is not a file");
}

// ROWS WITHOUT LABELS

#[test]
fn row_with_tied_end_dummies_passes_without_labels() {
    placed("dummies", "block_row_ends", Some(Path::new("none")))
        .passes()
        .has("pass row 1 of 1 at y = 0.000 um, 6 devices, begins with a dummy and ends with a dummy");
}

#[test]
fn row_ending_in_a_unit_fails_without_labels() {
    placed("dummies", "block_row_open", Some(Path::new("none")))
        .fails()
        .has("FAIL row 1 of 1 at y = 0.000 um, 5 devices, begins with a dummy and ends with sg13_hv_nmos g=$")
        .has("at x = 12.000 um");
}

#[test]
fn centroid_refuses_labels_none() {
    one_line(placed("centroid", "abba", Some(Path::new("none"))).fails())
        .has("centroid abba: FAIL labels=none is refused");
}

// MAKEFILE STAGE

#[test]
fn every_placed_check_runs_before_the_verdict() {
    // aabb fails its centroid check, and the rows and the symmetry check are still run.
    let folder = drawn("block").parent().unwrap().to_path_buf();
    let placement = folder.join("placement.json");
    let rows = [("ends", "block_row_ends"), ("open", "block_row_open")]
        .map(|(name, gds)| format!(r#"{{"name": "{name}", "gds": "{gds}"}}"#))
        .join(", ");
    fs::write(&placement, format!(r#"{{"block": "block", "floorplan": {{"rows": [{rows}]}}}}"#)).unwrap();
    let aabb = drawn("aabb").display().to_string();
    let output = Command::new("make")
        .args(["-o", "cells", "--no-print-directory", "placed-checks"])
        .arg(format!("PLACED={}", drawn("block").display()))
        .arg(format!("PLACEMENT={}", placement.display()))
        .arg(format!("PLACED_CELLS={aabb}"))
        .arg(format!("MATCHED={aabb}"))
        .arg("PLACED_TIED=")
        .current_dir(root())
        .output()
        .expect("make runs");
    let verdict = Verdict::of(&output);
    verdict
        .fails()
        .has("xor aabb: PASS")
        .has("centroid aabb: FAIL every group shares the common centre")
        .has("dummies aabb: PASS")
        .has("dummies block_row_ends: PASS")
        .has("dummies block_row_open: FAIL")
        .has("symmetry")
        .lacks("centroid block");
}

#[test]
fn placed_checks_stage_needs_the_floorplan_rows() {
    let dir = tempfile::tempdir().unwrap();
    let placement = dir.path().join("placement.json");
    fs::write(&placement, r#"{"block": "block"}"#).unwrap();
    let output = Command::new("make")
        .args(["-o", "cells", "--no-print-directory", "placed-checks", "PLACED_CELLS=", "MATCHED=", "PLACED_TIED="])
        .arg(format!("PLACED={}", drawn("block").display()))
        .arg(format!("PLACEMENT={}", placement.display()))
        .current_dir(root())
        .output()
        .expect("make runs");
    Verdict::of(&output).fails().has("dummies: FAIL no floorplan rows in").lacks("dummies block_row");
}
