use std::path::{Path, PathBuf};
use std::process::ExitCode;

use anyhow::{Context, Result};
use clap::{Args, Parser, Subcommand};

use pattern_tiler::fdota::{block, cells, floorplan, predict, report, schematic, sizing};
use pattern_tiler::kitmodels::KitModels;
use pattern_tiler::leaf::{Kit, Leaf, LeafCache, LeafKey};
use pattern_tiler::output::{self, Staged};
use pattern_tiler::placement::Placement;
use pattern_tiler::views::CellViews;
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

/// The unit and the output of the commands that draw an array of one MOS unit.
#[derive(Args)]
struct UnitArgs {
    /// Device model, sg13_hv_pmos or sg13_hv_nmos
    #[arg(long)]
    dev: String,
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
struct MirrorArgs {
    /// Units of each output group, such as 1:2:4:8:16
    #[arg(long)]
    ratio: String,
    /// Units of a diode-connected reference group on the gate net
    #[arg(long = "ref", default_value_t = 0)]
    reference: usize,
    #[command(flatten)]
    unit: UnitArgs,
}

#[derive(Args)]
struct ArrayArgs {
    /// One group as NAME:DRAIN:GATE:SOURCE:UNITS, such as m8:outp:vcn:sp:8; repeat for each group
    #[arg(long = "group", required = true)]
    groups: Vec<String>,
    /// A differential pair of drain or source nets as P:N, such as outp:outn; repeat for each pair
    #[arg(long = "pair")]
    pairs: Vec<String>,
    #[command(flatten)]
    unit: UnitArgs,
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
    CellViews::of_leaf(pair::build(&spec, &leaf)?, &leaf)?.write(&args.out)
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

    let views = CellViews {
        spice: format!("{}{}", inner.spice, spice::subcircuit(&placement)),
        lef: lefout::abstract_text(&ringcell::flattened(&placement, &inner))?,
        gds: gdsout::library(&placement, &[], &inner.structs)?,
        report: None,
        placement,
    };
    views.write(&args.out)
}

/// The device, W, L and cell name of an array of one unit, refused before the kit is read.
fn unit_of(args: &UnitArgs, command: &str) -> Result<(device::Device, i32, i32, String)> {
    let device = device::lookup(&args.dev)?;
    let w = units::parse_length(&args.unit_w).context("--unit-w")?;
    let l = units::parse_length(&args.l).context("--l")?;
    device.check_size(w, l)?;
    anyhow::ensure!(
        args.pattern == "auto",
        "unknown pattern '{}'; {command} places its groups with --pattern auto",
        args.pattern
    );
    Ok((device, w, l, cell_name(&args.out)?))
}

/// Draws an array of one unit from the kit's leaf, writes its views and prints its order.
fn draw_array(
    cache: &Path,
    args: &UnitArgs,
    (device, w, l): (device::Device, i32, i32),
    build: impl FnOnce(&Leaf, String) -> Result<Placement>,
) -> Result<()> {
    let kit = Kit::from_env()?;
    let kit_version = kit.version.clone();
    let cache = LeafCache::new(cache, kit);
    let leaf = cache.get(&LeafKey::mos(&device, w, l))?;
    let placement = build(&leaf, kit_version)?;
    let order = mirror::order_text(&placement);
    CellViews::of_leaf(placement, &leaf)?.write(&args.out)?;
    print!("{order}");
    Ok(())
}

fn run_mirror(cache: &Path, args: &MirrorArgs, command: String) -> Result<()> {
    let (device, w, l, cell) = unit_of(&args.unit, "mirror")?;
    let ratio = pattern::parse_ratio(&args.ratio)?;
    let mut spec = mirror::MirrorSpec {
        cell,
        device,
        w,
        l,
        ratio,
        reference: args.reference,
        dummies: args.unit.dummies,
        command,
        kit_version: String::new(),
    };
    mirror::check(&spec)?;
    draw_array(cache, &args.unit, (device, w, l), |leaf, kit_version| {
        spec.kit_version = kit_version;
        mirror::build(&spec, leaf)
    })
}

fn run_array(cache: &Path, args: &ArrayArgs, command: String) -> Result<()> {
    let (device, w, l, cell) = unit_of(&args.unit, "array")?;
    let groups = args.groups.iter().map(|text| array::parse_group(text)).collect::<Result<Vec<_>>>()?;
    let pairs = args.pairs.iter().map(|text| array::parse_pair(text)).collect::<Result<Vec<_>>>()?;
    let dummies = args.unit.dummies;
    let mut spec = array::ArraySpec { cell, device, w, l, groups, pairs, dummies, command, kit_version: String::new() };
    array::check(&spec)?;
    draw_array(cache, &args.unit, (device, w, l), |leaf, kit_version| {
        spec.kit_version = kit_version;
        array::build(&spec, leaf)
    })
}

fn run_capa(cache: &Path, args: &CapaArgs, command: String) -> Result<()> {
    anyhow::ensure!(args.dev == capa::MODEL, "unknown device '{}'; capa draws {}", args.dev, capa::MODEL);
    let unit_ff = units::parse_capacitance(&args.unit).context("--unit")?;
    let ratio = pattern::parse_ratio(&args.ratio)?;
    let cell = cell_name(&args.out)?;
    let models = KitModels::from_env()?;
    capa::groups(&models, unit_ff, &ratio)?;

    let kit = Kit::from_env()?;
    let spec = capa::CapaSpec { cell, unit_ff, ratio, command, kit_version: kit.version.clone() };
    let views = CellViews::capa(&spec, &LeafCache::new(cache, kit), &models)?;
    let report = views.report.clone().unwrap_or_default();
    views.write(&args.out)?;
    print!("{report}");
    Ok(())
}

/// The sizing, its report, and the block built from it.
struct Prepared {
    report: String,
    trim_dac_args: String,
    cmfb_caps_args: String,
    plans: Vec<cells::CellPlan>,
    cache: LeafCache,
    wiring: floorplan::Wiring,
    cells: Vec<CellViews>,
    description: block::BlockPlacement,
    netlist: String,
    devices: String,
}

impl Prepared {
    /// The sizing's own files: its report and the arguments of the commands that draw the DAC and the capacitors.
    fn write_sizing(&self, staged: &Staged) -> Result<()> {
        staged.write("sizing.md", &self.report)?;
        staged.write("trim_dac.args", &self.trim_dac_args)?;
        staged.write("cmfb_caps.args", &self.cmfb_caps_args)?;
        Ok(())
    }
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
        plans,
        cache,
        wiring: floorplan::Wiring {
            output_ff: design.estimates.wiring_ff,
            fold_ff: design.estimates.fold_wiring_ff,
            cascode_ff: design.estimates.cascode_wiring_ff,
        },
        cells: built,
        description,
        netlist,
        devices,
    })
}

