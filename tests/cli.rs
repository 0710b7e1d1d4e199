//! The pair command from the outside: bad input is refused in one line and leaves no files.

use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use gds21::{GdsElement, GdsLibrary, GdsStruct};

const GOOD: [&str; 10] = ["--dev", "sg13_hv_nmos", "--w", "8u", "--l", "1u", "--m", "4", "--pattern", "ABBA"];

struct Run {
    root: tempfile::TempDir,
}

impl Run {
    fn new() -> Run {
        let root = tempfile::tempdir().unwrap();
        fs::create_dir(root.path().join("out")).unwrap();
        Run { root }
    }

    fn out(&self) -> PathBuf {
        self.root.path().join("out")
    }

    fn cache(&self) -> PathBuf {
        self.root.path().join("cache")
    }

    /// GOOD with -o TARGET.
    fn good_into(target: &Path) -> Vec<String> {
        let mut args: Vec<String> = GOOD.iter().map(|s| s.to_string()).collect();
        args.extend(["-o".to_string(), target.display().to_string()]);
        args
    }

    fn pair(&self, args: &[String], path: Option<&str>) -> Output {
        let mut command = Command::new(env!("CARGO_BIN_EXE_pattern-tiler"));
        command.arg("--cache").arg(self.cache()).arg("pair").args(args).current_dir(self.root.path());
        if let Some(path) = path {
            command.env("PATH", path);
        }
        command.output().unwrap()
    }

    /// Runs GOOD with one option replaced, into out/pair_in.
    fn pair_with(&self, option: &str, value: &str) -> Output {
        let mut args: Vec<String> = GOOD.iter().map(|s| s.to_string()).collect();
        match args.iter().position(|a| a == option) {
            Some(i) => args[i + 1] = value.to_string(),
            None => args.extend([option.to_string(), value.to_string()]),
        }
        args.extend(["-o".to_string(), self.out().join("pair_in").display().to_string()]);
        self.pair(&args, None)
    }

    /// The run failed with one line naming the problem, and out/ is still empty.
    fn refused(&self, output: &Output, words: &str) {
        let said = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "exit 0 where '{words}' was expected");
        assert_eq!(said.trim().lines().count(), 1, "not one line: {said}");
        assert!(said.contains(words), "'{words}' is not in: {said}");
        let left: Vec<_> = fs::read_dir(self.out()).unwrap().collect();
        assert!(left.is_empty(), "files left behind: {left:?}");
    }
}

#[test]
fn unknown_device() {
    let run = Run::new();
    run.refused(&run.pair_with("--dev", "nokit"), "unknown device 'nokit'");
}

#[test]
fn pmos_pair_ties_its_body_to_vdd() {
    let run = Run::new();
    let output = run.pair_with("--dev", "sg13_hv_pmos");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let target = run.out().join("pair_in");
    let spice = fs::read_to_string(target.join("pair_in.spice")).unwrap();
    assert!(spice.contains(".subckt pair_in ga gb da db s vdd\n"), "{spice}");
    assert!(spice.contains("XMA da ga s vdd sg13_hv_pmos w=8u l=1u ng=1 m=4\n"), "{spice}");
    assert!(spice.contains("XMDUMMY vdd vdd vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=2\n"), "{spice}");
    assert!(labels(&target.join("pair_in.gds"), "pair_in").contains(&("vdd".to_string(), 8, 2)));
    let lef = lef21::LefLibrary::open(target.join("pair_in.lef")).unwrap();
    let vdd = lef.macros[0].pins.iter().find(|p| p.name == "vdd").expect("a vdd pin");
    assert_eq!(vdd.use_, Some(lef21::LefPinUse::Power));
}

#[test]
fn malformed_size() {
    let run = Run::new();
    run.refused(&run.pair_with("--w", "8q"), "size '8q'");
    run.refused(&run.pair_with("--l", "1"), "size '1'");
}

#[test]
fn zero_units() {
    let run = Run::new();
    run.refused(&run.pair_with("--m", "0"), "--m 0");
}

#[test]
fn odd_unit_count() {
    let run = Run::new();
    run.refused(&run.pair_with("--m", "3"), "--m 3 is odd");
}

#[test]
fn rows_that_leave_the_groups_off_the_centre() {
    // Six units a side in two rows puts ABBAAB in each, with A 0.17 pitch left of the row's centre
    let run = Run::new();
    let mut args = Run::good_into(&run.out().join("pair_in"));
    args[7] = "6".into();
    args.extend(["--rows".into(), "2".into()]);
    run.refused(&run.pair(&args, None), "--m 6 in 2 rows puts 3 units per side in each row");
    run.refused(&run.pair_with("--rows", "3"), "--m 4 units per side do not split evenly into 3 rows");
    run.refused(&run.pair_with("--rows", "0"), "--rows 0");
}

#[test]
fn two_rows_build() {
    let run = Run::new();
    let output = run.pair_with("--rows", "2");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let placement: serde_json::Value =
        serde_json::from_str(&fs::read_to_string(run.out().join("pair_in/placement.json")).unwrap()).unwrap();
    let rows: Vec<u64> = placement["units"].as_array().unwrap().iter().map(|u| u["row"].as_u64().unwrap()).collect();
    assert_eq!(rows.iter().filter(|r| **r == 1).count(), 6, "two units a side and two dummies in the second row");
}

#[test]
fn interdigitated_pattern() {
    let run = Run::new();
    run.refused(&run.pair_with("--pattern", "ABAB"), "no common centroid");
}

#[test]
fn unknown_pattern() {
    let run = Run::new();
    run.refused(&run.pair_with("--pattern", "AABB"), "unknown pattern 'AABB'");
    run.refused(&run.pair_with("--pattern", "ABBAX"), "unknown pattern 'ABBAX'");
}

