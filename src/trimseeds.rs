//! The trim bench's 40 fixed seeds per corner, as `make trim-seeds` records them, beside the sizing's predictions.

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail, ensure};
use sha2::{Digest, Sha256};

use crate::fdota::predict::Prediction;

const FIGURES: [&str; 6] = ["vos_before_mv", "delta_mv", "code", "vos_after_mv", "trim_ok", "cm_error_mv"];
const FAULT_UNITS: f64 = 23.0; // the DAC's units with its MSB group at 8

#[derive(Debug, Clone, PartialEq)]
pub struct Sample {
    pub corner: String,
    pub vos_before_mv: f64,
    pub delta_mv: f64,
    pub trim_ok: f64,
    pub cm_error_mv: f64,
}

#[derive(Debug)]
pub struct Record {
    pub schematic_sha: String,
    pub samples: Vec<Sample>,
}

#[derive(Debug, PartialEq)]
pub struct CornerFigures {
    pub samples: usize,
    pub delta_mv: f64,
    pub sigma_mv: f64,
    pub mean_mv: f64,
    pub yield_share: f64,
    pub window_mv: f64,
    pub in_window: usize,
    pub cm_mean_mv: f64,
    pub cm_sigma_mv: f64,
}

pub fn sha256_hex(text: &str) -> String {
    Sha256::digest(text.as_bytes()).iter().map(|byte| format!("{byte:02x}")).collect()
}

pub fn parse(text: &str) -> Result<Record> {
    let mut schematic_sha = None;
    let mut lines = Vec::new();
    for line in text.lines() {
        match line.strip_prefix("# ") {
            Some(comment) => {
                if let Some(rest) = comment.strip_prefix("Schematic ") {
                    let sha = rest.split_whitespace().skip_while(|word| *word != "sha256").nth(1);
                    schematic_sha = sha.map(|word| word.trim_end_matches('.').to_string());
                }
            }
            None if line.trim().is_empty() => {}
            None => lines.push(line),
        }
    }
    let schematic_sha = schematic_sha.context("no line '# Schematic PATH sha256 HEX.'")?;
    ensure!(schematic_sha.len() == 64 && schematic_sha.chars().all(|c| c.is_ascii_hexdigit()), "garbled sha256 {schematic_sha}");
    let (header, rows) = lines.split_first().context("no column header")?;
    let columns: Vec<&str> = header.split(',').collect();
    let index = |name: &str| columns.iter().position(|column| *column == name).with_context(|| format!("no column {name}"));
    let corner_at = index("corner")?;
    let at: Vec<usize> = FIGURES.iter().map(|name| index(name)).collect::<Result<_>>()?;
    let mut samples = Vec::new();
    for (number, row) in rows.iter().enumerate() {
        let cells: Vec<&str> = row.split(',').collect();
        ensure!(cells.len() == columns.len(), "sample {} has {} cells, not {}", number + 1, cells.len(), columns.len());
        let value = |position: usize| -> Result<f64> {
            let number_text = cells[position];
            let value: f64 =
                number_text.parse().with_context(|| format!("sample {}: '{number_text}' is not a number", number + 1))?;
            ensure!(value.is_finite(), "sample {}: '{number_text}' is not finite", number + 1);
            Ok(value)
        };
        let trim_ok = value(at[4])?;
        ensure!(trim_ok == 0.0 || trim_ok == 1.0, "sample {}: trim_ok is {trim_ok}", number + 1);
        samples.push(Sample {
            corner: cells[corner_at].to_string(),
            vos_before_mv: value(at[0])?,
            delta_mv: value(at[1])?,
            trim_ok,
            cm_error_mv: value(at[5])?,
        });
    }
    ensure!(!samples.is_empty(), "no samples");
    Ok(Record { schematic_sha, samples })
}

/// Per corner: the mean step from code 15 to 16, the spread of the untrimmed offset, the yield, and the samples
/// beyond what a DAC with its MSB at 8 units can trim (11.5 steps plus vos_max).
pub fn corner_figures(samples: &[Sample], vos_max_mv: f64) -> Result<CornerFigures> {
    ensure!(samples.len() >= 2, "a sigma needs two samples at least, not {}", samples.len());
    let count = samples.len() as f64;
    let delta_mv = samples.iter().map(|s| s.delta_mv).sum::<f64>() / count;
    ensure!(delta_mv > 0.0, "the mean step from code 15 to 16 is {delta_mv:.4} mV; a sound DAC raises the output");
    let spread = |value: fn(&Sample) -> f64| {
        let mean = samples.iter().map(value).sum::<f64>() / count;
        let variance = samples.iter().map(|s| (value(s) - mean).powi(2)).sum::<f64>() / (count - 1.0);
        (mean, variance.sqrt())
    };
    let (mean_mv, sigma_mv) = spread(|s| s.vos_before_mv);
    let (cm_mean_mv, cm_sigma_mv) = spread(|s| s.cm_error_mv);
    let window_mv = FAULT_UNITS / 2.0 * delta_mv + vos_max_mv;
    Ok(CornerFigures {
        samples: samples.len(),
        delta_mv,
        sigma_mv,
        mean_mv,
        yield_share: samples.iter().map(|s| s.trim_ok).sum::<f64>() / count,
        window_mv,
        in_window: samples.iter().filter(|s| s.vos_before_mv.abs() > window_mv).count(),
        cm_mean_mv,
        cm_sigma_mv,
    })
}

