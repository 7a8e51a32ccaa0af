// Transistor placement

use crate::cpsat::{self, Lit, Model};
use crate::frame::Frame;
use crate::netlist::{Device, Kind};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// Placement of one device: gate column and whether source and drain are swapped.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Spot {
    pub column: usize,
    pub flipped: bool,
}

/// Net on the left and right diffusion of a device.
pub fn sides(device: &Device, flipped: bool) -> (&str, &str) {
    if flipped {
        (&device.drain, &device.source)
    } else {
        (&device.source, &device.drain)
    }
}

/// Least columns that a row of devices needs: one per gate and one per diffusion break.
pub fn counting_bound(devices: &[&Device]) -> usize {
    if devices.is_empty() {
        return 0;
    }

    // count odd nets in each connected group of the diffusion graph
    let mut parent: BTreeMap<&str, &str> = BTreeMap::new();
    fn root<'a>(parent: &mut BTreeMap<&'a str, &'a str>, net: &'a str) -> &'a str {
        let mut current = net;
        while let Some(&next) = parent.get(current) {
            if next == current {
                break;
            }
            current = next;
        }
        parent.insert(net, current);
        current
    }
    let mut degree: BTreeMap<&str, usize> = BTreeMap::new();
    for device in devices {
        for net in [device.source.as_str(), device.drain.as_str()] {
            parent.entry(net).or_insert(net);
            *degree.entry(net).or_default() += 1;
        }
        let a = root(&mut parent, &device.source);
        let b = root(&mut parent, &device.drain);
        if a != b {
            parent.insert(a, b);
        }
    }
    let mut odd: BTreeMap<&str, usize> = BTreeMap::new();
    let nets: Vec<&str> = degree.keys().copied().collect();
    for net in nets {
        let group = root(&mut parent, net);
        let entry = odd.entry(group).or_default();
        if degree[net] % 2 == 1 {
            *entry += 1;
        }
    }

    // each group needs max(1, odd / 2) runs, and runs are split by one empty column
    let runs: usize = odd.values().map(|count| (count / 2).max(1)).sum();
    devices.len() + runs - 1
}

/// Gate columns of a placed stage, with the flips of its devices written into `flipped`.
pub fn columns_of(devices: &[Device], members: &[usize], result: &StageResult, flipped: &mut [bool]) -> Vec<[Option<usize>; 2]> {
    let mut columns = vec![[None, None]; result.columns];
    for (position, &member) in members.iter().enumerate() {
        let spot = result.spots[position];
        let row = if devices[member].kind == Kind::Nmos { 0 } else { 1 };
        columns[spot.column][row] = Some(member);
        flipped[member] = spot.flipped;
    }
    columns
}

/// Print a placement, a column a line.
pub fn print_columns(cell: &str, devices: &[Device], gate: &[[Option<usize>; 2]], flipped: &[bool]) {
    for (column, pair) in gate.iter().enumerate() {
        let rows: Vec<String> = pair
            .iter()
            .map(|device| match device {
                Some(index) => {
                    let device = &devices[*index];
                    let (left, right) = sides(device, flipped[*index]);
                    format!("{} {left} [{}] {right}", device.name, device.gate)
                }
                None => "-".to_string(),
            })
            .collect();
        eprintln!("layout {cell}: column {column}: {} | {}", rows[0], rows[1]);
    }
}

/// Columns that each group of a layout source takes at least: its counting bound, or more where the source gives them.
pub fn given_bounds(devices: &[Device], groups: &[(String, Vec<usize>)], given: &[crate::source::Stage]) -> Vec<usize> {
    groups
        .iter()
        .map(|(name, members)| {
            let columns = given.iter().find(|group| &group.name == name).and_then(|group| group.columns).unwrap_or(0);
            group_bound(devices, members).max(columns)
        })
        .collect()
}

/// Columns that group `index` may take: the columns that the source gives it (its bound where that is more), or else
/// all that the other groups' bounds leave of `limit`.
pub fn room(bounds: &[usize], given: &[Option<usize>], limit: usize, index: usize) -> usize {
    let left = limit.saturating_sub(bounds.iter().sum::<usize>() - bounds[index]);
    match given[index] {
        Some(columns) => columns.max(bounds[index]).min(left),
        None => left,
    }
}

