// Cut demand and capacity

use crate::conflict::Conflicts;
use crate::grid::{Grid, TerminalKind, What};
use std::collections::BTreeMap;

/// One cut of a section: the nets that need a track there and the tracks that the grid has free.
pub struct Cut {
    pub label: String,
    pub x: i64,
    pub nets: Vec<String>,
    pub metal1: usize,
    pub metal2: usize,
}

impl Cut {
    pub fn capacity(&self) -> usize {
        self.metal1 + self.metal2
    }
}

/// Demand and capacity at every slot and gate of a section's x range.
pub fn table(grid: &Grid, conflicts: &Conflicts, routed: &BTreeMap<usize, Vec<usize>>, range: (i64, i64)) -> Vec<Cut> {
    let mut blocked = vec![false; grid.items.len()];
    let mut pairs: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for (a, b, _) in &conflicts.pairs {
        for (item, other) in [(*a, *b), (*b, *a)] {
            if grid.items[other].fixed.is_some() {
                blocked[item] = true;
            }
            pairs.entry(item).or_default().push(other);
        }
    }
    let spans = demand_spans(grid, routed);

    let mut cuts = Vec::new();
    for stop in &grid.stops {
        let Some(position) = stop.position else { continue };
        if stop.x < range.0 || stop.x >= range.1 {
            continue;
        }
        let label = if position % 2 == 0 { format!("slot {}", position / 2) } else { format!("gate {}", position / 2) };
        let nets: Vec<String> = spans.iter().filter(|need| need.at(stop.x)).map(|need| need.net.clone()).collect();
        let metal1 = most_apart(&crossing(grid, stop.x, false), &blocked, &pairs);
        let metal2 = most_apart(&crossing(grid, stop.x, true), &blocked, &pairs);
        cuts.push(Cut { label, x: stop.x, nets, metal1, metal2 });
    }
    cuts
}

/// Where a net needs a Metal track: at its diffusions, and strictly between its outermost gates and diffusions unless
/// it rides a trunk, but never where a poly jog or channel of its own may carry it.
struct Need {
    net: String,
    low: i64,
    high: i64,
    diffusions: Vec<i64>,
    on_trunk: bool,
    poly: Vec<(i64, i64)>,
}

impl Need {
    fn at(&self, x: i64) -> bool {
        if self.poly.iter().any(|(low, high)| *low <= x && x <= *high) {
            return false;
        }
        self.diffusions.contains(&x) || (!self.on_trunk && self.low < x && x < self.high)
    }
}

fn demand_spans(grid: &Grid, routed: &BTreeMap<usize, Vec<usize>>) -> Vec<Need> {
    let mut needs = Vec::new();
    for (net, terminals) in routed {
        let places: Vec<&crate::grid::Terminal> =
            terminals.iter().map(|&t| &grid.terminals[t]).filter(|t| matches!(t.kind, TerminalKind::Gate(..) | TerminalKind::Diffusion(..))).collect();
        if places.is_empty() {
            continue;
        }
        let poly = grid
            .items
            .iter()
            .filter(|item| matches!(item.what, What::Jog(..) | What::Channel(..)) && item.nets.contains(net))
            .map(|item| item.span)
            .collect();
        needs.push(Need {
            net: grid.nets[*net].clone(),
            low: places.iter().map(|t| t.x).min().unwrap(),
            high: places.iter().map(|t| t.x).max().unwrap(),
            diffusions: places.iter().filter(|t| matches!(t.kind, TerminalKind::Diffusion(..))).map(|t| t.x).collect(),
            on_trunk: terminals.iter().any(|&t| matches!(grid.terminals[t].kind, TerminalKind::Trunk(_))),
            poly,
        });
    }
    needs
}

/// The horizontal Metal1 or Metal2 wire on each track that passes x.
fn crossing(grid: &Grid, x: i64, metal2: bool) -> Vec<usize> {
    let stops: Vec<usize> = (0..grid.stops.len()).filter(|&s| !metal2 || grid.stops[s].carries_metal2()).collect();
    let Some(at) = stops.iter().rposition(|&s| grid.stops[s].x <= x) else { return Vec::new() };
    let at = if at + 1 == stops.len() {
        if !metal2 && at > 0 && grid.stops[stops[at]].x == x {
            at - 1
        } else {
            return Vec::new();
        }
    } else {
        at
    };
    let count = if metal2 { grid.heights.len() } else { grid.tracks.len() };
    (0..count)
        .filter_map(|j| grid.index.get(&if metal2 { What::Wire2H(stops[at], j) } else { What::Wire1H(stops[at], j) }).copied())
        .collect()
}

