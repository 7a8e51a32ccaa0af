// iterflop verilog: a cell's Verilog model

use crate::boolexpr::Expr;
use crate::cellfn::{CellFn, Control, Output};
use crate::liberty::{self, Group};
use std::collections::BTreeMap;
use std::path::PathBuf;

/// Widest combinational primitive; wider functions fall back to an assign.
const PRIMITIVE_INPUTS: usize = 10;

/// Internal nets of a flip-flop model.
const STATE: &str = "int_state";
const NEXT: &str = "int_next";
const CLEAR: &str = "int_clear";
const PRESET: &str = "int_preset";

struct Options {
    cell: String,
    out: PathBuf,
    lib: Option<PathBuf>,
    function: Option<PathBuf>,
}

fn options(args: &[String]) -> Result<Options, String> {
    let usage = "usage: iterflop verilog CELL --out FILE [--lib LIBERTY] [--function FILE]";
    let mut positional = Vec::new();
    let mut out = None;
    let mut lib = None;
    let mut function = None;
    let mut i = 0;
    while i < args.len() {
        let value = |i: usize| args.get(i + 1).map(PathBuf::from).ok_or_else(|| format!("{} needs a value\n{usage}", args[i]));
        match args[i].as_str() {
            "--out" => out = Some(value(i)?),
            "--lib" => lib = Some(value(i)?),
            "--function" => function = Some(value(i)?),
            a if a.starts_with("--") => return Err(format!("unknown option {a}\n{usage}")),
            a => {
                positional.push(a.to_string());
                i += 1;
                continue;
            }
        }
        i += 2;
    }
    let (Some(out), [cell]) = (out, positional.as_slice()) else { return Err(usage.into()) };
    Ok(Options { cell: cell.clone(), out, lib, function })
}

/// The cell's function: its own function file where it has one, else the Liberty's.
fn load_cell(o: &Options, lib: Option<(&Group, &PathBuf)>) -> Result<CellFn, String> {
    let own = o.function.clone().unwrap_or_else(|| PathBuf::from(format!("cells/{}/function.toml", o.cell)));
    if own.is_file() {
        let cell = CellFn::from_file(&own, 0.0)?;
        if cell.name != o.cell {
            return Err(format!("{} describes {}, not {}", own.display(), cell.name, o.cell));
        }
        return Ok(cell);
    }
    if o.function.is_some() {
        return Err(format!("no function file {}", own.display()));
    }
    match lib {
        Some((lib, path)) => CellFn::from_liberty(lib, &o.cell).map_err(|e| format!("{}: {e}", path.display())),
        None => Err(format!("{} has no function file {}; give --function or --lib", o.cell, own.display())),
    }
}

pub fn run(args: &[String]) -> Result<(), String> {
    let o = options(args)?;
    let lib = o.lib.as_ref().map(|path| liberty::read(path)).transpose()?;
    let cell = load_cell(&o, lib.as_ref().zip(o.lib.as_ref()))?;
    let timing = match (&lib, &o.lib) {
        (Some(group), Some(path)) => Some(read_timing(group, &cell).map_err(|e| format!("{}: {e}", path.display()))?),
        _ => None,
    };
    let command = format!("iterflop verilog {}", args.join(" "));
    let text = model(&cell, timing.as_ref(), &command)?;
    if let Some(dir) = o.out.parent() {
        std::fs::create_dir_all(dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
    }
    std::fs::write(&o.out, text).map_err(|e| format!("cannot write {}: {e}", o.out.display()))?;
    println!("wrote {}", o.out.display());
    Ok(())
}

// ---------------------------------------------------------------- timing

#[derive(Clone, Copy, Debug, PartialEq)]
enum Edge {
    Rise,
    Fall,
}

impl Edge {
    fn keyword(self) -> &'static str {
        match self {
            Edge::Rise => "posedge",
            Edge::Fall => "negedge",
        }
    }
}

/// A module path with its delays in ns.
#[derive(Debug, PartialEq)]
struct PathDelay {
    input: String,
    output: String,
    edge: Option<Edge>,
    source: Option<String>,
    when: Option<String>,
    rise: Option<f64>,
    fall: Option<f64>,
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum PairKind {
    SetupHold,
    RecoveryRemoval,
}

/// A pair of constraints between a pin and its related clock, in ns.
#[derive(Debug, PartialEq)]
struct Pair {
    kind: PairKind,
    pin: String,
    edges: Vec<Edge>,
    clock: String,
    clock_edge: Edge,
    before: Option<f64>,
    after: Option<f64>,
}

#[derive(Debug, PartialEq)]
struct Width {
    pin: String,
    edge: Edge,
    limit: f64,
}

#[derive(Debug, Default, PartialEq)]
struct Timing {
    paths: Vec<PathDelay>,
    pairs: Vec<Pair>,
    widths: Vec<Width>,
}

/// Time unit of the library as a factor and a divisor to ns.
fn time_scale(lib: &Group) -> Result<(f64, f64), String> {
    match lib.attr("time_unit").unwrap_or("1ns") {
        "1ns" => Ok((1.0, 1.0)),
        "100ps" => Ok((1.0, 10.0)),
        "10ps" => Ok((1.0, 100.0)),
        "1ps" => Ok((1.0, 1000.0)),
        "1us" => Ok((1000.0, 1.0)),
        other => Err(format!("time_unit {other} is not read")),
    }
}

/// A table's indices by variable and its values, row by row over index_1.
struct Table {
    variables: Vec<String>,
    indices: Vec<Vec<f64>>,
    values: Vec<Vec<f64>>,
}

impl Table {
    fn read(lib: &Group, group: &Group, what: &str) -> Result<Table, String> {
        let template = group.args.first().and_then(|name| lib.child("lu_table_template", name));
        let mut variables = Vec::new();
        let mut indices = Vec::new();
        for (number, key) in ["index_1", "index_2"].iter().enumerate() {
            let text = group.complex(key).or_else(|| template.and_then(|t| t.complex(key)));
            let Some(text) = text else { break };
            let row = text.first().ok_or_else(|| format!("{what}: empty {key}"))?;
            indices.push(liberty::numbers(row).map_err(|e| format!("{what}: {key}: {e}"))?);
            let variable = template.and_then(|t| t.attr(&format!("variable_{}", number + 1)));
            variables.push(variable.unwrap_or("").to_string());
        }
        let rows = group.complex("values").unwrap_or(&[]);
        if rows.is_empty() || rows.iter().all(|r| r.trim().is_empty()) {
            return Err(format!("{what} has no values"));
        }
        let values: Vec<Vec<f64>> = rows
            .iter()
            .map(|r| liberty::numbers(r).map_err(|e| format!("{what}: values: {e}")))
            .collect::<Result<_, _>>()?;

        // check the shape against the indices
        let (want_rows, want_columns) = match indices.as_slice() {
            [] => (1, 1),
            [one] => (1, one.len()),
            [first, second, ..] => (first.len(), second.len()),
        };
        if values.len() != want_rows || values.iter().any(|r| r.len() != want_columns) {
            return Err(format!("{what}: values do not fit its {want_rows} by {want_columns} index"));
        }
        if values.iter().flatten().any(|v| !v.is_finite()) {
            return Err(format!("{what}: a value is not a number"));
        }
        Ok(Table { variables, indices, values })
    }

