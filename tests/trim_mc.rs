use std::env;
use std::fs;
use std::iter;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use pattern_tiler::trimseeds::sha256_hex;
use tempfile::TempDir;

mod common;
use common::{Verdict, root};

const BENCH: &str = "* trim bench stand-in\n.end\n";
const SCHEMATIC: &str = "* fdota schematic stand-in\n.subckt fdota inp inn outp outn vdd vss\n.ends\n";

fn cases() -> PathBuf {
    root().join("tests/cases/trim_mc")
}

fn python(folder: &Path) -> Command {
    let mut command = Command::new("python3");
    command.arg(root().join("scripts/trim_mc.py")).current_dir(folder);
    command
}

/// `run` in a fresh working folder that holds a bench, a schematic and the good logs after `spoil` has changed them.
/// The fake signoff of the case folder comes first on PATH, so the real one is never started.
fn run(signoff: &str, exit: i32, spoil: impl FnOnce(&Path)) -> (Output, TempDir) {
    let folder = tempfile::tempdir().unwrap();
    let work = folder.path();
    fs::create_dir_all(work.join("benches")).unwrap();
    fs::create_dir_all(work.join("views")).unwrap();
    fs::write(work.join("benches/trim.sp"), BENCH).unwrap();
    fs::write(work.join("views/fdota.spice"), SCHEMATIC).unwrap();
    for sample in fs::read_dir(cases().join("runs")).unwrap() {
        let sample = sample.unwrap().path();
        let copy = work.join("runs").join(sample.file_name().unwrap());
        fs::create_dir_all(&copy).unwrap();
        fs::copy(sample.join("run_log.txt"), copy.join("run.log")).unwrap();
    }
    spoil(&work.join("runs"));

    let path = env::var_os("PATH").unwrap_or_default();
    let path = env::join_paths(iter::once(cases()).chain(env::split_paths(&path))).unwrap();
    let output = python(work)
        .args(["run", "--seeds", "3", "--corners", "tt,ff", "--out", "trim.csv", "--runs", "runs"])
        .env("PATH", path)
        .env("TRIM_MC_SIGNOFF", cases().join(signoff))
        .env("TRIM_MC_EXIT", exit.to_string())
        .output()
        .expect("python3 runs");
    (output, folder)
}

fn report(csv: &str, limits: &str) -> (Output, TempDir) {
    report_with(csv, limits, "sizing.md")
}

fn report_with(csv: &str, limits: &str, sizing: &str) -> (Output, TempDir) {
    let out = tempfile::tempdir().unwrap();
    let output = python(out.path())
        .arg("report")
        .arg(cases().join(csv))
        .arg("--limits")
        .arg(cases().join(limits))
        .arg("--sizing")
        .arg(cases().join(sizing))
        .arg("--out")
        .arg(out.path())
        .output()
        .expect("python3 runs");
    (output, out)
}

fn replace_log(bad: &'static str) -> impl FnOnce(&Path) {
    move |runs| {
        fs::copy(cases().join(bad), runs.join("ff_sample_2/run.log")).unwrap();
    }
}

fn assert_fails(output: &Output, says: &str) {
    let text = Verdict::of(output).text;
    assert_eq!(output.status.code(), Some(1), "{text}");
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(
        stdout.lines().any(|line| line.starts_with("trim_mc: FAIL") && line.contains(says)),
        "no FAIL with '{says}':\n{text}"
    );
}

// RUN