/// The most wires of a set that no fixed shape blocks and that can carry different nets at once.
fn most_apart(wires: &[usize], blocked: &[bool], pairs: &BTreeMap<usize, Vec<usize>>) -> usize {
    let free: Vec<usize> = wires.iter().copied().filter(|&wire| !blocked[wire]).collect();
    let mut most = 0;
    for mask in 0u32..(1 << free.len()) {
        let chosen: Vec<usize> = (0..free.len()).filter(|bit| mask >> bit & 1 == 1).map(|bit| free[bit]).collect();
        let clash = chosen.iter().any(|a| pairs.get(a).is_some_and(|others| chosen.iter().any(|b| b != a && others.contains(b))));
        if !clash {
            most = most.max(chosen.len());
        }
    }
    most
}

/// Refuse a section whose demand passes the capacity at any cut, naming the cut with the largest excess.
pub fn refuse(section: &str, cuts: &[Cut]) -> Result<(), String> {
    let worst = cuts.iter().filter(|cut| cut.nets.len() > cut.capacity()).max_by_key(|cut| (cut.nets.len() - cut.capacity(), std::cmp::Reverse(cut.x)));
    match worst {
        None => Ok(()),
        Some(cut) => Err(format!(
            "the placement of section {section} is over the routing capacity at {} (x = {:.3} um): {} nets ({}) against {} tracks ({} Metal1, {} Metal2)",
            cut.label,
            cut.x as f64 / 1000.0,
            cut.nets.len(),
            cut.nets.join(", "),
            cut.capacity(),
            cut.metal1,
            cut.metal2
        )),
    }
}

