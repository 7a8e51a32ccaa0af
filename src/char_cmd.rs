// iterflop char: characterise one cell at one corner into a Liberty cell group

use crate::cellfn::{kit_liberty, CellFn, Output};
use crate::charz::*;
use crate::liberty;
use crate::spicedeck::{self, Corner, Netlist};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex};
use std::time::Instant;

const LIMITS: &str = "signoff/iterflop.limits.toml";

struct Options {
    cell: String,
    corner: String,
    netlist: Option<PathBuf>,
    function: Option<PathBuf>,
    area: Option<f64>,
    lef: Option<PathBuf>,
    out: PathBuf,
    jobs: usize,
}

fn options(args: &[String]) -> Result<Options, String> {
    let usage = "usage: iterflop char CELL CORNER [--netlist FILE] [--function FILE] [--area UM2 | --lef FILE] [--out DIR] [--jobs N]";
    let mut positional = Vec::new();
    let mut o = Options {
        cell: String::new(),
        corner: String::new(),
        netlist: None,
        function: None,
        area: None,
        lef: None,
        out: PathBuf::from("build/char"),
        jobs: std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
    };
    let mut i = 0;
    while i < args.len() {
        let value = |i: usize| args.get(i + 1).cloned().ok_or_else(|| format!("{} needs a value\n{usage}", args[i]));
        match args[i].as_str() {
            "--netlist" => o.netlist = Some(PathBuf::from(value(i)?)),
            "--function" => o.function = Some(PathBuf::from(value(i)?)),
            "--area" => o.area = Some(value(i)?.parse().map_err(|_| "--area needs a number".to_string())?),
            "--lef" => o.lef = Some(PathBuf::from(value(i)?)),
            "--out" => o.out = PathBuf::from(value(i)?),
            "--jobs" => o.jobs = value(i)?.parse().map_err(|_| "--jobs needs a count".to_string())?,
            a if a.starts_with("--") => return Err(format!("unknown option {a}\n{usage}")),
            a => {
                positional.push(a.to_string());
                i += 1;
                continue;
            }
        }
        i += 2;
    }
    if positional.len() != 2 {
        return Err(usage.into());
    }
    if o.jobs == 0 {
        return Err("--jobs must be at least 1".into());
    }
    o.cell = positional[0].clone();
    o.corner = positional[1].clone();
    Ok(o)
}

/// Area of an own cell from the SIZE of its LEF.
fn own_area(lef: &Path) -> Result<f64, String> {
    let text = std::fs::read_to_string(lef).map_err(|_| format!("no LEF {} to take the area from (give --area)", lef.display()))?;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&"SIZE") && words.len() >= 4 {
            let w: f64 = words[1].parse().map_err(|_| format!("{}: bad SIZE", lef.display()))?;
            let h: f64 = words[3].parse().map_err(|_| format!("{}: bad SIZE", lef.display()))?;
            return Ok(w * h);
        }
    }
    Err(format!("{} has no SIZE", lef.display()))
}

fn load_cell(o: &Options) -> Result<CellFn, String> {
    let own = o.function.clone().unwrap_or_else(|| PathBuf::from(format!("cells/{}/function.toml", o.cell)));
    if own.is_file() {
        let area = match (o.area, &o.lef) {
            (Some(a), None) => a,
            (None, Some(lef)) => own_area(lef)?,
            (None, None) => own_area(&PathBuf::from(format!("build/lef/{}.lef", o.cell)))?,
            (Some(_), Some(_)) => return Err("give --area or --lef, not both".into()),
        };
        let cell = CellFn::from_file(&own, area)?;
        if cell.name != o.cell {
            return Err(format!("{} describes {}, not {}", own.display(), cell.name, o.cell));
        }
        return Ok(cell);
    }
    if o.function.is_some() {
        return Err(format!("no function file {}", own.display()));
    }
    if o.cell.starts_with("sg13g2_") {
        let lib = liberty::read(&kit_liberty(&o.corner)?)?;
        let mut cell = CellFn::from_liberty(&lib, &o.cell)?;
        if let Some(a) = o.area {
            cell.area = a;
        }
        return Ok(cell);
    }
    Err(format!("{} has no function file {} and is no kit cell", o.cell, own.display()))
}

/// A table's job and how its results become tables.
enum Plan {
    Delay { plan: DelayPlan, points: Vec<(f64, f64)> },
    Constraint { plan: ConstraintPlan, points: Vec<(f64, f64)> },
    /// one pin in each of its states, at the smallest slew
    PinProbe { states: Vec<PinState> },
    /// each pin in the state where it loads most, at every slew
    Pins { states: Vec<PinState> },
    Settle,
    Leakage,
}

