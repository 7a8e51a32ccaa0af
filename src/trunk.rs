// Trunk model

use crate::frame::Frame;
use crate::geom::Rect;
use crate::grid::{self, distance, End, Grid, Layer, Terminal, TerminalKind, What};
use crate::netlist::Subckt;
use crate::place;
use crate::route_model::{REGION_COLUMNS, REGION_PITCHES};
use std::collections::BTreeMap;

/// How far past its x range a section's items may reach: half a Metal1 wire, so that wires meet at a shared stop.
pub fn section_margin(frame: &Frame) -> i64 {
    frame.m1_width / 2
}

/// Most sections that the model orders by trying every order and flip.
pub const MOST_SECTIONS: usize = 5;

/// Metal2 heights and reserved Metal1 tracks in the order that they are tried. A Metal2 trunk next to a contact row
/// takes the Via1 of every foreign contact under it, so the heights between the rows come first.
const METAL2_TRACKS: [usize; 8] = [2, 5, 3, 4, 0, 7, 1, 6];
const METAL1_TRACKS: [usize; 6] = [3, 4, 2, 5, 1, 6];

/// A placed section, its gate columns left to right as placed.
pub struct Block {
    pub name: String,
    pub columns: Vec<[Option<usize>; 2]>,
}

/// A trunk as the model lays it.
#[derive(Clone, Debug)]
pub struct Trunk {
    pub net: String,
    pub layer: Layer,
    pub track: usize,
    pub x0: i64,
    pub x1: i64,
    /// drawn wire
    pub rect: Rect,
    /// vertical Metal2 tracks of the block that a Metal2 trunk crosses
    pub cut: usize,
}

/// Why no plan was found: the trunk capacity is full in every order, the search reached its node limit, or the input is wrong.
#[derive(Debug)]
pub enum PlanError {
    Full(String),
    Undecided(String),
    Input(String),
}

/// Search nodes that one layer and track assignment may visit before it is undecided.
const SEARCH_NODES: usize = 20_000;

/// A trunk that the layout source asks for, with the layer that it fixes.
pub struct Wanted {
    pub net: String,
    pub layer: Option<Layer>,
}

/// Section order and flips, the joined columns and the trunks.
pub struct Plan {
    pub order: Vec<usize>,
    pub flips: Vec<bool>,
    pub gate: Vec<[Option<usize>; 2]>,
    pub flipped: Vec<bool>,
    pub xs: Vec<i64>,
    pub width: i64,
    /// x range of each section, by section index
    pub ranges: Vec<(i64, i64)>,
    pub trunks: Vec<Trunk>,
    pub tried: usize,
}

impl Plan {
    pub fn metal2_cut(&self) -> usize {
        self.trunks.iter().filter(|trunk| trunk.layer == Layer::Metal2).map(|trunk| trunk.cut).sum()
    }
}

/// Sections in one order and with flips, joined with an empty column wherever the boundary is not a shared supply diffusion.
pub struct Joined {
    pub gate: Vec<[Option<usize>; 2]>,
    pub flipped: Vec<bool>,
    /// first and last column of each section, by section index
    pub spans: Vec<(usize, usize)>,
}

pub fn join(subckt: &Subckt, blocks: &[Block], placed_flips: &[bool], order: &[usize], flips: &[bool]) -> Joined {
    let mut gate: Vec<[Option<usize>; 2]> = Vec::new();
    let mut flipped = placed_flips.to_vec();
    let mut spans = vec![(0, 0); blocks.len()];
    for &section in order {
        let mut columns = blocks[section].columns.clone();
        if flips[section] {
            columns.reverse();
            for device in columns.iter().flatten().flatten() {
                flipped[*device] = !placed_flips[*device];
            }
        }
        if let (Some(last), Some(first)) = (gate.last(), columns.first()) {
            if !shares_supply(subckt, &flipped, last, first) {
                gate.push([None, None]);
            }
        }
        spans[section] = (gate.len(), gate.len() + columns.len() - 1);
        gate.extend(columns);
    }
    Joined { gate, flipped, spans }
}

