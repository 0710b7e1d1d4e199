mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use common::{Verdict, root};

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/match").join(name)
}

/// python3 checks/match.py NETLIST --placement PLACEMENT, with its exit status.
fn run(netlist: &Path, placement: &Path) -> (Verdict, i32) {
    let output = Command::new("python3")
        .arg(root().join("checks/match.py"))
        .arg(netlist)
        .arg("--placement")
        .arg(placement)
        .output()
        .expect("python3 runs");
    let status = output.status.code().expect("match.py exits with a status");
    (Verdict::of(&output), status)
}

/// The check on two files of tests/cases/match.
fn check(netlist: &str, placement: &str) -> (Verdict, i32) {
    run(&case(netlist), &case(placement))
}

/// A run that cannot judge the cell: status 2 and one line that gives the reason.
fn refused(verdict: &Verdict, status: i32, says: &str) {
    assert_eq!(status, 2, "{}", verdict.text);
    assert_eq!(verdict.text.lines().count(), 1, "more than one line:\n{}", verdict.text);
    verdict.fails().has(says).ends_with("match: FAIL ");
}

// BOUNDS

#[test]
fn pair_just_inside_the_one_femtofarad_floor_passes_in_both_orders() {
    // 2% of 10.99 fF is 0.22 fF, so the floor of 1 fF is the bound.
    let (verdict, status) = check("bounds.spice", "floor_inside.json");
    assert_eq!(status, 0, "{}", verdict.text);
    verdict
        .passes()
        .has("match bounds: pass c10_99 10.990 fF, c10 10.000 fF: 0.990 fF apart (9.01% of the larger), bound 1.000 fF")
        .has("match bounds: pass c10 10.000 fF, c10_99 10.990 fF: 0.990 fF apart (9.01% of the larger), bound 1.000 fF")
        .ends_with("match bounds: PASS every differential pair agrees within 2% or 1 fF");
}

#[test]
fn pair_just_past_the_one_femtofarad_floor_fails_in_both_orders() {
    let (verdict, status) = check("bounds.spice", "floor_past.json");
    assert_eq!(status, 1, "{}", verdict.text);
    verdict
        .fails()
        .has("match bounds: FAIL c11_01 11.010 fF, c10 10.000 fF: 1.010 fF apart (9.17% of the larger), bound 1.000 fF")
        .has("match bounds: FAIL c10 10.000 fF, c11_01 11.010 fF: 1.010 fF apart (9.17% of the larger), bound 1.000 fF")
        .ends_with("match bounds: FAIL 2 of 2 differential pairs differ by more than 2% or 1 fF");
}

#[test]
fn pair_just_inside_two_percent_passes_in_both_orders() {
    // 2% of 101.9 fF is 2.038 fF, above the floor.
    let (verdict, status) = check("bounds.spice", "share_inside.json");
    assert_eq!(status, 0, "{}", verdict.text);
    verdict
        .passes()
        .has("match bounds: pass c101_9 101.900 fF, c100 100.000 fF: 1.900 fF apart (1.86% of the larger), bound 2.038 fF")
        .has("match bounds: pass c100 100.000 fF, c101_9 101.900 fF: 1.900 fF apart (1.86% of the larger), bound 2.038 fF")
        .ends_with("match bounds: PASS");
}

#[test]
fn pair_just_past_two_percent_fails_in_both_orders() {
    let (verdict, status) = check("bounds.spice", "share_past.json");
    assert_eq!(status, 1, "{}", verdict.text);
    verdict
        .fails()
        .has("match bounds: FAIL c102_1 102.100 fF, c100 100.000 fF: 2.100 fF apart (2.06% of the larger), bound 2.042 fF")
        .has("match bounds: FAIL c100 100.000 fF, c102_1 102.100 fF: 2.100 fF apart (2.06% of the larger), bound 2.042 fF")
        .ends_with("match bounds: FAIL 2 of 2 differential pairs");
}

#[test]
fn pairs_exactly_on_either_bound_pass() {
    // 11 - 10 fF is exactly the floor, and 100 - 98 fF exactly 2% of 100 fF. In binary floating point both
    // differences come out a little above their bounds.
    let (verdict, status) = check("bounds.spice", "on_bounds.json");
    assert_eq!(status, 0, "{}", verdict.text);
    verdict
        .passes()
        .has("pass c11 11.000 fF, c10 10.000 fF: 1.000 fF apart (9.09% of the larger), bound 1.000 fF")
        .has("pass c10 10.000 fF, c11 11.000 fF: 1.000 fF apart")
        .has("pass c100 100.000 fF, c98 98.000 fF: 2.000 fF apart (2.00% of the larger), bound 2.000 fF")
        .has("pass c98 98.000 fF, c100 100.000 fF: 2.000 fF apart")
        .lacks("FAIL")
        .ends_with("match bounds: PASS");
}

