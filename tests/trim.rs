use std::collections::HashMap;
use std::thread;

mod common;
use common::{ngspice_on_standin, printed, root};

type Figures = HashMap<String, f64>;

/// Runs benches/trim.sp with plain ngspice on tests/cases/fdota_standin.spice, with `parameters` on the xdut line.
/// `header` replaces the corner's .param line and the include of the stand-in.
fn trim(parameters: &str, header: Option<&str>) -> (bool, String, Figures) {
    let standin = root().join("tests/cases/fdota_standin.spice");
    let header = match header {
        Some(text) => text.to_string(),
        None => format!(".param vdd=3.3 cload=2p vos_max=0.5m\n.include {}", standin.display()),
    };
    let (passed, text, _folder) = ngspice_on_standin("benches/trim.sp", &header, parameters);
    let figures = printed(&text).into_iter().filter_map(|(name, values)| Some((name, *values.last()?))).collect();
    (passed, text, figures)
}

/// Figures in mV, or a plain number for code and trim_ok, each within 1 uV.
fn expect(figures: &Figures, text: &str, expected: &[(&str, f64)]) {
    for &(name, value) in expected {
        let printed = figures.get(name).unwrap_or_else(|| panic!("no {name} in:\n{text}"));
        assert!((printed - value).abs() <= 1e-3, "{name} = {printed}, expected {value}:\n{text}");
    }
}

/// argmin over c in 0..31 of |vos + delta (c - 15.5)|, with its residual, in mV
fn nearest(vos: f64, delta: f64) -> (f64, f64) {
    (0..32).map(|code| (code as f64, vos + delta * (code as f64 - 15.5))).min_by(|a, b| a.1.abs().total_cmp(&b.1.abs())).unwrap()
}

/// Runs a sound stand-in and checks every figure against the code and residual given.
fn trims_to(vos: f64, delta: f64, code: f64, residual: f64, trim_ok: f64) {
    let (passed, text, figures) = trim(&format!("vos={vos}m delta={delta}m"), None);
    assert!(passed, "{text}");
    let expected =
        [("vos_before_mv", vos), ("delta_mv", delta), ("code", code), ("vos_after_mv", residual), ("trim_ok", trim_ok)];
    expect(&figures, &text, &expected);
}

// SOUND DAC

#[test]
fn codes_are_the_nearest_code_in_both_signs() {
    // vos, delta, code, vos + delta (code - 15.5)
    let cases = [
        (2.0, 0.3, 9.0, 0.05),
        (-2.0, 0.3, 22.0, -0.05),
        (0.7, 0.3, 13.0, -0.05),
        (-0.7, 0.3, 18.0, 0.05),
        (3.4, 0.3, 4.0, -0.05),
        (-3.4, 0.3, 27.0, 0.05),
        (1.1, 0.25, 11.0, -0.025),
    ];
    for (vos, delta, code, residual) in cases {
        let (nearest_code, nearest_residual) = nearest(vos, delta);
        assert!(nearest_code == code && (nearest_residual - residual).abs() < 1e-9, "hand table at {vos} mV");
        trims_to(vos, delta, code, residual, 1.0);
    }
}

#[test]
fn final_step_keeps_whichever_of_c_and_c_plus_1_is_nearer() {
    // 2.05 mV: code 8 leaves -0.20, code 9 leaves +0.10
    trims_to(2.05, 0.3, 9.0, 0.10, 1.0);

    // 2.14 mV: code 8 leaves -0.11, code 9 leaves +0.19
    trims_to(2.14, 0.3, 8.0, -0.11, 1.0);
}

#[test]
fn range_ends_pass_just_inside_vos_max_and_fail_just_past() {
    // The range ends at 15.5 x 0.3 = 4.65 mV, so 5.15 mV leaves exactly vos_max.
    trims_to(5.14, 0.3, 0.0, 0.49, 1.0);
    trims_to(5.16, 0.3, 0.0, 0.51, 0.0);
    trims_to(-5.14, 0.3, 31.0, -0.49, 1.0);
    trims_to(-5.16, 0.3, 31.0, -0.51, 0.0);
}

#[test]
fn trim_ok_turns_at_vos_max_inside_the_range() {
    // A 1.2 mV step leaves up to 0.6 mV mid-range. 7.09 - 1.2 x 5.5 = 0.49 at code 10, and 0.71 the other way.
    trims_to(7.09, 1.2, 10.0, 0.49, 1.0);
    trims_to(7.11, 1.2, 10.0, 0.51, 0.0);
    trims_to(-7.09, 1.2, 21.0, -0.49, 1.0);
    trims_to(-7.11, 1.2, 21.0, -0.51, 0.0);
}