struct Task {
    job: Job,
    plan: Plan,
}

struct Done {
    name: String,
    results: BTreeMap<String, f64>,
    seconds: f64,
    trials: usize,
}

/// Run jobs on `workers` threads, each in its own folder; the first failure
/// fails the whole run.
fn run_jobs(jobs: Vec<Job>, dir: &Path, init: &str, workers: usize) -> Result<Vec<Done>, String> {
    let queue = Arc::new(Mutex::new(jobs.into_iter().enumerate().collect::<Vec<_>>()));
    let done: Arc<Mutex<Vec<(usize, Result<Done, String>)>>> = Arc::new(Mutex::new(Vec::new()));
    let mut handles = Vec::new();
    for _ in 0..workers {
        let queue = Arc::clone(&queue);
        let done = Arc::clone(&done);
        let dir = dir.to_path_buf();
        let init = init.to_string();
        handles.push(std::thread::spawn(move || loop {
            let next = queue.lock().unwrap().pop();
            let Some((index, job)) = next else { break };
            let start = Instant::now();
            let run_dir = dir.join(&job.name);
            let result = spicedeck::run(&run_dir, &job.deck, &init, &job.expected).map(|results| {
                let log = std::fs::read_to_string(run_dir.join("ngspice.log")).unwrap_or_default();
                let trials = log.matches("No. of Data Rows").count();
                Done { name: job.name.clone(), results, seconds: start.elapsed().as_secs_f64(), trials }
            });
            done.lock().unwrap().push((index, result));
        }));
    }
    for h in handles {
        h.join().map_err(|_| "a characterisation worker crashed".to_string())?;
    }
    let mut all = Arc::try_unwrap(done).map_err(|_| "workers still hold results")?.into_inner().unwrap();
    all.sort_by_key(|(i, _)| *i);
    all.into_iter().map(|(_, r)| r).collect()
}

fn delay_points() -> Vec<(f64, f64)> {
    let mut out = Vec::new();
    for s in SLEWS {
        for l in LOADS {
            out.push((s, l));
        }
    }
    out
}

/// Constraint points in a snake, so that each starts from its neighbour.
fn constraint_points() -> Vec<(f64, f64)> {
    let (a, z) = (CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[1]);
    vec![(a, a), (z, a), (z, z), (a, z)]
}

fn pulse_points() -> Vec<(f64, f64)> {
    CONSTRAINT_SLEWS.iter().map(|&s| (s, s)).collect()
}

fn plans(ctx: &Context) -> Result<Vec<Task>, String> {
    let cell = ctx.cell;
    let mut tasks = Vec::new();
    // Simulate every side state at every point, each state in a job of its
    // own, because the slowest state differs from point to point.
    let delay = |plan: DelayPlan, name: &str| -> Result<Vec<Task>, String> {
        let mut out = Vec::new();
        for (i, side) in plan.sides.iter().enumerate() {
            let mut narrowed = plan.clone();
            narrowed.sides = vec![side.clone()];
            let job_name = if plan.sides.len() > 1 { format!("{name}.s{i}") } else { name.to_string() };
            let points = delay_points();
            out.push(Task { job: narrowed.job(ctx, &job_name, &points)?, plan: Plan::Delay { plan: narrowed, points } });
        }
        Ok(out)
    };
    match &cell.flop {
        Some(flop) => {
            for output in &cell.outputs {
                tasks.extend(delay(clock_plan(ctx, output)?, &format!("delay-{}-{}", flop.clock, output.name))?);
                if let Some(clear) = &flop.clear {
                    tasks.extend(delay(clear_plan(ctx, output)?, &format!("delay-{}-{}", clear.pin, output.name))?);
                }
            }
            let output = &cell.outputs[0];
            for pin in cell.data_pins() {
                for kind in [ConstraintKind::Setup, ConstraintKind::Hold] {
                    for rising in [true, false] {
                        let plan = data_constraint_plan(ctx, &pin, rising, kind, output)?;
                        let points = constraint_points();
                        tasks.push(Task { job: plan.job(ctx, &plan.name, &points)?, plan: Plan::Constraint { plan, points } });
                    }
                }
            }
            if flop.clear.is_some() {
                for kind in [ConstraintKind::Recovery, ConstraintKind::Removal] {
                    let plan = release_plan(ctx, kind, output)?;
                    let points = constraint_points();
                    tasks.push(Task { job: plan.job(ctx, &plan.name, &points)?, plan: Plan::Constraint { plan, points } });
                }
            }
            let mut pulses = vec![(flop.clock.clone(), true), (flop.clock.clone(), false)];
            if let Some(clear) = &flop.clear {
                pulses.push((clear.pin.clone(), clear.active));
            }
            for (pin, high) in pulses {
                let plan = pulse_plan(ctx, &pin, high, output)?;
                let points = pulse_points();
                tasks.push(Task { job: plan.job(ctx, &plan.name, &points)?, plan: Plan::Constraint { plan, points } });
            }
        }
        None => {
            for output in &cell.outputs {
                for input in &cell.inputs {
                    if comb_sense(cell, input, output).is_err() {
                        continue;
                    }
                    tasks.extend(delay(comb_plan(ctx, input, output)?, &format!("delay-{input}-{}", output.name))?);
                }
            }
        }
    }
    for pin in &cell.inputs {
        let states = pin_states(cell, pin)?;
        let job = pins_job(ctx, &format!("pins-{pin}"), &states, &SLEWS[..1])?;
        tasks.push(Task { job, plan: Plan::PinProbe { states } });
    }
    tasks.push(Task { job: leakage_settle_job(ctx)?, plan: Plan::Settle });
    Ok(tasks)
}

