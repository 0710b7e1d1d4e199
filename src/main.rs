use std::path::{Path, PathBuf};
use std::process::ExitCode;

use anyhow::{Context, Result};
use clap::{Args, Parser, Subcommand};

use pattern_tiler::fdota::{block, cells, predict, report, schematic, sizing};
use pattern_tiler::kitmodels::KitModels;
use pattern_tiler::leaf::{Kit, Leaf, LeafCache, LeafKey};
use pattern_tiler::output::{self, Staged};
use pattern_tiler::placement::Placement;
use pattern_tiler::{array, capa, device, gdsout, lefout, mirror, pair, pattern, ring, ringcell, spice, trimseeds, units};

#[derive(Parser)]
#[command(name = "pattern-tiler", version, about = "Tiles matched analog layout for IHP SG13G2 from the kit's PCells")]
struct Cli {
    /// Folder of cached leaf cells
    #[arg(long, global = true, default_value = "build/cache")]
    cache: PathBuf,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// A matched pair in rows of ABBA over BAAB with end dummies and a body tie ring
    Pair(PairArgs),
    /// Current mirror groups in a two-dimensional common-centroid array with end dummies and body ties
    Mirror(MirrorArgs),
    /// Matched groups, each on its own drain, gate and source, in a common-centroid array with end dummies and ties
    Array(ArrayArgs),
    /// Matched cap_cmim capacitors in a two-row common-centroid array inside a ring of dummies on vss
    Capa(CapaArgs),
    /// A closed guard ring around a built cell: p+ on vss (psub) or n+ in an NWell on vdd (nwell)
    Ring(RingArgs),
    /// Sizes a block from gm/ID tables and writes its sizing report
    Size(SizeArgs),
    /// Sizes a block, builds its cells under OUT/cells and writes its placement description and netlist
    Block(SizeArgs),
}

#[derive(Args)]
struct MirrorArgs {
    /// Device model, sg13_hv_pmos or sg13_hv_nmos
    #[arg(long)]
    dev: String,
    /// Units of each output group, such as 1:2:4:8:16
    #[arg(long)]
    ratio: String,
    /// Units of a diode-connected reference group on the gate net
    #[arg(long = "ref", default_value_t = 0)]
    reference: usize,
    /// Width of one unit, such as 2u
    #[arg(long)]
    unit_w: String,
    /// Gate length, such as 2u
    #[arg(long)]
    l: String,
    /// Unit order; auto is the only one
    #[arg(long)]
    pattern: String,
    /// Dummy units at each end of every row
    #[arg(long, default_value_t = 1)]
    dummies: usize,
    /// Output folder; its name is the cell's name
    #[arg(short = 'o', long)]
    out: PathBuf,
}

#[derive(Args)]
struct ArrayArgs {
    /// Device model, sg13_hv_pmos or sg13_hv_nmos
    #[arg(long)]
    dev: String,
    /// One group as NAME:DRAIN:GATE:SOURCE:UNITS, such as m8:outp:vcn:sp:8; repeat for each group
    #[arg(long = "group", required = true)]
    groups: Vec<String>,
    /// A differential pair of drain or source nets as P:N, such as outp:outn; repeat for each pair
    #[arg(long = "pair")]
    pairs: Vec<String>,
    /// Width of one unit, such as 3.2u
    #[arg(long)]
    unit_w: String,
    /// Gate length, such as 0.5u
    #[arg(long)]
    l: String,
    /// Unit order; auto is the only one
    #[arg(long)]
    pattern: String,
    /// Dummy units at each end of every row
    #[arg(long, default_value_t = 1)]
    dummies: usize,
    /// Output folder; its name is the cell's name
    #[arg(short = 'o', long)]
    out: PathBuf,
}

