//! benches/named.py: each role in a deck filled in from the device table, with a stand-in for ngspice.

use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::Command;

use tempfile::TempDir;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/named").join(name)
}

/// One run as signoff starts the bench, from a project root whose build/fdota/devices.tsv is the case `devices`.
/// The stand-in for ngspice prints `printed` and exits with `status`, or exits 3 when the deck it is given is not
/// in the run folder.
#[derive(Clone, Copy)]
struct Bench {
    deck: &'static str, // a case, or a path from the project's root
    devices: Option<&'static str>,
    printed: &'static str,
    status: i32,
    unset: Option<&'static str>,
}

const GOOD: Bench = Bench { deck: "deck.sp", devices: Some("devices.tsv"), printed: "ngspice_ok.out", status: 0, unset: None };

struct Run {
    passed: bool,
    stdout: String,
    text: String,
    folder: TempDir,
}

impl Run {
    fn written(&self, name: &str) -> PathBuf {
        self.folder.path().join("run").join(name)
    }
}

impl Bench {
    fn run(self) -> Run {
        let folder = tempfile::tempdir().unwrap();
        let run = folder.path().join("run");
        fs::create_dir(&run).unwrap();
        let project = folder.path().join("project");
        fs::create_dir_all(project.join("build/fdota")).unwrap();
        if let Some(devices) = self.devices {
            fs::copy(case(devices), project.join("build/fdota/devices.tsv")).unwrap();
        }

        let stand_in = folder.path().join("ngspice");
        let script = format!(
            "#!/bin/sh\nfor deck; do :; done\n[ -f \"$deck\" ] || exit 3\ncat '{}'\nexit {}\n",
            case(self.printed).display(),
            self.status
        );
        fs::write(&stand_in, script).unwrap();
        fs::set_permissions(&stand_in, fs::Permissions::from_mode(0o755)).unwrap();
        let header = folder.path().join("header.spice");
        fs::write(&header, "* tt\n").unwrap();

        let deck = if self.deck.starts_with("benches/") { root().join(self.deck) } else { case(self.deck) };
        let mut command = Command::new("python3");
        command
            .arg(root().join("benches/named.py"))
            .arg(deck)
            .current_dir(&project)
            .env("SIGNOFF_NETLIST", case("fdota.spice"))
            .env("SIGNOFF_HEADER", &header)
            .env("SIGNOFF_DIR", &run)
            .env("PDK_ROOT", "/nonexistent")
            .env("NGSPICE", &stand_in);
        if let Some(name) = self.unset {
            command.env_remove(name);
        }
        let output = command.output().unwrap();
        let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
        let text = format!("{stdout}{}", String::from_utf8_lossy(&output.stderr));
        Run { passed: output.status.success(), stdout, text, folder }
    }
}

/// Runs `bench` and checks that it fails with one line that holds `says` and prints no figure.
fn fails(bench: Bench, says: &str) -> Run {
    let run = bench.run();
    assert!(!run.passed, "{says}: {}", run.text);
    assert_eq!(run.text.lines().count(), 1, "{says}: {}", run.text);
    assert!(run.text.starts_with("named: error: "), "{says}: {}", run.text);
    assert!(run.text.contains(says), "{says}: {}", run.text);
    assert!(run.stdout.is_empty(), "{says}: {}", run.text);
    run
}

#[test]
fn each_role_becomes_its_path_and_the_figures_are_printed() {
    let run = GOOD.run();
    assert!(run.passed, "{}", run.text);
    assert_eq!(
        run.stdout.lines().collect::<Vec<_>>(),
        ["gm1_us = 8.800278e+02", "gm4_us = 4.013303e+02", "crossing = 4.149060e+07"]
    );

    let deck = fs::read_to_string(run.written("deck.sp")).unwrap();
    let lines: Vec<&str> = deck.lines().collect();
    assert_eq!(lines[0], "fdota lookups by role", "{deck}");
    assert_eq!(lines[1], format!(".include {}", run.folder.path().join("header.spice").display()), "{deck}");
    assert_eq!(lines[2], format!(".include {}", case("fdota.spice").display()), "{deck}");
    assert!(lines.contains(&"let gm1_us = 1e6*@n.xdut.xpair_in.xma.nsg13_hv_nmos[gm]"), "{deck}");
    assert!(lines.contains(&"let gm4_us = 1e6*@n.xdut.xsrc_p.xma.nsg13_hv_pmos[gm]"), "{deck}");
    assert!(run.written(".spiceinit").exists() && run.written("deck.out").exists(), "{}", run.text);
}

#[test]
fn the_committed_decks_name_only_roles_of_the_table() {
    for deck in ["benches/xcheck.sp", "benches/xtrim.sp"] {
        let run = Bench { deck, ..GOOD }.run();
        assert!(run.passed, "{deck}: {}", run.text);
        let name = Path::new(deck).file_name().unwrap().to_str().unwrap();
        let written = fs::read_to_string(run.written(name)).unwrap();
        assert!(!written.contains("<<") && !written.contains(">>"), "{deck}: {written}");
        assert!(written.contains("@n.xdut.xpair_in.xma.nsg13_hv_nmos[gm]"), "{deck}: {written}");
    }
}

#[test]
fn a_role_missing_from_the_table_or_the_netlist_fails() {
    let run = fails(Bench { devices: Some("devices_no_m4.tsv"), ..GOOD }, "build/fdota/devices.tsv has no role M4");
    assert!(!run.written("deck.sp").exists(), "{}", run.text);
    fails(Bench { devices: Some("devices_stray.tsv"), ..GOOD }, "fdota holds no xsrc_p.xmc");
    fails(
        Bench { deck: "deck_wrong_model.sp", ..GOOD },
        "the deck reads M4 as nsg13_hv_nmos, but xsrc_p.xma is an instance of sg13_hv_pmos",
    );
}

#[test]
fn a_garbled_table_or_placeholder_fails() {
    fails(Bench { devices: Some("devices_garbled.tsv"), ..GOOD }, "build/fdota/devices.tsv line 4 is not a role");
    let run = fails(Bench { deck: "deck_unclosed.sp", ..GOOD }, "line 6 of the deck holds a placeholder that is not <<ROLE>>");
    assert!(!run.written("deck_unclosed.sp").exists(), "{}", run.text);
    fails(Bench { deck: "deck_lower_role.sp", ..GOOD }, "line 6 of the deck holds a placeholder that is not <<ROLE>>");
}

#[test]
fn a_failed_simulation_fails_the_bench() {
    fails(Bench { status: 1, ..GOOD }, "ngspice exited with 1");
    fails(Bench { printed: "ngspice_error.out", ..GOOD }, "ngspice reported an error");
    fails(Bench { printed: "ngspice_nothing.out", ..GOOD }, "ngspice printed no figure");
}

#[test]
fn a_missing_input_fails() {
    fails(Bench { devices: None, ..GOOD }, "No such file or directory: 'build/fdota/devices.tsv'");
    fails(Bench { deck: "missing.sp", ..GOOD }, "No such file");
    for name in ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "PDK_ROOT"] {
        fails(Bench { unset: Some(name), ..GOOD }, &format!("{name} is not set"));
    }
    let output = Command::new("python3").arg(root().join("benches/named.py")).output().unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).starts_with("named: error: usage: "));
}
