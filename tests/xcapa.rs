//! benches/xcapa.py on small netlists in tests/cases/xcapa, with a stand-in for ngspice.

use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::PathBuf;
use std::process::{Command, Output};

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/xcapa").join(name)
}

/// Runs the bench as signoff does, on `netlist`, with a stand-in for ngspice that prints `printed` and exits with
/// `status` for every capacitor.
fn bench(netlist: &str, printed: &str, status: i32) -> (bool, String) {
    let folder = tempfile::tempdir().unwrap();
    let stand_in = folder.path().join("ngspice");
    fs::write(&stand_in, format!("#!/bin/sh\ncat '{}'\nexit {status}\n", case(printed).display())).unwrap();
    fs::set_permissions(&stand_in, fs::Permissions::from_mode(0o755)).unwrap();
    let header = folder.path().join("header.spice");
    fs::write(&header, "* tt\n").unwrap();
    let output: Output = Command::new("python3")
        .arg(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("benches/xcapa.py"))
        .env("SIGNOFF_NETLIST", case(netlist))
        .env("SIGNOFF_HEADER", &header)
        .env("SIGNOFF_DIR", folder.path())
        .env("PDK_ROOT", "/nonexistent")
        .env("NGSPICE", &stand_in)
        .output()
        .unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

#[test]
fn each_capacitor_gets_its_drawn_mim_and_its_measured_value() {
    let (passed, text) = bench("pairs.spice", "ngspice_ok.out", 0);
    assert!(passed, "{text}");
    let printed: Vec<&str> = text.lines().collect();
    assert_eq!(
        printed,
        [
            "c0_ff = 400.5",
            "c0_area_um2 = 200",
            "c0_perimeter_um = 80",
            "c1_ff = 400.5",
            "c1_area_um2 = 50",
            "c1_perimeter_um = 30"
        ],
        "{text}"
    );
}

#[test]
fn netlists_it_cannot_read_fail() {
    for (netlist, says) in [
        ("unpaired.spice", "no pair of ports NAME_top and NAME_bot for c1"),
        ("diode.spice", "not a capacitor, resistor or instance: D0"),
        ("no_mim.spice", "no cap_cmim lies between c1_top and c1_bot"),
        ("no_ends.spice", "cmfb_caps has no .ends"),
        ("missing.spice", "No such file"),
    ] {
        let (passed, text) = bench(netlist, "ngspice_ok.out", 0);
        assert!(!passed, "{netlist}: {text}");
        assert!(text.contains(says), "{netlist}: {text}");
        assert!(!text.contains("c0_ff ="), "{netlist}: {text}");
    }
}

#[test]
fn a_failed_simulation_fails_the_bench() {
    for (printed, status, says) in [
        ("ngspice_ok.out", 1, "ngspice exited with 1"),
        ("ngspice_error.out", 0, "ngspice reported an error"),
        ("ngspice_silent.out", 0, "0 values of cap_ff, not one"),
        ("ngspice_nan.out", 0, "ngspice printed cap_ff = nan"),
    ] {
        let (passed, text) = bench("pairs.spice", printed, status);
        assert!(!passed, "{printed}: {text}");
        assert!(text.contains(says), "{printed}: {text}");
        assert!(!text.contains("c0_ff ="), "{printed}: {text}");
    }
}