#[test]
fn good_logs_pass_and_the_csv_holds_their_figures() {
    let (output, folder) = run("signoff_ok.txt", 0, |_| {});
    Verdict::of(&output)
        .passes()
        .has("signoff sim signoff/fdota.toml trim --samples 3 --schematic\n")
        .has("trim ff mismatch: vos_before_mv=0.5..1.5(sigma 0.5)")
        .has("trim_mc: 6 samples written to trim.csv");

    let csv = fs::read_to_string(folder.path().join("trim.csv")).unwrap();
    assert!(csv.contains(&format!("# Schematic views/fdota.spice sha256 {}.\n", sha256_hex(SCHEMATIC))), "{csv}");
    assert!(csv.contains(&format!("# Bench benches/trim.sp sha256 {}.\n", sha256_hex(BENCH))), "{csv}");
    let table: Vec<&str> = csv.lines().filter(|line| !line.starts_with('#')).collect();
    assert_eq!(
        table,
        [
            "corner,seed,vos_before_mv,delta_mv,code,vos_after_mv,trim_ok,cm_error_mv",
            "tt,1,-1.5,0.3,20,-0.12,1,-0.48",
            "tt,2,0,0.32,16,0.03,1,-0.48",
            "tt,3,1.5,0.34,11,0.18,1,-0.48",
            "ff,1,0.5,0.36,14,-0.08,1,-0.48",
            "ff,2,1,0.38,13,0,1,-0.48",
            "ff,3,1.5,0.4,12,0.08,1,-0.48",
        ]
    );
}

#[test]
fn spoiled_or_missing_log_fails() {
    assert_fails(&run("signoff_ok.txt", 0, replace_log("missing_figure_log.txt")).0, "ff seed 2: no code");
    assert_fails(&run("signoff_ok.txt", 0, replace_log("printed_twice_log.txt")).0, "vos_after_mv is printed twice");
    assert_fails(&run("signoff_ok.txt", 0, replace_log("garbled_number_log.txt")).0, "is not a number");
    assert_fails(&run("signoff_ok.txt", 0, replace_log("trim_ok_half_log.txt")).0, "trim_ok is 0.5");
    assert_fails(&run("signoff_ok.txt", 0, replace_log("code_half_log.txt")).0, "code 12.5 is not a code");
    assert_fails(&run("signoff_ok.txt", 0, replace_log("code_32_log.txt")).0, "code 32.0 is not a code");
    let absent = |runs: &Path| fs::remove_dir_all(runs.join("ff_sample_3")).unwrap();
    assert_fails(&run("signoff_ok.txt", 0, absent).0, "ff seed 3");
}

#[test]
fn signoff_failing_or_printing_no_sigma_fails() {
    let (output, _folder) = run("signoff_ok.txt", 2, |_| {});
    assert_fails(&output, "exited with 2");
    // signoff sim exits 1 for a missed row as well as for failed runs; only the failed run voids the samples
    assert_fails(&run("run_failed.txt", 1, |_| {}).0, "exited with 1: trim tt mismatch: 1 of 3 runs failed");
    Verdict::of(&run("row_missed.txt", 1, |_| {}).0).passes().has("trim_mc: 6 samples written to trim.csv");
    assert_fails(&run("no_sigma_ff.txt", 0, |_| {}).0, "no sigma of vos_before_mv at ff");
    assert_fails(&run("sigma_garbled.txt", 0, |_| {}).0, "signoff printed a sigma of 0.0.8 for vos_after_mv at ff");
    assert_fails(&run("sigma_zero.txt", 0, |_| {}).0, "sigma of vos_after_mv at ff: 0.08 here against 0 from signoff");
    assert_fails(&run("sigma_twice.txt", 0, |_| {}).0, "signoff printed the sigma of vos_before_mv at ff twice");
}

// Sample sigmas of the good logs by hand: tt vos_before -1.5, 0, 1.5 gives sqrt(4.5 / 2) = 1.5 mV, tt vos_after
// -0.12, 0.03, 0.18 gives 0.15, ff vos_before 0.5, 1, 1.5 gives 0.5 and ff vos_after -0.08, 0, 0.08 gives 0.08.
// The script takes ours / signoff's - 1, which is +1.99918% against 1.4706 and -1.99682% against 0.08163, both inside
// 2%, and +2.00612% against 1.4705 and -2.00882% against 0.08164, both past it.
#[test]
fn signoff_sigma_within_2_percent_passes_and_past_it_fails() {
    Verdict::of(&run("sigma_just_inside.txt", 0, |_| {}).0).passes();
    assert_fails(&run("sigma_low_just_past.txt", 0, |_| {}).0, "sigma of vos_before_mv at tt");
    assert_fails(&run("sigma_high_just_past.txt", 0, |_| {}).0, "sigma of vos_after_mv at ff");
}

