// Cell routing

use crate::conflict::{self, Conflicts, Relation};
use crate::cpsat;
use crate::draw;
use crate::frame::Frame;
use crate::geom::{Groups, Shape};
use crate::grid::{self, End, Grid, Layer, TerminalKind, What};
use crate::hint;
use crate::netlist::Subckt;
use crate::route_model;
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

pub use crate::grid::Placed;

pub struct Routed {
    pub shapes: Vec<Shape>,
    pub variables: usize,
    pub constraints: usize,
    pub deterministic_time: f64,
    pub cpu_seconds: f64,
    pub optimal: bool,
    pub usage: draw::Usage,
    pub items: usize,
    pub clashes: (usize, Option<usize>),
    pub first_route: Option<(String, f64, f64)>,
}

/// Why a routing model gave no answer: unsatisfiable with the nets of its core, undecided, or another error.
pub enum RouteError {
    Unsatisfiable { message: String, core: Vec<String> },
    Undecided(String),
    Other(String),
}

impl RouteError {
    pub fn message(&self) -> &str {
        match self {
            RouteError::Unsatisfiable { message, .. } | RouteError::Undecided(message) | RouteError::Other(message) => message,
        }
    }
}

impl From<String> for RouteError {
    fn from(message: String) -> RouteError {
        RouteError::Other(message)
    }
}

/// The nets that an answer gives each item, with the model's size and solve.
pub struct Solved {
    pub used: Vec<Option<usize>>,
    pub variables: usize,
    pub constraints: usize,
    pub deterministic_time: f64,
    pub cpu_seconds: f64,
    pub optimal: bool,
    pub items: usize,
    /// clashing constraints after the negotiated route and after the repair
    pub clashes: (usize, Option<usize>),
    /// the step that found the first legal route and the deterministic time that it took
    /// the step that found the first legal route, the deterministic time within that step, and the step's allowance
    pub first_route: Option<(String, f64, f64)>,
}

/// Shares of the routing limit: the narrow windows together, the whole-cell window, and the optimisation of a legal
/// route, which the core solve takes instead where the whole-cell window proves that no route exists.
pub const NARROW_SHARE: f64 = 0.3;
pub const WHOLE_WINDOW_SHARE: f64 = 0.4;
pub const OPTIMISE_SHARE: f64 = 0.3;

/// Columns either side of each clash in the repair windows, widened in turn.
const WINDOW_COLUMNS: [i64; 3] = [2, 4, 8];

pub fn route(frame: &Frame, subckt: &Subckt, placed: &Placed, pins: &[String], fine: i64, limit: f64, folder: &Path, what: &str) -> Result<Routed, String> {
    let mut grid = grid::build(frame, subckt, placed, pins, fine)?;
    let conflicts = conflict::build(frame, &grid);
    let routed = route_model::routed_nets(&grid)?;
    let solved = solve(frame, &mut grid, &conflicts, &routed, limit, folder, what).map_err(|error| error.message().to_string())?;
    Ok(Routed {
        shapes: draw::shapes(&grid, &solved.used),
        variables: solved.variables,
        constraints: solved.constraints,
        deterministic_time: solved.deterministic_time,
        cpu_seconds: solved.cpu_seconds,
        optimal: solved.optimal,
        usage: draw::usage(&grid, &solved.used),
        items: solved.items,
        clashes: solved.clashes,
        first_route: solved.first_route,
    })
}

