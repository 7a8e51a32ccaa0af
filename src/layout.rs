// Layout command

use crate::frame::Frame;
use crate::geom::{CellLayout, Groups, PinDef, Rect, Shape};
use crate::netlist::{self, Kind};
use crate::place;
use crate::route::{self, Placed};
use crate::{gds_out, lef_out, section, source, tech};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

pub struct Options {
    pub cell: String,
    pub sites: Option<i64>,
    pub source: Option<PathBuf>,
    pub library: PathBuf,
    pub rules: PathBuf,
    pub template: PathBuf,
    pub out: PathBuf,
}

pub fn options(args: &[String]) -> Result<Options, String> {
    let mut options = Options {
        cell: String::new(),
        sites: None,
        source: None,
        library: PathBuf::from("cells"),
        rules: PathBuf::from("tech/sg13g2_rules.toml"),
        template: PathBuf::from("tech/sg13g2_template.toml"),
        out: PathBuf::from("build"),
    };
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = |name: &str| words.next().cloned().ok_or_else(|| format!("layout: {name} needs a value"));
        match word.as_str() {
            "--sites" => options.sites = Some(value("--sites")?.parse().map_err(|_| "layout: --sites takes a whole number".to_string())?),
            "--source" => options.source = Some(PathBuf::from(value("--source")?)),
            "--library" => options.library = PathBuf::from(value("--library")?),
            "--rules" => options.rules = PathBuf::from(value("--rules")?),
            "--template" => options.template = PathBuf::from(value("--template")?),
            "--out" => options.out = PathBuf::from(value("--out")?),
            other if other.starts_with('-') => return Err(format!("layout: unknown option {other}")),
            other if options.cell.is_empty() => options.cell = other.to_string(),
            other => return Err(format!("layout: unexpected argument {other}")),
        }
    }
    if options.cell.is_empty() {
        return Err("layout: name a cell".into());
    }
    Ok(options)
}

pub fn run(args: &[String]) -> Result<(), String> {
    let options = options(args)?;
    let cell = options.cell.clone();
    let gds = options.out.join("gds").join(format!("{cell}.gds"));
    let lef = options.out.join("lef").join(format!("{cell}.lef"));
    let folder = options.out.join("layout").join(&cell);

    // remove earlier output first, so that a failure leaves none behind
    for path in [&gds, &lef] {
        if path.exists() {
            std::fs::remove_file(path).map_err(|error| format!("cannot remove {}: {error}", path.display()))?;
        }
    }
    let _ = std::fs::remove_dir_all(&folder);

    match build(&options, &folder) {
        Ok(layout) => {
            gds_out::write_gds(&layout.0, &layout.1, &gds)?;
            lef_out::write_lef(&layout.0, &layout.1, &lef)?;
            eprintln!("layout {cell}: wrote {} and {}", gds.display(), lef.display());
            Ok(())
        }
        Err(message) => {
            for path in [&gds, &lef] {
                let _ = std::fs::remove_file(path);
            }
            Err(format!("layout {cell}: {message}"))
        }
    }
}

/// The inputs of one cell's layout.
pub struct Inputs {
    pub template: tech::Template,
    pub frame: Frame,
    pub subckt: netlist::Subckt,
    pub source: source::LayoutSource,
}

pub fn inputs(options: &Options) -> Result<Inputs, String> {
    let cell = &options.cell;
    let template = tech::load_template(&options.template)?;
    let rules = tech::load_rules(&options.rules)?;
    let cell_folder = options.library.join(cell);
    let subckt = netlist::read(&cell_folder.join(format!("{cell}.cdl")), cell)?;
    let source_path = options.source.clone().unwrap_or_else(|| cell_folder.join("layout.toml"));
    let source = source::read(&source_path)?;
    if &source.cell != cell {
        return Err(format!("{} describes {}, not {cell}", source_path.display(), source.cell));
    }
    let length = subckt.devices.iter().map(|device| device.length).max().unwrap_or(0);
    let frame = Frame::new(&template, &rules, length)?;
    check_devices(&subckt, &frame)?;
    Ok(Inputs { template, frame, subckt, source })
}

fn build(options: &Options, folder: &Path) -> Result<(CellLayout, tech::Template), String> {
    let inputs = inputs(options)?;
    let sites = options.sites.unwrap_or(inputs.source.sites);
    let outcome = lay_out(&inputs, sites, folder);
    write_outcome(folder, sites, &outcome)?;
    let layout = outcome.map_err(|failure| failure.message)?;
    Ok((layout, inputs.template))
}

/// Status of one layout for `explore`: routed, unsatisfiable, undecided or error, with the failing section or stage
/// and the nets of its core.
fn write_outcome(folder: &Path, sites: i64, outcome: &Result<CellLayout, section::Failure>) -> Result<(), String> {
    let (status, section, core, message) = match outcome {
        Ok(_) => ("routed", None, Vec::new(), String::new()),
        Err(failure) => {
            let status = match failure.status {
                section::Status::Unsatisfiable => "unsatisfiable",
                section::Status::Undecided => "undecided",
                section::Status::Error => "error",
            };
            (status, failure.section.clone(), failure.core.clone(), failure.message.clone())
        }
    };
    let text = serde_json::json!({ "status": status, "sites": sites, "section": section, "core": core, "message": message });
    let _ = std::fs::create_dir_all(folder);
    std::fs::write(folder.join("outcome.json"), text.to_string() + "\n").map_err(|error| format!("cannot write {}: {error}", folder.join("outcome.json").display()))
}