    fn at(&self, positions: &[usize]) -> f64 {
        match (self.indices.len(), positions) {
            (0, _) => self.values[0][0],
            (1, [p, ..]) => self.values[0][*p],
            (_, [p, q, ..]) => self.values[*p][*q],
            _ => self.values[0][0],
        }
    }

    /// Axis of a variable; without a template the iterflop layout holds, with
    /// the slew first.
    fn axis(&self, names: &[&str], fallback: usize) -> Option<usize> {
        match self.variables.iter().position(|v| names.contains(&v.as_str())) {
            Some(axis) => Some(axis),
            None if self.variables.iter().all(|v| v.is_empty()) && fallback < self.indices.len() => Some(fallback),
            None => None,
        }
    }

    fn smallest(&self, axis: usize) -> usize {
        let index = &self.indices[axis];
        (0..index.len()).min_by(|&a, &b| index[a].total_cmp(&index[b])).unwrap_or(0)
    }

    /// A delay at the smallest input slew and the second load.
    fn delay(&self, what: &str) -> Result<f64, String> {
        let slew = self.axis(&["input_net_transition"], 0).ok_or_else(|| format!("{what} has no input slew index"))?;
        let load = self.axis(&["total_output_net_capacitance"], 1).ok_or_else(|| format!("{what} has no load index"))?;
        if self.indices[load].len() < 2 {
            return Err(format!("{what} has no second load"));
        }
        let mut positions = vec![0; self.indices.len()];
        positions[slew] = self.smallest(slew);
        positions[load] = 1;
        Ok(self.at(&positions))
    }

    /// A constraint at the smallest slews of both pins.
    fn constraint(&self) -> f64 {
        let positions: Vec<usize> = (0..self.indices.len()).map(|axis| self.smallest(axis)).collect();
        self.at(&positions)
    }
}

fn related_pins(timing: &Group, what: &str) -> Result<Vec<String>, String> {
    let text = timing.attr("related_pin").ok_or_else(|| format!("{what} has no related_pin"))?;
    Ok(text.split_whitespace().map(|s| s.to_string()).collect())
}

/// Compare the Liberty cell's pins with the function's.
fn check_pins(group: &Group, cell: &CellFn) -> Result<(), String> {
    let name = &cell.name;
    let expected: Vec<(&String, &str)> = cell
        .inputs
        .iter()
        .map(|p| (p, "input"))
        .chain(cell.outputs.iter().map(|o| (&o.name, "output")))
        .collect();
    for (pin, direction) in &expected {
        let found = group.child("pin", pin).ok_or_else(|| format!("{name}: pin {pin} of the function is not in the Liberty"))?;
        if found.attr("direction") != Some(*direction) {
            return Err(format!("{name}: pin {pin} is an {direction} of the function but no {direction} in the Liberty"));
        }
    }
    for pin in group.children("pin") {
        let pin_name = pin.args.first().cloned().unwrap_or_default();
        if !expected.iter().any(|(p, _)| **p == pin_name) {
            return Err(format!("{name}: Liberty pin {pin_name} is not in the function"));
        }
    }
    Ok(())
}

/// The level that a clear or preset drives an output to.
fn forced_level(cell: &CellFn, output: &Output, state: bool) -> Result<&'static str, String> {
    let level = cell
        .output_value(output, &BTreeMap::new(), state)
        .map_err(|e| format!("{}: output {} under a clear or preset: {e}", cell.name, output.name))?;
    Ok(if level { "1'b1" } else { "1'b0" })
}

/// The edge at which a control asserts.
fn assert_edge(control: &Control) -> Edge {
    if control.active {
        Edge::Rise
    } else {
        Edge::Fall
    }
}

