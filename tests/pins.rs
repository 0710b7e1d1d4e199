mod common;

use std::fs;

use pattern_tiler::pins::{mirror_findings, read_lef};

const PAIRS: &[(&str, &str)] = &[("ga", "gb"), ("da", "db")];

#[test]
fn input_pair_of_four_units_is_not_mirrored() {
    let path = common::root().join("tests/cases/pins/pair_in_m4.lef");
    let text = fs::read_to_string(&path).unwrap_or_else(|e| panic!("reading {}: {e}", path.display()));
    let lef = read_lef(&text).unwrap();
    assert_eq!(lef.name, "pair_in");
    assert_eq!((lef.width, lef.height), (25000, 14870));
    assert_eq!(lef.pins.keys().collect::<Vec<_>>(), ["da", "db", "ga", "gb", "s", "vss"]);

    let findings = mirror_findings(&lef, PAIRS);
    let listed = findings.join("\n");
    let has = |line: &str| assert!(findings.iter().any(|f| f == line), "'{line}' is not among:\n{listed}");

    // The two drain straps and the two gate straps each cross the axis on tracks of their own
    has(
        "db on Metal2 at (7.245, 1.130)-(19.135, 1.530) um is not the mirror image of da (expected (3.585, 1.930)-(20.035, 2.330) um)",
    );
    has(
        "gb on Metal2 at (6.555, 13.340)-(18.445, 13.740) um is not the mirror image of ga (expected (4.275, 12.540)-(20.725, 12.940) um)",
    );
    has("da on Metal2 at (4.965, 1.930)-(21.415, 2.330) um is not left of the axis at x = 12.500 um");
    has("ga on Metal2 at (4.275, 12.540)-(20.725, 12.940) um is not left of the axis at x = 12.500 um");
    has("db on Metal2 at (7.245, 1.130)-(19.135, 1.530) um is not right of the axis at x = 12.500 um");
    has("gb on Metal2 at (6.555, 13.340)-(18.445, 13.740) um is not right of the axis at x = 12.500 um");

    // The source strap is off centre as well
    has(
        "s on Metal2 at (3.585, 2.730)-(20.035, 3.130) um is not its own mirror image, and s has nothing at (4.965, 2.730)-(21.415, 3.130) um",
    );

    // The rail and the obstruction are symmetric
    assert_eq!(findings.len(), 7, "{listed}");
    assert!(!findings.iter().any(|f| f.starts_with("vss ") || f.starts_with("OBS ")), "{listed}");
}
