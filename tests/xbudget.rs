//! benches/xbudget.py on small netlists and their device tables in tests/cases/xbudget, with a stand-in kit and a
//! stand-in for ngspice.

use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::Command;

use tempfile::TempDir;

const KIT_LIBRARY: &str = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/xbudget").join(name)
}

/// One bench run as signoff starts it, from a project root whose build/fdota/devices.tsv is the case `devices`.
/// `op` and `budget` are what the stand-in for ngspice prints for xbudget_op.sp and xbudget.sp, each with the
/// status it exits with.
#[derive(Clone, Copy)]
struct Bench {
    netlist: &'static str,
    devices: Option<&'static str>,
    library: Option<&'static str>,
    op: (&'static str, i32),
    budget: (&'static str, i32),
    unset: Option<&'static str>,
    trim: Option<&'static str>, // a case in place of benches/trim.sp, beside a copy of the bench
}

const GOOD: Bench = Bench {
    netlist: "fdota.spice",
    devices: Some("devices.tsv"),
    library: Some("mismatch.lib"),
    op: ("op_ok.out", 0),
    budget: ("budget_ok.out", 0),
    unset: None,
    trim: None,
};

struct Run {
    passed: bool,
    text: String,
    folder: TempDir,
}

impl Run {
    fn written(&self, name: &str) -> PathBuf {
        self.folder.path().join("run").join(name)
    }
}

impl Bench {
    fn run(self) -> Run {
        let folder = tempfile::tempdir().unwrap();
        let run = folder.path().join("run");
        fs::create_dir(&run).unwrap();
        let project = folder.path().join("project");
        fs::create_dir_all(project.join("build/fdota")).unwrap();
        if let Some(devices) = self.devices {
            fs::copy(case(devices), project.join("build/fdota/devices.tsv")).unwrap();
        }

        // stand-in kit
        let pdk = folder.path().join("pdk");
        if let Some(library) = self.library {
            let target = pdk.join(KIT_LIBRARY);
            fs::create_dir_all(target.parent().unwrap()).unwrap();
            fs::copy(case(library), target).unwrap();
        }

        // The stand-in answers by the deck named last and exits 3 on any other, or on a deck the bench did not
        // write into its run folder, so that a wrong call fails with a message of its own.
        let stand_in = folder.path().join("ngspice");
        let script = format!(
            "#!/bin/sh\nfor deck; do :; done\n[ -f \"$deck\" ] || exit 3\ncase \"$deck\" in\n\
             xbudget_op.sp) cat '{}'; exit {};;\nxbudget.sp) cat '{}'; exit {};;\nesac\nexit 3\n",
            case(self.op.0).display(),
            self.op.1,
            case(self.budget.0).display(),
            self.budget.1
        );
        fs::write(&stand_in, script).unwrap();
        fs::set_permissions(&stand_in, fs::Permissions::from_mode(0o755)).unwrap();
        let header = folder.path().join("header.spice");
        fs::write(&header, "* tt\n").unwrap();

        let script = match self.trim {
            None => root().join("benches/xbudget.py"),
            Some(trim) => {
                let benches = folder.path().join("benches");
                fs::create_dir(&benches).unwrap();
                for name in ["xbudget.py", "netlist.py"] {
                    fs::copy(root().join("benches").join(name), benches.join(name)).unwrap();
                }
                if case(trim).exists() {
                    fs::copy(case(trim), benches.join("trim.sp")).unwrap();
                }
                benches.join("xbudget.py")
            }
        };
        let mut command = Command::new("python3");
        command
            .arg(script)
            .current_dir(&project)
            .env("SIGNOFF_NETLIST", case(self.netlist))
            .env("SIGNOFF_HEADER", &header)
            .env("SIGNOFF_DIR", &run)
            .env("SIGNOFF_CORNER", "tt")
            .env("PDK_ROOT", &pdk)
            .env("NGSPICE", &stand_in);
        if let Some(name) = self.unset {
            command.env_remove(name);
        }
        let output = command.output().unwrap();
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        Run { passed: output.status.success(), text, folder }
    }
}

/// Runs `bench` and checks that it fails with every one of `says` and writes no budget.
fn fails(bench: Bench, says: &[&str]) -> Run {
    let run = bench.run();
    assert!(!run.passed, "{says:?}: {}", run.text);
    assert!(run.text.contains("xbudget: error: "), "{says:?}: {}", run.text);
    for part in says {
        assert!(run.text.contains(part), "{says:?}: {}", run.text);
    }
    assert!(!run.text.contains("sigma_mv"), "{says:?}: {}", run.text);
    assert!(!run.written("budget.tsv").exists(), "{says:?}: {}", run.text);
    run
}

#[test]
fn each_device_gets_the_root_sum_of_its_four_shifts() {
    let run = GOOD.run();
    assert!(run.passed, "{}", run.text);
    let printed: Vec<&str> = run.text.lines().collect();
    assert_eq!(
        printed,
        ["xbudget: 3 devices at tt", "cm_error_mv = 23.4", "xm1_mv = 6", "xm2_mv = 3", "xm3_mv = 2", "sigma_mv = 7"],
        "{}",
        run.text
    );

    let table = fs::read_to_string(run.written("budget.tsv")).unwrap();
    let rows: Vec<&str> = table.lines().collect();
    assert_eq!(rows.len(), 13, "{table}");
    assert_eq!(rows[0], "device\tparameter\tsigma\tshift_mv", "{table}");
    assert!(rows.contains(&"xm1\tdelvto\t0.004\t-4"), "{table}");
    assert!(rows.contains(&"xm2\tw\t2e-09\t0"), "{table}");
    assert!(rows.contains(&"xm3\tfactuo\t0.0015\t-1"), "{table}");
}

#[test]
fn the_deck_steps_each_parameter_by_the_kits_sigma_from_the_nominal_point() {
    let run = GOOD.run();
    assert!(run.passed, "{}", run.text);
    let deck = fs::read_to_string(run.written("xbudget.sp")).unwrap();
    let lines: Vec<&str> = deck.lines().collect();

    // xm3: 5 mV / sqrt(2 * 2u * 1u * 1e12) = 2.5 mV, and back to nought
    let step = lines.iter().position(|line| *line == "alter @n.xdut.xm3.nsg13_hv_pmos[delvto] = 0.0025");
    let step = step.unwrap_or_else(|| panic!("{deck}"));
    assert_eq!(lines[step + 3], "echo budget xm3 delvto $&shift", "{deck}");
    assert_eq!(lines[step + 5], "alter @n.xdut.xm3.nsg13_hv_pmos[delvto] = 0.0", "{deck}");

    // xm2: 2u plus 2 nm
    let step = lines.iter().position(|line| *line == "alter @n.xdut.xm2.nsg13_hv_nmos[w] = 2.002e-06");
    let step = step.unwrap_or_else(|| panic!("{deck}"));
    assert_eq!(lines[step + 3], "echo budget xm2 w $&shift", "{deck}");
    assert_eq!(lines[step + 5], "alter @n.xdut.xm2.nsg13_hv_nmos[w] = 2e-06", "{deck}");

    // capacitors are passed over
    assert_eq!(lines.iter().filter(|line| line.starts_with("echo budget ")).count(), 12, "{deck}");
    assert!(lines.contains(&format!(".include {}", case("fdota.spice").display()).as_str()), "{deck}");

    // nodesets from the nominal run, without its branch currents
    let nodesets: Vec<&str> = lines.iter().copied().filter(|line| line.starts_with(".nodeset")).collect();
    assert_eq!(
        nodesets,
        [
            ".nodeset v(inp)=1.65",
            ".nodeset v(outp)=1.65",
            ".nodeset v(vdd)=3.3",
            ".nodeset v(xdut.cmc)=1.1234",
            ".nodeset v(xdut.vbn_ref)=1.1",
            ".nodeset v(xdut.zr)=0.25"
        ],
        "{deck}"
    );

    // both decks hold the trim bench's circuit at code 16, and the nominal one moves no device
    let nominal = fs::read_to_string(run.written("xbudget_op.sp")).unwrap();
    assert!(nominal.lines().any(|line| line == "print all"), "{nominal}");
    assert!(!nominal.lines().any(|line| line.starts_with("alter @") || line.starts_with(".nodeset")), "{nominal}");
    let trim = fs::read_to_string(root().join("benches/trim.sp")).unwrap();
    let servo = trim.lines().find(|line| line.starts_with("eservo ")).unwrap();
    for text in [&nominal, &deck] {
        assert!(text.lines().any(|line| line == servo) && text.lines().any(|line| line == "alter e16 gain = 1"), "{text}");
    }
}

#[test]
fn the_replica_must_follow_its_own_threshold() {
    for printed in ["budget_steep_inside.out", "budget_shallow_inside.out"] {
        let run = Bench { budget: (printed, 0), ..GOOD }.run();
        assert!(run.passed, "{printed}: {}", run.text);
        assert!(run.text.contains("sigma_mv = "), "{printed}: {}", run.text);
    }
    for (printed, slope) in [("budget_steep_past.out", "-1.110"), ("budget_shallow_past.out", "-0.890")] {
        let says = format!("the threshold of xm1 moves cmc - vbn_ref by {slope} times itself, not between -1.1 and -0.9");
        fails(Bench { budget: (printed, 0), ..GOOD }, &[&says]);
    }
    let no_reference = Bench { netlist: "no_reference.spice", devices: Some("devices_mos.tsv"), ..GOOD };
    fails(no_reference, &["no device of fdota has its gate on vbn_ref"]);
}

#[test]
fn a_failed_simulation_fails_the_bench() {
    let run = fails(Bench { op: ("op_ok.out", 1), ..GOOD }, &["ngspice exited with 1", "xbudget_op.out"]);
    assert!(!run.written("xbudget.sp").exists(), "{}", run.text);

    for (bench, says) in [
        (Bench { budget: ("budget_ok.out", 1), ..GOOD }, &["ngspice exited with 1", "xbudget.out"][..]),
        (Bench { op: ("ngspice_error.out", 0), ..GOOD }, &["ngspice reported an error", "xbudget_op.out"]),
        (Bench { budget: ("ngspice_error.out", 0), ..GOOD }, &["ngspice reported an error", "xbudget.out"]),
        (Bench { op: ("op_no_cmc.out", 0), ..GOOD }, &["the nominal operating point has no xdut.cmc or no xdut.vbn_ref"]),
        (Bench { op: ("op_no_reference.out", 0), ..GOOD }, &["the nominal operating point has no xdut.cmc or no xdut.vbn_ref"]),
        (Bench { op: ("op_top_reference.out", 0), ..GOOD }, &["the nominal operating point has no xdut.cmc or no xdut.vbn_ref"]),
        (Bench { op: ("op_nan.out", 0), ..GOOD }, &["ngspice printed xdut.zr = nan"]),
        (Bench { budget: ("budget_missing.out", 0), ..GOOD }, &["ngspice printed no shift of xm2 l"]),
        (Bench { budget: ("budget_twice.out", 0), ..GOOD }, &["ngspice printed the shift of xm2 w twice"]),
        (Bench { budget: ("budget_nan.out", 0), ..GOOD }, &["ngspice printed the shift of xm3 factuo as nan"]),
        (Bench { budget: ("budget_short.out", 0), ..GOOD }, &["ngspice printed 'budget xm1 l'"]),
        (
            Bench { budget: ("budget_stranger.out", 0), ..GOOD },
            &["ngspice printed a shift of xm9 delvto, which is no device of fdota"],
        ),
        (Bench { budget: ("budget_no_nominal.out", 0), ..GOOD }, &["ngspice printed 0 nominal values of cmc - vbn_ref, not one"]),
        (Bench { budget: ("budget_nominal_nan.out", 0), ..GOOD }, &["ngspice printed cm = nan"]),
    ] {
        fails(bench, says);
    }
}

#[test]
fn netlists_it_cannot_read_fail() {
    for (netlist, devices, says) in [
        ("missing.spice", "devices.tsv", "No such file"),
        ("no_fdota.spice", "devices_m1.tsv", "the netlist holds 0 definitions of fdota, not one"),
        ("instance.spice", "devices_m1.tsv", "XB1.XM1 is an sg13_hv MOS device of fdota with no role in build/fdota/devices.tsv"),
        ("diode.spice", "devices_m1.tsv", "D1 is neither an sg13_hv MOS device nor a capacitor"),
        ("unknown_model.spice", "devices_m1.tsv", "XQ1 is an instance of an unknown model npn13g2"),
        ("low_voltage.spice", "devices_m1_m2.tsv", "XM2 is neither an sg13_hv MOS device nor a capacitor"),
        ("no_length.spice", "devices_m1_m2.tsv", "XM2 has no l"),
        ("no_mos.spice", "devices_caps.tsv", "fdota has no MOS device"),
    ] {
        let run = fails(Bench { netlist, devices: Some(devices), ..GOOD }, &[says]);
        assert!(!run.written("xbudget_op.sp").exists(), "{netlist}: {}", run.text);
    }
}

#[test]
fn devices_inside_cells_are_moved_at_their_paths_under_their_roles() {
    let hier = Bench { netlist: "hier.spice", devices: Some("hier.tsv"), ..GOOD };
    let run = hier.run();
    assert!(run.passed, "{}", run.text);
    let printed: Vec<&str> = run.text.lines().collect();
    assert_eq!(
        printed,
        ["xbudget: 3 devices at tt", "cm_error_mv = 23.4", "xm1_mv = 6", "xm2_mv = 3", "xm3_mv = 2", "sigma_mv = 7"],
        "{}",
        run.text
    );

    // the same steps as the flat fdota.spice, at the cells' paths
    let deck = fs::read_to_string(run.written("xbudget.sp")).unwrap();
    for step in [
        "alter @n.xdut.xsink.xma.nsg13_hv_nmos[delvto] = 0.004",
        "alter @n.xdut.xpair.xma.nsg13_hv_nmos[w] = 2.002e-06",
        "alter @n.xdut.xm3.nsg13_hv_pmos[delvto] = 0.0025",
    ] {
        assert!(deck.lines().any(|line| line == step), "{step}: {deck}");
    }
    assert!(!deck.contains("xmdummy"), "{deck}");
    assert_eq!(deck.lines().filter(|line| line.starts_with("echo budget ")).count(), 12, "{deck}");
    let table = fs::read_to_string(run.written("budget.tsv")).unwrap();
    assert!(table.lines().any(|row| row == "xm1\tdelvto\t0.004\t-4"), "{table}");

    // sink's inner net vbn_ref is xsink.vbn_ref, not fdota's vbn_ref
    let inner = Bench { netlist: "hier_inner_reference.spice", ..hier };
    fails(inner, &["no device of fdota has its gate on vbn_ref"]);
}

#[test]
fn a_missing_garbled_or_stray_device_table_fails() {
    for (devices, says) in [
        (None, "No such file or directory: 'build/fdota/devices.tsv'"),
        (Some("devices_garbled.tsv"), "build/fdota/devices.tsv line 4 is not a role and a lower-case instance path"),
        (Some("devices_stray.tsv"), "fdota holds no xm9"),
        (Some("devices_m1_m2.tsv"), "XM3 is an sg13_hv MOS device of fdota with no role in build/fdota/devices.tsv"),
    ] {
        let run = fails(Bench { devices, ..GOOD }, &[says]);
        assert!(!run.written("xbudget_op.sp").exists(), "{devices:?}: {}", run.text);
    }
}

#[test]
fn a_missing_or_garbled_kit_fails() {
    let run = fails(Bench { library: None, ..GOOD }, &["No such file", "sg13g2_moshv_mismatch.lib"]);
    assert!(!run.written("xbudget_op.sp").exists(), "{}", run.text);

    for (library, says) in [
        ("mismatch_missing.lib", "the kit's mismatch library has 0 values of sg13g2_hv_pmos_dl_mm, not one"),
        ("mismatch_twice.lib", "the kit's mismatch library has 2 values of sg13g2_hv_pmos_delvto_mm, not one"),
        ("mismatch_garbled.lib", "sg13g2_hv_nmos_factuo_mm = 0.0o6 is not a number"),
        ("mismatch_zero.lib", "sg13g2_hv_nmos_dw_mm = 0 is not a positive number"),
    ] {
        let run = fails(Bench { library: Some(library), ..GOOD }, &[says]);
        assert!(!run.written("xbudget_op.sp").exists(), "{library}: {}", run.text);
    }
}

#[test]
fn a_trim_bench_it_cannot_read_fails() {
    fails(
        Bench { trim: Some("trim_no_control.sp"), ..GOOD },
        &["the trim bench has no title line or no single .control section"],
    );
    fails(Bench { trim: Some("trim_no_code_source.sp"), ..GOOD }, &["the trim bench has no xdut or no trim source e16"]);
    fails(Bench { trim: Some("missing.sp"), ..GOOD }, &["No such file"]);
}

#[test]
fn each_missing_variable_fails() {
    for name in ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "PDK_ROOT"] {
        let says = format!("{name} is not set");
        fails(Bench { unset: Some(name), ..GOOD }, &[&says]);
    }
}
