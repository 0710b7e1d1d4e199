//! benches/step.py on ramps written here. Each ramp rises by 0.2 V a period with its mid-range period centred on
//! 0 V, so the period k places from it has its middle at 0.2 k V. An edge between a period at 0.2 V and one at
//! 0.196 V (2% low) lies half-way between their middles, 0.099 V beyond the last period inside.

use std::path::{Path, PathBuf};
use std::process::Command;

const RISE: f64 = 0.2;

/// The ramp file for these rises, with `mid` the index of the mid-range period and `before` unflagged samples first.
fn ramp(rises: &[f64], mid: usize, before: usize) -> String {
    let start = -rises[..mid].iter().sum::<f64>() - rises[mid] / 2.0;
    let mut levels = vec![start];
    for rise in rises {
        levels.push(levels.last().unwrap() + rise);
    }
    let mut text = String::new();
    for k in 0..before {
        text += &format!("{:e} 0.0 {:e} 0\n", k as f64 * 1e-6, k as f64 * 1e-6);
    }
    for (k, level) in levels.iter().enumerate() {
        let time = (before + k) as f64 * 1e-6;
        text += &format!(" {time:.8e} {level:.8e}  {time:.8e} 1\n");
    }
    text
}

/// `below` and `above` periods of 0.2 V either side of mid-range, closed by the given rises.
fn rises(bottom: &[f64], below: usize, above: usize, top: &[f64]) -> (Vec<f64>, usize) {
    let mut all: Vec<f64> = bottom.iter().rev().copied().collect();
    all.extend(std::iter::repeat_n(RISE, below + 1 + above));
    all.extend(top);
    (all, bottom.len() + below)
}

fn run_text(text: &str) -> (i32, String) {
    let folder = tempfile::tempdir().unwrap();
    std::fs::write(folder.path().join("ramp.txt"), text).unwrap();
    run(&folder.path().join("ramp.txt"))
}

fn run(path: &Path) -> (i32, String) {
    let script = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("benches/step.py");
    let output = Command::new("python3").arg(script).arg(path).output().unwrap();
    (output.status.code().unwrap_or(-1), String::from_utf8_lossy(&output.stdout).into_owned())
}

/// What step.py printed for this ramp, which must pass.
fn swing_of(rises: &[f64], mid: usize, before: usize) -> String {
    let (code, text) = run_text(&ramp(rises, mid, before));
    assert_eq!(code, 0, "{text}");
    text
}

fn figure(text: &str, name: &str) -> f64 {
    let line = text.lines().find(|line| line.starts_with(&format!("{name} = "))).unwrap_or_else(|| panic!("{text}"));
    line.split(" = ").nth(1).unwrap().parse().unwrap()
}

fn assert_edges(text: &str, low: f64, high: f64) {
    assert!((figure(text, "swing_low_v") - low).abs() < 1e-3, "low edge {low}: {text}");
    assert!((figure(text, "swing_high_v") - high).abs() < 1e-3, "high edge {high}: {text}");
    assert!((figure(text, "swing_vpp") - (high - low)).abs() < 1e-3, "{text}");
}

#[test]
fn edges_lie_half_way_to_a_period_2_percent_low() {
    // 10 periods below and 8 above, then one 2% low and one saturating at each end
    let (all, mid) = rises(&[0.196, 0.1], 10, 8, &[0.196, 0.1]);
    let text = swing_of(&all, mid, 3);
    assert_edges(&text, -(2.0 + 0.099), 1.6 + 0.099);
}

#[test]
fn the_nearer_edge_is_found_on_either_side() {
    let (all, mid) = rises(&[0.196, 0.1], 4, 12, &[0.196, 0.1]);
    let text = swing_of(&all, mid, 0);
    assert_edges(&text, -(0.8 + 0.099), 2.4 + 0.099);
    let (all, mid) = rises(&[0.196, 0.1], 12, 4, &[0.196, 0.1]);
    let text = swing_of(&all, mid, 0);
    assert_edges(&text, -(2.4 + 0.099), 0.8 + 0.099);
}