/// Measured tables of one delay plan: per point the worst delay and slew of
/// each output direction, and the mean energy of each kind of event.
#[derive(Clone, Debug, Default)]
struct DelayTables {
    /// direction (true: output rises) -> values over delay_points()
    delay: BTreeMap<bool, Vec<f64>>,
    slew: BTreeMap<bool, Vec<f64>>,
    energy: BTreeMap<bool, Vec<f64>>,
}

fn delay_tables(ctx: &Context, plan: &DelayPlan, points: &[(f64, f64)], results: &BTreeMap<String, f64>, sides: &[usize]) -> Result<DelayTables, String> {
    let mut t = DelayTables::default();
    let vdd = ctx.corner.vdd;
    for (pi, &(slew, load)) in points.iter().enumerate() {
        let ramp = slew * 1e-9 / crate::spicedeck::SLEW_SHARE;
        let params = crate::spicedeck::Params { tp: ctx.phase(ramp, load), sc: ramp, sd: ramp, cl: load * 1e-12, ..Default::default() };
        let mut d: BTreeMap<bool, Vec<f64>> = BTreeMap::new();
        let mut s: BTreeMap<bool, Vec<f64>> = BTreeMap::new();
        let mut e: BTreeMap<bool, Vec<f64>> = BTreeMap::new();
        for (si, (_, events)) in plan.sides.iter().enumerate() {
            if !sides.contains(&si) {
                continue;
            }
            for (ei, ev) in events.iter().enumerate() {
                let key = format!("p{pi}.s{si}.e{ei}");
                let get = |m: &str| results.get(&format!("{key}.{m}")).copied().ok_or_else(|| format!("{}: no {key}.{m}", plan.name));
                if let Some(rise) = ev.out_rise {
                    d.entry(rise).or_default().push(get("d")?);
                    s.entry(rise).or_default().push(get("t")?);
                    let energy = event_energy(get("q")?, get("l")?, ev.from.eval(&params), ev.to.eval(&params), vdd, load * 1e-12, Some(rise), ev.others_rising);
                    e.entry(rise).or_default().push(energy);
                }
            }
        }
        for (rise, values) in d {
            for v in &values {
                if *v <= 0.0 {
                    return Err(format!("{}: delay {v:e} s at point {pi} is not positive", plan.name));
                }
            }
            t.delay.entry(rise).or_default().push(worst(&values)?);
        }
        for (rise, values) in s {
            t.slew.entry(rise).or_default().push(worst(&values)?);
        }
        for (rise, values) in e {
            let mean = values.iter().sum::<f64>() / values.len() as f64;
            t.energy.entry(rise).or_default().push(mean);
        }
    }
    Ok(t)
}