/// Delays, constraints and pulse widths of one cell, read from a Liberty library.
fn read_timing(lib: &Group, cell: &CellFn) -> Result<Timing, String> {
    let name = &cell.name;
    let group = lib.child("cell", name).ok_or_else(|| format!("cell {name} is not in the Liberty file"))?;
    check_pins(group, cell)?;
    let (factor, divisor) = time_scale(lib)?;
    let ns = |v: f64| v * factor / divisor;
    let mut timing = Timing::default();

    // read each output's delays
    for output in &cell.outputs {
        let pin = group.child("pin", &output.name).expect("checked pin");
        for arc in pin.children("timing") {
            for input in related_pins(arc, &format!("{name} pin {}", output.name))? {
                let what = format!("{name} arc {input} to {}", output.name);
                if !cell.inputs.contains(&input) {
                    return Err(format!("{what}: {input} is no input"));
                }
                let kind = arc.attr("timing_type").unwrap_or("combinational");
                let flop = cell.flop.as_ref();
                let (edge, source) = match kind {
                    "combinational" | "combinational_rise" | "combinational_fall" => (None, None),
                    "rising_edge" | "falling_edge" => {
                        let edge = if kind == "rising_edge" { Edge::Rise } else { Edge::Fall };
                        let source = flop
                            .and_then(|f| f.next.names().into_iter().find(|n| cell.inputs.contains(n)))
                            .unwrap_or_else(|| "1'bx".to_string());
                        (Some(edge), Some(source))
                    }
                    "clear" | "preset" => {
                        let f = flop.ok_or_else(|| format!("{what}: a {kind} arc in a cell without a flip-flop"))?;
                        let (control, state) = match (&f.clear, &f.preset) {
                            (Some(c), _) if c.pin == input => (c, false),
                            (_, Some(p)) if p.pin == input => (p, true),
                            _ => return Err(format!("{what}: {input} is no clear or preset of the flip-flop")),
                        };
                        (Some(assert_edge(control)), Some(forced_level(cell, output, state)?.to_string()))
                    }
                    other => return Err(format!("{what}: timing_type {other} is not modelled")),
                };
                let when = match arc.attr("when") {
                    None => None,
                    Some(text) => {
                        let expr = Expr::parse(text).map_err(|e| format!("{what}: when: {e}"))?;
                        if let Some(other) = expr.names().into_iter().find(|n| !cell.inputs.contains(n)) {
                            return Err(format!("{what}: when names {other}, which is no input"));
                        }
                        Some(expr.verilog(&|n| n.to_string()))
                    }
                };
                let mut values = [None, None];
                for (slot, table_name) in ["cell_rise", "cell_fall"].iter().enumerate() {
                    if let Some(table) = arc.children(table_name).next() {
                        let label = format!("{what} {table_name}");
                        values[slot] = Some(ns(Table::read(lib, table, &label)?.delay(&label)?));
                    }
                }
                if values.iter().all(|v| v.is_none()) {
                    return Err(format!("{what} has no cell_rise or cell_fall"));
                }

                // join arcs that differ only in the output edge
                let found = timing.paths.iter_mut().find(|p| {
                    p.input == input && p.output == output.name && p.edge == edge && p.when == when && p.source == source
                });
                let path = match found {
                    Some(path) => path,
                    None => {
                        timing.paths.push(PathDelay {
                            input: input.clone(),
                            output: output.name.clone(),
                            edge,
                            source,
                            when,
                            rise: None,
                            fall: None,
                        });
                        timing.paths.last_mut().unwrap()
                    }
                };
                for (slot, value) in values.into_iter().enumerate() {
                    let Some(value) = value else { continue };
                    let target = if slot == 0 { &mut path.rise } else { &mut path.fall };
                    if target.is_some() {
                        return Err(format!("{what}: two arcs give the same delay"));
                    }
                    *target = Some(value);
                }
            }
        }
    }

    // read each input's constraints
    for input in &cell.inputs {
        let pin = group.child("pin", input).expect("checked pin");
        for arc in pin.children("timing") {
            let what = format!("{name} pin {input}");
            let kind = arc.attr("timing_type").ok_or_else(|| format!("{what}: a timing group has no timing_type"))?;
            if arc.attr("when").is_some() {
                return Err(format!("{what}: {kind} with a when condition is not modelled"));
            }
            let mut tables = Vec::new();
            for (edge, table_name) in [(Edge::Rise, "rise_constraint"), (Edge::Fall, "fall_constraint")] {
                if let Some(table) = arc.children(table_name).next() {
                    let label = format!("{what} {kind} {table_name}");
                    tables.push((edge, ns(Table::read(lib, table, &label)?.constraint())));
                }
            }
            if tables.is_empty() {
                return Err(format!("{what}: {kind} has no rise_constraint or fall_constraint"));
            }
            let greatest = tables.iter().map(|t| t.1).fold(f64::NEG_INFINITY, f64::max);
            let edges: Vec<Edge> = tables.iter().map(|t| t.0).collect();

            // collect pulse widths
            if kind == "min_pulse_width" {
                for (edge, limit) in tables {
                    timing.widths.push(Width { pin: input.clone(), edge, limit });
                }
                continue;
            }

            // pair setup with hold and recovery with removal
            let (pair_kind, first, clock_edge) = match kind {
                "setup_rising" => (PairKind::SetupHold, true, Edge::Rise),
                "setup_falling" => (PairKind::SetupHold, true, Edge::Fall),
                "hold_rising" => (PairKind::SetupHold, false, Edge::Rise),
                "hold_falling" => (PairKind::SetupHold, false, Edge::Fall),
                "recovery_rising" => (PairKind::RecoveryRemoval, true, Edge::Rise),
                "recovery_falling" => (PairKind::RecoveryRemoval, true, Edge::Fall),
                "removal_rising" => (PairKind::RecoveryRemoval, false, Edge::Rise),
                "removal_falling" => (PairKind::RecoveryRemoval, false, Edge::Fall),
                other => return Err(format!("{what}: timing_type {other} is not modelled")),
            };
            let clocks = related_pins(arc, &what)?;
            let [clock] = clocks.as_slice() else {
                return Err(format!("{what}: {kind} needs one related_pin"));
            };
            if !cell.inputs.contains(clock) {
                return Err(format!("{what}: {kind} relates to {clock}, which is no input"));
            }
            let found = timing
                .pairs
                .iter_mut()
                .find(|p| p.kind == pair_kind && p.pin == *input && p.clock == *clock && p.clock_edge == clock_edge);
            let pair = match found {
                Some(pair) => pair,
                None => {
                    timing.pairs.push(Pair {
                        kind: pair_kind,
                        pin: input.clone(),
                        edges: Vec::new(),
                        clock: clock.clone(),
                        clock_edge,
                        before: None,
                        after: None,
                    });
                    timing.pairs.last_mut().unwrap()
                }
            };
            let target = if first { &mut pair.before } else { &mut pair.after };
            if target.is_some() {
                return Err(format!("{what}: two {kind} groups relate to {clock}"));
            }
            *target = Some(greatest);
            for edge in edges {
                if !pair.edges.contains(&edge) {
                    pair.edges.push(edge);
                }
            }
        }
    }
    Ok(timing)
}

// ---------------------------------------------------------------- primitives

/// A product term: per name its level, or None where the term does not care.
type Cube = Vec<Option<bool>>;

/// Truth table over `count` levels, the first being the most significant bit.
fn truth_table(count: usize, f: &dyn Fn(&[bool]) -> Result<bool, String>) -> Result<Vec<bool>, String> {
    (0..1usize << count)
        .map(|bits| {
            let levels: Vec<bool> = (0..count).map(|i| bits & (1 << (count - 1 - i)) != 0).collect();
            f(&levels)
        })
        .collect()
}

/// Prime implicants of a function and of its complement, each with its value.
/// Rows of all primes resolve every input with x that the function does not
/// depend on, which a gate-level model would spoil.
fn primes(table: &[bool], count: usize) -> Vec<(Cube, bool)> {
    let total = 3usize.pow(count as u32);
    let digit = |code: usize, i: usize| (code / 3usize.pow((count - 1 - i) as u32)) % 3;

    // find the cubes on which the function is constant
    let mut constant: Vec<Option<bool>> = vec![None; total];
    for (code, slot) in constant.iter_mut().enumerate() {
        let free: Vec<usize> = (0..count).filter(|&i| digit(code, i) == 2).collect();
        let base = (0..count).filter(|&i| digit(code, i) == 1).fold(0, |acc, i| acc | 1 << (count - 1 - i));
        let first = table[base];
        let same = (0..1usize << free.len()).all(|choice| {
            let point = free.iter().enumerate().fold(base, |acc, (k, &i)| if choice & (1 << k) != 0 { acc | 1 << (count - 1 - i) } else { acc });
            table[point] == first
        });
        if same {
            *slot = Some(first);
        }
    }

    // keep the cubes from which no literal can be dropped
    let mut out = Vec::new();
    for code in 0..total {
        let Some(value) = constant[code] else { continue };
        let prime = (0..count).all(|i| {
            let d = digit(code, i);
            d == 2 || constant[code + (2 - d) * 3usize.pow((count - 1 - i) as u32)] != Some(value)
        });
        if prime {
            let cube = (0..count).map(|i| match digit(code, i) { 0 => Some(false), 1 => Some(true), _ => None }).collect();
            out.push((cube, value));
        }
    }
    out
}

