//! benches/dac.sp with plain ngspice on tests/cases/fdota_standin.spice, whose output at each code is
//! vos + delta (code - 15.5) on a sound DAC, plus bump from code `at` up. The stand-in's loop gain of 1e5 leaves
//! the printed step 1e-5 below delta.

use std::collections::HashMap;

mod common;
use common::{ngspice_on_standin, printed, root};

fn dac(parameters: &str) -> (bool, String, HashMap<String, Vec<f64>>) {
    let standin = root().join("tests/cases/fdota_standin.spice");
    let header = format!(".param vdd=3.3 cload=2p\n.include {}", standin.display());
    let (passed, text, _folder) = ngspice_on_standin("benches/dac.sp", &header, parameters);
    let figures = printed(&text);
    (passed, text, figures)
}

/// The mean step and the 31 DNL figures of a run that must pass.
fn transfer(parameters: &str) -> (f64, Vec<f64>, String) {
    let (passed, text, figures) = dac(parameters);
    assert!(passed, "{parameters}:\n{text}");
    let step = figures.get("step_mv").unwrap_or_else(|| panic!("no step_mv in:\n{text}"));
    let dnl = figures.get("dnl_lsb").unwrap_or_else(|| panic!("no dnl_lsb in:\n{text}")).clone();
    assert_eq!(step.len(), 1, "{text}");
    assert_eq!(dnl.len(), 31, "{text}");
    (step[0], dnl, text)
}

/// Every step but `odd` (1 for the step from code 0 to 1) reads `rest`, and that one reads `value`, within 0.005 LSB.
fn expect(dnl: &[f64], odd: usize, value: f64, rest: f64, text: &str) {
    for (index, printed) in dnl.iter().enumerate() {
        let expected = if index + 1 == odd { value } else { rest };
        assert!((printed - expected).abs() <= 0.005, "step {}: {printed} against {expected}:\n{text}", index + 1);
    }
}

// SOUND DAC

#[test]
fn equal_steps_print_zero_for_every_step() {
    for (parameters, delta) in [("vos=1m delta=0.3m", 0.3), ("vos=-2m delta=0.25m", 0.25)] {
        let (step, dnl, text) = transfer(parameters);
        assert!((step / delta - 1.0).abs() < 1e-4, "{step}:\n{text}");
        expect(&dnl, 0, 0.0, 0.0, &text);
    }
}

#[test]
fn largest_step_just_inside_and_just_past_half_an_lsb() {
    // A bump b at one step of d = 0.3 mV gives a mean of d + b/31, so that step reads (d + b)/(d + b/31) - 1 and
    // every other d/(d + b/31) - 1. b = 0.154424 mV: 0.454424/0.304981 - 1 = 0.4900, 0.3/0.304981 - 1 = -0.0163.
    // b = 0.160834 mV: 0.460834/0.305188 - 1 = 0.5100, 0.3/0.305188 - 1 = -0.0170.
    for (bump, largest, rest) in [(0.154424, 0.49, -0.0163), (0.160834, 0.51, -0.0170)] {
        let (_, dnl, text) = transfer(&format!("bump={bump}m at=12"));
        expect(&dnl, 12, largest, rest, &text);
    }
}

#[test]
fn a_backward_step_prints_its_own_size_at_either_end() {
    // A bump of -0.6 mV turns one step of 0.3 mV into -0.3 mV against a mean of 0.3 - 0.6/31 = 0.280645 mV:
    // -0.3/0.280645 - 1 = -2.0690 at that step and 0.3/0.280645 - 1 = +0.0690 at every other.
    let (_, dnl, text) = transfer("bump=-0.6m at=1");
    expect(&dnl, 1, -2.0690, 0.0690, &text);
    // at the last step the bump moves code 31 alone
    let (_, dnl, text) = transfer("bump=-0.6m at=31");
    expect(&dnl, 31, -2.0690, 0.0690, &text);
}

#[test]
fn short_msb_group_jumps_back_at_code_16() {
    // 23 units over 31 codes: a mean of 46/31 unit steps, -14 units from code 15 to 16 and 2 units elsewhere, so
    // -14 x 31/46 - 1 = -10.435 there and 2 x 31/46 - 1 = +0.348 at every other step.
    let (step, dnl, text) = transfer("msb=8");
    assert!((step / (0.15 * 46.0 / 31.0) - 1.0).abs() < 1e-4, "{step}:\n{text}");
    expect(&dnl, 16, -10.435, 0.348, &text);
}

// RUNS THAT MUST STOP

/// A run that must stop with `says` and print neither figure.
fn stops(parameters: &str, says: &str) {
    let (passed, text, figures) = dac(parameters);
    assert!(!passed, "{parameters}:\n{text}");
    assert!(text.contains(says), "{parameters}:\n{text}");
    assert!(!figures.contains_key("dnl_lsb") && !figures.contains_key("step_mv"), "{parameters}:\n{text}");
}

#[test]
fn a_code_that_does_not_converge_stops_the_run() {
    for code in [0, 17, 31] {
        stops(&format!("stuck={code}"), &format!("error: the .op at code {code} gave no output"));
    }
}

#[test]
fn servo_miss_past_10_mv_stops_the_run() {
    let (_, dnl, text) = transfer("cmoffset=9.7m");
    expect(&dnl, 0, 0.0, 0.0, &text);
    stops("cmoffset=10.3m", "error: the servo leaves the output common mode 10.3 mV from vcm at code 0");
}

#[test]
fn a_flat_transfer_has_no_mean_step() {
    stops("delta=0", "error: the outputs at codes 0 and 31 are equal");
}

#[test]
fn missing_subcircuit_fails_without_a_result() {
    let (passed, text, _folder) = ngspice_on_standin("benches/dac.sp", ".param vdd=3.3 cload=2p", "");
    assert!(!passed, "{text}");
    assert!(text.contains("unknown subckt"), "{text}");
    assert!(!printed(&text).contains_key("dnl_lsb"), "{text}");
}
