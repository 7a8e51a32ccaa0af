// Negotiated-congestion route for the solver's hint

use crate::conflict::{Conflicts, Relation};
use crate::grid::{End, Grid, TerminalKind, What};
use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap, HashMap};

/// Rounds of rip-up and reroute in each setting; a round takes milliseconds against the seconds of a solve.
const ROUNDS: usize = 200;

/// Starting pressure, its growth in each round and the history step of a clashing item.
#[derive(Clone, Copy)]
struct Setting {
    pressure: i64,
    growth: (i64, i64),
    history: i64,
}

const SETTINGS: [Setting; 4] = [
    Setting { pressure: 20, growth: (3, 2), history: 10 },
    Setting { pressure: 10, growth: (4, 3), history: 5 },
    Setting { pressure: 40, growth: (2, 1), history: 20 },
    Setting { pressure: 5, growth: (5, 4), history: 10 },
];

/// Bounds that keep path costs far from overflow over many rounds.
const PRESSURE_CEILING: i64 = 1 << 30;
const COST_CEILING: i64 = 1 << 40;

/// Rebuilds of one net's tree, each banning an item of every pair of its own that may not meet.
const BANS: usize = 8;

pub struct Hint {
    /// net of each item in the route
    pub used: Vec<Option<usize>>,
    /// each clashing item with its owners and the owners of the items close to it
    pub report: Vec<String>,
    /// items of other nets, or exclusive ones, that the route still lets clash
    pub clashes: usize,
    /// nets whose tree misses a terminal
    pub cut_off: usize,
    pub rounds: usize,
}

struct Search<'a> {
    grid: &'a Grid,
    routed: &'a BTreeMap<usize, Vec<usize>>,
    links: HashMap<End, Vec<(usize, End)>>,
    near: Vec<Vec<(usize, bool)>>,
    wires: HashMap<usize, Vec<usize>>,
    owners: Vec<Vec<usize>>,
    history: Vec<i64>,
    pressure: i64,
}

pub fn route(grid: &Grid, conflicts: &Conflicts, routed: &BTreeMap<usize, Vec<usize>>) -> Hint {
    let mut links: HashMap<End, Vec<(usize, End)>> = HashMap::new();
    for (index, item) in grid.items.iter().enumerate() {
        if item.ends.len() == 2 && !item.nets.is_empty() {
            links.entry(item.ends[0]).or_default().push((index, item.ends[1]));
            links.entry(item.ends[1]).or_default().push((index, item.ends[0]));
        }
    }
    let mut near: Vec<Vec<(usize, bool)>> = vec![Vec::new(); grid.items.len()];
    for (a, b, relation) in &conflicts.pairs {
        let always = *relation == Relation::Exclusive;
        near[*a].push((*b, always));
        near[*b].push((*a, always));
    }
    let mut wires: HashMap<usize, Vec<usize>> = HashMap::new();
    for (index, item) in grid.items.iter().enumerate() {
        if matches!(item.what, What::Wire1H(..) | What::Wire1V(..)) && !item.nets.is_empty() {
            for end in &item.ends {
                if let End::Node(node) = end {
                    wires.entry(*node).or_default().push(index);
                }
            }
        }
    }
    let mut search = Search {
        grid,
        routed,
        links,
        near,
        wires,
        owners: vec![Vec::new(); grid.items.len()],
        history: vec![0; grid.items.len()],
        pressure: 0,
    };

    // try the settings in turn and keep the first route without clashes, or the best
    let mut best: Option<(usize, BTreeMap<usize, BTreeSet<usize>>, Vec<usize>)> = None;
    let mut rounds = 0;
    for setting in SETTINGS {
        let attempt = search.negotiate(setting);
        rounds += attempt.3;
        if best.as_ref().map_or(true, |(fewest, _, _)| attempt.0 < *fewest) {
            best = Some((attempt.0, attempt.1, attempt.2));
        }
        if best.as_ref().is_some_and(|(fewest, _, _)| *fewest == 0) {
            break;
        }
    }
    let (weight, trees, clashing) = best.unwrap_or_default();
    let clashes = clashing.len();
    let cut_off = weight / grid.items.len().max(1);
    let mut owners: Vec<Vec<usize>> = vec![Vec::new(); grid.items.len()];
    let mut used = vec![None; grid.items.len()];
    for (net, tree) in &trees {
        for &item in tree {
            used[item] = Some(*net);
            owners[item].push(*net);
        }
    }
    let names = |list: &[usize]| list.iter().map(|&net| grid.nets[net].as_str()).collect::<Vec<_>>().join(" ");
    let report = clashing
        .into_iter()
        .map(|item| {
            let close: Vec<String> = search.near[item]
                .iter()
                .filter(|(other, _)| !owners[*other].is_empty())
                .map(|&(other, always)| format!("{}{} [{}]", grid.items[other].name, if always { " (exclusive)" } else { "" }, names(&owners[other])))
                .collect();
            format!("{} [{}] near {}", grid.items[item].name, names(&owners[item]), close.join(", "))
        })
        .collect();
    Hint { used, report, clashes, cut_off, rounds }
}