/// Worst delay and slew, and mean energy, of tables of one arc.
fn merge_tables(tables: &[DelayTables]) -> Result<DelayTables, String> {
    let mut out = DelayTables::default();
    for rise in [true, false] {
        let present: Vec<&DelayTables> = tables.iter().filter(|t| t.delay.contains_key(&rise)).collect();
        if present.is_empty() {
            continue;
        }
        let n = present[0].delay[&rise].len();
        let mut d = Vec::new();
        let mut s = Vec::new();
        let mut e = Vec::new();
        for i in 0..n {
            let column = |m: &dyn Fn(&DelayTables) -> Option<&Vec<f64>>| -> Result<Vec<f64>, String> {
                present.iter().map(|t| m(t).and_then(|v| v.get(i).copied()).ok_or_else(|| "tables of one arc differ in size".to_string())).collect()
            };
            d.push(worst(&column(&|t| t.delay.get(&rise))?)?);
            s.push(worst(&column(&|t| t.slew.get(&rise))?)?);
            let energies = column(&|t| t.energy.get(&rise))?;
            e.push(energies.iter().sum::<f64>() / energies.len() as f64);
        }
        out.delay.insert(rise, d);
        out.slew.insert(rise, s);
        out.energy.insert(rise, e);
    }
    Ok(out)
}

fn fmt_row(values: &[f64]) -> String {
    values.iter().map(|v| format!("{v:.6}")).collect::<Vec<_>>().join(", ")
}

fn table_2d(kind: &str, template: &str, i1: &[f64], i2: &[f64], values: &[f64], indent: &str) -> String {
    let mut out = format!("{indent}{kind} ({template}) {{\n");
    out += &format!("{indent}  index_1 (\"{}\");\n", fmt_row(i1));
    out += &format!("{indent}  index_2 (\"{}\");\n", fmt_row(i2));
    out += &format!("{indent}  values ( \\\n");
    let rows: Vec<String> = values.chunks(i2.len()).map(|r| format!("{indent}    \"{}\"", fmt_row(r))).collect();
    out += &rows.join(", \\\n");
    out += &format!(" \\\n{indent}  );\n{indent}}}\n");
    out
}

fn table_1d(kind: &str, template: &str, i1: &[f64], values: &[f64], indent: &str) -> String {
    let mut out = format!("{indent}{kind} ({template}) {{\n");
    out += &format!("{indent}  index_1 (\"{}\");\n", fmt_row(i1));
    out += &format!("{indent}  values (\"{}\");\n{indent}}}\n", fmt_row(values));
    out
}

/// Rows of a constraint table (values ns) in index order from snake results.
fn constraint_values(plan: &ConstraintPlan, points: &[(f64, f64)], results: &BTreeMap<String, f64>) -> Result<Vec<f64>, String> {
    let mut by_point = BTreeMap::new();
    for (pi, p) in points.iter().enumerate() {
        let mut values = Vec::new();
        for si in 0..plan.sides.len() {
            let key = format!("p{pi}.s{si}");
            values.push(*results.get(&key).ok_or_else(|| format!("{}: no {key}", plan.name))?);
        }
        by_point.insert(format!("{:?}", p), worst(&values)? * 1e9);
    }
    let mut out = Vec::new();
    if plan.one_slew {
        for s in CONSTRAINT_SLEWS {
            out.push(by_point[&format!("{:?}", (s, s))]);
        }
    } else {
        for d in CONSTRAINT_SLEWS {
            for c in CONSTRAINT_SLEWS {
                out.push(*by_point.get(&format!("{:?}", (d, c))).ok_or("constraint point missing")?);
            }
        }
    }
    Ok(out)
}

