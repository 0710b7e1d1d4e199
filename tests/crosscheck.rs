//! scripts/crosscheck.py on hand-written inputs. In the ugf cases a 2500 fF load and 700 uS give 44.563 MHz by hand;
//! the noise cases' hand estimate of 32.95 nV/rtHz is worked in report_noise.md; a two-pole loop of 51.83 deg has a
//! damping of 0.5 and overshoots by 16.30%. The cmloop cases compare a UGF with 1/(2 pi tau) of a step, so a loop
//! of 4 MHz passes against a step of 3.34 MHz (+19.8%) and fails against 3.33 MHz (+20.1%).

use std::path::PathBuf;
use std::process::Command;

fn script() -> Command {
    let mut command = Command::new("python3");
    command.arg(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("scripts/crosscheck.py"));
    command
}

fn check(name: &str, inputs: &[&str]) -> (bool, String) {
    let cases = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/crosscheck");
    let output = script().arg(name).args(inputs.iter().map(|input| cases.join(input))).output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stdout).into_owned())
}

fn run(sim: &str, report: &str) -> (bool, String) {
    check("ugf", &[report, sim, "limits.toml"])
}

fn noise(printed: &str) -> (bool, String) {
    check("noise", &["report_noise.md", "xcheck_noise.txt", printed, "limits.toml"])
}

fn cmloop(step: &str) -> (bool, String) {
    check("cmloop", &["cmloop_ok.txt", step])
}

fn overshoot(loop_output: &str, step: &str) -> (bool, String) {
    check("overshoot", &[loop_output, step])
}

/// Each inside case passes; each past case fails, and its first failing line begins as given.
fn assert_band(run: impl Fn(&str) -> (bool, String), inside: &[&str], past: &[(&str, &str)]) {
    for case in inside {
        let (passed, text) = run(case);
        assert!(passed, "{case}: {text}");
    }
    for (case, says) in past {
        let (passed, text) = run(case);
        assert!(!passed, "{case}: {text}");
        let failed = text.lines().find(|line| line.ends_with("FAIL")).unwrap_or("");
        assert!(failed.starts_with(says), "{case}: {text}");
    }
}

fn assert_unreadable(name: &str, cases: &[&[&str]]) {
    for inputs in cases {
        let (passed, text) = check(name, inputs);
        assert!(!passed, "{inputs:?}: {text}");
        assert!(text.contains("unreadable input"), "{inputs:?}: {text}");
    }
}

#[test]
fn matching_figures_pass() {
    let (passed, text) = run("ok.txt", "report.md");
    assert!(passed, "{text}");
    assert!(text.contains("load per output: 2500 fF"), "{text}");
    assert!(text.contains("44.56 against 44.56"), "{text}");
    assert!(
        text.contains("XMR10 (replica M10): VDS - VDS,sat from the .op against the sizing report, V: 0.200 against 0.200"),
        "{text}"
    );
    assert!(text.contains("M3: VDS - VDS,sat at vcm from the .op against the sizing report, V: 0.600 against 0.600"), "{text}");
    assert!(text.contains("XMR3 (replica tail): VDS - VDS,sat at vcm from the .op"), "{text}");
}

#[test]
fn gm_just_inside_passes_and_just_past_fails_on_both_sides() {
    assert_band(
        |case| run(case, "report.md"),
        &["gm_just_inside.txt"],
        &[("gm_just_past_high.txt", "gm of M1 from the .op"), ("gm_just_past_low.txt", "gm of M2 from the .op")],
    );
}

#[test]
fn ugf_just_inside_passes_and_just_past_fails_on_both_sides() {
    assert_band(
        |case| run(case, "report.md"),
        &["ugf_just_inside.txt"],
        &[("ugf_just_past_high.txt", "UGF from the loop gain"), ("ugf_just_past_low.txt", "UGF from the loop gain")],
    );
}

#[test]
fn margins_within_50_mv_pass_and_past_it_fail() {
    assert!(run("m4_margin_just_inside.txt", "report.md").0);
    for case in ["m4_margin_just_past_low.txt", "m10_margin_just_past_high.txt"] {
        let (passed, text) = run(case, "report.md");
        assert!(!passed, "{case}: {text}");
        assert!(text.contains("(within 50 mV): FAIL"), "{text}");
    }
}

