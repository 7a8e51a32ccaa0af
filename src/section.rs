// Sections and trunks

use crate::conflict::{self, Conflicts};
use crate::cuts;
use crate::draw;
use crate::frame::Frame;
use crate::grid::{self, Grid, Placed, TerminalKind};
use crate::netlist::Subckt;
use crate::place;
use crate::route::{self, RouteError, Routed};
use crate::route_model;
use crate::source::LayoutSource;
use crate::trunk::{self, Block, Plan, PlanError, Wanted};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Status {
    Unsatisfiable,
    Undecided,
    Error,
}

/// Why a sectioned layout stopped, with the section and the nets of its core where a routing model names them.
pub struct Failure {
    pub status: Status,
    pub section: Option<String>,
    pub core: Vec<String>,
    pub message: String,
}

fn error(message: String) -> Failure {
    Failure { status: Status::Error, section: None, core: Vec::new(), message }
}

impl From<String> for Failure {
    fn from(message: String) -> Failure {
        let status = if message.contains("unsatisfiable") {
            Status::Unsatisfiable
        } else if message.contains("undecided") {
            Status::Undecided
        } else {
            Status::Error
        };
        Failure { status, section: None, core: Vec::new(), message }
    }
}

/// A routed sectioned cell with its placement, plan and printed tables.
pub struct Built {
    pub routed: Routed,
    pub placed: Placed,
    pub bound: usize,
    pub plan: Plan,
    pub trunk_metal2: i64,
    pub placement: (usize, usize, f64),
}

/// Nets that meet the devices of two or more sections, with those sections' names.
pub fn joining_nets(subckt: &Subckt, sections: &[(String, Vec<usize>)]) -> BTreeMap<String, Vec<String>> {
    let mut meets: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
    for (index, (_, members)) in sections.iter().enumerate() {
        for &member in members {
            let device = &subckt.devices[member];
            for net in [&device.gate, &device.source, &device.drain] {
                if net != "VDD" && net != "VSS" {
                    meets.entry(net.clone()).or_default().insert(index);
                }
            }
        }
    }
    meets
        .into_iter()
        .filter(|(_, sections)| sections.len() > 1)
        .map(|(net, indices)| (net, indices.iter().map(|&index| sections[index].0.clone()).collect()))
        .collect()
}