/// The stage whose columns hold the most clashing items of the negotiated route, the first in the netlist's listing
/// where two hold as many.
fn clash_stage(stages: &[(String, Vec<usize>)], placed: &Placed, folder: &Path) -> Option<String> {
    let text = std::fs::read_to_string(folder.join("clash_x.txt")).ok()?;
    let stage_of = |column: usize| placed.gate[column].iter().flatten().find_map(|device| stages.iter().position(|(_, members)| members.contains(device)));
    let mut counts = vec![0usize; stages.len()];
    for x in text.lines().filter_map(|line| line.trim().parse::<i64>().ok()) {
        let mut columns: Vec<usize> = (0..placed.columns).collect();
        columns.sort_by_key(|&column| ((placed.xs[2 * column + 1] - x).abs(), column));
        if let Some(stage) = columns.into_iter().find_map(stage_of) {
            counts[stage] += 1;
        }
    }
    let most = *counts.iter().max()?;
    (most > 0).then(|| stages[counts.iter().position(|&count| count == most).unwrap()].0.clone())
}

/// Place and route a cell at a number of sites, and write the report of the solve.
pub fn lay_out(inputs: &Inputs, sites: i64, folder: &Path) -> Result<CellLayout, section::Failure> {
    let start = Instant::now();
    let (frame, subckt, source) = (&inputs.frame, &inputs.subckt, &inputs.source);
    let cell = &source.cell;
    let _ = std::fs::create_dir_all(folder);

    let (routed, placed, bound_total, placement_stats, sectioned) = if source.section.is_empty() {
        let stages = members(subckt, &source.stage, "stage")?;
        let placement = place(frame, subckt, source, &stages, sites, folder, cell)?;
        let columns = placement.gate.len();
        let (xs, width) = place::positions(frame, &placement.gate, sites)?;
        let placed = Placed { columns, xs, width, gate: placement.gate, flipped: placement.flipped, lifted: placement.lifted };
        let what = format!("routing model of {cell} at {sites} sites");
        let routed = route::route(frame, subckt, &placed, &source.pins, source.metal1_stops, source.routing_limit, folder, &what).map_err(|message| {
            let mut failure = section::Failure::from(message);
            failure.section = clash_stage(&stages, &placed, folder);
            failure
        })?;
        (routed, placed, placement.bound, (placement.variables, placement.constraints, placement.time), None)
    } else {
        let sections = members(subckt, &source.section, "section")?;
        let built = section::build(frame, subckt, source, &sections, sites, folder)?;
        let extra = format!(
            "sections {}\ntrunks {}\ntrunk_metal2_nm {}\ntrunk_metal2_cut {}\n",
            sections.len(),
            built.plan.trunks.len(),
            built.trunk_metal2,
            built.plan.metal2_cut()
        );
        (built.routed, built.placed, built.bound, built.placement, Some(extra))
    };
    let (columns, width) = (placed.columns, placed.width);
    eprintln!(
        "layout {cell}: routed ({} items, {} variables, {} constraints, deterministic time {:.2}, {}), Metal2 {:.2} um with {} vias, channel poly {:.2} um, jogs {:.2} um",
        routed.items,
        routed.variables,
        routed.constraints,
        routed.deterministic_time,
        if routed.optimal { "optimal" } else { "feasible at the limit" },
        routed.usage.metal2_length as f64 / 1000.0,
        routed.usage.vias,
        routed.usage.channel_length as f64 / 1000.0,
        routed.usage.jog_length as f64 / 1000.0
    );

    // wells and implants across the whole cell
    let mut shapes = routed.shapes;
    let (nwell_bottom, nwell_top, nwell_overhang) = frame.nwell;
    shapes.push(Shape { layer: "NWell".into(), rect: Rect::new(-nwell_overhang, nwell_bottom, width + nwell_overhang, nwell_top), net: None });
    for (bottom, top) in [frame.psd_band, frame.psd_pmos] {
        shapes.push(Shape { layer: "pSD".into(), rect: Rect::new(-frame.psd_overhang, bottom, width + frame.psd_overhang, top), net: None });
    }
    check_metal_area(&shapes, "Metal1", frame.m1_area)?;
    check_metal_area(&shapes, "Metal2", frame.m2_area)?;

    let pins = pin_definitions(subckt);

    // first legal route against the share of the step that found it
    let (clashes, repaired) = routed.clashes;
    let (first_step, first_time, allowance) = routed.first_route.clone().unwrap_or_else(|| ("none".to_string(), 0.0, 0.0));
    eprintln!(
        "layout {cell}: {clashes} broken constraints after the negotiated route and {} after the repair; first legal route from the {first_step} at {first_time:.3} of its {allowance:.1} deterministic s",
        repaired.map_or("none to repair".to_string(), |left| left.to_string())
    );

    // short report of the solve
    let (placement_variables, placement_constraints, placement_time) = placement_stats;
    let report = format!(
        "cell {cell}\ndevices {}\nsites {}\nwidth_nm {width}\ncolumns {columns}\ncounting_bound {bound_total}\n{}placement_variables {placement_variables}\nplacement_constraints {placement_constraints}\nplacement_deterministic_time {placement_time:.3}\nrouting_items {}\nrouting_variables {}\nrouting_constraints {}\nrouting_deterministic_time {:.3}\nrouting_cpu_seconds {:.1}\nrouting_optimal {}\nhint_broken_constraints {clashes}\nrepair_broken_constraints {}\nfirst_route_step {}\nfirst_route_deterministic_time {first_time:.3}\nfirst_route_allowance {allowance:.1}\nmetal2_nm {}\nvias {}\nchannel_poly_nm {}\njog_poly_nm {}\nseconds {:.1}\n",
        subckt.devices.len(),
        width / frame.site,
        sectioned.unwrap_or_default(),
        routed.items,
        routed.variables,
        routed.constraints,
        routed.deterministic_time,
        routed.cpu_seconds,
        routed.optimal,
        repaired.map_or("none".to_string(), |left| left.to_string()),
        first_step.replace(' ', "_"),
        routed.usage.metal2_length,
        routed.usage.vias,
        routed.usage.channel_length,
        routed.usage.jog_length,
        start.elapsed().as_secs_f64()
    );
    std::fs::write(folder.join("report.txt"), report).map_err(|error| format!("cannot write report: {error}"))?;

    Ok(CellLayout { name: cell.clone(), width, height: frame.height, shapes, pins })
}