impl<'a> Search<'a> {
    /// Rip up and reroute every net in rounds; give the round with the fewest clashes and the rounds run.
    fn negotiate(&mut self, setting: Setting) -> (usize, BTreeMap<usize, BTreeSet<usize>>, Vec<usize>, usize) {
        self.owners = vec![Vec::new(); self.grid.items.len()];
        self.history = vec![0; self.grid.items.len()];
        self.pressure = setting.pressure;
        let mut trees: BTreeMap<usize, BTreeSet<usize>> = BTreeMap::new();
        let mut best: (usize, BTreeMap<usize, BTreeSet<usize>>, Vec<usize>) = (usize::MAX, BTreeMap::new(), Vec::new());
        let mut rounds = 0;
        while rounds < ROUNDS && best.0 > 0 {
            rounds += 1;

            // start each round with another net, so that no net always routes last around the others
            let mut order: Vec<usize> = self.routed.keys().copied().collect();
            let turn = rounds % order.len().max(1);
            order.rotate_left(turn);
            let mut cut_off = 0;
            for net in order {
                if let Some(old) = trees.remove(&net) {
                    for item in old {
                        self.owners[item].retain(|owner| *owner != net);
                    }
                }
                let (tree, complete) = self.tree(net);
                for &item in &tree {
                    self.owners[item].push(net);
                }
                if !complete {
                    cut_off += 1;
                }
                trees.insert(net, tree);
            }

            // a net left incomplete weighs more than any count of clashing items
            let clashing = self.clashing();
            let weight = clashing.len() + cut_off * self.grid.items.len();
            for &item in &clashing {
                self.history[item] += setting.history;
            }
            if weight < best.0 {
                best = (weight, trees.clone(), clashing);
            }
            self.pressure = (self.pressure * setting.growth.0 / setting.growth.1).min(PRESSURE_CEILING);
        }
        (best.0, best.1, best.2, rounds)
    }

    /// Items whose owners clash with each other or with a close item's owners.
    fn clashing(&self) -> Vec<usize> {
        let mut found = Vec::new();
        for item in 0..self.owners.len() {
            let Some(&net) = self.owners[item].first() else { continue };
            let shared = self.owners[item].len() > 1;
            let close = self.near[item].iter().any(|&(other, always)| self.owners[other].iter().any(|&owner| always || owner != net));
            if shared || close {
                found.push(item);
            }
        }
        found
    }

    fn cost(&self, item: usize, net: usize) -> i64 {
        let mut penalty = self.owners[item].iter().filter(|&&owner| owner != net).count() as i64;
        for &(other, always) in &self.near[item] {
            penalty += self.owners[other].iter().filter(|&&owner| always || owner != net).count() as i64;
        }
        let base = 1 + self.grid.items[item].cost + self.history[item];
        base.saturating_add(penalty.saturating_mul(self.pressure).saturating_mul(1 + self.history[item] / 10)).min(COST_CEILING)
    }

    /// A diffusion or pin, which takes one contact or access point and passes nothing on.
    fn end_point(&self, vertex: End) -> bool {
        matches!(vertex, End::Terminal(t) if matches!(self.grid.terminals[t].kind, TerminalKind::Diffusion(..) | TerminalKind::Pin))
    }

    /// A tree for the net that keeps clear of its own exclusive pairs where it can, with area stubs at its vias,
    /// and whether it reaches every terminal.
    fn tree(&self, net: usize) -> (BTreeSet<usize>, bool) {
        let mut banned: BTreeSet<usize> = BTreeSet::new();
        let (mut tree, complete) = self.paths(net, &banned);
        for _ in 0..BANS {
            let mut clashing: Vec<usize> = Vec::new();
            for &item in &tree {
                for &(other, always) in &self.near[item] {
                    if always && other > item && tree.contains(&other) {
                        clashing.push(if self.grid.items[other].cost >= self.grid.items[item].cost { other } else { item });
                    }
                }
            }
            if clashing.is_empty() {
                break;
            }

            // a ban that cuts a terminal off leaves the clash in place
            banned.extend(clashing);
            let (next, reaches) = self.paths(net, &banned);
            if complete && !reaches {
                break;
            }
            tree = next;
        }
        self.stubs(net, &mut tree);
        let complete = self.reaches(net, &tree);
        (tree, complete)
    }