#[test]
fn replica_m10_margin_within_50_mv_passes_and_past_it_fails() {
    // the report holds 0.200 V, so 0.249 V is 49 mV off and 0.251 V 51 mV
    assert_band(
        |case| run(case, "report.md"),
        &["mr10_margin_just_inside.txt"],
        &[("mr10_margin_just_past_high.txt", "XMR10 (replica M10): VDS - VDS,sat from the .op")],
    );
}

#[test]
fn a_tail_margin_missing_from_the_report_or_the_op_fails() {
    for (report, sim, says) in [
        ("report_without_mr3.md", "ok.txt", "the sizing report has no row 'XMR3 (replica tail): VDS - VDS,sat at vcm, V'"),
        ("report.md", "xcheck_without_m3.txt", "the simulation printed no m3_margin_v"),
    ] {
        let (passed, text) = run(sim, report);
        assert!(!passed, "{report}, {sim}: {text}");
        assert!(text.contains(&format!("unreadable input: {says}")), "{report}, {sim}: {text}");
    }
}

#[test]
fn missing_or_garbled_input_fails() {
    assert_unreadable(
        "ugf",
        &[
            &["report.md", "no_ugf.txt", "limits.toml"],
            &["report.md", "ranges.txt", "limits.toml"],
            &["report_without_gm.md", "ok.txt", "limits.toml"],
            &["report.md", "missing.txt", "limits.toml"],
        ],
    );
}

#[test]
fn noise_matches_the_hand_estimate() {
    let (passed, text) = noise("noise_ok.txt");
    assert!(passed, "{text}");
    assert!(text.contains("flicker 31.8, thermal 8.6, together 32.9 nV/rtHz"), "{text}");
}

#[test]
fn noise_just_inside_passes_and_just_past_fails_on_both_sides() {
    assert_band(
        noise,
        &["noise_just_inside_high.txt", "noise_just_inside_low.txt"],
        &[("noise_just_past_high.txt", "greatest noise"), ("noise_just_past_low.txt", "least noise")],
    );
}

#[test]
fn missing_or_garbled_noise_input_fails() {
    assert_unreadable(
        "noise",
        &[
            &["report_noise.md", "xcheck_noise.txt", "noise_missing.txt", "limits.toml"],
            &["report_noise.md", "xcheck_noise.txt", "noise_garbled.txt", "limits.toml"],
            &["report_noise.md", "xcheck_noise.txt", "noise_reversed.txt", "limits.toml"],
            &["report_noise_without_m10.md", "xcheck_noise.txt", "noise_ok.txt", "limits.toml"],
            &["report_noise.md", "xcheck_without_gm4.txt", "noise_ok.txt", "limits.toml"],
            &["report_noise.md", "xcheck_noise.txt", "missing.txt", "limits.toml"],
        ],
    );
}

#[test]
fn overshoot_follows_the_phase_margin() {
    let (passed, text) = overshoot("loop_82.txt", "xstep_flat.txt");
    assert!(passed, "{text}");
    let (passed, text) = overshoot("loop_51.txt", "xstep_16_pct.txt");
    assert!(passed, "{text}");
    assert!(text.contains("16.30% for a two-pole loop of 51.8 deg (damping 0.50)"), "{text}");
    let (passed, text) = overshoot("loop_45_60.txt", "xstep_8_23.txt");
    assert!(passed, "{text}");
}

#[test]
fn overshoot_just_inside_passes_and_just_past_fails_on_both_sides() {
    assert_band(
        |case| overshoot("loop_51.txt", case),
        &["xstep_just_inside_high.txt", "xstep_just_inside_low.txt"],
        &[("xstep_just_past_high.txt", "least overshoot"), ("xstep_just_past_low.txt", "least overshoot")],
    );
    assert_band(|case| overshoot("loop_82.txt", case), &[], &[("xstep_2_pct.txt", "greatest overshoot")]);
}

#[test]
fn the_least_overshoot_goes_with_the_greatest_margin() {
    // 23.3% belongs to 45 deg and 8.8% to 60 deg; 23.3% to 30% cannot come from 45 to 60 deg
    let (passed, text) = overshoot("loop_45_60.txt", "xstep_23_30.txt");
    assert!(!passed, "{text}");
    assert!(text.contains("least overshoot of the small step: 23.30% against 8.77%"), "{text}");
}

