//! benches/cmloop.py: the break at the gates on cmc, and the bench's handling of ngspice's output.

use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/cmloop").join(name)
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

fn edit(netlist: &str) -> (Output, Option<String>) {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("broken.spice");
    let output = Command::new("python3")
        .arg(root().join("benches/cmloop.py"))
        .arg("break")
        .args([case(netlist), case("schematic.spice"), out.clone()])
        .output()
        .unwrap();
    (output, fs::read_to_string(&out).ok())
}

fn refused(netlist: &str, says: &str) {
    let (output, written) = edit(netlist);
    let text = text(&output);
    assert!(!output.status.success(), "{netlist}: {text}");
    assert_eq!(text.lines().count(), 1, "{netlist}: {text}");
    assert!(text.contains(says), "{netlist}: {text}");
    assert!(written.is_none(), "{netlist} wrote a netlist");
}

#[test]
fn every_gate_on_the_pieces_moves_and_nothing_else() {
    let (output, written) = edit("split_pieces.spice");
    assert!(output.status.success(), "{}", text(&output));
    assert!(text(&output).contains("8 gates, 16.00 um"), "{}", text(&output));
    let netlist = written.unwrap();
    assert!(netlist.contains(".subckt fdota outp outn vdd vss cmc cmc_gate"), "{netlist}");
    for finger in 0..8 {
        let line = netlist.lines().find(|line| line.starts_with(&format!("X{finger} "))).unwrap();
        assert_eq!(line.split_whitespace().nth(2), Some("cmc_gate"), "{line}");
    }
    assert!(netlist.contains("X8 csp_t phi2 cmc vss"), "{netlist}");
    assert!(netlist.contains("X9 cmc outp cap_cmim"), "{netlist}");
    assert!(netlist.contains("R0 cmc cmc__1 12.5") && netlist.contains("Cw0 cmc__2 vss"), "{netlist}");
}

#[test]
fn a_netlist_without_cmc_is_refused() {
    refused("no_cmc.spice", "no element of fdota is on cmc");
}

#[test]
fn a_width_off_the_schematic_is_refused() {
    refused("width_short.spice", "14.000 um wide, the schematic's M10 and M11 16.000 um");
}

#[test]
fn width_just_inside_passes_and_just_past_fails_on_both_sides() {
    for netlist in ["width_just_inside_high.spice", "width_just_inside_low.spice"] {
        let (output, _) = edit(netlist);
        assert!(output.status.success(), "{netlist}: {}", text(&output));
    }
    refused("width_just_past_high.spice", "16.025 um wide");
    refused("width_just_past_low.spice", "15.975 um wide");
}

#[test]
fn garbled_or_opaque_netlists_are_refused() {
    refused("garbled.spice", "X1 is an instance of an unknown model cmc");
    refused("garbled_width.spice", "'u' is not a number");
    refused("three_nodes.spice", "a MOS device without four nodes");
    refused("instance_on_cmc.spice", "Xsinks on cmc is neither a MOS device");
    refused("missing.spice", "No such file");
}

/// Runs the bench as signoff does, from the project's root on the schematic, with a stand-in for ngspice
/// that prints one of the cases and exits with the given status.
fn bench(printed: &str, status: i32) -> Output {
    let folder = tempfile::tempdir().unwrap();
    let stand_in = folder.path().join("ngspice");
    fs::write(&stand_in, format!("#!/bin/sh\ncat '{}'\nexit {status}\n", case(printed).display())).unwrap();
    fs::set_permissions(&stand_in, fs::Permissions::from_mode(0o755)).unwrap();
    let header = folder.path().join("header.spice");
    fs::write(&header, "* tt\n").unwrap();
    let output = Command::new("python3")
        .arg(root().join("benches/cmloop.py"))
        .arg("benches/cmloop.sp")
        .current_dir(root())
        .env("SIGNOFF_NETLIST", root().join("views/fdota.spice"))
        .env("SIGNOFF_HEADER", &header)
        .env("SIGNOFF_DIR", folder.path())
        .env("PDK_ROOT", "/nonexistent")
        .env("NGSPICE", &stand_in)
        .output()
        .unwrap();
    assert!(Path::new(&folder.path().join("cells_broken.spice")).exists());
    output
}

#[test]
fn the_bench_prints_both_phases() {
    let output = bench("ngspice_ok.out", 0);
    let text = text(&output);
    assert!(output.status.success(), "{text}");
    let margins: Vec<&str> = text.lines().filter(|line| line.starts_with("pm_deg = ")).collect();
    assert_eq!(margins, ["pm_deg = 89.1635", "pm_deg = 87.7295"], "{text}");
    assert_eq!(text.lines().filter(|line| line.starts_with("ugf_mhz = ")).count(), 2, "{text}");
}

#[test]
fn a_failed_simulation_fails_the_bench() {
    for (printed, status, says) in [
        ("ngspice_ok.out", 1, "ngspice exited with 1"),
        ("ngspice_error.out", 0, "ngspice reported an error"),
        ("ngspice_one_phase.out", 0, "1 values of ugf_mhz, not 2"),
        ("ngspice_nan.out", 0, "ngspice printed pm_deg = nan"),
    ] {
        let output = bench(printed, status);
        let text = text(&output);
        assert!(!output.status.success(), "{printed}: {text}");
        assert!(text.contains(says), "{printed}: {text}");
        assert!(!text.lines().any(|line| line.starts_with("pm_deg = ")), "{printed}: {text}");
    }
}

#[test]
fn a_call_without_a_deck_is_refused() {
    for arguments in [vec![], vec!["break", "a.spice"]] {
        let output = Command::new("python3").arg(root().join("benches/cmloop.py")).args(&arguments).output().unwrap();
        assert!(!output.status.success(), "{arguments:?}");
        assert!(text(&output).starts_with("cmloop: error: usage: "), "{}", text(&output));
    }
}
