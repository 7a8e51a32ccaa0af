// Routing grid

use crate::frame::Frame;
use crate::geom::Rect;
use crate::netlist::{Kind, Subckt};
use std::collections::{BTreeMap, HashMap};

/// Devices on the column grid after placement.
pub struct Placed {
    pub columns: usize,
    /// x of every position: slots at even positions, gates at odd ones
    pub xs: Vec<i64>,
    pub width: i64,
    /// device index in the NMOS and PMOS row of each gate column
    pub gate: Vec<[Option<usize>; 2]>,
    pub flipped: Vec<bool>,
    /// slots whose NMOS-to-PMOS join is lifted onto vertical Metal2
    pub lifted: Vec<usize>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    /// contact on diffusion
    DiffCont,
    /// contact on a gate pad
    PolyCont,
    Metal1,
    Via1,
    Metal2,
    /// room that the block router's Metal2 needs at a pin access point
    Keep2,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Part {
    Joined,
    Nmos,
    Pmos,
}

#[derive(Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum What {
    Node1(usize, usize),
    Wire1H(usize, usize),
    Wire1V(usize, usize),
    Via(Via),
    Node2(usize, usize),
    Wire2H(usize, usize),
    Wire2V(usize, usize),
    Contact(usize, usize, usize),
    GatePad(usize, Part, usize, usize),
    Jog(usize, Part, Part, usize),
    Channel(usize, usize, usize),
    Pin(usize, usize, usize),
    Fixed(usize),
    Trunk(usize),
    Tap(usize, usize),
}

/// A via at a Metal2 stop and height, standing on a Metal1 track or on a strap from it, with its Metal1 pad along
/// or across the track and its Metal2 pad along or across the Metal2 height.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Via {
    pub stop: usize,
    pub height: usize,
    pub track: usize,
    pub across: bool,
    pub long_y: bool,
}

/// One end of a connecting item: a grid node or a terminal.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum End {
    Node(usize),
    Terminal(usize),
}

#[derive(Clone)]
pub struct Item {
    pub what: What,
    pub name: String,
    /// shapes with whether they are drawn or only kept clear
    pub shapes: Vec<(Layer, Rect, bool)>,
    /// the two ends that the item joins, empty for nodes and fixed shapes
    pub ends: Vec<End>,
    /// nets that may use the item
    pub nets: Vec<usize>,
    /// net of a fixed shape
    pub fixed: Option<usize>,
    pub cost: i64,
    /// x extent, for net regions
    pub span: (i64, i64),
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TerminalKind {
    Diffusion(usize, usize),
    Gate(usize, Part),
    Pin,
    Trunk(usize),
}

#[derive(Clone)]
pub struct Terminal {
    pub net: usize,
    pub kind: TerminalKind,
    pub x: i64,
}

/// A stop along the tracks: a slot, a gate or a Metal2 track of the block.
#[derive(Clone)]
pub struct Stop {
    pub x: i64,
    pub position: Option<usize>,
    /// a Metal2 track of the block, which pins and trunk taps use
    pub metal2: bool,
    /// a slot whose join is lifted onto Metal2, with Metal2 of its own that pins and trunks do not use
    pub lift: bool,
}

impl Stop {
    /// Whether the stop carries Metal2 nodes, wires and vias.
    pub fn carries_metal2(&self) -> bool {
        self.metal2 || self.lift
    }
}

#[derive(Clone)]
pub struct Grid {
    pub nets: Vec<String>,
    pub supply: [usize; 2],
    pub stops: Vec<Stop>,
    pub tracks: Vec<i64>,
    /// horizontal Metal2 heights
    pub heights: Vec<i64>,
    pub items: Vec<Item>,
    pub index: HashMap<What, usize>,
    pub terminals: Vec<Terminal>,
    pub activ: Vec<Rect>,
    /// least Metal1 area and Metal1 width, for the area that a via's node must carry
    pub m1_area: i64,
    pub m1_width: i64,
}

impl Grid {
    /// Add an item, fixed to a net where one is given.
    pub fn push(&mut self, what: What, shapes: Vec<(Layer, Rect, bool)>, ends: Vec<End>, nets: Vec<usize>, cost: i64, fixed: Option<usize>) -> usize {
        let index = self.items.len();
        let x0 = shapes.iter().map(|(_, rect, _)| rect.x0).min().unwrap_or(0);
        let x1 = shapes.iter().map(|(_, rect, _)| rect.x1).max().unwrap_or(0);
        let name = name_of(&what);
        self.index.insert(what.clone(), index);
        self.items.push(Item { what, name, shapes, ends, nets, fixed, cost, span: (x0, x1) });
        index
    }

    /// Metal1 that a via's node needs beyond the via's own Metal1 to meet the area rule, as a length of wire.
    pub fn via_need(&self, via: usize) -> i64 {
        let own = self.metal1_of(via).map_or(0, |rect| rect.area());
        ((self.m1_area - own).max(0) + self.m1_width - 1) / self.m1_width.max(1)
    }