    /// Whether the items join every terminal of the net.
    fn reaches(&self, net: usize, tree: &BTreeSet<usize>) -> bool {
        let terminals = &self.routed[&net];
        let mut reached: BTreeSet<End> = BTreeSet::from([End::Terminal(terminals[0])]);
        loop {
            let before = reached.len();
            for &item in tree {
                let ends = &self.grid.items[item].ends;
                if ends.len() == 2 && (reached.contains(&ends[0]) || reached.contains(&ends[1])) {
                    reached.insert(ends[0]);
                    reached.insert(ends[1]);
                }
            }
            if reached.len() == before {
                break;
            }
        }
        terminals.iter().all(|&t| reached.contains(&End::Terminal(t)))
    }

    /// Add a Metal1 wire at each via whose node carries too little wire for the area rule.
    fn stubs(&self, net: usize, tree: &mut BTreeSet<usize>) {
        let vias: Vec<usize> = tree.iter().copied().filter(|&item| matches!(self.grid.items[item].what, What::Via(..))).collect();
        for via in vias {
            let End::Node(node) = self.grid.items[via].ends[0] else { continue };
            let wires = self.wires.get(&node).map(|list| list.as_slice()).unwrap_or(&[]);
            let need = self.grid.via_need(via);
            let carried: i64 = wires.iter().filter(|wire| tree.contains(wire)).map(|&wire| self.grid.beyond_pad(via, wire)).sum();
            if carried >= need {
                continue;
            }
            let stub = wires
                .iter()
                .copied()
                .filter(|wire| !tree.contains(wire) && self.grid.items[*wire].nets.contains(&net))
                .filter(|&wire| carried + self.grid.beyond_pad(via, wire) >= need)
                .filter(|&wire| !self.near[wire].iter().any(|&(other, always)| always && tree.contains(&other)))
                .min_by_key(|&wire| (self.cost(wire, net), wire));
            if let Some(stub) = stub {
                tree.insert(stub);
            }
        }
    }

    /// Grow a tree from the root by cheapest paths to the nearest terminal left.
    fn paths(&self, net: usize, banned: &BTreeSet<usize>) -> (BTreeSet<usize>, bool) {
        let terminals = &self.routed[&net];
        let mut reached: BTreeSet<End> = BTreeSet::from([End::Terminal(terminals[0])]);
        let mut items = BTreeSet::new();
        let mut left: BTreeSet<End> = terminals[1..].iter().map(|&t| End::Terminal(t)).collect();
        while !left.is_empty() {
            let mut distance: HashMap<End, i64> = HashMap::new();
            let mut previous: HashMap<End, (End, usize)> = HashMap::new();
            let mut queue = BinaryHeap::new();

            // a used diffusion has its one contact already, and a pin its access point
            let seeds: Vec<End> = reached.iter().copied().filter(|&vertex| reached.len() == 1 || !self.end_point(vertex)).collect();
            for vertex in seeds {
                distance.insert(vertex, 0);
                queue.push(Reverse((0, vertex)));
            }
            let mut found = None;
            while let Some(Reverse((dist, vertex))) = queue.pop() {
                if dist > distance[&vertex] {
                    continue;
                }
                if left.contains(&vertex) {
                    found = Some(vertex);
                    break;
                }
                // a diffusion or pin is an end point, never a way through
                if self.end_point(vertex) && distance[&vertex] > 0 {
                    continue;
                }
                for &(item, next) in self.links.get(&vertex).map(|list| list.as_slice()).unwrap_or(&[]) {
                    if !self.grid.items[item].nets.contains(&net) || banned.contains(&item) {
                        continue;
                    }
                    if let End::Terminal(t) = next {
                        if self.grid.terminals[t].net != net {
                            continue;
                        }
                    }
                    let candidate = dist.saturating_add(self.cost(item, net));
                    if distance.get(&next).map_or(true, |&known| candidate < known) {
                        distance.insert(next, candidate);
                        previous.insert(next, (vertex, item));
                        queue.push(Reverse((candidate, next)));
                    }
                }
            }
            let Some(target) = found else { return (items, false) };
            let mut vertex = target;
            while !reached.contains(&vertex) {
                let (before, item) = previous[&vertex];
                items.insert(item);
                reached.insert(vertex);
                vertex = before;
            }
            left.remove(&target);
        }
        (items, true)
    }
}