// REPORT

// tt: trim_ok 0, 1, 0, 1, 0 is a yield of 0.4 with 3 failing, the worst vos_after is -0.64 against +0.61, and
// vos_before runs from -2.10 (first row) to +3.20 with a sigma of sqrt(14.572 / 4) = 1.909. The step is 0.32, so
// the edge is 11.5 * 0.32 + 0.5 = 4.18 mV. ff: a yield of 0.5 with 2 failing, the worst is +0.57 against -0.55,
// vos_before runs from -1.60 (last row) to +2.70 (first row) with a sigma of sqrt(10.0275 / 3) = 1.828, and the
// edge is 11.5 * 0.4 + 0.5 = 5.10 mV.
#[test]
fn report_gives_yield_extremes_and_pictures() {
    let (output, out) = report("report.csv", "limits.toml");
    Verdict::of(&output)
        .passes()
        .has("trim_mc tt: yield 0.4000 of 5, sigma before 1.909 mV, step 0.3200 mV, 0 beyond 4.18 mV\n")
        .has("trim_mc ff: yield 0.5000 of 4, sigma before 1.828 mV, step 0.4000 mV, 0 beyond 5.10 mV\n");

    let markdown = Verdict { passed: true, text: fs::read_to_string(out.path().join("trim_mc.md")).unwrap() };
    markdown
        .has("| yield (trim_ok = 1) | 0.4000 | 0.5000 |")
        .has("| failing samples | 3 | 2 |")
        .has("| vos before trim: least and greatest, mV | -2.10 to +3.20 | -1.60 to +2.70 |")
        .has("| vos after trim: worst, mV | -0.6400 | +0.5700 |")
        .has("| codes found | 6 to 23 | 9 to 20 |")
        .has("| +0.50 | 2 | 0 |");

    for corner in ["tt", "ff"] {
        let picture = out.path().join(format!("trim_mc_{corner}.svg"));
        let text = fs::read_to_string(&picture).unwrap();
        assert!(text.starts_with("<svg") && text.trim_end().ends_with("</svg>"), "{text}");
        let parsed = Command::new("python3")
            .args(["-c", "import sys, xml.dom.minidom; xml.dom.minidom.parse(sys.argv[1])"])
            .arg(&picture)
            .output()
            .unwrap();
        Verdict::of(&parsed).passes();
    }
}

// The step is 0.4 mV at both corners. ss (vos_max 0.6 mV) has its edges at 11.5 steps + 0.6 = 5.2 mV and 15.5 steps
// + 0.6 = 6.8 mV and positive samples 1 uV either side of each. ff (vos_max 0.5 mV) has its edges at 5.1 and 6.7 mV
// and negative samples likewise. At each, 3 samples lie past 11.5 steps and 1 past 15.5 steps.
#[test]
fn window_counts_samples_just_past_each_edge_at_both_signs() {
    let (output, out) = report("window.csv", "limits.toml");
    Verdict::of(&output).passes().has("3 beyond 5.20 mV\n").has("3 beyond 5.10 mV\n");
    let markdown = fs::read_to_string(out.path().join("trim_mc.md")).unwrap();
    let rows = [
        "| untrimmable offset: beyond 15.5 steps + vos_max, mV | 6.80 | 6.70 |\n| samples beyond it | 1 | 1 |",
        "| with the MSB at 8 units: beyond 11.5 steps + vos_max, mV | 5.20 | 5.10 |\n| samples beyond it | 3 | 3 |",
    ];
    for row in rows {
        assert!(markdown.contains(row), "no '{row}' in:\n{markdown}");
    }
}