    /// Metal1 of a wire that lies outside a via's own Metal1, as a length of wire.
    pub fn beyond_pad(&self, via: usize, wire: usize) -> i64 {
        let (Some(pad), Some(rect)) = (self.metal1_of(via), self.metal1_of(wire)) else { return 0 };
        (rect.area() - rect.overlap(&pad)) / self.m1_width.max(1)
    }

    fn metal1_of(&self, item: usize) -> Option<Rect> {
        self.items[item].shapes.iter().find(|(layer, _, _)| *layer == Layer::Metal1).map(|(_, rect, _)| *rect)
    }
}

pub fn around(x: i64, y: i64, half_x: i64, half_y: i64) -> Rect {
    Rect::new(x - half_x, y - half_y, x + half_x, y + half_y)
}

pub fn distance(a: &Rect, b: &Rect) -> f64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0) as f64;
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0) as f64;
    (dx * dx + dy * dy).sqrt()
}

/// Vertical extent of a device's diffusion.
pub fn device_span(frame: &Frame, kind: Kind, width: i64) -> (i64, i64) {
    match kind {
        Kind::Nmos => (frame.nmos_bottom, frame.nmos_bottom + width),
        Kind::Pmos => (frame.pmos_top - width, frame.pmos_top),
    }
}

fn name_of(what: &What) -> String {
    match what {
        What::Node1(s, j) => format!("m1_{s}_{j}"),
        What::Wire1H(s, j) => format!("m1h_{s}_{j}"),
        What::Wire1V(s, j) => format!("m1v_{s}_{j}"),
        What::Via(via) => format!(
            "via_{}_{}_{}_{}{}",
            via.stop,
            via.height,
            via.track,
            if via.across { "v" } else { "h" },
            if via.long_y { "v" } else { "h" }
        ),
        What::Node2(s, j) => format!("m2_{s}_{j}"),
        What::Wire2H(s, j) => format!("m2h_{s}_{j}"),
        What::Wire2V(s, j) => format!("m2v_{s}_{j}"),
        What::Contact(slot, row, j) => format!("cont_{slot}_{row}_{j}"),
        What::GatePad(column, part, j, s) => format!("pad_{column}_{part:?}_{j}_{s}"),
        What::Jog(column, a, b, j) => format!("jog_{column}_{a:?}_{b:?}_{j}"),
        What::Channel(row, from, to) => format!("chan_{row}_{from}_{to}"),
        What::Pin(net, s, j) => format!("pin_{net}_{s}_{j}"),
        What::Fixed(index) => format!("fixed_{index}"),
        What::Trunk(index) => format!("trunk_{index}"),
        What::Tap(trunk, node) => format!("tap_{trunk}_{node}"),
    }
}

pub struct Builder<'a> {
    pub frame: &'a Frame,
    pub subckt: &'a Subckt,
    pub placed: &'a Placed,
    pub grid: Grid,
    net_index: BTreeMap<String, usize>,
    stop_of: HashMap<i64, usize>,
}

impl<'a> Builder<'a> {
    fn add(&mut self, what: What, shapes: Vec<(Layer, Rect, bool)>, ends: Vec<End>, nets: Vec<usize>, cost: i64) -> usize {
        self.grid.push(what, shapes, ends, nets, cost, None)
    }

    fn fixed(&mut self, layer: Layer, rect: Rect, net: Option<usize>) {
        let count = self.grid.items.len();
        let index = self.add(What::Fixed(count), vec![(layer, rect, true)], vec![], net.into_iter().collect(), 0);
        self.grid.items[index].fixed = net.or(Some(usize::MAX));
    }

    fn node1(&self, s: usize, j: usize) -> usize {
        self.grid.index[&What::Node1(s, j)]
    }

    fn net(&self, name: &str) -> usize {
        self.net_index[name]
    }

    /// Net and vertical extent of the diffusion at a slot of one row.
    pub fn slot_net(&self, slot: usize, row: usize) -> Option<(String, (i64, i64))> {
        let mut found: Option<(String, (i64, i64))> = None;
        for (column, right_side) in [(slot.checked_sub(1), true), (Some(slot), false)] {
            let Some(column) = column else { continue };
            if column >= self.placed.columns {
                continue;
            }
            let Some(device) = self.placed.gate[column][row] else { continue };
            let device_ref = &self.subckt.devices[device];
            let (left, right) = crate::place::sides(device_ref, self.placed.flipped[device]);
            let net = if right_side { right } else { left };
            let span = device_span(self.frame, device_ref.kind, device_ref.width);
            found = Some(match found {
                None => (net.to_string(), span),
                Some((other, other_span)) => {
                    assert_eq!(other, net, "placement joined diffusions of different nets");
                    (net.to_string(), (span.0.max(other_span.0), span.1.min(other_span.1)))
                }
            });
        }
        found
    }
}