/// Fail unless every device fits its row at the row's gate length.
fn check_devices(subckt: &netlist::Subckt, frame: &Frame) -> Result<(), String> {
    for device in &subckt.devices {
        let (room, row) = match device.kind {
            Kind::Nmos => (frame.nmos_top_limit - frame.nmos_bottom, "NMOS"),
            Kind::Pmos => (frame.pmos_top - frame.pmos_bottom_limit, "PMOS"),
        };
        if device.width > room {
            return Err(format!("{} is {} nm wide and the {row} row holds {room} nm", device.name, device.width));
        }
        if device.length != frame.gate_length {
            return Err(format!("{} has length {} nm; the row uses {} nm", device.name, device.length, frame.gate_length));
        }
    }

    Ok(())
}

/// Stages or sections from the layout source, or the whole cell as one.
pub fn members(subckt: &netlist::Subckt, groups: &[source::Stage], kind: &str) -> Result<Vec<(String, Vec<usize>)>, String> {
    let stages = if groups.is_empty() {
        vec![("cell".to_string(), (0..subckt.devices.len()).collect())]
    } else {
        let mut seen = vec![false; subckt.devices.len()];
        let mut stages = Vec::new();
        for stage in groups {
            let mut members = Vec::new();
            for name in &stage.devices {
                let index = subckt
                    .devices
                    .iter()
                    .position(|device| &device.name == name)
                    .ok_or_else(|| format!("{kind} {} names {name}, which is not in the netlist", stage.name))?;
                if seen[index] {
                    return Err(format!("{name} is in more than one {kind}"));
                }
                seen[index] = true;
                members.push(index);
            }
            stages.push((stage.name.clone(), members));
        }
        if let Some(index) = seen.iter().position(|seen| !seen) {
            return Err(format!("{} is in no {kind}", subckt.devices[index].name));
        }
        stages
    };
    Ok(stages)
}

/// Gate columns of the joined stages, device flips, the counting bound and the placement models' sizes.
struct Placement {
    gate: Vec<[Option<usize>; 2]>,
    flipped: Vec<bool>,
    lifted: Vec<usize>,
    bound: usize,
    variables: usize,
    constraints: usize,
    time: f64,
}

/// Most stages that the order model takes: it tries every order that keeps the least widest cut, and every flip of each.
pub const MOST_STAGES: usize = 7;

