//! Leaf devices drawn by the kit's SG13_dev PCells in KLayout, cached under build/cache.

use std::collections::BTreeMap;
use std::env;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, anyhow, bail};
use gds21::{GdsElement, GdsLibrary, GdsStruct};
use sha2::{Digest, Sha256};

use crate::device::Device;
use crate::geom::{Rect, bounding};
use crate::layers::{self, Layer};
use crate::units::format_length;

const DRAW_SCRIPT: &str = include_str!("../scripts/draw_pcell.py");

/// The process kit under $PDK_ROOT, with a fingerprint of its PCell code.
pub struct Kit {
    pub root: PathBuf,
    pub klayout_path: PathBuf,
    pub version: String,
}

impl Kit {
    pub fn from_env() -> Result<Kit> {
        let root = env::var_os("PDK_ROOT").ok_or_else(|| anyhow!("PDK_ROOT is not set; it must hold ihp-sg13g2"))?;
        Kit::at(&PathBuf::from(root).join("ihp-sg13g2"))
    }

    pub fn at(kit: &Path) -> Result<Kit> {
        let klayout_path = kit.join("libs.tech/klayout");
        let pcells = klayout_path.join("python/sg13g2_pycell_lib");
        if !pcells.is_dir() {
            bail!("the kit has no PCell library at {}", pcells.display());
        }
        let mut files = Vec::new();
        collect_files(&pcells, &mut files)?;
        files.sort();
        let mut hash = Sha256::new();
        for file in &files {
            hash.update(file.strip_prefix(&pcells).unwrap_or(file).to_string_lossy().as_bytes());
            hash.update(fs::read(file).with_context(|| format!("reading {}", file.display()))?);
        }
        Ok(Kit { root: kit.to_path_buf(), klayout_path, version: hex(&hash.finalize())[..16].to_string() })
    }

    /// The kit's technology LEF, which gives each routing layer's width and capacitance.
    pub fn tech_lef(&self) -> Result<String> {
        let path = self.root.join("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef");
        fs::read_to_string(&path).with_context(|| format!("reading the kit's {}", path.display()))
    }
}

fn collect_files(dir: &Path, found: &mut Vec<PathBuf>) -> Result<()> {
    for entry in fs::read_dir(dir).with_context(|| format!("reading {}", dir.display()))? {
        let path = entry?.path();
        if path.is_dir() {
            if path.file_name().is_some_and(|n| n != "__pycache__") {
                collect_files(&path, found)?;
            }
        } else if path.extension().is_some_and(|e| e == "py" || e == "json") {
            found.push(path);
        }
    }
    Ok(())
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

/// One transistor leaf: a device at one size, one gate finger.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct LeafKey {
    pub pcell: &'static str,
    pub params: BTreeMap<&'static str, String>,
}

impl LeafKey {
    pub fn mos(device: &Device, w: i32, l: i32) -> LeafKey {
        let mut params = BTreeMap::new();
        params.insert("w", format_length(w));
        params.insert("l", format_length(l));
        params.insert("ng", "1".to_string());
        LeafKey { pcell: device.pcell, params }
    }

    /// One cap_cmim of w by l.
    pub fn cmim(w: i32, l: i32) -> LeafKey {
        let mut params = BTreeMap::new();
        params.insert("w", format_length(w));
        params.insert("l", format_length(l));
        LeafKey { pcell: "cmim", params }
    }

    /// Cell name of the leaf in every GDS that places it.
    pub fn cell_name(&self) -> String {
        let mut name = self.pcell.to_string();
        for (key, value) in &self.params {
            name.push_str(&format!("_{key}{}", value.replace('.', "p")));
        }
        name
    }

    fn params_text(&self) -> String {
        self.params.iter().map(|(k, v)| format!("{k}={v}")).collect::<Vec<_>>().join(";")
    }
}

/// A cached leaf with the terminal shapes taken from the PCell's pin layers.
#[derive(Clone, Debug)]
pub struct Leaf {
    pub key: LeafKey,
    pub cell: GdsStruct,
    pub bbox: Rect,
    pub activ: Rect,
    pub gate: Rect,
    pub source: Rect,
    pub drain: Rect,
    pub thick_oxide: Option<Rect>,
    pub psd: Option<Rect>,
}