pub fn build<'a>(frame: &'a Frame, subckt: &'a Subckt, placed: &'a Placed, pins: &[String], fine: i64) -> Result<Grid, String> {
    let mut nets: Vec<String> = subckt.nets().into_iter().collect();
    for port in &subckt.ports {
        if !nets.contains(port) {
            nets.push(port.clone());
        }
    }
    nets.sort();
    let net_index: BTreeMap<String, usize> = nets.iter().enumerate().map(|(index, net)| (net.clone(), index)).collect();
    for rail in ["VSS", "VDD"] {
        if !net_index.contains_key(rail) {
            return Err(format!("{} has no net {rail}", subckt.name));
        }
    }
    let supply = [net_index["VSS"], net_index["VDD"]];
    let stops = stops(frame, placed, fine);
    let stop_of = stops.iter().enumerate().map(|(index, stop)| (stop.x, index)).collect();
    let grid = Grid {
        nets,
        supply,
        stops,
        tracks: frame.tracks.clone(),
        heights: frame.heights.clone(),
        items: Vec::new(),
        index: HashMap::new(),
        terminals: Vec::new(),
        activ: Vec::new(),
        m1_area: frame.m1_area,
        m1_width: frame.m1_width,
    };
    let mut builder = Builder { frame, subckt, placed, grid, net_index, stop_of };

    builder.fixed_shapes()?;
    builder.metal()?;
    builder.contacts()?;
    builder.gate_access()?;
    builder.pins(pins)?;
    Ok(builder.grid)
}

/// Half length and half height of a pin's Metal1: as tall as the router's via pad and long enough to meet the area rule alone.
pub fn pin_pad(frame: &Frame) -> (i64, i64) {
    let pad = (frame.via / 2 + frame.via_m1_end, frame.via / 2 + frame.via_m1);
    let long = (frame.m1_area + 2 * pad.1 - 1) / (2 * pad.1);
    let reach = ((long + 1) / 2 + frame.grid - 1) / frame.grid * frame.grid;
    (reach.max(pad.0), pad.1)
}

/// The block's vertical Metal2 tracks inside a cell of the given width.
pub fn metal2_stops(frame: &Frame, width: i64) -> Vec<i64> {
    let mut xs = Vec::new();
    let mut k = 1;
    loop {
        let x = frame.vertical_offset + k * frame.vertical_pitch;
        if x + frame.vertical_pitch > width {
            return xs;
        }
        xs.push(x);
        k += 1;
    }
}

/// Metal1 tracks that a via at Metal2 height y stands on: the track at y, or else the nearest tracks below and above.
pub fn strap_tracks(tracks: &[i64], y: i64) -> Vec<usize> {
    if let Some(j) = tracks.iter().position(|&track| track == y) {
        return vec![j];
    }
    let nearest = tracks.iter().map(|&track| (track - y).abs()).min().unwrap_or(0);
    (0..tracks.len()).filter(|&j| (tracks[j] - y).abs() == nearest).collect()
}

/// Slots, gates, the stops between them and the block's Metal2 tracks inside the cell, merged where they coincide.
fn stops(frame: &Frame, placed: &Placed, fine: i64) -> Vec<Stop> {
    let mut stops: Vec<Stop> = placed
        .xs
        .iter()
        .enumerate()
        .map(|(p, &x)| Stop { x, position: Some(p), metal2: false, lift: p % 2 == 0 && placed.lifted.contains(&(p / 2)) })
        .collect();
    for pair in placed.xs.windows(2) {
        for part in 1..fine {
            let x = pair[0] + (pair[1] - pair[0]) * part / fine / frame.grid * frame.grid;
            stops.push(Stop { x, position: None, metal2: false, lift: false });
        }
    }
    for x in metal2_stops(frame, placed.width) {
        match stops.iter_mut().find(|stop| stop.x == x) {
            Some(stop) => stop.metal2 = true,
            None => stops.push(Stop { x, position: None, metal2: true, lift: false }),
        }
    }
    stops.sort_by_key(|stop| stop.x);
    stops
}