/// Route the given nets on a grid: negotiate a route, repair its clashes in windows, then solve the whole model once
/// from the repaired route, read the answer back and check it.
pub fn solve(frame: &Frame, grid: &mut Grid, conflicts: &Conflicts, routed: &BTreeMap<usize, Vec<usize>>, limit: f64, folder: &Path, what: &str) -> Result<Solved, RouteError> {
    route_model::restrict(grid, conflicts, routed, 2 * frame.half_pitch, frame.vertical_pitch);
    let grid = &*grid;

    // a terminal without any access left is a core of its own
    for (net, terminals) in routed {
        for &t in terminals {
            let reachable = grid.items.iter().any(|item| item.ends.contains(&End::Terminal(t)) && item.nets.contains(net));
            if !reachable {
                return Err(RouteError::Unsatisfiable {
                    message: format!(
                        "{what} is unsatisfiable: the {} of net {} has no access left on the grid; infeasible core: {}",
                        describe(grid, t),
                        grid.nets[*net],
                        grid.nets[*net]
                    ),
                    core: vec![grid.nets[*net].clone()],
                });
            }
        }
    }

    // step 1: the negotiated route, checked against every constraint of the model
    let (mut model, variables) = route_model::build(grid, conflicts, routed, false);
    eprintln!("{what}: {} items, {} nets, {} variables, {} constraints", grid.items.len(), routed.len(), model.variable_count(), model.constraint_count());
    let started = std::time::Instant::now();
    let seed = hint::route(grid, conflicts, routed);
    let _ = std::fs::create_dir_all(folder);
    let _ = std::fs::write(folder.join("hint_clashes.txt"), seed.report.join("\n") + "\n");
    route_model::hint(&mut model, grid, &variables, routed, &seed.used);
    let owners = owners(grid, &variables);
    let broken = model.broken_by_hint();
    let clash_items = items_of(&broken, &owners, &model.hinted());
    eprintln!(
        "{what}: step 1, negotiated route after {} rounds in {:.1} s: {} broken constraints over {} items ({} clashing items, {} notches without a bridge and {} nets cut off as the router counts them)",
        seed.rounds,
        started.elapsed().as_secs_f64(),
        broken.len(),
        clash_items.len(),
        seed.clashes,
        seed.notches,
        seed.cut_off
    );
    let mut first_route = broken.is_empty().then(|| ("negotiated route".to_string(), 0.0, 0.0));

    // middle of each clashing item, for the stage that `explore` widens
    let middles: Vec<String> = clash_items.iter().map(|&item| ((grid.items[item].span.0 + grid.items[item].span.1) / 2).to_string()).collect();
    let _ = std::fs::write(folder.join("clash_x.txt"), middles.join("\n") + "\n");

    // step 2: every item outside the windows around the clashes fixed to the route, the windows widened in turn,
    // then the whole cell; the whole model runs only from a legal route
    let mut start = seed.used.clone();
    let mut repaired = None;
    let mut spent = 0.0;
    let mut cpu_seconds = 0.0;
    if !broken.is_empty() {
        let repair = repair(frame, grid, &model, &variables, &seed.used, &clash_items, limit, folder, what).map_err(RouteError::Other)?;
        spent = repair.spent;
        cpu_seconds = repair.cpu_seconds;
        if let Some(message) = repair.unsatisfiable {
            let (core, report) = core(grid, conflicts, routed, limit * OPTIMISE_SHARE, folder, what);
            return Err(RouteError::Unsatisfiable { message: format!("{message}; {report}"), core });
        }
        let Some(used) = repair.used else {
            let last = repair.tried.last().map(|(_, result)| result.clone()).unwrap_or_default();
            return Err(RouteError::Undecided(format!("{what} is undecided: no repair window found a legal route within its allowance ({last})")));
        };
        start = used;
        first_route = repair.first_route;
        repaired = Some(0);
    }

    // step 3: the whole model once, from the legal route, to shorten it; its answer is final
    model.clear_hint();
    route_model::hint(&mut model, grid, &variables, routed, &start);
    let answer = match cpsat::solve_outcome(&model, folder, "route", limit * OPTIMISE_SHARE, cpsat::Kind::Route, what) {
        Ok(answer) => answer,
        Err(failure) if failure.message.contains("undecided") => return Err(RouteError::Undecided(format!("{what} is undecided: the whole model gave no answer from a legal route ({})", failure.message))),
        Err(failure) => return Err(RouteError::Other(format!("the whole model gave no answer from a legal route: {}", failure.message))),
    };
    spent += answer.deterministic_time;
    cpu_seconds += answer.cpu_seconds;
    if let Some((step, time, allowance)) = &first_route {
        eprintln!("{what}: first legal route from the {step} at {time:.3} of its {allowance:.1} deterministic s; routing used {spent:.1} of {limit:.1} deterministic s");
    }

    // read back the nets of the items, keep what the roots reach, and check the answer
    let mut used = read_used(grid, &variables, &answer);
    prune(grid, routed, &mut used);
    let mut listing = String::new();
    for (&net, _) in routed {
        let names: Vec<&str> = (0..grid.items.len()).filter(|&index| used[index] == Some(net)).map(|index| grid.items[index].name.as_str()).collect();
        listing.push_str(&format!("{}: {}\n", grid.nets[net], names.join(" ")));
    }
    let _ = std::fs::write(folder.join("routing.txt"), listing);
    check(grid, conflicts, &used).map_err(|message| format!("{what}: {message}"))?;
    connected(grid, routed, &used).map_err(|message| format!("{what}: {message}"))?;

    Ok(Solved {
        used,
        variables: model.variable_count(),
        constraints: model.constraint_count(),
        deterministic_time: spent,
        cpu_seconds,
        optimal: answer.status == cpsat::Status::Optimal,
        items: grid.items.len(),
        clashes: (broken.len(), repaired),
        first_route,
    })
}

/// What the repair windows gave: a legal route where one succeeded, when it was found, each width tried, and the
/// proof of a whole-cell window that no route exists.
pub struct Repair {
    pub used: Option<Vec<Option<usize>>>,
    pub first_route: Option<(String, f64, f64)>,
    pub tried: Vec<(String, String)>,
    pub unsatisfiable: Option<String>,
    /// deterministic time and CPU time of the window solves
    pub spent: f64,
    pub cpu_seconds: f64,
}

