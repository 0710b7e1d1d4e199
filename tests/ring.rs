//! The ring command from the outside: the cells it builds, repeatable files, and bad input refused in one line.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use gds21::{GdsElement, GdsLibrary};

mod common;
use common::{check, root};

const PAIR_IN: [&str; 11] = ["pair", "--dev", "sg13_hv_nmos", "--w", "8u", "--l", "1u", "--m", "4", "--pattern", "ABBA"];
const PAIR_P: [&str; 11] = ["pair", "--dev", "sg13_hv_pmos", "--w", "9.5u", "--l", "2u", "--m", "4", "--pattern", "ABBA"];

fn tiler(cache: &Path, args: &[&str], out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_pattern-tiler")).arg("--cache").arg(cache).args(args).arg("-o").arg(out).output().unwrap()
}

fn succeeded(output: &Output) {
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
}

/// A temporary folder with the pairs built into it from the project's leaf cache.
struct Built {
    dir: tempfile::TempDir,
}

impl Built {
    fn new() -> Built {
        let dir = tempfile::tempdir().unwrap();
        let built = Built { dir };
        succeeded(&tiler(&built.cache(), &PAIR_IN, &built.path("pair_in")));
        succeeded(&tiler(&built.cache(), &PAIR_P, &built.path("pair_p")));
        built
    }

    fn cache(&self) -> PathBuf {
        root().join("build/cache")
    }

    fn path(&self, name: &str) -> PathBuf {
        self.dir.path().join(name)
    }

    fn ring(&self, kind: &str, around: &str, out: &str, extra: &[&str]) -> Output {
        let around = self.path(around);
        let mut args = vec!["ring", "--kind", kind, "--around", around.to_str().unwrap()];
        args.extend(extra);
        tiler(&self.cache(), &args, &self.path(out))
    }

    /// The run failed with one line that holds `words`, and wrote no folder `out`.
    fn refused(&self, output: &Output, out: &str, words: &str) {
        let said = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "exit 0 where '{words}' was expected");
        assert_eq!(said.trim().lines().count(), 1, "not one line: {said}");
        assert!(said.contains(words), "'{words}' is not in: {said}");
        assert!(!self.path(out).exists(), "{out} was written");
        let partial = fs::read_dir(self.dir.path())
            .unwrap()
            .filter_map(|e| e.ok())
            .any(|e| e.file_name().to_string_lossy().starts_with('.'));
        assert!(!partial, "a partial folder was left behind");
    }
}

fn placement(folder: &Path) -> serde_json::Value {
    serde_json::from_str(&fs::read_to_string(folder.join("placement.json")).unwrap()).unwrap()
}

fn rect(value: &serde_json::Value) -> [i64; 4] {
    ["x0", "y0", "x1", "y1"].map(|k| value[k].as_i64().unwrap())
}

fn pins(lef: &Path) -> Vec<(String, usize)> {
    let library = lef21::LefLibrary::open(lef).unwrap();
    let count = |pin: &lef21::LefPin| pin.ports.iter().flat_map(|p| &p.layers).map(|l| l.geometries.len()).sum();
    library.macros[0].pins.iter().map(|p| (p.name.clone(), count(p))).collect()
}

// CELLS