fn run_size(cache: &Path, args: &SizeArgs, command: String) -> Result<()> {
    let prepared = prepare(cache, args, &command)?;
    let staged = Staged::new(&args.out)?;
    prepared.write_sizing(&staged)?;
    staged.commit()
}

fn run_block(cache: &Path, args: &SizeArgs, command: String) -> Result<()> {
    let mut prepared = prepare(cache, args, &command)?;
    let tech = prepared.cache.kit.tech_lef()?;
    let placed =
        floorplan::place(&mut prepared.description, &prepared.plans, &prepared.cells, &prepared.cache, &tech, &prepared.wiring)?;
    let bbox = placed.floorplan.bbox;
    prepared.description.floorplan = Some(placed.floorplan);
    let staged = Staged::new(&args.out)?;
    prepared.write_sizing(&staged)?;
    let cells = staged.dir.join("cells");
    std::fs::create_dir(&cells).with_context(|| format!("creating {}", cells.display()))?;
    for cell in prepared.cells {
        let (name, bbox) = (cell.placement.cell.clone(), cell.placement.bbox);
        let folder = cells.join(&name);
        std::fs::create_dir(&folder).with_context(|| format!("creating {}", folder.display()))?;
        cell.write_into(&folder)?;
        println!("{name}: {} x {} um", bbox.width() as f64 / 1e3, bbox.height() as f64 / 1e3);
    }
    staged.write("placement.json", serde_json::to_string_pretty(&prepared.description)? + "\n")?;
    staged.write("fdota.spice", prepared.netlist)?;
    staged.write("devices.tsv", prepared.devices)?;
    staged.write("fdota.lef", placed.lef)?;
    staged.write("floorplan.md", placed.report)?;
    let gds = staged.dir.join("fdota.gds");
    placed.gds.save(&gds).map_err(|e| anyhow::anyhow!("writing {}: {e:?}", gds.display()))?;
    println!("fdota: {} x {} um", bbox.width() as f64 / 1e3, bbox.height() as f64 / 1e3);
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