/// Whether two neighbouring columns of different sections may share their slot: every diffusion there is a supply.
fn shares_supply(subckt: &Subckt, flipped: &[bool], left: &[Option<usize>; 2], right: &[Option<usize>; 2]) -> bool {
    let supply = |net: &str| net == "VDD" || net == "VSS";
    (0..2).all(|row| {
        let left_net = left[row].map(|device| place::sides(&subckt.devices[device], flipped[device]).1.to_string());
        let right_net = right[row].map(|device| place::sides(&subckt.devices[device], flipped[device]).0.to_string());
        match (left_net, right_net) {
            (Some(a), Some(b)) => a == b && supply(&a),
            (Some(a), None) | (None, Some(a)) => supply(&a),
            (None, None) => true,
        }
    })
}

/// x of every gate and diffusion of each signal net.
pub fn net_places(subckt: &Subckt, gate: &[[Option<usize>; 2]], flipped: &[bool], xs: &[i64]) -> BTreeMap<String, Vec<i64>> {
    let mut places: BTreeMap<String, Vec<i64>> = BTreeMap::new();
    for (column, devices) in gate.iter().enumerate() {
        for device in devices.iter().flatten() {
            let (left, right) = place::sides(&subckt.devices[*device], flipped[*device]);
            for (net, x) in [(subckt.devices[*device].gate.as_str(), xs[2 * column + 1]), (left, xs[2 * column]), (right, xs[2 * column + 2])] {
                if net != "VDD" && net != "VSS" {
                    places.entry(net.to_string()).or_default().push(x);
                }
            }
        }
    }
    places
}

/// Sections that hold a net, by x range.
pub fn sections_of(places: &[i64], ranges: &[(i64, i64)]) -> Vec<usize> {
    (0..ranges.len()).filter(|&section| places.iter().any(|x| ranges[section].0 <= *x && *x < ranges[section].1)).collect()
}

/// Try every order and flip of the sections, lay the trunks of each, and keep the narrowest, then the one with the
/// fewest reserved Metal1 tracks, then the one whose Metal2 trunks cut the fewest block tracks, then the shortest trunks.
pub fn plan(frame: &Frame, subckt: &Subckt, blocks: &[Block], placed_flips: &[bool], wanted: &[Wanted], pins: &[String], sites: i64) -> Result<Plan, PlanError> {
    if blocks.len() > MOST_SECTIONS {
        return Err(PlanError::Input(format!("{} sections; the trunk model orders at most {MOST_SECTIONS}", blocks.len())));
    }
    let mut best: Option<((i64, usize, usize, i64), Plan)> = None;
    let mut tried = 0;
    let mut refusal = String::new();
    let mut undecided = false;
    for order in permutations(blocks.len()) {
        for mask in 0..(1usize << blocks.len()) {
            let flips: Vec<bool> = (0..blocks.len()).map(|section| mask >> section & 1 == 1).collect();
            let joined = join(subckt, blocks, placed_flips, &order, &flips);
            let Ok((xs, width)) = crate::layout::positions(frame, &joined.gate, sites) else { continue };
            tried += 1;
            let ranges = section_ranges(&joined, &xs, &order, width);
            match lay(frame, subckt, &joined, &xs, width, &ranges, &order, wanted, pins) {
                Ok(trunks) => {
                    let span: i64 = trunks.iter().map(|trunk| trunk.x1 - trunk.x0).sum();
                    let cut: usize = trunks.iter().filter(|trunk| trunk.layer == Layer::Metal2).map(|trunk| trunk.cut).sum();
                    let reserved = trunks.iter().filter(|trunk| trunk.layer == Layer::Metal1).count();
                    let score = (*xs.last().unwrap(), reserved, cut, span);
                    if best.as_ref().is_none_or(|(other, _)| score < *other) {
                        let plan = Plan { order: order.clone(), flips, gate: joined.gate, flipped: joined.flipped, xs, width, ranges, trunks, tried: 0 };
                        best = Some((score, plan));
                    }
                }
                Err(PlanError::Undecided(message)) => {
                    undecided = true;
                    refusal = message;
                }
                Err(PlanError::Full(message)) => refusal = message,
                Err(error) => return Err(error),
            }
        }
    }
    match best {
        Some((_, mut plan)) => {
            plan.tried = tried;
            Ok(plan)
        }
        None if tried == 0 => Err(PlanError::Full(format!("no order of the sections fits {sites} sites"))),
        None if undecided => Err(PlanError::Undecided(format!("the layer and track search is undecided at its limit of {SEARCH_NODES} nodes ({refusal})"))),
        None => Err(PlanError::Full(format!("the trunk capacity is full in every order and flip of the sections ({tried} tried); last refusal: {refusal}"))),
    }
}