/// Find a legal route near the negotiated one. Every item outside the windows around the clashes is fixed to the
/// route, and the windows widen while something outside stays fixed; a window without a route proves nothing. Where
/// none repairs the route, one whole-cell window follows within what is left of the share. Window solves carry no
/// objective, because the whole model optimises the route that they find.
#[allow(clippy::too_many_arguments)]
pub fn repair(frame: &Frame, grid: &Grid, model: &cpsat::Model, variables: &route_model::Variables, used: &[Option<usize>], clash_items: &BTreeSet<usize>, limit: f64, folder: &Path, what: &str) -> Result<Repair, String> {
    let mut outcome = Repair { used: None, first_route: None, tried: Vec::new(), unsatisfiable: None, spent: 0.0, cpu_seconds: 0.0 };
    let mut plans: Vec<(String, Vec<usize>)> = Vec::new();
    for columns in WINDOW_COLUMNS {
        let spans = windows(grid, clash_items, columns * 2 * frame.half_pitch);
        let outside: Vec<usize> = (0..grid.items.len()).filter(|&index| !variables.uses[index].is_empty() && !inside(&grid.items[index], &spans)).collect();
        if outside.is_empty() {
            break;
        }
        plans.push((format!("windows of {columns} columns"), outside));
    }
    let narrow = plans.len();
    plans.push(("whole-cell window".to_string(), Vec::new()));

    let mut narrow_spent = 0.0;
    for (index, (name, outside)) in plans.into_iter().enumerate() {
        let free = (0..grid.items.len()).filter(|&item| !variables.uses[item].is_empty()).count() - outside.len();
        eprintln!("{what}: step 2, {name} around {} clashing items leave {free} items free", clash_items.len());
        let mut window = model.clone();
        window.clear_objective();
        for &item in &outside {
            for &(net, literal) in &variables.uses[item] {
                window.fix(literal.var(), i64::from(used[item] == Some(net)));
            }
        }

        let part = allowance(limit, narrow, index, narrow_spent);
        let file = name.replace(' ', "_").replace("-", "_");
        match cpsat::solve_outcome(&window, folder, &file, part, cpsat::Kind::Route, what) {
            Ok(answer) => {
                let found = answer.stats.first_solution.unwrap_or(answer.deterministic_time);
                outcome.spent += answer.deterministic_time;
                outcome.cpu_seconds += answer.cpu_seconds;
                eprintln!("{what}: step 2, the {name} repaired the route, first legal route at {found:.3} of its {part:.1} deterministic s");
                outcome.used = Some(read_used(grid, variables, &answer));
                outcome.first_route = Some((name.clone(), found, part));
                outcome.tried.push((name, "repaired".to_string()));
                break;
            }
            Err(failure) if !failure.message.contains("unsatisfiable") && !failure.message.contains("undecided") => return Err(failure.message),
            Err(failure) => {
                outcome.spent += failure.stats.deterministic_time;
                outcome.cpu_seconds += failure.stats.cpu_seconds;
                if index < narrow {
                    narrow_spent += failure.stats.deterministic_time;
                }
                if outside.is_empty() && failure.message.contains("unsatisfiable") {
                    // the repair fixed nothing here, so this proves the model unsatisfiable, given whatever the
                    // model itself holds fixed (the wires of earlier sections)
                    eprintln!("{what}: step 2, the {name} proves that no route exists");
                    outcome.unsatisfiable = Some(failure.message.clone());
                } else {
                    eprintln!("{what}: step 2, the {name} gave no route ({})", failure.message);
                }
                outcome.tried.push((name, failure.message));
            }
        }
    }
    Ok(outcome)
}

/// Deterministic time of a repair window: each narrow width an equal part of what the narrower ones left of their
/// share, and the whole cell a share of its own that no narrow window touches.
pub fn allowance(limit: f64, narrow: usize, index: usize, narrow_spent: f64) -> f64 {
    if index < narrow {
        (limit * NARROW_SHARE - narrow_spent).max(0.0) / (narrow - index) as f64
    } else {
        limit * WHOLE_WINDOW_SHARE
    }
}

/// The item of every use literal and flow variable of the model.
fn owners(grid: &Grid, variables: &route_model::Variables) -> BTreeMap<usize, usize> {
    let mut owners = BTreeMap::new();
    for index in 0..grid.items.len() {
        for (_, literal) in &variables.uses[index] {
            owners.insert(literal.var(), index);
        }
    }
    for (&(index, _), &(forward, backward)) in &variables.flows {
        owners.insert(forward, index);
        owners.insert(backward, index);
    }
    owners
}

/// Items that the route uses in each broken constraint, or every item of one that the route leaves unused.
fn items_of(broken: &[Vec<usize>], owners: &BTreeMap<usize, usize>, hinted: &BTreeMap<usize, i64>) -> BTreeSet<usize> {
    let mut items = BTreeSet::new();
    for vars in broken {
        let owned: Vec<usize> = vars.iter().copied().filter(|var| owners.contains_key(var)).collect();
        let used: Vec<usize> = owned.iter().copied().filter(|var| hinted.get(var).is_some_and(|value| *value != 0)).collect();
        let chosen = if used.is_empty() { owned } else { used };
        items.extend(chosen.iter().map(|var| owners[var]));
    }
    items
}

/// x ranges around the clashing items, merged where they overlap.
fn windows(grid: &Grid, items: &BTreeSet<usize>, reach: i64) -> Vec<(i64, i64)> {
    let mut spans: Vec<(i64, i64)> = items.iter().map(|&index| (grid.items[index].span.0 - reach, grid.items[index].span.1 + reach)).collect();
    spans.sort();
    let mut merged: Vec<(i64, i64)> = Vec::new();
    for (low, high) in spans {
        match merged.last_mut() {
            Some(last) if low <= last.1 => last.1 = last.1.max(high),
            _ => merged.push((low, high)),
        }
    }
    merged
}

