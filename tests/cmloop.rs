//! benches/cmloop.py: the break at the gates on cmc, and the bench's handling of ngspice's output.

use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::PathBuf;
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

/// Runs the break on a case netlist against a case schematic and its device table.
fn edit_against(netlist: &str, schematic: &str, devices: &str) -> (Output, Option<String>) {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("broken.spice");
    let output = Command::new("python3")
        .arg(root().join("benches/cmloop.py"))
        .arg("break")
        .args([case(netlist), case(schematic), case(devices), out.clone()])
        .output()
        .unwrap();
    (output, fs::read_to_string(&out).ok())
}

fn edit(netlist: &str) -> (Output, Option<String>) {
    edit_against(netlist, "schematic.spice", "devices.tsv")
}

fn refused_against(netlist: &str, schematic: &str, devices: &str, says: &str) {
    let (output, written) = edit_against(netlist, schematic, devices);
    let text = text(&output);
    assert!(!output.status.success(), "{netlist}: {text}");
    assert_eq!(text.lines().count(), 1, "{netlist}: {text}");
    assert!(text.contains(says), "{netlist}: {text}");
    assert!(written.is_none(), "{netlist} wrote a netlist");
}

fn refused(netlist: &str, says: &str) {
    refused_against(netlist, "schematic.spice", "devices.tsv", says);
}

fn line<'a>(netlist: &'a str, start: &str) -> &'a str {
    netlist.lines().find(|line| line.starts_with(start)).unwrap_or_else(|| panic!("no line {start}: {netlist}"))
}

#[test]
fn every_gate_on_the_pieces_moves_and_nothing_else() {
    let (output, written) = edit("split_pieces.spice");
    assert!(output.status.success(), "{}", text(&output));
    assert!(text(&output).contains("8 gates, 16.00 um"), "{}", text(&output));
    let netlist = written.unwrap();
    assert!(netlist.contains(".subckt fdota outp outn vdd vss cmc cmc_gate"), "{netlist}");
    for finger in 0..8 {
        let line = line(&netlist, &format!("X{finger} "));
        assert_eq!(line.split_whitespace().nth(2), Some("cmc_gate"), "{line}");
    }
    assert!(netlist.contains("X8 csp_t phi2 cmc vss"), "{netlist}");
    assert!(netlist.contains("X9 cmc outp cap_cmim"), "{netlist}");
    assert!(netlist.contains("R0 cmc cmc__1 12.5") && netlist.contains("Cw0 cmc__2 vss"), "{netlist}");
}

#[test]
fn gates_inside_subcircuits_move_through_their_ports() {
    let (output, written) = edit("hier_pieces.spice");
    let printed = text(&output);
    assert!(output.status.success(), "{printed}");
    assert!(printed.contains("8 gates, 16.00 um"), "{printed}");
    assert!(printed.contains("Xmixed flattened, its port g reaches gates and other terminals"), "{printed}");
    let netlist = written.unwrap();
    assert!(netlist.contains(".subckt fdota outp outn vdd vss cmc cmc_gate"), "{netlist}");

    // sinks reaches gates only, so its port moves and its cell stays as it is
    assert_eq!(line(&netlist, "Xsinks "), "Xsinks cmc_gate vss sp sn sinks", "{netlist}");
    assert!(netlist.contains(".subckt sinks g vss sp sn\nXa sp sn g vss pair\nXb sp sn g vss pair\n.ends sinks"), "{netlist}");

    // mixed is flattened: its gates and its pair's port move, the switch's drain and its inner net stay
    assert!(!netlist.contains("Xmixed "), "{netlist}");
    assert_eq!(line(&netlist, "xmixed.x0 "), "xmixed.x0 sp cmc_gate vss vss sg13_hv_nmos w=2u l=4u", "{netlist}");
    assert_eq!(line(&netlist, "xmixed.x1 "), "xmixed.x1 sn cmc_gate vss vss sg13_hv_nmos w=2u l=4u", "{netlist}");
    assert_eq!(line(&netlist, "xmixed.x2 "), "xmixed.x2 xmixed.hold phi2 cmc__2 vss sg13_hv_nmos w=1u l=0.5u");
    assert_eq!(line(&netlist, "c.xmixed.cw "), "c.xmixed.cw xmixed.hold vss 1.2e-15", "{netlist}");
    assert_eq!(line(&netlist, "xmixed.xp "), "xmixed.xp sp sn cmc_gate vss pair", "{netlist}");

    // the capacitors, the switch and the resistors stay
    for kept in ["Xcaps cmc outp vss caps", "X8 csp_t phi2 cmc vss", "R0 cmc cmc__1 12.5", "R1 cmc__1 cmc__2 8.1"] {
        assert!(netlist.contains(kept), "{kept}: {netlist}");
    }
}

#[test]
fn a_width_inside_a_subcircuit_one_unit_short_is_refused() {
    refused("hier_width_short.spice", "14.000 um wide, the schematic's M10 and M11 16.000 um");
}