/// Place each section, order and flip them with their trunks, and route them one by one.
pub fn build(frame: &Frame, subckt: &Subckt, source: &LayoutSource, sections: &[(String, Vec<usize>)], sites: i64, folder: &Path) -> Result<Built, Failure> {
    let cell = &source.cell;
    let _ = std::fs::remove_file(folder.join("sections.txt"));
    let wanted = wanted(subckt, source, sections)?;

    // place each section, order and flip them, then place again with the joining nets pulled towards their other sections
    let (bounds, limit) = bounds_within(frame, subckt, source, sections, sites)?;
    let bound: usize = bounds.iter().sum();
    let mut given = match &source.section_order {
        Some(listed) => Some(crate::layout::committed_order(sections, listed, "section").map_err(error)?),
        None => None,
    };
    let mut pulls = vec![BTreeMap::new(); sections.len()];
    let mut placement = (0, 0, 0.0);
    let mut planned = None;
    for pass in ["first", "pulled"] {
        let (blocks, placed_flips, lifted_devices) = place_sections(subckt, source, sections, &bounds, limit, &pulls, sites, folder, pass, &mut placement)?;
        let plan = match trunk::ranked(frame, subckt, &blocks, &placed_flips, &wanted, &source.pins, sites, given.as_ref()) {
            Ok(mut plans) => plans.remove(0),

            // a pulled placement that no longer fits the order leaves the first one in place
            Err(failure) if planned.is_some() => {
                eprintln!("layout {cell}: the pulled placement does not fit the order of the first ({}), so the first placement is kept", plan_failure(cell, sites, failure).message);
                break;
            }
            Err(failure) => return Err(plan_failure(cell, sites, failure)),
        };
        pulls = pulls_of(subckt, sections, &plan.order, &plan.flips);

        // a committed order holds in both passes, and so does the first pass's choice where none is committed
        if given.is_none() {
            given = Some((plan.order.clone(), plan.flips.clone()));
        }
        planned = Some((blocks, plan, lifted_devices));
    }
    let (blocks, plan, lifted_devices) = planned.unwrap();
    let mut tables = vec![format!(
        "order {} ({} orders and flips tried)",
        plan.order.iter().map(|&index| format!("{}{}", blocks[index].name, if plan.flips[index] { " flipped" } else { "" })).collect::<Vec<_>>().join(", "),
        plan.tried
    )];
    tables.extend(trunk::describe(frame, &plan.trunks));
    tables.push(format!("trunk Metal2 cuts {} block tracks", plan.metal2_cut()));
    print_lines(cell, &tables);
    place::print_columns(cell, &subckt.devices, &plan.gate, &plan.flipped);
    let lifted = crate::place::check_escapes(cell, &subckt.devices, &plan.gate, &plan.flipped, &lifted_devices)?;

    // grid with the trunks, and each section's nets
    let placed = Placed { columns: plan.gate.len(), xs: plan.xs.clone(), width: plan.width, gate: plan.gate.clone(), flipped: plan.flipped.clone(), lifted };
    let mut grid = grid::build(frame, subckt, &placed, &source.pins, source.metal1_stops)?;
    trunk::add_to_grid(&mut grid, &plan.trunks)?;
    let conflicts = conflict::build(frame, &grid);
    let routed = route_model::routed_nets(&grid)?;
    let shares = share_terminals(&grid, &routed, &plan, &blocks)?;

    // cut tables of every section before any routing model
    let mut refusals = Vec::new();
    for &index in &plan.order {
        let table = cuts::table(&grid, &conflicts, &shares[index], plan.ranges[index]);
        let lines = cuts::describe(&blocks[index].name, &table);
        print_lines(cell, &lines);
        tables.extend(lines);
        if let Err(message) = cuts::refuse(&blocks[index].name, &table) {
            refusals.push((blocks[index].name.clone(), message));
        }
    }
    let _ = std::fs::create_dir_all(folder);
    let _ = std::fs::write(folder.join("sections.txt"), tables.join("\n") + "\n");
    if let Some((name, message)) = refusals.into_iter().next() {
        return Err(Failure {
            status: Status::Unsatisfiable,
            section: Some(name),
            core: Vec::new(),
            message: format!("routing of {cell} at {sites} sites is unsatisfiable: {message}"),
        });
    }

    let (used, stats) = route_sections(frame, &grid, &conflicts, &shares, &plan, &blocks, source, sites, folder)?;

    // the whole cell once more, apart from the section models
    route::check(&grid, &conflicts, &used).map_err(|message| error(format!("{cell}: joined sections: {message}")))?;
    route::connected(&grid, &routed, &used).map_err(|message| error(format!("{cell}: joined sections: {message}")))?;
    let trunk_metal2: i64 = plan.trunks.iter().map(|trunk| trunk.rect.x1 - trunk.rect.x0).sum();
    let mut usage = draw::usage(&grid, &used);
    usage.metal2_length += trunk_metal2;
    let routed = Routed {
        shapes: draw::shapes(&grid, &used),
        variables: stats.variables,
        constraints: stats.constraints,
        deterministic_time: stats.deterministic_time,
        cpu_seconds: stats.cpu_seconds,
        optimal: stats.optimal,
        usage,
        items: stats.items,
        clashes: stats.clashes,
        first_route: stats.first_route,
    };
    Ok(Built { routed, placed, bound, plan, trunk_metal2, placement })
}

/// Counting bound of each section and the columns that the sites allow, refused where the bounds do not fit.
fn bounds_within(frame: &Frame, subckt: &Subckt, source: &LayoutSource, sections: &[(String, Vec<usize>)], sites: i64) -> Result<(Vec<usize>, usize), Failure> {
    let cell = &source.cell;
    let limit = frame.columns_for_sites(sites);
    place::check_given(&subckt.devices, sections, &source.section).map_err(error)?;
    let bounds = place::given_bounds(&subckt.devices, sections, &source.section);
    let bound: usize = bounds.iter().sum();
    eprintln!("layout {cell}: {} devices, {} sections, counting bound {bound} columns, {sites} sites allow {limit} columns", subckt.devices.len(), sections.len());
    if bound > limit {
        return Err(Failure::from(format!(
            "placement of {cell} at {sites} sites is unsatisfiable: its sections' counting bounds add up to {bound} columns and {sites} sites allow {limit}"
        )));
    }
    Ok((bounds, limit))
}