#[test]
fn step_of_zero_or_below_or_an_unknown_corner_fails() {
    assert_fails(&report("delta_zero.csv", "limits.toml").0, "the mean step from code 15 to 16 is 0.0000 mV");
    assert_fails(&report("delta_negative.csv", "limits.toml").0, "the mean step from code 15 to 16 is -0.0001 mV");
    assert_fails(&report_with("unknown_corner.csv", "limits.toml", "sizing_with_sf.md").0, "the limits have no corner sf");
    assert_fails(&report("report.csv", "limits_without_vos_max.toml").0, "vos_max");
    assert_fails(&report("report.csv", "missing.toml").0, "missing.toml");
}

// tt of report.csv has cmc - vbn_ref at -1.5, +0.9, -0.3, +0.9 and -1.5 mV: a mean of -0.3 mV and, with four
// deviations of 1.2 mV and one of 0, a sigma of sqrt(5.76 / 4) = 1.2 mV. Three sigma either side gives -3.90 and
// +3.30 mV, and the sizing's 1.26 mV is 1.26 / 1.2 - 1 = +5.0% off. ff's -1.7, +0.7, -1.7 and +0.7 mV give -0.5 mV
// and sqrt(5.76 / 3) = 1.386 mV, so -4.66 and +3.66 mV and -9.1%.
#[test]
fn report_sets_the_predicted_sigma_of_cmc_against_the_samples() {
    let (output, out) = report("report.csv", "limits.toml");
    Verdict::of(&output).passes();
    let markdown = Verdict { passed: true, text: fs::read_to_string(out.path().join("trim_mc.md")).unwrap() };
    markdown
        .has("| cmc - vbn_ref at the code found: mean, mV | -0.30 | -0.50 |\n")
        .has("| cmc - vbn_ref at the code found: sigma, mV | 1.20 | 1.39 |\n")
        .has("| cmc - vbn_ref at the code found: mean - 3 sigma and mean + 3 sigma, mV | -3.90 and +3.30 | -4.66 and +3.66 |\n")
        .has("| sigma of cmc - vbn_ref predicted by the sizing, mV | 1.26 | 1.26 |\n")
        .has("| prediction against the samples' sigma | +5.0% | -9.1% |\n");
}

#[test]
fn a_sizing_report_without_a_usable_prediction_fails() {
    for (sizing, says) in [
        ("sizing_without_row.md", "the sizing report has no prediction of sigma of cmc - vbn_ref"),
        ("sizing_garbled.md", "the sizing report's sigma of cmc - vbn_ref at ss is '1.3O'"),
        ("sizing_zero.md", "the sizing report's sigma of cmc - vbn_ref at ff is '0.00'"),
        ("sizing_short_row.md", "the sizing report's sigma of cmc - vbn_ref has 2 values for 3 corners"),
        ("sizing_without_ff.md", "the sizing report predicts no sigma of cmc - vbn_ref at ff"),
        ("missing.md", "missing.md"),
    ] {
        let (output, out) = report_with("report.csv", "limits.toml", sizing);
        assert_fails(&output, says);
        assert!(!out.path().join("trim_mc.md").exists(), "{sizing}");
    }
    assert_fails(&report("unknown_corner.csv", "limits.toml").0, "the sizing report predicts no sigma of cmc - vbn_ref at sf");
}

#[test]
fn samples_of_one_cm_error_fail_with_a_message() {
    assert_fails(&report("cm_flat.csv", "limits.toml").0, "has the same cmc - vbn_ref, which mismatch cannot give");
}

#[test]
fn garbled_or_empty_csv_fails() {
    for csv in ["garbled_number.csv", "short_row.csv", "extra_field.csv", "trim_ok_half.csv"] {
        assert_fails(&report(csv, "limits.toml").0, "sample 3 is garbled");
    }
    for csv in ["empty.csv", "header_only.csv"] {
        assert_fails(&report(csv, "limits.toml").0, "has no samples");
    }
    assert_fails(&report("missing.csv", "limits.toml").0, "missing.csv");
}
