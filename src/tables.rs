//! The gm/ID tables in tables/, one per device and corner, read back for sizing.

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};

pub const COLUMNS: [&str; 9] = [
    "l_um",
    "vgs_v",
    "id_w_ua_um",
    "gm_id_per_v",
    "gds_id_per_v",
    "cgg_w_ff_um",
    "vdsat_v",
    "svg_flicker_wl_v2um2_hz",
    "gamma_thermal",
];

/// One bias point of a device, W-normalised, magnitudes for PMOS.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub vgs: f64,
    pub id_w: f64,  // uA/um
    pub gm_id: f64, // 1/V
    pub gds_id: f64,
    pub cgg_w: f64, // fF/um
    pub vdsat: f64,
    pub svg_flicker_wl: f64, // V^2/Hz um^2 at 10 kHz
    pub gamma: f64,
}

impl Point {
    fn blend(a: &Point, b: &Point, f: f64) -> Point {
        let mix = |x: f64, y: f64| x + f * (y - x);
        Point {
            vgs: mix(a.vgs, b.vgs),
            id_w: mix(a.id_w, b.id_w),
            gm_id: mix(a.gm_id, b.gm_id),
            gds_id: mix(a.gds_id, b.gds_id),
            cgg_w: mix(a.cgg_w, b.cgg_w),
            vdsat: mix(a.vdsat, b.vdsat),
            svg_flicker_wl: mix(a.svg_flicker_wl, b.svg_flicker_wl),
            gamma: mix(a.gamma, b.gamma),
        }
    }
}

#[derive(Debug)]
pub struct Table {
    pub conditions: Option<(f64, f64)>, // temperature and supply, from the comment line
    sweeps: BTreeMap<i32, Vec<Point>>,  // by L in nm, rising VGS
}

/// "# tt: mos_tt, 27 C, supply 3.3 V, ..." gives (27, 3.3).
fn conditions(line: &str) -> Option<(f64, f64)> {
    let parts: Vec<&str> = line.split(", ").collect();
    let temp = parts.get(1)?.strip_suffix(" C")?.parse().ok()?;
    let supply = parts.get(2)?.strip_prefix("supply ")?.strip_suffix(" V")?.parse().ok()?;
    Some((temp, supply))
}