impl<'a> Builder<'a> {
    /// Rails, diffusion, gate lines and supply contacts, which every solution has.
    fn fixed_shapes(&mut self) -> Result<(), String> {
        let frame = self.frame;
        let placed = self.placed;
        let xs = &placed.xs;
        let supply = self.grid.supply;

        // rails
        for (rail, y) in [frame.vss_y, frame.vdd_y].into_iter().enumerate() {
            self.fixed(Layer::Metal1, Rect::new(0, y - frame.rail_half, placed.width, y + frame.rail_half), Some(supply[rail]));
        }

        // diffusion of every device and every run end
        for column in 0..placed.columns {
            for row in 0..2 {
                if let Some(device) = placed.gate[column][row] {
                    // a device wider than its neighbour still reaches the drain and source extension past its gate
                    let device = &self.subckt.devices[device];
                    let span = device_span(frame, device.kind, device.width);
                    let reach = frame.gate_length - frame.gate_length / 2 + frame.activ_extension;
                    let gate_x = xs[2 * column + 1];
                    self.grid.activ.push(Rect::new(xs[2 * column].min(gate_x - reach), span.0, xs[2 * column + 2].max(gate_x + reach), span.1));
                }
            }
        }
        for slot in 0..=placed.columns {
            for row in 0..2 {
                if let Some((_, span)) = self.slot_net(slot, row) {
                    let x = xs[2 * slot];
                    self.grid.activ.push(Rect::new(x - frame.diffusion_end, span.0, x + frame.diffusion_end, span.1));
                }
            }
        }
        for rect in self.grid.activ.clone() {
            self.fixed(Layer::Activ, rect, None);
        }

        // gate lines with their end caps, one line for a column whose two gates share a net
        for column in 0..placed.columns {
            let half = frame.gate_length / 2;
            let x = xs[2 * column + 1];
            let lines: Vec<(usize, i64, i64)> = match placed.gate[column] {
                [Some(n), Some(p)] if self.subckt.devices[n].gate == self.subckt.devices[p].gate => {
                    let low = device_span(frame, Kind::Nmos, self.subckt.devices[n].width).0 - frame.poly_end;
                    let high = device_span(frame, Kind::Pmos, self.subckt.devices[p].width).1 + frame.poly_end;
                    vec![(self.net(&self.subckt.devices[n].gate), low, high)]
                }
                devices => devices
                    .iter()
                    .flatten()
                    .map(|&device| {
                        let device = &self.subckt.devices[device];
                        let span = device_span(frame, device.kind, device.width);
                        (self.net(&device.gate), span.0 - frame.poly_end, span.1 + frame.poly_end)
                    })
                    .collect(),
            };
            for (net, low, high) in lines {
                self.fixed(Layer::GatPoly, Rect::new(x - half, low, x - half + frame.gate_length, high), Some(net));
            }
        }

        // supply contacts on the track nearest their rail, with a stub to the rail
        let tracks = frame.tracks.clone();
        for slot in 0..=placed.columns {
            for row in 0..2 {
                let Some((net, span)) = self.slot_net(slot, row) else { continue };
                let net = self.net(&net);
                if !supply.contains(&net) {
                    continue;
                }
                if net != supply[row] {
                    return Err(format!("{} meets the {} row at slot {slot}, away from its rail", self.grid.nets[net], ["NMOS", "PMOS"][row]));
                }
                let fits: Vec<usize> = (0..tracks.len()).filter(|&j| self.contact_fits(tracks[j], span)).collect();
                let j = if row == 0 { fits.first() } else { fits.last() };
                let Some(&j) = j else {
                    return Err(format!("slot {slot} of the {} row has no room for a contact", ["NMOS", "PMOS"][row]));
                };
                let x = xs[2 * slot];
                let rail = [frame.vss_y, frame.vdd_y][row];
                let half1 = frame.m1_width / 2;
                self.fixed(Layer::DiffCont, around(x, tracks[j], frame.contact / 2, frame.contact / 2), Some(net));
                self.fixed(Layer::Metal1, around(x, tracks[j], frame.contact / 2 + frame.m1_end, half1), Some(net));
                self.fixed(Layer::Metal1, Rect::new(x - half1, rail.min(tracks[j]), x + half1, rail.max(tracks[j])), Some(net));
            }
        }
        Ok(())
    }

    fn contact_fits(&self, y: i64, span: (i64, i64)) -> bool {
        let reach = self.frame.contact / 2 + self.frame.activ_contact;
        y - reach >= span.0 && y + reach <= span.1
    }