#[test]
fn missing_or_garbled_overshoot_input_fails() {
    assert_unreadable(
        "overshoot",
        &[
            &["loop_unstable.txt", "xstep_flat.txt"],
            &["loop_82.txt", "noise_ok.txt"],
            &["xstep_flat.txt", "xstep_flat.txt"],
            &["loop_82.txt", "missing.txt"],
        ],
    );
}

#[test]
fn the_common_mode_loop_matches_its_step() {
    let (passed, text) = cmloop("xcmstep_ok.txt");
    assert!(passed, "{text}");
    assert!(
        text.contains("least UGF of the common-mode loop against 1/(2 pi tau) of the common-mode step, MHz: 4 against 4.1"),
        "{text}"
    );
}

#[test]
fn common_mode_ugf_just_inside_passes_and_just_past_fails_on_both_sides() {
    assert_band(
        cmloop,
        &["xcmstep_just_inside_high.txt", "xcmstep_just_inside_low.txt"],
        &[
            ("xcmstep_just_past_high.txt", "least UGF"),
            ("xcmstep_just_past_low.txt", "greatest UGF"),
            ("xcmstep_overshoot_past.txt", "greatest overshoot"),
        ],
    );
}

#[test]
fn missing_or_garbled_common_mode_input_fails() {
    assert_unreadable(
        "cmloop",
        &[
            &["cmloop_ok.txt", "xcmstep_garbled.txt"],
            &["cmloop_ok.txt", "xcmstep_missing.txt"],
            &["loop_82.txt", "xcmstep_ok.txt"],
            &["cmloop_ok.txt", "missing.txt"],
        ],
    );
}

#[test]
fn an_unknown_check_or_a_wrong_count_is_refused() {
    for inputs in [vec!["slew"], vec!["noise", "report_noise.md"], vec![]] {
        let output = script().args(&inputs).output().unwrap();
        assert_eq!(output.status.code(), Some(2), "{inputs:?}");
    }
}

fn trim(xtrim: &str, runs: &str) -> (bool, String) {
    check("trim", &[xtrim, "offsets_ok.txt", runs, "limits.toml"])
}

#[test]
fn trim_offsets_follow_the_hand_calculation() {
    // xtrim_ok has a step of 0.45 - 0.15 = 0.3 mV, vout0 -4.65 mV and vout31 +4.6 mV, and vos_max is 0.5 mV:
    // steps_16_5 16.5 * 0.3 = 4.95 mV, inside_high 0.5 - 0.05 + 4.65 = 5.1 mV, inside_low -(0.5 - 0.05) - 4.6 = -5.05 mV,
    // past_high 0.5 + 0.05 + 4.65 = 5.2 mV and past_low -(0.5 + 0.05) - 4.6 = -5.15 mV
    let (passed, text) = check("trim-offsets", &["xtrim_ok.txt", "limits.toml"]);
    assert!(passed, "{text}");
    let hand = "plus_2mv 2.000000e-03\nminus_2mv -2.000000e-03\nsteps_16_5 4.950000e-03\ninside_high 5.100000e-03\n\
                inside_low -5.050000e-03\npast_high 5.200000e-03\npast_low -5.150000e-03\n";
    assert_eq!(text, hand);
    let offsets =
        std::fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/crosscheck/offsets_ok.txt"));
    assert_eq!(offsets.unwrap(), hand);
}

#[test]
fn a_falling_step_or_missing_input_fails_trim_offsets() {
    assert_unreadable(
        "trim-offsets",
        &[
            &["xtrim_falling_step.txt", "limits.toml"],
            &["xtrim_missing.txt", "limits.toml"],
            &["xtrim_garbled.txt", "limits.toml"],
            &["xtrim_ok.txt", "trim_limits_without_tt.toml"],
            &["xtrim_ok.txt", "trim_limits_without_vos_max.toml"],
            &["missing.txt", "limits.toml"],
        ],
    );
}

