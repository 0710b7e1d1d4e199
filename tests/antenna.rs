use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;
use std::time::{Duration, Instant};

mod common;
use common::{Verdict, root};

fn kit_drc() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT")).join("ihp-sg13g2/libs.tech/klayout/tech/drc")
}

/// python3 checks/antenna.py GDS, with the kit's deck unless a stand-in folder is given.
fn antenna(gds: &Path, stand_in: Option<&Path>, timeout: Option<&str>) -> Verdict {
    let run_dir = tempfile::tempdir().unwrap();
    let mut command = Command::new("python3");
    command.arg(root().join("checks/antenna.py")).arg(gds).arg("--run-dir").arg(run_dir.path());
    command.env_remove("ANTENNA_DRC_DIR").env_remove("ANTENNA_TIMEOUT");
    if let Some(folder) = stand_in {
        command.env("ANTENNA_DRC_DIR", folder);
    }
    if let Some(seconds) = timeout {
        command.env("ANTENNA_TIMEOUT", seconds);
    }
    let output = command.output().expect("python3 runs");
    Verdict::of(&output)
}

/// Both straps of tests/cases/antenna, drawn once for the whole test run.
fn drawn(name: &str) -> PathBuf {
    static FOLDER: OnceLock<PathBuf> = OnceLock::new();
    let folder = FOLDER.get_or_init(|| {
        let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("antenna-cases");
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        let output = Command::new("klayout")
            .args(["-zz", "-r"])
            .arg(root().join("tests/cases/antenna/draw.py"))
            .arg("-rd")
            .arg(format!("out={}", folder.display()))
            .output()
            .expect("klayout runs");
        assert!(output.status.success(), "drawing the cases: {}", String::from_utf8_lossy(&output.stderr));
        folder
    });
    let gds = folder.join(format!("{name}.gds"));
    assert!(gds.is_file(), "no case {name}");
    gds
}

// KIT DECK

#[test]
fn long_strap_fails_on_its_metal1_ratio() {
    // 150 um2 of Metal1 on a 0.45 um2 gate is a ratio of 333, past the 200 of Ant.b.
    antenna(&drawn("long_strap"), None, None)
        .fails()
        .has("Ant.b_Metal1 in long_strap at (-0.225,-0.500;0.225,0.500) um")
        .lacks("Ant.a ")
        .lacks("Ant.e_")
        .ends_with("antenna long_strap: FAIL 7 violations of Ant.b_Metal1, Ant.b_Metal2");
}

#[test]
fn strap_just_past_the_ratio_fails_and_just_inside_passes() {
    antenna(&drawn("past_limit"), None, None).fails().has("Ant.b_Metal1 in past_limit").ends_with("antenna past_limit: FAIL");
    antenna(&drawn("inside_limit"), None, None).passes().lacks("Ant.").ends_with("antenna inside_limit: PASS");
}

#[test]
fn short_strap_passes() {
    antenna(&drawn("short_strap"), None, None).passes().lacks("Ant.").ends_with("antenna short_strap: PASS");
}

// INPUT THAT CANNOT BE JUDGED

#[test]
fn missing_gds_fails() {
    let dir = tempfile::tempdir().unwrap();
    antenna(&dir.path().join("none.gds"), None, None).fails().has("none.gds is not a file").ends_with("antenna none: FAIL");
}

#[test]
fn garbled_gds_fails() {
    let dir = tempfile::tempdir().unwrap();
    let gds = dir.path().join("garbled.gds");
    fs::write(&gds, "this is a text file, not a stream of records\n").unwrap();
    antenna(&gds, None, None)
        .fails()
        .has("unknown format")
        .ends_with("antenna garbled: FAIL run_drc.py exited 1 and wrote no result database");
}

// STAND-IN RUNNERS

/// A folder laid out as the kit's drc folder, holding the given run_drc.py and an antenna.drc that is never read.
fn stand_in(runner: &str) -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    fs::create_dir(folder.path().join("rule_decks")).unwrap();
    fs::write(folder.path().join("rule_decks/antenna.drc"), "# stand-in\n").unwrap();
    let options = "import sys\nfrom pathlib import Path\n\
        options = dict(argument[2:].split('=', 1) for argument in sys.argv[1:] if '=' in argument)\n\
        stem = Path(options['path']).stem\n\
        report = Path(options['run_dir']) / f'{stem}_{stem}_antenna.lyrdb'\n";
    fs::write(folder.path().join("run_drc.py"), format!("{options}{runner}")).unwrap();
    folder
}

#[test]
fn run_without_a_database_fails() {
    let folder = stand_in("sys.exit(0)\n");
    antenna(&drawn("short_strap"), Some(folder.path()), None)
        .fails()
        .ends_with("antenna short_strap: FAIL run_drc.py exited 0 and wrote no result database");
}