pub fn run(args: &[String]) -> Result<(), String> {
    let o = options(args)?;
    let started = Instant::now();
    let cell = load_cell(&o)?;
    let corner = Corner::read(Path::new(LIMITS), &o.corner)?;
    let netlist_path = o.netlist.clone().unwrap_or_else(|| PathBuf::from(format!("build/extracted/{}.spice", o.cell)));
    let netlist: Netlist = spicedeck::read_netlist(&netlist_path, &o.cell)?;
    let kit = spicedeck::kit_ngspice()?;
    let run_dir = o.out.join("run").join(&o.corner).join(&o.cell);
    std::fs::create_dir_all(&run_dir).map_err(|e| format!("cannot make {}: {e}", run_dir.display()))?;
    let netlist_copy = std::fs::canonicalize(&run_dir).map_err(|e| e.to_string())?.join("netlist.spice");
    std::fs::write(&netlist_copy, &netlist.text).map_err(|e| e.to_string())?;
    let ctx = Context {
        cell: &cell,
        corner: &corner,
        netlist: &netlist,
        netlist_path: netlist_copy.display().to_string(),
        models: corner.model_lines(&kit),
    };
    ctx.check_ports()?;
    let init = spicedeck::spiceinit(&kit);
    let mut tasks = plans(&ctx)?;
    println!(
        "char {} at {}: {} tables on {} workers, netlist {}",
        cell.name,
        corner.name,
        tasks.len(),
        o.jobs,
        netlist_path.display()
    );
    // longest first
    tasks.sort_by_key(|t| std::cmp::Reverse(t.job.trials));
    let jobs: Vec<Job> = tasks.iter().map(|t| t.job.clone()).collect();
    let mut done = run_jobs(jobs, &run_dir, &init, o.jobs)?;
    // second round: every pin at every slew in the state where it loads most
    let mut second = Vec::new();
    let mut chosen = Vec::new();
    for (task, d) in tasks.iter().zip(done.iter()) {
        if let Plan::PinProbe { states } = &task.plan {
            let mut loads = Vec::new();
            for ti in 0..states.len() {
                loads.push(pin_capacitance(ctx.corner.vdd, &d.results, ti)?);
            }
            let pick = heaviest_state(&loads)?;
            for (ti, state) in states.iter().enumerate() {
                let mark = if ti == pick { "  <- taken" } else { "" };
                println!("  {}: {:<32} {:.4} fF rising, {:.4} fF falling{mark}", d.name, state.label(), loads[ti].0 * 1e15, loads[ti].1 * 1e15);
            }
            chosen.push(states[pick].clone());
        }
    }
    second.push(Task { job: pins_job(&ctx, "pins", &chosen, &SLEWS)?, plan: Plan::Pins { states: chosen } });
    for (task, d) in tasks.iter().zip(done.iter()) {
        if let Plan::Settle = task.plan {
            second.push(Task { job: leakage_job(&ctx, &d.results)?, plan: Plan::Leakage });
        }
    }
    let jobs: Vec<Job> = second.iter().map(|t| t.job.clone()).collect();
    done.extend(run_jobs(jobs, &run_dir, &init, o.jobs)?);
    tasks.extend(second);
    let mut trials = 0;
    for d in &done {
        trials += d.trials;
        println!("  {:<24} {:>4} transients {:>7.1} s", d.name, d.trials, d.seconds);
    }
    let text = cell_group(&ctx, &netlist_path.display().to_string(), &tasks, &done)?;
    let out_dir = o.out.join(&o.corner);
    std::fs::create_dir_all(&out_dir).map_err(|e| e.to_string())?;
    let out = out_dir.join(format!("{}.lib", cell.name));
    std::fs::write(&out, text).map_err(|e| format!("cannot write {}: {e}", out.display()))?;
    println!(
        "char {} at {}: {} ngspice processes, {} transients, {:.1} s; wrote {}",
        cell.name,
        corner.name,
        done.len(),
        trials,
        started.elapsed().as_secs_f64(),
        out.display()
    );
    Ok(())
}

/// Rising and falling capacitance (F) of trial `ti` at the smallest slew, as
/// the charge from the pin's source over the swing.
fn pin_capacitance(vdd: f64, results: &BTreeMap<String, f64>, ti: usize) -> Result<(f64, f64), String> {
    let get = |key: String| results.get(&key).copied().ok_or_else(|| format!("pins: no {key}"));
    let rise = -get(format!("t{ti}.s0.e0.c"))? / vdd;
    let fall = get(format!("t{ti}.s0.e1.c"))? / vdd;
    if rise <= 0.0 || fall <= 0.0 {
        return Err(format!("pin state {ti} has a capacitance of zero or less ({rise:e} F rising, {fall:e} F falling)"));
    }
    Ok((rise, fall))
}

/// Share of the greatest capacitance within which two pin states count as
/// equal. Equivalent states differ by up to 0.3% from run to run, and a pick
/// among them by that noise took states of different energy at the two
/// corners (B_dfre_1's D, 25 and 50 fJ).
pub const CAPACITANCE_TIE: f64 = 0.005;

/// The state whose rising and falling capacitance sum to the most; the
/// first of those within CAPACITANCE_TIE of it.
fn heaviest_state(loads: &[(f64, f64)]) -> Result<usize, String> {
    let sums: Vec<f64> = loads.iter().map(|(r, f)| r + f).collect();
    let most = worst(&sums)?;
    Ok(sums.iter().position(|&v| v >= most * (1.0 - CAPACITANCE_TIE)).expect("the greatest is in the list"))
}