#[test]
fn search_finds_the_nearest_code_across_5_mv() {
    // Odd multiples of 0.33 mV stay at least 30 uV from a tie between two codes (multiples of 0.3 mV).
    let offsets: Vec<f64> = (0..8)
        .flat_map(|k| {
            let vos = 0.33 * (2 * k + 1) as f64;
            [vos, -vos]
        })
        .collect();
    thread::scope(|scope| {
        for &vos in &offsets {
            scope.spawn(move || {
                let (code, residual) = nearest(vos, 0.3);
                trims_to(vos, 0.3, code, residual, if residual.abs() <= 0.5 { 1.0 } else { 0.0 });
            });
        }
    });
}

// SHORT MSB GROUP

#[test]
fn short_msb_group_trims_inside_its_range_and_fails_past_it() {
    // With 8 units in the MSB group, code 15 steers 15 of 23 units to xp and code 16 steers 8, so delta_mv reads
    // 0.3 x (8 - 15) = -2.1. The codes reach vos +- 11.5 x 0.3 = vos +- 3.45 mV.
    let cases = [
        // trials 16, 8, 4, 2 and 1 all stay above zero, then code 0 (0.45) is kept against code 1 (0.75)
        (3.9, 0.0, 0.45, 1.0),
        (4.0, 0.0, 0.55, 0.0),
        // trials 16, 24, 28, 30 and 31 all stay below zero
        (-3.6, 31.0, -0.15, 1.0),
        (-4.0, 31.0, -0.55, 0.0),
    ];
    for (vos, code, residual, trim_ok) in cases {
        let (passed, text, figures) = trim(&format!("vos={vos}m msb=8"), None);
        assert!(passed, "{text}");
        let expected =
            [("vos_before_mv", vos), ("delta_mv", -2.1), ("code", code), ("vos_after_mv", residual), ("trim_ok", trim_ok)];
        expect(&figures, &text, &expected);
    }
}

// RUNS THAT MUST STOP

#[test]
fn a_code_that_does_not_converge_stops_the_search() {
    // At 2 mV the search runs codes 15, 16, 8, 12, 10 and 9.
    let (passed, text, figures) = trim("vos=2m stuck=8", None);
    assert!(!passed, "{text}");
    assert!(text.contains("error: the .op at code 8 gave no output"), "{text}");
    assert!(!figures.contains_key("trim_ok") && !figures.contains_key("code"), "{text}");

    let (passed, text, figures) = trim("vos=2m stuck=15", None);
    assert!(!passed, "{text}");
    assert!(text.contains("error: the .op at code 15 gave no output"), "{text}");
    assert!(!figures.contains_key("vos_before_mv") && !figures.contains_key("trim_ok"), "{text}");

    let (passed, text, figures) = trim("vos=2m stuck=20", None);
    assert!(passed, "{text}");
    expect(&figures, &text, &[("code", 9.0), ("trim_ok", 1.0)]);
}

#[test]
fn servo_miss_past_10_mv_stops_the_search() {
    let (passed, text, figures) = trim("vos=2m cmoffset=9.7m", None);
    assert!(passed, "{text}");
    expect(&figures, &text, &[("code", 9.0), ("trim_ok", 1.0)]);

    let (passed, text, figures) = trim("vos=2m cmoffset=10.3m", None);
    assert!(!passed, "{text}");
    assert!(text.contains("error: the servo leaves the output common mode 10.3 mV from vcm"), "{text}");
    assert!(!figures.contains_key("trim_ok"), "{text}");
}

#[test]
fn missing_subcircuit_fails_without_a_result() {
    // ngspice reports the unknown subcircuit, runs nothing and exits 1.
    let (passed, text, figures) = trim("vos=2m", Some(".param vdd=3.3 cload=2p vos_max=0.5m"));
    assert!(!passed, "{text}");
    assert!(text.contains("unknown subckt"), "{text}");
    assert!(!figures.contains_key("trim_ok"), "{text}");
}

#[test]
fn missing_vos_max_fails_without_a_result() {
    let standin = root().join("tests/cases/fdota_standin.spice");
    let header = format!(".param vdd=3.3 cload=2p\n.include {}", standin.display());
    let (passed, text, figures) = trim("vos=2m", Some(&header));
    assert!(!passed, "{text}");
    assert!(text.contains("Undefined parameter [vos_max]"), "{text}");
    assert!(!figures.contains_key("trim_ok"), "{text}");
}

// CMC - VBN_REF

#[test]
fn cm_error_is_that_of_the_code_kept() {
    // cmc - vbn_ref = -3 mV + 0.1 mV x code: code 9 (c + 1 kept) gives -2.1 mV, code 8 (c kept) -2.2 mV
    for (vos, code, cm_error) in [(2.05, 9.0, -2.1), (2.14, 8.0, -2.2)] {
        let (passed, text, figures) = trim(&format!("vos={vos}m cmerr=-3m cmslope=0.1m"), None);
        assert!(passed, "{text}");
        expect(&figures, &text, &[("code", code), ("cm_error_mv", cm_error)]);
    }
}