/// A small sum of products over names, for a check condition.
fn sum_of_products(names: &[String], f: &dyn Fn(&[bool]) -> Result<bool, String>) -> Result<Expr, String> {
    let table = truth_table(names.len(), f)?;
    if table.iter().all(|v| *v) {
        return Ok(Expr::Const(true));
    }
    let count = names.len();
    let covers = |cube: &Cube, point: usize| {
        cube.iter().enumerate().all(|(i, level)| level.is_none_or(|l| (point & (1 << (count - 1 - i)) != 0) == l))
    };
    let terms: Vec<Cube> = primes(&table, count).into_iter().filter(|(_, v)| *v).map(|(c, _)| c).collect();
    let mut open: Vec<usize> = (0..table.len()).filter(|&p| table[p]).collect();
    let mut chosen: Vec<&Cube> = Vec::new();

    // take the term covering most open points until none is left
    while !open.is_empty() {
        let best = terms.iter().max_by_key(|t| open.iter().filter(|&&p| covers(t, p)).count()).expect("a prime covers each point");
        open.retain(|&p| !covers(best, p));
        chosen.push(best);
    }
    let product = |cube: &Cube| {
        let literals: Vec<Expr> = cube
            .iter()
            .zip(names)
            .filter_map(|(level, name)| level.map(|l| if l { Expr::Var(name.clone()) } else { Expr::Not(Box::new(Expr::Var(name.clone()))) }))
            .collect();
        join(literals, |a, b| Expr::And(Box::new(a), Box::new(b)))
    };
    Ok(join(chosen.into_iter().map(product).collect(), |a, b| Expr::Or(Box::new(a), Box::new(b))))
}

/// Fold terms with an operator; no terms is false.
fn join(terms: Vec<Expr>, op: fn(Expr, Expr) -> Expr) -> Expr {
    terms.into_iter().reduce(op).unwrap_or(Expr::Const(false))
}

/// Text of a primitive guarded against a second definition.
fn primitive(name: &str, title: &str, ports: &[String], sequential: bool, header: &[String], rows: &[(Option<&str>, Vec<String>)]) -> String {
    let mut t = format!("// {title}\n`ifndef udp_{name}\n`define udp_{name}\n");
    t += &format!("primitive {name} ({});\n", ports.join(", "));
    t += &format!("\toutput {};\n", ports[0]);
    if sequential {
        t += &format!("\treg {};\n", ports[0]);
    }
    t += &format!("\tinput {};\n\n\ttable\n", ports[1..].join(", "));
    let widths: Vec<usize> = header.iter().map(|h| h.len()).collect();
    let line = |cells: &[String]| {
        let mut s = String::new();
        for (i, cell) in cells.iter().enumerate() {
            if cell == ":" {
                s += ": ";
            } else if i + 1 == cells.len() {
                s += cell;
            } else {
                s += &format!("{cell:<width$} ", width = widths[i].max(cell.len()));
            }
        }
        s
    };
    t += &format!("\t//\t{}\n", line(header));
    for (label, cells) in rows {
        if let Some(label) = label {
            t += &format!("\t\t// {label}\n");
        }
        t += &format!("\t\t{};\n", line(cells));
    }
    t += "\tendtable\nendprimitive\n`endif\n\n";
    t
}

/// A combinational primitive from the primes of a function over its inputs.
fn function_primitive(name: &str, title: &str, output: &str, inputs: &[String], table: &[bool]) -> String {
    let mut found = primes(table, inputs.len());
    found.sort_by_key(|(_, value)| !*value);
    let rows: Vec<(Option<&str>, Vec<String>)> = found
        .iter()
        .map(|(cube, value)| {
            let mut cells: Vec<String> = cube.iter().map(|l| match l { Some(true) => "1", Some(false) => "0", None => "?" }.to_string()).collect();
            cells.push(":".into());
            cells.push(if *value { "1".into() } else { "0".into() });
            (None, cells)
        })
        .collect();
    let mut ports = vec![output.to_string()];
    ports.extend(inputs.iter().cloned());
    let mut header: Vec<String> = inputs.to_vec();
    header.push(":".into());
    header.push(output.to_string());
    primitive(name, title, &ports, false, &header, &rows)
}

/// Rows of the state register over notifier, clock, next state, clear and
/// preset, each with the current state, the next and the label of its group.
/// Every row holds only where its outcome is certain, so that an unknown
/// input leaves the state alone wherever it cannot change it.
const STATE_ROWS: &[(Option<&str>, [&str; 5], &str, &str)] = &[
    (Some("failed timing check"), ["*", "?", "?", "?", "?"], "?", "x"),
    (Some("control active"), ["?", "?", "?", "1", "0"], "?", "0"),
    (None, ["?", "?", "?", "0", "1"], "?", "1"),
    // Take a clock from x to 1 as a rising edge, as the kit's models do, so
    // that a clock that starts high still loads.
    (Some("load on a rising clock"), ["?", "(01)", "0", "?", "0"], "?", "0"),
    (None, ["?", "(01)", "1", "0", "?"], "?", "1"),
    (None, ["?", "(x1)", "0", "?", "0"], "?", "0"),
    (None, ["?", "(x1)", "1", "0", "?"], "?", "1"),
    (Some("keep where a clock to x cannot change the state"), ["?", "(0x)", "0", "?", "0"], "0", "-"),
    (None, ["?", "(0x)", "1", "0", "?"], "1", "-"),
    (Some("keep on other clock edges"), ["?", "n", "?", "0", "0"], "?", "-"),
    (None, ["?", "n", "?", "?", "0"], "0", "-"),
    (None, ["?", "n", "?", "0", "?"], "1", "-"),
    (Some("keep on next state changes"), ["?", "?", "*", "0", "0"], "?", "-"),
    (None, ["?", "?", "*", "?", "0"], "0", "-"),
    (None, ["?", "?", "*", "0", "?"], "1", "-"),
    (Some("keep on control release"), ["?", "?", "?", "(?0)", "0"], "?", "-"),
    (None, ["?", "?", "?", "(?0)", "?"], "1", "-"),
    (None, ["?", "?", "?", "?", "(?0)"], "0", "-"),
    (None, ["?", "?", "?", "0", "(?0)"], "?", "-"),
    (Some("keep where an unknown control agrees with the state"), ["?", "?", "?", "(?x)", "0"], "0", "-"),
    (None, ["?", "?", "?", "0", "(?x)"], "1", "-"),
];