#[test]
fn psub_ring_keeps_the_ports_of_pair_in() {
    let built = Built::new();
    succeeded(&built.ring("psub", "pair_in", "pair_in_ring", &[]));
    let folder = built.path("pair_in_ring");
    let spice = fs::read_to_string(folder.join("pair_in_ring.spice")).unwrap();
    assert!(spice.contains(".subckt pair_in ga gb da db s vss\n"), "{spice}");
    assert!(spice.contains(".subckt pair_in_ring ga gb da db s vss\nXpair_in ga gb da db s vss pair_in\n.ends pair_in_ring\n"));

    // vss is the pair's own ring and the guard ring
    let found = pins(&folder.join("pair_in_ring.lef"));
    let names: Vec<&str> = found.iter().map(|(n, _)| n.as_str()).collect();
    assert_eq!(names, ["ga", "gb", "da", "db", "s", "vss"]);
    assert_eq!(found.last().unwrap().1, 2);

    // The ring's Activ lies 1 um outside the pair on every side
    let ring = placement(&folder);
    let inner = placement(&built.path("pair_in"));
    let instance = &ring["instances"][0];
    assert_eq!(instance["cell"], "pair_in");
    let (x, y) = (instance["x"].as_i64().unwrap(), instance["y"].as_i64().unwrap());
    let pair = rect(&inner["bbox"]);
    let activ: Vec<[i64; 4]> =
        ring["shapes"].as_array().unwrap().iter().filter(|s| s["layer"] == "Activ").map(|s| rect(&s["rect"])).collect();
    assert_eq!(activ.len(), 4);
    assert_eq!(activ.iter().map(|r| r[0]).min().unwrap(), x + pair[0] - 1500);
    assert_eq!(activ.iter().map(|r| r[1]).min().unwrap(), y + pair[1] - 1500);
    assert_eq!(activ.iter().map(|r| r[2]).max().unwrap(), x + pair[2] + 1500);
    assert_eq!(activ.iter().map(|r| r[3]).max().unwrap(), y + pair[3] + 1500);

    // The pair is placed whole, as its own command built it
    let library = GdsLibrary::load(folder.join("pair_in_ring.gds")).unwrap();
    let own = GdsLibrary::load(built.path("pair_in").join("pair_in.gds")).unwrap();
    let pair_cell = |l: &GdsLibrary| l.structs.iter().find(|s| s.name == "pair_in").unwrap().elems.len();
    assert_eq!(pair_cell(&library), pair_cell(&own));
    let top = library.structs.iter().find(|s| s.name == "pair_in_ring").unwrap();
    let references: Vec<&str> = top
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsStructRef(r) => Some(r.name.as_str()),
            _ => None,
        })
        .collect();
    assert_eq!(references, ["pair_in"]);
}

#[test]
fn nwell_ring_adds_vdd_and_its_own_well() {
    let built = Built::new();
    succeeded(&built.ring("nwell", "pair_in", "pair_in_nring", &[]));
    let folder = built.path("pair_in_nring");
    let spice = fs::read_to_string(folder.join("pair_in_nring.spice")).unwrap();
    assert!(spice.contains(".subckt pair_in_nring ga gb da db s vss vdd\nXpair_in ga gb da db s vss pair_in\n"), "{spice}");
    let ring = placement(&folder);
    let shapes = ring["shapes"].as_array().unwrap();
    let on = |layer: &str| shapes.iter().filter(|s| s["layer"] == layer).map(|s| rect(&s["rect"])).collect::<Vec<_>>();
    assert!(on("pSD").is_empty());
    let wells = on("NWell");
    assert_eq!(wells.len(), 4, "an NWell band under each side, none over the pair");
    for activ in on("Activ") {
        assert!(
            wells
                .iter()
                .any(|w| w[0] + 620 <= activ[0] && w[2] - 620 >= activ[2] && w[1] + 620 <= activ[1] && w[3] - 620 >= activ[3])
        );
    }
}

#[test]
fn nwell_ring_around_a_pmos_pair() {
    let built = Built::new();
    succeeded(&built.ring("nwell", "pair_p", "pair_p_ring", &[]));
    let found = pins(&built.path("pair_p_ring").join("pair_p_ring.lef"));
    assert_eq!(found.last().unwrap(), &("vdd".to_string(), 2));
}

#[test]
fn gap_sets_the_ring_apart() {
    let built = Built::new();
    succeeded(&built.ring("psub", "pair_in", "near", &["--gap", "0.3u"]));
    succeeded(&built.ring("psub", "pair_in", "far", &["--gap", "2u"]));
    let width = |name: &str| rect(&placement(&built.path(name))["bbox"])[2];
    assert_eq!(width("far") - width("near"), 2 * 1700);
}

#[test]
fn ring_check_passes_on_tiled_cells() {
    let built = Built::new();
    succeeded(&built.ring("psub", "pair_in", "pair_in_ring", &[]));
    succeeded(&built.ring("nwell", "pair_p", "pair_p_ring", &[]));
    let gds = |name: &str| built.path(name).join(format!("{name}.gds"));
    // The centre gap adds 1.2 um to the width of each ring and the rail's own track 0.8 um to its height
    check("ring", &gds("pair_in_ring")).passes().has("a p+ ring of 29.200 by 18.670 um").has("pass the ring lies on net vss");
    check("ring", &gds("pair_p_ring")).passes().has("an n+ ring of 44.080 by 24.350 um").has("pass the ring lies on net vdd");
    check("ring", &gds("pair_p")).passes().has("an n+ ring").has("pass all 10 devices lie inside the ring");
}

// REPEATABLE FILES

fn files(folder: &Path) -> Vec<(String, Vec<u8>)> {
    let mut found: Vec<(String, Vec<u8>)> = fs::read_dir(folder)
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.file_name().unwrap() != "placement.json")
        .map(|p| (p.file_name().unwrap().to_string_lossy().to_string(), fs::read(&p).unwrap()))
        .collect();
    found.sort();
    found
}

