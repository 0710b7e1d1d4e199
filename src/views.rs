//! A cell's views from its placement description: SPICE, LEF and GDS, with the capacitor array's report, written
//! together or not at all.

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, anyhow};

use crate::capa::{self, CapaSpec};
use crate::kitmodels::KitModels;
use crate::leaf::{Leaf, LeafCache, LeafKey};
use crate::output::Staged;
use crate::placement::Placement;
use crate::{gdsout, lefout, spice};

pub struct CellViews {
    pub placement: Placement,
    pub spice: String,
    pub lef: String,
    pub gds: gds21::GdsLibrary,
    pub report: Option<String>,
}

impl CellViews {
    /// A cell of one MOS leaf.
    pub fn of_leaf(placement: Placement, leaf: &Leaf) -> Result<CellViews> {
        Ok(CellViews {
            spice: spice::subcircuit(&placement),
            lef: lefout::abstract_text(&placement)?,
            gds: gdsout::library(&placement, &[&leaf.cell], &[])?,
            report: None,
            placement,
        })
    }

    /// The capacitor array of a spec, drawn from the kit's cap_cmim leaves.
    pub fn capa(spec: &CapaSpec, cache: &LeafCache, models: &KitModels) -> Result<CellViews> {
        let groups = capa::groups(models, spec.unit_ff, &spec.ratio)?;
        let mut leaves = BTreeMap::new();
        for side in groups.iter().map(|g| g.side) {
            leaves.insert(side, cache.get_cap(&LeafKey::cmim(side, side))?);
        }
        let built = capa::build(spec, &groups, &leaves)?;
        let placement = built.placement;
        let cells: Vec<&gds21::GdsStruct> = leaves.values().map(|l| &l.cell).collect();
        Ok(CellViews {
            spice: spice::subcircuit(&placement),
            lef: lefout::abstract_with(&placement, &built.plates)?,
            gds: gdsout::library(&placement, &cells, &[])?,
            report: Some(capa::report(spec, &groups, models, &placement)),
            placement,
        })
    }

    /// Replaces the folder `out` with the views.
    pub fn write(self, out: &Path) -> Result<()> {
        let staged = Staged::new(out)?;
        self.write_into(&staged.dir)?;
        staged.commit()
    }

    /// The views into an existing folder.
    pub fn write_into(self, folder: &Path) -> Result<()> {
        let cell = &self.placement.cell;
        let write = |file: &str, text: &str| -> Result<()> {
            let path = folder.join(file);
            std::fs::write(&path, text).with_context(|| format!("writing {}", path.display()))
        };
        if let Some(report) = &self.report {
            write("report.md", report)?;
        }
        write("placement.json", &(serde_json::to_string_pretty(&self.placement)? + "\n"))?;
        write(&format!("{cell}.spice"), &self.spice)?;
        write(&format!("{cell}.lef"), &self.lef)?;
        let gds_path = folder.join(format!("{cell}.gds"));
        self.gds.save(&gds_path).map_err(|e| anyhow!("writing {}: {e:?}", gds_path.display()))
    }
}
