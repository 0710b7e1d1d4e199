//! benches/step.sp with plain ngspice on a stand-in for fdota (tests/cases/step/standin.spice), then benches/step.py
//! on the ramp that the deck wrote. The stand-in's outputs sit cmerr from vcm, and each slews at imax into cload and
//! Cint in series with Cs: 2 imax / 2.5 pF differential, 32 V/us at 40 uA and 24 V/us at 30 uA.

use std::collections::HashMap;
use std::process::Command;

mod common;
use common::{ngspice_on_standin, printed, root};

/// Every value printed under each name, in order, and the whole text.
fn step(parameters: &str) -> (HashMap<String, Vec<f64>>, String) {
    let standin = root().join("tests/cases/step/standin.spice");
    let header = format!(".param vdd=3.3 cload=2p vos_max=0.5m\n.include {}", standin.display());
    let (_, mut text, folder) = ngspice_on_standin("benches/step.sp", &header, parameters);
    let post = Command::new("python3")
        .arg(root().join("benches/step.py"))
        .env("SIGNOFF_DIR", folder.path())
        .output()
        .expect("python3 runs");
    text += &String::from_utf8_lossy(&post.stdout);
    let figures = printed(&text);
    (figures, text)
}

fn values<'a>(figures: &'a HashMap<String, Vec<f64>>, name: &str, text: &str) -> &'a [f64] {
    figures.get(name).unwrap_or_else(|| panic!("no {name} in:\n{text}"))
}

#[test]
fn common_mode_error_is_printed_at_both_phases_of_every_start_and_code() {
    for (parameters, error) in [("cmerr=3m", 3.0), ("cmerr=-7m", 7.0)] {
        let (figures, text) = step(parameters);
        let printed = values(&figures, "cm_error_mv", &text);
        assert_eq!(printed.len(), 8, "{parameters}: {printed:?}");
        for value in printed {
            assert!((value - error).abs() < 0.01, "{parameters}: {printed:?}");
        }
    }
}

#[test]
fn both_edges_slew_at_twice_imax_over_the_load() {
    for (parameters, slew) in [("imax=40u", 32.0), ("imax=30u", 24.0)] {
        let (figures, text) = step(parameters);
        let printed = values(&figures, "slew_v_us", &text);
        assert_eq!(printed.len(), 2, "{parameters}: {printed:?}");
        for value in printed {
            assert!((value / slew - 1.0).abs() < 0.01, "{parameters}: {printed:?} against {slew}");
        }
        let steps = values(&figures, "step_v", &text);
        assert!(steps.len() == 2 && (steps[0] - 2.0).abs() < 0.01 && (steps[1] + 2.0).abs() < 0.01, "{steps:?}");
    }
}

#[test]
fn swing_follows_the_clamp() {
    // the conductance grows with the square of the distance past vclamp on each output, so the 1% edge lies a
    // little beyond 2 vclamp of differential output on each side
    for vclamp in [0.8, 1.2] {
        let (figures, text) = step(&format!("vclamp={vclamp}"));
        let swing = values(&figures, "swing_vpp", &text);
        assert_eq!(swing.len(), 1, "{text}");
        assert!(swing[0] > 4.0 * vclamp && swing[0] < 4.0 * vclamp + 0.4, "vclamp {vclamp}: {swing:?}");
    }
}

#[test]
fn a_ramp_that_never_leaves_the_band_prints_no_swing() {
    // with the clamp beyond the ramp's reach the rise stays within 1% to the end
    let (figures, text) = step("vclamp=5");
    assert!(!figures.contains_key("swing_vpp"), "{text}");
    assert!(text.contains("error: step.py: the ramp ends at its"), "{text}");
}