#[test]
fn matching_trim_runs_pass() {
    let (passed, text) = trim("xtrim_ok.txt", "trim_ok.txt");
    assert!(passed, "{text}");
    assert!(text.contains("trim plus_2mv: code 9 against 9 by hand from +2.000 mV: ok"), "{text}");
    assert!(text.contains("trim minus_2mv: code 22 against 22 by hand from -2.000 mV: ok"), "{text}");
}

#[test]
fn trim_step_just_inside_passes_and_just_past_fails_on_both_sides() {
    // 2 Iu/gm1 is 2 * 0.12 uA / gm1, so the 0.3 mV step is off by gm1/800 uS - 1: 959 and 641 uS are inside
    // (+19.9% and -19.9%), 961 and 639 uS are past (+20.1% and -20.1%)
    assert_band(
        |case| trim(case, "trim_ok.txt"),
        &["xtrim_step_just_inside_high.txt", "xtrim_step_just_inside_low.txt"],
        &[
            ("xtrim_step_just_past_high.txt", "trim step from code 16 to 17"),
            ("xtrim_step_just_past_low.txt", "trim step from code 16 to 17"),
        ],
    );
}

#[test]
fn a_code_one_off_the_hand_code_fails() {
    // +2 mV is closest to 0.3 mV * (15.5 - 9) = 1.95 mV, so code 9 by hand, and -2 mV gives code 22
    assert_band(
        |case| trim("xtrim_ok.txt", case),
        &[],
        &[
            ("trim_plus_code_8.txt", "trim plus_2mv: code 8 against 9"),
            ("trim_plus_code_10.txt", "trim plus_2mv: code 10 against 9"),
            ("trim_minus_code_21.txt", "trim minus_2mv: code 21 against 22"),
            ("trim_minus_code_23.txt", "trim minus_2mv: code 23 against 22"),
        ],
    );
}

#[test]
fn residual_just_inside_passes_and_just_past_fails_on_both_sides() {
    // half a step and 0.05 mV is 0.2 mV
    assert_band(
        |case| trim("xtrim_ok.txt", case),
        &["trim_residual_just_inside.txt"],
        &[
            ("trim_plus_residual_just_past.txt", "trim plus_2mv: |vos_after| 0.201 mV"),
            ("trim_minus_residual_just_past.txt", "trim minus_2mv: |vos_after| 0.201 mV"),
        ],
    );
}

#[test]
fn sixteen_and_a_half_steps_need_code_0_and_trim_ok() {
    // one step of 0.3 mV is within vos_max, so trim_ok must be 1
    assert_band(
        |case| trim("xtrim_ok.txt", case),
        &[],
        &[("trim_steps_code_1.txt", "trim steps_16_5: code 1"), ("trim_steps_trim_ok_0.txt", "trim steps_16_5: trim_ok 0")],
    );
}

#[test]
fn edge_cases_need_their_trim_ok_and_aim() {
    // aims are +-0.45 mV inside and +-0.55 mV past, within 0.01 mV
    assert_band(
        |case| trim("xtrim_ok.txt", case),
        &["trim_edges_just_inside.txt"],
        &[
            ("trim_inside_high_flipped.txt", "trim inside_high:"),
            ("trim_past_high_flipped.txt", "trim past_high:"),
            ("trim_inside_low_flipped.txt", "trim inside_low:"),
            ("trim_past_low_flipped.txt", "trim past_low:"),
            ("trim_inside_high_past_aim.txt", "trim inside_high: code 0, vos_after +0.461"),
            ("trim_past_high_past_aim.txt", "trim past_high: code 0, vos_after +0.539"),
            ("trim_inside_low_past_aim.txt", "trim inside_low: code 31, vos_after -0.439"),
            ("trim_past_low_past_aim.txt", "trim past_low: code 31, vos_after -0.561"),
        ],
    );
}

#[test]
fn missing_or_garbled_trim_input_fails() {
    assert_unreadable(
        "trim",
        &[
            &["xtrim_ok.txt", "offsets_missing_case.txt", "trim_ok.txt", "limits.toml"],
            &["xtrim_ok.txt", "offsets_garbled.txt", "trim_ok.txt", "limits.toml"],
            &["xtrim_ok.txt", "offsets_ok.txt", "trim_missing_run.txt", "limits.toml"],
            &["xtrim_ok.txt", "offsets_ok.txt", "trim_garbled.txt", "limits.toml"],
            &["xtrim_missing.txt", "offsets_ok.txt", "trim_ok.txt", "limits.toml"],
            &["xtrim_ok.txt", "offsets_ok.txt", "trim_ok.txt", "trim_limits_without_tt.toml"],
            &["xtrim_ok.txt", "offsets_ok.txt", "missing.txt", "limits.toml"],
        ],
    );
}