/// Section x ranges, split at the shared slot or at the middle of the empty column between sections.
fn section_ranges(joined: &Joined, xs: &[i64], order: &[usize], width: i64) -> Vec<(i64, i64)> {
    let mut ranges = vec![(0, width); joined.spans.len()];
    for pair in order.windows(2) {
        let (_, last) = joined.spans[pair[0]];
        let (first, _) = joined.spans[pair[1]];
        let boundary = if first == last + 1 { xs[2 * first] } else { xs[2 * last + 3] };
        ranges[pair[0]].1 = boundary;
        ranges[pair[1]].0 = boundary;
    }
    ranges
}

/// Every order of n sections, the identity first.
fn permutations(n: usize) -> Vec<Vec<usize>> {
    if n == 0 {
        return vec![Vec::new()];
    }
    let mut all = Vec::new();
    for rest in permutations(n - 1) {
        for at in (0..=rest.len()).rev() {
            let mut order = rest.clone();
            order.insert(at, n - 1);
            all.push(order);
        }
    }
    all.sort();
    all
}

/// Spans of the wanted trunks in one joined placement, then a layer and track for each within the capacities.
#[allow(clippy::too_many_arguments)]
#[allow(clippy::too_many_arguments)]
fn lay(frame: &Frame, subckt: &Subckt, joined: &Joined, xs: &[i64], width: i64, ranges: &[(i64, i64)], order: &[usize], wanted: &[Wanted], pins: &[String]) -> Result<Vec<Trunk>, PlanError> {
    let places = net_places(subckt, &joined.gate, &joined.flipped, xs);
    let stops = grid::metal2_stops(frame, width);
    if stops.is_empty() {
        return Err(PlanError::Full("the cell holds no Metal2 track of the block".into()));
    }
    let mut spans = Vec::new();
    for want in wanted {
        let Some(at) = places.get(&want.net) else {
            return Err(PlanError::Input(format!("trunk net {} meets no gate or signal diffusion", want.net)));
        };
        let low = *at.iter().min().unwrap();
        let high = *at.iter().max().unwrap();
        spans.push((low, high));
    }
    let windows = pin_windows(frame, &places, ranges, order, pins, width, &stops);
    assign(frame, &stops, wanted, &spans, &windows)
}