/// Refuse columns that the source gives a group below its counting bound, since a group takes exactly its columns.
pub fn check_given(devices: &[Device], groups: &[(String, Vec<usize>)], given: &[crate::source::Stage]) -> Result<(), String> {
    for ((name, members), columns) in groups.iter().zip(given_columns(groups, given)) {
        let bound = group_bound(devices, members);
        if let Some(columns) = columns.filter(|&columns| columns < bound) {
            return Err(format!("the layout source gives {name} {columns} columns, below its counting bound of {bound}"));
        }
    }
    Ok(())
}

/// Columns that the source gives each group, where it gives them.
pub fn given_columns(groups: &[(String, Vec<usize>)], given: &[crate::source::Stage]) -> Vec<Option<usize>> {
    groups.iter().map(|(name, _)| given.iter().find(|group| &group.name == name).and_then(|group| group.columns)).collect()
}

/// Counting bound of a group of devices: the larger of its two rows.
pub fn group_bound(devices: &[Device], members: &[usize]) -> usize {
    [Kind::Nmos, Kind::Pmos]
        .iter()
        .map(|kind| {
            let row: Vec<&Device> = members.iter().map(|&index| &devices[index]).filter(|device| device.kind == *kind).collect();
            counting_bound(&row)
        })
        .max()
        .unwrap_or(0)
}

/// Placement cost of lifting one join onto Metal2, against 30 for a crowded or split column.
pub const LIFT_COST: i64 = 200;

/// Flips of an NMOS and a PMOS in one column that join both of its slots on signal nets.
pub fn enclosing_flips(nmos: &Device, pmos: &Device) -> Vec<(bool, bool)> {
    let mut combinations = Vec::new();
    for flip_n in [false, true] {
        for flip_p in [false, true] {
            let (left_n, right_n) = sides(nmos, flip_n);
            let (left_p, right_p) = sides(pmos, flip_p);
            if left_n == left_p && right_n == right_p && signal(left_n) && signal(right_n) {
                combinations.push((flip_n, flip_p));
            }
        }
    }
    combinations
}

fn signal(net: &str) -> bool {
    net != "VDD" && net != "VSS"
}

pub struct StageResult {
    pub spots: Vec<Spot>,
    /// positions of the NMOS devices whose enclosed split column has one join lifted onto Metal2
    pub lifted: Vec<usize>,
    pub columns: usize,
    pub variables: usize,
    pub constraints: usize,
    pub deterministic_time: f64,
}

