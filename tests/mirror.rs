//! The mirror command from the outside: impossible ratios are refused in one line with no output, and the DAC
//! that users type is built in either polarity.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use gds21::{GdsElement, GdsLibrary};

const USER: [&str; 10] = ["--dev", "sg13_hv_pmos", "--ratio", "1:2:4:8:16", "--unit-w", "2u", "--l", "2u", "--pattern", "auto"];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

struct Run {
    dir: tempfile::TempDir,
}

impl Run {
    fn new() -> Run {
        let dir = tempfile::tempdir().unwrap();
        fs::create_dir(dir.path().join("out")).unwrap();
        Run { dir }
    }

    fn out(&self) -> PathBuf {
        self.dir.path().join("out")
    }

    /// USER with each (option, value) replaced or added, into out/trim_dac. The project's leaf cache is shared.
    fn mirror(&self, changes: &[(&str, &str)]) -> Output {
        let mut args: Vec<String> = USER.iter().map(|s| s.to_string()).collect();
        for (option, value) in changes {
            match args.iter().position(|a| a == option) {
                Some(i) => args[i + 1] = value.to_string(),
                None => args.extend([option.to_string(), value.to_string()]),
            }
        }
        args.extend(["-o".to_string(), self.out().join("trim_dac").display().to_string()]);
        Command::new(env!("CARGO_BIN_EXE_pattern-tiler"))
            .arg("--cache")
            .arg(root().join("build/cache"))
            .arg("mirror")
            .args(&args)
            .output()
            .unwrap()
    }

    fn refused(&self, changes: &[(&str, &str)], words: &str) {
        let output = self.mirror(changes);
        let said = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{changes:?} was built");
        assert_eq!(said.trim().lines().count(), 1, "not one line: {said}");
        assert!(said.contains(words), "'{words}' is not in: {said}");
        assert_eq!(fs::read_dir(self.out()).unwrap().count(), 0, "files left behind");
    }
}

// REFUSALS

#[test]
fn two_one_unit_groups_are_refused() {
    let run = Run::new();
    run.refused(&[("--ratio", "1:1")], "only one one-unit group");
    run.refused(&[("--ratio", "1:2:1")], "only one one-unit group");
    run.refused(&[("--ratio", "1:2"), ("--ref", "1")], "only one one-unit group");
}

#[test]
fn a_ratio_with_zero_is_refused() {
    Run::new().refused(&[("--ratio", "1:0:2")], "zero units");
}

#[test]
fn ratios_that_are_not_whole_numbers_are_refused() {
    let run = Run::new();
    run.refused(&[("--ratio", "1:1.5")], "not a whole number");
    run.refused(&[("--ratio", "1:x")], "not a whole number");
    run.refused(&[("--ratio", "1:-2")], "not a whole number");
}

#[test]
fn more_than_1024_units_are_refused() {
    let run = Run::new();
    run.refused(&[("--ratio", "512:513")], "1025 units is more than the 1024");
    run.refused(&[("--ratio", "1:2:4:8:16:32:64:128:256:512"), ("--ref", "2")], "1025 units");
}

#[test]
fn one_group_alone_is_refused() {
    Run::new().refused(&[("--ratio", "8")], "at least two groups");
}

#[test]
fn other_patterns_and_devices_are_refused() {
    let run = Run::new();
    run.refused(&[("--pattern", "ABBA")], "unknown pattern 'ABBA'");
    run.refused(&[("--dev", "nokit")], "unknown device 'nokit'");
    run.refused(&[("--unit-w", "2")], "size '2'");
}

// BUILT CELLS

fn top_cell(gds: &Path, name: &str) -> Vec<GdsElement> {
    let library = GdsLibrary::load(gds).unwrap();
    library.structs.into_iter().find(|s| s.name == name).expect("top cell").elems
}

fn boundaries_on(elements: &[GdsElement], layer: i16) -> usize {
    elements.iter().filter(|e| matches!(e, GdsElement::GdsBoundary(b) if b.layer == layer && b.datatype == 0)).count()
}

fn labels(elements: &[GdsElement]) -> Vec<(String, i16)> {
    elements
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsTextElem(t) => Some((t.string.clone(), t.layer)),
            _ => None,
        })
        .collect()
}

#[test]
fn builds_the_dac_as_users_type_it() {
    let run = Run::new();
    let output = run.mirror(&[]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let target = run.out().join("trim_dac");
    let spice = fs::read_to_string(target.join("trim_dac.spice")).unwrap();
    assert!(spice.contains(".subckt trim_dac g d0 d1 d2 d3 d4 vdd\n"), "{spice}");
    for (group, m) in [(0, 1), (1, 2), (2, 4), (3, 8), (4, 16)] {
        let line = format!("XMD{group} d{group} g vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m={m}\n");
        assert!(spice.contains(&line), "{line} is not in {spice}");
    }
    let elements = top_cell(&target.join("trim_dac.gds"), "trim_dac");
    let found = labels(&elements);
    for port in ["g", "d0", "d1", "d2", "d3", "d4", "vdd"] {
        assert!(found.contains(&(port.to_string(), 10)), "{port} is not labelled on Metal2: {found:?}");
    }
    assert_eq!(boundaries_on(&elements, 31), 1, "one NWell over the array");
    let placement: serde_json::Value = serde_json::from_str(&fs::read_to_string(target.join("placement.json")).unwrap()).unwrap();
    assert!(placement["command"].as_str().unwrap().contains("--ratio 1:2:4:8:16"));
}

#[test]
fn nmos_mirror_gets_psd_ties() {
    let run = Run::new();
    let output = run.mirror(&[("--dev", "sg13_hv_nmos"), ("--ratio", "2:4"), ("--ref", "2")]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let target = run.out().join("trim_dac");
    let spice = fs::read_to_string(target.join("trim_dac.spice")).unwrap();
    assert!(spice.contains(".subckt trim_dac g d0 d1 vss\n"), "{spice}");
    assert!(spice.contains("XMREF g g vss vss sg13_hv_nmos w=2u l=2u ng=1 m=2\n"), "{spice}");
    let elements = top_cell(&target.join("trim_dac.gds"), "trim_dac");
    assert_eq!(boundaries_on(&elements, 31), 0, "an NMOS mirror has no NWell");
    assert!(boundaries_on(&elements, 14) > 2, "the ties have no pSD");
}