fn inside(item: &grid::Item, spans: &[(i64, i64)]) -> bool {
    spans.iter().any(|(low, high)| item.span.0 <= *high && item.span.1 >= *low)
}

/// The net that an answer gives each item.
fn read_used(grid: &Grid, variables: &route_model::Variables, answer: &cpsat::Answer) -> Vec<Option<usize>> {
    let mut used: Vec<Option<usize>> = vec![None; grid.items.len()];
    for (index, list) in variables.uses.iter().enumerate() {
        for &(net, literal) in list {
            if answer.holds(literal) {
                used[index] = Some(net);
            }
        }
    }
    used
}

/// The infeasible core over the nets, from a solve with one worker and an assumption a net.
fn core(grid: &Grid, conflicts: &Conflicts, routed: &BTreeMap<usize, Vec<usize>>, limit: f64, folder: &Path, what: &str) -> (Vec<String>, String) {
    let (model, _) = route_model::build(grid, conflicts, routed, true);
    match cpsat::solve_outcome(&model, folder, "core", limit, cpsat::Kind::Core, what) {
        Err(failure) if failure.message.contains("unsatisfiable") => {
            let core: Vec<String> = failure.core.iter().map(|name| name.trim_start_matches("net__").to_string()).collect();
            let report = core_report(grid, routed, &core);
            (core, report)
        }
        Err(failure) => (Vec::new(), format!("no infeasible core within the core solve's limit ({})", failure.message)),
        Ok(_) => (Vec::new(), "the core solve found a route that the routing solve proved impossible".to_string()),
    }
}

fn describe(grid: &Grid, terminal: usize) -> String {
    match grid.terminals[terminal].kind {
        TerminalKind::Diffusion(slot, row) => format!("{} diffusion at slot {slot}", ["NMOS", "PMOS"][row]),
        TerminalKind::Gate(column, part) => format!("gate of column {column} ({part:?})"),
        TerminalKind::Pin => "pin".to_string(),
        TerminalKind::Trunk(trunk) => format!("trunk {trunk}"),
    }
}

/// The nets of a core and the cuts between columns that two or more of them cross.
fn core_report(grid: &Grid, routed: &BTreeMap<usize, Vec<usize>>, core: &[String]) -> String {
    if core.is_empty() {
        return "no infeasible core over the nets (the fixed shapes alone conflict)".to_string();
    }
    let mut spans: Vec<(String, i64, i64)> = Vec::new();
    for name in core {
        let Some(net) = grid.nets.iter().position(|other| other == name) else { continue };
        let xs: Vec<i64> = routed[&net].iter().map(|&t| &grid.terminals[t]).filter(|t| !matches!(t.kind, TerminalKind::Pin | TerminalKind::Trunk(_))).map(|t| t.x).collect();
        spans.push((name.clone(), *xs.iter().min().unwrap_or(&0), *xs.iter().max().unwrap_or(&0)));
    }
    let mut cuts = Vec::new();
    for stop in &grid.stops {
        let Some(p) = stop.position else { continue };
        if p % 2 != 0 {
            continue;
        }
        let crossing: Vec<&str> = spans.iter().filter(|(_, low, high)| *low < stop.x && stop.x < *high).map(|(name, _, _)| name.as_str()).collect();
        if crossing.len() >= 2 {
            cuts.push(format!("slot {} at {:.3} um ({})", p / 2, stop.x as f64 / 1000.0, crossing.join(", ")));
        }
    }
    format!(
        "infeasible core: {}; cuts they share: {}",
        core.join(", "),
        if cuts.is_empty() { "none".to_string() } else { cuts.join("; ") }
    )
}

/// Drop used items that no drawn shape joins to a terminal of their net.
fn prune(grid: &Grid, routed: &BTreeMap<usize, Vec<usize>>, used: &mut [Option<usize>]) {
    for (&net, terminals) in routed {
        let (members, mut groups) = pieces(grid, net, used);
        let roots: BTreeSet<usize> = terminals.iter().filter_map(|&t| terminal_member(grid, net, t, &members)).map(|member| groups.root(member)).collect();
        for (member, &index) in members.iter().enumerate() {
            if grid.items[index].fixed.is_none() && !roots.contains(&groups.root(member)) {
                used[index] = None;
            }
        }
    }
}