/// Place one stage of devices into at most `limit` columns.
#[allow(clippy::too_many_arguments)]
pub fn place_stage(
    name: &str,
    devices: &[&Device],
    least: usize,
    limit: usize,
    time_limit: f64,
    spread_weight: i64,
    pull: &BTreeMap<String, i64>,
    folder: &Path,
    what: &str,
) -> Result<StageResult, String> {
    let mut model = Model::default();
    let count = devices.len();
    let rows: Vec<Vec<usize>> = [Kind::Nmos, Kind::Pmos]
        .iter()
        .map(|kind| (0..count).filter(|&index| devices[index].kind == *kind).collect())
        .collect();
    let bound = rows
        .iter()
        .map(|row| counting_bound(&row.iter().map(|&index| devices[index]).collect::<Vec<_>>()))
        .max()
        .unwrap_or(0);
    let high = limit.max(1) as i64 - 1;

    // columns, flips and width
    let column: Vec<usize> = (0..count).map(|index| model.int(&format!("col_{}", devices[index].name), 0, high)).collect();
    let flip: Vec<Lit> = (0..count).map(|index| model.boolean(&format!("flip_{}", devices[index].name))).collect();
    let width = model.int("width", 0, limit as i64);
    for index in 0..count {
        model.linear(&[(width, 1), (column[index], -1)], 1, i64::MAX, &[]);
    }

    // counting bound, or the columns that the source gives, so that a limit below it is infeasible at once
    model.at_least(&[(width, 1)], bound.max(least) as i64);

    // one device per column and row, and shared diffusion between neighbours
    let mut crowded = Vec::new();
    let mut next_of: BTreeMap<(usize, usize), Lit> = BTreeMap::new();
    for row in &rows {
        for (position, &a) in row.iter().enumerate() {
            for &b in &row[position + 1..] {
                model.linear_domain(&[(column[a], 1), (column[b], -1)], &[i64::MIN, -1, 1, i64::MAX], &[]);
            }
        }
        for &a in row {
            for &b in row {
                if a == b {
                    continue;
                }
                let next = model.boolean(&format!("next_{}_{}", devices[a].name, devices[b].name));
                model.linear(&[(column[b], 1), (column[a], -1)], 1, 1, &[next]);
                model.linear_domain(&[(column[b], 1), (column[a], -1)], &[i64::MIN, 0, 2, i64::MAX], &[next.not()]);
                next_of.insert((a, b), next);

                // neighbouring gates of different nets crowd the gate contacts
                if devices[a].gate != devices[b].gate {
                    crowded.push(next);
                }
                for flip_a in [false, true] {
                    for flip_b in [false, true] {
                        let (_, right) = sides(devices[a], flip_a);
                        let (left, _) = sides(devices[b], flip_b);
                        if right != left {
                            let literal_a = if flip_a { flip[a].not() } else { flip[a] };
                            let literal_b = if flip_b { flip[b].not() } else { flip[b] };
                            model.bool_or(&[next.not(), literal_a, literal_b]);
                        }
                    }
                }
            }
        }
    }

    // gates of one net in one column, and split columns counted
    let mut aligned = Vec::new();
    let mut split = Vec::new();
    let mut split_of: BTreeMap<(usize, usize), Lit> = BTreeMap::new();
    for &n in &rows[0] {
        for &p in &rows[1] {
            if devices[n].gate == devices[p].gate {
                let same = model.boolean(&format!("align_{}_{}", devices[n].name, devices[p].name));
                model.linear(&[(column[n], 1), (column[p], -1)], 0, 0, &[same]);
                aligned.push(same);
            } else {
                let same = model.boolean(&format!("split_{}_{}", devices[n].name, devices[p].name));
                model.linear_domain(&[(column[n], 1), (column[p], -1)], &[i64::MIN, -1, 1, i64::MAX], &[same.not()]);
                split.push(same);
                split_of.insert((n, p), same);
            }
        }
    }

    // an enclosed split column needs channel partners for both gates or a join lifted onto Metal2
    let mut lifts = Vec::new();
    for (&(n, p), &same) in &split_of {
        let combinations = enclosing_flips(devices[n], devices[p]);
        if combinations.is_empty() {
            continue;
        }
        let lift = model.boolean(&format!("lift_{}_{}", devices[n].name, devices[p].name));
        lifts.push((n, p, lift));
        let pair = format!("{}_{}", devices[n].name, devices[p].name);
        let partners = |model: &mut Model, device: usize, row: &[usize]| -> Option<Lit> {
            let neighbours: Vec<Lit> = row
                .iter()
                .filter(|&&other| other != device && devices[other].gate == devices[device].gate)
                .flat_map(|&other| [next_of[&(other, device)], next_of[&(device, other)]])
                .collect();
            if neighbours.is_empty() {
                return None;
            }
            let partner = model.boolean(&format!("partner_{pair}_{}", devices[device].name));
            let mut clause = vec![partner.not()];
            clause.extend(neighbours);
            model.bool_or(&clause);
            Some(partner)
        };
        let channel = match (partners(&mut model, n, &rows[0]), partners(&mut model, p, &rows[1])) {
            (Some(a), Some(b)) => {
                let both = model.boolean(&format!("channel_{pair}"));
                model.bool_or(&[both.not(), a]);
                model.bool_or(&[both.not(), b]);
                Some(both)
            }
            _ => None,
        };
        for (flip_n, flip_p) in combinations {
            let unlike_n = if flip_n { flip[n].not() } else { flip[n] };
            let unlike_p = if flip_p { flip[p].not() } else { flip[p] };
            let mut clause = vec![same.not(), unlike_n, unlike_p, lift];
            clause.extend(channel);
            model.bool_or(&clause);
        }
    }

    // spans of the signal nets
    let mut touches: BTreeMap<&str, BTreeSet<usize>> = BTreeMap::new();
    for (index, device) in devices.iter().enumerate() {
        for net in [&device.gate, &device.source, &device.drain] {
            if net != "VDD" && net != "VSS" {
                touches.entry(net.as_str()).or_default().insert(index);
            }
        }
    }
    let mut spans = Vec::new();
    for (net, members) in &touches {
        if members.len() < 2 {
            continue;
        }
        let low = model.int(&format!("low_{net}"), 0, high);
        let top = model.int(&format!("high_{net}"), 0, high);
        for &member in members {
            model.linear(&[(column[member], 1), (low, -1)], 0, i64::MAX, &[]);
            model.linear(&[(top, 1), (column[member], -1)], 0, i64::MAX, &[]);
        }
        spans.push((low, top));
    }

    // nets that leave the stage pull their devices to that side
    for (index, device) in devices.iter().enumerate() {
        for net in [&device.gate, &device.source, &device.drain] {
            if let Some(&side) = pull.get(net.as_str()) {
                model.minimize(column[index], -side);
            }
        }
    }

    // width, aligned gates and room for gate contacts, then short nets
    model.minimize(width, spread_weight);
    for same in &aligned {
        model.minimize(same.var(), -40);
    }
    for literal in crowded.iter().chain(split.iter()) {
        model.minimize(literal.var(), 30);
    }
    for (_, _, lift) in &lifts {
        model.minimize(lift.var(), LIFT_COST);
    }
    for (low, top) in &spans {
        model.minimize(*top, 2);
        model.minimize(*low, -2);
    }

    let answer = cpsat::solve(&model, folder, &format!("place_{name}"), time_limit, what)?;
    let spots = (0..count)
        .map(|index| Spot { column: answer.value(column[index]) as usize, flipped: answer.holds(flip[index]) })
        .collect();
    let lifted = lifts.iter().filter(|(n, p, lift)| answer.holds(*lift) && answer.holds(split_of[&(*n, *p)])).map(|(n, _, _)| *n).collect();
    Ok(StageResult {
        spots,
        lifted,
        columns: answer.value(width) as usize,
        variables: model.variable_count(),
        constraints: model.constraint_count(),
        deterministic_time: answer.deterministic_time,
    })
}

