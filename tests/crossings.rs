use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use tempfile::TempDir;

mod common;
use common::{Verdict, root};

fn cases() -> PathBuf {
    root().join("tests/cases/crossings")
}

/// Copies the case's run folders, naming each sample's log run.log as signoff does.
fn copy_runs(from: &Path, to: &Path) {
    fs::create_dir_all(to).unwrap();
    for entry in fs::read_dir(from).unwrap() {
        let entry = entry.unwrap().path();
        let name = entry.file_name().unwrap();
        if entry.is_dir() {
            copy_runs(&entry, &to.join(name));
        } else if name == "run_log.txt" {
            fs::copy(&entry, to.join("run.log")).unwrap();
        } else {
            fs::copy(&entry, to.join(name)).unwrap();
        }
    }
}

/// crossings.py on the case's runs at cold and hot after `spoil` has changed them; returns its output and the table
/// it wrote, if any.
fn run(spoil: impl FnOnce(&Path)) -> (Output, Option<String>, TempDir) {
    let folder = tempfile::tempdir().unwrap();
    let runs = folder.path().join("runs");
    copy_runs(&cases().join("runs"), &runs);
    spoil(&runs);
    let table = folder.path().join("crossings.md");
    let output = Command::new("python3")
        .arg(root().join("scripts/crossings.py"))
        .arg(&runs)
        .args(["cold", "hot", "--config", "config.toml", "--samples", "3", "--seed", "7"])
        .arg("--root")
        .arg(cases())
        .arg("--out")
        .arg(&table)
        .output()
        .expect("python3 runs");
    let written = fs::read_to_string(&table).ok();
    (output, written, folder)
}

fn values(runs: &Path, corner: &str) -> PathBuf {
    runs.join(corner).join("benches/spec/values.csv")
}

fn edit(path: &Path, from: &str, to: &str) {
    let text = fs::read_to_string(path).unwrap();
    assert!(text.contains(from), "'{from}' is not in {}", path.display());
    fs::write(path, text.replacen(from, to, 1)).unwrap();
}

fn sample(runs: &Path, corner: &str, index: u32) -> PathBuf {
    runs.join(corner).join(format!("trim/spec/trim/{corner}_sample_{}/run.log", 70000 + index))
}

fn unreadable(output: &Output, written: &Option<String>, says: &str) {
    let verdict = Verdict::of(output);
    assert_eq!(output.status.code(), Some(2), "{}", verdict.text);
    verdict.has(says);
    assert!(written.is_none(), "a table was written:\n{}", written.as_deref().unwrap());
}

fn table(written: &Option<String>) -> Verdict {
    Verdict { passed: true, text: written.clone().expect("a table is written") }
}

// GOOD RUNS

// cold prints dc_gain 81.2 then 79.5 and hot 80 then 81.2, so the least comes second at one crossing and first at the
// other, and cold is the worst crossing. supply_current rises at cold (250.1, 250.3) and falls at hot (251, 250.9),
// and hot is the worst there. dac_dnl's worst is 0.4 (margin 0.1, ahead of -0.3 with 0.2) at cold and -0.45 (margin
// 0.05, behind 0.2) at hot. The trim samples' cm_error_mv are -1, 0.5, 2 at cold and 1, -2, -0.5 at hot: means 0.5
// and -0.5, each with a sigma of sqrt((1.5^2 + 0 + 1.5^2) / 2) = 1.5.
#[test]
fn worst_values_margins_and_trim_spread() {
    let (output, written, _folder) = run(|_| {});
    Verdict::of(&output).passes().lacks("missed").lacks("not measured");
    table(&written)
        .has("| cold | ss | 3 | -40 | typ | typ |")
        .has("| hot | ff | 3 | 85 | bcs | bcs |")
        .has("| dc_gain | at least 60 | dB | 79.5 | 80 | cold | 19.5 |")
        .has("| supply_current | 0 to 400 | uA | 250.3 | 251 | hot | 149 |")
        .has("| dac_dnl | -0.5 to 0.5 | LSB | 0.4 | -0.45 | hot | 0.05 |")
        .has("| noise_10k (stretch) | at most 30 | nV/rtHz | 19.5 | 24.5 | hot | 5.5 |")
        .has("| area (stretch) | at most 40000 | um2 | not run | not run | fdota.area_um2 is no bench figure")
        .has("| trimmed_offset | at least 0.95 | 1 | 1 | 1 | every crossing | 0.05 |")
        .has("| cm_error_mc | -10 to 10 | mV | 5.5 | -6 | hot | 4 |")
        .has("| cold | 79.4 | 79.5 | -0.1 |")
        .has("| hot | 80.1 | 80 | 0.1 |")
        .has("| cold | 3 of 3 | 3 of 3 | 13 to 17 | -0.1 to 0.05 | 0.5 | 1.5 | -1 | 2 |")
        .has("| hot | 3 of 3 | 3 of 3 | 12 to 20 | -0.03 to 0.08 | -0.5 | 1.5 | -2 | 1 |")
        .lacks("tt |");
}