// STEP
// The slew cases load each output with 2000 fF, 200 fF of Cc and Cs, and 1000 fF in series with 1500 fF: 2800 fF,
// so 80 uA gives 28.571 V/us, and 30% either way 20.000 and 37.143 V/us. The cm-shift cases print 0.5..2.9 mV
// unshifted, so 20.5..22.9 mV with the shift on the outputs' side and 17.1..19.5 mV with the other.

fn slew(step: &str) -> (bool, String) {
    check("slew", &["report.md", "xcheck_slew.txt", step, "limits.toml"])
}

fn cm_shift(step: &str) -> (bool, String) {
    check("cm-shift", &[step])
}

#[test]
fn slew_matches_itail_over_cl() {
    let (passed, text) = slew("step_ok.txt");
    assert!(passed, "{text}");
    assert!(text.contains("against 28.57"), "{text}");
}

#[test]
fn slew_just_inside_passes_and_just_past_fails_on_both_sides() {
    assert_band(
        slew,
        &["step_slew_just_inside_low.txt", "step_slew_just_inside_high.txt"],
        &[
            ("step_slew_just_past_low.txt", "least slew of the two edges"),
            ("step_slew_just_past_high.txt", "greatest slew of the two edges"),
        ],
    );
}

#[test]
fn cm_error_follows_a_shift_of_either_sign() {
    for (case, side) in [("step_ok.txt", "(above vcm)"), ("step_below.txt", "(below vcm)")] {
        let (passed, text) = cm_shift(case);
        assert!(passed, "{case}: {text}");
        assert!(text.contains(side), "{case}: {text}");
    }
}

#[test]
fn cm_shift_just_inside_passes_and_just_past_fails() {
    assert_band(
        cm_shift,
        &["step_shift_just_inside.txt"],
        &[
            ("step_shift_just_past_high.txt", "cm_error with the block's vcm moved"),
            ("step_shift_just_past_low.txt", "cm_error with the block's vcm moved"),
            ("step_below_just_past.txt", "cm_error with the block's vcm moved"),
            ("step_unshifted.txt", "cm_error with the block's vcm moved"),
            ("step_halved.txt", "cm_error with the block's vcm moved"),
        ],
    );
}

#[test]
fn missing_or_garbled_step_input_fails() {
    assert_unreadable(
        "cm-shift",
        &[&["step_garbled.txt"], &["step_missing_run.txt"], &["step_failed_run.txt"], &["missing.txt"]],
    );
    assert_unreadable(
        "slew",
        &[
            &["report.md", "xcheck_without_itail.txt", "step_ok.txt", "limits.toml"],
            &["report_without_gm.md", "xcheck_slew.txt", "step_ok.txt", "limits.toml"],
            &["report.md", "xcheck_slew.txt", "step_failed_run.txt", "limits.toml"],
            &["report.md", "xcheck_slew.txt", "step_ok.txt", "trim_limits_without_tt.toml"],
        ],
    );
}

// DAC
// xtrim_ok holds Iu = 0.12 uA and gm1 = 800 uS, so 2 Iu/gm1 is 0.3 mV by hand; 0.359 and 0.241 mV lie 19.7% off it,
// 0.361 and 0.239 mV 20.3%.

fn dac(printed: &str) -> (bool, String) {
    check("dac", &["xtrim_ok.txt", printed])
}

#[test]
fn dac_step_matches_2_iu_over_gm1() {
    let (passed, text) = dac("dac_ok.txt");
    assert!(passed, "{text}");
    assert!(text.contains("mean step of the dac bench against 2 Iu/gm1, mV: 0.3 against 0.3, +0.0%"), "{text}");
}

#[test]
fn dac_step_just_inside_passes_and_just_past_fails_on_both_sides() {
    assert_band(
        dac,
        &["dac_just_inside_high.txt", "dac_just_inside_low.txt"],
        &[("dac_just_past_high.txt", "mean step of the dac bench"), ("dac_just_past_low.txt", "mean step of the dac bench")],
    );
}

