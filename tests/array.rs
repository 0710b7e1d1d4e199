//! The array command from the outside: a cascode array with its pairs, and bad groups refused in one line.

use std::fs;
use std::path::PathBuf;
use std::process::{Command, Output};

mod common;
use common::root;

const CASC_N: [&str; 14] = [
    "--group",
    "8:outp:vcn:sp:8",
    "--group",
    "9:outn:vcn:sn:8",
    "--group",
    "r8:vbn_ref:vcn:zr:4",
    "--pair",
    "outp:outn",
    "--pair",
    "sp:sn",
    "--unit-w",
    "3.2u",
    "--l",
    "0.5u",
];

struct Run {
    folder: tempfile::TempDir,
}

impl Run {
    fn new() -> Run {
        Run { folder: tempfile::tempdir().unwrap() }
    }

    fn out(&self) -> PathBuf {
        self.folder.path().join("casc_n")
    }

    fn array(&self, args: &[&str]) -> Output {
        Command::new(env!("CARGO_BIN_EXE_pattern-tiler"))
            .arg("--cache")
            .arg(root().join("build/cache"))
            .args(["array", "--dev", "sg13_hv_nmos", "--pattern", "auto"])
            .args(args)
            .arg("-o")
            .arg(self.out())
            .output()
            .unwrap()
    }

    /// CASC_N with one group replaced.
    fn with_group(&self, from: &str, to: &str) -> Output {
        let args: Vec<&str> = CASC_N.iter().map(|a| if *a == from { to } else { a }).collect();
        self.array(&args)
    }

    fn refused(&self, output: &Output, words: &str) {
        let said = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "exit 0 where '{words}' was expected");
        assert_eq!(said.trim().lines().count(), 1, "not one line: {said}");
        assert!(said.contains(words), "'{words}' is not in: {said}");
        assert!(fs::read_dir(self.folder.path()).unwrap().next().is_none(), "files left behind");
    }
}

#[test]
fn the_command_draws_casc_n_as_cells_fdota_does() {
    let run = Run::new();
    let output = run.array(&CASC_N);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for file in ["casc_n.spice", "casc_n.lef"] {
        let built = fs::read_to_string(run.out().join(file)).unwrap();
        let committed = fs::read_to_string(root().join("views").join(file)).unwrap();
        assert_eq!(built, committed, "{file} differs from the committed view");
    }
}

#[test]
fn a_group_without_a_net_is_refused() {
    let run = Run::new();
    run.refused(&run.with_group("9:outn:vcn:sn:8", "9:outn:vcn:8"), "group '9:outn:vcn:8' is not NAME:DRAIN:GATE:SOURCE:UNITS");
    run.refused(&run.with_group("9:outn:vcn:sn:8", "9:outn::sn:8"), "group 9 has no gate net");
    run.refused(&run.with_group("9:outn:vcn:sn:8", "9::vcn:sn:8"), "group 9 has no drain net");
}

#[test]
fn a_net_twice_in_one_terminal_list_is_refused() {
    let run = Run::new();
    run.refused(&run.with_group("9:outn:vcn:sn:8", "9:sn:vcn:sn:8"), "group 9 has a net twice among its terminals (sn vcn sn)");
    run.refused(&run.with_group("9:outn:vcn:sn:8", "9:outn:sn:sn:8"), "group 9 has a net twice");
}

#[test]
fn a_group_of_no_units_is_refused() {
    let run = Run::new();
    run.refused(&run.with_group("r8:vbn_ref:vcn:zr:4", "r8:vbn_ref:vcn:zr:0"), "group r8 has no units");
    run.refused(&run.with_group("r8:vbn_ref:vcn:zr:4", "r8:vbn_ref:vcn:zr:x"), "'x', which is not a whole number");
}

#[test]
fn a_group_without_its_mirror_partner_is_refused() {
    let run = Run::new();
    run.refused(&run.with_group("9:outn:vcn:sn:8", "9:outn:vcm:sn:8"), "group 8 has no mirror partner on outn vcn sn");
    run.refused(&run.with_group("9:outn:vcn:sn:8", "9:outn:vcn:sn:6"), "group 8 has 8 units and its mirror partner 9 6");
}

#[test]
fn two_one_unit_groups_are_refused() {
    let run = Run::new();
    let args = ["--group", "a:da:g:vss:1", "--group", "b:db:g:vss:1", "--unit-w", "3.2u", "--l", "0.5u"];
    run.refused(&run.array(&args), "only one one-unit group can sit on the centre");
}
