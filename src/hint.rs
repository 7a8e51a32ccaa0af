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
    /// pairs of one net's items, or of an item and a fixed shape of its net, that need a bridge and have none
    pub notches: usize,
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
    /// each item's partners that one net may use together with it only where a bridge fills the gap, with the bridges
    bridged: Vec<Vec<(usize, Vec<usize>)>>,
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
    let mut bridged: Vec<Vec<(usize, Vec<usize>)>> = vec![Vec::new(); grid.items.len()];
    for (a, b, relation) in &conflicts.pairs {
        let always = *relation == Relation::Exclusive;
        near[*a].push((*b, always));
        near[*b].push((*a, always));
        if let Relation::Bridged(bridges) = relation {
            bridged[*a].push((*b, bridges.clone()));
            bridged[*b].push((*a, bridges.clone()));
        }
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
        bridged,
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
    let (weight, mut trees, _) = best.unwrap_or_default();
    let cut_off = weight / grid.items.len().max(1);

    // fill each notch between two items of one net with a bridge where one is free, then count what is left
    search.owners = vec![Vec::new(); grid.items.len()];
    for (net, tree) in &trees {
        for &item in tree {
            search.owners[item].push(*net);
        }
    }
    for (net, tree) in trees.iter_mut() {
        search.bridge(*net, tree);
    }
    let notches: usize = trees.iter().map(|(net, tree)| search.notches(*net, tree)).sum();
    let clashing = search.clashing();
    let clashes = clashing.len();
    let owners = search.owners.clone();
    let mut used = vec![None; grid.items.len()];
    for (net, tree) in &trees {
        for &item in tree {
            used[item] = Some(*net);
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
    Hint { used, report, clashes, notches, cut_off, rounds }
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

    /// A tree for the net that keeps clear of its own exclusive pairs, and of its own pairs that no item of the net
    /// can bridge, where it can, with area stubs at its vias, and whether it reaches every terminal.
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
                // two items of the net that no item of the net can bridge may not meet either
                for (other, bridges) in &self.bridged[item] {
                    if *other > item && tree.contains(other) && !bridges.iter().any(|&bridge| self.grid.items[bridge].nets.contains(&net)) {
                        clashing.push(if self.grid.items[*other].cost >= self.grid.items[item].cost { *other } else { item });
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

    /// Pairs of the net's items, or of an item and a fixed shape of its own, that may meet only with a bridge and
    /// have none in the tree.
    fn notches(&self, net: usize, tree: &BTreeSet<usize>) -> usize {
        let mut pairs: BTreeSet<(usize, usize)> = BTreeSet::new();
        for &item in tree {
            for (other, bridges) in &self.bridged[item] {
                let meets = tree.contains(other) || self.grid.items[*other].fixed == Some(net);
                if meets && !bridges.iter().any(|bridge| tree.contains(bridge)) {
                    pairs.insert((item.min(*other), item.max(*other)));
                }
            }
        }
        pairs.len()
    }

    /// Add a bridge of the net to each pair of its items, or of an item and a fixed shape of its own, that may meet
    /// only with one, choosing the cheapest bridge that no other net uses or comes close to, with a Metal1 stub for a
    /// new via. The owners follow the added items.
    fn bridge(&mut self, net: usize, tree: &mut BTreeSet<usize>) {
        let mut checked: BTreeSet<(usize, usize)> = BTreeSet::new();
        let mut queue: Vec<usize> = tree.iter().copied().collect();
        while let Some(item) = queue.pop() {
            for (other, bridges) in &self.bridged[item] {
                let pair = (item.min(*other), item.max(*other));
                let meets = tree.contains(other) || self.grid.items[*other].fixed == Some(net);
                if !meets || bridges.iter().any(|bridge| tree.contains(bridge)) || !checked.insert(pair) {
                    continue;
                }
                let free = |candidate: usize| {
                    self.grid.items[candidate].nets.contains(&net)
                        && self.owners[candidate].iter().all(|&owner| owner == net)
                        && !self.grid.items[candidate].ends.iter().any(|&end| self.end_point(end))
                        && self.near[candidate].iter().all(|&(close, always)| {
                            if always {
                                !tree.contains(&close) && self.owners[close].is_empty()
                            } else {
                                self.owners[close].iter().all(|&owner| owner == net)
                            }
                        })
                };
                let Some(chosen) = bridges.iter().copied().filter(|&candidate| free(candidate)).min_by_key(|&candidate| (self.grid.items[candidate].cost, candidate)) else {
                    continue;
                };
                tree.insert(chosen);
                self.owners[chosen].push(net);
                queue.push(chosen);
                if matches!(self.grid.items[chosen].what, What::Via(..)) {
                    let before: BTreeSet<usize> = tree.clone();
                    self.stubs(net, tree);
                    for &added in tree.difference(&before) {
                        self.owners[added].push(net);
                        queue.push(added);
                    }
                }
            }
        }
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::grid::{Item, Terminal};

    fn item(what: What, ends: Vec<End>, nets: Vec<usize>, cost: i64) -> Item {
        Item { name: format!("{what:?}"), what, shapes: vec![], ends, nets, fixed: None, cost, span: (0, 0) }
    }

    /// Two diffusion contacts of net a joined by a cheap Metal1 wire (item 4) or a dear one (item 5), and a filler
    /// (item 6) that joins nothing.
    fn two_ways(filler_nets: Vec<usize>) -> (Grid, BTreeMap<usize, Vec<usize>>) {
        let items = vec![
            item(What::Node1(0, 0), vec![], vec![0], 0),
            item(What::Node1(1, 0), vec![], vec![0], 0),
            item(What::Contact(0, 0, 0), vec![End::Terminal(0), End::Node(0)], vec![0], 1),
            item(What::Contact(1, 0, 0), vec![End::Terminal(1), End::Node(1)], vec![0], 1),
            item(What::Wire1H(0, 0), vec![End::Node(0), End::Node(1)], vec![0], 1),
            item(What::Wire1H(0, 1), vec![End::Node(0), End::Node(1)], vec![0], 5),
            item(What::Wire1H(0, 2), vec![], filler_nets, 1),
        ];
        let grid = Grid {
            nets: vec!["a".into(), "VSS".into(), "VDD".into()],
            supply: [1, 2],
            stops: vec![],
            tracks: vec![0],
            heights: vec![],
            items,
            index: HashMap::new(),
            terminals: vec![Terminal { net: 0, kind: TerminalKind::Diffusion(0, 0), x: 0 }, Terminal { net: 0, kind: TerminalKind::Diffusion(1, 0), x: 1000 }],
            activ: vec![],
            m1_area: 0,
            m1_width: 0,
        };
        (grid, BTreeMap::from([(0, vec![0, 1])]))
    }

    #[test]
    fn a_notch_of_one_net_gets_its_bridge() {
        eprintln!("negotiated route: the two contacts of net a may meet only with the filler, which the route adds");
        let (grid, routed) = two_ways(vec![0]);
        let conflicts = Conflicts { pairs: vec![(2, 3, Relation::Bridged(vec![6]))] };
        let hint = route(&grid, &conflicts, &routed);
        assert_eq!(hint.used, vec![None, None, Some(0), Some(0), Some(0), None, Some(0)]);
        assert_eq!((hint.clashes, hint.notches), (0, 0));
    }

    #[test]
    fn a_notch_without_a_free_bridge_is_counted() {
        eprintln!("negotiated route: a filler that net a may not use leaves the notch, and the route counts it");
        let (grid, routed) = two_ways(vec![]);
        let conflicts = Conflicts { pairs: vec![(2, 3, Relation::Bridged(vec![6]))] };
        let hint = route(&grid, &conflicts, &routed);
        assert_eq!(hint.used[6], None);
        assert_eq!((hint.clashes, hint.notches), (0, 1));

        // a filler that may not meet an item of the route is not free either
        let (grid, routed) = two_ways(vec![0]);
        let conflicts = Conflicts { pairs: vec![(2, 3, Relation::Bridged(vec![6])), (6, 4, Relation::Exclusive)] };
        let hint = route(&grid, &conflicts, &routed);
        assert_eq!((hint.used[4], hint.used[6]), (Some(0), None));
        assert_eq!(hint.notches, 1);
    }

    #[test]
    fn the_cheaper_of_two_bridges_is_taken_in_either_listing() {
        eprintln!("negotiated route: of two fillers at costs 1 and 3 the cheaper is added, whichever is listed first and whichever is cheaper");
        for (costs, listing, cheaper) in [((1, 3), vec![6, 7], 6), ((1, 3), vec![7, 6], 6), ((3, 1), vec![6, 7], 7), ((3, 1), vec![7, 6], 7)] {
            let (mut grid, routed) = two_ways(vec![0]);
            let mut second = grid.items[6].clone();
            second.what = What::Wire1H(0, 3);
            grid.items.push(second);
            grid.items[6].cost = costs.0;
            grid.items[7].cost = costs.1;
            let conflicts = Conflicts { pairs: vec![(2, 3, Relation::Bridged(listing.clone()))] };
            let hint = route(&grid, &conflicts, &routed);
            let added: Vec<usize> = [6, 7].into_iter().filter(|&item| hint.used[item].is_some()).collect();
            assert_eq!(added, vec![cheaper], "costs {costs:?}, listed {listing:?}");
        }
    }

    #[test]
    fn a_bridge_that_fills_two_notches_leaves_none() {
        eprintln!("negotiated route: one filler bridges both the contacts and the cheap wire with the second contact, so no notch is counted");
        let (grid, routed) = two_ways(vec![0]);
        let conflicts = Conflicts { pairs: vec![(2, 3, Relation::Bridged(vec![6])), (3, 4, Relation::Bridged(vec![6]))] };
        let hint = route(&grid, &conflicts, &routed);
        assert_eq!((hint.used[4], hint.used[6]), (Some(0), Some(0)));
        assert_eq!((hint.clashes, hint.notches), (0, 0));
    }

    #[test]
    fn a_pair_that_nothing_can_bridge_is_kept_apart() {
        eprintln!("negotiated route: the cheap wire may not meet the second contact and nothing bridges them, so the dear wire is taken");
        let (grid, routed) = two_ways(vec![0]);
        let conflicts = Conflicts { pairs: vec![(4, 3, Relation::Bridged(vec![]))] };
        let hint = route(&grid, &conflicts, &routed);
        assert_eq!(hint.used[4], None);
        assert_eq!(hint.used[5], Some(0));
        assert_eq!((hint.clashes, hint.notches), (0, 0));

        // with a bridge that the net may use, the cheap wire is kept and bridged
        let conflicts = Conflicts { pairs: vec![(4, 3, Relation::Bridged(vec![6]))] };
        let hint = route(&grid, &conflicts, &routed);
        assert_eq!((hint.used[4], hint.used[5], hint.used[6]), (Some(0), None, Some(0)));
    }
}