#[derive(Args)]
struct CapaArgs {
    /// Device model, cap_cmim
    #[arg(long)]
    dev: String,
    /// Capacitance of one unit, such as 400f; a one-unit capacitor is drawn as two half units
    #[arg(long)]
    unit: String,
    /// Units of each capacitor, such as 1:1:1:1
    #[arg(long)]
    ratio: String,
    /// Output folder; its name is the cell's name
    #[arg(short = 'o', long)]
    out: PathBuf,
}

#[derive(Args)]
struct RingArgs {
    /// psub or nwell
    #[arg(long)]
    kind: String,
    /// Folder of the built cell to surround
    #[arg(long)]
    around: PathBuf,
    /// From the cell's extent to the ring, such as 1u; the kind's default is clean against any cell
    #[arg(long)]
    gap: Option<String>,
    /// Output folder; its name is the cell's name
    #[arg(short = 'o', long)]
    out: PathBuf,
}

#[derive(Args)]
struct SizeArgs {
    /// The block, fdota
    block: String,
    /// Design inputs
    #[arg(long)]
    spec: PathBuf,
    /// The specification's limits
    #[arg(long, default_value = "signoff/fdota.limits.toml")]
    limits: PathBuf,
    /// Folder of the gm/ID tables
    #[arg(long, default_value = "tables")]
    tables: PathBuf,
    /// The trim bench's 40 seeds per corner, as make trim-seeds records them
    #[arg(long, default_value = "doc/trim_seeds.csv")]
    trim_seeds: PathBuf,
    /// Output folder
    #[arg(short = 'o', long)]
    out: PathBuf,
}

#[derive(Args)]
struct PairArgs {
    /// Device model, such as sg13_hv_nmos
    #[arg(long)]
    dev: String,
    /// Width of one unit, such as 8u
    #[arg(long)]
    w: String,
    /// Gate length, such as 1u
    #[arg(long)]
    l: String,
    /// Units per side
    #[arg(long)]
    m: usize,
    /// Rows of units; each row above the first is the complement of the row below it (ABBA over BAAB)
    #[arg(long, default_value_t = 1)]
    rows: usize,
    /// Unit order of the first row, ABBA or BAAB
    #[arg(long)]
    pattern: String,
    /// Dummy units at each end of every row
    #[arg(long, default_value_t = 1)]
    dummies: usize,
    /// Output folder; its name is the cell's name
    #[arg(short = 'o', long)]
    out: PathBuf,
}

/// The cell takes the output folder's name, which must be a valid cell name.
fn cell_name(out: &Path) -> Result<String> {
    let (_, name) = output::check_target(out)?;
    let valid = name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') && !name.starts_with(|c: char| c.is_ascii_digit());
    anyhow::ensure!(valid, "the output folder's name '{name}' is not a valid cell name (letters, digits and _)");
    Ok(name)
}

fn run_pair(cache: &Path, args: &PairArgs, command: String) -> Result<()> {
    let device = device::lookup(&args.dev)?;
    let w = units::parse_length(&args.w).context("--w")?;
    let l = units::parse_length(&args.l).context("--l")?;
    device.check_size(w, l)?;
    pattern::pair_rows(&args.pattern, args.m, args.rows)?;
    let cell = cell_name(&args.out)?;

    let kit = Kit::from_env()?;
    let kit_version = kit.version.clone();
    let cache = LeafCache::new(cache, kit);
    let leaf = cache.get(&LeafKey::mos(&device, w, l))?;
    let spec = pair::PairSpec {
        cell: cell.clone(),
        device,
        w,
        l,
        m: args.m,
        rows: args.rows,
        pattern: args.pattern.clone(),
        dummies: args.dummies,
        nets: pair::PairNets::generic(),
        command,
        kit_version,
    };
    let placement = pair::build(&spec, &leaf)?;
    write_cell(&args.out, &placement, &leaf)
}