    /// Metal1 nodes on every stop and track, Metal2 nodes on every block track and lifted slot, and the wires and vias between them.
    fn metal(&mut self) -> Result<(), String> {
        let frame = self.frame;
        let tracks = frame.tracks.clone();
        let heights = frame.heights.clone();
        let xs: Vec<i64> = self.grid.stops.iter().map(|stop| stop.x).collect();
        let metal2: Vec<bool> = self.grid.stops.iter().map(Stop::carries_metal2).collect();
        let half1 = frame.m1_width / 2;
        let half2 = frame.m2_width / 2;
        let via_long = frame.via / 2 + frame.via_m1_end;
        let via_short = frame.via / 2 + frame.via_m1;
        let (pad_across, pad_along) = frame.via_m2_pad();
        let signals: Vec<usize> = (0..self.grid.nets.len()).filter(|net| !self.grid.supply.contains(net)).collect();

        // nodes are the vertices of the nets' trees; the wires that meet there draw them
        for s in 0..xs.len() {
            for j in 0..tracks.len() {
                let index = self.add(What::Node1(s, j), vec![], vec![], signals.clone(), 0);
                self.grid.items[index].span = (xs[s], xs[s]);
            }
            if metal2[s] {
                for k in 0..heights.len() {
                    let index = self.add(What::Node2(s, k), vec![], vec![], signals.clone(), 0);
                    self.grid.items[index].span = (xs[s], xs[s]);
                }
            }
        }

        // Metal1 wires along the tracks and across them
        for s in 0..xs.len() {
            for j in 0..tracks.len() {
                let here = self.node1(s, j);
                if s + 1 < xs.len() {
                    let next = self.node1(s + 1, j);
                    let length = xs[s + 1] - xs[s];
                    let rect = Rect::new(xs[s] - half1, tracks[j] - half1, xs[s + 1] + half1, tracks[j] + half1);
                    self.add(What::Wire1H(s, j), vec![(Layer::Metal1, rect, true)], vec![End::Node(here), End::Node(next)], signals.clone(), 2 + length / 10);
                }
                if j + 1 < tracks.len() {
                    let above = self.node1(s, j + 1);
                    let length = tracks[j + 1] - tracks[j];
                    let rect = Rect::new(xs[s] - half1, tracks[j] - half1, xs[s] + half1, tracks[j + 1] + half1);
                    self.add(What::Wire1V(s, j), vec![(Layer::Metal1, rect, true)], vec![End::Node(here), End::Node(above)], signals.clone(), 5 + length / 10);
                }
            }
        }

        // Metal2 and vias lie on the block's Metal2 tracks, so that every in-cell Metal2 blocks as few of them as it can,
        // and on lifted slots, whose joins have no room on Metal1
        let grid_stops: Vec<usize> = (0..xs.len()).filter(|&s| metal2[s]).collect();
        for (position, &s) in grid_stops.iter().enumerate() {
            for k in 0..heights.len() {
                let here2 = self.grid.index[&What::Node2(s, k)];
                if let Some(&next) = grid_stops.get(position + 1) {
                    let next2 = self.grid.index[&What::Node2(next, k)];
                    let length = xs[next] - xs[s];
                    let rect = Rect::new(xs[s] - half2, heights[k] - half2, xs[next] + half2, heights[k] + half2);
                    self.add(What::Wire2H(s, k), vec![(Layer::Metal2, rect, true)], vec![End::Node(here2), End::Node(next2)], signals.clone(), 1000 + 2 * length);
                }
                if k + 1 < heights.len() {
                    let above2 = self.grid.index[&What::Node2(s, k + 1)];
                    let length = heights[k + 1] - heights[k];
                    let rect = Rect::new(xs[s] - half2, heights[k] - half2, xs[s] + half2, heights[k + 1] + half2);
                    self.add(What::Wire2V(s, k), vec![(Layer::Metal2, rect, true)], vec![End::Node(here2), End::Node(above2)], signals.clone(), 1000 + length);
                }

                // vias on a track, or off it on a Metal1 strap from the nearest track
                let x = xs[s];
                let y = heights[k];
                for j in strap_tracks(&tracks, y) {
                    let here = self.node1(s, j);
                    let metal1_pads: Vec<(bool, Rect)> = if tracks[j] == y {
                        vec![(false, around(x, y, via_long, via_short)), (true, around(x, y, via_short, via_long))]
                    } else {
                        let low = (tracks[j] - half1).min(y - via_long);
                        let high = (tracks[j] + half1).max(y + via_long);
                        vec![(true, Rect::new(x - via_short, low, x + via_short, high))]
                    };
                    for (across, metal1_pad) in metal1_pads {
                        for long_y in [false, true] {
                            let metal2_pad = if long_y { around(x, y, pad_across, pad_along) } else { around(x, y, pad_along, pad_across) };
                            let shapes = vec![
                                (Layer::Metal1, metal1_pad, true),
                                (Layer::Via1, around(x, y, frame.via / 2, frame.via / 2), true),
                                (Layer::Metal2, metal2_pad, true),
                            ];
                            let via = Via { stop: s, height: k, track: j, across, long_y };
                            self.add(What::Via(via), shapes, vec![End::Node(here), End::Node(here2)], signals.clone(), 1000);
                        }
                    }
                }
            }
        }
        Ok(())
    }

    fn stop(&self, x: i64) -> usize {
        self.stop_of[&x]
    }

    /// A terminal for each signal diffusion that meets another terminal, with a contact on every track that fits.
    fn contacts(&mut self) -> Result<(), String> {
        let frame = self.frame;
        let placed = self.placed;
        let tracks = frame.tracks.clone();

        // count the places where each net meets the devices or a port
        let mut uses: BTreeMap<usize, usize> = BTreeMap::new();
        for slot in 0..=placed.columns {
            for row in 0..2 {
                if let Some((net, _)) = self.slot_net(slot, row) {
                    *uses.entry(self.net(&net)).or_default() += 1;
                }
            }
        }
        for device in &self.subckt.devices {
            *uses.entry(self.net(&device.gate)).or_default() += 2;
        }
        for port in &self.subckt.ports {
            *uses.entry(self.net(port)).or_default() += 2;
        }

        for slot in 0..=placed.columns {
            for row in 0..2 {
                let Some((net, span)) = self.slot_net(slot, row) else { continue };
                let net = self.net(&net);
                if self.grid.supply.contains(&net) || uses[&net] < 2 {
                    continue;
                }
                let x = placed.xs[2 * slot];
                let terminal = self.grid.terminals.len();
                self.grid.terminals.push(Terminal { net, kind: TerminalKind::Diffusion(slot, row), x });
                let s = self.stop(x);
                let mut any = false;
                for j in 0..tracks.len() {
                    if !self.contact_fits(tracks[j], span) {
                        continue;
                    }
                    let shapes = vec![
                        (Layer::DiffCont, around(x, tracks[j], frame.contact / 2, frame.contact / 2), true),
                        (Layer::Metal1, around(x, tracks[j], frame.contact / 2 + frame.m1_end, frame.m1_width / 2), true),
                    ];
                    let node = self.node1(s, j);
                    self.add(What::Contact(slot, row, j), shapes, vec![End::Terminal(terminal), End::Node(node)], vec![net], 5);
                    any = true;
                }
                if !any {
                    return Err(format!("slot {slot} of the {} row has no room for a contact", ["NMOS", "PMOS"][row]));
                }
            }
        }
        Ok(())
    }
}

