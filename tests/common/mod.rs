#![allow(dead_code)] // each test crate uses a part

use std::collections::HashMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// klayout -zz -r SCRIPT with one -rd for each variable.
pub fn klayout(script: &Path, variables: &[(&str, &Path)]) -> Output {
    let mut command = Command::new("klayout");
    command.args(["-zz", "-r"]).arg(script);
    for (name, value) in variables {
        command.arg("-rd").arg(format!("{name}={}", value.display()));
    }
    command.output().expect("klayout runs")
}

/// The layout check checks/NAME.py on a GDS.
pub fn check(name: &str, gds: &Path) -> Verdict {
    let output = klayout(&root().join("checks").join(format!("{name}.py")), &[("gds", gds)]);
    Verdict::of(&output)
}

/// Draws every case of tests/cases into the emptied folder `name` of the test binary's temporary folder. One KLayout
/// start costs seconds, so each test binary calls this once.
pub fn draw_cases(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    let output = klayout(&root().join("tests/draw_case.py"), &[("cases", &root().join("tests/cases")), ("out", &folder)]);
    assert!(output.status.success(), "drawing the cases: {}", String::from_utf8_lossy(&output.stderr));
    folder
}

/// The block built by `pattern-tiler block fdota` from the committed inputs into FOLDER/fdota, with the project's
/// leaf cache.
pub fn build_block(folder: &Path) {
    let output = Command::new(env!("CARGO_BIN_EXE_pattern-tiler"))
        .current_dir(root())
        .arg("--cache")
        .arg(root().join("build/cache"))
        .args(["block", "fdota", "--spec", "specs/fdota.toml", "-o"])
        .arg(folder.join("fdota"))
        .output()
        .unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
}

/// What a check script printed, and whether it passed.
pub struct Verdict {
    pub passed: bool,
    pub text: String,
}

impl Verdict {
    pub fn of(output: &Output) -> Verdict {
        let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
        Verdict { passed: output.status.success(), text }
    }

    pub fn has(&self, words: &str) -> &Self {
        assert!(self.text.contains(words), "'{words}' is not in:\n{}", self.text);
        self
    }

    pub fn lacks(&self, words: &str) -> &Self {
        assert!(!self.text.contains(words), "'{words}' is in:\n{}", self.text);
        self
    }

    pub fn ends_with(&self, line: &str) -> &Self {
        let last = self.text.lines().last().unwrap_or("");
        assert!(last.starts_with(line), "the last line is not '{line}...':\n{}", self.text);
        self
    }

    pub fn passes(&self) -> &Self {
        assert!(self.passed, "failed:\n{}", self.text);
        self
    }

    pub fn fails(&self) -> &Self {
        assert!(!self.passed, "passed:\n{}", self.text);
        self
    }
}

/// A bench deck with `header` after its title line and `parameters` added to its `xdut ... fdota` line, for a run on
/// a stand-in subcircuit.
pub fn deck_on_standin(bench: &str, header: &str, parameters: &str) -> String {
    let deck = std::fs::read_to_string(root().join(bench)).unwrap();
    let mut lines = deck.lines();
    let mut wrapper = format!("{}\n{header}\n", lines.next().unwrap());
    let mut placed = false;
    for line in lines {
        if line.starts_with("xdut ") && line.ends_with(" fdota") {
            wrapper += &format!("{line} {parameters}\n");
            placed = true;
        } else {
            wrapper += &format!("{line}\n");
        }
    }
    assert!(placed, "{bench} has no xdut line ending in fdota");
    wrapper
}

/// Runs a bench with plain ngspice in a new folder, on the stand-in that `header` includes. Returns whether ngspice
/// passed, what it printed, and the folder, which holds any file that the deck wrote.
pub fn ngspice_on_standin(bench: &str, header: &str, parameters: &str) -> (bool, String, tempfile::TempDir) {
    let folder = tempfile::tempdir().unwrap();
    fs::write(folder.path().join("bench.sp"), deck_on_standin(bench, header, parameters)).unwrap();
    let output = Command::new("ngspice").args(["-b", "bench.sp"]).current_dir(folder.path()).output().expect("ngspice runs");
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    (output.status.success(), text, folder)
}

/// Every value printed as "name = value", by name and in order.
pub fn printed(text: &str) -> HashMap<String, Vec<f64>> {
    let mut figures: HashMap<String, Vec<f64>> = HashMap::new();
    for line in text.lines() {
        if let Some((name, value)) = line.split_once(" = ")
            && let Ok(value) = value.trim().parse()
        {
            figures.entry(name.trim().to_string()).or_default().push(value);
        }
    }
    figures
}
