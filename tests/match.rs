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
        .ends_with("match bounds: PASS every differential pair agrees within 2% or 1 fF in total and to each neighbour");
}

#[test]
fn pair_just_past_the_one_femtofarad_floor_fails_in_both_orders() {
    let (verdict, status) = check("bounds.spice", "floor_past.json");
    assert_eq!(status, 1, "{}", verdict.text);
    verdict
        .fails()
        .has("match bounds: FAIL c11_01 11.010 fF, c10 10.000 fF: 1.010 fF apart (9.17% of the larger), bound 1.000 fF")
        .has("match bounds: FAIL c10 10.000 fF, c11_01 11.010 fF: 1.010 fF apart (9.17% of the larger), bound 1.000 fF")
        .ends_with(
            "match bounds: FAIL 2 of 2 differential pairs differ by more than 2% or 1 fF in total and 2 of 2 to a neighbour",
        );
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
        .has("match totals: worst neighbour of inp/inn: C(inp, vss) 3.750 fF, C(inn, vss) 3.200 fF: 0.550 fF apart")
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
        .ends_with(
            "match worst: FAIL 3 of 4 differential pairs differ by more than 2% or 1 fF in total and 3 of 4 to a neighbour",
        );

    let (verdict, status) = check("worst.spice", "worst_reversed.json");
    assert_eq!(status, 1, "{}", verdict.text);
    verdict
        .fails()
        .has("FAIL bn 10.000 fF, bp 13.000 fF: 3.000 fF apart")
        .has("match worst: worst pair bn/bp: 3.000 fF apart, 3.00 times its bound of 1.000 fF")
        .ends_with(
            "match worst: FAIL 3 of 4 differential pairs differ by more than 2% or 1 fF in total and 3 of 4 to a neighbour",
        );
}

// NEIGHBOURS

#[test]
fn neighbours_just_past_the_one_femtofarad_floor_fail_while_the_totals_agree() {
    // out is larger on the p side and tail on the n side.
    let (verdict, status) = check("neighbours.spice", "neighbour_floor_past.json");
    assert_eq!(status, 1, "{}", verdict.text);
    verdict
        .fails()
        .has("match neighbours: pass ap 8.000 fF, an 8.000 fF: 0.000 fF apart")
        .has("match neighbours: FAIL C(ap, out) 5.000 fF, C(an, out) 3.990 fF: 1.010 fF apart (20.20% of the larger), bound 1.000 fF")
        .has("match neighbours: FAIL C(ap, tail) 3.000 fF, C(an, tail) 4.010 fF: 1.010 fF apart (25.19% of the larger), bound 1.000 fF")
        .ends_with("match neighbours: FAIL 0 of 1 differential pairs differ by more than 2% or 1 fF in total and 1 of 1 to a neighbour");
}

#[test]
fn neighbours_just_inside_the_one_femtofarad_floor_pass() {
    let (verdict, status) = check("neighbours.spice", "neighbour_floor_inside.json");
    assert_eq!(status, 0, "{}", verdict.text);
    verdict
        .passes()
        .has("match neighbours: worst neighbour of bp/bn: C(bp, out) 5.000 fF, C(bn, out) 4.010 fF: 0.990 fF apart, 0.99 times its bound of 1.000 fF")
        .lacks("FAIL")
        .ends_with("match neighbours: PASS every differential pair agrees within 2% or 1 fF in total and to each neighbour");
}

#[test]
fn neighbours_just_past_two_percent_fail_while_the_totals_agree() {
    let (verdict, status) = check("neighbours.spice", "neighbour_share_past.json");
    assert_eq!(status, 1, "{}", verdict.text);
    verdict
        .fails()
        .has("match neighbours: pass cp 202.100 fF, cn 202.100 fF: 0.000 fF apart")
        .has("match neighbours: FAIL C(cp, out) 102.100 fF, C(cn, out) 100.000 fF: 2.100 fF apart (2.06% of the larger), bound 2.042 fF")
        .has("match neighbours: FAIL C(cp, vss) 100.000 fF, C(cn, vss) 102.100 fF: 2.100 fF apart (2.06% of the larger), bound 2.042 fF")
        .ends_with("match neighbours: FAIL 0 of 1 differential pairs differ by more than 2% or 1 fF in total and 1 of 1 to a neighbour");
}

#[test]
fn neighbours_just_inside_two_percent_pass() {
    let (verdict, status) = check("neighbours.spice", "neighbour_share_inside.json");
    assert_eq!(status, 0, "{}", verdict.text);
    verdict
        .passes()
        .has("match neighbours: worst neighbour of dp/dn: C(dp, out) 101.900 fF, C(dn, out) 100.000 fF: 1.900 fF apart, 0.93 times its bound of 2.038 fF")
        .lacks("FAIL")
        .ends_with("match neighbours: PASS");
}

