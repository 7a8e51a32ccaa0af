// Transistor placement

use crate::cpsat::{self, Lit, Model};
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

pub struct StageResult {
    pub spots: Vec<Spot>,
    pub columns: usize,
    pub variables: usize,
    pub constraints: usize,
    pub deterministic_time: f64,
}

/// Place one stage of devices into at most `limit` columns.
pub fn place_stage(
    name: &str,
    devices: &[&Device],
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

    // counting bound, so that a limit below it is infeasible at once
    model.at_least(&[(width, 1)], bound as i64);

    // one device per column and row, and shared diffusion between neighbours
    let mut crowded = Vec::new();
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
            }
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
    for (low, top) in &spans {
        model.minimize(*top, 2);
        model.minimize(*low, -2);
    }

    let answer = cpsat::solve(&model, folder, &format!("place_{name}"), time_limit, what)?;
    let spots = (0..count)
        .map(|index| Spot { column: answer.value(column[index]) as usize, flipped: answer.holds(flip[index]) })
        .collect();
    Ok(StageResult {
        spots,
        columns: answer.value(width) as usize,
        variables: model.variable_count(),
        constraints: model.constraint_count(),
        deterministic_time: answer.deterministic_time,
    })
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
