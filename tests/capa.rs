//! The capa command from the outside: the README's array and other ratios pass the layout checks, every n-side pin
//! mirrors its p-side partner, and bad input is refused in one line with no output.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

mod common;
use common::check;

/// Leaves drawn once for the whole test run, as the Makefile shares build/cache.
fn cache() -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join("capa-cache")
}

fn capa(args: &[&str], out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_pattern-tiler"))
        .arg("--cache")
        .arg(cache())
        .arg("capa")
        .args(args)
        .arg("-o")
        .arg(out)
        .output()
        .unwrap()
}

/// A built array in its own folder of the test binary's temporary folder.
fn built(folder: &str, unit: &str, ratio: &str) -> PathBuf {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join(folder);
    let _ = fs::remove_dir_all(&root);
    fs::create_dir_all(&root).unwrap();
    let out = root.join("cmfb_caps");
    let output = capa(&["--dev", "cap_cmim", "--unit", unit, "--ratio", ratio], &out);
    assert!(output.status.success(), "{ratio}: {}", String::from_utf8_lossy(&output.stderr));
    out
}

/// The README's command, `capa --dev cap_cmim --unit 100f --ratio 1:1:1:1`, into its own folder.
fn readme_array() -> &'static PathBuf {
    static BUILT: OnceLock<PathBuf> = OnceLock::new();
    BUILT.get_or_init(|| built("capa-readme", "100f", "1:1:1:1"))
}

#[test]
fn the_readme_array_passes_the_centroid_and_dummies_checks() {
    let gds = readme_array().join("cmfb_caps.gds");
    check("centroid", &gds).passes().has("4 rows, 4 groups").has("top=c0_top bottom=c0_bot (2 units)");
    check("dummies", &gds).passes().has("pass row 4 of 4");
}

#[test]
fn the_readme_array_is_split_into_half_units_of_50_ff() {
    let spice = fs::read_to_string(readme_array().join("cmfb_caps.spice")).unwrap();
    // 5.72u square: 1.5 x 32.718 + 0.04 x 22.88 = 49.078 + 0.915 = 49.99 fF
    assert!(spice.contains("XC0 c0_top c0_bot cap_cmim w=5.72u l=5.72u m=2"), "{spice}");
    assert!(spice.contains("XDUMMY vss vss cap_cmim w=5.72u l=5.72u m=16"), "{spice}");
    let report = fs::read_to_string(readme_array().join("report.md")).unwrap();
    assert!(report.contains("| c3 | c3_top | c3_bot | 1 | 2 | 5.72u | 49.99 | 99.99 |"), "{report}");
}

// PINS

/// Each pin's rectangles on each layer, from a LEF as the tiler writes it.
fn pins(lef: &str) -> Vec<(String, Vec<(String, [f64; 4])>)> {
    let mut found: Vec<(String, Vec<(String, [f64; 4])>)> = Vec::new();
    let (mut pin, mut layer) = (None::<String>, String::new());
    for line in lef.lines().map(str::trim) {
        let words: Vec<&str> = line.trim_end_matches(';').split_whitespace().collect();
        match words.as_slice() {
            ["PIN", name] => {
                pin = Some(name.to_string());
                found.push((name.to_string(), Vec::new()));
            }
            ["END", name] if pin.as_deref() == Some(*name) => pin = None,
            ["LAYER", name] => layer = name.to_string(),
            ["RECT", numbers @ ..] if pin.is_some() => {
                let values: Vec<f64> = numbers.iter().map(|n| n.parse().unwrap()).collect();
                found.last_mut().unwrap().1.push((layer.clone(), [values[0], values[1], values[2], values[3]]));
            }
            _ => {}
        }
    }
    found
}

fn size(lef: &str) -> f64 {
    let line = lef.lines().find(|l| l.trim().starts_with("SIZE")).unwrap();
    line.split_whitespace().nth(1).unwrap().parse().unwrap()
}

/// Every pin named in `pairs` by its p-side name has an n-side partner that is its exact mirror image about the
/// cell's vertical axis, on the same layer and at the same height, and the p-side pin lies left of the axis.
fn mirrored(lef: &str, pairs: &[(&str, &str)]) -> Result<(), String> {
    let width = size(lef);
    let all = pins(lef);
    let get = |name: &str| all.iter().find(|(n, _)| n == name).map(|(_, r)| r.clone()).ok_or(format!("no pin {name}"));
    for (p, n) in pairs {
        let (left, right) = (get(p)?, get(n)?);
        if left.len() != right.len() {
            return Err(format!("{p} has {} rectangles and {n} {}", left.len(), right.len()));
        }
        for ((layer, l), (other, r)) in left.iter().zip(&right) {
            let image = [width - l[2], l[1], width - l[0], l[3]];
            let same = image.iter().zip(r).all(|(a, b)| (a - b).abs() < 5e-4);
            if layer != other || !same {
                return Err(format!("{n} {other} {r:?} is not the mirror image of {p} {layer} {l:?}"));
            }
            if l[2] > width / 2.0 {
                return Err(format!("{p} reaches {} um, past the axis at {} um", l[2], width / 2.0));
            }
        }
    }
    Ok(())
}