/// Check the answer against every spacing relation of the grid, apart from the model.
pub fn check(grid: &Grid, conflicts: &Conflicts, used: &[Option<usize>]) -> Result<(), String> {
    let net_of = |index: usize| -> Option<usize> {
        match grid.items[index].fixed {
            Some(owner) => Some(owner),
            None => used[index],
        }
    };
    for (a, b, relation) in &conflicts.pairs {
        let (Some(net_a), Some(net_b)) = (net_of(*a), net_of(*b)) else { continue };
        let clash = match relation {
            Relation::Exclusive => true,
            Relation::Foreign => net_a != net_b,
            Relation::Bridged(bridges) => net_a != net_b || !bridges.iter().any(|&bridge| net_of(bridge) == Some(net_a)),
        };
        if clash {
            let bridges = match relation {
                Relation::Bridged(bridges) => bridges.iter().map(|&bridge| format!("{} ({:?})", grid.items[bridge].name, net_of(bridge))).collect::<Vec<_>>().join(", "),
                _ => String::new(),
            };
            return Err(format!(
                "the answer breaks a spacing rule between {} of net {} and {} of net {} ({relation:?}{})",
                grid.items[*a].name,
                grid.nets.get(net_a).map_or("none", String::as_str),
                grid.items[*b].name,
                grid.nets.get(net_b).map_or("none", String::as_str),
                if bridges.is_empty() { String::new() } else { format!(", bridges {bridges}") }
            ));
        }
    }
    Ok(())
}

/// The used and fixed items of a net, grouped where their drawn Metal1, Metal2 or poly touch.
fn pieces(grid: &Grid, net: usize, used: &[Option<usize>]) -> (Vec<usize>, Groups) {
    let members: Vec<usize> = (0..grid.items.len()).filter(|&index| used[index] == Some(net) || grid.items[index].fixed == Some(net)).collect();
    let mut groups = Groups::new(members.len());
    for a in 0..members.len() {
        for b in a + 1..members.len() {
            let joined = grid.items[members[a]].shapes.iter().any(|(layer, ra, drawn)| {
                *drawn
                    && matches!(layer, Layer::Metal1 | Layer::Metal2 | Layer::GatPoly)
                    && grid.items[members[b]].shapes.iter().any(|(other, rb, drawn)| *drawn && other == layer && ra.touches(rb))
            });
            if joined {
                groups.join(a, b);
            }
        }
    }
    (members, groups)
}

/// The member that a terminal meets: its gate line, or its contact or access point.
fn terminal_member(grid: &Grid, net: usize, terminal: usize, members: &[usize]) -> Option<usize> {
    let place = &grid.terminals[terminal];
    members.iter().position(|&index| {
        let item = &grid.items[index];
        match place.kind {
            TerminalKind::Gate(..) => item.fixed == Some(net) && item.shapes.iter().any(|(layer, rect, _)| *layer == Layer::GatPoly && rect.x0 <= place.x && place.x <= rect.x1),
            TerminalKind::Trunk(trunk) => item.what == What::Trunk(trunk),
            _ => item.fixed.is_none() && item.ends.contains(&End::Terminal(terminal)) && !matches!(item.what, What::Jog(..) | What::Channel(..)),
        }
    })
}