/// A layer and track for every trunk, longest first, each on the first that keeps every capacity.
pub fn assign(frame: &Frame, stops: &[i64], wanted: &[Wanted], spans: &[(i64, i64)], windows: &[(String, Vec<i64>)]) -> Result<Vec<Trunk>, PlanError> {
    let names = || wanted.iter().map(|want| want.net.as_str()).collect::<Vec<_>>().join(", ");

    // one height holds one trunk at any x, on either layer, so more trunks over one x than heights are refused at once
    let most = frame.tracks.len();
    for (low, _) in spans {
        let over = spans.iter().filter(|(a, b)| a <= low && low <= b).count();
        if over > most {
            return Err(PlanError::Full(format!("{over} trunks overlap at x = {:.3} um and the two layers hold {most}", *low as f64 / 1000.0)));
        }
    }

    let mut sequence: Vec<usize> = (0..wanted.len()).collect();
    sequence.sort_by_key(|&index| (-(spans[index].1 - spans[index].0), wanted[index].net.clone()));
    let mut laid: Vec<Option<Trunk>> = vec![None; wanted.len()];
    let mut nodes = 0;
    match search(frame, stops, wanted, spans, windows, &sequence, 0, &mut laid, &mut nodes) {
        Some(true) => Ok(laid.into_iter().map(Option::unwrap).collect()),
        Some(false) => Err(PlanError::Full(format!("no layer and track is left for the trunks {}", names()))),
        None => Err(PlanError::Undecided(format!("the search for the trunks {} passed {SEARCH_NODES} nodes", names()))),
    }
}

/// Pin nets with the block Metal2 stops where their access point may lie.
fn pin_windows(frame: &Frame, places: &BTreeMap<String, Vec<i64>>, ranges: &[(i64, i64)], order: &[usize], pins: &[String], width: i64, stops: &[i64]) -> Vec<(String, Vec<i64>)> {
    let (reach, _) = grid::pin_pad(frame);
    let margin = REGION_COLUMNS * 2 * frame.half_pitch + REGION_PITCHES * frame.vertical_pitch;
    let mut windows = Vec::new();
    for pin in pins {
        let at = places.get(pin).cloned().unwrap_or_default();
        let held = sections_of(&at, ranges);

        // the pin's region within the section that routes it, as the section model cuts its items
        let (inside, room): (Vec<i64>, (i64, i64)) = match order.iter().find(|section| held.contains(section)) {
            Some(&section) => {
                let (left, right) = ranges[section];
                (at.iter().copied().filter(|x| left <= *x && *x < right).collect(), (left - section_margin(frame), right + section_margin(frame)))
            }
            None => (vec![width / 2], (0, width)),
        };
        let (low, high) = (inside.iter().min().unwrap() - margin, inside.iter().max().unwrap() + margin);
        let eligible = stops
            .iter()
            .copied()
            .filter(|x| *x >= low && *x <= high && x - reach >= room.0.max(0) && x + reach <= room.1.min(width))
            .collect();
        windows.push((pin.clone(), eligible));
    }
    windows
}

/// Depth-first layer and track search: whether it found an assignment, or none at its node limit.
#[allow(clippy::too_many_arguments)]
fn search(
    frame: &Frame,
    stops: &[i64],
    wanted: &[Wanted],
    spans: &[(i64, i64)],
    windows: &[(String, Vec<i64>)],
    sequence: &[usize],
    depth: usize,
    laid: &mut Vec<Option<Trunk>>,
    nodes: &mut usize,
) -> Option<bool> {
    let Some(&index) = sequence.get(depth) else { return Some(true) };
    *nodes += 1;
    if *nodes > SEARCH_NODES {
        return None;
    }
    let layers = match wanted[index].layer {
        Some(layer) => vec![layer],
        None => vec![Layer::Metal2, Layer::Metal1],
    };
    for layer in layers {
        let tracks: &[usize] = if layer == Layer::Metal2 { &METAL2_TRACKS } else { &METAL1_TRACKS };
        for &track in tracks {
            let trunk = shape(frame, stops, &wanted[index].net, layer, track, spans[index]);
            let placed: Vec<&Trunk> = laid.iter().flatten().collect();
            if placed.iter().all(|other| apart(frame, &trunk, other)) && pins_keep_room(frame, windows, &placed, &trunk) {
                laid[index] = Some(trunk);
                match search(frame, stops, wanted, spans, windows, sequence, depth + 1, laid, nodes) {
                    Some(false) => laid[index] = None,
                    found => return found,
                }
            }
        }
    }
    Some(false)
}