const BLOCK_PAIRS: [(&str, &str); 4] = [("c0_top", "c3_top"), ("c0_bot", "c3_bot"), ("c1_top", "c2_top"), ("c1_bot", "c2_bot")];

#[test]
fn every_n_side_pin_mirrors_its_p_side_pin() {
    let lef = fs::read_to_string(readme_array().join("cmfb_caps.lef")).unwrap();
    mirrored(&lef, &BLOCK_PAIRS).unwrap();
    let committed = fs::read_to_string(common::root().join("views/cmfb_caps.lef")).unwrap();
    mirrored(&committed, &BLOCK_PAIRS).unwrap();
}

#[test]
fn a_pin_moved_by_one_grid_step_is_no_mirror_image() {
    let lef = fs::read_to_string(readme_array().join("cmfb_caps.lef")).unwrap();
    let all = pins(&lef);
    let rect = all.iter().find(|(n, _)| n == "c3_bot").unwrap().1[0].1;
    let old = format!("RECT {} {} {} {}", trim(rect[0]), trim(rect[1]), trim(rect[2]), trim(rect[3]));
    assert!(lef.contains(&old), "{old}");
    let moved =
        lef.replace(&old, &format!("RECT {} {} {} {}", trim(rect[0] + 0.005), trim(rect[1]), trim(rect[2]), trim(rect[3])));
    assert!(mirrored(&moved, &BLOCK_PAIRS).unwrap_err().contains("c3_bot"));
    let swapped = [("c3_top", "c0_top")];
    assert!(mirrored(&lef, &swapped).unwrap_err().contains("past the axis"));
}

fn trim(value: f64) -> String {
    let text = format!("{value:.3}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

// OTHER RATIOS

#[test]
fn other_ratios_pass_the_checks() {
    for (folder, ratio) in [("capa-1-2", "1:2"), ("capa-1-1-2", "1:1:2"), ("capa-2-2", "2:2")] {
        let gds = built(folder, "100f", ratio).join("cmfb_caps.gds");
        check("centroid", &gds).passes();
        check("dummies", &gds).passes();
    }
}

// BAD INPUT

/// The run failed with one line naming the problem, and left no output folder.
fn refused(args: &[&str], words: &str) {
    let root = tempfile::tempdir().unwrap();
    let out = root.path().join("cmfb_caps");
    let output = capa(args, &out);
    let said = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "exit 0 where '{words}' was expected");
    assert_eq!(said.trim().lines().count(), 1, "not one line: {said}");
    assert!(said.contains(words), "'{words}' is not in: {said}");
    let left: Vec<_> = fs::read_dir(root.path()).unwrap().collect();
    assert!(left.is_empty(), "files left behind: {left:?}");
}

#[test]
fn a_unit_below_the_pcell_s_minimum() {
    // A 4f unit is split into 2 fF halves, below the 2.13 fF of a 1.14u square.
    refused(&["--dev", "cap_cmim", "--unit", "4f", "--ratio", "1:1"], "minimum of 1.14u");
}

#[test]
fn a_unit_too_narrow_for_its_tabs() {
    refused(&["--dev", "cap_cmim", "--unit", "8f", "--ratio", "1:1"], "too narrow");
}

#[test]
fn a_ratio_with_a_zero() {
    refused(&["--dev", "cap_cmim", "--unit", "400f", "--ratio", "1:0:1"], "zero units");
}

#[test]
fn a_ratio_with_a_fraction() {
    refused(&["--dev", "cap_cmim", "--unit", "400f", "--ratio", "1:1.5"], "'1.5', which is not a whole number");
}

#[test]
fn an_unknown_device() {
    refused(&["--dev", "nokit", "--unit", "400f", "--ratio", "1:1"], "unknown device 'nokit'");
}

#[test]
fn more_than_64_units() {
    refused(&["--dev", "cap_cmim", "--unit", "100f", "--ratio", "1:64"], "65 units is more than the 64");
    refused(&["--dev", "cap_cmim", "--unit", "100f", "--ratio", "32:34"], "66 units is more than the 64");
    refused(&["--dev", "cap_cmim", "--unit", "100f", "--ratio", "32:32:2"], "66 units");
}

#[test]
fn a_unit_without_its_suffix() {
    refused(&["--dev", "cap_cmim", "--unit", "400", "--ratio", "1:1"], "needs a unit");
}