impl<'a> Builder<'a> {
    /// Gate terminals, gate pads on every clear gap track beside or on the gate, jogs and channels.
    fn gate_access(&mut self) -> Result<(), String> {
        let placed = self.placed;
        let mut parts: Vec<Vec<(Part, usize, usize)>> = Vec::new();
        for column in 0..placed.columns {
            let devices = placed.gate[column];
            let list: Vec<(Part, usize)> = match devices {
                [Some(n), Some(p)] if self.subckt.devices[n].gate == self.subckt.devices[p].gate => {
                    vec![(Part::Joined, self.net(&self.subckt.devices[n].gate))]
                }
                _ => devices
                    .iter()
                    .enumerate()
                    .filter_map(|(row, device)| device.map(|d| ([Part::Nmos, Part::Pmos][row], self.net(&self.subckt.devices[d].gate))))
                    .collect(),
            };
            let mut with_terminals = Vec::new();
            for (part, net) in list {
                if self.grid.supply.contains(&net) {
                    return Err(format!("gate column {column} is tied to {}, which the row style does not route", self.grid.nets[net]));
                }
                let terminal = self.grid.terminals.len();
                self.grid.terminals.push(Terminal { net, kind: TerminalKind::Gate(column, part), x: placed.xs[2 * column + 1] });
                with_terminals.push((part, net, terminal));
            }
            parts.push(with_terminals);
        }
        for column in 0..placed.columns {
            for &(part, net, terminal) in &parts[column].clone() {
                let mut any = false;
                let (left, right) = (placed.xs[2 * column], placed.xs[2 * column + 2]);
                let stops: Vec<usize> = (0..self.grid.stops.len()).filter(|&s| (left..=right).contains(&self.grid.stops[s].x)).collect();
                for j in 0..self.frame.tracks.len() {
                    for &s in &stops {
                        any |= self.gate_pad(column, part, net, terminal, j, s);
                    }
                }
                if !any {
                    return Err(format!("gate column {column} has no room for a gate contact"));
                }
            }
        }
        self.jogs(&parts);
        self.channels(&parts);
        Ok(())
    }

    /// Poly from a split gate's end cap to a height in the gap.
    fn extension(&self, column: usize, part: Part, y: i64) -> Option<Rect> {
        let row = match part {
            Part::Joined => return None,
            Part::Nmos => 0,
            Part::Pmos => 1,
        };
        let device = &self.subckt.devices[self.placed.gate[column][row]?];
        let span = device_span(self.frame, device.kind, device.width);
        let x = self.placed.xs[2 * column + 1];
        let half = self.frame.gate_length / 2;
        let (low, high) = if row == 0 { (span.1 + self.frame.poly_end, y) } else { (y, span.0 - self.frame.poly_end) };
        (high > low).then(|| Rect::new(x - half, low, x - half + self.frame.gate_length, high))
    }

    fn clear_of_activ(&self, rect: &Rect, space: i64) -> bool {
        self.grid.activ.iter().all(|activ| distance(rect, activ) >= space as f64)
    }

    /// A gate contact at a stop beside or on the gate, its poly pad reaching back to the gate line.
    fn gate_pad(&mut self, column: usize, part: Part, net: usize, terminal: usize, j: usize, s: usize) -> bool {
        let frame = self.frame;
        let y = frame.tracks[j];
        let gate_x = self.placed.xs[2 * column + 1];
        let x = self.grid.stops[s].x;
        let half = frame.gate_length / 2;
        let pad_half = frame.contact / 2 + frame.poly_contact;
        let contact = around(x, y, frame.contact / 2, frame.contact / 2);
        let pad = Rect::new((x - pad_half).min(gate_x - half), y - pad_half, (x + pad_half).max(gate_x - half + frame.gate_length), y + pad_half);
        if !self.clear_of_activ(&contact, frame.gate_contact_activ) || !self.clear_of_activ(&pad, frame.poly_activ) {
            return false;
        }
        let mut shapes = vec![
            (Layer::PolyCont, contact, true),
            (Layer::GatPoly, pad, true),
            (Layer::Metal1, around(x, y, frame.contact / 2 + frame.m1_end, frame.m1_width / 2), true),
        ];
        if let Some(line) = self.extension(column, part, y) {
            if !self.clear_of_activ(&line, frame.poly_activ) {
                return false;
            }
            shapes.push((Layer::GatPoly, line, true));
        }
        let node = self.node1(s, j);
        let cost = 5 + (x - gate_x).abs() / 50;
        self.add(What::GatePad(column, part, j, s), shapes, vec![End::Terminal(terminal), End::Node(node)], vec![net], cost);
        true
    }