/// A trunk's ends and drawn wire: a Metal2 trunk ends on block tracks, and either is long enough for its area rule.
pub fn shape(frame: &Frame, stops: &[i64], net: &str, layer: Layer, track: usize, (low, high): (i64, i64)) -> Trunk {
    let y = frame.tracks[track];
    let (x0, x1, rect) = if layer == Layer::Metal2 {
        // one block track past each end, so that the outermost terminals have a tap on either side
        let mut first = stops.iter().rposition(|x| *x <= low).unwrap_or(0).saturating_sub(1);
        let mut last = (stops.iter().position(|x| *x >= high).unwrap_or(stops.len() - 1) + 1).min(stops.len() - 1);
        let half = frame.via / 2 + frame.via_m2;
        let least = (frame.m2_area + frame.m2_width - 1) / frame.m2_width;
        while stops[last] - stops[first] + 2 * half < least && (first > 0 || last + 1 < stops.len()) {
            if last + 1 < stops.len() {
                last += 1;
            } else {
                first -= 1;
            }
        }
        let (x0, x1) = (stops[first], stops[last]);
        (x0, x1, Rect::new(x0 - half, y - frame.m2_width / 2, x1 + half, y + frame.m2_width / 2))
    } else {
        let half = frame.m1_width / 2;
        let least = (frame.m1_area + frame.m1_width - 1) / frame.m1_width;
        let grow = ((least - (high - low) - 2 * half).max(0) + 1) / 2;
        let (x0, x1) = (low - grow, high + grow);
        (x0, x1, Rect::new(x0 - half, y - half, x1 + half, y + half))
    };
    let cut = if layer == Layer::Metal2 { stops.iter().filter(|x| **x >= rect.x0 && **x <= rect.x1).count() } else { 0 };
    Trunk { net: net.to_string(), layer, track, x0, x1, rect, cut }
}

/// Two trunks keep their space: Metal2 trunks with room for the tap via pads, and never one height on both layers.
fn apart(frame: &Frame, a: &Trunk, b: &Trunk) -> bool {
    let gap_x = (a.rect.x0 - b.rect.x1).max(b.rect.x0 - a.rect.x1);
    let dy = (frame.tracks[a.track] - frame.tracks[b.track]).abs();
    match (a.layer, b.layer) {
        (Layer::Metal2, Layer::Metal2) => gap_x >= frame.m2_space || dy >= frame.via_m2_end + frame.m2_width / 2 + frame.m2_space,
        (Layer::Metal1, Layer::Metal1) => gap_x >= frame.m1_space || dy >= frame.m1_width + frame.m1_space,
        _ => gap_x >= frame.m1_space.max(frame.m2_space) || a.track != b.track,
    }
}

/// Every pin keeps one access point whose Metal2 keep-out and Metal1 pad clear the trunks.
fn pins_keep_room(frame: &Frame, windows: &[(String, Vec<i64>)], placed: &[&Trunk], trunk: &Trunk) -> bool {
    let (reach, pad_half) = grid::pin_pad(frame);
    windows.iter().all(|(net, stops)| {
        stops.iter().any(|&x| {
            frame.tracks.iter().any(|&y| {
                let keep = grid::around(x, y, frame.m2_width / 2, frame.stub_half);
                let pad = grid::around(x, y, reach, pad_half);
                placed.iter().copied().chain(std::iter::once(trunk)).all(|other| match other.layer {
                    Layer::Metal2 => distance(&keep, &other.rect) >= frame.m2_space as f64,
                    _ => other.net == *net || distance(&pad, &other.rect) >= frame.m1_space as f64,
                })
            })
        })
    })
}