#[test]
fn worst_crossing_follows_the_values_in_either_order() {
    let (output, written, _folder) = run(|runs| {
        edit(&values(runs, "cold"), "dc_gain,cold,79.5", "dc_gain,cold,80.5");
        edit(&values(runs, "hot"), "supply_current,hot,251,", "supply_current,hot,250.2,");
    });
    Verdict::of(&output).passes();
    table(&written)
        .has("| dc_gain | at least 60 | dB | 80.5 | 80 | hot | 20 |")
        .has("| supply_current | 0 to 400 | uA | 250.3 | 250.9 | hot | 149.1 |");
    let (_, written, _folder) = run(|runs| edit(&values(runs, "hot"), "supply_current,hot,250.9,", "supply_current,hot,250.2,"));
    table(&written).has("| supply_current | 0 to 400 | uA | 250.3 | 251 | hot | 149 |");
    let (_, written, _folder) = run(|runs| {
        edit(&values(runs, "hot"), "supply_current,hot,251,", "supply_current,hot,250.2,");
        edit(&values(runs, "hot"), "supply_current,hot,250.9,", "supply_current,hot,250.25,");
    });
    table(&written).has("| supply_current | 0 to 400 | uA | 250.3 | 250.25 | cold | 149.7 |");
}

// LIMITS

#[test]
fn a_value_on_a_limit_is_met_and_one_just_past_is_missed() {
    let (output, written, _folder) = run(|runs| {
        edit(&values(runs, "hot"), "dc_gain,hot,80,", "dc_gain,hot,60,");
        edit(&values(runs, "hot"), "supply_current,hot,251,", "supply_current,hot,400,");
        edit(&values(runs, "cold"), "dac_dnl,cold,-0.3,", "dac_dnl,cold,-0.5,");
    });
    Verdict::of(&output).passes().lacks("missed");
    table(&written)
        .has("| dc_gain | at least 60 | dB | 79.5 | 60 | hot | 0 |")
        .has("| supply_current | 0 to 400 | uA | 250.3 | 400 | hot | 0 |")
        .has("| dac_dnl | -0.5 to 0.5 | LSB | -0.5 | -0.45 | cold | 0 |");

    let (output, written, _folder) = run(|runs| {
        edit(&values(runs, "hot"), "dc_gain,hot,80,", "dc_gain,hot,59.99,");
        edit(&values(runs, "hot"), "supply_current,hot,251,", "supply_current,hot,400.01,");
        edit(&values(runs, "cold"), "dac_dnl,cold,0.4,", "dac_dnl,cold,0.51,");
        edit(&values(runs, "hot"), "dac_dnl,hot,-0.45,", "dac_dnl,hot,-0.52,");
    });
    Verdict::of(&output)
        .passes()
        .has("crossings: dc_gain missed at hot: 59.99")
        .has("crossings: supply_current missed at hot: 400")
        .has("crossings: dac_dnl missed at cold: 0.51")
        .has("crossings: dac_dnl missed at hot: -0.52");
    table(&written)
        .has("| dc_gain | at least 60 | dB | 79.5 | 59.99 missed | hot | -0.01 |")
        .has("| supply_current | 0 to 400 | uA | 250.3 | 400.01 missed | hot | -0.01 |")
        .has("| dac_dnl | -0.5 to 0.5 | LSB | 0.51 missed | -0.52 missed | hot | -0.02 |");
}