/// Levels 0, 1 and x as bits 0, 1 and 2 of a mask.
fn level_mask(symbol: &str) -> Option<u8> {
    match symbol {
        "0" => Some(0b001),
        "1" => Some(0b010),
        "x" => Some(0b100),
        "b" => Some(0b011),
        "?" => Some(0b111),
        _ => None,
    }
}

/// Changes between levels as bits from * 3 + to of a mask.
fn edge_mask(symbol: &str) -> Option<u16> {
    let pair = |from: usize, to: usize| 1u16 << (from * 3 + to);
    let from_masks = |from: u8, to: u8| {
        let mut mask = 0;
        for f in 0..3 {
            for t in 0..3 {
                if f != t && from & (1 << f) != 0 && to & (1 << t) != 0 {
                    mask |= pair(f, t);
                }
            }
        }
        mask
    };
    match symbol {
        "*" => Some(from_masks(0b111, 0b111)),
        "r" => Some(pair(0, 1)),
        "f" => Some(pair(1, 0)),
        "p" => Some(pair(0, 1) | pair(0, 2) | pair(2, 1)),
        "n" => Some(pair(1, 0) | pair(1, 2) | pair(2, 0)),
        s if s.len() == 4 && s.starts_with('(') && s.ends_with(')') => {
            Some(from_masks(level_mask(&s[1..2])?, level_mask(&s[2..3])?))
        }
        _ => None,
    }
}

fn symbol_covers(a: &str, b: &str) -> bool {
    if a == b {
        return true;
    }
    match (level_mask(a), level_mask(b), edge_mask(a), edge_mask(b)) {
        (Some(p), Some(q), _, _) => p & q == q,
        (None, None, Some(p), Some(q)) => p & q == q,
        _ => false,
    }
}

/// Whether row `a` matches every event that row `b` matches, with the same outcome.
fn row_covers(a: &[String], b: &[String]) -> bool {
    let (Some((a_next, a_rest)), Some((b_next, b_rest))) = (a.split_last(), b.split_last()) else { return false };
    a_next == b_next && a_rest.len() == b_rest.len() && a_rest.iter().zip(b_rest).all(|(x, y)| symbol_covers(x, y))
}