/// The cut table as printed lines.
pub fn describe(section: &str, cuts: &[Cut]) -> Vec<String> {
    let mut lines = vec![format!("section {section}: cut, x um, demand, capacity (Metal1 + Metal2), nets")];
    for cut in cuts {
        lines.push(format!(
            "section {section}: {:<8} {:>7.3} {:>2} {:>2} ({} + {}) {}",
            cut.label,
            cut.x as f64 / 1000.0,
            cut.nets.len(),
            cut.capacity(),
            cut.metal1,
            cut.metal2,
            cut.nets.join(" ")
        ));
    }
    lines
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::conflict::Relation;
    use crate::geom::Rect;
    use crate::grid::{Item, Layer, Part, Stop, Terminal};
    use std::collections::HashMap;

    /// Three stops and three tracks, with Metal1 and Metal2 wires from the first stop, a supply pad on the lowest
    /// Metal1 track, and the Metal2 wires on neighbouring tracks too close for two nets.
    fn small_grid() -> (Grid, Conflicts) {
        let tracks = vec![630, 995, 1355];
        let mut items = Vec::new();
        let mut index = HashMap::new();
        for j in 0..3 {
            for what in [What::Wire1H(0, j), What::Wire2H(0, j)] {
                let layer = if matches!(what, What::Wire1H(..)) { Layer::Metal1 } else { Layer::Metal2 };
                index.insert(what.clone(), items.len());
                items.push(Item { name: format!("{what:?}"), what, shapes: vec![(layer, Rect::new(0, tracks[j] - 80, 480, tracks[j] + 80), true)], ends: vec![], nets: vec![0, 1, 2], fixed: None, cost: 1, span: (0, 480) });
            }
        }
        items.push(Item { name: "pad".into(), what: What::Fixed(6), shapes: vec![(Layer::Metal1, Rect::new(-130, 550, 130, 710), true)], ends: vec![], nets: vec![3], fixed: Some(3), cost: 0, span: (-130, 130) });
        let jog = What::Jog(0, Part::Joined, Part::Joined, 1);
        items.push(Item { name: "jog".into(), what: jog, shapes: vec![], ends: vec![], nets: vec![5], fixed: None, cost: 1, span: (0, 480) });
        let stops = (0..3).map(|p| Stop { x: 480 * p as i64, position: Some(p), metal2: true, lift: false }).collect();
        let diffusion = |net: usize, x: i64| Terminal { net, kind: TerminalKind::Diffusion(0, 0), x };
        let grid = Grid {
            nets: vec!["a".into(), "b".into(), "c".into(), "VSS".into(), "VDD".into(), "d".into()],
            supply: [3, 4],
            stops,
            tracks,
            items,
            index,
            terminals: vec![
                diffusion(0, 0),
                diffusion(0, 960),
                diffusion(1, 0),
                diffusion(1, 480),
                diffusion(2, 960),
                Terminal { net: 2, kind: TerminalKind::Trunk(0), x: 480 },
                Terminal { net: 5, kind: TerminalKind::Gate(0, Part::Joined), x: 0 },
                Terminal { net: 5, kind: TerminalKind::Gate(1, Part::Joined), x: 480 },
                Terminal { net: 5, kind: TerminalKind::Gate(2, Part::Joined), x: 960 },
            ],
            activ: vec![],
            heights: vec![630, 995, 1355],
            m1_area: 0,
            m1_width: 0,
        };
        let conflicts = Conflicts { pairs: vec![(0, 6, Relation::Foreign), (1, 3, Relation::Foreign), (3, 5, Relation::Foreign)] };
        (grid, conflicts)
    }

    #[test]
    fn capacity_and_demand_match_the_hand_count() {
        eprintln!("cuts: at slot 0, 3 Metal1 tracks less the supply pad's and 2 of 3 neighbouring Metal2 tracks; nets a and b");
        let (grid, conflicts) = small_grid();
        let routed = BTreeMap::from([(0, vec![0, 1]), (1, vec![2, 3]), (2, vec![4, 5]), (5, vec![6, 7, 8])]);
        let table = table(&grid, &conflicts, &routed, (0, 2000));
        assert_eq!((table[0].label.as_str(), table[0].metal1, table[0].metal2), ("slot 0", 2, 2));
        assert_eq!(table[0].nets, vec!["a", "b"]);

        // the trunk net c needs a track only at its diffusion, and the gate net d none where its jog may carry it
        assert_eq!(table[2].nets, vec!["a", "c"]);
        assert_eq!(table[1].nets, vec!["a", "b"]);
    }

    #[test]
    fn a_gate_net_past_its_jog_needs_a_track() {
        eprintln!("cuts: without its jog, gate net d needs a track at the middle gate and not at its outer gates");
        let (mut grid, conflicts) = small_grid();
        grid.items.pop();
        let routed = BTreeMap::from([(5, vec![6, 7, 8])]);
        let table = table(&grid, &conflicts, &routed, (0, 2000));
        let counted: Vec<usize> = table.iter().map(|cut| cut.nets.len()).collect();
        assert_eq!(counted, vec![0, 1, 0]);
    }

    fn cut(label: &str, x: i64, nets: usize, metal1: usize, metal2: usize) -> Cut {
        Cut { label: label.into(), x, nets: (0..nets).map(|n| format!("n{n}")).collect(), metal1, metal2 }
    }

    #[test]
    fn demand_at_capacity_is_accepted() {
        eprintln!("cuts: 6 nets against 4 Metal1 and 2 Metal2 tracks pass");
        assert!(refuse("s", &[cut("slot 3", 1000, 6, 4, 2), cut("gate 3", 1240, 5, 4, 2)]).is_ok());
    }

    #[test]
    fn one_net_over_capacity_is_refused_and_named() {
        eprintln!("cuts: 7 nets against 6 tracks are refused at that cut");
        let message = refuse("master", &[cut("slot 2", 760, 5, 4, 2), cut("slot 3", 1000, 7, 4, 2)]).unwrap_err();
        assert!(message.contains("section master") && message.contains("slot 3 (x = 1.000 um)") && message.contains("7 nets"), "{message}");
    }

    #[test]
    fn the_cut_with_the_larger_excess_is_named_in_either_order() {
        eprintln!("cuts: of two cuts over capacity, the one 2 over is named whichever comes first");
        let small = cut("slot 1", 520, 7, 4, 2);
        let large = cut("slot 4", 1480, 8, 4, 2);
        let first = refuse("s", &[cut("slot 1", 520, 7, 4, 2), cut("slot 4", 1480, 8, 4, 2)]).unwrap_err();
        let second = refuse("s", &[large, small]).unwrap_err();
        assert!(first.contains("slot 4") && second.contains("slot 4"), "{first} / {second}");
    }
}