#[test]
fn missing_parent_of_output() {
    let run = Run::new();
    let args = Run::good_into(&run.out().join("missing").join("pair_in"));
    run.refused(&run.pair(&args, None), "parent");
}

#[test]
fn klayout_missing_from_path() {
    let run = Run::new();
    let empty = run.root.path().join("bin");
    fs::create_dir(&empty).unwrap();
    let args = Run::good_into(&run.out().join("pair_in"));
    run.refused(&run.pair(&args, Some(empty.to_str().unwrap())), "klayout is not on PATH");
}

/// A stand-in for klayout that writes a GDS whose leaf cell is empty, as a PCell that draws nothing would.
fn empty_drawing_klayout(run: &Run) -> PathBuf {
    let bin = run.root.path().join("bin");
    fs::create_dir(&bin).unwrap();
    let mut library = GdsLibrary::new("empty");
    library.structs.push(GdsStruct::new("nmosHV_l1u_ng1_w8u"));
    let gds = bin.join("empty.gds");
    library.save(&gds).unwrap();
    let script = bin.join("klayout");
    let text = format!(
        "#!/bin/sh\nfor arg in \"$@\"; do case \"$arg\" in out=*) cp '{}' \"${{arg#out=}}\";; esac; done\n",
        gds.display()
    );
    fs::write(&script, text).unwrap();
    fs::set_permissions(&script, fs::Permissions::from_mode(0o755)).unwrap();
    bin
}

// The kit's PCell library shares one file name in the temporary folder between KLayouts started together, and one
// KLayout's cleanup then left SG13_dev unregistered in another (1 run in 4 of this binary on two cores).
#[test]
fn each_drawing_has_a_temporary_folder_of_its_own() {
    let run = Run::new();
    let bin = empty_drawing_klayout(&run);
    let seen = bin.join("tmpdir");
    let script = bin.join("klayout");
    let text = fs::read_to_string(&script).unwrap();
    let probe =
        format!("#!/bin/sh\n[ -d \"$TMPDIR\" ] && [ -z \"$(ls -A \"$TMPDIR\")\" ] && echo \"$TMPDIR\" > '{}'\n", seen.display());
    fs::write(&script, text.replacen("#!/bin/sh\n", &probe, 1)).unwrap();
    let args = Run::good_into(&run.out().join("pair_in"));
    let path = format!("{}:/usr/bin:/bin", bin.display());
    run.refused(&run.pair(&args, Some(&path)), "drew nothing");

    let folder = PathBuf::from(fs::read_to_string(&seen).expect("klayout saw an empty TMPDIR").trim());
    assert!(folder.starts_with(run.cache()), "TMPDIR {} is outside the leaf cache", folder.display());
    assert!(!folder.exists(), "{} was left behind", folder.display());
}

#[test]
fn pcell_that_draws_nothing() {
    let run = Run::new();
    let bin = empty_drawing_klayout(&run);
    let args = Run::good_into(&run.out().join("pair_in"));
    let path = format!("{}:/usr/bin:/bin", bin.display());
    run.refused(&run.pair(&args, Some(&path)), "drew nothing");
    assert_eq!(fs::read_dir(run.cache()).unwrap().count(), 0, "the empty drawing was cached");
}

fn labels(gds: &Path, cell: &str) -> Vec<(String, i16, i16)> {
    let library = GdsLibrary::load(gds).unwrap();
    let top = library.structs.iter().find(|s| s.name == cell).expect("top cell");
    top.elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsTextElem(t) => Some((t.string.clone(), t.layer, t.texttype)),
            _ => None,
        })
        .collect()
}

#[test]
fn builds_pair_in_and_reuses_its_leaf() {
    let run = Run::new();
    let target = run.out().join("pair_in");
    let args = Run::good_into(&target);
    let output = run.pair(&args, None);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for file in ["pair_in.spice", "pair_in.gds", "pair_in.lef", "placement.json"] {
        assert!(target.join(file).is_file(), "{file} missing");
    }

    let spice = fs::read_to_string(target.join("pair_in.spice")).unwrap();
    assert!(spice.contains(".subckt pair_in ga gb da db s vss\n"), "{spice}");
    assert!(spice.contains("XMA da ga s vss sg13_hv_nmos w=8u l=1u ng=1 m=4\n"), "{spice}");
    assert!(spice.contains("XMB db gb s vss sg13_hv_nmos w=8u l=1u ng=1 m=4\n"), "{spice}");

    let found = labels(&target.join("pair_in.gds"), "pair_in");
    for port in ["da", "db", "ga", "gb", "s"] {
        assert!(found.contains(&(port.to_string(), 10, 2)), "{port} is not labelled on Metal2: {found:?}");
    }
    assert!(found.contains(&("vss".to_string(), 8, 2)), "vss is not labelled on Metal1: {found:?}");

    let placement: serde_json::Value = serde_json::from_str(&fs::read_to_string(target.join("placement.json")).unwrap()).unwrap();
    assert_eq!(placement["units"].as_array().unwrap().len(), 10);
    let lef = lef21::LefLibrary::open(target.join("pair_in.lef")).unwrap();
    let pins: Vec<&str> = lef.macros[0].pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(pins, ["ga", "gb", "da", "db", "s", "vss"]);

    let leaves = || fs::read_dir(run.cache()).unwrap().count();
    assert_eq!(leaves(), 1);
    let nothing = run.root.path().join("nothing");
    fs::create_dir(&nothing).unwrap();
    let again = run.pair(&args, Some(nothing.to_str().unwrap()));
    assert!(again.status.success(), "a warm build called klayout: {}", String::from_utf8_lossy(&again.stderr));
    assert_eq!(leaves(), 1);
}