    /// Poly strips in the gap joining gates of one net in neighbouring columns.
    fn jogs(&mut self, parts: &[Vec<(Part, usize, usize)>]) {
        let frame = self.frame;
        let half = frame.gate_length / 2;
        for column in 0..parts.len().saturating_sub(1) {
            for &(part_a, net_a, terminal_a) in &parts[column] {
                for &(part_b, net_b, terminal_b) in &parts[column + 1] {
                    if net_a != net_b {
                        continue;
                    }
                    for j in 0..frame.tracks.len() {
                        let y = frame.tracks[j];
                        let left = self.placed.xs[2 * column + 1] - half;
                        let right = self.placed.xs[2 * column + 3] - half + frame.gate_length;
                        let strip = Rect::new(left, y - half, right, y - half + frame.gate_length);
                        let mut shapes = vec![(Layer::GatPoly, strip, true)];
                        shapes.extend(self.extension(column, part_a, y).map(|line| (Layer::GatPoly, line, true)));
                        shapes.extend(self.extension(column + 1, part_b, y).map(|line| (Layer::GatPoly, line, true)));
                        if shapes.iter().all(|(_, rect, _)| self.clear_of_activ(rect, frame.poly_activ)) {
                            let length = right - left;
                            self.add(What::Jog(column, part_a, part_b, j), shapes, vec![End::Terminal(terminal_a), End::Terminal(terminal_b)], vec![net_a], 10 + length / 10);
                        }
                    }
                }
            }
        }
    }

    /// Rail-side poly joining the end caps of neighbouring gates of one net in one row.
    fn channels(&mut self, parts: &[Vec<(Part, usize, usize)>]) {
        let frame = self.frame;
        let half = frame.gate_length / 2;
        for row in 0..2 {
            let mut previous: Option<(usize, usize, usize)> = None;
            for column in 0..parts.len() {
                if self.placed.gate[column][row].is_none() {
                    continue;
                }
                let own = [Part::Nmos, Part::Pmos][row];
                let Some(&(_, net, terminal)) = parts[column].iter().find(|(part, _, _)| *part == own || *part == Part::Joined) else { continue };
                if let Some((from, from_net, from_terminal)) = previous {
                    if from_net == net {
                        let (low, high) = frame.channels[row];
                        let left = self.placed.xs[2 * from + 1] - half;
                        let right = self.placed.xs[2 * column + 1] - half + frame.gate_length;
                        let shapes = vec![(Layer::GatPoly, Rect::new(left, low, right, high), true)];
                        self.add(What::Channel(row, from, column), shapes, vec![End::Terminal(from_terminal), End::Terminal(terminal)], vec![net], 10 + (right - left) / 10);
                    }
                }
                previous = Some((column, net, terminal));
            }
        }
    }

