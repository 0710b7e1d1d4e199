//! benches/netlist.py: instance paths resolved through the port maps, and the device table read strictly.

use std::path::PathBuf;
use std::process::{Command, Output};

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/netlist").join(name)
}

fn resolve(netlist: &str, devices: &str) -> (Output, String) {
    let output = Command::new("python3")
        .arg(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("benches/netlist.py"))
        .args([case(netlist), case(devices)])
        .output()
        .unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output, text)
}

fn refused(netlist: &str, devices: &str, says: &str) {
    let (output, text) = resolve(netlist, devices);
    assert!(!output.status.success(), "{netlist} {devices}: {text}");
    assert_eq!(text.lines().count(), 1, "{netlist} {devices}: {text}");
    assert!(text.starts_with("netlist: error: "), "{netlist} {devices}: {text}");
    assert!(text.contains(says), "{netlist} {devices}: {text}");
}

#[test]
fn each_role_gets_its_device_with_the_nets_of_fdota() {
    let (output, text) = resolve("hier.spice", "devices.tsv");
    assert!(output.status.success(), "{text}");
    let rows: Vec<&str> = text.lines().collect();
    assert_eq!(
        rows,
        [
            "M1\txcore.xpair.xma\tsg13_hv_nmos\toutp inp xcore.mid xcore.xpair.sub",
            "M2\txcore.xpair.xmb\tsg13_hv_nmos\toutn inn xcore.mid xcore.xpair.sub",
            "M3\txcore.xmt\tsg13_hv_nmos\txcore.mid ibias 0 vss",
            "MB0\txmb0\tsg13_hv_nmos\tibias ibias vss vss",
            "CC\txcore.xc\tcap_cmim\toutp outn",
            "R1\tr1\tr\toutp outn",
        ],
        "{text}"
    );
}

#[test]
fn a_garbled_device_table_is_refused() {
    for (devices, says) in [
        ("empty.tsv", "empty.tsv has no header 'role<TAB>path'"),
        ("only_comments.tsv", "only_comments.tsv has no header 'role<TAB>path'"),
        ("no_header.tsv", "no_header.tsv has no header 'role<TAB>path' at line 2"),
        ("space.tsv", "space.tsv line 4 is not a role and a lower-case instance path"),
        ("three_columns.tsv", "three_columns.tsv line 3 is not a role"),
        ("upper_path.tsv", "upper_path.tsv line 3 is not a role"),
        ("lower_role.tsv", "lower_role.tsv line 3 is not a role"),
        ("empty_path.tsv", "empty_path.tsv line 3 is not a role"),
        ("blank_line.tsv", "blank_line.tsv line 4 is not a role"),
        ("comment_after_header.tsv", "comment_after_header.tsv line 3 is not a role"),
        ("role_twice.tsv", "role_twice.tsv lists role M1 twice"),
        ("path_twice.tsv", "path_twice.tsv lists path xcore.xpair.xma twice"),
        ("missing.tsv", "No such file"),
    ] {
        refused("hier.spice", devices, says);
    }
}

#[test]
fn a_path_that_does_not_lead_to_a_device_is_refused() {
    refused("hier.spice", "stray.tsv", "fdota holds no xcore.xpair.xmc");
    refused("hier.spice", "through_device.tsv", "xmb0.xma passes through XMB0, which is no instance of a subcircuit");
    refused("hier.spice", "to_instance.tsv", "xcore.xpair is an instance of pair, not a device");
    refused("params.spice", "params.tsv", "passes through Xcore, whose parameters the reader does not follow");
}

#[test]
fn a_netlist_whose_hierarchy_cannot_be_followed_is_refused() {
    for (netlist, says) in [
        ("loop.spice", "pair holds an instance of itself"),
        ("ports.spice", "Xcore in fdota has 2 nodes, but core has 3 ports"),
        ("nested.spice", "core holds a .subckt before its .ends"),
        ("unclosed.spice", "core has no .ends of its own"),
        ("twice.spice", "the netlist holds 2 definitions of core, not one"),
        ("missing.spice", "No such file"),
    ] {
        refused(netlist, "params.tsv", says);
    }
}
