// Routing model of every net

use crate::conflict::{Conflicts, Relation};
use crate::cpsat::{Lit, Model};
use crate::grid::{End, Grid, TerminalKind, What};
use std::collections::BTreeMap;

/// Net regions, in columns for internal nets and in Metal2 pitches for pins.
pub const REGION_COLUMNS: i64 = 2;
pub const REGION_PITCHES: i64 = 3;

pub struct Variables {
    /// literal of each net that may use an item
    pub uses: Vec<Vec<(usize, Lit)>>,
    /// assumption literal of each routed net
    pub enable: BTreeMap<usize, Lit>,
    /// forward and backward flow of each item and net
    pub flows: BTreeMap<(usize, usize), (usize, usize)>,
}

/// Nets with two or more terminals, each with its terminals and the first as the root.
pub fn routed_nets(grid: &Grid) -> Result<BTreeMap<usize, Vec<usize>>, String> {
    let mut terminals: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for (index, terminal) in grid.terminals.iter().enumerate() {
        terminals.entry(terminal.net).or_default().push(index);
    }
    for (net, list) in terminals.iter_mut() {
        if list.len() < 2 {
            return Err(format!("net {} reaches a single terminal", grid.nets[*net]));
        }
        // a gate is the root where there is one, since its poly may pass the tree on
        list.sort_by_key(|&t| match grid.terminals[t].kind {
            TerminalKind::Gate(..) => 0,
            TerminalKind::Diffusion(..) => 1,
            TerminalKind::Pin => 2,
            TerminalKind::Trunk(_) => 3,
        });
    }
    Ok(terminals)
}

/// Narrow each item's nets to the routed nets whose region holds it, clear of fixed shapes and with usable ends.
pub fn restrict(grid: &mut Grid, conflicts: &Conflicts, routed: &BTreeMap<usize, Vec<usize>>, pitch: i64, metal2_pitch: i64) {
    let mut region: BTreeMap<usize, (i64, i64)> = BTreeMap::new();
    for (net, list) in routed {
        let inner: Vec<i64> =
            list.iter().map(|&t| &grid.terminals[t]).filter(|t| !matches!(t.kind, TerminalKind::Pin | TerminalKind::Trunk(_))).map(|t| t.x).collect();
        let pinned = list.iter().any(|&t| grid.terminals[t].kind == TerminalKind::Pin);
        let margin = REGION_COLUMNS * pitch + if pinned { REGION_PITCHES * metal2_pitch } else { 0 };
        let low = inner.iter().min().copied().unwrap_or(0) - margin;
        let high = inner.iter().max().copied().unwrap_or(i64::MAX / 2) + margin;
        region.insert(*net, (low, high));
    }
    for item in grid.items.iter_mut().filter(|item| item.fixed.is_none()) {
        let centre = (item.span.0 + item.span.1) / 2;
        item.nets.retain(|net| region.get(net).is_some_and(|(low, high)| centre >= *low && centre <= *high));
    }

    // shapes that every solution has leave only their own net near them
    for (a, b, relation) in &conflicts.pairs {
        for (item, fixed) in [(*a, *b), (*b, *a)] {
            let Some(owner) = grid.items[fixed].fixed else { continue };
            if grid.items[item].fixed.is_some() {
                continue;
            }
            match relation {
                Relation::Foreign | Relation::Bridged(_) => grid.items[item].nets.retain(|net| *net == owner),
                Relation::Exclusive => grid.items[item].nets.clear(),
            }
        }
    }

    // an item needs its nodes to allow its net
    for index in 0..grid.items.len() {
        let needed: Vec<usize> = grid.items[index].ends.iter().filter_map(|end| if let End::Node(node) = end { Some(*node) } else { None }).collect();
        let allowed: Vec<usize> =
            grid.items[index].nets.iter().copied().filter(|net| needed.iter().all(|&other| grid.items[other].nets.contains(net))).collect();
        grid.items[index].nets = allowed;
    }
}

/// The routing model. A core model holds one assumption a net for the infeasible core; a routing model holds
/// none and fixes every net on, because CP-SAT solves a model with assumptions on one sequential worker.
pub fn build(grid: &Grid, conflicts: &Conflicts, routed: &BTreeMap<usize, Vec<usize>>, core: bool) -> (Model, Variables) {
    let mut model = Model::default();
    let mut uses: Vec<Vec<(usize, Lit)>> = vec![Vec::new(); grid.items.len()];
    for (index, item) in grid.items.iter().enumerate() {
        if item.fixed.is_some() || matches!(item.what, What::Node1(..) | What::Node2(..)) {
            continue;
        }
        for &net in &item.nets {
            uses[index].push((net, model.boolean(&format!("{}__{}", item.name, grid.nets[net]))));
        }
    }
    let mut enable = BTreeMap::new();
    for &net in routed.keys() {
        let literal = model.boolean(&format!("net__{}", grid.nets[net]));
        if core {
            model.assume(literal);
        } else {
            model.bool_or(&[literal]);
        }
        enable.insert(net, literal);
    }
    let mut variables = Variables { uses, enable, flows: BTreeMap::new() };

    one_net_an_item(&mut model, &variables);
    relations(&mut model, grid, &variables, conflicts);
    via_areas(&mut model, grid, &variables);
    access_limits(&mut model, grid, &variables);
    flows(&mut model, grid, &mut variables, routed);

    // Metal2 first, then wire length
    if !core {
        for (index, list) in variables.uses.iter().enumerate() {
            for (_, literal) in list {
                if grid.items[index].cost > 0 {
                    model.minimize(literal.var(), grid.items[index].cost);
                }
            }
        }
    }
    (model, variables)
}

