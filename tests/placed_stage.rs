//! The stage that runs signoff's drc and lef on the placed block: its reading of the report, and a placed block
//! with one DRC error, made from a copy, failing it.

use std::process::Command;

mod common;
use common::{Verdict, root};

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint};

fn judged(case: &str) -> Verdict {
    let report = root().join("tests/cases/placed_stage").join(format!("{case}.json"));
    Verdict::of(&Command::new("python3").arg(root().join("scripts/placed.py")).arg(report).output().unwrap())
}

#[test]
fn a_clean_run_with_the_block_passes() {
    judged("passes").passes().has("pass drc: 2 items").has("pass lef: 3 items").ends_with("placed fdota: PASS");
}

#[test]
fn a_failed_item_fails() {
    judged("failed_item").fails().has("FAIL drc fdota/M1.a: fail, KLayout: 1 of 'Min. Metal1 width'").has("the verdict is FAIL");
    judged("failed_cell").fails().has("FAIL drc pair_in: fail").lacks("the verdict is");
}

#[test]
fn any_verdict_but_partial_fails() {
    judged("open_verdict").fails().has("FAIL the verdict is OPEN, not PARTIAL");
}

#[test]
fn a_run_that_did_not_judge_the_block_fails() {
    judged("no_block").fails().has("FAIL drc has no item fdota, so the placed block was not judged");
    judged("no_block_lef").fails().has("FAIL lef has no item fdota");
}

#[test]
fn a_missing_or_garbled_report_fails() {
    judged("no_lef").fails().has("placed: FAIL the report has no lef check");
    judged("garbled").fails().has("placed: FAIL").has("is garbled");
    judged("nokit").fails().has("placed: FAIL cannot read");
}

/// The placed block of `make cells` with one Metal1 square of 100 nm in its top cell, under M1.a's 160 nm.
#[test]
fn a_placed_block_with_one_drc_error_fails_the_stage() {
    let placed = root().join("build/fdota/fdota.gds");
    let mut library = GdsLibrary::load(&placed).unwrap_or_else(|e| panic!("{}: {e:?}; run make cells first", placed.display()));
    let top = library.structs.iter_mut().find(|s| s.name == "fdota").unwrap();
    let (x, y) = (500, 1_000); // in the margin left of every cell
    top.elems.push(GdsElement::GdsBoundary(GdsBoundary {
        layer: 8,
        datatype: 0,
        xy: GdsPoint::vec(&[(x, y), (x + 100, y), (x + 100, y + 100), (x, y + 100), (x, y)]),
        ..Default::default()
    }));
    let folder = tempfile::tempdir().unwrap();
    let copy = folder.path().join("fdota.gds");
    library.save(&copy).unwrap();
    let output = Command::new("make")
        .current_dir(root())
        .args(["--no-print-directory", "placed"])
        .arg(format!("PLACED_GDS={}", copy.display()))
        .arg(format!("PLACED_OUT={}", folder.path().join("signoff").display()))
        .output()
        .unwrap();
    Verdict::of(&output).fails().has("FAIL drc fdota/M1.a: fail").has("the verdict is FAIL").has("placed fdota: FAIL");
}