#[test]
fn a_cell_built_twice_is_the_same_file() {
    // Each build draws its leaf afresh into a cache of its own, so KLayout's date stamps differ between the two.
    let dir = tempfile::tempdir().unwrap();
    let mut views = Vec::new();
    for build in ["first", "second"] {
        let base = dir.path().join(build);
        fs::create_dir(&base).unwrap();
        succeeded(&tiler(&base.join("cache"), &PAIR_IN, &base.join("pair_in")));
        let pair = base.join("pair_in");
        let ring = ["ring", "--kind", "psub", "--around", pair.to_str().unwrap()];
        succeeded(&tiler(&base.join("cache"), &ring, &base.join("pair_in_ring")));
        views.push((files(&base.join("pair_in")), files(&base.join("pair_in_ring"))));
        if build == "first" {
            std::thread::sleep(std::time::Duration::from_millis(1100));
        }
    }
    let (first, second) = (&views[0], &views[1]);
    for (a, b) in first.0.iter().zip(&second.0).chain(first.1.iter().zip(&second.1)) {
        assert_eq!(a.0, b.0);
        assert!(a.1 == b.1, "{} differs between the two builds", a.0);
    }
    assert_eq!((first.0.len(), first.1.len()), (3, 3));
}

// BAD INPUT

#[test]
fn around_a_folder_without_a_cell() {
    let built = Built::new();
    fs::create_dir(built.path("empty")).unwrap();
    built.refused(&built.ring("psub", "empty", "ring_cell", &[]), "ring_cell", "holds no built cell");
    built.refused(&built.ring("psub", "missing", "ring_cell", &[]), "ring_cell", "holds no built cell");
}

#[test]
fn garbled_placement() {
    let built = Built::new();
    let json = built.path("pair_in").join("placement.json");
    let text = fs::read_to_string(&json).unwrap();
    fs::write(&json, &text[..text.len() / 2]).unwrap();
    built.refused(&built.ring("psub", "pair_in", "ring_cell", &[]), "ring_cell", "placement.json is garbled");
    fs::write(&json, text.replace("\"bbox\"", "\"box\"")).unwrap();
    built.refused(&built.ring("psub", "pair_in", "ring_cell", &[]), "ring_cell", "placement.json is garbled");
}

#[test]
fn garbled_or_missing_views() {
    let built = Built::new();
    fs::write(built.path("pair_in").join("pair_in.gds"), b"not a stream").unwrap();
    built.refused(&built.ring("psub", "pair_in", "ring_cell", &[]), "ring_cell", "cannot read");
    fs::remove_file(built.path("pair_in").join("pair_in.gds")).unwrap();
    built.refused(&built.ring("psub", "pair_in", "ring_cell", &[]), "ring_cell", "holds no pair_in.gds");
    fs::remove_file(built.path("pair_p").join("pair_p.spice")).unwrap();
    built.refused(&built.ring("nwell", "pair_p", "ring_cell", &[]), "ring_cell", "holds no pair_p.spice");
}

#[test]
fn unknown_kind() {
    let built = Built::new();
    built.refused(&built.ring("nokit", "pair_in", "ring_cell", &[]), "ring_cell", "unknown ring kind 'nokit'");
}

#[test]
fn nwell_that_would_touch_the_p_ring() {
    // The pair's NWell reaches the edge of its extent, so a gap of 0.2 um leaves 0.2 um where NW.f asks 0.24 um.
    let built = Built::new();
    built.refused(
        &built.ring("psub", "pair_p", "ring_cell", &["--gap", "0.2u"]),
        "ring_cell",
        "NWell of pair_p would touch the p+ ring",
    );
    built.refused(&built.ring("psub", "pair_in", "ring_cell", &["--gap", "0.2u"]), "ring_cell", "TGO.b");
    built.refused(&built.ring("nwell", "pair_p", "ring_cell", &["--gap", "2u"]), "ring_cell", "NW.b1");
    succeeded(&built.ring("psub", "pair_p", "ring_cell", &["--gap", "0.3u"]));
}

#[test]
fn ring_cell_named_as_its_inner_cell() {
    let built = Built::new();
    fs::create_dir(built.path("other")).unwrap();
    let out = built.path("other").join("pair_in");
    let around = built.path("pair_in");
    let output = tiler(&built.cache(), &["ring", "--kind", "psub", "--around", around.to_str().unwrap()], &out);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("needs a name of its own"));
    assert!(!out.exists());
}
