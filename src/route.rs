// Cell routing

use crate::conflict::{self, Conflicts, Relation};
use crate::cpsat::{self, Model};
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
}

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
    })
}

/// Route the given nets on a grid in one model, read the answer back and check it.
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

    let (mut model, variables) = route_model::build(grid, conflicts, routed, false);
    let started = std::time::Instant::now();
    let seed = hint::route(grid, conflicts, routed);
    eprintln!(
        "{what}: negotiated route for the hint after {} rounds in {:.1} s leaves {} clashing items and {} nets cut off",
        seed.rounds,
        started.elapsed().as_secs_f64(),
        seed.clashes,
        seed.cut_off
    );
    let _ = std::fs::create_dir_all(folder);
    let _ = std::fs::write(folder.join("hint_clashes.txt"), seed.report.join("\n") + "\n");
    route_model::hint(&mut model, grid, &variables, routed, &seed.used);
    if seed.clashes > 0 || seed.cut_off > 0 || !model.broken_by_hint().is_empty() {
        repair(&mut model, grid, conflicts, routed, &seed, limit / 2.0, folder, what);
    }
    eprintln!(
        "{what}: {} items, {} nets, {} variables, {} constraints",
        grid.items.len(),
        routed.len(),
        model.variable_count(),
        model.constraint_count()
    );
    let answer = match cpsat::solve_outcome(&model, folder, "route", limit, limit / 4.0, what) {
        Ok(answer) => answer,
        Err(failure) if !failure.core.is_empty() || failure.message.contains("unsatisfiable") => {
            let core: Vec<String> = failure.core.iter().map(|name| name.trim_start_matches("net__").to_string()).collect();
            let message = format!("{}; {}", failure.message, core_report(grid, routed, &core, failure.core_minimal));
            return Err(RouteError::Unsatisfiable { message, core });
        }
        Err(failure) if failure.message.contains("undecided") => return Err(RouteError::Undecided(failure.message)),
        Err(failure) => return Err(RouteError::Other(failure.message)),
    };

    // read back the nets of the items, keep what the roots reach, and check the answer
    let mut used: Vec<Option<usize>> = vec![None; grid.items.len()];
    for (index, list) in variables.uses.iter().enumerate() {
        for &(net, literal) in list {
            if answer.holds(literal) {
                used[index] = Some(net);
            }
        }
    }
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
        deterministic_time: answer.deterministic_time,
        cpu_seconds: answer.cpu_seconds,
        optimal: answer.status == cpsat::Status::Optimal,
        items: grid.items.len(),
    })
}

/// Start from the hint in a soft model, where breaking a spacing or area constraint only costs, and hint what that solve reaches.
fn repair(model: &mut Model, grid: &Grid, conflicts: &Conflicts, routed: &BTreeMap<usize, Vec<usize>>, seed: &hint::Hint, limit: f64, folder: &Path, what: &str) {
    let (mut soft, soft_variables) = route_model::build(grid, conflicts, routed, true);
    route_model::hint(&mut soft, grid, &soft_variables, routed, &seed.used);
    match cpsat::solve(&soft, folder, "repair", limit, what) {
        Ok(answer) => {
            let breaks = (0..soft.variable_count()).filter(|&var| soft.name(var).starts_with("break_") && answer.values[var] != 0).count();
            model.clear_hint();
            for var in 0..model.variable_count() {
                if let Some(index) = soft.find(model.name(var)) {
                    model.hint(var, answer.values[index]);
                }
            }
            eprintln!("{what}: the soft model repaired the hint to {breaks} broken constraints");
        }
        Err(message) => eprintln!("{what}: the hint stays as routed ({message})"),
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
fn core_report(grid: &Grid, routed: &BTreeMap<usize, Vec<usize>>, core: &[String], minimal: bool) -> String {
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
        "infeasible core{}: {}; cuts they share: {}",
        if minimal { " (minimal)" } else { "" },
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
}