/// Place each stage on its own, order and flip the stages as blocks, place them again pulled towards their chosen
/// neighbours, and join them.
fn place(frame: &Frame, subckt: &netlist::Subckt, source: &source::LayoutSource, stages: &[(String, Vec<usize>)], sites: i64, folder: &Path, cell: &str) -> Result<Placement, String> {
    // place each stage, choose the order, and place again with the nets pulled to their other stages
    let mut totals = (0, 0, 0.0);
    let (bounds, limit, mut placed, mut choice) = first_placement(frame, subckt, source, stages, sites, folder, &mut totals)?;
    let bound_total: usize = bounds.iter().sum();
    eprintln!(
        "layout {cell}: {} devices, {} stages, counting bound {bound_total} columns, {sites} sites allow {limit} columns",
        subckt.devices.len(),
        stages.len()
    );
    eprintln!(
        "layout {cell}: stage order {} (widest cut demand {}, summed cut demand {}; as listed {} and {}; {} steps of the order model)",
        describe_order(stages, &choice),
        choice.widest,
        choice.span,
        choice.listed_widest,
        choice.listed_span,
        choice.tried
    );

    // a committed order and flips take the place of the model's
    if let Some(committed) = &source.stage_order {
        (choice.order, choice.flips) = committed_order(stages, committed, "stage")?;
        eprintln!("layout {cell}: stage order {} as the layout source commits it", describe_order(stages, &choice));
    }
    if stages.len() > 1 {
        let pulls = section::pulls_of(subckt, stages, &choice.order, &choice.flips);
        placed = place_stages(subckt, source, stages, &bounds, limit, &pulls, folder, "pulled", &mut totals)?;
    }

    // join the stages in the chosen order and flips
    let (gate, flipped) = join_stages(subckt, &placed.blocks, &placed.flipped, &choice.order, &choice.flips);
    let columns = gate.len();
    if columns > limit {
        return Err(format!(
            "placement of {cell} at {sites} sites is unsatisfiable: the joined stages need {columns} columns and {sites} sites allow {limit}"
        ));
    }
    eprintln!(
        "layout {cell}: joined stages: widest cut demand {}, summed net span {} half pitches",
        choice.widest,
        net_span(subckt, &gate, &flipped)
    );

    place::print_columns(cell, &subckt.devices, &gate, &flipped);
    let lifted = place::check_escapes(cell, &subckt.devices, &gate, &flipped, &placed.lifted)?;

    let (variables, constraints, time) = totals;
    Ok(Placement { gate, flipped, lifted, bound: bound_total, variables, constraints, time })
}

/// Stages placed on their own: the gate columns of each, the device flips and the NMOS devices of lifted joins.
struct PlacedStages {
    blocks: Vec<Vec<[Option<usize>; 2]>>,
    flipped: Vec<bool>,
    lifted: Vec<usize>,
}

/// Place every stage within the columns that the source gives it, or else within those that the others' counting
/// bounds leave.
#[allow(clippy::too_many_arguments)]
fn place_stages(
    subckt: &netlist::Subckt,
    source: &source::LayoutSource,
    stages: &[(String, Vec<usize>)],
    bounds: &[usize],
    limit: usize,
    pulls: &[BTreeMap<String, i64>],
    folder: &Path,
    pass: &str,
    totals: &mut (usize, usize, f64),
) -> Result<PlacedStages, String> {
    let cell = &source.cell;
    let given = place::given_columns(stages, &source.stage);
    let mut placed = PlacedStages { blocks: Vec::new(), flipped: vec![false; subckt.devices.len()], lifted: Vec::new() };
    for (index, (name, members)) in stages.iter().enumerate() {
        let stage_limit = place::room(bounds, &given, limit, index);
        let devices: Vec<&netlist::Device> = members.iter().map(|&member| &subckt.devices[member]).collect();
        let what = format!("placement model {name} of {cell}");
        let result = place::place_stage(&format!("{name}_{pass}"), &devices, bounds[index], stage_limit, source.placement_limit, source.column_weight, &pulls[index], folder, &what)?;
        eprintln!(
            "layout {cell}: stage {name}, {pass} placement: {} columns ({} variables, {} constraints, deterministic time {:.2})",
            result.columns, result.variables, result.constraints, result.deterministic_time
        );
        *totals = (totals.0 + result.variables, totals.1 + result.constraints, totals.2 + result.deterministic_time);
        placed.lifted.extend(result.lifted.iter().map(|&position| members[position]));
        placed.blocks.push(place::columns_of(&subckt.devices, members, &result, &mut placed.flipped));
    }
    Ok(placed)
}

/// Stage order and flips, with the widest cut demand and summed net span that they give.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct StageOrder {
    pub order: Vec<usize>,
    pub flips: Vec<bool>,
    pub widest: usize,
    /// widest and summed cut demand of the order that the layout source lists, unflipped
    pub listed_widest: usize,
    pub listed_span: i64,
    pub span: i64,
    pub tried: usize,
    /// the best orders with their best flips, best first
    pub ranked: Vec<(Vec<usize>, Vec<bool>)>,
}

fn describe_order(stages: &[(String, Vec<usize>)], choice: &StageOrder) -> String {
    choice.order.iter().map(|&index| format!("{}{}", stages[index].0, if choice.flips[index] { " flipped" } else { "" })).collect::<Vec<_>>().join(", ")
}

/// Join placed stages left to right in an order, each reversed where flipped, with an empty column where the
/// boundary diffusions differ.
pub fn join_stages(subckt: &netlist::Subckt, blocks: &[Vec<[Option<usize>; 2]>], placed_flips: &[bool], order: &[usize], flips: &[bool]) -> (Vec<[Option<usize>; 2]>, Vec<bool>) {
    let mut gate: Vec<[Option<usize>; 2]> = Vec::new();
    let mut flipped = placed_flips.to_vec();
    for &stage in order {
        let mut columns = blocks[stage].clone();
        if flips[stage] {
            columns.reverse();
            for device in columns.iter().flatten().flatten() {
                flipped[*device] = !placed_flips[*device];
            }
        }
        if let (Some(last), Some(first)) = (gate.last(), columns.first()) {
            let clash = (0..2).any(|row| match (last[row], first[row]) {
                (Some(a), Some(b)) => {
                    let (_, right) = place::sides(&subckt.devices[a], flipped[a]);
                    let (left, _) = place::sides(&subckt.devices[b], flipped[b]);
                    right != left
                }
                _ => false,
            });
            if clash {
                gate.push([None, None]);
            }
        }
        gate.extend(columns);
    }
    (gate, flipped)
}