#[test]
fn garbled_database_fails() {
    let folder = stand_in("report.write_text('<report-database><categories>')\n");
    antenna(&drawn("short_strap"), Some(folder.path()), None)
        .fails()
        .ends_with("antenna short_strap: FAIL cannot parse")
        .has("short_strap_short_strap_antenna.lyrdb");
}

#[test]
fn database_of_another_tool_fails() {
    let folder = stand_in("report.write_text('<?xml version=\"1.0\"?><results><item/></results>')\n");
    antenna(&drawn("short_strap"), Some(folder.path()), None)
        .fails()
        .ends_with("antenna short_strap: FAIL")
        .has("is no KLayout report database");
}

#[test]
fn deck_missing_fails() {
    let folder = stand_in("sys.exit(0)\n");
    fs::remove_file(folder.path().join("rule_decks/antenna.drc")).unwrap();
    antenna(&drawn("short_strap"), Some(folder.path()), None)
        .fails()
        .has("rule_decks/antenna.drc is missing")
        .ends_with("antenna short_strap: FAIL");
}

#[test]
fn clean_database_with_a_failed_exit_fails() {
    // The kit's runner writes a clean database; the stand-in then exits 2.
    let runner = kit_drc().join("run_drc.py");
    let folder = stand_in(&format!(
        "import subprocess\nsubprocess.run([sys.executable, '{}'] + sys.argv[1:], check=True)\nsys.exit(2)\n",
        runner.display()
    ));
    antenna(&drawn("short_strap"), Some(folder.path()), None)
        .fails()
        .lacks("Ant.")
        .ends_with("antenna short_strap: FAIL run_drc.py exited 2 without a violation");
}

#[test]
fn run_past_the_time_limit_is_stopped() {
    // The sleep stands for the klayout process that the kit's runner starts through a shell.
    let folder = stand_in(
        "import subprocess\nsleeper = subprocess.Popen(['sleep', '60'])\n\
         (Path(__file__).parent / 'sleep.pid').write_text(str(sleeper.pid))\nsleeper.wait()\n",
    );
    let start = Instant::now();
    antenna(&drawn("short_strap"), Some(folder.path()), Some("2"))
        .fails()
        .ends_with("antenna short_strap: FAIL run_drc.py did not finish within 2 s");
    assert!(start.elapsed() < Duration::from_secs(30), "took {:?}", start.elapsed());

    // An orphan that no init reaps stays a zombie, which is stopped all the same.
    let pid = fs::read_to_string(folder.path().join("sleep.pid")).unwrap();
    let stat = Path::new("/proc").join(pid.trim()).join("stat");
    let deadline = Instant::now() + Duration::from_secs(5);
    while fs::read_to_string(&stat).is_ok_and(|text| !text.contains(") Z ")) {
        assert!(Instant::now() < deadline, "sleep {} still runs", pid.trim());
        std::thread::sleep(Duration::from_millis(100));
    }
}

// DECKS THAT DO NOT RUN THE ANTENNA RULES

/// The kit's runner and rule values beside the given deck.
fn kit_runner_with(deck: &str) -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    fs::create_dir(folder.path().join("rule_decks")).unwrap();
    fs::copy(kit_drc().join("run_drc.py"), folder.path().join("run_drc.py")).unwrap();
    let values = "rule_decks/sg13g2_tech_default.json";
    fs::copy(kit_drc().join(values), folder.path().join(values)).unwrap();
    fs::write(folder.path().join("rule_decks/antenna.drc"), deck).unwrap();
    folder
}

#[test]
fn deck_without_rules_fails() {
    let folder = kit_runner_with("source($input)\nreport('stand-in', $report)\n");
    antenna(&drawn("short_strap"), Some(folder.path()), None)
        .fails()
        .ends_with("antenna short_strap: FAIL the antenna rules did not run, 31 of 31 missing");
}

#[test]
fn deck_cut_short_fails() {
    // The kit's deck up to the cumulative ratios writes Ant.a and Ant.c alone, and exits 0.
    let deck = fs::read_to_string(kit_drc().join("rule_decks/antenna.drc")).unwrap();
    let cut = deck.find("# Cumulative Antenna Ratio Calculations").expect("the kit's deck has its cumulative section");
    let folder = kit_runner_with(&deck[..cut]);
    antenna(&drawn("short_strap"), Some(folder.path()), None)
        .fails()
        .ends_with("antenna short_strap: FAIL the antenna rules did not run, 29 of 31 missing")
        .has("(Ant.b_Metal1, Ant.e_Metal1,");
}