    /// Pin access points on the block's Metal2 tracks, each drawn wide enough to hold the router's via.
    fn pins(&mut self, pins: &[String]) -> Result<(), String> {
        let frame = self.frame;
        let mut wanted: Vec<&String> = self.subckt.ports.iter().filter(|port| *port != "VDD" && *port != "VSS").collect();
        wanted.sort();
        let mut listed: Vec<&String> = pins.iter().collect();
        listed.sort();
        if wanted != listed {
            return Err(format!("the layout source lists pins {pins:?}, and the signal ports of {} are {wanted:?}", self.subckt.name));
        }
        let (reach, pad_half) = pin_pad(frame);
        let half2 = frame.m2_width / 2;
        let keep = frame.stub_half;
        for pin in pins {
            let net = self.net(pin);
            let terminal = self.grid.terminals.len();
            self.grid.terminals.push(Terminal { net, kind: TerminalKind::Pin, x: self.placed.width / 2 });
            let mut any = false;
            for s in 0..self.grid.stops.len() {
                if !self.grid.stops[s].metal2 {
                    continue;
                }
                let x = self.grid.stops[s].x;
                if x - reach < 0 || x + reach > self.placed.width {
                    continue;
                }
                for j in 0..frame.tracks.len() {
                    let y = frame.tracks[j];
                    let shapes = vec![
                        (Layer::Metal1, around(x, y, reach, pad_half), true),
                        (Layer::Keep2, around(x, y, half2, keep), false),
                    ];
                    let node = self.node1(s, j);
                    self.add(What::Pin(net, s, j), shapes, vec![End::Terminal(terminal), End::Node(node)], vec![net], 0);
                    any = true;
                }
            }
            if !any {
                return Err(format!("no Metal2 track of the block crosses the cell for pin {pin}"));
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::conflict::{self, Relation};
    use std::path::Path;

    fn frame() -> Frame {
        crate::frame::committed()
    }

    /// The narrow inverter of the test cells in one column of a cell of the given sites.
    fn inverter(frame: &Frame, sites: i64) -> Grid {
        lifted_inverter(frame, sites, vec![])
    }

    fn lifted_inverter(frame: &Frame, sites: i64, lifted: Vec<usize>) -> Grid {
        let subckt = crate::netlist::read(Path::new("tests/cases/inv_t/inv_t.cdl"), "inv_t").unwrap();
        let gate = vec![[Some(0), Some(1)]];
        let (xs, width) = crate::place::positions(frame, &gate, sites).unwrap();
        let placed = Placed { columns: 1, xs, width, gate, flipped: vec![false, false], lifted };
        build(frame, &subckt, &placed, &["A".to_string(), "Y".to_string()], 1).unwrap()
    }

    #[test]
    fn a_lifted_slot_has_metal2_that_pins_do_not_use() {
        eprintln!("Metal2 stops: a lifted slot gets Metal2 nodes, vertical wires, vias and wires to the block tracks beside it, and no pin");
        let frame = frame();
        let grid = lifted_inverter(&frame, 8, vec![1]);
        let slot = grid.stops.iter().position(|stop| stop.position == Some(2)).unwrap();
        assert!(grid.stops[slot].lift && !grid.stops[slot].metal2);
        assert!(grid.index.contains_key(&What::Node2(slot, 0)) && grid.index.contains_key(&What::Wire2V(slot, 0)));
        assert!(grid.index.keys().any(|what| matches!(what, What::Via(via) if via.stop == slot)));
        let before = (0..slot).rev().find(|&s| grid.stops[s].metal2).unwrap();
        let wire = grid.index[&What::Wire2H(before, 0)];
        assert_eq!(grid.items[wire].ends[1], End::Node(grid.index[&What::Node2(slot, 0)]));
        assert!(grid.index.contains_key(&What::Wire2H(slot, 0)));
        assert!(!grid.index.keys().any(|what| matches!(what, What::Pin(_, s, _) if *s == slot)));
    }

    #[test]
    fn metal2_heights_match_the_hand_count() {
        eprintln!("Metal2 heights: a wire 0.20 um wide beside a via pad 0.20 um across at 0.21 um space needs 0.41 um; 2.52 um of band holds six steps, so seven heights 0.42 um apart from 0.63 um");
        let frame = frame();
        assert_eq!(frame.heights, vec![630, 1050, 1470, 1890, 2310, 2730, 3150]);
        assert_eq!(frame.via_m2_pad(), (100, 150));
        assert_eq!(crate::frame::spread(0, 1000, 410, 5), vec![0, 500, 1000]);
        assert_eq!(crate::frame::spread(0, 1005, 250, 5), vec![0, 255, 505, 755, 1005]);
    }

    #[test]
    fn neighbouring_heights_carry_two_nets_at_the_pitch_and_not_closer() {
        eprintln!("Metal2 heights: a wire and a via pad on heights 0.41 um apart may carry different nets; 0.405 um apart they may not");
        let frame = frame();
        for (step, apart) in [(410, true), (405, false)] {
            let mut moved = frame.clone();
            moved.heights[3] = moved.heights[2] + step;
            let grid = inverter(&moved, 8);
            let conflicts = conflict::build(&moved, &grid);
            let stop = (0..grid.stops.len()).find(|&s| grid.stops[s].metal2 && grid.index.contains_key(&What::Wire2H(s, 2))).unwrap();
            let wire = grid.index[&What::Wire2H(stop, 2)];
            let track = strap_tracks(&grid.tracks, grid.heights[3])[0];
            let via = grid.index[&What::Via(Via { stop, height: 3, track, across: true, long_y: false })];
            let paired = conflicts.pairs.iter().any(|(a, b, _)| (*a, *b) == (wire.min(via), wire.max(via)));
            eprintln!("  {:.3} um apart: {}", step as f64 / 1000.0, if paired { "paired" } else { "free" });
            assert_eq!(paired, !apart);
        }
    }

    #[test]
    fn strapped_vias_on_each_side_of_a_track_are_clean() {
        eprintln!("Metal2 heights: a via above its track (1.05 um on 0.995 um) and one below it (2.31 um on 2.425 um) enclose their Via1 and join their track wire");
        let frame = frame();
        let grid = inverter(&frame, 8);
        let conflicts = conflict::build(&frame, &grid);
        for (height, track) in [(1, 1), (4, 5)] {
            assert_eq!(strap_tracks(&grid.tracks, grid.heights[height]), vec![track]);
            let stop = (0..grid.stops.len()).find(|&s| grid.stops[s].metal2).unwrap();
            let via = grid.index[&What::Via(Via { stop, height, track, across: true, long_y: false })];
            let shapes = &grid.items[via].shapes;
            let metal1 = shapes.iter().find(|(layer, _, _)| *layer == Layer::Metal1).unwrap().1;
            let cut = shapes.iter().find(|(layer, _, _)| *layer == Layer::Via1).unwrap().1;

            // V1.c and V1.c1 enclosures, and the strap covers the track wire
            assert!(cut.x0 - metal1.x0 >= frame.via_m1 && metal1.x1 - cut.x1 >= frame.via_m1);
            assert!(cut.y0 - metal1.y0 >= frame.via_m1_end && metal1.y1 - cut.y1 >= frame.via_m1_end);
            assert!(metal1.y0 <= grid.tracks[track] - frame.m1_width / 2 && metal1.y1 >= grid.tracks[track] + frame.m1_width / 2);

            // no relation keeps the via from the wires of its own node
            let node = grid.index[&What::Node1(stop, track)];
            for wire in grid.items.iter().enumerate().filter(|(_, item)| item.ends.contains(&End::Node(node)) && matches!(item.what, What::Wire1H(..) | What::Wire1V(..))).map(|(index, _)| index) {
                let relation = conflicts.pairs.iter().find(|(a, b, _)| (*a, *b) == (via.min(wire), via.max(wire))).map(|(_, _, relation)| relation.clone());
                assert!(!matches!(relation, Some(Relation::Exclusive)), "{} and {} exclude each other", grid.items[via].name, grid.items[wire].name);
            }
        }
    }
}
