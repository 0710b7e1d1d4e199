//! The symmetry check on the block variants of tests/cases/symmetry and on the placed block.

use std::fs;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

mod common;
use common::{Verdict, klayout, root};

const LABEL: &str = "every mirrored pair at mirrored x, every cell on the axis centred, every n-side pin the mirror image \
                     of its p-side pin";

/// The GDS and placement of one variant. Every variant is drawn by one KLayout start for the whole test run.
fn drawn(variant: &str) -> (PathBuf, PathBuf) {
    static FOLDER: OnceLock<PathBuf> = OnceLock::new();
    let folder = FOLDER.get_or_init(|| {
        let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("symmetry-cases");
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        let output = klayout(&root().join("tests/cases/symmetry/draw.py"), &[("out", &folder)]);
        assert!(output.status.success(), "drawing the cases: {}", String::from_utf8_lossy(&output.stderr));
        folder
    });
    let (gds, placement) = (folder.join(variant).join("fdota.gds"), folder.join(variant).join("placement.json"));
    assert!(gds.is_file() && placement.is_file(), "no variant {variant}");
    (gds, placement)
}

fn symmetry(gds: &Path, placement: &Path) -> Verdict {
    Verdict::of(&klayout(&root().join("checks/symmetry.py"), &[("gds", gds), ("placement", placement)]))
}

fn variant(name: &str) -> Verdict {
    let (gds, placement) = drawn(name);
    symmetry(&gds, &placement)
}

// SYMMETRIC BLOCK

#[test]
fn symmetric_block_passes() {
    variant("good")
        .passes()
        .has("pass Xtrim_dac is centred on the axis at x = 20000 nm, x = 15000 to 25000 nm")
        .has("pass row_steer is centred on the axis")
        .has("pass XSP0 and XSN0 sit at mirrored x (x = 5300 to 6300 nm and x = 33700 to 34700 nm about x = 20000 nm)")
        .has("pass XSP1 slot 1 and XSN1 slot 2 sit at mirrored x")
        .has("pass XSP1 slot 2 and XSN1 slot 1 sit at mirrored x")
        .has("pass pin inn on Metal3 is the mirror image of pin inp")
        .has("pass pin outn on Metal3 is the mirror image of pin outp")
        .lacks("FAIL")
        .ends_with(&format!("symmetry fdota: PASS {LABEL}"));
}

// MIRRORED UNITS

#[test]
fn unit_moved_by_one_grid_step_fails() {
    variant("unit_moved")
        .fails()
        .has("pass XSP1 slot 1 and XSN1 slot 2 sit at mirrored x")
        .has(
            "FAIL XSP1 slot 2 and XSN1 slot 1 do not sit at mirrored x about x = 20000 nm: XSN1 lies at x = 30700 to \
             31700 nm and the mirror image of XSP1 at x = 30695 to 31695 nm, 5 nm too far right",
        )
        .ends_with("symmetry fdota: FAIL");
}

#[test]
fn unequal_offsets_fail_in_either_order() {
    variant("p_moved").fails().has(
        "FAIL XSP0 and XSN0 do not sit at mirrored x about x = 20000 nm: XSN0 lies at x = 33700 to 34700 nm and the \
         mirror image of XSP0 at x = 33705 to 34705 nm, 5 nm too far left",
    );
    variant("n_moved").fails().has(
        "FAIL XSP0 and XSN0 do not sit at mirrored x about x = 20000 nm: XSN0 lies at x = 33705 to 34705 nm and the \
         mirror image of XSP0 at x = 33700 to 34700 nm, 5 nm too far right",
    );
}

#[test]
fn unit_moved_in_the_gds_only_is_not_found() {
    variant("unit_moved_gds")
        .fails()
        .has("FAIL XSP0: no SREF of nmos_leaf at (5500, 8000) below fdota, the nearest lies at (5505, 8000)")
        .lacks("XSP0 and XSN0 sit at mirrored x");
}

// CELLS ON THE AXIS

#[test]
fn cell_moved_off_the_axis_fails() {
    variant("cell_moved")
        .fails()
        .has("pass item Xtrim_dac (trim_dac) is placed once at (15005, 14000)")
        .has("FAIL Xtrim_dac lies 5 nm right of the axis at x = 20000 nm, x = 15005 to 25005 nm");
}

#[test]
fn cell_moved_in_the_gds_only_fails() {
    variant("cell_moved_gds")
        .fails()
        .has("FAIL item Xtrim_dac (trim_dac) sits at (15005, 14000) in the GDS and at (15000, 14000) in the placement");
}

#[test]
fn mirrored_cell_fails() {
    variant("cell_mirrored").fails().has("FAIL item Xbias_n: struct bias_n is placed with m90 *1 1000,3000");
}

// P SIDE

#[test]
fn p_sides_right_of_or_across_the_axis_fail() {
    variant("p_sides_across")
        .fails()
        .has("FAIL XSN0 and XSP0: XSN0 lies at x = 33700 to 34700 nm, its centre x = 34200 nm not left of the axis")
        .has("FAIL pin inp lies right of the axis at x = 20000 nm, x = 39500 to 40000 nm")
        .has("pass pin inn on Metal3 is the mirror image of pin inp")
        .has("FAIL pin outp lies across the axis at x = 20000 nm, x = 19700 to 20200 nm")
        .has("FAIL pin outn lies at x = 39500 to 40000 nm and the mirror image of pin outp");
}

// INPUT THAT CANNOT BE JUDGED

#[test]
fn missing_gds_fails() {
    let (_, placement) = drawn("good");
    let dir = tempfile::tempdir().unwrap();
    symmetry(&dir.path().join("none.gds"), &placement).fails().has("symmetry: FAIL").has("none.gds is not a file");
}

#[test]
fn garbled_gds_fails() {
    let (_, placement) = drawn("good");
    let dir = tempfile::tempdir().unwrap();
    let gds = dir.path().join("garbled.gds");
    fs::write(&gds, b"\x00\x06\x00\x02\x02\x58 this is not a stream of records").unwrap();
    symmetry(&gds, &placement).fails().has("symmetry: FAIL cannot read");
}

#[test]
fn missing_placement_fails() {
    let (gds, _) = drawn("good");
    let dir = tempfile::tempdir().unwrap();
    symmetry(&gds, &dir.path().join("none.json")).fails().has("symmetry: FAIL").has("none.json is not a file");
}

#[test]
fn garbled_placement_fails() {
    let (gds, placement) = drawn("good");
    let dir = tempfile::tempdir().unwrap();
    let garbled = dir.path().join("placement.json");
    let text = fs::read_to_string(placement).unwrap();
    fs::write(&garbled, &text[..text.len() / 2]).unwrap();
    symmetry(&gds, &garbled).fails().has("symmetry: FAIL cannot read");
}

#[test]
fn placement_without_floorplan_fails() {
    variant("no_floorplan").fails().has("symmetry: FAIL").has("placement.json has no floorplan");
}

#[test]
fn floorplan_without_axis_fails() {
    variant("no_axis").fails().has("placement.json: floorplan has no axis");
}

#[test]
fn block_missing_from_the_gds_fails() {
    variant("no_cell").fails().has("fdota.gds has no cell fdota_top");
}

// PLACED BLOCK

#[test]
fn placed_block_is_symmetric() {
    let block = root().join("build/fdota");
    symmetry(&block.join("fdota.gds"), &block.join("placement.json"))
        .passes()
        .ends_with(&format!("symmetry fdota: PASS {LABEL}"));
}