/// How a split column keeps room for its two gate pads.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Escape {
    /// the devices share both diffusion nets and neither slot joins
    Crossed,
    /// each gate meets a gate of its net in a neighbouring column of its row
    Channel(usize, usize),
    /// the join at this slot lies on vertical Metal2
    Lifted(usize),
}

/// A split column whose two gates need room between its slots, with its escape.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Enclosure {
    pub column: usize,
    pub nmos: usize,
    pub pmos: usize,
    pub escape: Escape,
}

/// Signal net that joins the NMOS and PMOS diffusions at a slot, if any.
pub fn slot_join<'a>(devices: &'a [Device], gate: &[[Option<usize>; 2]], flipped: &[bool], slot: usize) -> Option<&'a str> {
    let net = |row: usize| -> Option<&'a str> {
        if let Some(device) = gate.get(slot).and_then(|pair| pair[row]) {
            return Some(sides(&devices[device], flipped[device]).0);
        }
        let device = slot.checked_sub(1).and_then(|column| gate[column][row])?;
        Some(sides(&devices[device], flipped[device]).1)
    };
    match (net(0), net(1)) {
        (Some(a), Some(b)) if a == b && signal(a) => Some(a),
        _ => None,
    }
}

/// Every split column that would enclose its gate pads, with its escape: crossed devices, channel partners, or a
/// lifted join among `lifted`. Refuse a placement where an enclosed column has none.
pub fn escapes(devices: &[Device], gate: &[[Option<usize>; 2]], flipped: &[bool], lifted: &[usize]) -> Result<Vec<Enclosure>, String> {
    let mut found = Vec::new();
    for (column, pair) in gate.iter().enumerate() {
        let [Some(n), Some(p)] = *pair else { continue };
        if devices[n].gate == devices[p].gate {
            continue;
        }
        let joins = [slot_join(devices, gate, flipped, column), slot_join(devices, gate, flipped, column + 1)];
        let escape = match joins {
            [None, None] => {
                let mut nets_n = [devices[n].source.as_str(), devices[n].drain.as_str()];
                let mut nets_p = [devices[p].source.as_str(), devices[p].drain.as_str()];
                nets_n.sort();
                nets_p.sort();
                if nets_n != nets_p || !nets_n.iter().all(|net| signal(net)) {
                    continue;
                }
                Escape::Crossed
            }
            [Some(_), Some(_)] => {
                let partner = |row: usize, own: usize| {
                    [column.checked_sub(1), Some(column + 1)]
                        .into_iter()
                        .flatten()
                        .filter_map(|other| gate.get(other).and_then(|pair| pair[row]))
                        .find(|&other| devices[other].gate == devices[own].gate)
                };
                if let (Some(a), Some(b)) = (partner(0, n), partner(1, p)) {
                    Escape::Channel(a, b)
                } else if let Some(&slot) = [column, column + 1].iter().find(|slot| lifted.contains(slot)) {
                    Escape::Lifted(slot)
                } else {
                    return Err(format!(
                        "column {column} ({}/{}) is enclosed by the joins on {} and {} and has no escape: cross its devices, give both gates a channel partner, or lift a join onto Metal2",
                        devices[n].name,
                        devices[p].name,
                        joins[0].unwrap(),
                        joins[1].unwrap()
                    ));
                }
            }
            _ => continue,
        };
        found.push(Enclosure { column, nmos: n, pmos: p, escape });
    }
    Ok(found)
}