/// The state register's rows for the controls that the cell has, without
/// rows that another row already holds, each with the label of its group
/// where the group starts.
fn state_rows(has_clear: bool, has_preset: bool) -> Vec<(Option<&'static str>, Vec<String>)> {
    let keep = [true, true, true, has_clear, has_preset];
    let mut rows: Vec<(&'static str, Vec<String>)> = Vec::new();
    let mut group = "";
    for (label, inputs, state, next) in STATE_ROWS {
        if let Some(label) = label {
            group = label;
        }

        // hold an absent control at 0
        let fits = inputs.iter().zip(keep).all(|(s, k)| k || matches!(*s, "0" | "?"));
        if !fits {
            continue;
        }
        let mut cells: Vec<String> = inputs.iter().zip(keep).filter(|(_, k)| *k).map(|(s, _)| s.to_string()).collect();
        cells.extend([":".to_string(), state.to_string(), ":".to_string(), next.to_string()]);
        if rows.iter().any(|(_, r)| row_covers(r, &cells)) {
            continue;
        }
        rows.retain(|(_, r)| !row_covers(&cells, r));
        rows.push((group, cells));
    }
    let mut previous = "";
    rows.into_iter()
        .map(|(group, cells)| {
            let label = (group != previous).then_some(group);
            previous = group;
            (label, cells)
        })
        .collect()
}

// ---------------------------------------------------------------- model

fn format_ns(value: f64) -> String {
    let text = format!("{value}");
    if text.contains('.') || text.contains('e') {
        text
    } else {
        format!("{text}.0")
    }
}

fn delays(path: &PathDelay) -> String {
    match (path.rise, path.fall) {
        (Some(r), Some(f)) => format!("({}, {})", format_ns(r), format_ns(f)),
        (Some(v), None) | (None, Some(v)) => format_ns(v),
        (None, None) => unreachable!("a path has a delay"),
    }
}

/// Values of one function over input levels, with IQN as the inverse of IQ.
fn function_table(expr: &Expr, inputs: &[String]) -> Result<Vec<bool>, String> {
    truth_table(inputs.len(), &|levels| {
        let mut values: BTreeMap<String, bool> = inputs.iter().cloned().zip(levels.iter().copied()).collect();
        if let Some(iq) = values.get("IQ").copied() {
            values.insert("IQN".into(), !iq);
        }
        expr.eval(&values)
    })
}

/// Inputs of a function in the cell's pin order, with the state last.
fn function_inputs(cell: &CellFn, expr: &Expr) -> Vec<String> {
    let names = expr.names();
    let mut inputs: Vec<String> = cell.inputs.iter().filter(|p| names.contains(p)).cloned().collect();
    if names.iter().any(|n| n == "IQ" || n == "IQN") {
        inputs.push("IQ".into());
    }
    inputs
}

/// The gate or primitive that drives a net from a function: the primitive's
/// text, if any, and the instance line.
fn drive(cell: &CellFn, expr: &Expr, net: &str, name: &str, title: &str) -> Result<(String, String), String> {
    let map = |n: &str| match n {
        "IQ" => STATE.to_string(),
        "IQN" => format!("~{STATE}"),
        other => other.to_string(),
    };
    match expr {
        Expr::Var(v) if v == "IQN" => return Ok((String::new(), format!("\tnot ({net}, {STATE});\n"))),
        Expr::Var(v) => return Ok((String::new(), format!("\tbuf ({net}, {});\n", map(v)))),
        Expr::Not(inner) => {
            if let Expr::Var(v) = inner.as_ref() {
                let source = if v == "IQN" { STATE.to_string() } else { map(v) };
                let gate = if v == "IQN" { "buf" } else { "not" };
                return Ok((String::new(), format!("\t{gate} ({net}, {source});\n")));
            }
        }
        Expr::Const(_) => return Ok((String::new(), format!("\tassign {net} = {};\n", expr.verilog(&map)))),
        _ => {}
    }
    let inputs = function_inputs(cell, expr);
    if inputs.len() > PRIMITIVE_INPUTS {
        return Ok((String::new(), format!("\tassign {net} = {};\n", expr.verilog(&map))));
    }
    let table = function_table(expr, &inputs)?;
    let text = function_primitive(name, title, net, &inputs, &table);
    let connections: Vec<String> = inputs.iter().map(|n| map(n)).collect();
    Ok((text, format!("\t{name} ({net}, {});\n", connections.join(", "))))
}

/// The condition under which a data pin's constraint applies: no control
/// active, and the pin able to change the next state in some state. The
/// state itself is left out because it changes at the very clock edge that
/// the hold check starts from.
fn check_condition(cell: &CellFn, pin: &str) -> Result<Expr, String> {
    let Some(flop) = &cell.flop else { return Ok(Expr::Const(true)) };
    let mut terms = Vec::new();
    let data = cell.data_pins();
    if data.iter().any(|p| p == pin) {
        let others: Vec<String> = data.iter().filter(|p| *p != pin).cloned().collect();
        let differs = sum_of_products(&others, &|levels| {
            let mut values: BTreeMap<String, bool> = others.iter().cloned().zip(levels.iter().copied()).collect();
            for iq in [false, true] {
                values.insert(pin.to_string(), false);
                let low = cell.next_state(&values, iq)?;
                values.insert(pin.to_string(), true);
                if cell.next_state(&values, iq)? != low {
                    return Ok(true);
                }
            }
            Ok(false)
        })?;
        if differs != Expr::Const(true) {
            terms.push(differs);
        }
    }
    for control in [&flop.clear, &flop.preset].into_iter().flatten() {
        if control.pin != pin {
            let var = Expr::Var(control.pin.clone());
            terms.push(if control.active { Expr::Not(Box::new(var)) } else { var });
        }
    }
    Ok(if terms.is_empty() { Expr::Const(true) } else { join(terms, |a, b| Expr::And(Box::new(a), Box::new(b))) })
}

/// The whole model file.
fn model(cell: &CellFn, timing: Option<&Timing>, command: &str) -> Result<String, String> {
    let name = &cell.name;
    let outputs: Vec<String> = cell.outputs.iter().map(|o| o.name.clone()).collect();
    for pin in cell.inputs.iter().chain(&outputs) {
        if [STATE, NEXT, CLEAR, PRESET, "notifier"].contains(&pin.as_str()) || pin.starts_with("check_") {
            return Err(format!("{name}: pin {pin} takes the name of an internal net"));
        }
    }
    let mut primitives = String::new();
    let mut body = String::new();
    let mut wires: Vec<String> = Vec::new();

    // build the state register
    if let Some(flop) = &cell.flop {
        wires.push(STATE.into());
        let mut state_ports = vec!["q".to_string(), "notifier".into(), "clock".into(), "next".into()];
        let mut state_header = vec!["notifier".to_string(), "clock".into(), "next".into()];
        let mut connections = vec![STATE.to_string(), "notifier".into(), flop.clock.clone()];
        let next_net = match &flop.next {
            Expr::Var(v) if cell.inputs.contains(v) => v.clone(),
            expr => {
                wires.push(NEXT.into());
                let (text, line) = drive(cell, expr, NEXT, &format!("{name}_next"), &format!("{name} next state"))?;
                primitives += &text;
                body += &line;
                NEXT.to_string()
            }
        };
        connections.push(next_net);
        for (control, net, port) in [(&flop.clear, CLEAR, "clear"), (&flop.preset, PRESET, "preset")] {
            let Some(control) = control else { continue };
            state_ports.push(port.into());
            state_header.push(port.into());
            if control.active {
                connections.push(control.pin.clone());
            } else {
                wires.push(net.into());
                body += &format!("\tnot ({net}, {});\n", control.pin);
                connections.push(net.into());
            }
        }
        state_header.extend([":".to_string(), "q".into(), ":".into(), "q+".into()]);
        let rows = state_rows(flop.clear.is_some(), flop.preset.is_some());
        let state_name = format!("{name}_state");
        primitives += &primitive(&state_name, &format!("{name} state, loaded on a rising clock"), &state_ports, true, &state_header, &rows);
        body += &format!("\t{state_name} ({});\n", connections.join(", "));
    }

    // drive the outputs
    for output in &cell.outputs {
        let (text, line) = drive(cell, &output.function, &output.name, &format!("{name}_{}_out", output.name), &format!("{name} output {}", output.name))?;
        primitives += &text;
        body += &line;
    }

    // derive check conditions
    let mut conditions: BTreeMap<String, String> = BTreeMap::new();
    let mut condition_lines = String::new();
    if let Some(timing) = timing {
        for pair in timing.pairs.iter().filter(|p| p.kind == PairKind::SetupHold) {
            if conditions.contains_key(&pair.pin) {
                continue;
            }
            let expr = check_condition(cell, &pair.pin)?;
            if expr == Expr::Const(true) {
                continue;
            }
            let net = format!("check_{}", pair.pin);
            condition_lines += &format!("\tassign {net} = {};\n", expr.verilog(&|n| n.to_string()));
            conditions.insert(pair.pin.clone(), net);
        }
    }

    // write the module
    let mut t = format!("// Written by iterflop verilog; rebuild with: {command}\n\n`timescale 1ns/1ps\n\n");
    t += &primitives;
    let ports: Vec<String> = outputs.iter().chain(&cell.inputs).cloned().collect();
    t += &format!("`celldefine\nmodule {name} ({});\n\n", ports.join(", "));
    t += &format!("\toutput {};\n\tinput {};\n", outputs.join(", "), cell.inputs.join(", "));
    let has_checks = timing.is_some_and(|t| !t.pairs.is_empty() || !t.widths.is_empty());
    if cell.flop.is_some() || has_checks {
        t += "\treg notifier;\n";
    }
    if !wires.is_empty() {
        t += &format!("\twire {};\n", wires.join(", "));
    }
    t += "\n\t// function\n";
    t += &body;
    if !conditions.is_empty() {
        let nets: Vec<&String> = conditions.values().collect();
        t += &format!("\n\t// check conditions\n\twire {};\n", nets.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(", "));
        t += &condition_lines;
    }
    if let Some(timing) = timing {
        t += "\n\t// timing\n\tspecify\n";
        t += &specify_lines(timing, &conditions);
        t += "\tendspecify\n";
    }
    t += "\nendmodule\n`endcelldefine\n";
    Ok(t)
}

fn specify_lines(timing: &Timing, conditions: &BTreeMap<String, String>) -> String {
    let mut t = String::new();

    // write path delays
    for path in &timing.paths {
        if let Some(when) = &path.when {
            t += &format!("\t\tif ({when})\n\t");
        }
        let from = match path.edge {
            Some(edge) => format!("{} {}", edge.keyword(), path.input),
            None => path.input.clone(),
        };
        let to = match &path.source {
            Some(source) => format!("({} : {source})", path.output),
            None => path.output.clone(),
        };
        t += &format!("\t\t({from} => {to}) = {};\n", delays(path));
    }

    // Write the checks without delayed signals: simulators that skip timing
    // checks leave such signals undriven and the model would lose its inputs.
    for pair in &timing.pairs {
        let condition = match pair.kind {
            PairKind::SetupHold => conditions.get(&pair.pin).map(|c| format!(" &&& {c}")).unwrap_or_default(),
            PairKind::RecoveryRemoval => String::new(),
        };
        let pin_event = match pair.edges.as_slice() {
            [edge] => format!("{} {}{condition}", edge.keyword(), pair.pin),
            _ => format!("{}{condition}", pair.pin),
        };
        let clock_event = format!("{} {}{condition}", pair.clock_edge.keyword(), pair.clock);
        let check = match (pair.kind, pair.before.map(format_ns), pair.after.map(format_ns)) {
            (PairKind::SetupHold, Some(b), Some(a)) => format!("$setuphold ({clock_event}, {pin_event}, {b}, {a}, notifier)"),
            (PairKind::SetupHold, Some(b), None) => format!("$setup ({pin_event}, {clock_event}, {b}, notifier)"),
            (PairKind::SetupHold, None, Some(a)) => format!("$hold ({clock_event}, {pin_event}, {a}, notifier)"),
            (PairKind::RecoveryRemoval, Some(b), Some(a)) => format!("$recrem ({pin_event}, {clock_event}, {b}, {a}, notifier)"),
            (PairKind::RecoveryRemoval, Some(b), None) => format!("$recovery ({pin_event}, {clock_event}, {b}, notifier)"),
            (PairKind::RecoveryRemoval, None, Some(a)) => format!("$removal ({pin_event}, {clock_event}, {a}, notifier)"),
            (_, None, None) => continue,
        };
        t += &format!("\t\t{check};\n");
    }

    // write pulse widths
    for width in &timing.widths {
        t += &format!("\t\t$width ({} {}, {}, 0, notifier);\n", width.edge.keyword(), width.pin, format_ns(width.limit));
    }
    t
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIBRARY: &str = r#"library (small) {
  time_unit : "1ns";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 1");
    index_2 ("0.001, 0.0234, 0.1");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 1");
    index_2 ("0.02, 1");
  }
  cell (t_dfr) {
    area : 10;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        FIRST_SETUP
        SECOND_SETUP
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.04, 0.3", "-0.5, -0.2");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.06, 0.2", "-0.6, -0.3");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33");
        }
        cell_fall (delay_3x3) {
          index_1 ("1, 0.1, 0.02");
          values ("0.41, 0.42, 0.43", "0.51, 0.52, 0.53", "0.61, 0.62, 0.63");
        }
      }
    }
  }
}
"#;

    const RISE: &str = r#"rise_constraint (constraint_2x2) { values ("0.05, 0.4", "0.7, 0.8"); }"#;
    const FALL: &str = r#"fall_constraint (constraint_2x2) { values ("0.09, 0.3", "0.6, 0.5"); }"#;

    fn library(first: &str, second: &str) -> Group {
        liberty::parse(&LIBRARY.replace("FIRST_SETUP", first).replace("SECOND_SETUP", second)).unwrap()
    }

    fn dfre() -> CellFn {
        let text = "cell = \"t_dfre\"\ninputs = [\"CLK\", \"D\", \"DE\", \"RESET_B\"]\n[[output]]\nname = \"Q\"\nfunction = \"IQ\"\n[ff]\nclocked_on = \"CLK\"\nnext_state = \"(D&DE)|(IQ&!DE)\"\nclear = \"!RESET_B\"\n";
        let path = std::env::temp_dir().join(format!("verilog_out_dfre_{}.toml", std::process::id()));
        std::fs::write(&path, text).unwrap();
        let cell = CellFn::from_file(&path, 0.0).unwrap();
        std::fs::remove_file(&path).ok();
        cell
    }

    #[test]
    fn delay_is_the_chosen_entry() {
        println!("reading delays at the smallest slew and the second load");
        let lib = library(RISE, FALL);
        let cell = CellFn::from_liberty(&lib, "t_dfr").unwrap();
        let timing = read_timing(&lib, &cell).unwrap();
        assert_eq!(timing.paths.len(), 1);
        let path = &timing.paths[0];
        assert_eq!((path.input.as_str(), path.edge, path.source.as_deref()), ("CLK", Some(Edge::Rise), Some("D")));
        assert_eq!(path.rise, Some(0.12));
        // the fall table lists its slews from the largest
        assert_eq!(path.fall, Some(0.62));
    }

    #[test]
    fn setup_takes_the_greater_constraint() {
        println!("reading setup and hold with rise first, then fall first");
        for (first, second) in [(RISE, FALL), (FALL, RISE)] {
            let lib = library(first, second);
            let cell = CellFn::from_liberty(&lib, "t_dfr").unwrap();
            let timing = read_timing(&lib, &cell).unwrap();
            let pair = &timing.pairs[0];
            assert_eq!(pair.kind, PairKind::SetupHold);
            assert_eq!(pair.before, Some(0.09));
            // a negative hold stays as it is
            assert_eq!(pair.after, Some(-0.04));
            assert_eq!(pair.edges.len(), 2);
        }
        let text = specify_lines(&read_timing(&library(RISE, FALL), &CellFn::from_liberty(&library(RISE, FALL), "t_dfr").unwrap()).unwrap(), &BTreeMap::new());
        assert!(text.contains("$setuphold (posedge CLK, D, 0.09, -0.04, notifier);"), "{text}");
    }

    #[test]
    fn missing_cell_and_values_fail() {
        println!("reading a library without the cell, one without values and one without a pin");
        let lib = library(RISE, FALL);
        let cell = CellFn::from_liberty(&lib, "t_dfr").unwrap();
        let mut renamed = cell.clone();
        renamed.name = "t_other".into();
        let error = read_timing(&lib, &renamed).unwrap_err();
        assert!(error.contains("not in the Liberty"), "{error}");

        let empty = library(r#"rise_constraint (constraint_2x2) { index_1 ("0.02, 1"); }"#, FALL);
        let error = read_timing(&empty, &cell).unwrap_err();
        assert!(error.contains("has no values"), "{error}");

        let mut extra = cell.clone();
        extra.inputs.push("SCE".into());
        assert!(read_timing(&lib, &extra).unwrap_err().contains("SCE"));
    }

    #[test]
    fn model_holds_its_parts() {
        println!("writing a timed model of the small library's flip-flop");
        let lib = library(RISE, FALL);
        let cell = CellFn::from_liberty(&lib, "t_dfr").unwrap();
        let timing = read_timing(&lib, &cell).unwrap();
        let text = model(&cell, Some(&timing), "iterflop verilog t_dfr").unwrap();
        assert!(text.starts_with("// Written by iterflop verilog; rebuild with: iterflop verilog t_dfr\n"));
        assert!(text.contains("module t_dfr (Q, CLK, D, RESET_B);"));
        assert!(text.contains("(posedge CLK => (Q : D)) = (0.12, 0.62);"));
        assert!(text.contains("assign check_D = RESET_B;"));
        let untimed = model(&cell, None, "iterflop verilog t_dfr").unwrap();
        assert!(!untimed.contains("specify"));
    }

    #[test]
    fn check_conditions_skip_the_state() {
        println!("deriving check conditions of an enable flip-flop");
        let cell = dfre();
        let name = |n: &str| n.to_string();
        assert_eq!(check_condition(&cell, "D").unwrap().verilog(&name), "(DE & RESET_B)");
        assert_eq!(check_condition(&cell, "DE").unwrap().verilog(&name), "RESET_B");
    }

    /// Levels 0, 1 and x as 0, 1 and 2.
    fn expand(level: u8) -> Vec<bool> {
        match level {
            0 => vec![false],
            1 => vec![true],
            _ => vec![false, true],
        }
    }

    #[test]
    fn function_rows_resolve_unknown_inputs() {
        println!("checking every ternary input of the enable mux against its rows");
        let cell = dfre();
        let inputs = function_inputs(&cell, &cell.flop.as_ref().unwrap().next);
        assert_eq!(inputs, vec!["D", "DE", "IQ"]);
        let table = function_table(&cell.flop.as_ref().unwrap().next, &inputs).unwrap();
        let rows = primes(&table, inputs.len());
        for code in 0..27u32 {
            let levels: Vec<u8> = (0..3).map(|i| ((code / 3u32.pow(2 - i)) % 3) as u8).collect();
            let mut values = Vec::new();
            for d in expand(levels[0]) {
                for de in expand(levels[1]) {
                    for iq in expand(levels[2]) {
                        values.push(table[(d as usize) << 2 | (de as usize) << 1 | iq as usize]);
                    }
                }
            }
            let expected = if values.iter().all(|v| *v == values[0]) { Some(values[0]) } else { None };
            let matched: Vec<bool> = rows
                .iter()
                .filter(|(cube, _)| cube.iter().zip(&levels).all(|(c, l)| c.is_none_or(|c| *l == c as u8)))
                .map(|(_, v)| *v)
                .collect();
            assert!(matched.iter().all(|v| Some(*v) == expected), "{levels:?}");
            assert_eq!(matched.first().copied(), expected, "{levels:?}");
        }
    }

    /// The state that a register should take after one input event.
    fn expected_state(columns: usize, event: usize, from: u8, after: &[u8], q: u8, clear: Option<usize>, preset: Option<usize>) -> u8 {
        let rising = match (event, from, after[1]) {
            (1, 0, 1) | (1, 2, 1) => vec![true],
            (1, 0, 2) => vec![false, true],
            _ => vec![false],
        };
        let level = |column: Option<usize>| column.map_or(vec![false], |c| expand(after[c]));
        let mut outcomes = Vec::new();
        for r in &rising {
            for n in expand(after[2]) {
                for c in level(clear) {
                    for p in level(preset) {
                        for state in expand(q) {
                            outcomes.push(match (c, p) {
                                (true, true) => None,
                                (true, false) => Some(false),
                                (false, true) => Some(true),
                                _ if event == 0 => None,
                                _ if *r => Some(n),
                                _ => Some(state),
                            });
                        }
                    }
                }
            }
        }
        assert!(columns >= 3);
        match outcomes[0] {
            Some(v) if outcomes.iter().all(|o| *o == Some(v)) => v as u8,
            _ => 2,
        }
    }

    /// The state that a primitive's rows give after one input event, level
    /// rows before edge rows.
    fn table_state(rows: &[(Option<&str>, Vec<String>)], event: usize, from: u8, after: &[u8], q: u8) -> u8 {
        let mut level_hits = Vec::new();
        let mut edge_hits = Vec::new();
        for (_, cells) in rows {
            let inputs = &cells[..after.len()];
            let state_mask = level_mask(&cells[after.len() + 1]).unwrap();
            if state_mask & (1 << q) == 0 {
                continue;
            }
            let is_edge = |s: &String| level_mask(s).is_none();
            let matches = inputs.iter().enumerate().all(|(i, s)| {
                if is_edge(s) {
                    i == event && edge_mask(s).unwrap() & (1 << (from as usize * 3 + after[i] as usize)) != 0
                } else {
                    level_mask(s).unwrap() & (1 << after[i]) != 0
                }
            });
            if !matches {
                continue;
            }
            let next = match cells.last().unwrap().as_str() {
                "0" => 0,
                "1" => 1,
                "-" => q,
                _ => 2,
            };
            if inputs.iter().any(is_edge) {
                edge_hits.push(next);
            } else {
                level_hits.push(next);
            }
        }
        for hits in [&level_hits, &edge_hits] {
            if let Some(first) = hits.first() {
                assert!(hits.iter().all(|h| h == first), "rows disagree");
                return *first;
            }
        }
        2
    }

    #[test]
    fn state_rows_match_the_register() {
        for (has_clear, has_preset) in [(false, false), (true, false), (false, true), (true, true)] {
            println!("checking the register rows with clear {has_clear} and preset {has_preset}");
            let rows = state_rows(has_clear, has_preset);
            let columns = 3 + has_clear as usize + has_preset as usize;
            let clear = has_clear.then_some(3);
            let preset = has_preset.then_some(3 + has_clear as usize);
            for event in 0..columns {
                for from in 0..3u8 {
                    for to in (0..3u8).filter(|t| *t != from) {
                        for others in 0..3u32.pow(columns as u32 - 1) {
                            let mut after = Vec::new();
                            let mut rest = others;
                            for column in 0..columns {
                                if column == event {
                                    after.push(to);
                                } else {
                                    after.push((rest % 3) as u8);
                                    rest /= 3;
                                }
                            }
                            for q in 0..3u8 {
                                let want = expected_state(columns, event, from, &after, q, clear, preset);
                                let got = table_state(&rows, event, from, &after, q);
                                assert_eq!(got, want, "event on column {event} from {from}, levels {after:?}, state {q}");
                            }
                        }
                    }
                }
            }
        }
    }
}
