use std::path::Path;

use anyhow::{Context, Result};
use serde::Deserialize;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub pair: PairInput,
    pub bias: BiasInput,
    pub sources: SourceInput,
    pub sinks: SinkInput,
    pub cascodes: CascodeInput,
    pub cascode_bias: CascodeBiasInput,
    pub trim: TrimInput,
    pub cmfb: CmfbInput,
    pub replica: ReplicaInput,
    pub logic: LogicInput,
    pub estimates: Estimates,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PairInput {
    pub w: String,
    pub l: String,
    pub m: usize,
    pub current_ua: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct BiasInput {
    pub ibias_ua: f64,
    pub unit_ua: f64,
    pub l: String,
    pub gm_id: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SourceInput {
    pub current_ua: f64,
    pub unit_ua: f64,
    pub l: String,
    pub gm_id: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SinkInput {
    pub l: String,
    pub gm_id: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CascodeInput {
    pub l: String,
    pub gm_id_p: f64,
    pub gm_id_n: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CascodeBiasInput {
    pub l: String,
    pub margin_v: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TrimInput {
    pub bits: u32,
    pub delta_mv: f64,
    pub reference_ua: f64,
    pub unit_l: String,
    pub unit_gm_id: f64,
    pub switch: SizeInput,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CmfbInput {
    pub cap_ff: f64,
    pub switch_n: SizeInput,
    pub switch_p: SizeInput,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ReplicaInput {
    pub units: usize,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LogicInput {
    pub n: SizeInput,
    pub p: SizeInput,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SizeInput {
    pub w: String,
    pub l: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Estimates {
    pub body_p_v: f64,
    pub body_n_v: f64,
    pub body_pair_v: f64,
    pub wiring_ff: f64,
    pub fold_wiring_ff: f64,
    pub cascode_wiring_ff: f64,
    pub drain_share: f64,
    pub residual_share: f64,
    pub range_sigmas: f64,
}

impl Design {
    pub fn load(path: &Path) -> Result<Design> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading the design inputs {}", path.display()))?;
        Design::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Design> {
        toml::from_str(text).map_err(|e| anyhow::anyhow!("{}", e.message()))
    }
}