/// Energy tables (pJ) and capacitance (pF) of trial `ti` of the pins run.
fn pin_energy_tables(ctx: &Context, ti: usize, results: &BTreeMap<String, f64>) -> Result<(Vec<f64>, Vec<f64>, f64, f64), String> {
    let vdd = ctx.corner.vdd;
    let (mut rise, mut fall) = (Vec::new(), Vec::new());
    for (si, &slew) in SLEWS.iter().enumerate() {
        let sd = slew * 1e-9 / crate::spicedeck::SLEW_SHARE;
        let tp = ctx.pin_phase(sd);
        for ei in 0..2 {
            let key = format!("t{ti}.s{si}.e{ei}");
            let get = |m: &str| results.get(&format!("{key}.{m}")).copied().ok_or_else(|| format!("pins: no {key}.{m}"));
            let e = event_energy(get("q")?, get("l")?, 0.0, tp, vdd, 0.0, None, 0);
            if ei == 0 {
                rise.push(e * 1e12);
            } else {
                fall.push(e * 1e12);
            }
        }
    }
    let (c_rise, c_fall) = pin_capacitance(vdd, results, ti)?;
    Ok((rise, fall, c_rise * 1e12, c_fall * 1e12))
}

/// The Liberty cell group.
fn cell_group(ctx: &Context, source: &str, tasks: &[Task], done: &[Done]) -> Result<String, String> {
    let cell = ctx.cell;
    let by_name: BTreeMap<&str, &Done> = done.iter().map(|d| (d.name.as_str(), d)).collect();
    let mut text = format!(
        "  /* {} at {}, characterised by iterflop char on {} */\n  cell ({}) {{\n    area : {:.4};\n",
        cell.name,
        ctx.corner.name,
        source,
        cell.name,
        cell.area
    );
    // leakage
    let leak = tasks.iter().zip(done).find(|(t, _)| matches!(t.plan, Plan::Leakage)).map(|(_, d)| d).ok_or("no leakage run")?;
    let states = leak_states(cell);
    let mut leak_lines = String::new();
    let mut sum = 0.0;
    for (i, state) in states.iter().enumerate() {
        let p = leak.results[&format!("s{i}")] * 1e12;
        if p <= 0.0 {
            return Err(format!("leakage of state {i} is {p} pW, not positive"));
        }
        sum += p;
        leak_lines += &format!("    leakage_power () {{\n      value : {p:.4};\n      when : \"{}\";\n    }}\n", leak_when(cell, state)?);
    }
    text += &format!("    cell_leakage_power : {:.4};\n", sum / states.len() as f64);
    text += &leak_lines;
    if let Some(f) = &cell.flop {
        text += &format!("    ff (IQ,IQN) {{\n      clocked_on : \"{}\";\n      next_state : \"{}\";\n", f.clock, f.next_text);
        if let Some(c) = &f.clear {
            text += &format!("      clear : \"{}\";\n", c.text);
        }
        if let Some(p) = &f.preset {
            text += &format!("      preset : \"{}\";\n", p.text);
        }
        text += "    }\n";
    }
    // input pins
    let pins = tasks.iter().zip(done).find(|(t, _)| matches!(t.plan, Plan::Pins { .. })).ok_or("no pins run")?;
    let states = match &pins.0.plan {
        Plan::Pins { states } => states.clone(),
        _ => unreachable!(),
    };
    for pin in &cell.inputs {
        let ti = states.iter().position(|s| s.pin == *pin).ok_or_else(|| format!("the pins run has no state of {pin}"))?;
        let (rise, fall, c_rise, c_fall) = pin_energy_tables(ctx, ti, &pins.1.results)?;
        text += &format!("    pin ({pin}) {{\n      direction : input;\n");
        let is_clock = cell.flop.as_ref().map(|f| f.clock == *pin).unwrap_or(false);
        if is_clock {
            text += "      clock : true;\n";
        }
        text += &format!(
            "      capacitance : {:.6};\n      rise_capacitance : {c_rise:.6};\n      fall_capacitance : {c_fall:.6};\n      max_transition : {};\n",
            (c_rise + c_fall) / 2.0,
            SLEWS[SLEWS.len() - 1]
        );
        text += &constraint_groups(ctx, pin, tasks, done)?;
        if states[ti].quiet {
            text += "      internal_power () {\n";
            text += &table_1d("rise_power", "passive_energy_template_5x1", &SLEWS, &rise, "        ");
            text += &table_1d("fall_power", "passive_energy_template_5x1", &SLEWS, &fall, "        ");
            text += "      }\n";
        }
        text += "    }\n";
    }
    // output pins
    for output in &cell.outputs {
        text += &output_group(ctx, output, tasks, done, &by_name)?;
    }
    text += "  }\n";
    Ok(text)
}