#[test]
fn a_trim_yield_just_under_its_limit_is_missed() {
    let (output, written, _folder) = run(|runs| {
        edit(&runs.join("cold/trim/spec/values.csv"), "\"cold, mean of 3 samples\",1.0", "\"cold, mean of 3 samples\",0.94");
    });
    Verdict::of(&output).passes().has("crossings: trimmed_offset missed at cold: 0.94");
    table(&written).has("| trimmed_offset | at least 0.95 | 1 | 0.94 missed | 1 | cold | -0.01 |");
}

// UNMEASURED

#[test]
fn a_row_without_a_value_is_not_measured_and_fails() {
    let (output, written, _folder) = run(|runs| edit(&values(runs, "hot"), "noise_10k,hot,24.5,nV/rtHz,schematic\n", ""));
    assert_eq!(output.status.code(), Some(1), "{}", Verdict::of(&output).text);
    Verdict::of(&output).has("crossings: noise_10k not measured at hot");
    table(&written).has("| noise_10k (stretch) | at most 30 | nV/rtHz | 19.5 | not measured | cold | 10.5 |");
}

#[test]
fn a_sample_stopped_by_an_error_is_counted_and_fails() {
    let (output, written, _folder) = run(|runs| {
        fs::copy(cases().join("sample_failed_log.txt"), sample(runs, "hot", 2)).unwrap();
        edit(&runs.join("hot/trim/spec/values.csv"), "trimmed_offset,\"hot, mean of 3 samples\",1.0,1,schematic\n", "");
    });
    assert_eq!(output.status.code(), Some(1), "{}", Verdict::of(&output).text);
    Verdict::of(&output).has("crossings: 1 of 3 trim samples at hot found no .op").has("trimmed_offset not measured at hot");
    table(&written)
        .has("| hot | 2 of 3 | 2 of 2 | 16 to 20 | -0.03 to -0.01 | 0.25 | 1.0607 | -0.5 | 1 |")
        .has("| trimmed_offset | at least 0.95 | 1 | 1 | not measured | cold | 0.05 |");
}

// UNREADABLE

#[test]
fn missing_run_folders_fail() {
    let (output, written, _folder) = run(|runs| fs::remove_file(values(runs, "hot")).unwrap());
    unreadable(&output, &written, "hot: [Errno 2]");
    let (output, written, _folder) = run(|runs| fs::remove_file(runs.join("cold/trim/spec/values.csv")).unwrap());
    unreadable(&output, &written, "cold: [Errno 2]");
    let (output, written, _folder) = run(|runs| fs::remove_file(sample(runs, "cold", 3)).unwrap());
    unreadable(&output, &written, "cold sample 3: [Errno 2]");
}