fn run_ring(args: &RingArgs, command: String) -> Result<()> {
    let kind = ring::Kind::parse(&args.kind)?;
    let gap = match &args.gap {
        Some(text) => units::parse_length(text).context("--gap")?,
        None => kind.default_gap(),
    };
    let cell = cell_name(&args.out)?;
    let inner = ringcell::read_built(&args.around)?;
    let spec = ringcell::RingSpec { cell, kind, gap, command };
    let placement = ringcell::build(&spec, &inner)?;

    let spice = format!("{}{}", inner.spice, spice::subcircuit(&placement));
    let lef = lefout::abstract_text(&ringcell::flattened(&placement, &inner))?;
    let gds = gdsout::library(&placement, &[], &inner.structs)?;
    write_views(&args.out, &placement, spice, lef, gds, &[])
}

fn run_mirror(cache: &Path, args: &MirrorArgs, command: String) -> Result<()> {
    let device = device::lookup(&args.dev)?;
    let w = units::parse_length(&args.unit_w).context("--unit-w")?;
    let l = units::parse_length(&args.l).context("--l")?;
    device.check_size(w, l)?;
    anyhow::ensure!(args.pattern == "auto", "unknown pattern '{}'; mirror places its groups with --pattern auto", args.pattern);
    let ratio = pattern::parse_ratio(&args.ratio)?;
    let cell = cell_name(&args.out)?;
    let mut spec = mirror::MirrorSpec {
        cell: cell.clone(),
        device,
        w,
        l,
        ratio,
        reference: args.reference,
        dummies: args.dummies,
        command,
        kit_version: String::new(),
    };
    mirror::check(&spec)?;

    let kit = Kit::from_env()?;
    spec.kit_version = kit.version.clone();
    let cache = LeafCache::new(cache, kit);
    let leaf = cache.get(&LeafKey::mos(&device, w, l))?;
    let placement = mirror::build(&spec, &leaf)?;
    write_cell(&args.out, &placement, &leaf)?;
    print!("{}", mirror::order_text(&placement));
    Ok(())
}

fn run_array(cache: &Path, args: &ArrayArgs, command: String) -> Result<()> {
    let device = device::lookup(&args.dev)?;
    let w = units::parse_length(&args.unit_w).context("--unit-w")?;
    let l = units::parse_length(&args.l).context("--l")?;
    device.check_size(w, l)?;
    anyhow::ensure!(args.pattern == "auto", "unknown pattern '{}'; array places its groups with --pattern auto", args.pattern);
    let groups = args.groups.iter().map(|text| array::parse_group(text)).collect::<Result<Vec<_>>>()?;
    let pairs = args.pairs.iter().map(|text| array::parse_pair(text)).collect::<Result<Vec<_>>>()?;
    let cell = cell_name(&args.out)?;
    let mut spec =
        array::ArraySpec { cell, device, w, l, groups, pairs, dummies: args.dummies, command, kit_version: String::new() };
    array::check(&spec)?;

    let kit = Kit::from_env()?;
    spec.kit_version = kit.version.clone();
    let cache = LeafCache::new(cache, kit);
    let leaf = cache.get(&LeafKey::mos(&device, w, l))?;
    let placement = array::build(&spec, &leaf)?;
    write_cell(&args.out, &placement, &leaf)?;
    print!("{}", mirror::order_text(&placement));
    Ok(())
}