/// Draw the trunks into the grid as fixed wires of their nets, each a terminal with a tap at every node along it.
pub fn add_to_grid(grid: &mut Grid, trunks: &[Trunk]) -> Result<(), String> {
    for (index, trunk) in trunks.iter().enumerate() {
        let net = grid.nets.iter().position(|name| *name == trunk.net).ok_or_else(|| format!("trunk net {} is not in the netlist", trunk.net))?;
        grid.push(What::Trunk(index), vec![(trunk.layer, trunk.rect, true)], vec![], vec![net], 0, Some(net));
        let terminal = grid.terminals.len();
        grid.terminals.push(Terminal { net, kind: TerminalKind::Trunk(index), x: (trunk.x0 + trunk.x1) / 2 });
        for s in 0..grid.stops.len() {
            let x = grid.stops[s].x;
            if x < trunk.x0 || x > trunk.x1 || (trunk.layer == Layer::Metal2 && !grid.stops[s].metal2) {
                continue;
            }
            let node = match trunk.layer {
                Layer::Metal2 => What::Node2(s, trunk.track),
                _ => What::Node1(s, trunk.track),
            };
            let node = grid.index[&node];
            let tap = grid.push(What::Tap(index, node), vec![], vec![End::Terminal(terminal), End::Node(node)], vec![net], 0, None);
            grid.items[tap].span = (x, x);
        }
    }
    Ok(())
}