#[test]
fn an_instance_whose_port_reaches_gates_only_now_passes() {
    // instance_on_cmc.spice was refused while the edit read flat netlists only. Its port g reaches the two gates
    // and nothing else, so the port moves to cmc_gate and the width is the schematic's.
    let (output, written) = edit("instance_on_cmc.spice");
    assert!(output.status.success(), "{}", text(&output));
    assert!(text(&output).contains("2 gates, 16.00 um"), "{}", text(&output));
    assert_eq!(line(&written.unwrap(), "Xsinks "), "Xsinks sp sn cmc_gate vss sinks");
}

#[test]
fn the_sinks_are_read_through_the_device_table() {
    for netlist in ["split_pieces.spice", "hier_pieces.spice", "schematic_hier.spice"] {
        let (output, _) = edit_against(netlist, "schematic_hier.spice", "devices_hier.tsv");
        assert!(output.status.success(), "{netlist}: {}", text(&output));
        assert!(text(&output).contains(", 16.00 um"), "{netlist}: {}", text(&output));
    }
    refused_against("split_pieces.spice", "schematic_hier.spice", "devices_no_m11.tsv", "devices_no_m11.tsv has no role M11");
    refused_against("split_pieces.spice", "schematic_hier.spice", "devices_garbled.tsv", "devices_garbled.tsv line 5 is not");
    refused_against(
        "split_pieces.spice",
        "schematic_hier.spice",
        "devices_capacitor.tsv",
        "M11 at xccp in the schematic is no MOS",
    );
    refused_against("split_pieces.spice", "schematic_hier.spice", "devices.tsv", "fdota holds no xm10");
    refused_against("split_pieces.spice", "schematic_hier.spice", "missing.tsv", "No such file");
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
    refused("hier_opaque.spice", "Xsinks.D1 on cmc is neither a MOS device");
    refused("hier_parameters.spice", "Xsinks on cmc has parameters");
    refused("missing.spice", "No such file");
}

/// Runs the bench as signoff does, from a project root that holds schematic_hier.spice as its schematic and
/// `devices` as its device table, on that schematic, with a stand-in for ngspice that prints one of the cases and
/// exits with the given status.
fn bench_with(printed: &str, status: i32, devices: Option<&str>) -> (Output, Option<String>) {
    let folder = tempfile::tempdir().unwrap();
    let project = folder.path().join("project");
    fs::create_dir_all(project.join("views")).unwrap();
    fs::create_dir_all(project.join("build/fdota")).unwrap();
    fs::copy(case("schematic_hier.spice"), project.join("views/fdota.spice")).unwrap();
    if let Some(devices) = devices {
        fs::copy(case(devices), project.join("build/fdota/devices.tsv")).unwrap();
    }
    let run = folder.path().join("run");
    fs::create_dir(&run).unwrap();

    let stand_in = folder.path().join("ngspice");
    fs::write(&stand_in, format!("#!/bin/sh\ncat '{}'\nexit {status}\n", case(printed).display())).unwrap();
    fs::set_permissions(&stand_in, fs::Permissions::from_mode(0o755)).unwrap();
    let header = folder.path().join("header.spice");
    fs::write(&header, "* tt\n").unwrap();
    let output = Command::new("python3")
        .arg(root().join("benches/cmloop.py"))
        .arg(root().join("benches/cmloop.sp"))
        .current_dir(&project)
        .env("SIGNOFF_NETLIST", project.join("views/fdota.spice"))
        .env("SIGNOFF_HEADER", &header)
        .env("SIGNOFF_DIR", &run)
        .env("PDK_ROOT", "/nonexistent")
        .env("NGSPICE", &stand_in)
        .output()
        .unwrap();
    (output, fs::read_to_string(run.join("cells_broken.spice")).ok())
}

fn bench(printed: &str, status: i32) -> Output {
    let (output, broken) = bench_with(printed, status, Some("devices_hier.tsv"));
    let broken = broken.unwrap_or_else(|| panic!("no cells_broken.spice: {}", text(&output)));
    assert!(broken.contains("Xsink cmc_gate sp sn vss sink"), "{broken}");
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
fn the_bench_fails_without_its_device_table() {
    for (devices, says) in [(None, "No such file"), (Some("devices_no_m11.tsv"), "devices.tsv has no role M11")] {
        let (output, broken) = bench_with("ngspice_ok.out", 0, devices);
        let text = text(&output);
        assert!(!output.status.success(), "{devices:?}: {text}");
        assert!(text.contains(says), "{devices:?}: {text}");
        assert!(broken.is_none(), "{devices:?}: {text}");
    }
}

#[test]
fn a_call_without_a_deck_is_refused() {
    for arguments in [vec![], vec!["break", "a.spice"], vec!["break", "a.spice", "b.spice", "c.spice"]] {
        let output = Command::new("python3").arg(root().join("benches/cmloop.py")).args(&arguments).output().unwrap();
        assert!(!output.status.success(), "{arguments:?}");
        assert!(text(&output).starts_with("cmloop: error: usage: "), "{}", text(&output));
    }
}