fn plan_failure(cell: &str, sites: i64, failure: PlanError) -> Failure {
    let what = format!("trunk model of {cell} at {sites} sites");
    match failure {
        PlanError::Full(message) => Failure { status: Status::Unsatisfiable, section: None, core: Vec::new(), message: format!("{what} is unsatisfiable: {message}") },
        PlanError::Undecided(message) => Failure { status: Status::Undecided, section: None, core: Vec::new(), message: format!("{what} is undecided: {message}") },
        PlanError::Input(message) => error(format!("{what}: {message}")),
    }
}

/// The best orders and flips of the sections after their first placement, at most `count`, each written as a
/// section_order of the layout source.
pub fn candidates(frame: &Frame, subckt: &Subckt, source: &LayoutSource, sections: &[(String, Vec<usize>)], sites: i64, folder: &Path, count: usize) -> Result<Vec<Vec<String>>, Failure> {
    let wanted = wanted(subckt, source, sections)?;
    let (bounds, limit) = bounds_within(frame, subckt, source, sections, sites)?;
    let pulls = vec![BTreeMap::new(); sections.len()];
    let mut placement = (0, 0, 0.0);
    let (blocks, placed_flips, _) = place_sections(subckt, source, sections, &bounds, limit, &pulls, sites, folder, "first", &mut placement)?;
    let plans = trunk::ranked(frame, subckt, &blocks, &placed_flips, &wanted, &source.pins, sites, None).map_err(|failure| plan_failure(&source.cell, sites, failure))?;
    Ok(plans
        .iter()
        .take(count)
        .map(|plan| plan.order.iter().map(|&index| format!("{}{}", sections[index].0, if plan.flips[index] { " flipped" } else { "" })).collect())
        .collect())
}

/// Place every section on its own within the columns that the source gives it, or else within those that the
/// others' counting bounds leave.
#[allow(clippy::too_many_arguments)]
fn place_sections(
    subckt: &Subckt,
    source: &LayoutSource,
    sections: &[(String, Vec<usize>)],
    bounds: &[usize],
    limit: usize,
    pulls: &[BTreeMap<String, i64>],
    sites: i64,
    folder: &Path,
    pass: &str,
    placement: &mut (usize, usize, f64),
) -> Result<(Vec<Block>, Vec<bool>, Vec<usize>), Failure> {
    let cell = &source.cell;
    let given = place::given_columns(sections, &source.section);
    let mut blocks = Vec::new();
    let mut placed_flips = vec![false; subckt.devices.len()];
    let mut lifted_devices = Vec::new();
    for (index, (name, members)) in sections.iter().enumerate() {
        let room = place::room(bounds, &given, limit, index);
        let devices: Vec<&crate::netlist::Device> = members.iter().map(|&member| &subckt.devices[member]).collect();
        let what = format!("placement model of section {name} of {cell} at {sites} sites");
        let result = place::place_stage(&format!("{name}_{pass}"), &devices, bounds[index], room, source.placement_limit, source.column_weight, &pulls[index], folder, &what)?;
        eprintln!(
            "layout {cell}: section {name}, {pass} placement: {} columns ({} variables, {} constraints, deterministic time {:.2})",
            result.columns, result.variables, result.constraints, result.deterministic_time
        );
        *placement = (placement.0 + result.variables, placement.1 + result.constraints, placement.2 + result.deterministic_time);
        let columns = place::columns_of(&subckt.devices, members, &result, &mut placed_flips);
        lifted_devices.extend(result.lifted.iter().map(|&position| members[position]));
        blocks.push(Block { name: name.clone(), columns });
    }
    Ok((blocks, placed_flips, lifted_devices))
}

/// For each section or stage, the joining nets whose other holders all lie on one side in the order, pulled to that
/// side of the group as it is placed before any flip.
pub fn pulls_of(subckt: &Subckt, sections: &[(String, Vec<usize>)], order: &[usize], flips: &[bool]) -> Vec<BTreeMap<String, i64>> {
    let rank: Vec<usize> = (0..sections.len()).map(|section| order.iter().position(|&other| other == section).unwrap()).collect();
    let joining = joining_nets(subckt, sections);
    let mut pulls = vec![BTreeMap::new(); sections.len()];
    for (net, names) in &joining {
        let holders: Vec<usize> = names.iter().map(|name| sections.iter().position(|(other, _)| other == name).unwrap()).collect();
        for &section in &holders {
            let left = holders.iter().any(|&other| rank[other] < rank[section]);
            let right = holders.iter().any(|&other| rank[other] > rank[section]);
            let side = match (left, right) {
                (true, false) => -1,
                (false, true) => 1,
                _ => continue,
            };
            pulls[section].insert(net.clone(), if flips[section] { -side } else { side });
        }
    }
    pulls
}