fn constraint_groups(ctx: &Context, pin: &str, tasks: &[Task], done: &[Done]) -> Result<String, String> {
    let cell = ctx.cell;
    let Some(flop) = &cell.flop else { return Ok(String::new()) };
    let mut text = String::new();
    let mut found: BTreeMap<(String, String), Vec<f64>> = BTreeMap::new();
    for (task, d) in tasks.iter().zip(done) {
        let Plan::Constraint { plan, points } = &task.plan else { continue };
        let parts: Vec<&str> = plan.name.split('-').collect();
        if parts.len() < 2 || parts[1] != pin {
            continue;
        }
        let values = constraint_values(plan, points, &d.results)?;
        found.insert((parts[0].to_string(), parts.get(2).unwrap_or(&"").to_string()), values);
    }
    let group = |timing_type: &str, related: &str, entries: &[(&str, &Vec<f64>)], template: &str, one: bool| -> String {
        let mut t = format!("      timing () {{\n        related_pin : \"{related}\";\n        timing_type : {timing_type};\n");
        for (dir, values) in entries {
            if one {
                t += &table_1d(dir, template, &CONSTRAINT_SLEWS, values, "        ");
            } else {
                t += &table_2d(dir, template, &CONSTRAINT_SLEWS, &CONSTRAINT_SLEWS, values, "        ");
            }
        }
        t += "      }\n";
        t
    };
    for (kind, timing_type) in [("setup", "setup_rising"), ("hold", "hold_rising")] {
        if let (Some(r), Some(f)) = (found.get(&(kind.to_string(), "rise".into())), found.get(&(kind.to_string(), "fall".into()))) {
            text += &group(timing_type, &flop.clock, &[("rise_constraint", r), ("fall_constraint", f)], "constraint_template_2x2", false);
        }
    }
    if let Some(clear) = &flop.clear {
        if clear.pin == pin {
            let release = if clear.active { "fall_constraint" } else { "rise_constraint" };
            for (kind, timing_type) in [("recovery", "recovery_rising"), ("removal", "removal_rising")] {
                if let Some(v) = found.get(&(kind.to_string(), String::new())) {
                    text += &group(timing_type, &flop.clock, &[(release, v)], "constraint_template_2x2", false);
                }
            }
        }
    }
    // pulse widths
    let mut pulses: Vec<(&str, &Vec<f64>)> = Vec::new();
    if let Some(v) = found.get(&("pulse".to_string(), "high".into())) {
        pulses.push(("rise_constraint", v));
    }
    if let Some(v) = found.get(&("pulse".to_string(), "low".into())) {
        pulses.push(("fall_constraint", v));
    }
    if !pulses.is_empty() {
        text += &group("min_pulse_width", pin, &pulses, "mpw_constraint_template_2", true);
    }
    Ok(text)
}

fn output_group(ctx: &Context, output: &Output, tasks: &[Task], done: &[Done], _by_name: &BTreeMap<&str, &Done>) -> Result<String, String> {
    let cell = ctx.cell;
    let mut text = format!(
        "    pin ({}) {{\n      direction : output;\n      function : \"{}\";\n      max_capacitance : {};\n",
        output.name,
        output.function_text,
        LOADS[LOADS.len() - 1]
    );
    let mut power = String::new();
    // the tables of one arc, from one job or one job per side state
    let mut arcs: Vec<(&DelayPlan, Vec<DelayTables>)> = Vec::new();
    for (task, d) in tasks.iter().zip(done) {
        let Plan::Delay { plan, points } = &task.plan else { continue };
        if plan.output != output.name {
            continue;
        }
        let all: Vec<usize> = (0..plan.sides.len()).collect();
        let t = delay_tables(ctx, plan, points, &d.results, &all)?;
        match arcs.iter_mut().find(|(p, _)| p.name == plan.name) {
            Some((_, tables)) => tables.push(t),
            None => arcs.push((plan, vec![t])),
        }
    }
    for (plan, tables) in arcs {
        let t = merge_tables(&tables)?;
        let (timing_type, sense) = match &cell.flop {
            Some(f) if f.clock == plan.related => ("rising_edge", "non_unate".to_string()),
            Some(f) if f.clear.as_ref().map(|c| c.pin == plan.related).unwrap_or(false) => {
                let c = f.clear.as_ref().unwrap();
                // asserting the clear lowers IQ, so an output that follows IQ
                // moves with the pin where the clear is active low
                let same = !c.active == output_rises_with_iq(cell, output)?;
                ("clear", if same { "positive_unate".to_string() } else { "negative_unate".to_string() })
            }
            _ => ("combinational", comb_sense(cell, &plan.related, output)?.to_string()),
        };
        text += &format!("      timing () {{\n        related_pin : \"{}\";\n        timing_sense : {sense};\n        timing_type : {timing_type};\n", plan.related);
        for (rise, kind, slew_kind) in [(true, "cell_rise", "rise_transition"), (false, "cell_fall", "fall_transition")] {
            if let (Some(dv), Some(sv)) = (t.delay.get(&rise), t.slew.get(&rise)) {
                let dv: Vec<f64> = dv.iter().map(|v| v * 1e9).collect();
                let sv: Vec<f64> = sv.iter().map(|v| v * 1e9).collect();
                text += &table_2d(kind, "delay_template_5x5", &SLEWS, &LOADS, &dv, "        ");
                text += &table_2d(slew_kind, "delay_template_5x5", &SLEWS, &LOADS, &sv, "        ");
            }
        }
        text += "      }\n";
        power += &format!("      internal_power () {{\n        related_pin : \"{}\";\n", plan.related);
        for (rise, kind) in [(true, "rise_power"), (false, "fall_power")] {
            if let Some(ev) = t.energy.get(&rise) {
                let ev: Vec<f64> = ev.iter().map(|v| v * 1e12).collect();
                power += &table_2d(kind, "energy_template_5x5", &SLEWS, &LOADS, &ev, "        ");
            }
        }
        power += "      }\n";
    }
    if carries_energy(cell, output) {
        text += &power;
    }
    text += "    }\n";
    Ok(text)
}