fn lit(variables: &Variables, item: usize, net: usize) -> Option<Lit> {
    variables.uses[item].iter().find(|(n, _)| *n == net).map(|(_, literal)| *literal)
}

fn one_net_an_item(model: &mut Model, variables: &Variables) {
    for list in &variables.uses {
        if list.len() > 1 {
            model.at_most(&list.iter().map(|(_, literal)| (literal.var(), 1)).collect::<Vec<_>>(), 1);
        }
    }
}

fn relations(model: &mut Model, grid: &Grid, variables: &Variables, conflicts: &Conflicts) {
    let count = variables.uses.len();
    let mut foreign: Vec<Vec<usize>> = vec![Vec::new(); count];
    let mut exclusive: Vec<Vec<usize>> = vec![Vec::new(); count];
    for (a, b, relation) in &conflicts.pairs {
        // beside a fixed shape of its own net, an item needs a bridge of that net
        if let Relation::Bridged(bridges) = relation {
            for (item, fixed) in [(*a, *b), (*b, *a)] {
                let Some(owner) = grid.items[fixed].fixed else { continue };
                let Some(literal) = lit(variables, item, owner) else { continue };
                let mut terms = vec![(literal.var(), 1)];
                terms.extend(bridges.iter().filter_map(|&bridge| lit(variables, bridge, owner)).map(|bridge| (bridge.var(), -1)));
                model.at_most(&terms, 0);
            }
        }
        if variables.uses[*a].is_empty() || variables.uses[*b].is_empty() {
            continue;
        }
        match relation {
            Relation::Exclusive => exclusive[*a].push(*b),
            Relation::Foreign => foreign[*a].push(*b),
            Relation::Bridged(bridges) => {
                foreign[*a].push(*b);

                // one net fills the notch with a bridge
                for &(net, literal) in &variables.uses[*a] {
                    let Some(other) = lit(variables, *b, net) else { continue };
                    let mut terms = vec![(literal.var(), 1), (other.var(), 1)];
                    terms.extend(bridges.iter().filter_map(|&bridge| lit(variables, bridge, net)).map(|bridge| (bridge.var(), -1)));
                    model.at_most(&terms, 1);
                }
            }
        }
    }

    // an item in use leaves its close neighbours to its own net, and its exclusive ones unused
    for item in 0..count {
        for &(net, literal) in &variables.uses[item] {
            let mut terms: Vec<(usize, i64)> = Vec::new();
            for &other in &foreign[item] {
                terms.extend(variables.uses[other].iter().filter(|(m, _)| *m != net).map(|(_, l)| (l.var(), 1)));
            }
            for &other in &exclusive[item] {
                terms.extend(variables.uses[other].iter().map(|(_, l)| (l.var(), 1)));
            }
            if !terms.is_empty() {
                model.linear(&terms, 0, 0, &[literal]);
            }
        }
    }
}

fn via_areas(model: &mut Model, grid: &Grid, variables: &Variables) {
    let mut wires: Vec<Vec<usize>> = vec![Vec::new(); grid.items.len()];
    for (index, item) in grid.items.iter().enumerate() {
        if matches!(item.what, What::Wire1H(..) | What::Wire1V(..)) {
            for end in &item.ends {
                if let End::Node(node) = end {
                    wires[*node].push(index);
                }
            }
        }
    }

    // a via's Metal1 node carries enough wire beyond the via pad to meet the area rule
    for (index, item) in grid.items.iter().enumerate() {
        let (What::Via(..), Some(End::Node(node))) = (&item.what, item.ends.first()) else { continue };
        for &(net, literal) in &variables.uses[index] {
            let terms: Vec<(usize, i64)> = wires[*node]
                .iter()
                .filter_map(|&wire| lit(variables, wire, net).map(|wire_literal| (wire_literal.var(), grid.beyond_pad(index, wire))))
                .collect();
            model.linear(&terms, grid.via_need(index), i64::MAX, &[literal]);
        }
    }
}

