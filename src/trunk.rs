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

/// Metal2 heights in the order that they are tried, from the middle of the band outwards. A trunk at a contact row
/// takes the Via1 of every foreign contact under it, so the heights between the rows come first.
fn height_order(frame: &Frame) -> Vec<usize> {
    let middle = (frame.heights.len() as i64 - 1) as f64 / 2.0;
    let mut order: Vec<usize> = (0..frame.heights.len()).collect();
    order.sort_by(|a, b| ((*a as f64 - middle).abs(), *a).partial_cmp(&((*b as f64 - middle).abs(), *b)).unwrap());
    order
}

/// A placed section, its gate columns left to right as placed.
pub struct Block {
    pub name: String,
    pub columns: Vec<[Option<usize>; 2]>,
}

/// A trunk as the model lays it, on a Metal2 height.
#[derive(Clone, Debug)]
pub struct Trunk {
    pub net: String,
    pub height: usize,
    pub x0: i64,
    pub x1: i64,
    /// drawn wire
    pub rect: Rect,
    /// vertical Metal2 tracks of the block that the trunk crosses
    pub cut: usize,
}

/// Why no plan was found: the trunk capacity is full in every order, the search reached its node limit, or the input is wrong.
#[derive(Debug)]
pub enum PlanError {
    Full(String),
    Undecided(String),
    Input(String),
}

/// Search nodes that one height assignment may visit before it is undecided.
const SEARCH_NODES: usize = 20_000;