/// Summed span of the signal nets in half pitches, from the first to the last gate or diffusion of each.
pub fn net_span(subckt: &netlist::Subckt, gate: &[[Option<usize>; 2]], flipped: &[bool]) -> i64 {
    let mut ends: BTreeMap<&str, (i64, i64)> = BTreeMap::new();
    for (column, pair) in gate.iter().enumerate() {
        for &device in pair.iter().flatten() {
            let (left, right) = place::sides(&subckt.devices[device], flipped[device]);
            let at = 2 * column as i64;
            for (net, position) in [(left, at), (subckt.devices[device].gate.as_str(), at + 1), (right, at + 2)] {
                if net != "VDD" && net != "VSS" {
                    let entry = ends.entry(net).or_insert((position, position));
                    *entry = (entry.0.min(position), entry.1.max(position));
                }
            }
        }
    }
    ends.values().map(|(low, high)| high - low).sum()
}

/// Counting bounds and column limit of the stages, each stage placed on its own, and the order model's choice.
fn first_placement(
    frame: &Frame,
    subckt: &netlist::Subckt,
    source: &source::LayoutSource,
    stages: &[(String, Vec<usize>)],
    sites: i64,
    folder: &Path,
    totals: &mut (usize, usize, f64),
) -> Result<(Vec<usize>, usize, PlacedStages, StageOrder), String> {
    if stages.len() > MOST_STAGES {
        return Err(format!("{} stages; the stage order model takes at most {MOST_STAGES}", stages.len()));
    }
    let limit = frame.columns_for_sites(sites);
    place::check_given(&subckt.devices, stages, &source.stage)?;
    let bounds = place::given_bounds(&subckt.devices, stages, &source.stage);
    let unpulled = vec![BTreeMap::new(); stages.len()];
    let placed = place_stages(subckt, source, stages, &bounds, limit, &unpulled, folder, "first", totals)?;
    let choice = choose_order(subckt, stages, &placed.blocks, &placed.flipped)?;
    Ok((bounds, limit, placed, choice))
}

/// Stage orders with their flips as the order model ranks them after each stage's first placement, written as a
/// stage_order of the layout source.
pub fn ranked_stage_orders(frame: &Frame, subckt: &netlist::Subckt, source: &source::LayoutSource, stages: &[(String, Vec<usize>)], sites: i64, folder: &Path) -> Result<Vec<Vec<String>>, String> {
    let (_, _, _, choice) = first_placement(frame, subckt, source, stages, sites, folder, &mut (0, 0, 0.0))?;
    Ok(choice.ranked.iter().map(|(order, flips)| order.iter().map(|&index| format!("{}{}", stages[index].0, if flips[index] { " flipped" } else { "" })).collect()).collect())
}

/// Stage order and flips from the layout source's `stage_order`, each name once, with " flipped" after a flipped stage.
pub fn committed_order(stages: &[(String, Vec<usize>)], committed: &[String], kind: &str) -> Result<(Vec<usize>, Vec<bool>), String> {
    let mut order = Vec::new();
    let mut flips = vec![false; stages.len()];
    for entry in committed {
        let (name, flipped) = match entry.strip_suffix(" flipped") {
            Some(name) => (name, true),
            None => (entry.as_str(), false),
        };
        let index = stages.iter().position(|(stage, _)| stage == name).ok_or_else(|| format!("{kind}_order names {name}, which is no {kind}"))?;
        if order.contains(&index) {
            return Err(format!("{kind}_order names {name} twice"));
        }
        order.push(index);
        flips[index] = flipped;
    }
    if let Some((name, _)) = stages.iter().enumerate().find(|(index, _)| !order.contains(index)).map(|(_, stage)| stage) {
        return Err(format!("{kind}_order leaves out {kind} {name}"));
    }
    Ok((order, flips))
}