#[test]
fn worst_neighbour_is_the_one_furthest_past_its_bound_in_either_order() {
    // small is 3 fF apart against a 1 fF bound. large is 5 fF apart, the most, but against a bound of 4 fF.
    let (verdict, status) = check("worst_neighbour.spice", "worst_neighbour.json");
    assert_eq!(status, 1, "{}", verdict.text);
    verdict
        .fails()
        .has("FAIL C(wp, large) 195.000 fF, C(wn, large) 200.000 fF: 5.000 fF apart (2.50% of the larger), bound 4.000 fF")
        .has("FAIL C(wp, small) 13.000 fF, C(wn, small) 10.000 fF: 3.000 fF apart (23.08% of the larger), bound 1.000 fF")
        .lacks("C(wp, near)")
        .has("worst neighbour of wp/wn: C(wp, small) 13.000 fF, C(wn, small) 10.000 fF: 3.000 fF apart, 3.00 times its bound of 1.000 fF")
        .ends_with("match worst_neighbour: FAIL 0 of 1 differential pairs differ by more than 2% or 1 fF in total and 1 of 1 to a neighbour");

    let (verdict, status) = check("worst_neighbour.spice", "worst_neighbour_reversed.json");
    assert_eq!(status, 1, "{}", verdict.text);
    verdict
        .fails()
        .has("FAIL C(wn, large) 200.000 fF, C(wp, large) 195.000 fF: 5.000 fF apart")
        .has("worst neighbour of wn/wp: C(wn, small) 10.000 fF, C(wp, small) 13.000 fF: 3.000 fF apart, 3.00 times its bound of 1.000 fF")
        .ends_with("match worst_neighbour: FAIL 0 of 1 differential pairs");
}

#[test]
fn neighbours_add_up_the_pieces_of_the_pair_and_of_the_neighbour() {
    // The sums are worked out in pieces.spice. Taken piece by piece, out and vss would each look different.
    let (verdict, status) = check("pieces.spice", "pieces.json");
    assert_eq!(status, 1, "{}", verdict.text);
    verdict
        .fails()
        .has("match pieces: pass inp 8.000 fF, inn 7.500 fF: 0.500 fF apart")
        .has("match pieces: FAIL C(inp, out) 2.500 fF, C(inn, out) 4.000 fF: 1.500 fF apart (37.50% of the larger), bound 1.000 fF")
        .has("match pieces: FAIL C(inp, vss) 4.000 fF, C(inn, vss) 2.500 fF: 1.500 fF apart (37.50% of the larger), bound 1.000 fF")
        .lacks("__")
        .lacks("C(inp, inn)")
        .ends_with("match pieces: FAIL 0 of 1 differential pairs differ by more than 2% or 1 fF in total and 1 of 1 to a neighbour");
}

#[test]
fn neighbour_on_a_pair_is_compared_with_its_partner() {
    // Each gate couples to the drain across, 5 and 5.2 fF. Taken as the same net, outn would be 5 against 0.5 fF.
    let (verdict, status) = check("partners.spice", "partners.json");
    assert_eq!(status, 0, "{}", verdict.text);
    verdict
        .passes()
        .has("match partners: worst neighbour of inp/inn: C(inp, outn) 5.000 fF, C(inn, outp) 5.200 fF: 0.200 fF apart")
        .has("match partners: worst neighbour of outp/outn: C(outp, inn) 5.200 fF, C(outn, inp) 5.000 fF: 0.200 fF apart")
        .lacks("FAIL")
        .ends_with("match partners: PASS every differential pair agrees within 2% or 1 fF in total and to each neighbour");
}

#[test]
fn neighbour_on_one_side_only_is_compared_with_zero() {
    let (verdict, status) = check("one_side.spice", "one_side.json");
    assert_eq!(status, 1, "{}", verdict.text);
    verdict
        .fails()
        .has("match one_side: pass inp 11.500 fF, inn 11.500 fF: 0.000 fF apart")
        .has("match one_side: FAIL C(inp, out) 1.200 fF, C(inn, out) 0.000 fF: 1.200 fF apart (100.00% of the larger), bound 1.000 fF")
        .has("match one_side: FAIL C(inp, bp) 0.000 fF, C(inn, bn) 1.500 fF: 1.500 fF apart (100.00% of the larger), bound 1.000 fF")
        .lacks("C(inp, bn)")
        .ends_with("match one_side: FAIL 0 of 2 differential pairs differ by more than 2% or 1 fF in total and 2 of 2 to a neighbour");
}

#[test]
fn cmfb_caps_couplings_across_its_pairs_fail() {
    let (verdict, status) = check("cmfb_caps.spice", "cmfb_caps.json");
    assert_eq!(status, 1, "{}", verdict.text);
    verdict
        .fails()
        .has("match cmfb_caps: FAIL C(c0_bot, c3_top) 4.520 fF, C(c3_bot, c0_top) 0.250 fF: 4.270 fF apart (94.47% of the larger), bound 1.000 fF")
        .has("match cmfb_caps: worst neighbour of c0_bot/c3_bot: C(c0_bot, c3_top) 4.520 fF, C(c3_bot, c0_top) 0.250 fF: 4.270 fF apart, 4.27 times its bound of 1.000 fF")
        .has("match cmfb_caps: FAIL C(c0_top, c3_bot) 0.250 fF, C(c3_top, c0_bot) 4.520 fF: 4.270 fF apart")
        .lacks("FAIL C(c0_bot, c0_top)")
        .ends_with("match cmfb_caps: FAIL 2 of 2 differential pairs differ by more than 2% or 1 fF in total and 2 of 2 to a neighbour");
}

#[test]
fn pair_that_couples_only_to_itself_has_no_neighbour_and_passes() {
    let (verdict, status) = check("alone.spice", "totals.json");
    assert_eq!(status, 0, "{}", verdict.text);
    verdict
        .passes()
        .has("match alone: pass inp 2.000 fF, inn 2.000 fF: 0.000 fF apart")
        .has("match alone: worst neighbour of inp/inn: none, the pair couples to no other net")
        .ends_with("match alone: PASS");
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
        ("two_partners.json", "pairs inp with both inn and out"),
        ("piece_pair.json", "a pair net inp__1 that would be taken for a piece of inp"),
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