/// One line an enclosure: the column, its devices and its escape.
pub fn describe_escapes(devices: &[Device], enclosures: &[Enclosure]) -> Vec<String> {
    enclosures
        .iter()
        .map(|enclosure| {
            let escape = match &enclosure.escape {
                Escape::Crossed => "crossed".to_string(),
                Escape::Channel(a, b) => format!("channel partners {}/{}", devices[*a].name, devices[*b].name),
                Escape::Lifted(slot) => format!("join at slot {slot} lifted onto Metal2"),
            };
            format!("column {} ({}/{}): {escape}", enclosure.column, devices[enclosure.nmos].name, devices[enclosure.pmos].name)
        })
        .collect()
}

/// Slots to lift for the NMOS devices that a placement lifted: the left slot of each one's column.
pub fn lifted_slots(gate: &[[Option<usize>; 2]], nmos: &[usize]) -> Vec<usize> {
    let mut slots: Vec<usize> = nmos.iter().filter_map(|device| gate.iter().position(|pair| pair[0] == Some(*device))).collect();
    slots.sort();
    slots.dedup();
    slots
}

/// Print the escape of every enclosed split column, refuse a column without one, and return the lifted slots.
pub fn check_escapes(cell: &str, devices: &[Device], gate: &[[Option<usize>; 2]], flipped: &[bool], lifted_devices: &[usize]) -> Result<Vec<usize>, String> {
    let candidates = lifted_slots(gate, lifted_devices);
    let enclosures = escapes(devices, gate, flipped, &candidates).map_err(|message| format!("placement of {cell}: {message}"))?;
    for line in describe_escapes(devices, &enclosures) {
        eprintln!("layout {cell}: {line}");
    }
    Ok(enclosures
        .iter()
        .filter_map(|enclosure| match enclosure.escape {
            Escape::Lifted(slot) => Some(slot),
            _ => None,
        })
        .collect())
}