fn run_capa(cache: &Path, args: &CapaArgs, command: String) -> Result<()> {
    anyhow::ensure!(args.dev == capa::MODEL, "unknown device '{}'; capa draws {}", args.dev, capa::MODEL);
    let unit_ff = units::parse_capacitance(&args.unit).context("--unit")?;
    let ratio = pattern::parse_ratio(&args.ratio)?;
    let cell = cell_name(&args.out)?;
    let models = KitModels::from_env()?;
    let groups = capa::groups(&models, unit_ff, &ratio)?;

    let kit = Kit::from_env()?;
    let spec = capa::CapaSpec { cell, unit_ff, ratio, command, kit_version: kit.version.clone() };
    let cache = LeafCache::new(cache, kit);
    let mut leaves = std::collections::BTreeMap::new();
    for side in groups.iter().map(|g| g.side) {
        leaves.insert(side, cache.get_cap(&LeafKey::cmim(side, side))?);
    }
    let built = capa::build(&spec, &groups, &leaves)?;
    let placement = &built.placement;
    let spice = spice::subcircuit(placement);
    let lef = lefout::abstract_with(placement, &built.plates)?;
    let cells: Vec<&gds21::GdsStruct> = leaves.values().map(|l| &l.cell).collect();
    let gds = gdsout::library(placement, &cells, &[])?;
    let report = capa::report(&spec, &groups, &models, placement);
    write_views(&args.out, placement, spice, lef, gds, &[("report.md", report.clone())])?;
    print!("{report}");
    Ok(())
}

/// The SPICE, LEF and GDS of a cell of one leaf.
fn cell_views(placement: &Placement, leaf: &Leaf) -> Result<(String, String, gds21::GdsLibrary)> {
    Ok((spice::subcircuit(placement), lefout::abstract_text(placement)?, gdsout::library(placement, &[&leaf.cell], &[])?))
}

fn write_cell(out: &Path, placement: &Placement, leaf: &Leaf) -> Result<()> {
    let (spice, lef, gds) = cell_views(placement, leaf)?;
    write_views(out, placement, spice, lef, gds, &[])
}

/// The views of one cell, written together or not at all.
fn write_views(
    out: &Path,
    placement: &Placement,
    spice: String,
    lef: String,
    gds: gds21::GdsLibrary,
    more: &[(&str, String)],
) -> Result<()> {
    let staged = Staged::new(out)?;
    write_into(&staged.dir, placement, spice, lef, gds, more)?;
    staged.commit()
}

/// The views of one cell into an existing folder.
fn write_into(
    folder: &Path,
    placement: &Placement,
    spice: String,
    lef: String,
    gds: gds21::GdsLibrary,
    more: &[(&str, String)],
) -> Result<()> {
    let cell = &placement.cell;
    let write = |file: &str, text: &str| -> Result<()> {
        let path = folder.join(file);
        std::fs::write(&path, text).with_context(|| format!("writing {}", path.display()))
    };
    for (file, text) in more {
        write(file, text)?;
    }
    write("placement.json", &(serde_json::to_string_pretty(placement)? + "\n"))?;
    write(&format!("{cell}.spice"), &spice)?;
    write(&format!("{cell}.lef"), &lef)?;
    let gds_path = folder.join(format!("{cell}.gds"));
    gds.save(&gds_path).map_err(|e| anyhow::anyhow!("writing {}: {e:?}", gds_path.display()))
}

/// The sizing, its report, and the block built from it.
struct Prepared {
    report: String,
    trim_dac_args: String,
    cmfb_caps_args: String,
    cells: Vec<block::BuiltCell>,
    description: block::BlockPlacement,
    netlist: String,
    devices: String,
}