#[test]
fn missing_or_garbled_dac_input_fails() {
    assert_unreadable(
        "dac",
        &[
            &["xtrim_ok.txt", "dac_garbled.txt"],
            &["xtrim_ok.txt", "dac_other_corner.txt"],
            &["xtrim_ok.txt", "missing.txt"],
            &["xtrim_missing.txt", "dac_ok.txt"],
        ],
    );
}

// CM-TRIM
// step_phi2 prints 1.0..2.0 mV at the end of phi2 unshifted. A trim figure of -0.99 mV lies 2.99 mV from its
// greatest end and -1.01 mV 3.01 mV; +3.99 mV lies 2.99 mV from its least end and +4.01 mV 3.01 mV.

fn cm_trim(trim: &str) -> (bool, String) {
    check("cm-trim", &[trim, "step_phi2.txt"])
}

#[test]
fn trim_cm_error_matches_the_end_of_phi2() {
    let (passed, text) = cm_trim("trim_nominal_ok.txt");
    assert!(passed, "{text}");
    assert!(text.contains("greatest output common-mode error at the end of phi2 in the step bench: +2.000 mV"), "{text}");
}

#[test]
fn cm_trim_just_inside_passes_and_just_past_fails_at_both_ends() {
    assert_band(
        cm_trim,
        &["trim_nominal_just_inside_low.txt", "trim_nominal_just_inside_high.txt"],
        &[
            ("trim_nominal_just_past_low.txt", "greatest output common-mode error"),
            ("trim_nominal_just_past_high.txt", "least output common-mode error"),
        ],
    );
}

#[test]
fn missing_or_garbled_cm_trim_input_fails() {
    assert_unreadable(
        "cm-trim",
        &[
            &["trim_nominal_garbled.txt", "step_phi2.txt"],
            &["trim_ok.txt", "step_phi2.txt"],
            &["trim_nominal_ok.txt", "step_phi2_missing_run.txt"],
            &["trim_nominal_ok.txt", "step_without_phi2.txt"],
            &["trim_nominal_ok.txt", "missing.txt"],
        ],
    );
}

// CAPA
// capa_report gives every capacitor a cap_typ of 400 fF, so the hand value must lie within 392..408 fF and the AC
// value within 360..440 fF. By hand, 1.5 fF/um2 x area + 0.04 fF/um x perimeter:
//   264 um2, 92 um        396 + 3.68 = 399.68 fF (-0.08%), with 403.2 fF by AC (+0.8%) in xcapa_ok
//   269.52 um2, 92 um     404.28 + 3.68 = 407.96 fF (+1.99%)
//   258.9 um2, 92.25 um   388.35 + 3.69 = 392.04 fF (-1.99%)
//   269.56 um2, 92.5 um   404.34 + 3.70 = 408.04 fF (+2.01%)
//   258.84 um2, 92.5 um   388.26 + 3.70 = 391.96 fF (-2.01%)
// By AC, 439.96 and 360.04 fF are 9.99% off, 440.04 and 359.96 fF 10.01%. Each check is per capacitor, so the
// misses are put on c0 and on c3 in turn.

fn capa(xcapa: &str) -> (bool, String) {
    check("capa", &["capa_report.md", xcapa])
}

#[test]
fn capacitors_match_the_hand_value_and_the_ac_current() {
    let (passed, text) = capa("xcapa_ok.txt");
    assert!(passed, "{text}");
    assert!(
        text.contains("c0 by hand from 264.00 um2 and 92.00 um of extracted MIM against the report's cap_typ, fF: 399.68 against 400.00, -0.08%"),
        "{text}"
    );
    assert!(
        text.contains(
            "c3 from the AC current of the extracted cell against the report's cap_typ, fF: 403.20 against 400.00, +0.80%"
        ),
        "{text}"
    );
}

