//! The servo guard of the benches that hold cmc: an output common mode 10.3 mV from vcm stops the run, 9.7 mV does
//! not (the servo itself leaves about 0.15 mV at tt). The trim and dac benches also stop when the sweep of the
//! servo's gain ends short of its full gain.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Runs a bench at tt on the committed schematic, with the servo aimed `offset` volts above vcm.
fn run(bench: &str, offset: &str) -> (bool, String) {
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
    run_deck(bench, aimed)
}

/// Runs the text of a bench at tt on the committed schematic.
fn run_deck(bench: &str, aimed: String) -> (bool, String) {
    let folder = tempfile::tempdir().unwrap();
    let kit = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT")).join("ihp-sg13g2/libs.tech/ngspice");
    fs::copy(kit.join(".spiceinit"), folder.path().join(".spiceinit")).unwrap();
    let header = ".lib cornerMOShv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n.param vdd = 3.3 cload = 2p vos_max = 0.5m\n";
    let wrapper = if bench == "cmloop.sp" {
        // the deck includes header.spice and the netlist that cmloop.py breaks
        fs::write(folder.path().join("header.spice"), header).unwrap();
        let schematic = root().join("views/fdota.spice");
        let devices = root().join("build/fdota/devices.tsv");
        let status = Command::new("python3")
            .arg(root().join("benches/cmloop.py"))
            .arg("break")
            .args([&schematic, &schematic, &devices, &folder.path().join("cells_broken.spice")])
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

// SERVO GAIN SWEEP

/// The trim and dac benches with their first sweep of the servo's gain ending one step short of k = 1.
fn stops_on_a_short_sweep(bench: &str, figure: &str) {
    let deck = fs::read_to_string(root().join("benches").join(bench)).unwrap();
    let short = deck.replacen("dc vk 0 1 0.0625", "dc vk 0 0.9375 0.0625", 1);
    assert_ne!(short, deck, "{bench} sweeps no servo gain");
    let (passed, text) = run_deck(bench, short);
    assert!(!passed, "{text}");
    assert!(text.contains("error: the sweep of the servo's gain stopped short of k = 1"), "{text}");
    assert!(!text.contains(figure), "{text}");
}

#[test]
fn trim_stops_on_a_short_sweep() {
    stops_on_a_short_sweep("trim.sp", "trim_ok = ");
}

#[test]
fn dac_stops_on_a_short_sweep() {
    stops_on_a_short_sweep("dac.sp", "step_mv = ");
}

/// One corner of a signoff configuration, by name.
fn corner(config: &str, name: &str) -> toml::Value {
    let text = fs::read_to_string(root().join(config)).unwrap();
    let table: toml::Table = text.parse().unwrap();
    let corners = table["corner"].as_array().unwrap();
    let found: Vec<_> = corners.iter().filter(|corner| corner["name"].as_str() == Some(name)).collect();
    assert_eq!(found.len(), 1, "{config} holds the corner {name} {} times", found.len());
    found[0].clone()
}

// CROSSINGS

const CROSSING_CASE: &str = "tests/cases/crossing_benches/config.toml";

/// signoff sim on the case's configuration at one of its crossings, with the run folders in `out`.
fn sim_crossing(bench: &str, corner: &str, samples: &[&str], out: &Path) -> String {
    assert_eq!(self::corner(CROSSING_CASE, corner), self::corner("signoff/crossings.toml", corner));
    let output = Command::new("signoff")
        .args(["sim", CROSSING_CASE, bench, "--schematic", "--corner", corner])
        .args(samples)
        .arg("--out")
        .arg(out)
        .current_dir(root())
        .output()
        .expect("signoff runs");
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{text}");
    text
}

// Before the sweep of the servo's gain, samples 2 and 5 of seed 8086 at this crossing found no .op at code 15.
#[test]
fn trim_finds_an_op_in_every_sample_of_seed_8086_at_ss_cold_3v0() {
    let out = tempfile::tempdir().unwrap();
    let text = sim_crossing("trim", "ss_cold_3v0", &["--samples", "10", "--seed", "8086"], out.path());
    assert!(text.contains("row trimmed_offset, met on the schematic: 1 1 (at least 0.95) at ss_cold_3v0"), "{text}");
    for index in 1..=10 {
        let log = out.path().join(format!("spec/trim/ss_cold_3v0_sample_{}/run.log", 80860000 + index));
        let log = fs::read_to_string(&log).unwrap_or_else(|error| panic!("{}: {error}", log.display()));
        assert!(log.contains("trim_ok = 1"), "sample {index}:\n{log}");
    }
}

// The first crossing was at 341 Hz with phi1 held and 238 Hz with phi2 held, in the notch below 1 kHz; the loop's
// unity crossings are at 5.3 and 7.5 MHz.
#[test]
fn cmloop_takes_the_unity_crossing_above_the_notch_at_ss_hot_bcs() {
    let out = tempfile::tempdir().unwrap();
    let text = sim_crossing("cmloop", "ss_hot_bcs", &[], out.path());
    let log = fs::read_to_string(out.path().join("spec/cmloop/ss_hot_bcs/command.log")).unwrap();
    let crossings: Vec<f64> =
        log.lines().filter_map(|line| line.strip_prefix("ugf_mhz = ")).map(|value| value.trim().parse().unwrap()).collect();
    assert_eq!(crossings.len(), 2, "{log}");
    assert!(crossings.iter().all(|&ugf| (1.0..100.0).contains(&ugf)), "{crossings:?}\n{text}");
}