/// Order and flip placed stages so that the widest cut demand is least, where the demand at a cut between two
/// columns counts the signal nets with terminals on both sides, and among those the summed demand of every cut.
pub fn choose_order(subckt: &netlist::Subckt, stages: &[(String, Vec<usize>)], blocks: &[Vec<[Option<usize>; 2]>], placed_flips: &[bool]) -> Result<StageOrder, String> {
    let count = stages.len();
    if count > MOST_STAGES {
        return Err(format!("{count} stages; the stage order model takes at most {MOST_STAGES}"));
    }

    // signal nets of each column of each stage, unflipped and flipped
    let mut names: Vec<&str> = Vec::new();
    let mut columns: Vec<[Vec<u128>; 2]> = Vec::new();
    for (stage, block) in blocks.iter().enumerate() {
        let mut masks = Vec::new();
        for pair in block {
            let mut mask = 0u128;
            for &device in pair.iter().flatten() {
                let (left, right) = place::sides(&subckt.devices[device], placed_flips[device]);
                for net in [left, subckt.devices[device].gate.as_str(), right] {
                    if net == "VDD" || net == "VSS" {
                        continue;
                    }
                    let index = match names.iter().position(|name| *name == net) {
                        Some(index) => index,
                        None => {
                            names.push(net);
                            names.len() - 1
                        }
                    };
                    if index >= 128 {
                        return Err(format!("stage {} brings the signal nets past the 128 that the stage order model counts", stages[stage].0));
                    }
                    mask |= 1 << index;
                }
            }
            masks.push(mask);
        }
        let reversed: Vec<u128> = masks.iter().rev().copied().collect();
        columns.push([masks, reversed]);
    }
    let whole: Vec<u128> = columns.iter().map(|pair| pair[0].iter().fold(0, |all, mask| all | mask)).collect();
    let full = (1usize << count) - 1;
    let nets_of = |set: usize| (0..count).filter(|stage| set >> stage & 1 == 1).fold(0u128, |all, stage| all | whole[stage]);

    // widest and summed demand of the cuts inside a stage and after it, with a set of stages on its left
    let local = |set: usize, stage: usize, flip: usize| -> (usize, usize) {
        let rest = full & !(set | 1 << stage);
        let right_of = nets_of(rest);
        let list = &columns[stage][flip];
        let mut left = nets_of(set);
        let (mut widest, mut summed) = (0, 0);
        for (index, mask) in list.iter().enumerate() {
            left |= mask;
            let right = list[index + 1..].iter().fold(right_of, |all, other| all | other);
            if index + 1 == list.len() && rest == 0 {
                break;
            }
            let demand = (left & right).count_ones() as usize;
            widest = widest.max(demand);
            summed += demand;
        }
        (widest, summed)
    };

    // least widest cut over every order and flip, by the sets that an order's prefixes pass through
    let mut least = vec![usize::MAX; full + 1];
    least[0] = 0;
    for set in 0..full {
        if least[set] == usize::MAX {
            continue;
        }
        for stage in (0..count).filter(|stage| set >> stage & 1 == 0) {
            for flip in 0..2 {
                let next = set | 1 << stage;
                least[next] = least[next].min(least[set].max(local(set, stage, flip).0));
            }
        }
    }
    let widest = least[full];

    // least summed demand among the orders that keep the widest cut
    let mut summed: Vec<Option<(usize, usize, usize, usize)>> = vec![None; full + 1];
    summed[0] = Some((0, 0, 0, 0));
    let mut tried = 0;
    for set in 0..full {
        let Some((total, _, _, _)) = summed[set] else { continue };
        for stage in (0..count).filter(|stage| set >> stage & 1 == 0) {
            for flip in 0..2 {
                tried += 1;
                let (wide, sum) = local(set, stage, flip);
                let next = set | 1 << stage;
                if wide <= widest && summed[next].is_none_or(|(other, _, _, _)| total + sum < other) {
                    summed[next] = Some((total + sum, set, stage, flip));
                }
            }
        }
    }
    let (span, _, _, _) = summed[full].ok_or_else(|| "no stage order keeps the least widest cut".to_string())?;
    let mut order = Vec::new();
    let mut flips = vec![false; count];
    let mut set = full;
    while set != 0 {
        let (_, before, stage, flip) = summed[set].unwrap();
        order.push(stage);
        flips[stage] = flip == 1;
        set = before;
    }
    order.reverse();

    // the listed order, unflipped, for comparison
    let (mut listed_widest, mut listed_span, mut set) = (0, 0, 0);
    for stage in 0..count {
        let (wide, sum) = local(set, stage, 0);
        listed_widest = listed_widest.max(wide);
        listed_span += sum;
        set |= 1 << stage;
    }

    // every order with its best flips, ranked by widest and then summed demand, for `explore`
    let mut table = vec![[(0, 0); 2]; (full + 1) * count];
    for set in 0..=full {
        for stage in (0..count).filter(|stage| set >> stage & 1 == 0) {
            table[set * count + stage] = [local(set, stage, 0), local(set, stage, 1)];
        }
    }
    let mut ranked: Vec<((usize, usize), Vec<usize>, Vec<bool>)> = Vec::new();
    for listing in crate::trunk::permutations(count) {
        let mut best: Option<((usize, usize), usize)> = None;
        for mask in 0..(1usize << count) {
            let (mut wide, mut sum, mut set) = (0, 0, 0);
            for &stage in &listing {
                let (one_wide, one_sum) = table[set * count + stage][mask >> stage & 1];
                wide = wide.max(one_wide);
                sum += one_sum;
                set |= 1 << stage;
            }
            if best.is_none_or(|(score, _)| (wide, sum) < score) {
                best = Some(((wide, sum), mask));
            }
        }
        let (score, mask) = best.unwrap();
        ranked.push((score, listing, (0..count).map(|stage| mask >> stage & 1 == 1).collect()));
    }
    ranked.sort_by(|first, second| first.0.cmp(&second.0));
    let ranked = ranked.into_iter().take(RANKED_ORDERS).map(|(_, listing, flipped)| (listing, flipped)).collect();
    Ok(StageOrder { order, flips, widest, listed_widest, listed_span: listed_span as i64, span: span as i64, tried, ranked })
}