/// The layout source's trunks, with every net that joins sections among them.
fn wanted(subckt: &Subckt, source: &LayoutSource, sections: &[(String, Vec<usize>)]) -> Result<Vec<Wanted>, Failure> {
    let mut wanted = Vec::new();
    for trunk in &source.trunk {
        if wanted.iter().any(|other: &Wanted| other.net == trunk.net) {
            return Err(error(format!("trunk {} is listed twice", trunk.net)));
        }
        wanted.push(Wanted { net: trunk.net.clone() });
    }
    if sections.len() > trunk::MOST_SECTIONS {
        return Err(error(format!("{} sections; the trunk model orders at most {}", sections.len(), trunk::MOST_SECTIONS)));
    }
    for want in &wanted {
        let known = subckt.devices.iter().any(|device| [&device.gate, &device.source, &device.drain].iter().any(|net| **net == want.net));
        if !known || want.net == "VDD" || want.net == "VSS" {
            return Err(error(format!("trunk {} is not a signal net of a device", want.net)));
        }
    }
    let joining = joining_nets(subckt, sections);
    for (net, names) in &joining {
        if !wanted.iter().any(|want| &want.net == net) {
            return Err(error(format!("net {net} joins sections {} and has no trunk in the layout source", names.join(" and "))));
        }
    }

    // a trunk of a net local to one section only takes Metal2 and access from that section
    if let Some(want) = wanted.iter().find(|want| !joining.contains_key(&want.net)) {
        return Err(error(format!("trunk {} joins no two sections; a net inside one section is routed there", want.net)));
    }
    Ok(wanted)
}

/// Each section's nets with their terminals there: gates and diffusions by x, a pin in the first section of its net,
/// and a trunk wherever its net has a terminal.
fn share_terminals(grid: &Grid, routed: &BTreeMap<usize, Vec<usize>>, plan: &Plan, blocks: &[Block]) -> Result<Vec<BTreeMap<usize, Vec<usize>>>, Failure> {
    let mut shares: Vec<BTreeMap<usize, Vec<usize>>> = vec![BTreeMap::new(); blocks.len()];
    let inside = |x: i64, section: usize| plan.ranges[section].0 <= x && x < plan.ranges[section].1;
    for (&net, terminals) in routed {
        let places: Vec<i64> = terminals
            .iter()
            .map(|&t| &grid.terminals[t])
            .filter(|t| matches!(t.kind, TerminalKind::Gate(..) | TerminalKind::Diffusion(..)))
            .map(|t| t.x)
            .collect();
        let holding: Vec<usize> = plan.order.iter().copied().filter(|&section| places.iter().any(|&x| inside(x, section))).collect();
        for &section in &holding {
            let share: Vec<usize> = terminals
                .iter()
                .copied()
                .filter(|&t| {
                    let terminal = &grid.terminals[t];
                    match terminal.kind {
                        TerminalKind::Gate(..) | TerminalKind::Diffusion(..) => inside(terminal.x, section),
                        TerminalKind::Pin => holding.first() == Some(&section),
                        TerminalKind::Trunk(_) => true,
                    }
                })
                .collect();
            if share.len() < 2 {
                return Err(error(format!("net {} has a single terminal in section {} and no trunk", grid.nets[net], blocks[section].name)));
            }
            shares[section].insert(net, share);
        }
    }
    Ok(shares)
}

/// Part of the routing limit that a section may use: its own share, or an equal part of what the others leave.
pub fn section_share(source: &LayoutSource, name: &str) -> f64 {
    let own = source.section.iter().find(|section| section.name == name).and_then(|section| section.share);
    own.unwrap_or_else(|| {
        let given: f64 = source.section.iter().filter_map(|section| section.share).sum();
        let open = source.section.iter().filter(|section| section.share.is_none()).count().max(1);
        (1.0 - given).max(0.0) / open as f64
    })
}