/// Check from the drawn shapes alone that every net's terminals touch one connected piece.
pub fn connected(grid: &Grid, routed: &BTreeMap<usize, Vec<usize>>, used: &[Option<usize>]) -> Result<(), String> {
    for (&net, terminals) in routed {
        let (members, mut groups) = pieces(grid, net, used);
        let mut found = BTreeSet::new();
        for &t in terminals {
            let Some(member) = terminal_member(grid, net, t, &members) else {
                return Err(format!("the drawn shapes of net {} do not reach its {}", grid.nets[net], describe(grid, t)));
            };
            found.insert(groups.root(member));
        }
        if found.len() > 1 {
            return Err(format!("the drawn shapes of net {} fall into {} separate pieces", grid.nets[net], found.len()));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Rect;
    use crate::grid::{Item, Terminal};
    use std::collections::HashMap;

    fn item(what: What, shapes: Vec<(Layer, Rect, bool)>, ends: Vec<End>) -> Item {
        Item { name: format!("{what:?}"), what, shapes, ends, nets: vec![0], fixed: None, cost: 1, span: (0, 0) }
    }

    /// Two diffusion contacts of net a, 1 um apart, and a Metal1 wire from the first that ends at `reach`.
    fn two_contacts(reach: i64) -> Grid {
        let pad = |x: i64| vec![(Layer::Metal1, Rect::new(x - 130, 0, x + 130, 160), true)];
        let items = vec![
            item(What::Node1(0, 0), vec![], vec![]),
            item(What::Node1(1, 0), vec![], vec![]),
            item(What::Contact(0, 0, 0), pad(0), vec![End::Terminal(0), End::Node(0)]),
            item(What::Contact(1, 0, 0), pad(1000), vec![End::Terminal(1), End::Node(1)]),
            item(What::Wire1H(0, 0), vec![(Layer::Metal1, Rect::new(-80, 0, reach, 160), true)], vec![End::Node(0), End::Node(1)]),
        ];
        Grid {
            nets: vec!["a".into(), "VSS".into(), "VDD".into()],
            supply: [1, 2],
            stops: vec![],
            tracks: vec![0],
            items,
            index: HashMap::new(),
            terminals: vec![
                Terminal { net: 0, kind: TerminalKind::Diffusion(0, 0), x: 0 },
                Terminal { net: 0, kind: TerminalKind::Diffusion(1, 0), x: 1000 },
            ],
            activ: vec![],
            heights: vec![],
            m1_area: 0,
            m1_width: 0,
        }
    }

    fn routed() -> BTreeMap<usize, Vec<usize>> {
        BTreeMap::from([(0, vec![0, 1])])
    }

    #[test]
    fn drawn_wire_that_touches_both_contacts_connects() {
        eprintln!("readback: a wire that reaches the second contact's pad joins the net");
        let grid = two_contacts(870);
        assert!(connected(&grid, &routed(), &[None, None, Some(0), Some(0), Some(0)]).is_ok());
    }

    #[test]
    fn drawn_wire_five_nanometres_short_fails() {
        eprintln!("readback: a wire that stops 5 nm before the second contact's pad leaves two pieces");
        let grid = two_contacts(865);
        let message = connected(&grid, &routed(), &[None, None, Some(0), Some(0), Some(0)]).unwrap_err();
        assert!(message.contains("2 separate pieces"), "unexpected message: {message}");
    }

    #[test]
    fn missing_contact_fails() {
        eprintln!("readback: an answer without the second contact does not reach that diffusion");
        let grid = two_contacts(870);
        let message = connected(&grid, &routed(), &[None, None, Some(0), None, Some(0)]).unwrap_err();
        assert!(message.contains("do not reach its NMOS diffusion at slot 1"), "unexpected message: {message}");
    }

    #[test]
    fn spacing_recheck_refuses_two_nets_on_foreign_items() {
        eprintln!("readback: foreign items may carry one net, never two; exclusive items never both");
        let grid = two_contacts(870);
        let foreign = Conflicts { pairs: vec![(2, 4, Relation::Foreign)] };
        assert!(check(&grid, &foreign, &[None, None, Some(0), None, Some(0)]).is_ok());
        assert!(check(&grid, &foreign, &[None, None, Some(0), None, Some(1)]).is_err());
        assert!(check(&grid, &foreign, &[None, None, Some(1), None, Some(0)]).is_err());
        let exclusive = Conflicts { pairs: vec![(2, 4, Relation::Exclusive)] };
        assert!(check(&grid, &exclusive, &[None, None, Some(0), None, Some(0)]).is_err());
        let bridged = Conflicts { pairs: vec![(2, 3, Relation::Bridged(vec![4]))] };
        assert!(check(&grid, &bridged, &[None, None, Some(0), Some(0), Some(0)]).is_ok());
        assert!(check(&grid, &bridged, &[None, None, Some(0), Some(0), None]).is_err());
    }

    #[test]
    fn via_area_matches_the_hand_figure() {
        eprintln!("via area: (0.09 - 0.29 x 0.21) um2 / 0.16 um = 0.182 um of wire past a 0.145 um pad, and a wire of 1 um carries 0.935 um past it");
        let pad = vec![(Layer::Metal1, Rect::new(-145, -105, 145, 105), true)];
        let wire = vec![(Layer::Metal1, Rect::new(-80, -80, 1080, 80), true)];
        let mut grid = two_contacts(870);
        grid.m1_area = 90_000;
        grid.m1_width = 160;
        grid.items = vec![item(What::Fixed(0), pad, vec![]), item(What::Fixed(1), wire, vec![])];
        assert_eq!(grid.via_need(0), 182);
        assert_eq!(grid.beyond_pad(0, 1), 1000 - 65);
    }

    /// Seven inverters in separate columns: I0 drives Y0 across the cell to I1 at the far end, and I2 to I6 form a
    /// chain between them. The route is legal: the negotiated one, or else the whole model's answer.
    struct Long {
        frame: Frame,
        grid: Grid,
        conflicts: Conflicts,
        routed: BTreeMap<usize, Vec<usize>>,
        model: cpsat::Model,
        variables: route_model::Variables,
        used: Vec<Option<usize>>,
        xs: Vec<i64>,
    }

    fn long_cell(name: &str) -> Long {
        use crate::netlist::{Device, Kind};
        let frame = crate::frame::committed();
        let inverter = |index: usize, input: &str, output: &str| {
            [Kind::Nmos, Kind::Pmos].map(|kind| {
                let (prefix, rail) = if kind == Kind::Nmos { ("MN", "VSS") } else { ("MP", "VDD") };
                Device { name: format!("{prefix}{index}"), kind, drain: output.into(), gate: input.into(), source: rail.into(), bulk: rail.into(), width: 420, length: 130 }
            })
        };
        let chain = [("A", "Y0"), ("Y0", "Z"), ("B", "b2"), ("b2", "b3"), ("b3", "b4"), ("b4", "b5"), ("b5", "W")];
        let devices: Vec<Device> = chain.iter().enumerate().flat_map(|(index, (input, output))| inverter(index, input, output)).collect();
        let ports = ["Z", "W", "A", "B", "VDD", "VSS"].map(String::from).to_vec();
        let subckt = Subckt { name: "long_t".into(), ports, devices, directions: Default::default() };

        // I0, I2 to I6, then I1, with an empty column between each two
        let mut gate = Vec::new();
        for inverter in [0, 2, 3, 4, 5, 6, 1] {
            if !gate.is_empty() {
                gate.push([None, None]);
            }
            gate.push([Some(2 * inverter), Some(2 * inverter + 1)]);
        }
        let (xs, width) = crate::place::positions(&frame, &gate, 20).unwrap();
        let placed = Placed { columns: gate.len(), xs: xs.clone(), width, gate, flipped: vec![false; subckt.devices.len()], lifted: vec![] };
        let pins = ["A", "B", "W", "Z"].map(String::from).to_vec();
        let mut grid = grid::build(&frame, &subckt, &placed, &pins, 1).unwrap();
        let conflicts = conflict::build(&frame, &grid);
        let routed = route_model::routed_nets(&grid).unwrap();
        route_model::restrict(&mut grid, &conflicts, &routed, 2 * frame.half_pitch, frame.vertical_pitch);
        let (mut model, variables) = route_model::build(&grid, &conflicts, &routed, false);
        let seed = hint::route(&grid, &conflicts, &routed);
        route_model::hint(&mut model, &grid, &variables, &routed, &seed.used);
        let mut used = seed.used;
        if !model.broken_by_hint().is_empty() {
            let folder = std::env::temp_dir().join(format!("iterflop_long_{}_{name}", std::process::id()));
            let answer = cpsat::solve_outcome(&model, &folder, "base", 20.0, cpsat::Kind::Route, "long_t").map_err(|failure| failure.message).unwrap();
            used = read_used(&grid, &variables, &answer);
            let _ = std::fs::remove_dir_all(&folder);
        }
        Long { frame, grid, conflicts, routed, model, variables, used, xs }
    }

    impl Long {
        /// An unused item beside a used one, given to another net near x, which breaks one spacing constraint.
        fn plant(&self, used: &mut [Option<usize>], x: i64) -> usize {
            let centre = |item: usize| (self.grid.items[item].span.0 + self.grid.items[item].span.1) / 2;
            let (_, item, net) = self
                .conflicts
                .pairs
                .iter()
                .flat_map(|(a, b, _)| [(*a, *b), (*b, *a)])
                .filter_map(|(taken, free)| {
                    let owner = used[taken]?;
                    if used[free].is_some() || self.grid.items[free].fixed.is_some() {
                        return None;
                    }
                    let other = self.variables.uses[free].iter().map(|(net, _)| *net).find(|net| *net != owner)?;
                    Some(((centre(free) - x).abs(), free, other))
                })
                .min()
                .unwrap();
            used[item] = Some(net);
            item
        }

        fn broken(&self, used: &[Option<usize>]) -> (usize, BTreeSet<usize>) {
            let mut model = self.model.clone();
            model.clear_hint();
            route_model::hint(&mut model, &self.grid, &self.variables, &self.routed, used);
            let broken = model.broken_by_hint();
            (broken.len(), items_of(&broken, &owners(&self.grid, &self.variables), &model.hinted()))
        }

        fn repair(&self, used: &[Option<usize>], clashes: &BTreeSet<usize>, limit: f64, name: &str) -> Repair {
            let folder = std::env::temp_dir().join(format!("iterflop_repair_{}_{name}", std::process::id()));
            let outcome = repair(&self.frame, &self.grid, &self.model, &self.variables, used, clashes, limit, &folder, name).unwrap();
            let _ = std::fs::remove_dir_all(&folder);
            outcome
        }

        fn gate_x(&self, column: usize) -> i64 {
            self.xs[2 * column + 1]
        }
    }

    #[test]
    fn one_planted_clash_is_repaired_inside_its_window() {
        eprintln!("repair: a clash planted in the middle of a legal route is repaired by the two-column window, and nothing outside it moves");
        let cell = long_cell("one");
        assert_eq!(cell.broken(&cell.used).0, 0, "the base route is not legal");
        let mut planted = cell.used.clone();
        cell.plant(&mut planted, cell.gate_x(6));
        let (count, clashes) = cell.broken(&planted);
        assert!(count > 0, "the planted item breaks nothing");
        let outcome = cell.repair(&planted, &clashes, 60.0, "one");
        assert_eq!(outcome.tried, vec![("windows of 2 columns".to_string(), "repaired".to_string())]);
        let repaired = outcome.used.expect("the window did not repair the route");
        assert_eq!(cell.broken(&repaired).0, 0);
        let spans = windows(&cell.grid, &clashes, 2 * 2 * cell.frame.half_pitch);
        for index in (0..cell.grid.items.len()).filter(|&index| !inside(&cell.grid.items[index], &spans)) {
            assert_eq!(repaired[index], planted[index], "{} outside the window moved", cell.grid.items[index].name);
        }
    }

    #[test]
    fn two_clashes_eleven_columns_apart_are_repaired_in_one_model() {
        eprintln!("repair: clashes planted at columns 0 and 11 lie in two windows that one solve repairs");
        let cell = long_cell("two");
        let mut planted = cell.used.clone();
        cell.plant(&mut planted, cell.gate_x(0));
        cell.plant(&mut planted, cell.gate_x(11));
        let (_, clashes) = cell.broken(&planted);
        assert_eq!(windows(&cell.grid, &clashes, 2 * 2 * cell.frame.half_pitch).len(), 2, "the two clashes share a window");
        let outcome = cell.repair(&planted, &clashes, 60.0, "two");
        assert_eq!(outcome.tried, vec![("windows of 2 columns".to_string(), "repaired".to_string())]);
        assert_eq!(cell.broken(&outcome.used.expect("no repair")).0, 0);
    }

    #[test]
    fn a_window_without_a_route_widens_and_never_fails_the_cell() {
        eprintln!("repair: with Y0's wires cut at columns 2 and 3, the two-column windows around its cut-off diffusions find no route, and wider ones repair it");
        let cell = long_cell("widen");
        let y0 = cell.grid.nets.iter().position(|net| net == "Y0").unwrap();
        let mut planted = cell.used.clone();
        let (low, high) = (cell.gate_x(2), cell.gate_x(3));
        for (index, item) in cell.grid.items.iter().enumerate() {
            if planted[index] == Some(y0) && item.fixed.is_none() && item.span.1 >= low && item.span.0 <= high {
                planted[index] = None;
            }
        }
        let (count, clashes) = cell.broken(&planted);
        assert!(count > 0);
        let outcome = cell.repair(&planted, &clashes, 60.0, "widen");
        eprintln!("  widths tried: {:?}", outcome.tried);
        assert!(outcome.tried.len() >= 2 && outcome.tried[0].1 != "repaired", "{:?}", outcome.tried);
        assert!(outcome.unsatisfiable.is_none());
        assert_eq!(cell.broken(&outcome.used.expect("no window repaired the route")).0, 0);
    }

    #[test]
    fn window_allowances_keep_the_whole_cell_share() {
        eprintln!("repair budget: at a limit of 60 the shares add up to the limit, the whole-cell window keeps 24 after zero, one or three narrow windows, and narrow widths split 18");
        assert!((NARROW_SHARE + WHOLE_WINDOW_SHARE + OPTIMISE_SHARE - 1.0).abs() < 1e-9);
        assert_eq!(allowance(60.0, 0, 0, 0.0), 24.0);
        assert_eq!(allowance(60.0, 1, 0, 0.0), 18.0);
        assert_eq!(allowance(60.0, 1, 1, 18.0), 24.0);
        assert_eq!(allowance(60.0, 3, 0, 0.0), 6.0);
        assert_eq!(allowance(60.0, 3, 1, 2.0), 8.0);
        assert_eq!(allowance(60.0, 3, 2, 18.5), 0.0);
        assert_eq!(allowance(60.0, 3, 3, 18.0), 24.0);
    }

    #[test]
    fn an_undecided_whole_cell_window_leaves_no_route_and_no_proof() {
        eprintln!("repair: at a tiny limit every window, the whole cell too, ends undecided, so the repair gives neither a route nor a proof");
        let cell = long_cell("tiny");
        let mut planted = cell.used.clone();
        cell.plant(&mut planted, cell.gate_x(6));
        let (_, clashes) = cell.broken(&planted);
        let outcome = cell.repair(&planted, &clashes, 0.001, "tiny");
        eprintln!("  tried: {:?}", outcome.tried);
        assert!(outcome.used.is_none() && outcome.unsatisfiable.is_none());
        assert_eq!(outcome.tried.last().map(|(name, _)| name.as_str()), Some("whole-cell window"));
        assert!(outcome.tried.iter().all(|(_, result)| result.contains("undecided")));
    }

    #[test]
    fn a_planted_pin_collision_counts_as_a_clash() {
        eprintln!("clash check: two pins moved onto one Metal2 track of the block break the one-pin constraint, which the router's own count misses");
        let cell = long_cell("pins");
        let pin_of = |used: &[Option<usize>], net: &str| {
            let net = cell.grid.nets.iter().position(|name| name == net).unwrap();
            (0..cell.grid.items.len()).find(|&index| used[index] == Some(net) && matches!(cell.grid.items[index].what, What::Pin(..))).unwrap()
        };
        let (a, b) = (pin_of(&cell.used, "A"), pin_of(&cell.used, "B"));
        let (What::Pin(_, stop_a, _), What::Pin(net_b, stop_b, track_b)) = (cell.grid.items[a].what.clone(), cell.grid.items[b].what.clone()) else { unreachable!() };
        assert_ne!(stop_a, stop_b);
        let mut planted = cell.used.clone();
        let moved = (0..cell.frame.tracks.len())
            .filter_map(|track| cell.grid.index.get(&What::Pin(net_b, stop_a, track)).copied())
            .find(|&index| index != a && cell.variables.uses[index].iter().any(|(net, _)| *net == net_b));
        let Some(moved) = moved else { panic!("pin B has no access point on pin A's track") };
        planted[b] = None;
        planted[moved] = Some(net_b);
        eprintln!("  pin B moved from stop {stop_b} track {track_b} to pin A's stop {stop_a}");
        let mut model = cell.model.clone();
        model.clear_hint();
        route_model::hint(&mut model, &cell.grid, &cell.variables, &cell.routed, &planted);
        let owners = owners(&cell.grid, &cell.variables);
        let both = model.broken_by_hint().iter().any(|vars| {
            let items: BTreeSet<usize> = vars.iter().filter_map(|var| owners.get(var).copied()).collect();
            items.contains(&a) && items.contains(&moved)
        });
        assert!(both, "no broken constraint holds both pins");
    }
}