fn access_limits(model: &mut Model, grid: &Grid, variables: &Variables) {
    // one pin on each Metal2 track of the block
    let mut by_stop: BTreeMap<usize, Vec<(usize, i64)>> = BTreeMap::new();
    for (index, item) in grid.items.iter().enumerate() {
        if let What::Pin(_, s, _) = item.what {
            by_stop.entry(s).or_default().extend(variables.uses[index].iter().map(|(_, literal)| (literal.var(), 1)));
        }
    }
    for terms in by_stop.values() {
        if terms.len() > 1 {
            model.at_most(terms, 1);
        }
    }

    // one contact on each diffusion and one access point on each pin, since nothing drawn joins two of them
    let mut by_terminal: BTreeMap<usize, Vec<(usize, i64)>> = BTreeMap::new();
    for (index, item) in grid.items.iter().enumerate() {
        for end in &item.ends {
            if let End::Terminal(t) = end {
                if matches!(grid.terminals[*t].kind, TerminalKind::Diffusion(..) | TerminalKind::Pin) {
                    by_terminal.entry(*t).or_default().extend(variables.uses[index].iter().map(|(_, literal)| (literal.var(), 1)));
                }
            }
        }
    }
    for terms in by_terminal.values() {
        if terms.len() > 1 {
            model.at_most(terms, 1);
        }
    }
}

/// One commodity for each net: the root sends one unit to every other terminal over used items.
fn flows(model: &mut Model, grid: &Grid, variables: &mut Variables, routed: &BTreeMap<usize, Vec<usize>>) {
    for (&net, terminals) in routed {
        let capacity = terminals.len() as i64 - 1;
        let mut balance: BTreeMap<End, Vec<(usize, i64)>> = BTreeMap::new();
        for &t in terminals {
            balance.insert(End::Terminal(t), Vec::new());
        }
        for (index, item) in grid.items.iter().enumerate() {
            if item.ends.len() != 2 {
                continue;
            }
            let Some(literal) = lit(variables, index, net) else { continue };
            let name = format!("flow_{}__{}", item.name, grid.nets[net]);
            let forward = model.int(&format!("{name}_f"), 0, capacity);
            let backward = model.int(&format!("{name}_b"), 0, capacity);
            model.at_most(&[(forward, 1), (backward, 1), (literal.var(), -capacity)], 0);
            variables.flows.insert((index, net), (forward, backward));
            let (from, to) = (item.ends[0], item.ends[1]);
            balance.entry(from).or_default().extend([(forward, -1), (backward, 1)]);
            balance.entry(to).or_default().extend([(forward, 1), (backward, -1)]);
        }
        let enable = variables.enable[&net];
        for (vertex, terms) in balance {
            let demand = match vertex {
                End::Terminal(t) if t == terminals[0] => -capacity,
                End::Terminal(_) => 1,
                End::Node(_) => 0,
            };
            model.linear(&terms, demand, demand, &[enable]);
        }
    }
}

/// Start the search from a route: its items, and the flow that each carries from the root.
pub fn hint(model: &mut Model, grid: &Grid, variables: &Variables, routed: &BTreeMap<usize, Vec<usize>>, used: &[Option<usize>]) {
    for (index, list) in variables.uses.iter().enumerate() {
        for &(net, literal) in list {
            model.hint(literal.var(), i64::from(used[index] == Some(net)));
        }
    }
    for literal in variables.enable.values() {
        model.hint(literal.var(), 1);
    }
    let mut carried: BTreeMap<(usize, usize), (i64, i64)> = BTreeMap::new();
    for (&net, terminals) in routed {
        // walk the route from the root and count the terminals beyond each item
        let mut links: BTreeMap<End, Vec<(usize, End)>> = BTreeMap::new();
        for (index, item) in grid.items.iter().enumerate() {
            if used[index] == Some(net) && item.ends.len() == 2 {
                links.entry(item.ends[0]).or_default().push((index, item.ends[1]));
                links.entry(item.ends[1]).or_default().push((index, item.ends[0]));
            }
        }
        let root = End::Terminal(terminals[0]);
        let mut order = vec![(root, None)];
        let mut seen: std::collections::BTreeSet<End> = [root].into();
        let mut position = 0;
        while position < order.len() {
            let (vertex, _) = order[position];
            position += 1;
            for &(item, next) in links.get(&vertex).map(|list| list.as_slice()).unwrap_or(&[]) {
                if seen.insert(next) {
                    order.push((next, Some((item, vertex))));
                }
            }
        }
        let mut below: BTreeMap<End, i64> = BTreeMap::new();
        for &(vertex, parent) in order.iter().rev() {
            let own = i64::from(matches!(vertex, End::Terminal(t) if t != terminals[0] && terminals.contains(&t)));
            let count = below.get(&vertex).copied().unwrap_or(0) + own;
            if let Some((item, from)) = parent {
                *below.entry(from).or_default() += count;
                let forward = grid.items[item].ends[0] == from;
                carried.insert((item, net), if forward { (count, 0) } else { (0, count) });
            }
        }
    }
    for (key, (forward, backward)) in &variables.flows {
        let (f, b) = carried.get(key).copied().unwrap_or((0, 0));
        model.hint(*forward, f);
        model.hint(*backward, b);
    }
}