impl Table {
    pub fn load(folder: &Path, model: &str, corner: &str) -> Result<Table> {
        let path = folder.join(format!("{model}_{corner}.csv"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading the gm/ID table {}", path.display()))?;
        Table::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Table> {
        let found = text.lines().filter(|line| line.starts_with('#')).find_map(conditions);
        let mut lines = text.lines().enumerate().filter(|(_, line)| !line.starts_with('#') && !line.trim().is_empty());
        let Some((_, header)) = lines.next() else { bail!("the table is empty") };
        let names: Vec<&str> = header.split(',').map(str::trim).collect();
        if names != COLUMNS {
            bail!("the header is '{header}', expected '{}'", COLUMNS.join(","));
        }
        let mut sweeps: BTreeMap<i32, Vec<Point>> = BTreeMap::new();
        for (index, line) in lines {
            let values: Vec<f64> = line
                .split(',')
                .map(|field| field.trim().parse::<f64>())
                .collect::<Result<_, _>>()
                .map_err(|_| anyhow::anyhow!("line {}: '{line}' is not a row of numbers", index + 1))?;
            if values.len() != COLUMNS.len() || values.iter().any(|v| !v.is_finite()) {
                bail!("line {}: '{line}' does not hold {} numbers", index + 1, COLUMNS.len());
            }
            let l = (values[0] * 1000.0).round() as i32;
            let point = Point {
                vgs: values[1],
                id_w: values[2],
                gm_id: values[3],
                gds_id: values[4],
                cgg_w: values[5],
                vdsat: values[6],
                svg_flicker_wl: values[7],
                gamma: values[8],
            };
            let sweep = sweeps.entry(l).or_default();
            if let Some(last) = sweep.last()
                && (point.vgs <= last.vgs || point.id_w <= last.id_w)
            {
                bail!("line {}: VGS and ID/W must rise along each L", index + 1);
            }
            sweep.push(point);
        }
        if sweeps.values().any(|sweep| sweep.len() < 2) || sweeps.is_empty() {
            bail!("every L needs at least two rows");
        }
        Ok(Table { conditions: found, sweeps })
    }

    pub fn lengths(&self) -> Vec<i32> {
        self.sweeps.keys().copied().collect()
    }

    fn sweep(&self, l: i32) -> Result<&Vec<Point>> {
        self.sweeps.get(&l).with_context(|| {
            let lengths: Vec<String> = self.lengths().iter().map(|l| crate::units::format_length(*l)).collect();
            format!("L of {} is not in the table, which holds {}", crate::units::format_length(l), lengths.join(", "))
        })
    }

    /// The bias point at a current density, interpolated in VGS.
    pub fn at_density(&self, l: i32, id_w: f64) -> Result<Point> {
        let sweep = self.sweep(l)?;
        let (first, last) = (sweep[0].id_w, sweep[sweep.len() - 1].id_w);
        if !(id_w >= first && id_w <= last) {
            bail!(
                "ID/W of {id_w:.4} uA/um at L {} is outside the table ({first:.3e} to {last:.3e})",
                crate::units::format_length(l)
            );
        }
        let i = sweep.partition_point(|p| p.id_w < id_w).max(1);
        let (a, b) = (&sweep[i - 1], &sweep[i]);
        Ok(Point::blend(a, b, (id_w - a.id_w) / (b.id_w - a.id_w)))
    }

    /// The bias point at |VGS|.
    pub fn at_vgs(&self, l: i32, vgs: f64) -> Result<Point> {
        let sweep = self.sweep(l)?;
        let (first, last) = (sweep[0].vgs, sweep[sweep.len() - 1].vgs);
        if !(vgs >= first && vgs <= last) {
            bail!("VGS of {vgs:.3} V at L {} is outside the table ({first} to {last} V)", crate::units::format_length(l));
        }
        let i = sweep.partition_point(|p| p.vgs < vgs).max(1);
        let (a, b) = (&sweep[i - 1], &sweep[i]);
        Ok(Point::blend(a, b, (vgs - a.vgs) / (b.vgs - a.vgs)))
    }

    /// d ln(ID) / d ln(L) at a fixed |VGS|, between the lengths either side of l, or between l and its one
    /// neighbour at either end of the table.
    pub fn length_slope(&self, l: i32, vgs: f64) -> Result<f64> {
        self.sweep(l)?;
        let lengths = self.lengths();
        let index = lengths.iter().position(|&x| x == l).unwrap_or(0);
        if lengths.len() < 2 {
            bail!("the slope against L needs two lengths in the table");
        }
        let below = lengths[index.saturating_sub(1)];
        let above = lengths[(index + 1).min(lengths.len() - 1)];
        let current = |length: i32| -> Result<f64> {
            self.at_vgs(length, vgs).map(|point| point.id_w).with_context(|| "the slope of ID against L")
        };
        Ok((current(above)?.ln() - current(below)?.ln()) / ((above as f64).ln() - (below as f64).ln()))
    }

    /// The strong-inversion bias point where gm/ID has fallen to the value asked.
    pub fn at_gm_id(&self, l: i32, gm_id: f64) -> Result<Point> {
        let sweep = self.sweep(l)?;
        let peak = sweep.iter().enumerate().max_by(|a, b| a.1.gm_id.total_cmp(&b.1.gm_id)).map(|(i, _)| i).unwrap_or(0);
        for i in peak + 1..sweep.len() {
            let (a, b) = (&sweep[i - 1], &sweep[i]);
            if a.gm_id >= gm_id && b.gm_id < gm_id {
                return Ok(Point::blend(a, b, (a.gm_id - gm_id) / (a.gm_id - b.gm_id)));
            }
        }
        bail!(
            "gm/ID of {gm_id} at L {} is outside the table ({:.2} to {:.2})",
            crate::units::format_length(l),
            sweep[sweep.len() - 1].gm_id,
            sweep[peak].gm_id
        )
    }
}

/// The six tables: both devices at every corner that the specification names.
pub struct Tables {
    tables: BTreeMap<(String, String), Table>,
}

impl Tables {
    /// Every model at every corner, each made at its corner's temperature and supply.
    pub fn load(folder: &Path, models: &[&str], corners: &[&crate::limits::Corner]) -> Result<Tables> {
        let mut tables = BTreeMap::new();
        for model in models {
            for spec in corners {
                let corner = spec.name.as_str();
                let table = Table::load(folder, model, corner)?;
                let made =
                    table.conditions.with_context(|| format!("{model}_{corner}.csv does not say its temperature and supply"))?;
                if (made.0 - spec.temp).abs() > 1e-9 || (made.1 - spec.vdd).abs() > 1e-9 {
                    bail!(
                        "{model}_{corner}.csv was made at {} C and {} V, while the specification's {corner} is {} C and {} V",
                        made.0,
                        made.1,
                        spec.temp,
                        spec.vdd
                    );
                }
                tables.insert((model.to_string(), corner.to_string()), table);
            }
        }
        Ok(Tables { tables })
    }

    pub fn get(&self, model: &str, corner: &str) -> &Table {
        &self.tables[&(model.to_string(), corner.to_string())]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = "# test table\n\
        # tt: mos_tt, 27 C, supply 3.3 V, |vds| 1.65 V\n\
        l_um,vgs_v,id_w_ua_um,gm_id_per_v,gds_id_per_v,cgg_w_ff_um,vdsat_v,svg_flicker_wl_v2um2_hz,gamma_thermal\n\
        1,0.5,0.1,25,0.2,2,0.1,1e-9,0.7\n\
        1,0.7,1,15,0.1,3,0.15,2e-9,0.8\n\
        1,0.9,4,8,0.05,3.5,0.25,3e-9,0.9\n";

    #[test]
    fn density_interpolates_between_rows() {
        let table = Table::parse(SMALL).unwrap();
        let point = table.at_density(1000, 0.55).unwrap();
        assert!((point.vgs - 0.6).abs() < 1e-9);
        assert!((point.gm_id - 20.0).abs() < 1e-9);
    }

    #[test]
    fn conditions_are_read_from_the_comment() {
        assert_eq!(Table::parse(SMALL).unwrap().conditions, Some((27.0, 3.3)));
        assert_eq!(conditions("# ff: mos_ff, -40 C, supply 3.6 V, |vds| 1.8 V"), Some((-40.0, 3.6)));
        assert_eq!(conditions("# test table"), None);
    }

    #[test]
    fn gm_id_is_found_on_the_strong_side() {
        let table = Table::parse(SMALL).unwrap();
        let point = table.at_gm_id(1000, 11.5).unwrap();
        assert!((point.vgs - 0.8).abs() < 1e-9, "{point:?}");
    }

    #[test]
    fn out_of_range_is_refused() {
        let table = Table::parse(SMALL).unwrap();
        assert!(table.at_density(1000, 5.0).unwrap_err().to_string().contains("outside"));
        assert!(table.at_density(1000, 0.05).is_err());
        assert!(table.at_gm_id(1000, 30.0).is_err());
        assert!(table.at_vgs(1000, 1.2).is_err());
        assert!(table.at_density(2000, 1.0).unwrap_err().to_string().contains("not in the table"));
    }

    #[test]
    fn the_slope_against_l_is_central_inside_and_one_sided_at_the_ends() {
        // ID/W at 0.6 V: 1 at L = 1u, 0.5 at 2u, 0.2 at 4u
        let rows = |l: f64, scale: f64| {
            format!("{l},0.5,{},20,0.1,2,0.1,1e-9,0.7\n{l},0.7,{},10,0.1,2,0.1,1e-9,0.7\n", 0.5 * scale, 1.5 * scale)
        };
        let text = format!(
            "{}{}{}{}",
            SMALL.lines().take(3).collect::<Vec<_>>().join("\n") + "\n",
            rows(1.0, 1.0),
            rows(2.0, 0.5),
            rows(4.0, 0.2)
        );
        let table = Table::parse(&text).unwrap();
        let close = |a: f64, b: f64| (a - b).abs() < 1e-9;
        assert!(close(table.length_slope(2000, 0.6).unwrap(), 0.2f64.ln() / 4f64.ln()));
        assert!(close(table.length_slope(1000, 0.6).unwrap(), 0.5f64.ln() / 2f64.ln()));
        assert!(close(table.length_slope(4000, 0.6).unwrap(), 0.4f64.ln() / 2f64.ln()));
        assert!(table.length_slope(3000, 0.6).is_err());
        assert!(table.length_slope(2000, 0.9).is_err());
        assert!(Table::parse(SMALL).unwrap().length_slope(1000, 0.6).is_err());
    }

    #[test]
    fn garbled_tables_are_refused() {
        assert!(Table::parse("").is_err());
        assert!(Table::parse("l_um,vgs_v\n1,0.5\n").is_err());
        let garbled = SMALL.replace("0.7,1,15", "0.7,x,15");
        assert!(Table::parse(&garbled).unwrap_err().to_string().contains("not a row of numbers"));
        let short = SMALL.replace(",0.8\n", "\n");
        assert!(Table::parse(&short).is_err());
        let falling = SMALL.replace("1,0.9,4,", "1,0.6,4,");
        assert!(Table::parse(&falling).is_err());
    }
}