// TOTALS

#[test]
fn totals_count_every_capacitor_on_a_net_and_its_pieces() {
    // inp = C0 2.5 + C1 1.25 (inp__1) + C2 0.75 (to inn) + C7 0.125 (inp__1 to inn__2) = 4.625 fF
    // inn = C2 0.75 + C4 3.2 + C6 0.5 (inn__2, continued line) + C7 0.125 + c8 0.25 (250a) = 4.825 fF
    // C3 joins inp to inp__1 and counts for neither. C5 is on inp_1, another net.
    let (verdict, status) = check("totals.spice", "totals.json");
    assert_eq!(status, 0, "{}", verdict.text);
    verdict
        .passes()
        .has("match totals: pass inp 4.625 fF, inn 4.825 fF: 0.200 fF apart (4.15% of the larger), bound 1.000 fF")
        .has("match totals: worst pair inp/inn: 0.200 fF apart")
        .ends_with("match totals: PASS");
}

#[test]
fn worst_pair_is_the_one_furthest_past_its_bound_in_either_order() {
    // b is 3 fF apart against a 1 fF bound. d is 5 fF apart, the most, but against a bound of 4 fF.
    let (verdict, status) = check("worst.spice", "worst.json");
    assert_eq!(status, 1, "{}", verdict.text);
    verdict
        .fails()
        .has("FAIL ap 10.000 fF, an 12.000 fF: 2.000 fF apart")
        .has("FAIL bp 13.000 fF, bn 10.000 fF: 3.000 fF apart")
        .has("pass cp 10.000 fF, cn 10.500 fF: 0.500 fF apart")
        .has("FAIL dp 200.000 fF, dn 195.000 fF: 5.000 fF apart (2.50% of the larger), bound 4.000 fF")
        .has("match worst: worst pair bp/bn: 3.000 fF apart, 3.00 times its bound of 1.000 fF")
        .ends_with("match worst: FAIL 3 of 4 differential pairs");

    let (verdict, status) = check("worst.spice", "worst_reversed.json");
    assert_eq!(status, 1, "{}", verdict.text);
    verdict
        .fails()
        .has("FAIL bn 10.000 fF, bp 13.000 fF: 3.000 fF apart")
        .has("match worst: worst pair bn/bp: 3.000 fF apart, 3.00 times its bound of 1.000 fF")
        .ends_with("match worst: FAIL 3 of 4 differential pairs");
}

// INPUT THAT CANNOT BE JUDGED

#[test]
fn net_missing_from_the_netlist_fails_with_status_2() {
    let (verdict, status) = check("totals.spice", "missing_net.json");
    refused(&verdict, status, "net inq of pair inp/inq is on no capacitor of totals");
}

#[test]
fn garbled_netlists_fail_with_status_2() {
    for (netlist, says) in [
        ("missing_value.spice", "line 4: capacitor C1 does not have exactly two nets and one value"),
        ("extra_field.spice", "line 4: capacitor C1 does not have exactly two nets and one value"),
        ("bad_value.spice", "line 4: '1.2x' is not a capacitance"),
        ("negative_value.spice", "line 4: '-1.2f' is not a finite capacitance of zero or more"),
        ("no_subckt.spice", "no_subckt.spice has no .subckt line"),
        ("no_ends.spice", "no_ends.spice has no .ends for garbled"),
    ] {
        let (verdict, status) = check(netlist, "garbled.json");
        refused(&verdict, status, says);
    }
}

#[test]
fn missing_netlist_file_fails_with_status_2() {
    let folder = tempfile::tempdir().unwrap();
    let (verdict, status) = run(&folder.path().join("none.spice"), &case("totals.json"));
    refused(&verdict, status, "none.spice: No such file or directory");
}

#[test]
fn placements_without_usable_pairs_fail_with_status_2() {
    for (placement, says) in [
        ("no_pairs.json", "no_pairs.json has no pairs"),
        ("empty_pairs.json", "empty_pairs.json has no pairs, only []"),
        ("malformed_pair.json", "a malformed pair [\"inp\", \"inn\", \"out\"]"),
        ("same_net_twice.json", "a pair that names inp twice"),
    ] {
        let (verdict, status) = check("totals.spice", placement);
        refused(&verdict, status, says);
    }

    let folder = tempfile::tempdir().unwrap();
    let garbled = folder.path().join("garbled.json");
    fs::write(&garbled, "pairs: inp inn\n").unwrap();
    let (verdict, status) = run(&case("totals.spice"), &garbled);
    refused(&verdict, status, "garbled.json is not JSON");

    let (verdict, status) = run(&case("totals.spice"), &folder.path().join("none.json"));
    refused(&verdict, status, "none.json: No such file or directory");
}