#[test]
fn capa_hand_value_just_inside_passes_and_just_past_fails_on_both_sides() {
    assert_band(
        capa,
        &["xcapa_hand_just_inside.txt"],
        &[
            ("xcapa_hand_just_past_high.txt", "c0 by hand from 269.56 um2"),
            ("xcapa_hand_just_past_low.txt", "c3 by hand from 258.84 um2"),
            ("xcapa_hand_past_high_last.txt", "c3 by hand from 269.56 um2"),
            ("xcapa_hand_past_low_first.txt", "c0 by hand from 258.84 um2"),
        ],
    );
}

#[test]
fn capa_ac_value_just_inside_passes_and_just_past_fails_on_both_sides() {
    assert_band(
        capa,
        &["xcapa_ac_just_inside.txt"],
        &[
            ("xcapa_ac_just_past_high.txt", "c0 from the AC current"),
            ("xcapa_ac_just_past_low.txt", "c3 from the AC current"),
            ("xcapa_ac_past_high_last.txt", "c3 from the AC current"),
            ("xcapa_ac_past_low_first.txt", "c0 from the AC current"),
        ],
    );
}

#[test]
fn missing_or_garbled_capa_input_fails() {
    assert_unreadable(
        "capa",
        &[
            &["capa_report.md", "xcapa_failed.txt"],
            &["capa_report.md", "xcapa_without_c3.txt"],
            &["capa_report_without_c3.md", "xcapa_ok.txt"],
            &["capa_report.md", "xcapa_garbled.txt"],
            &["capa_report_garbled.md", "xcapa_ok.txt"],
            &["report.md", "xcapa_ok.txt"],
            &["capa_report.md", "missing.txt"],
            &["missing.txt", "xcapa_ok.txt"],
        ],
    );
}

// BUDGET
// budget_report gives XMR4, XM3 and XM10 0.600, 0.300 and 0.200 mV at tt, 0.800, 0.400 and 0.100 mV at ss, and
// 0.400, 0.400 and 0.200 mV at ff, whose root sums of squares are 0.700, 0.900 and 0.600 mV. The good logs print
//   tt   0.63, 0.27, 0.2 mV     +5%, -10%, 0      sigma_mv 0.735 mV, +5%
//   ss   0.84, 0.36, 0.11 mV    +5%, -10%, +10%   sigma_mv 0.936 mV, +4%
//   ff   0.38, 0.42, 0.2 mV     -5%, +5%, 0       sigma_mv 0.618 mV, +3%
// and xmr3 besides, which the report leaves out and which makes up each sigma_mv. At tt, 0.2396 and 0.1604 mV of
// xm10 lie 19.8% off its 0.200 mV, 0.2404 and 0.1596 mV 20.2%. At ff, a sigma_mv of 0.6594 or 0.5406 mV lies 9.9%
// off 0.600 mV and 0.6606 or 0.5394 mV 10.1%; the low ones print every share at 0.85 times the report's.

const BUDGET_LOGS: [&str; 3] = ["xbudget_tt.txt", "xbudget_ss.txt", "xbudget_ff.txt"];

fn budget(report: &str, logs: [&str; 3]) -> (bool, String) {
    check("budget", &[report, logs[0], logs[1], logs[2]])
}

#[test]
fn budget_matches_the_hand_calculation() {
    let (passed, text) = budget("budget_report.md", BUDGET_LOGS);
    assert!(passed, "{text}");
    let share = "its share of sigma(cmc - vbn_ref) in xbudget against the sizing report, mV";
    let total = "every device in xbudget against the sizing report's sum, mV";
    for line in [
        format!("xmr4 at tt: {share}: 0.630 against 0.600, +5.000% (within 20%): ok"),
        format!("xm3 at tt: {share}: 0.270 against 0.300, -10.000% (within 20%): ok"),
        format!("xm10 at ss: {share}: 0.110 against 0.100, +10.000% (within 20%): ok"),
        format!("xmr4 at ff: {share}: 0.380 against 0.400, -5.000% (within 20%): ok"),
        format!("sigma(cmc - vbn_ref) at tt: {total}: 0.735 against 0.700, +5.000% (within 10%): ok"),
        format!("sigma(cmc - vbn_ref) at ss: {total}: 0.936 against 0.900, +4.000% (within 10%): ok"),
        format!("sigma(cmc - vbn_ref) at ff: {total}: 0.618 against 0.600, +3.000% (within 10%): ok"),
    ] {
        assert!(text.lines().any(|printed| printed == line), "no '{line}' in:\n{text}");
    }
    assert_eq!(text.lines().filter(|line| line.ends_with(": ok")).count(), 12, "{text}");
    assert!(!text.contains("xmr3"), "{text}");
}