/// Samples expected beyond +-edge out of `count` for a zero-mean normal offset of this sigma.
pub fn expected_beyond(count: usize, sigma: f64, edge: f64) -> f64 {
    count as f64 * erfc(edge / (sigma * std::f64::consts::SQRT_2))
}

/// Abramowitz and Stegun 7.1.26, within 1.5e-7 absolute.
fn erfc(x: f64) -> f64 {
    if x < 0.0 {
        return 2.0 - erfc(-x);
    }
    let t = 1.0 / (1.0 + 0.327_591_1 * x);
    let poly = t * (0.254_829_592 + t * (-0.284_496_736 + t * (1.421_413_741 + t * (-1.453_152_027 + t * 1.061_405_429))));
    poly * (-x * x).exp()
}

/// The report's section on the 40 seeds. `schematic` is the netlist text that the sizing has just written.
pub fn section(path: &Path, schematic: &str, predictions: &[Prediction], vos_max_mv: &BTreeMap<String, f64>) -> Result<String> {
    let mut lines = vec!["## Trim over the row's 40 seeds".to_string(), String::new()];
    let text = match std::fs::read_to_string(path) {
        Ok(text) => text,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {
            lines.push(format!("No run is recorded in {}; `make trim-seeds` writes it.", path.display()));
            return Ok(lines.join("\n") + "\n");
        }
        Err(error) => return Err(error).with_context(|| format!("reading {}", path.display())),
    };
    let record = parse(&text).with_context(|| format!("{} is garbled", path.display()))?;
    if record.schematic_sha != sha256_hex(schematic) {
        lines.push(format!(
            "The run in {} is of another schematic (sha256 {}); `make views trim-seeds` records this one.",
            path.display(),
            record.schematic_sha
        ));
        return Ok(lines.join("\n") + "\n");
    }
    let mut figures = Vec::new();
    for prediction in predictions {
        let corner = &prediction.corner;
        let samples: Vec<Sample> = record.samples.iter().filter(|s| &s.corner == corner).cloned().collect();
        let vos_max = *vos_max_mv.get(corner).with_context(|| format!("no vos_max at {corner}"))?;
        let measured = corner_figures(&samples, vos_max).with_context(|| format!("{} at {corner}", path.display()))?;
        let window = FAULT_UNITS / 2.0 * prediction.delta_mv + vos_max;
        figures.push((prediction, measured, expected_beyond(samples.len(), prediction.sigma_mv, window)));
    }
    if let Some(stray) = record.samples.iter().find(|s| !predictions.iter().any(|p| p.corner == s.corner)) {
        bail!("{} holds a sample at {}, which the sizing does not predict", path.display(), stray.corner);
    }
    lines.push(format!(
        "The trim bench's successive-approximation search, run by `make trim-seeds` on this schematic with the seeds of the row trimmed_offset ({}). The step is the output step from code 15 to code 16. With the MSB group at 8 units the DAC covers 11.5 steps either way, so samples beyond 11.5 steps plus vos_max fail under that fault.",
        path.display()
    ));
    lines.push(String::new());
    lines.push("| Figure | tt | ss | ff |".into());
    lines.push("|---|---|---|---|".into());
    let row = |name: &str, cell: &dyn Fn(&(&Prediction, CornerFigures, f64)) -> String| {
        let cells: Vec<String> = figures.iter().map(cell).collect();
        format!("| {name} | {} |", cells.join(" | "))
    };
    lines.push(row("samples", &|f| f.1.samples.to_string()));
    lines.push(row("trim step predicted, mV", &|f| format!("{:.3}", f.0.delta_mv)));
    lines.push(row("trim step, mean of the samples, mV", &|f| format!("{:.3}", f.1.delta_mv)));
    lines.push(row("sigma of the untrimmed offset predicted, mV", &|f| format!("{:.2}", f.0.sigma_mv)));
    lines.push(row("sigma of the untrimmed offset in the samples, mV", &|f| format!("{:.2}", f.1.sigma_mv)));
    lines.push(row("mean of the untrimmed offset in the samples, mV", &|f| format!("{:+.2}", f.1.mean_mv)));
    lines.push(row("yield (trim_ok = 1)", &|f| format!("{:.3}", f.1.yield_share)));
    lines.push(row("MSB at 8 units: samples expected beyond 11.5 predicted steps + vos_max", &|f| format!("{:.2e}", f.2)));
    lines.push(row("MSB at 8 units: 11.5 measured steps + vos_max, mV", &|f| format!("{:.2}", f.1.window_mv)));
    lines.push(row("samples beyond it", &|f| f.1.in_window.to_string()));
    lines.push(row("sigma of cmc - vbn_ref predicted, mV", &|f| format!("{:.2}", f.0.sigma_cm_mv)));
    lines.push(row("sigma of cmc - vbn_ref in the samples, mV", &|f| format!("{:.2}", f.1.cm_sigma_mv)));
    lines.push(row("mean of cmc - vbn_ref in the samples, mV", &|f| format!("{:+.2}", f.1.cm_mean_mv)));
    Ok(lines.join("\n") + "\n")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample(vos: f64, delta: f64) -> Sample {
        Sample { corner: "tt".into(), vos_before_mv: vos, delta_mv: delta, trim_ok: 1.0, cm_error_mv: -vos }
    }

    #[test]
    fn erfc_matches_tabulated_values() {
        for (x, value) in [(0.0, 1.0), (0.5, 0.479_500_1), (1.0, 0.157_299_2), (2.0, 0.004_677_7), (-1.0, 1.842_700_8)] {
            assert!((erfc(x) - value).abs() < 2e-7, "erfc({x}) = {}", erfc(x));
        }
        assert!((expected_beyond(40, 1.0, 1.0) - 40.0 * 0.317_310_5).abs() < 1e-5);
    }

    #[test]
    fn window_counts_either_sign_just_past_its_edge() {
        // 11.5 steps of 0.3 mV plus 0.5 mV put the edge at 3.95 mV
        let samples = [sample(3.951, 0.3), sample(-3.951, 0.3), sample(3.949, 0.3), sample(-3.949, 0.3), sample(0.0, 0.3)];
        let figures = corner_figures(&samples, 0.5).unwrap();
        assert!((figures.window_mv - 3.95).abs() < 1e-12);
        assert_eq!(figures.in_window, 2);
    }

    #[test]
    fn sigma_is_of_the_sample() {
        let figures = corner_figures(&[sample(1.0, 0.3), sample(-1.0, 0.3), sample(3.0, 0.3)], 0.5).unwrap();
        assert!((figures.mean_mv - 1.0).abs() < 1e-12);
        assert!((figures.sigma_mv - 2.0).abs() < 1e-12);
        assert!((figures.cm_mean_mv + 1.0).abs() < 1e-12);
        assert!((figures.cm_sigma_mv - 2.0).abs() < 1e-12);
    }

    #[test]
    fn a_falling_step_or_a_single_sample_is_refused() {
        assert!(corner_figures(&[sample(1.0, -0.3), sample(0.0, 0.1)], 0.5).unwrap_err().to_string().contains("sound DAC"));
        assert!(corner_figures(&[sample(1.0, 0.3)], 0.5).is_err());
    }

    #[test]
    fn garbled_records_are_refused() {
        let sha = "a".repeat(64);
        let good = format!(
            "# Schematic views/fdota.spice sha256 {sha}.\ncorner,seed,vos_before_mv,delta_mv,code,vos_after_mv,trim_ok,cm_error_mv\ntt,1,0.2,0.31,15,0.06,1,-4.5\n"
        );
        let record = parse(&good).unwrap();
        assert_eq!(record.schematic_sha, sha);
        assert_eq!(
            record.samples,
            vec![Sample { corner: "tt".into(), vos_before_mv: 0.2, delta_mv: 0.31, trim_ok: 1.0, cm_error_mv: -4.5 }]
        );
        for (bad, says) in [
            (good.replace("# Schematic", "# Drawing"), "no line"),
            (good.replace(&sha, "xyz"), "garbled sha256"),
            (good.replace(",0.31,", ",0.3x,"), "not a number"),
            (good.replace(",0.31,", ",inf,"), "not finite"),
            (good.replace(",0.06,1,", ",0.06,0.5,"), "trim_ok"),
            (good.replace(",1,-4.5", ",1"), "cells"),
            (good.replace(",-4.5", ",-4.5mV"), "not a number"),
            (good.replace(",cm_error_mv", ",cm_mv"), "no column cm_error_mv"),
            (good.replace("delta_mv,", "step_mv,"), "no column delta_mv"),
            (good.lines().take(2).collect::<Vec<_>>().join("\n"), "no samples"),
        ] {
            let error = format!("{:#}", parse(&bad).unwrap_err());
            assert!(error.contains(says), "{says}: {error}");
        }
    }
}