fn prepare(cache: &Path, args: &SizeArgs, command: &str) -> Result<Prepared> {
    anyhow::ensure!(args.block == "fdota", "no block '{}'; the tiler builds fdota", args.block);
    output::check_target(&args.out)?;
    let (design, limits, tables) = sizing::load_inputs(&args.spec, &args.limits, &args.tables)?;
    let corners = sizing::CORNERS.iter().map(|name| limits.corner(name)).collect::<Result<Vec<_>>>()?;
    let models = KitModels::from_env()?;
    let sized = sizing::size(&design, &tables, &models)?;
    let predictions = predict::predictions(&sized.sizes, &design, &limits, &tables, &models)?;
    let schematic = schematic::schematic(&sized.sizes);

    let kit = Kit::from_env()?;
    let kit_version = kit.version.clone();
    let plans = cells::plan(&schematic, &sized.sizes, &models, command, &kit_version)?;
    let cache = LeafCache::new(cache, kit);
    let built = block::build_cells(&plans, &cache, &models)?;
    let description = block::describe(&schematic, &plans, &built, command, &kit_version)?;
    let texts = built.iter().map(|c| (c.placement.cell.clone(), c.spice.clone())).collect();
    let netlist = block::netlist(&description, &texts)?;
    let devices = block::devices_tsv(&description)?;

    let vos_max = corners.iter().map(|c| Ok((c.name.clone(), limits.param(c, "vos_max")? * 1e3))).collect::<Result<_>>()?;
    let seeds = trimseeds::section(&args.trim_seeds, &netlist, &predictions.corners, &vos_max)?;
    Ok(Prepared {
        report: report::report(&sized, &predictions, &schematic, &tables, command, &seeds),
        trim_dac_args: schematic::trim_dac_args(&sized.sizes) + "\n",
        cmfb_caps_args: schematic::cmfb_caps_args(&sized.sizes) + "\n",
        cells: built,
        description,
        netlist,
        devices,
    })
}

fn run_size(cache: &Path, args: &SizeArgs, command: String) -> Result<()> {
    let prepared = prepare(cache, args, &command)?;
    let staged = Staged::new(&args.out)?;
    staged.write("sizing.md", prepared.report)?;
    staged.write("trim_dac.args", prepared.trim_dac_args)?;
    staged.write("cmfb_caps.args", prepared.cmfb_caps_args)?;
    staged.commit()
}

fn run_block(cache: &Path, args: &SizeArgs, command: String) -> Result<()> {
    let prepared = prepare(cache, args, &command)?;
    let staged = Staged::new(&args.out)?;
    staged.write("sizing.md", prepared.report)?;
    staged.write("trim_dac.args", prepared.trim_dac_args)?;
    staged.write("cmfb_caps.args", prepared.cmfb_caps_args)?;
    let cells = staged.dir.join("cells");
    std::fs::create_dir(&cells).with_context(|| format!("creating {}", cells.display()))?;
    for cell in prepared.cells {
        let folder = cells.join(&cell.placement.cell);
        std::fs::create_dir(&folder).with_context(|| format!("creating {}", folder.display()))?;
        let more: Vec<(&str, String)> = cell.report.into_iter().map(|r| ("report.md", r)).collect();
        write_into(&folder, &cell.placement, cell.spice, cell.lef, cell.gds, &more)?;
        println!(
            "{}: {} x {} um",
            cell.placement.cell,
            cell.placement.bbox.width() as f64 / 1e3,
            cell.placement.bbox.height() as f64 / 1e3
        );
    }
    staged.write("placement.json", serde_json::to_string_pretty(&prepared.description)? + "\n")?;
    staged.write("fdota.spice", prepared.netlist)?;
    staged.write("devices.tsv", prepared.devices)?;
    staged.commit()
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let words: Vec<String> = std::env::args().skip(1).collect();
    let result = match &cli.command {
        Command::Pair(args) => run_pair(&cli.cache, args, format!("pattern-tiler {}", words.join(" "))),
        Command::Capa(args) => run_capa(&cli.cache, args, format!("pattern-tiler {}", words.join(" "))),
        Command::Mirror(args) => run_mirror(&cli.cache, args, format!("pattern-tiler {}", words.join(" "))),
        Command::Array(args) => run_array(&cli.cache, args, format!("pattern-tiler {}", words.join(" "))),
        Command::Ring(args) => run_ring(args, format!("pattern-tiler {}", words.join(" "))),
        Command::Size(args) => run_size(&cli.cache, args, format!("pattern-tiler {}", words.join(" "))),
        Command::Block(args) => run_block(&cli.cache, args, format!("pattern-tiler {}", words.join(" "))),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("pattern-tiler: {error:#}");
            ExitCode::FAILURE
        }
    }
}