#[test]
fn budget_share_just_inside_passes_and_just_past_fails_on_both_sides() {
    assert_band(
        |case| budget("budget_report.md", [case, BUDGET_LOGS[1], BUDGET_LOGS[2]]),
        &["xbudget_tt_xm10_just_inside_high.txt", "xbudget_tt_xm10_just_inside_low.txt"],
        &[("xbudget_tt_xm10_just_past_high.txt", "xm10 at tt:"), ("xbudget_tt_xm10_just_past_low.txt", "xm10 at tt:")],
    );
}

#[test]
fn budget_total_just_inside_passes_and_just_past_fails_on_both_sides() {
    assert_band(
        |case| budget("budget_report.md", [BUDGET_LOGS[0], BUDGET_LOGS[1], case]),
        &["xbudget_ff_sigma_just_inside_high.txt", "xbudget_ff_sigma_just_inside_low.txt"],
        &[
            ("xbudget_ff_sigma_just_past_high.txt", "sigma(cmc - vbn_ref) at ff:"),
            ("xbudget_ff_sigma_just_past_low.txt", "sigma(cmc - vbn_ref) at ff:"),
        ],
    );
}

#[test]
fn missing_or_garbled_budget_input_fails() {
    let [tt, ss, ff] = BUDGET_LOGS;
    let good = "budget_report.md";
    for (report, logs, says) in [
        ("budget_report_without_section.md", BUDGET_LOGS, "the sizing report has no section 'Spread of cmc - vbn_ref'"),
        ("report.md", BUDGET_LOGS, "the sizing report has no section 'Spread of cmc - vbn_ref'"),
        ("budget_report_garbled.md", BUDGET_LOGS, "'| XM3 | tail | 0.300 | 0.4O0 | 0.400 |' is not a row of numbers"),
        ("budget_report_other_corners.md", BUDGET_LOGS, "is given at tt, sf, fs, not at tt, ss, ff"),
        ("budget_report_twice.md", BUDGET_LOGS, "the spread of cmc - vbn_ref lists XM3 twice"),
        (good, ["xbudget_tt_without_corner.txt", ss, ff], "the xbudget log does not name its corner once"),
        (good, [tt, tt, ff], "two xbudget logs are at tt"),
        (good, [tt, "xbudget_sf.txt", ff], "no xbudget log is at ss"),
        (good, [tt, ss, "xbudget_ff_without_sigma.txt"], "the xbudget log at ff has no sigma_mv"),
        (good, [tt, "xbudget_ss_without_xm10.txt", ff], "the xbudget run at ss printed no xm10_mv"),
        (good, ["xbudget_tt_printed_twice.txt", ss, ff], "the xbudget log at tt prints xm3_mv twice"),
        (good, [tt, ss, "xbudget_ff_nan.txt"], "the xbudget log at ff prints xm10_mv = nan"),
        (good, [tt, ss, "missing.txt"], "missing.txt"),
    ] {
        let (passed, text) = budget(report, logs);
        assert!(!passed, "{report}, {logs:?}: {text}");
        let failed = text.lines().find(|line| line.starts_with("crosscheck budget: FAIL")).unwrap_or("");
        assert!(failed.starts_with("crosscheck budget: FAIL, unreadable input: "), "{report}, {logs:?}: {text}");
        assert!(failed.contains(says), "{report}, {logs:?}: {text}");
    }

    let output = script().args(["budget", good, tt, ss]).output().unwrap();
    assert_eq!(output.status.code(), Some(2));
}

#[test]
fn a_share_of_zero_in_the_report_still_gives_a_verdict() {
    let (passed, text) = budget("budget_report_zero_share.md", BUDGET_LOGS);
    assert!(!passed, "{text}");
    assert!(text.contains("xm10 at ss: its share of sigma(cmc - vbn_ref) in xbudget against the sizing report, mV: 0.110 against a share that the report rounds to zero (within 0.002 mV): FAIL"), "{text}");
    assert!(text.lines().any(|line| line.starts_with("crosscheck budget: FAIL")), "{text}");
}