/// A cached cap_cmim: the MIM, the Metal5 bottom plate and the TopMetal1 top plate. The PCell draws no pin shapes
/// for it, so the plates are read from the drawing layers.
#[derive(Clone, Debug)]
pub struct CapLeaf {
    pub key: LeafKey,
    pub cell: GdsStruct,
    pub mim: Rect,
    pub bottom: Rect,
    pub top: Rect,
}

/// Cache folder and kit, shared by every leaf that a command draws.
pub struct LeafCache {
    pub folder: PathBuf,
    pub kit: Kit,
}

impl LeafCache {
    pub fn new(folder: &Path, kit: Kit) -> LeafCache {
        LeafCache { folder: folder.to_path_buf(), kit }
    }

    fn path_of(&self, key: &LeafKey) -> PathBuf {
        let mut hash = Sha256::new();
        hash.update(key.cell_name().as_bytes());
        hash.update(key.params_text().as_bytes());
        hash.update(self.kit.version.as_bytes());
        hash.update(DRAW_SCRIPT.as_bytes());
        let digest = hex(&hash.finalize());
        self.folder.join(format!("{}-{}.gds", key.cell_name(), &digest[..16]))
    }

    /// The leaf, drawn by KLayout unless the cache already holds it.
    pub fn get(&self, key: &LeafKey) -> Result<Leaf> {
        self.fetch(key, read_leaf)
    }

    pub fn get_cap(&self, key: &LeafKey) -> Result<CapLeaf> {
        self.fetch(key, read_cap_leaf)
    }

    fn fetch<T>(&self, key: &LeafKey, read: fn(&LeafKey, &Path) -> Result<T>) -> Result<T> {
        let path = self.path_of(key);
        if path.is_file() {
            return read(key, &path);
        }
        self.draw(key, &path, read)
    }

    /// Draws the leaf into the cache. A drawing that does not read as a leaf is not kept.
    fn draw<T>(&self, key: &LeafKey, path: &Path, read: fn(&LeafKey, &Path) -> Result<T>) -> Result<T> {
        let klayout = find_on_path("klayout").ok_or_else(|| anyhow!("klayout is not on PATH; it draws the kit's PCells"))?;
        fs::create_dir_all(&self.folder).with_context(|| format!("creating the leaf cache {}", self.folder.display()))?;
        let stem = format!(".drawing-{}-{}", std::process::id(), key.cell_name());
        let script = self.folder.join(format!("{stem}.py"));
        let partial = self.folder.join(format!("{stem}.gds"));
        // The kit's PCell library writes each preprocessed module under one fixed name in the temporary folder and
        // deletes it once loaded, so KLayouts started together delete each other's file and leave SG13_dev
        // unregistered. Each drawing therefore gets a temporary folder of its own.
        let scratch = self.folder.join(format!("{stem}.tmp"));
        fs::create_dir_all(&scratch).with_context(|| format!("creating {}", scratch.display()))?;
        fs::write(&script, DRAW_SCRIPT)?;
        let output = Command::new(klayout)
            .env("KLAYOUT_PATH", &self.kit.klayout_path)
            .env("TMPDIR", &scratch)
            .arg("-zz")
            .arg("-r")
            .arg(&script)
            .args(["-rd", &format!("pcell={}", key.pcell)])
            .args(["-rd", &format!("params={}", key.params_text())])
            .args(["-rd", &format!("cell={}", key.cell_name())])
            .arg("-rd")
            .arg(format!("out={}", partial.display()))
            .output();
        let _ = fs::remove_file(&script);
        let _ = fs::remove_dir_all(&scratch);
        let output = output.context("starting klayout")?;
        let said = String::from_utf8_lossy(&output.stderr);
        let said = said.lines().find(|l| l.starts_with("draw_pcell:")).unwrap_or("").trim_start_matches("draw_pcell: ");
        if !output.status.success() || !partial.is_file() {
            let _ = fs::remove_file(&partial);
            if said.is_empty() {
                bail!("klayout failed to draw {} ({})", key.cell_name(), output.status);
            }
            bail!("klayout failed to draw {}: {said}", key.cell_name());
        }
        let leaf = read(key, &partial);
        if leaf.is_ok() {
            fs::rename(&partial, path).with_context(|| format!("moving the leaf to {}", path.display()))?;
        } else {
            let _ = fs::remove_file(&partial);
        }
        leaf
    }
}