#[test]
fn garbled_values_fail() {
    let (output, written, _folder) = run(|runs| edit(&values(runs, "cold"), "dc_gain,cold,81.2,", "dc_gain,cold,81..2,"));
    unreadable(&output, &written, "'81..2' is not a number");
    let (output, written, _folder) = run(|runs| edit(&values(runs, "cold"), "dc_gain,cold,81.2,", "dc_gain,cold,nan,"));
    unreadable(&output, &written, "'nan' is not a finite number");
    let (output, written, _folder) = run(|runs| edit(&values(runs, "cold"), "row,where,value", "row,value,where"));
    unreadable(&output, &written, "the header is not row,where,value,unit,netlist");
    let (output, written, _folder) =
        run(|runs| edit(&values(runs, "cold"), "dc_gain,cold,81.2,dB,schematic", "dc_gain,cold,81.2,dB"));
    unreadable(&output, &written, "line 2: 4 fields");
    let (output, written, _folder) = run(|runs| edit(&values(runs, "hot"), "dc_gain,hot,80,", "dc_gain,cold,80,"));
    unreadable(&output, &written, "a value at cold, not at hot");
    let (output, written, _folder) =
        run(|runs| edit(&values(runs, "hot"), "noise_10k,hot,24.5,nV/rtHz", "noise_10k,hot,24.5,uV/rtHz"));
    unreadable(&output, &written, "the row noise_10k is printed in another unit than nV/rtHz at hot");
    let (output, written, _folder) =
        run(|runs| edit(&values(runs, "hot"), "dc_gain,hot,80,dB,schematic", "dc_gain,hot,80,dB,extracted"));
    unreadable(&output, &written, "a value on the extracted netlist");
    let (output, written, _folder) = run(|runs| edit(&values(runs, "hot"), "dc_gain,hot,80,", "dc_gain_db,hot,80,"));
    unreadable(&output, &written, "hot: a value of dc_gain_db, which is no row of the configuration");
    let (output, written, _folder) = run(|runs| {
        edit(&runs.join("hot/trim/spec/values.csv"), "trimmed_offset,", "dc_gain,");
        edit(&runs.join("hot/trim/spec/values.csv"), ",1.0,1,", ",1.0,dB,");
    });
    unreadable(&output, &written, "hot: the trim run printed the row dc_gain");
}

#[test]
fn a_crossing_without_one_op_gain_fails() {
    let op = |runs: &Path| runs.join("hot/benches/spec/op/hot/run.log");
    let (output, written, _folder) = run(|runs| fs::remove_file(op(runs)).unwrap());
    unreadable(&output, &written, "hot: [Errno 2]");
    let (output, written, _folder) =
        run(|runs| edit(&op(runs), "dc_gain_db = 8.01e+01\n", "dc_gain_db = 8.01e+01\ndc_gain_db = 8.02e+01\n"));
    unreadable(&output, &written, "dc_gain_db is printed 2 times");
    let (output, written, _folder) = run(|runs| edit(&op(runs), "dc_gain_db = 8.01e+01\n", ""));
    unreadable(&output, &written, "dc_gain_db is printed 0 times");
    let (output, written, _folder) = run(|runs| edit(&op(runs), "dc_gain_db = 8.01e+01", "dc_gain_db = 8.01e+0x1"));
    unreadable(&output, &written, "'dc_gain_db = 8.01e+0x1' is not a number");
}

#[test]
fn garbled_sample_logs_fail() {
    for (log, says) in [
        ("sample_twice_log.txt", "hot sample 1: vos_after_mv is printed twice"),
        ("sample_garbled_log.txt", "hot sample 1: 'vos_after_mv = 0.0.5' is not a number"),
        ("sample_short_log.txt", "hot sample 1: no vos_after_mv, trim_ok, cm_error_mv"),
    ] {
        let (output, written, _folder) = run(|runs| {
            fs::copy(cases().join(log), sample(runs, "hot", 1)).unwrap();
        });
        unreadable(&output, &written, says);
    }
}

#[test]
fn a_crossing_missing_from_the_configuration_fails() {
    let folder = tempfile::tempdir().unwrap();
    let output = Command::new("python3")
        .arg(root().join("scripts/crossings.py"))
        .arg(cases().join("runs"))
        .args(["cold", "warm", "--config", "config.toml", "--samples", "3", "--seed", "7"])
        .arg("--root")
        .arg(cases())
        .arg("--out")
        .arg(folder.path().join("crossings.md"))
        .output()
        .unwrap();
    assert_eq!(output.status.code(), Some(2));
    Verdict::of(&output).has("no corner warm in the configuration");
    assert!(!folder.path().join("crossings.md").exists());
}