/// x of every slot and gate, with the columns centred in a cell of the given sites, and the cell's width.
pub fn positions(frame: &Frame, gate: &[[Option<usize>; 2]], sites: i64) -> Result<(Vec<i64>, i64), String> {
    let mut xs = vec![0];
    for column in 0..gate.len() {
        let empty = gate[column].iter().any(|device| device.is_none());
        let step = 2 * frame.half_pitch + if empty { frame.break_extra } else { 0 };
        let slot = *xs.last().unwrap();
        xs.push(slot + step / 2);
        xs.push(slot + step);
    }
    let needed = xs.last().unwrap() + 2 * frame.margin;
    let width = sites * frame.site;
    if needed > width {
        return Err(format!("the placement needs {needed} nm and {sites} sites give {width}"));
    }
    let offset = frame.margin + (width - needed) / 2 / frame.grid * frame.grid;
    let xs: Vec<i64> = xs.iter().map(|x| x + offset).collect();

    Ok((xs, width))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn device(name: &str, drain: &str, gate: &str, source: &str) -> Device {
        Device {
            name: name.into(),
            kind: Kind::Nmos,
            drain: drain.into(),
            gate: gate.into(),
            source: source.into(),
            bulk: "VSS".into(),
            width: 420,
            length: 130,
        }
    }

    fn pmos(name: &str, drain: &str, gate: &str, source: &str) -> Device {
        Device { kind: Kind::Pmos, bulk: "VDD".into(), ..device(name, drain, gate, source) }
    }

    /// A transmission gate and, where asked, a split column on its left that shares its gate nets.
    fn transmission_gate(partners: bool) -> (Vec<Device>, Vec<[Option<usize>; 2]>) {
        let mut devices = vec![device("MN6", "dm", "clkn", "mx"), pmos("MP6", "dm", "clkp", "mx")];
        let mut gate = vec![[None, None], [Some(0), Some(1)], [None, None]];
        if partners {
            devices.push(device("MN7", "mx", "clkn", "x"));
            devices.push(pmos("MP7", "mx", "clkp", "y"));
            gate[0] = [Some(2), Some(3)];
        }
        (devices, gate)
    }

    #[test]
    fn an_enclosed_column_beside_empty_columns_is_refused() {
        eprintln!("escapes: a transmission gate joined on both slots with only empty columns beside it is refused by name");
        let (devices, gate) = transmission_gate(false);
        let message = escapes(&devices, &gate, &[false, false], &[]).unwrap_err();
        assert!(message.contains("column 1 (MN6/MP6)"), "{message}");
    }

    #[test]
    fn an_enclosed_column_is_accepted_crossed_with_partners_or_lifted() {
        eprintln!("escapes: the same column is accepted crossed, with channel partners on its left, and with its left join on Metal2");
        let (devices, gate) = transmission_gate(false);
        let crossed = escapes(&devices, &gate, &[false, true], &[]).unwrap();
        assert_eq!(crossed[0].escape, Escape::Crossed);

        let (devices, gate) = transmission_gate(true);
        let partnered = escapes(&devices, &gate, &[false, false, false, false], &[]).unwrap();
        assert_eq!(partnered.iter().find(|found| found.column == 1).unwrap().escape, Escape::Channel(2, 3));

        let (devices, gate) = transmission_gate(false);
        let lifted = escapes(&devices, &gate, &[false, false], &lifted_slots(&gate, &[0])).unwrap();
        assert_eq!(lifted[0].escape, Escape::Lifted(1));
    }

    /// A scratch folder for a placement solve, which needs the project's Python.
    fn solve_folder(name: &str) -> std::path::PathBuf {
        if std::env::var("ITERFLOP_PYTHON").is_err() {
            panic!("ITERFLOP_PYTHON must name a Python with ortools to run this test");
        }
        std::env::temp_dir().join(format!("iterflop_place_{name}_{}", std::process::id()))
    }

    #[test]
    fn a_transmission_gate_alone_is_placed_crossed() {
        eprintln!("placement model: a transmission gate in one column crosses its devices rather than enclose its gate pads");
        let (devices, _) = transmission_gate(false);
        let folder = solve_folder("crossed");
        let refs: Vec<&Device> = devices.iter().collect();
        let result = place_stage("tgate", &refs, 0, 1, 5.0, 50, &BTreeMap::new(), &folder, "placement model of a transmission gate").unwrap();
        let _ = std::fs::remove_dir_all(&folder);
        let mut flipped = vec![false; 2];
        let gate = columns_of(&devices, &[0, 1], &result, &mut flipped);
        let found = escapes(&devices, &gate, &flipped, &[]).unwrap();
        eprintln!("  {}", describe_escapes(&devices, &found).join("; "));
        assert_eq!(found[0].escape, Escape::Crossed);
    }

    #[test]
    fn a_stage_given_more_columns_than_its_bound_takes_them() {
        eprintln!("placement model: a transmission gate given 3 columns in 5 takes 3, and one given 6 columns in 5 is refused");
        let (devices, _) = transmission_gate(false);
        let folder = solve_folder("columns");
        let refs: Vec<&Device> = devices.iter().collect();
        let wide = place_stage("wide", &refs, 3, 5, 5.0, 50, &BTreeMap::new(), &folder, "placement model of a widened gate").unwrap();
        let over = place_stage("over", &refs, 6, 5, 5.0, 50, &BTreeMap::new(), &folder, "placement model of an overwide gate");
        let _ = std::fs::remove_dir_all(&folder);
        assert_eq!(wide.columns, 3);
        let message = over.err().expect("six columns in five were placed");
        assert!(message.contains("unsatisfiable"), "{message}");

        // the source's columns raise the group's bound
        let given = crate::source::Stage { name: "gate".into(), devices: vec![], share: None, columns: Some(4) };
        assert_eq!(given_bounds(&devices, &[("gate".into(), vec![0, 1])], &[given.clone()]), vec![4]);
        assert_eq!(given_bounds(&devices, &[("gate".into(), vec![0, 1])], &[]), vec![1]);

        // columns at the bound are taken, and one column below it is refused by name
        let chain = [device("a", "y", "A", "n"), device("b", "n", "B", "VSS"), device("c", "z", "C", "w")];
        let groups = [("chain".to_string(), vec![0, 1, 2])];
        assert_eq!(group_bound(&chain, &[0, 1, 2]), 4, "a stack of two and a separate device need a break");
        let at = crate::source::Stage { name: "chain".into(), devices: vec![], share: None, columns: Some(4) };
        assert!(check_given(&chain, &groups, &[at]).is_ok());
        let below = crate::source::Stage { name: "chain".into(), devices: vec![], share: None, columns: Some(3) };
        let message = check_given(&chain, &groups, &[below]).unwrap_err();
        assert!(message.contains("gives chain 3 columns, below its counting bound of 4"), "{message}");
        assert!(check_given(&chain, &groups, &[]).is_ok());
    }

    #[test]
    fn a_group_given_columns_gets_no_more_room() {
        eprintln!("placement: a group given columns may take those and no more; one without them takes what the others' bounds leave");
        // bounds as given_bounds leaves them: the second group's counting bound 4 raised to its given 5
        let bounds = [3, 5, 2];
        let given = [None, Some(5), None];
        assert_eq!(room(&bounds, &given, 20, 0), 13);
        assert_eq!(room(&bounds, &given, 20, 1), 5);
        assert_eq!(room(&bounds, &given, 20, 2), 12);
        // given columns below the bound leave the bound, and given columns beyond the room leave the room
        assert_eq!(room(&[3, 4, 2], &[None, Some(2), None], 20, 1), 4);
        assert_eq!(room(&[3, 30, 2], &[None, Some(30), None], 20, 1), 15);
        // one column short of the bounds leaves one group one column short of its bound
        assert_eq!(room(&[3, 4, 2], &[None; 3], 8, 1), 3);
        let stages = [("a".to_string(), vec![0]), ("b".to_string(), vec![1])];
        let listed = crate::source::Stage { name: "b".into(), devices: vec![], share: None, columns: Some(5) };
        assert_eq!(given_columns(&stages, &[listed]), vec![None, Some(5)]);

        // a split-gate pair that the objective would spread over more columns is held to the given two
        let pair = [device("n", "x", "A", "y"), pmos("p", "x", "B", "y")];
        let refs: Vec<&Device> = pair.iter().collect();
        let folder = solve_folder("room");
        let free = place_stage("free", &refs, 1, 4, 5.0, 10, &BTreeMap::new(), &folder, "placement model of a free pair").unwrap();
        let held = place_stage("held", &refs, 1, 1, 5.0, 10, &BTreeMap::new(), &folder, "placement model of a held pair").unwrap();
        let _ = std::fs::remove_dir_all(&folder);
        assert_eq!(free.columns, 2, "the split column's cost of 30 outweighs a column at 10");
        assert_eq!(held.columns, 1);
    }

    #[test]
    fn bound_of_a_chain_and_of_separate_devices() {
        eprintln!("placement: counting bound of a NAND stack and of two unrelated inverters");
        let stack = [device("a", "y", "A", "n"), device("b", "n", "B", "VSS")];
        assert_eq!(counting_bound(&stack.iter().collect::<Vec<_>>()), 2);
        let apart = [device("a", "y", "A", "VSS"), device("b", "z", "B", "VSS"), device("c", "w", "C", "VSS")];
        // VSS has degree 3 and y, z, w degree 1: four odd nets, two runs
        assert_eq!(counting_bound(&apart.iter().collect::<Vec<_>>()), 4);
        let islands = [device("a", "y", "A", "p"), device("b", "z", "B", "q")];
        assert_eq!(counting_bound(&islands.iter().collect::<Vec<_>>()), 3);
    }
}
