//! The ring check on cases drawn from tests/cases.

use std::fs;
use std::path::PathBuf;
use std::sync::OnceLock;

mod common;
use common::{Verdict, check, draw_cases};

const ACTIV_OPEN: &str = "ring case: FAIL the ring's Activ is not closed";
const METAL1_OPEN: &str = "ring case: FAIL Metal1 over the ring is not closed";

/// Every case of tests/cases, drawn once for this test binary into a folder of its own.
fn drawn(name: &str) -> PathBuf {
    static FOLDER: OnceLock<PathBuf> = OnceLock::new();
    let gds = FOLDER.get_or_init(|| draw_cases("ring-cases")).join(format!("{name}.gds"));
    assert!(gds.is_file(), "no case {name}");
    gds
}

fn ring(name: &str) -> Verdict {
    check("ring", &drawn(name))
}

// CLOSED RINGS

#[test]
fn closed_p_ring_passes() {
    // The row and the vss strip span 17.9 by 6.1 um. A gap of 1 um and a strip of 0.5 um on each side make 20.9 by
    // 9.1 um. The bottom strip holds int((20.9 - 0.2 - 0.16) / 0.36) + 1 = 58 contacts, the left one 22 along its 8.1 um.
    ring("ring_p")
        .passes()
        .has("ring case: pass the ring's Activ forms one closed loop, a p+ ring of 20.900 by 9.100 um from (-3.500, -5.500)")
        .has("ring case: pass Metal1 over the ring forms one closed loop")
        .has("ring case: pass all 6 devices lie inside the ring")
        .has("pass the ring has contacts under Metal1 on every side, 58 at the bottom, 58 at the top, 22 on the left and 22 on the right")
        .has("ring case: pass the ring lies on net vss")
        .lacks("FAIL")
        .ends_with("ring case: PASS");
}

#[test]
fn closed_n_ring_passes() {
    ring("ring_n")
        .passes()
        .has("pass the ring's Activ forms one closed loop, an n+ ring of 20.900 by 9.100 um")
        .has("pass all 6 devices lie inside the ring")
        .has("ring case: pass the ring lies on net vdd");
}

#[test]
fn unlabelled_device_nets_do_not_matter() {
    ring("ring_unlabelled_drain").passes().has("pass all 6 devices lie inside the ring");
}

// OPEN RINGS

#[test]
fn ring_without_one_side_fails() {
    // The missing side has no contacts either, and the later findings are still printed.
    ring("ring_open_side")
        .fails()
        .has("ring case: FAIL the ring's Activ is not closed, the p+ tie Activ from (-3.500, -5.500) to (17.400, 3.600) um has no hole")
        .has(METAL1_OPEN)
        .has("FAIL the ring has no contact under Metal1 on its right side, 58 at the bottom, 58 at the top, 22 on the left and 0 on the right")
        .has("pass the ring lies on net vss")
        .ends_with("ring case: FAIL");
}

#[test]
fn gap_in_activ_fails() {
    // Metal1 over the gap lies on no Activ, so the Metal1 loop is open as well. The two contacts in the gap are missing.
    ring("ring_activ_gap")
        .fails()
        .has("ring case: FAIL the ring's Activ is not closed, the p+ tie Activ from (-3.500, -5.500) to (17.400, 3.600) um has no hole")
        .has(METAL1_OPEN)
        .has("pass the ring has contacts under Metal1 on every side, 58 at the bottom, 58 at the top, 20 on the left and 22 on the right");
}

#[test]
fn gap_in_metal1_fails() {
    ring("ring_metal1_gap")
        .fails()
        .has("ring case: pass the ring's Activ forms one closed loop")
        .lacks(ACTIV_OPEN)
        .has("ring case: FAIL Metal1 over the ring is not closed, its largest piece from (-3.500, -5.500) to (17.400, 3.600) um has no hole")
        .has("pass all 6 devices lie inside the ring")
        .has("20 on the left and 22 on the right");
}

#[test]
fn side_without_contacts_fails() {
    ring("ring_no_contact_side")
        .fails()
        .has("ring case: pass the ring's Activ forms one closed loop")
        .has("ring case: pass Metal1 over the ring forms one closed loop")
        .has("ring case: FAIL the ring has no contact under Metal1 on its left side, 58 at the bottom, 58 at the top, 0 on the left and 22 on the right");
}

// STRAY DEVICES

#[test]
fn device_just_outside_fails() {
    // Its channel runs from 0.1 um above the ring's outer top edge at 3.6 um, 2 um high, in the middle of the ring.
    ring("ring_stray_outside")
        .fails()
        .has("ring case: FAIL sg13_hv_nmos at (6.950, 4.700) um lies outside the ring")
        .has("ring case: pass the ring's Activ forms one closed loop")
        .lacks("devices lie inside the ring");
}

#[test]
fn device_just_inside_passes() {
    // Its channel begins 0.1 um above the ring's inner bottom edge at -5 um.
    ring("ring_stray_inside").passes().has("pass all 7 devices lie inside the ring").lacks("lies outside");
}

// TWO RINGS

#[test]
fn open_outer_ring_fails() {
    // The closed inner ring does not stand in for the outer one.
    ring("ring_outer_open")
        .fails()
        .has("ring case: FAIL the ring's Activ is not closed, the p+ tie Activ from (-5.000, -7.000) to (18.900, 4.600) um has no hole")
        .has("FAIL the ring has no contact under Metal1 on its top side")
        .lacks("pass the ring's Activ");
}

#[test]
fn open_inner_ring_inside_a_closed_one_passes() {
    // Only the outer ring is judged. Its inside holds the devices and the open inner ring alike, so the cell passes.
    ring("ring_inner_open")
        .passes()
        .has("pass the ring's Activ forms one closed loop, a p+ ring of 23.900 by 11.600 um from (-5.000, -7.000)")
        .has("pass all 6 devices lie inside the ring")
        .lacks("FAIL");
}

// CELLS THAT ARE NOT RINGED

#[test]
fn cell_without_a_ring_fails() {
    ring("abba").fails().has("ring: FAIL cell case has no ring");
}

#[test]
fn ring_without_devices_fails() {
    ring("ring_no_device")
        .fails()
        .has("ring case: FAIL cell case holds no MOS device")
        .has("ring case: pass the ring's Activ forms one closed loop")
        .has("ring case: pass the ring lies on net vss");
}

#[test]
fn unlabelled_ring_fails() {
    ring("ring_unlabelled")
        .fails()
        .has("ring case: FAIL the ring's Metal1 lies on a net without a label")
        .has("pass all 6 devices lie inside the ring");
}

#[test]
fn every_finding_is_judged() {
    let verdict = ring("ring_outer_open");
    for line in verdict.text.lines() {
        assert!(line.starts_with("ring case: pass ") || line.starts_with("ring case: FAIL "), "an unjudged line: {line}");
    }
}

// INPUT THAT CANNOT BE JUDGED

#[test]
fn missing_file_fails() {
    let dir = tempfile::tempdir().unwrap();
    check("ring", &dir.path().join("none.gds")).fails().has("ring: FAIL").has("is not a file");
}

#[test]
fn garbled_file_fails() {
    let dir = tempfile::tempdir().unwrap();
    let gds = dir.path().join("garbled.gds");
    fs::write(&gds, b"\x00\x06\x00\x02\x02\x58 this is not a stream of records").unwrap();
    check("ring", &gds).fails().has("ring: FAIL cannot read");
}