/// Whether an output's group holds the internal energy of its arcs. Every
/// output of a flip-flop follows the stored value, so all of them switch in
/// one event, and a power tool adds the internal power of each output that
/// switches. The first output alone carries the event, whose energy already
/// holds the other outputs' inner switching.
fn carries_energy(cell: &CellFn, output: &Output) -> bool {
    cell.flop.is_none() || cell.outputs.first().map(|o| o.name == output.name).unwrap_or(false)
}

fn output_rises_with_iq(cell: &CellFn, output: &Output) -> Result<bool, String> {
    Ok(cell.output_value(output, &BTreeMap::new(), true)? && !cell.output_value(output, &BTreeMap::new(), false)?)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn flop(outputs: &[(&str, &str)]) -> CellFn {
        CellFn::build(
            "t",
            1.0,
            vec!["CLK".into(), "D".into()],
            outputs.iter().map(|(n, f)| (n.to_string(), f.to_string())).collect(),
            Some(("CLK".into(), "D".into(), None, None)),
        )
        .unwrap()
    }

    #[test]
    fn heaviest_state_in_either_order() {
        // the larger sum wins wherever it stands, and an equal one keeps the first
        assert_eq!(heaviest_state(&[(2e-15, 2e-15), (1e-15, 1e-15)]).unwrap(), 0);
        assert_eq!(heaviest_state(&[(1e-15, 1e-15), (2e-15, 2e-15)]).unwrap(), 1);
        assert_eq!(heaviest_state(&[(1e-15, 3e-15), (3e-15, 1e-15)]).unwrap(), 0);
        // within the tie share the first is kept, just past it the heavier wins
        assert_eq!(heaviest_state(&[(0.996e-15, 0.996e-15), (1e-15, 1e-15)]).unwrap(), 0);
        assert_eq!(heaviest_state(&[(0.994e-15, 0.994e-15), (1e-15, 1e-15)]).unwrap(), 1);
        assert!(heaviest_state(&[]).is_err());
    }

    #[test]
    fn capacitance_needs_both_edges() {
        let mut results = BTreeMap::new();
        results.insert("t0.s0.e0.c".to_string(), -2.4e-15);
        results.insert("t0.s0.e1.c".to_string(), 2.4e-15);
        let (rise, fall) = pin_capacitance(1.2, &results, 0).unwrap();
        assert!((rise - 2e-15).abs() < 1e-21 && (fall - 2e-15).abs() < 1e-21);
        // a missing edge or a charge of the wrong sign fails
        assert!(pin_capacitance(1.2, &results, 1).is_err());
        results.insert("t0.s0.e0.c".to_string(), 2.4e-15);
        assert!(pin_capacitance(1.2, &results, 0).is_err());
    }

    #[test]
    fn first_output_of_a_flop_carries_the_energy() {
        let cell = flop(&[("Q", "IQ"), ("Q_N", "IQN")]);
        assert!(carries_energy(&cell, &cell.outputs[0]));
        assert!(!carries_energy(&cell, &cell.outputs[1]));
        let single = flop(&[("Q", "IQ")]);
        assert!(carries_energy(&single, &single.outputs[0]));
    }
}