/// Stage orders that the order model ranks for `explore`.
pub const RANKED_ORDERS: usize = 16;

fn pin_definitions(subckt: &netlist::Subckt) -> Vec<PinDef> {
    subckt
        .ports
        .iter()
        .map(|port| {
            let (direction, usage) = match (port.as_str(), subckt.directions.get(port).map(String::as_str)) {
                ("VDD", _) => ("INOUT", "POWER"),
                ("VSS", _) => ("INOUT", "GROUND"),
                (_, Some("O")) => ("OUTPUT", "SIGNAL"),
                (_, Some("B")) => ("INOUT", "SIGNAL"),
                _ => ("INPUT", "SIGNAL"),
            };
            PinDef { name: port.clone(), direction: direction.into(), usage: usage.into() }
        })
        .collect()

}

/// Fail where a connected piece of a metal is smaller than the kit's least area.
fn check_metal_area(shapes: &[Shape], layer: &str, least: i64) -> Result<(), String> {
    let rects: Vec<Rect> = shapes.iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect();
    let mut groups = Groups::new(rects.len());
    for a in 0..rects.len() {
        for b in a + 1..rects.len() {
            if rects[a].touches(&rects[b]) {
                groups.join(a, b);
            }
        }
    }
    let mut pieces: std::collections::BTreeMap<usize, Vec<Rect>> = Default::default();
    for index in 0..rects.len() {
        let root = groups.root(index);
        pieces.entry(root).or_default().push(rects[index]);
    }
    for piece in pieces.values() {
        let area = union_area(piece);
        // areas in nm2, the rule in um2 scaled to nm2
        if area < least {
            let first = piece[0];
            return Err(format!(
                "a {layer} piece at ({:.3}, {:.3}) um has {:.4} um2, below the kit's least area {:.4} um2",
                first.x0 as f64 / 1000.0,
                first.y0 as f64 / 1000.0,
                area as f64 / 1e6,
                least as f64 / 1e6
            ));
        }
    }
    Ok(())
}

fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|rect| [rect.x0, rect.x1]).collect();
    xs.sort();
    xs.dedup();
    let mut area = 0;
    for window in xs.windows(2) {
        let (left, right) = (window[0], window[1]);
        let mut spans: Vec<(i64, i64)> = rects.iter().filter(|rect| rect.x0 <= left && rect.x1 >= right).map(|rect| (rect.y0, rect.y1)).collect();
        spans.sort();
        let mut covered = 0;
        let mut current: Option<(i64, i64)> = None;
        for (low, high) in spans {
            match current {
                Some((a, b)) if low <= b => current = Some((a, b.max(high))),
                Some((a, b)) => {
                    covered += b - a;
                    current = Some((low, high));
                }
                None => current = Some((low, high)),
            }
        }
        if let Some((a, b)) = current {
            covered += b - a;
        }
        area += covered * (right - left);
    }
    area
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Device;

    fn device(name: &str, kind: Kind, drain: &str, gate: &str, source: &str) -> Device {
        let bulk = if kind == Kind::Nmos { "VSS" } else { "VDD" };
        Device { name: name.into(), kind, drain: drain.into(), gate: gate.into(), source: source.into(), bulk: bulk.into(), width: 420, length: 130 }
    }

    /// Stage "drive" drives y from its left slot beside an unrelated inverter; stage "load" takes y on its gate.
    fn two_stages() -> (netlist::Subckt, Vec<(String, Vec<usize>)>, Vec<Vec<[Option<usize>; 2]>>) {
        let devices = vec![
            device("MN1", Kind::Nmos, "VSS", "A", "y"),
            device("MP1", Kind::Pmos, "VDD", "A", "y"),
            device("MN2", Kind::Nmos, "q", "B", "VSS"),
            device("MP2", Kind::Pmos, "q", "B", "VDD"),
            device("MN3", Kind::Nmos, "z", "y", "VSS"),
            device("MP3", Kind::Pmos, "z", "y", "VDD"),
        ];
        let subckt = netlist::Subckt { name: "two".into(), ports: vec![], devices, directions: Default::default() };
        let stages = vec![("drive".to_string(), vec![0, 1, 2, 3]), ("load".to_string(), vec![4, 5])];
        let blocks = vec![vec![[Some(0), Some(1)], [Some(2), Some(3)]], vec![[Some(4), Some(5)]]];
        (subckt, stages, blocks)
    }

    #[test]
    fn stage_order_keeps_the_shared_net_short_in_either_listing() {
        eprintln!("stage order: y spans 7 half pitches with drive unflipped before load and 3 at best, crossing one column cut; either listing of the stages gives 3");
        let (subckt, stages, blocks) = two_stages();
        let flipped = vec![false; subckt.devices.len()];
        let (gate, joined) = join_stages(&subckt, &blocks, &flipped, &[0, 1], &[false, false]);
        assert_eq!(net_span(&subckt, &gate, &joined), 7);

        for listing in [[0, 1], [1, 0]] {
            let listed: Vec<_> = listing.iter().map(|&index| stages[index].clone()).collect();
            let listed_blocks: Vec<_> = listing.iter().map(|&index| blocks[index].clone()).collect();
            let choice = choose_order(&subckt, &listed, &listed_blocks, &flipped).unwrap();
            let (gate, joined) = join_stages(&subckt, &listed_blocks, &flipped, &choice.order, &choice.flips);
            eprintln!("  listed {}: {} (widest cut demand {}, span {})", listed[0].0, describe_order(&listed, &choice), choice.widest, choice.span);
            assert_eq!((choice.widest, choice.span), (1, 1));
            assert_eq!(net_span(&subckt, &gate, &joined), 3);
        }
    }

    #[test]
    fn ranked_stage_orders_start_with_the_model_choice_in_either_listing() {
        eprintln!("stage order: the ranked orders hold both orders of two stages, and the first is the model's own choice in either listing");
        let (subckt, stages, blocks) = two_stages();
        let flipped = vec![false; subckt.devices.len()];
        for listing in [[0, 1], [1, 0]] {
            let listed: Vec<_> = listing.iter().map(|&index| stages[index].clone()).collect();
            let listed_blocks: Vec<_> = listing.iter().map(|&index| blocks[index].clone()).collect();
            let choice = choose_order(&subckt, &listed, &listed_blocks, &flipped).unwrap();
            eprintln!("  listed {} first: ranked {:?}", listed[0].0, choice.ranked);
            assert_eq!(choice.ranked.len(), 2);
            assert_eq!(choice.ranked[0], (choice.order.clone(), choice.flips.clone()));
            assert_ne!(choice.ranked[0].0, choice.ranked[1].0);
        }
    }

    #[test]
    fn a_committed_section_order_names_sections() {
        eprintln!("section order: a committed section_order is read, and a stage name in it is refused with the word section");
        let groups = vec![("enable".to_string(), vec![0]), ("master".to_string(), vec![1])];
        let words = |list: &[&str]| list.iter().map(|word| word.to_string()).collect::<Vec<_>>();
        assert_eq!(committed_order(&groups, &words(&["master flipped", "enable"]), "section").unwrap(), (vec![1, 0], vec![false, true]));
        let message = committed_order(&groups, &words(&["master", "slave"]), "section").unwrap_err();
        assert!(message.contains("section_order names slave, which is no section"), "{message}");
    }

    #[test]
    fn the_stage_with_most_clashes_is_the_one_widened() {
        eprintln!("clash stage: the stage whose columns hold more clashing items is named, in either order, and the first listed on a tie");
        let (_, stages, _) = two_stages();
        let placed = Placed { columns: 3, xs: vec![0, 100, 200, 300, 400, 500, 600], width: 600, gate: vec![[Some(0), Some(1)], [Some(2), Some(3)], [Some(4), Some(5)]], flipped: vec![false; 6], lifted: Vec::new() };
        let folder = std::env::temp_dir().join(format!("iterflop_clash_stage_{}", std::process::id()));
        let _ = std::fs::create_dir_all(&folder);
        for (text, expected) in [("100\n300\n500\n", Some("drive")), ("500\n510\n100\n", Some("load")), ("100\n500\n", Some("drive")), ("", None)] {
            std::fs::write(folder.join("clash_x.txt"), text).unwrap();
            assert_eq!(clash_stage(&stages, &placed, &folder).as_deref(), expected, "clashes at {text:?}");
        }
        std::fs::remove_file(folder.join("clash_x.txt")).unwrap();
        assert_eq!(clash_stage(&stages, &placed, &folder), None, "a missing clash list names no stage");
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn a_committed_stage_order_is_read_and_a_wrong_one_refused() {
        eprintln!("stage order: a committed order with a flipped stage is read; an unknown, repeated or missing stage is refused");
        let (_, stages, _) = two_stages();
        let words = |list: &[&str]| list.iter().map(|word| word.to_string()).collect::<Vec<_>>();
        assert_eq!(committed_order(&stages, &words(&["load", "drive flipped"]), "stage").unwrap(), (vec![1, 0], vec![true, false]));
        for (list, expected) in [
            (vec!["load", "clock"], "names clock, which is no stage"),
            (vec!["load", "load"], "names load twice"),
            (vec!["load"], "leaves out stage drive"),
        ] {
            let message = committed_order(&stages, &words(&list), "stage").unwrap_err();
            assert!(message.contains(expected), "{message}");
        }
    }

    #[test]
    fn more_stages_than_the_order_model_takes_are_refused() {
        eprintln!("stage order: {} stages are refused with the limit named", MOST_STAGES + 1);
        let (subckt, _, _) = two_stages();
        let stages: Vec<(String, Vec<usize>)> = (0..=MOST_STAGES).map(|index| (format!("s{index}"), vec![])).collect();
        let message = choose_order(&subckt, &stages, &vec![vec![]; stages.len()], &[]).unwrap_err();
        assert!(message.contains(&format!("at most {MOST_STAGES}")), "{message}");
    }
}