struct Stats {
    variables: usize,
    constraints: usize,
    deterministic_time: f64,
    cpu_seconds: f64,
    optimal: bool,
    items: usize,
    /// clashes summed over the sections, and the latest first legal route of any section
    clashes: (usize, Option<usize>),
    first_route: Option<(String, f64, f64)>,
}

/// Route the sections left to right, each within its x range and clear of what the sections before it use.
#[allow(clippy::too_many_arguments)]
fn route_sections(
    frame: &Frame,
    grid: &Grid,
    conflicts: &Conflicts,
    shares: &[BTreeMap<usize, Vec<usize>>],
    plan: &Plan,
    blocks: &[Block],
    source: &LayoutSource,
    sites: i64,
    folder: &Path,
) -> Result<(Vec<Option<usize>>, Stats), Failure> {
    let cell = &source.cell;
    let mut used: Vec<Option<usize>> = vec![None; grid.items.len()];
    let mut stats = Stats { variables: 0, constraints: 0, deterministic_time: 0.0, cpu_seconds: 0.0, optimal: true, items: 0, clashes: (0, None), first_route: None };
    let margin = trunk::section_margin(frame);
    for &index in &plan.order {
        let name = &blocks[index].name;
        let (low, high) = plan.ranges[index];
        let mut section_grid = grid.clone();
        for (item, piece) in section_grid.items.iter_mut().enumerate() {
            if piece.fixed.is_some() {
                continue;
            }
            if let Some(net) = used[item] {
                piece.fixed = Some(net);
                piece.nets = vec![net];
            } else if piece.span.0 < low - margin || piece.span.1 > high + margin {
                piece.nets.clear();
            }
        }
        let before: Vec<&str> = plan.order.iter().take_while(|&&other| other != index).map(|&other| blocks[other].name.as_str()).collect();
        let what = if before.is_empty() {
            format!("routing model of section {name} of {cell} at {sites} sites")
        } else {
            format!("routing model of section {name} of {cell} at {sites} sites, with the wires of section {} fixed", before.join(" and "))
        };
        let section_folder = folder.join(format!("section_{name}"));
        let budget = source.routing_limit * section_share(source, name);
        eprintln!("layout {cell}: section {name}: {budget:.1} deterministic s of the routing limit of {:.1}", source.routing_limit);
        let solved = route::solve(frame, &mut section_grid, conflicts, &shares[index], budget, &section_folder, &what).map_err(|failure| match failure {
            RouteError::Unsatisfiable { message, core } => Failure { status: Status::Unsatisfiable, section: Some(name.clone()), core, message },
            RouteError::Undecided(message) => Failure { status: Status::Undecided, section: Some(name.clone()), core: Vec::new(), message },
            RouteError::Other(message) => Failure { status: Status::Error, section: Some(name.clone()), core: Vec::new(), message },
        })?;
        eprintln!(
            "layout {cell}: section {name}: routed ({} items, {} variables, {} constraints, deterministic time {:.2} of its {budget:.1}, {:.1} CPU s, {})",
            solved.items,
            solved.variables,
            solved.constraints,
            solved.deterministic_time,
            solved.cpu_seconds,
            if solved.optimal { "optimal" } else { "feasible at the limit" }
        );
        for (item, net) in solved.used.iter().enumerate() {
            if net.is_some() && grid.items[item].fixed.is_none() {
                used[item] = *net;
            }
        }
        stats.variables += solved.variables;
        stats.constraints += solved.constraints;
        stats.deterministic_time += solved.deterministic_time;
        stats.cpu_seconds += solved.cpu_seconds;
        stats.optimal &= solved.optimal;
        stats.items += solved.items;
        stats.clashes.0 += solved.clashes.0;
        if let Some(left) = solved.clashes.1 {
            stats.clashes.1 = Some(stats.clashes.1.unwrap_or(0) + left);
        }
        // keep the section whose first route used the most of its allowance
        if let Some((step, time, allowance)) = solved.first_route {
            if stats.first_route.as_ref().is_none_or(|(_, latest, room)| time * room > latest * allowance) {
                stats.first_route = Some((format!("{step} of section {name}"), time, allowance));
            }
        }
    }
    Ok((used, stats))
}

fn print_lines(cell: &str, lines: &[String]) {
    for line in lines {
        eprintln!("layout {cell}: {line}");
    }
}