/// One line a trunk: net, layer, track height, span and the block tracks that a Metal2 trunk cuts.
pub fn describe(frame: &Frame, trunks: &[Trunk]) -> Vec<String> {
    trunks
        .iter()
        .map(|trunk| {
            format!(
                "trunk {} on {:?} at y = {:.3} um (track {}) from x = {:.3} to {:.3} um, {} block Metal2 tracks cut",
                trunk.net,
                trunk.layer,
                frame.tracks[trunk.track] as f64 / 1000.0,
                trunk.track,
                trunk.x0 as f64 / 1000.0,
                trunk.x1 as f64 / 1000.0,
                trunk.cut
            )
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn frame() -> Frame {
        let template = crate::tech::load_template(Path::new("tech/sg13g2_template.toml")).unwrap();
        let rules = crate::tech::load_rules(Path::new("tech/sg13g2_rules.toml")).unwrap();
        Frame::new(&template, &rules, 130).unwrap()
    }

    fn metal2(nets: &[&str]) -> Vec<Wanted> {
        nets.iter().map(|net| Wanted { net: net.to_string(), layer: Some(Layer::Metal2) }).collect()
    }

    #[test]
    fn metal2_trunk_cut_matches_the_hand_count() {
        eprintln!("trunk cost: a Metal2 trunk between terminals 2.88 um apart runs one track past each, 3.84 um, and crosses 3.84 / 0.48 + 1 = 9 block tracks");
        let frame = frame();
        let stops = grid::metal2_stops(&frame, 20_000);
        let (low, high) = (stops[2], stops[8]);
        assert_eq!(high - low, 2880);
        let trunk = shape(&frame, &stops, "n", Layer::Metal2, 0, (low, high));
        assert_eq!((trunk.x0, trunk.x1, trunk.cut), (stops[1], stops[9], 9));
        let reserved = shape(&frame, &stops, "n", Layer::Metal1, 3, (low, high));
        assert_eq!(reserved.cut, 0);
    }

    #[test]
    fn four_metal2_trunks_fit_at_one_x_and_five_do_not() {
        eprintln!("trunk capacity: four overlapping Metal2 trunks are laid, a fifth is refused");
        let frame = frame();
        let stops = grid::metal2_stops(&frame, 20_000);
        let span = (stops[1], stops[10]);
        let four = assign(&frame, &stops, &metal2(&["a", "b", "c", "d"]), &[span; 4], &[]).unwrap();
        let mut heights: Vec<usize> = four.iter().map(|trunk| trunk.track).collect();
        heights.sort();
        assert_eq!(heights, vec![0, 2, 5, 7]);
        assert!(assign(&frame, &stops, &metal2(&["a", "b", "c", "d", "e"]), &[span; 5], &[]).is_err());

        // nine trunks over one x pass the eight heights and are refused before the search, and eight fit on both layers
        let many: Vec<Wanted> = (0..9).map(|n| Wanted { net: format!("n{n}"), layer: None }).collect();
        let started = std::time::Instant::now();
        match assign(&frame, &stops, &many, &[span; 9], &[]) {
            Err(PlanError::Full(message)) => assert!(message.contains("9 trunks overlap"), "{message}"),
            other => panic!("nine overlapping trunks were not refused: {other:?}"),
        }
        assert!(started.elapsed().as_millis() < 100);
        let eight = assign(&frame, &stops, &many[..8], &[span; 8], &[]).unwrap();
        assert_eq!(eight.iter().filter(|trunk| trunk.layer == Layer::Metal2).count(), 4);
    }

    #[test]
    fn eight_trunks_beside_a_pin_stop_the_search_at_its_node_limit() {
        eprintln!("trunk search: eight overlapping trunks where a pin may lie pass the quick count, find no assignment, and stop as undecided");
        let frame = frame();
        let stops = grid::metal2_stops(&frame, 20_000);
        let many: Vec<Wanted> = (0..8).map(|n| Wanted { net: format!("n{n}"), layer: None }).collect();
        let windows = vec![("p".to_string(), vec![stops[5]])];
        let started = std::time::Instant::now();
        let outcome = assign(&frame, &stops, &many, &[(stops[1], stops[10]); 8], &windows);
        eprintln!("  search took {:.2} s", started.elapsed().as_secs_f64());
        assert!(matches!(outcome, Err(PlanError::Undecided(_))), "{outcome:?}");
    }

    #[test]
    fn a_pin_window_leaves_room_for_three() {
        eprintln!("trunk capacity: where a pin may lie, three overlapping Metal2 trunks are laid and a fourth is refused");
        let frame = frame();
        let stops = grid::metal2_stops(&frame, 20_000);
        let span = (stops[1], stops[10]);
        let windows = vec![("p".to_string(), vec![stops[5]])];
        assert!(assign(&frame, &stops, &metal2(&["a", "b", "c"]), &[span; 3], &windows).is_ok());
        assert!(assign(&frame, &stops, &metal2(&["a", "b", "c", "d"]), &[span; 4], &windows).is_err());

        // a pin beside the trunks' ends keeps its window, so four fit again
        let beside = vec![("p".to_string(), vec![stops[13]])];
        assert!(assign(&frame, &stops, &metal2(&["a", "b", "c", "d"]), &[span; 4], &beside).is_ok());
    }

    #[test]
    fn a_pin_window_follows_the_first_section_in_the_order() {
        eprintln!("trunk model: a pin whose net meets two sections keeps its window in whichever comes first in the order");
        let frame = frame();
        let stops = grid::metal2_stops(&frame, 20_000);
        let places = BTreeMap::from([("P".to_string(), vec![2_000, 15_000])]);
        let ranges = vec![(0, 10_000), (10_000, 20_000)];
        let pins = vec!["P".to_string()];
        let forward = pin_windows(&frame, &places, &ranges, &[0, 1], &pins, 20_000, &stops);
        let backward = pin_windows(&frame, &places, &ranges, &[1, 0], &pins, 20_000, &stops);
        assert!(forward[0].1.iter().all(|x| *x < 10_000) && !forward[0].1.is_empty());
        assert!(backward[0].1.iter().all(|x| *x > 10_000) && !backward[0].1.is_empty());
    }

    #[test]
    fn trunks_apart_in_x_share_a_height() {
        eprintln!("trunk capacity: two Metal2 trunks that do not overlap may take one height");
        let frame = frame();
        let stops = grid::metal2_stops(&frame, 20_000);
        let trunks = assign(&frame, &stops, &metal2(&["a", "b"]), &[(stops[1], stops[4]), (stops[7], stops[10])], &[]).unwrap();
        assert_eq!(trunks[0].track, trunks[1].track);
    }
}