/// A trunk that the layout source asks for.
pub struct Wanted {
    pub net: String,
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
        self.trunks.iter().map(|trunk| trunk.cut).sum()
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

/// Every order and flip of the sections that fits, or only the given one, with its trunks, best first: least width,
/// then fewest block tracks cut, then shortest trunks, then the order in which they were tried.
#[allow(clippy::too_many_arguments)]
pub fn ranked(
    frame: &Frame,
    subckt: &Subckt,
    blocks: &[Block],
    placed_flips: &[bool],
    wanted: &[Wanted],
    pins: &[String],
    sites: i64,
    given: Option<&(Vec<usize>, Vec<bool>)>,
) -> Result<Vec<Plan>, PlanError> {
    if blocks.len() > MOST_SECTIONS {
        return Err(PlanError::Input(format!("{} sections; the trunk model orders at most {MOST_SECTIONS}", blocks.len())));
    }
    let mut plans: Vec<((i64, usize, i64), Plan)> = Vec::new();
    let mut tried = 0;
    let mut refusal = String::new();
    let mut undecided = false;
    for order in permutations(blocks.len()) {
        for mask in 0..(1usize << blocks.len()) {
            let flips: Vec<bool> = (0..blocks.len()).map(|section| mask >> section & 1 == 1).collect();
            if given.is_some_and(|(order_given, flips_given)| *order_given != order || *flips_given != flips) {
                continue;
            }
            let joined = join(subckt, blocks, placed_flips, &order, &flips);
            let Ok((xs, width)) = crate::place::positions(frame, &joined.gate, sites) else { continue };
            tried += 1;
            let ranges = section_ranges(&joined, &xs, &order, width);
            match lay(frame, subckt, &joined, &xs, width, &ranges, &order, wanted, pins) {
                Ok(trunks) => {
                    let span: i64 = trunks.iter().map(|trunk| trunk.x1 - trunk.x0).sum();
                    let cut: usize = trunks.iter().map(|trunk| trunk.cut).sum();
                    let score = (*xs.last().unwrap(), cut, span);
                    plans.push((score, Plan { order: order.clone(), flips, gate: joined.gate, flipped: joined.flipped, xs, width, ranges, trunks, tried: 0 }));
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
    if plans.is_empty() {
        return Err(match (tried, undecided) {
            (0, _) => PlanError::Full(format!("no order of the sections fits {sites} sites")),
            (_, true) => PlanError::Undecided(format!("the height search is undecided at its limit of {SEARCH_NODES} nodes ({refusal})")),
            _ => PlanError::Full(format!("the trunk capacity is full in every order and flip of the sections ({tried} tried); last refusal: {refusal}")),
        });
    }

    // stable sort, so that equal scores keep the order in which they were tried
    plans.sort_by(|(first, _), (second, _)| first.cmp(second));
    Ok(plans
        .into_iter()
        .map(|(_, mut plan)| {
            plan.tried = tried;
            plan
        })
        .collect())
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

/// Every order of n sections or stages, the identity first.
pub fn permutations(n: usize) -> Vec<Vec<usize>> {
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

/// Spans of the wanted trunks in one joined placement, then a height for each within the capacities.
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
    let contacts = contact_places(frame, subckt, &joined.gate, &joined.flipped, xs);
    let windows = pin_windows(frame, &places, &contacts, ranges, order, pins, width, &stops);
    assign(frame, &stops, wanted, &spans, &windows)
}

/// A height for every trunk, longest first, each on the first that keeps every capacity.
pub fn assign(frame: &Frame, stops: &[i64], wanted: &[Wanted], spans: &[(i64, i64)], windows: &[Window]) -> Result<Vec<Trunk>, PlanError> {
    let names = || wanted.iter().map(|want| want.net.as_str()).collect::<Vec<_>>().join(", ");

    // one height holds one trunk at any x, so more trunks over one x than heights are refused at once
    let most = frame.heights.len();
    for (low, _) in spans {
        let over = spans.iter().filter(|(a, b)| a <= low && low <= b).count();
        if over > most {
            return Err(PlanError::Full(format!("{over} trunks overlap at x = {:.3} um and Metal2 holds {most}", *low as f64 / 1000.0)));
        }
    }

    let mut sequence: Vec<usize> = (0..wanted.len()).collect();
    sequence.sort_by_key(|&index| (-(spans[index].1 - spans[index].0), wanted[index].net.clone()));
    let mut laid: Vec<Option<Trunk>> = vec![None; wanted.len()];
    let mut nodes = 0;
    match search(frame, stops, wanted, spans, windows, &sequence, 0, &mut laid, &mut nodes) {
        Some(true) => Ok(laid.into_iter().map(Option::unwrap).collect()),
        Some(false) => Err(PlanError::Full(format!("no height is left for the trunks {}", names()))),
        None => Err(PlanError::Undecided(format!("the search for the trunks {} passed {SEARCH_NODES} nodes", names()))),
    }
}

/// A pin net with the block Metal2 stops where its access point may lie, each with the Metal1 tracks where the
/// access point's pad clears every contact of another net.
pub type Window = (String, Vec<(i64, Vec<i64>)>);

/// Every place where a diffusion contact may stand: its net, x and the tracks that fit inside the device.
pub fn contact_places(frame: &Frame, subckt: &Subckt, gate: &[[Option<usize>; 2]], flipped: &[bool], xs: &[i64]) -> Vec<(String, i64, Vec<i64>)> {
    let reach = frame.contact / 2 + frame.activ_contact;
    let mut found = Vec::new();
    for (column, devices) in gate.iter().enumerate() {
        for device in devices.iter().flatten() {
            let device_ref = &subckt.devices[*device];
            let (low, high) = grid::device_span(frame, device_ref.kind, device_ref.width);
            let fits: Vec<i64> = frame.tracks.iter().copied().filter(|y| y - reach >= low && y + reach <= high).collect();
            let (left, right) = place::sides(device_ref, flipped[*device]);
            found.push((left.to_string(), xs[2 * column], fits.clone()));
            found.push((right.to_string(), xs[2 * column + 2], fits));
        }
    }
    found
}

/// Pin nets with the block Metal2 stops where their access point may lie, and the tracks open at each.
#[allow(clippy::too_many_arguments)]
fn pin_windows(
    frame: &Frame,
    places: &BTreeMap<String, Vec<i64>>,
    contacts: &[(String, i64, Vec<i64>)],
    ranges: &[(i64, i64)],
    order: &[usize],
    pins: &[String],
    width: i64,
    stops: &[i64],
) -> Vec<Window> {
    let (reach, pad_half) = grid::pin_pad(frame);
    let contact_half = (frame.contact / 2 + frame.m1_end, frame.m1_width / 2);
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
            .map(|x| {
                // a pad clears every contact of another net that may stand near it
                let open = frame
                    .tracks
                    .iter()
                    .copied()
                    .filter(|&y| {
                        let pad = grid::around(x, y, reach, pad_half);
                        contacts.iter().filter(|(net, _, _)| net != pin).all(|(_, cx, fits)| {
                            fits.iter().all(|&cy| distance(&pad, &grid::around(*cx, cy, contact_half.0, contact_half.1)) >= frame.m1_space as f64)
                        })
                    })
                    .collect();
                (x, open)
            })
            .collect();
        windows.push((pin.clone(), eligible));
    }
    windows
}

/// Depth-first height search: whether it found an assignment, or none at its node limit.
#[allow(clippy::too_many_arguments)]
fn search(
    frame: &Frame,
    stops: &[i64],
    wanted: &[Wanted],
    spans: &[(i64, i64)],
    windows: &[Window],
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
    for height in height_order(frame) {
        let trunk = shape(frame, stops, &wanted[index].net, height, spans[index]);
        let placed: Vec<&Trunk> = laid.iter().flatten().collect();
        if placed.iter().all(|other| apart(frame, &trunk, other)) && pins_keep_room(frame, windows, &placed, &trunk) {
            laid[index] = Some(trunk);
            match search(frame, stops, wanted, spans, windows, sequence, depth + 1, laid, nodes) {
                Some(false) => laid[index] = None,
                found => return found,
            }
        }
    }
    Some(false)
}

/// A trunk's ends and drawn wire: it ends on block tracks and is long enough for its area rule.
pub fn shape(frame: &Frame, stops: &[i64], net: &str, height: usize, (low, high): (i64, i64)) -> Trunk {
    let y = frame.heights[height];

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
    let rect = Rect::new(x0 - half, y - frame.m2_width / 2, x1 + half, y + frame.m2_width / 2);
    let cut = stops.iter().filter(|x| **x >= rect.x0 && **x <= rect.x1).count();
    Trunk { net: net.to_string(), height, x0, x1, rect, cut }
}

/// Two trunks keep the Metal2 space, with room for the tap vias' pads along each height.
fn apart(frame: &Frame, a: &Trunk, b: &Trunk) -> bool {
    let gap_x = (a.rect.x0 - b.rect.x1).max(b.rect.x0 - a.rect.x1);
    let dy = (frame.heights[a.height] - frame.heights[b.height]).abs();
    let (pad_across, _) = frame.via_m2_pad();
    gap_x >= frame.m2_space || dy >= pad_across + frame.m2_width / 2 + frame.m2_space
}

/// Every pin keeps one access point, on an open track, whose Metal2 keep-out clears the trunks.
fn pins_keep_room(frame: &Frame, windows: &[Window], placed: &[&Trunk], trunk: &Trunk) -> bool {
    windows.iter().all(|(_, stops)| {
        stops.iter().any(|(x, open)| {
            open.iter().any(|&y| {
                let keep = grid::around(*x, y, frame.m2_width / 2, frame.stub_half);
                placed.iter().copied().chain(std::iter::once(trunk)).all(|other| distance(&keep, &other.rect) >= frame.m2_space as f64)
            })
        })
    })
}

/// Draw the trunks into the grid as fixed wires of their nets, each a terminal with a tap at every node along it.
pub fn add_to_grid(grid: &mut Grid, trunks: &[Trunk]) -> Result<(), String> {
    for (index, trunk) in trunks.iter().enumerate() {
        let net = grid.nets.iter().position(|name| *name == trunk.net).ok_or_else(|| format!("trunk net {} is not in the netlist", trunk.net))?;
        grid.push(What::Trunk(index), vec![(Layer::Metal2, trunk.rect, true)], vec![], vec![net], 0, Some(net));
        let terminal = grid.terminals.len();
        grid.terminals.push(Terminal { net, kind: TerminalKind::Trunk(index), x: (trunk.x0 + trunk.x1) / 2 });
        for s in 0..grid.stops.len() {
            let x = grid.stops[s].x;
            if x < trunk.x0 || x > trunk.x1 || !grid.stops[s].metal2 {
                continue;
            }
            let node = grid.index[&What::Node2(s, trunk.height)];
            let tap = grid.push(What::Tap(index, node), vec![], vec![End::Terminal(terminal), End::Node(node)], vec![net], 0, None);
            grid.items[tap].span = (x, x);
        }
    }
    Ok(())
}

/// One line a trunk: net, height, span and the block tracks that it cuts.
pub fn describe(frame: &Frame, trunks: &[Trunk]) -> Vec<String> {
    trunks
        .iter()
        .map(|trunk| {
            format!(
                "trunk {} on Metal2 at y = {:.3} um (height {}) from x = {:.3} to {:.3} um, {} block Metal2 tracks cut",
                trunk.net,
                frame.heights[trunk.height] as f64 / 1000.0,
                trunk.height,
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

    fn frame() -> Frame {
        crate::frame::committed()
    }

    fn nets(names: &[&str]) -> Vec<Wanted> {
        names.iter().map(|net| Wanted { net: net.to_string() }).collect()
    }

    fn many(count: usize) -> Vec<Wanted> {
        (0..count).map(|n| Wanted { net: format!("n{n}") }).collect()
    }

    /// A pin window at one block stop with the given access tracks open.
    fn window(x: i64, open: &[i64]) -> Vec<Window> {
        vec![("p".to_string(), vec![(x, open.to_vec())])]
    }

    #[test]
    fn metal2_trunk_cut_matches_the_hand_count() {
        eprintln!("trunk cost: a trunk between terminals 2.88 um apart runs one track past each, 3.84 um, and crosses 3.84 / 0.48 + 1 = 9 block tracks");
        let frame = frame();
        let stops = grid::metal2_stops(&frame, 20_000);
        let (low, high) = (stops[2], stops[8]);
        assert_eq!(high - low, 2880);
        let trunk = shape(&frame, &stops, "n", 0, (low, high));
        assert_eq!((trunk.x0, trunk.x1, trunk.cut), (stops[1], stops[9], 9));
    }

    #[test]
    fn seven_trunks_fit_at_one_x_and_eight_do_not() {
        eprintln!("trunk capacity: seven overlapping trunks take the seven Metal2 heights, an eighth is refused");
        let frame = frame();
        let stops = grid::metal2_stops(&frame, 20_000);
        let span = (stops[1], stops[10]);
        let seven = assign(&frame, &stops, &many(7), &[span; 7], &[]).unwrap();
        let mut heights: Vec<usize> = seven.iter().map(|trunk| trunk.height).collect();
        heights.sort();
        assert_eq!(heights, (0..7).collect::<Vec<_>>());
        match assign(&frame, &stops, &many(8), &[span; 8], &[]) {
            Err(PlanError::Full(message)) => assert!(message.contains("8 trunks overlap"), "{message}"),
            other => panic!("eight overlapping trunks were not refused: {other:?}"),
        }
    }

    #[test]
    fn neighbouring_heights_keep_the_metal2_space() {
        eprintln!("trunk spacing: trunks on neighbouring heights 0.42 um apart keep 0.21 um beside a 0.10 um via pad half, one grid step closer they do not");
        let frame = frame();
        let stops = grid::metal2_stops(&frame, 20_000);
        let a = shape(&frame, &stops, "a", 2, (stops[1], stops[10]));
        let b = shape(&frame, &stops, "b", 3, (stops[1], stops[10]));
        assert!(apart(&frame, &a, &b));
        let mut closer = frame.clone();
        closer.heights[3] -= (closer.heights[3] - closer.heights[2]) - 405;
        assert!(!apart(&closer, &a, &b));
    }

    #[test]
    fn trunks_beside_a_pin_follow_its_access_track() {
        eprintln!("trunk capacity: beside a pin, five trunks on a contact track, four on 0.995, 1.355, 2.425 and 2.785 um, three on 1.71 and 2.07 um");
        let frame = frame();
        let stops = grid::metal2_stops(&frame, 20_000);
        let span = (stops[1], stops[10]);
        let limits = [5, 4, 4, 3, 3, 4, 4, 5];
        assert_eq!(frame.tracks, vec![630, 995, 1355, 1710, 2070, 2425, 2785, 3150]);
        for (&y, &limit) in frame.tracks.iter().zip(&limits) {
            eprintln!("  access track {:.3} um: {limit} trunks laid, {} refused", y as f64 / 1000.0, limit + 1);
            let pin = window(stops[5], &[y]);
            assert!(assign(&frame, &stops, &many(limit), &vec![span; limit], &pin).is_ok(), "{limit} trunks beside a pin on {y}");
            assert!(assign(&frame, &stops, &many(limit + 1), &vec![span; limit + 1], &pin).is_err(), "{} trunks beside a pin on {y}", limit + 1);
        }
    }

    #[test]
    fn five_trunks_are_refused_where_only_inner_tracks_are_open() {
        eprintln!("trunk capacity: with the contact tracks closed at a pin, five trunks are refused and four are laid");
        let frame = frame();
        let stops = grid::metal2_stops(&frame, 20_000);
        let span = (stops[1], stops[10]);
        let inner = &frame.tracks[1..frame.tracks.len() - 1];
        let pin = window(stops[5], inner);
        assert!(assign(&frame, &stops, &many(5), &[span; 5], &pin).is_err());
        assert!(assign(&frame, &stops, &many(4), &[span; 4], &pin).is_ok());

        // a pin beside the trunks' ends keeps its window, so seven fit again
        let beside = window(stops[13], inner);
        assert!(assign(&frame, &stops, &many(7), &[span; 7], &beside).is_ok());
    }

    #[test]
    fn a_pin_pad_clears_contacts_of_other_nets() {
        eprintln!("pin window: a contact of another net beside the pin closes the contact track, a contact of the pin's own net does not");
        let frame = frame();
        let stops = grid::metal2_stops(&frame, 20_000);
        let places = BTreeMap::from([("p".to_string(), vec![stops[5]])]);
        let ranges = vec![(0, 20_000)];
        let pins = vec!["p".to_string()];
        let contact = |net: &str| vec![(net.to_string(), stops[5] + 255, vec![frame.tracks[0]])];
        let foreign = pin_windows(&frame, &places, &contact("q"), &ranges, &[0], &pins, 20_000, &stops);
        let own = pin_windows(&frame, &places, &contact("p"), &ranges, &[0], &pins, 20_000, &stops);
        let open_at = |windows: &[Window]| windows[0].1.iter().find(|(x, _)| *x == stops[5]).unwrap().1.clone();
        assert!(!open_at(&foreign).contains(&frame.tracks[0]));
        assert!(open_at(&foreign).contains(&frame.tracks[1]));
        assert!(open_at(&own).contains(&frame.tracks[0]));
    }

    #[test]
    fn a_pin_window_follows_the_first_section_in_the_order() {
        eprintln!("trunk model: a pin whose net meets two sections keeps its window in whichever comes first in the order");
        let frame = frame();
        let stops = grid::metal2_stops(&frame, 20_000);
        let places = BTreeMap::from([("P".to_string(), vec![2_000, 15_000])]);
        let ranges = vec![(0, 10_000), (10_000, 20_000)];
        let pins = vec!["P".to_string()];
        let forward = pin_windows(&frame, &places, &[], &ranges, &[0, 1], &pins, 20_000, &stops);
        let backward = pin_windows(&frame, &places, &[], &ranges, &[1, 0], &pins, 20_000, &stops);
        assert!(forward[0].1.iter().all(|(x, _)| *x < 10_000) && !forward[0].1.is_empty());
        assert!(backward[0].1.iter().all(|(x, _)| *x > 10_000) && !backward[0].1.is_empty());
    }

    /// Two inverters in a chain, each a section of one column, joined by y.
    fn chain() -> (Subckt, Vec<Block>) {
        use crate::netlist::{Device, Kind};
        let device = |name: &str, kind: Kind, drain: &str, gate: &str| {
            let rail = if kind == Kind::Nmos { "VSS" } else { "VDD" };
            Device { name: name.into(), kind, drain: drain.into(), gate: gate.into(), source: rail.into(), bulk: rail.into(), width: 420, length: 130 }
        };
        let devices = vec![
            device("MN1", Kind::Nmos, "y", "A"),
            device("MP1", Kind::Pmos, "y", "A"),
            device("MN2", Kind::Nmos, "Z", "y"),
            device("MP2", Kind::Pmos, "Z", "y"),
        ];
        let subckt = Subckt { name: "chain".into(), ports: vec![], devices, directions: Default::default() };
        let blocks = vec![Block { name: "first".into(), columns: vec![[Some(0), Some(1)]] }, Block { name: "second".into(), columns: vec![[Some(2), Some(3)]] }];
        (subckt, blocks)
    }

    #[test]
    fn ranked_plans_come_best_first_and_a_given_order_alone() {
        eprintln!("trunk model: every order and flip of two sections is ranked by width, cut and span, best first; a given order yields that order alone, and one that does not fit is refused");
        let (subckt, blocks) = chain();
        let frame = frame();
        let flips = vec![false; 4];
        let plans = ranked(&frame, &subckt, &blocks, &flips, &nets(&["y"]), &[], 8, None).unwrap();
        let score = |plan: &Plan| (*plan.xs.last().unwrap(), plan.metal2_cut(), plan.trunks.iter().map(|trunk| trunk.x1 - trunk.x0).sum::<i64>());
        eprintln!("  {} plans, scores {:?}", plans.len(), plans.iter().map(score).collect::<Vec<_>>());
        assert_eq!(plans.len(), 8);
        assert!(plans.windows(2).all(|pair| score(&pair[0]) <= score(&pair[1])));
        for order in [vec![1, 0], vec![0, 1]] {
            let given = (order.clone(), vec![true, false]);
            let alone = ranked(&frame, &subckt, &blocks, &flips, &nets(&["y"]), &[], 8, Some(&given)).unwrap();
            assert_eq!(alone.len(), 1);
            assert_eq!((alone[0].order.clone(), alone[0].flips.clone()), given);
        }
        match ranked(&frame, &subckt, &blocks, &flips, &nets(&["y"]), &[], 1, Some(&(vec![0, 1], vec![false, false]))) {
            Err(PlanError::Full(message)) => assert!(message.contains("no order of the sections fits 1 sites"), "{message}"),
            _ => panic!("two sections at 1 site are not refused"),
        }
    }

    #[test]
    fn trunks_apart_in_x_share_a_height() {
        eprintln!("trunk capacity: two trunks that do not overlap may take one height");
        let frame = frame();
        let stops = grid::metal2_stops(&frame, 20_000);
        let trunks = assign(&frame, &stops, &nets(&["a", "b"]), &[(stops[1], stops[4]), (stops[7], stops[10])], &[]).unwrap();
        assert_eq!(trunks[0].height, trunks[1].height);
    }
}