#[test]
fn a_period_just_past_1_percent_ends_the_band() {
    // 1.01% low: the band ends at the period before it, 0.99 of the way to its middle
    let (all, mid) = rises(&[0.196], 6, 5, &[RISE * (1.0 - 0.0101), 0.196]);
    let text = swing_of(&all, mid, 0);
    let middle = 1.0 + (RISE + RISE * (1.0 - 0.0101)) / 2.0;
    assert_edges(&text, -(1.2 + 0.099), 1.0 + (0.01 / 0.0101) * (middle - 1.0));
    // 0.99% low, and 1.01% high: inside and past alike on the high side
    let (all, mid) = rises(&[0.196], 6, 5, &[RISE * (1.0 - 0.0099), 0.196]);
    let text = swing_of(&all, mid, 0);
    let inside = 1.0 + (RISE + RISE * (1.0 - 0.0099)) / 2.0;
    let next = inside + (RISE * (1.0 - 0.0099) + 0.196) / 2.0;
    let share = (0.01 - 0.0099) / (0.02 - 0.0099);
    assert_edges(&text, -(1.2 + 0.099), inside + share * (next - inside));
    let (all, mid) = rises(&[RISE * (1.0 + 0.0101)], 6, 5, &[0.196]);
    let text = swing_of(&all, mid, 0);
    let middle = -1.2 - (RISE + RISE * (1.0 + 0.0101)) / 2.0;
    assert_edges(&text, -1.2 + (0.01 / 0.0101) * (middle + 1.2), 1.0 + 0.099);
}

#[test]
fn a_ramp_that_ends_inside_the_band_gives_no_figure() {
    for (bottom, top, side) in [(&[0.196][..], &[][..], "top"), (&[][..], &[0.196][..], "bottom")] {
        let (all, mid) = rises(bottom, 5, 5, top);
        let (code, text) = run_text(&ramp(&all, mid, 0));
        assert_eq!(code, 1, "{text}");
        assert!(text.contains(&format!("ends at its {side}")), "{text}");
        assert!(!text.contains("swing_vpp"), "{text}");
    }
}

/// The text with line `k` replaced.
fn with_line(text: &str, k: usize, line: &str) -> String {
    text.lines().enumerate().map(|(n, old)| if n == k { line } else { old }.to_string() + "\n").collect()
}

#[test]
fn garbled_or_missing_input_fails() {
    let (all, mid) = rises(&[0.196], 5, 5, &[0.196]);
    let good = ramp(&all, mid, 2);
    let (code, output) = run_text(&good);
    assert_eq!(code, 0, "{output}");
    let lines: Vec<&str> = good.lines().collect();
    let words: Vec<&str> = lines[5].split_whitespace().collect();
    let falling: Vec<f64> = all.iter().map(|rise| -rise).collect();
    let cases = [
        ("three numbers", with_line(&good, 5, &words[..3].join(" "))),
        ("a word", with_line(&good, 5, &format!("{} one {} 1", words[0], words[2]))),
        ("two times", with_line(&good, 5, &format!("{} {} 9e-6 1", words[0], words[1]))),
        ("a flag of 2", with_line(&good, 5, &format!("{} {} {} 2", words[0], words[1], words[2]))),
        ("a nan", with_line(&good, 5, &format!("{} nan {} 1", words[0], words[2]))),
        ("two runs", with_line(&good, 5, &format!("{} {} {} 0", words[0], words[1], words[2]))),
        ("two samples", lines[..4].join("\n")),
        ("empty", String::new()),
        ("above 0 V", good.lines().map(|line| line.replacen(" -", "  ", 1) + "\n").collect()),
        ("falling", ramp(&falling, mid, 0)),
    ];
    for (name, text) in cases {
        let (code, output) = run_text(&text);
        assert_eq!(code, 1, "{name}: {output}");
        assert!(output.starts_with("error: step.py: "), "{name}: {output}");
        assert!(!output.contains("swing_vpp"), "{name}: {output}");
    }
    let (code, output) = run(Path::new("/nonexistent/ramp.txt"));
    assert_eq!(code, 1, "{output}");
    let script = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("benches/step.py");
    let status = Command::new("python3").arg(script).args(["a", "b"]).output().unwrap().status;
    assert_eq!(status.code(), Some(2));
}