pub fn find_on_path(program: &str) -> Option<PathBuf> {
    let paths = env::var_os("PATH")?;
    env::split_paths(&paths).map(|dir| dir.join(program)).find(|candidate| is_executable(candidate))
}

fn is_executable(path: &Path) -> bool {
    use std::os::unix::fs::PermissionsExt;
    fs::metadata(path).map(|m| m.is_file() && m.permissions().mode() & 0o111 != 0).unwrap_or(false)
}

/// The bounding box of a boundary's or a path's points.
pub fn extent(points: &[gds21::GdsPoint]) -> Option<Rect> {
    let xs = points.iter().map(|p| p.x);
    let ys = points.iter().map(|p| p.y);
    Some(Rect::new(xs.clone().min()?, ys.clone().min()?, xs.max()?, ys.max()?))
}

/// The rectangle that a boundary draws, None for any other polygon.
fn rect_of(points: &[gds21::GdsPoint]) -> Option<Rect> {
    let r = extent(points)?;
    let corners_only = points.iter().all(|p| (p.x == r.x0 || p.x == r.x1) && (p.y == r.y0 || p.y == r.y1));
    corners_only.then_some(r)
}

fn shapes_on(cell: &GdsStruct, layer: Layer) -> Vec<Rect> {
    cell.elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsBoundary(b) if b.layer == layer.number && b.datatype == layer.datatype => rect_of(&b.xy),
            _ => None,
        })
        .collect()
}

fn leaf_cell(key: &LeafKey, path: &Path) -> Result<GdsStruct> {
    let name = key.cell_name();
    let library = GdsLibrary::load(path).map_err(|e| anyhow!("cannot read the leaf {}: {e:?}", path.display()))?;
    library
        .structs
        .into_iter()
        .find(|s| s.name == name)
        .ok_or_else(|| anyhow!("the leaf {} holds no cell {name}", path.display()))
}

pub fn read_cap_leaf(key: &LeafKey, path: &Path) -> Result<CapLeaf> {
    let cell = leaf_cell(key, path)?;
    let one = |layer: Layer| -> Result<Rect> {
        match shapes_on(&cell, layer).as_slice() {
            [rect] => Ok(*rect),
            found => bail!(
                "the PCell {} for {} draws {} rectangles on {}; one was expected",
                key.pcell,
                key.params_text(),
                found.len(),
                layer.name
            ),
        }
    };
    let (mim, bottom, top) = (one(layers::MIM)?, one(layers::METAL5)?, one(layers::TOPMETAL1)?);
    if !bottom.contains(&mim) || !bottom.contains(&top) {
        bail!("the PCell {} for {} does not draw the MIM and TopMetal1 inside its Metal5", key.pcell, key.params_text());
    }
    Ok(CapLeaf { key: key.clone(), cell, mim, bottom, top })
}

pub fn read_leaf(key: &LeafKey, path: &Path) -> Result<Leaf> {
    let cell = leaf_cell(key, path)?;
    let everything: Vec<Rect> = cell
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsBoundary(b) => extent(&b.xy),
            _ => None,
        })
        .collect();
    let bbox = bounding(&everything).ok_or_else(|| anyhow!("the PCell {} drew nothing for {}", key.pcell, key.params_text()))?;
    let activ = shapes_on(&cell, layers::ACTIV).into_iter().max_by_key(|r| r.area());
    let gates = shapes_on(&cell, layers::GATPOLY_PIN);
    let mut metal_pins = shapes_on(&cell, layers::METAL1_PIN);
    metal_pins.sort_by_key(|r| r.x0);
    let (Some(activ), [gate], [source, drain]) = (activ, gates.as_slice(), metal_pins.as_slice()) else {
        bail!(
            "the PCell {} for {} has {} gate pins and {} Metal1 pins; one gate and two Metal1 pins were expected",
            key.pcell,
            key.params_text(),
            gates.len(),
            metal_pins.len()
        );
    };
    let thick_oxide = bounding(&shapes_on(&cell, layers::THICKGATEOX));
    let psd = bounding(&shapes_on(&cell, layers::PSD));
    Ok(Leaf { key: key.clone(), bbox, activ, gate: *gate, source: *source, drain: *drain, thick_oxide, psd, cell })
}
