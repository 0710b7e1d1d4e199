//! The servo guard of the benches that hold cmc: an output common mode 10.3 mV from vcm stops the run, 9.7 mV does
//! not (the servo itself leaves about 0.15 mV at tt).

use std::fs;
use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Runs a bench at tt on the committed schematic, with the servo aimed `offset` volts above vcm.
fn run(bench: &str, offset: &str) -> (bool, String) {
    let folder = tempfile::tempdir().unwrap();
    let kit = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT")).join("ihp-sg13g2/libs.tech/ngspice");
    fs::copy(kit.join(".spiceinit"), folder.path().join(".spiceinit")).unwrap();
    let deck = fs::read_to_string(root().join("benches").join(bench)).unwrap();
    let aimed: String = deck
        .lines()
        .map(|line| match line.starts_with("eservo ") {
            true => line.replacen("/2-v(vcm))", &format!("/2-v(vcm)-{offset})"), 1),
            false => line.to_string(),
        })
        .map(|line| line + "\n")
        .collect();
    assert_ne!(aimed, deck, "{bench} has no servo line to aim");
    let header = ".lib cornerMOShv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n.param vdd = 3.3 cload = 2p vos_max = 0.5m\n";
    let wrapper = if bench == "cmloop.sp" {
        // the deck includes header.spice and the netlist that cmloop.py breaks
        fs::write(folder.path().join("header.spice"), header).unwrap();
        let schematic = root().join("views/fdota.spice");
        let status = Command::new("python3")
            .arg(root().join("benches/cmloop.py"))
            .arg("break")
            .args([&schematic, &schematic, &folder.path().join("cells_broken.spice")])
            .status()
            .unwrap();
        assert!(status.success());
        aimed
    } else {
        let mut lines = aimed.lines();
        let title = lines.next().unwrap();
        let rest = lines.collect::<Vec<_>>().join("\n");
        format!("{title}\n{header}.include {}\n{rest}\n", root().join("views/fdota.spice").display())
    };
    fs::write(folder.path().join("bench.sp"), wrapper).unwrap();
    let output =
        Command::new("ngspice").arg("-b").arg("bench.sp").env("PDK", "ihp-sg13g2").current_dir(folder.path()).output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stdout).into_owned())
}

#[test]
fn op_stops_just_past_10_mv() {
    let (passed, text) = run("op.sp", "9.7m");
    assert!(passed && text.contains("idd_ua = "), "{text}");
    let (passed, text) = run("op.sp", "10.3m");
    assert!(!passed, "{text}");
    assert!(text.contains("error: the servo leaves the output common mode"), "{text}");
    assert!(!text.contains("idd_ua = "), "{text}");
}

fn stops_just_past_10_mv(bench: &str, figure: &str) {
    let (passed, text) = run(bench, "9.7m");
    assert!(passed && text.contains(figure), "{text}");
    let (passed, text) = run(bench, "10.3m");
    assert!(!passed, "{text}");
    assert!(text.contains("error: the servo leaves the output common mode"), "{text}");
}

#[test]
fn loop_stops_just_past_10_mv() {
    stops_just_past_10_mv("loop.sp", "pm_deg = ");
}

#[test]
fn cmloop_stops_just_past_10_mv() {
    stops_just_past_10_mv("cmloop.sp", "pm_deg = ");
}

#[test]
fn noise_stops_just_past_10_mv() {
    stops_just_past_10_mv("noise.sp", "vn_10k_nv = ");
}

#[test]
fn trim_stops_just_past_10_mv() {
    stops_just_past_10_mv("trim.sp", "trim_ok = ");
}
