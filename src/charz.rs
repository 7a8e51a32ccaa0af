// Characterisation plans: the tables of one cell at one corner, each run as
// one ngspice process whose .control loop steps the table's points and
// bisection trials with alterparam and reset

use crate::boolexpr::{assignments, when_string};
use crate::cellfn::{CellFn, Output};
use crate::spicedeck::{Corner, Edge, Lin, Level, Netlist, Params, Ramp, Wave, SLEW_SHARE};
use std::collections::BTreeMap;

/// Index of input slews for delay and energy tables (ns, 20% to 80%).
pub const SLEWS: [f64; 5] = [0.0186, 0.0966, 0.3294, 1.263, 2.5074];
/// Index of output loads (pF).
pub const LOADS: [f64; 5] = [0.001, 0.0234, 0.0648, 0.18, 0.3];
/// Index of constraint and pulse width tables: the ends of SLEWS (ns).
pub const CONSTRAINT_SLEWS: [f64; 2] = [0.0186, 2.5074];

/// Least bisection steps of the first point of a table and of the points
/// that start from their neighbour's result, and the most of either. A wide
/// bracket takes more steps, until its last step is within the resolution.
pub const COLD_STEPS: usize = 10;
pub const WARM_STEPS: usize = 6;
pub const MOST_STEPS: usize = 16;
/// Resolution of a constraint search at the typical corner (s); the wait
/// factor widens it at the slow corner.
pub const RESOLUTION: f64 = 2e-12;

/// Steps that bring a bracket of the given width within the resolution.
pub fn steps_for(width: f64, resolution: f64, least: usize) -> usize {
    let needed = (width / resolution).log2().ceil().max(0.0) as usize;
    needed.clamp(least, MOST_STEPS)
}

/// Relative tolerances: delay, slew, energy and leakage keep the kit's
/// accuracy, and constraint searches use the looser one.
pub const DELAY_RELTOL: f64 = 1e-4;
pub const CONSTRAINT_RELTOL: f64 = 1e-3;
/// Truncation error tolerance of constraint searches. With ngspice's default
/// of 7 the step grew to its 50 ps limit inside slow ramps, and a hold
/// boundary at 2.5074 ns slews moved by 24 ps; 0.1 keeps it within the
/// search's resolution of a 2 ps step at about 1.5 times the run time.
pub const CONSTRAINT_TRTOL: f64 = 0.1;

/// Times of the start-up sequence of a flip-flop, before the wait factor.
const T_CLEAR_OFF: f64 = 0.6e-9;
const T_CAPTURE_RISE: f64 = 1.2e-9;
const T_CAPTURE_FALL: f64 = 2.0e-9;
const T_KEEP: f64 = 2.2e-9;
const T_CLOCK_SET: f64 = 2.4e-9;
const T_SET: f64 = 2.7e-9;
const T_START: f64 = 3.2e-9;

/// One ngspice process.
#[derive(Clone, Debug)]
pub struct Job {
    pub name: String,
    pub deck: String,
    pub expected: Vec<String>,
    /// estimated number of transient runs, which orders the jobs
    pub trials: usize,
}

/// Settings shared by every job of one cell at one corner.
pub struct Context<'a> {
    pub cell: &'a CellFn,
    pub corner: &'a Corner,
    pub netlist: &'a Netlist,
    pub netlist_path: String,
    pub models: String,
}

fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

fn lv(pin: &str, phase: usize) -> String {
    format!("l_{}_{phase}", node(pin))
}

fn b(v: bool) -> f64 {
    if v {
        1.0
    } else {
        0.0
    }
}

/// A side state: level parameters and what a trial expects.
#[derive(Clone, Debug, Default)]
pub struct Side {
    pub levels: BTreeMap<String, f64>,
    pub label: String,
}

impl<'a> Context<'a> {
    fn k(&self) -> f64 {
        self.corner.wait_factor()
    }

    fn vdd(&self) -> f64 {
        self.corner.vdd
    }

    /// Deck text up to the .control block.
    fn header(&self, title: &str, waves: &BTreeMap<String, Wave>, level_names: &[String], loads: &BTreeMap<String, String>, reltol: f64, extra_options: &str) -> String {
        let c = self.corner;
        let mut out = format!("* {} {title} at {}, written by iterflop char\n", self.cell.name, c.name);
        out += &self.models;
        out += &format!(".temp {}\n", c.temp);
        out += &format!(".param vdd={} tp=1n sc=50p sd=50p tv=0 cl=1f\n", c.vdd);
        for name in level_names {
            out += &format!(".param {name}=0\n");
        }
        out += &format!(".include {}\n", self.netlist_path);
        let mut conns = Vec::new();
        for port in &self.netlist.ports {
            let upper = port.to_ascii_uppercase();
            if upper == "VDD" || upper == "VPWR" {
                conns.push("vdd".to_string());
            } else if upper == "VSS" || upper == "VGND" {
                conns.push("vss".to_string());
            } else {
                conns.push(node(port));
            }
        }
        out += &format!("xdut {} {}\n", conns.join(" "), self.netlist_name());
        out += "vvdd vdd 0 {vdd}\nvvss vss 0 0\n";
        for (pin, wave) in waves {
            out += &wave.pwl(&node(pin), &node(pin));
        }
        for (out_pin, value) in loads {
            out += &format!("cload_{} {} 0 {value}\n", node(out_pin), node(out_pin));
        }
        // A 1e15 ohm shunt at every node keeps a node between two off devices of a stack from leaving the operating
        // point singular, which B_dfre_1's NAND stacks did at the slow corner. It carries about 1 fA at 1.2 V.
        out += &format!(".option noinit klu method=gear reltol={reltol} chgtol=1e-16 abstol=1e-13 rshunt=1e15{extra_options}\n");
        out
    }

    fn netlist_name(&self) -> String {
        self.cell.name.clone()
    }

    /// Check that the netlist's ports are the cell's pins and the supplies.
    pub fn check_ports(&self) -> Result<(), String> {
        let mut pins: Vec<String> = self.cell.inputs.clone();
        pins.extend(self.cell.outputs.iter().map(|o| o.name.clone()));
        for pin in &pins {
            if !self.netlist.ports.iter().any(|p| p == pin) {
                return Err(format!("the netlist of {} has no port {pin}", self.cell.name));
            }
        }
        for port in &self.netlist.ports {
            let upper = port.to_ascii_uppercase();
            if !pins.contains(port) && !["VDD", "VSS", "VPWR", "VGND"].contains(&upper.as_str()) {
                return Err(format!("the netlist of {} has port {port}, which is no pin or supply", self.cell.name));
            }
        }
        Ok(())
    }

    /// Phase length of a delay or energy trial, long enough for the output to
    /// settle with the largest load (s).
    pub fn phase(&self, ramp: f64, load_pf: f64) -> f64 {
        self.k() * (1.2e-9 + 25e3 * load_pf * 1e-12) + ramp
    }

    /// Phase length of a pin's toggle in the pins run (s).
    pub fn pin_phase(&self, ramp: f64) -> f64 {
        self.k() * 1.2e-9 + ramp
    }

    fn tran(&self, stop: f64, ramp: f64) -> String {
        let step = (ramp / 10.0).min(10e-12);
        format!("tran {step:e} {stop:e} 0 {:e}\n", 50e-12)
    }

    fn output_loads(&self, loaded: &str) -> BTreeMap<String, String> {
        self.cell
            .outputs
            .iter()
            .map(|o| (o.name.clone(), if o.name == loaded { "{cl}".to_string() } else { format!("{OTHER_LOAD:e}") }))
            .collect()
    }
}

/// Waves of a flip-flop's start-up: the clear (if any) held and released,
/// an optional capture pulse, the data vectors of each phase and the clock
/// level at the start of the trial. Data and clock levels are parameters.
/// Returns the waves and the names of the level parameters.
fn flop_start(ctx: &Context) -> (BTreeMap<String, Wave>, Vec<String>) {
    let cell = ctx.cell;
    let flop = cell.flop.as_ref().expect("flip-flop");
    let k = ctx.k();
    let mut waves = BTreeMap::new();
    let mut names = Vec::new();
    // data: phase 0 loads, phase 1 keeps, phase 2 starts the trial
    for pin in cell.data_pins() {
        let w = Wave {
            start: Level::Param(lv(&pin, 0)),
            edges: vec![
                Edge::Step { t: Lin::at(T_KEEP * k), ramp: Ramp::Fast, to: Level::Param(lv(&pin, 1)) },
                Edge::Step { t: Lin::at(T_SET * k), ramp: Ramp::Fast, to: Level::Param(lv(&pin, 2)) },
            ],
        };
        names.extend([lv(&pin, 0), lv(&pin, 1), lv(&pin, 2)]);
        waves.insert(pin, w);
    }
    // clock: capture pulse level, then the trial's start level
    let clock = &flop.clock;
    waves.insert(
        clock.clone(),
        Wave {
            start: Level::Low,
            edges: vec![
                Edge::Step { t: Lin::at(T_CAPTURE_RISE * k), ramp: Ramp::Fast, to: Level::Param(lv(clock, 0)) },
                Edge::Step { t: Lin::at(T_CAPTURE_FALL * k), ramp: Ramp::Fast, to: Level::Low },
                Edge::Step { t: Lin::at(T_CLOCK_SET * k), ramp: Ramp::Fast, to: Level::Param(lv(clock, 1)) },
            ],
        },
    );
    names.extend([lv(clock, 0), lv(clock, 1)]);
    for control in [&flop.clear, &flop.preset].into_iter().flatten() {
        let active = if control.active { Level::High } else { Level::Low };
        let inactive = if control.active { Level::Low } else { Level::High };
        let edges = if Some(control) == flop.clear.as_ref() {
            vec![Edge::Step { t: Lin::at(T_CLEAR_OFF * k), ramp: Ramp::Fast, to: inactive.clone() }]
        } else {
            // a preset is never used to start, so it stays inactive
            vec![]
        };
        let start = if Some(control) == flop.clear.as_ref() { active } else { inactive };
        waves.insert(control.pin.clone(), Wave { start, edges });
    }
    (waves, names)
}

/// Level parameters that bring a flip-flop to state `iq` with the clock at
/// `clock_high` and the data at `data` when the trial starts.
fn flop_levels(cell: &CellFn, iq: bool, clock_high: bool, data: &BTreeMap<String, bool>) -> Result<BTreeMap<String, f64>, String> {
    let flop = cell.flop.as_ref().ok_or("not a flip-flop")?;
    let mut levels = BTreeMap::new();
    let has_clear = flop.clear.is_some();
    // phase 0: a vector that loads iq from the cleared state (or from either state)
    let load = if has_clear {
        cell.loading(false, iq)?.into_iter().next()
    } else {
        cell.loading(false, iq)?.into_iter().find(|v| cell.next_state(v, true).ok() == Some(iq))
    }
    .ok_or_else(|| format!("{}: no data vector loads {}", cell.name, b(iq)))?;
    // phase 1: a vector that keeps iq, present while the clock goes to its start level
    let keep = cell
        .loading(iq, iq)?
        .into_iter()
        .next()
        .ok_or_else(|| format!("{}: no data vector keeps {}", cell.name, b(iq)))?;
    for pin in cell.data_pins() {
        levels.insert(lv(&pin, 0), b(load[&pin]));
        levels.insert(lv(&pin, 1), b(keep[&pin]));
        levels.insert(lv(&pin, 2), b(*data.get(&pin).ok_or_else(|| format!("no level for {pin}"))?));
    }
    // Clock the state in with a capture pulse in every side state, as in a
    // register that runs. Started from the clear alone, A_dfre_1's setup of D
    // rising was 20 ps shorter, because the clocked stages kept the charge of
    // the operating point.
    levels.insert(lv(&flop.clock, 0), 1.0);
    levels.insert(lv(&flop.clock, 1), b(clock_high));
    Ok(levels)
}

fn describe(values: &BTreeMap<String, bool>) -> String {
    values.iter().map(|(k, v)| format!("{k}={}", b(*v) as i32)).collect::<Vec<_>>().join(",")
}

// ---------------------------------------------------------------- delays

/// One measured edge of a delay trial.
#[derive(Clone, Debug)]
pub struct Event {
    pub related_rise: bool,
    /// None where the output does not switch
    pub out_rise: Option<bool>,
    /// energy window
    pub from: Lin,
    pub to: Lin,
    /// other outputs that rise in the event, each with its fixed 1 fF load
    pub others_rising: usize,
}

/// A delay table: related pin, output, waves and, for each side state, the
/// level parameters and the edges measured.
#[derive(Clone, Debug)]
pub struct DelayPlan {
    pub name: String,
    pub related: String,
    pub output: String,
    pub waves: BTreeMap<String, Wave>,
    pub level_names: Vec<String>,
    pub sides: Vec<(Side, Vec<Event>)>,
    pub stop: Lin,
}

impl DelayPlan {
    /// The deck at the given points (slew ns, load pF), every side state at each.
    pub fn job(&self, ctx: &Context, job_name: &str, points: &[(f64, f64)]) -> Result<Job, String> {
        let vdd = ctx.vdd();
        let loads = ctx.output_loads(&self.output);
        let mut deck = ctx.header(&format!("delay {}", self.name), &self.waves, &self.level_names, &loads, DELAY_RELTOL, "");
        deck += ".control\n";
        let mut expected = Vec::new();
        let mut trials = 0;
        let out = node(&self.output);
        let rel = node(&self.related);
        for (pi, &(slew, load)) in points.iter().enumerate() {
            let ramp = slew * 1e-9 / SLEW_SHARE;
            let tp = ctx.phase(ramp, load);
            let params = Params { tp, sc: ramp, sd: ramp, tv: 0.0, cl: load * 1e-12, levels: BTreeMap::new() };
            for wave in self.waves.values() {
                wave.check_order(&params).map_err(|e| format!("{} {}: {e}", ctx.cell.name, self.name))?;
            }
            deck += &format!("* point {pi}: slew {slew} ns, load {load} pF\n");
            deck += &format!("alterparam tp={tp:e}\nalterparam sc={ramp:e}\nalterparam sd={ramp:e}\nalterparam cl={:e}\n", load * 1e-12);
            for (si, (side, events)) in self.sides.iter().enumerate() {
                deck += &format!("* side state {si}: {}\n", side.label);
                for (name, value) in &side.levels {
                    deck += &format!("alterparam {name}={value}\n");
                }
                deck += "reset\n";
                deck += &ctx.tran(self.stop.eval(&params), ramp.min(super::spicedeck::FAST_RAMP));
                trials += 1;
                for (ei, ev) in events.iter().enumerate() {
                    let key = format!("p{pi}.s{si}.e{ei}");
                    let from = ev.from.eval(&params);
                    let to = ev.to.eval(&params);
                    let td = from - 1e-12;
                    if let Some(rise) = ev.out_rise {
                        let rdir = if ev.related_rise { "rise" } else { "fall" };
                        let odir = if rise { "rise" } else { "fall" };
                        let (lo, hi) = if rise { (0.2 * vdd, 0.8 * vdd) } else { (0.8 * vdd, 0.2 * vdd) };
                        deck += &format!(
                            "meas tran m_d_{ei} trig v({rel}) val={h} td={td:e} {rdir}=1 targ v({out}) val={h} td={td:e} {odir}=1\n",
                            h = vdd / 2.0
                        );
                        deck += &format!("meas tran m_t_{ei} trig v({out}) val={lo} td={td:e} {odir}=1 targ v({out}) val={hi} td={td:e} {odir}=1\n");
                        deck += &format!("echo \"R {key}.d $&m_d_{ei}\" >> results.txt\necho \"R {key}.t $&m_t_{ei}\" >> results.txt\n");
                        expected.push(format!("{key}.d"));
                        expected.push(format!("{key}.t"));
                    }
                    let tail = to - 0.15 * (to - from);
                    deck += &format!("meas tran m_q_{ei} integ i(vvdd) from={from:e} to={to:e}\n");
                    deck += &format!("meas tran m_l_{ei} avg i(vvdd) from={tail:e} to={to:e}\n");
                    deck += &format!("echo \"R {key}.q $&m_q_{ei}\" >> results.txt\necho \"R {key}.l $&m_l_{ei}\" >> results.txt\n");
                    expected.push(format!("{key}.q"));
                    expected.push(format!("{key}.l"));
                }
                deck += "destroy all\n";
            }
        }
        deck += "quit\n.endc\n.end\n";
        Ok(Job { name: job_name.to_string(), deck, expected, trials })
    }
}

/// Load of every output that is not measured (F).
pub const OTHER_LOAD: f64 = 1e-15;

/// Energy of one event from raw results (J): supply energy less leakage over
/// the window, less the CV2 of each load that an output charged, the measured
/// output's where it rose and the other outputs' `others_rising` fixed loads.
pub fn event_energy(q: f64, leak: f64, from: f64, to: f64, vdd: f64, load_f: f64, out_rise: Option<bool>, others_rising: usize) -> f64 {
    let supplied = -vdd * (q - leak * (to - from)) - others_rising as f64 * OTHER_LOAD * vdd * vdd;
    match out_rise {
        Some(true) => supplied - load_f * vdd * vdd,
        _ => supplied,
    }
}

/// Outputs other than `output` that rise from inputs and state `from` to
/// inputs and state `to`.
fn others_rising(cell: &CellFn, output: &Output, from: (&BTreeMap<String, bool>, bool), to: (&BTreeMap<String, bool>, bool)) -> Result<usize, String> {
    let mut count = 0;
    for other in cell.outputs.iter().filter(|o| o.name != output.name) {
        if !cell.output_value(other, from.0, from.1)? && cell.output_value(other, to.0, to.1)? {
            count += 1;
        }
    }
    Ok(count)
}

/// The greatest value, which is the worst for a delay, a slew or a
/// constraint. Empty input is an error, never a zero.
pub fn worst(values: &[f64]) -> Result<f64, String> {
    let mut it = values.iter().copied();
    let first = it.next().ok_or("no value to take the worst of")?;
    Ok(it.fold(first, f64::max))
}

/// Clock to output of a flip-flop. Side states pair a vector that loads 1
/// with one that loads 0.
pub fn clock_plan(ctx: &Context, output: &Output) -> Result<DelayPlan, String> {
    let cell = ctx.cell;
    let flop = cell.flop.as_ref().ok_or("not a flip-flop")?;
    let k = ctx.k();
    let (mut waves, mut names) = flop_start(ctx);
    // wait one phase so that the output settles with its load first
    let t1 = Lin::at(T_START * k + 0.2e-9).tp(1.0).sc(0.5);
    // data change to the second vector between the first fall and the second rise
    for pin in cell.data_pins() {
        let w = waves.get_mut(&pin).unwrap();
        w.edges.push(Edge::Step { t: t1.tp(1.5), ramp: Ramp::Fast, to: Level::Param(lv(&pin, 3)) });
        names.push(lv(&pin, 3));
    }
    let clock = waves.get_mut(&flop.clock).unwrap();
    for i in 0..6 {
        let to = if i % 2 == 0 { Level::High } else { Level::Low };
        clock.edges.push(Edge::Step { t: t1.tp(i as f64), ramp: Ramp::Clock, to });
    }
    let ups = cell.loading(false, true)?;
    let downs = cell.loading(true, false)?;
    let mut sides = Vec::new();
    for up in &ups {
        for down in &downs {
            if sides.len() >= 4 {
                break;
            }
            let mut levels = flop_levels(cell, false, false, up)?;
            for pin in cell.data_pins() {
                levels.insert(lv(&pin, 3), b(down[&pin]));
            }
            let o0 = cell.output_value(output, &BTreeMap::new(), false)?;
            let o1 = cell.output_value(output, &BTreeMap::new(), true)?;
            let switch = |from: bool, to: bool| if from == to { None } else { Some(to) };
            let win = |i: f64| (t1.tp(i).sc(-0.5), t1.tp(i + 1.0).sc(-0.5));
            let mut events = Vec::new();
            let none = BTreeMap::new();
            for (i, out_rise, others) in [
                (0.0, switch(o0, o1), others_rising(cell, output, (&none, false), (&none, true))?),
                (2.0, switch(o1, o0), others_rising(cell, output, (&none, true), (&none, false))?),
                (4.0, None, 0),
            ] {
                let (from, to) = win(i);
                events.push(Event { related_rise: true, out_rise, from, to, others_rising: others });
            }
            sides.push((Side { levels, label: format!("load {} then {}", describe(up), describe(down)) }, events));
        }
    }
    if sides.is_empty() {
        return Err(format!("{}: no data vectors load both states", cell.name));
    }
    Ok(DelayPlan {
        name: format!("{}-{}", flop.clock, output.name),
        related: flop.clock.clone(),
        output: output.name.clone(),
        waves,
        level_names: names,
        sides,
        stop: t1.tp(5.0).sc(0.5).c(0.2e-9 * k),
    })
}

/// Clear to output: state 1 first, then the clear asserted in every side
/// state of clock and data, released, asserted and released again.
pub fn clear_plan(ctx: &Context, output: &Output) -> Result<DelayPlan, String> {
    let cell = ctx.cell;
    let flop = cell.flop.as_ref().ok_or("not a flip-flop")?;
    let clear = flop.clear.as_ref().ok_or("no clear")?;
    let k = ctx.k();
    let (mut waves, names) = flop_start(ctx);
    // wait one phase so that the output settles with its load first
    let t1 = Lin::at(T_START * k + 0.2e-9).tp(1.0).sc(0.5);
    let active = if clear.active { Level::High } else { Level::Low };
    let inactive = if clear.active { Level::Low } else { Level::High };
    let w = waves.get_mut(&clear.pin).unwrap();
    for i in 0..4 {
        let to = if i % 2 == 0 { active.clone() } else { inactive.clone() };
        w.edges.push(Edge::Step { t: t1.tp(i as f64), ramp: Ramp::Clock, to });
    }
    let o1 = cell.output_value(output, &BTreeMap::new(), true)?;
    let o0 = cell.output_value(output, &BTreeMap::new(), false)?;
    let mut sides = Vec::new();
    for clock_high in [false, true] {
        for data in assignments(&cell.data_pins()) {
            let levels = flop_levels(cell, true, clock_high, &data)?;
            let win = |i: f64| (t1.tp(i).sc(-0.5), t1.tp(i + 1.0).sc(-0.5));
            let mut events = Vec::new();
            let none = BTreeMap::new();
            let cleared = others_rising(cell, output, (&none, true), (&none, false))?;
            for (i, out_rise, others) in [(0.0, if o1 != o0 { Some(o0) } else { None }, cleared), (1.0, None, 0), (2.0, None, 0), (3.0, None, 0)] {
                let (from, to) = win(i);
                // even events assert the clear, odd ones release it
                let related_rise = ((i as usize) % 2 == 0) == clear.active;
                events.push(Event { related_rise, out_rise, from, to, others_rising: others });
            }
            sides.push((Side { levels, label: format!("{}={} {}", flop.clock, b(clock_high) as i32, describe(&data)) }, events));
        }
    }
    Ok(DelayPlan {
        name: format!("{}-{}", clear.pin, output.name),
        related: clear.pin.clone(),
        output: output.name.clone(),
        waves,
        level_names: names,
        sides,
        stop: t1.tp(3.0).sc(0.5).c(0.2e-9 * k),
    })
}

/// An input to an output of a combinational cell, in every side state in
/// which the output follows the input.
pub fn comb_plan(ctx: &Context, input: &str, output: &Output) -> Result<DelayPlan, String> {
    let cell = ctx.cell;
    let k = ctx.k();
    let others: Vec<String> = cell.inputs.iter().filter(|p| *p != input).cloned().collect();
    let t1 = Lin::at(0.5e-9 * k).sc(0.5);
    let mut waves = BTreeMap::new();
    let mut names = Vec::new();
    for pin in &others {
        waves.insert(pin.clone(), Wave::steady(Level::Param(lv(pin, 0))));
        names.push(lv(pin, 0));
    }
    waves.insert(
        input.to_string(),
        Wave {
            start: Level::Low,
            edges: vec![
                Edge::Step { t: t1, ramp: Ramp::Clock, to: Level::High },
                Edge::Step { t: t1.tp(1.0), ramp: Ramp::Clock, to: Level::Low },
            ],
        },
    );
    let mut sides = Vec::new();
    for v in assignments(&others) {
        let (y0, y1) = output_levels(cell, input, output, &v)?;
        if y0 == y1 {
            continue;
        }
        let levels = v.iter().map(|(p, x)| (lv(p, 0), b(*x))).collect();
        let win = |i: f64| (t1.tp(i).sc(-0.5), t1.tp(i + 1.0).sc(-0.5));
        let (f0, t0) = win(0.0);
        let (f1, t1w) = win(1.0);
        let mut low = v.clone();
        low.insert(input.to_string(), false);
        let mut high = v.clone();
        high.insert(input.to_string(), true);
        let events = vec![
            Event { related_rise: true, out_rise: Some(y1), from: f0, to: t0, others_rising: others_rising(cell, output, (&low, false), (&high, false))? },
            Event { related_rise: false, out_rise: Some(y0), from: f1, to: t1w, others_rising: others_rising(cell, output, (&high, false), (&low, false))? },
        ];
        sides.push((Side { levels, label: describe(&v) }, events));
    }
    if sides.is_empty() {
        return Err(format!("{}: {output} never follows {input}", cell.name, output = output.name));
    }
    Ok(DelayPlan {
        name: format!("{input}-{}", output.name),
        related: input.to_string(),
        output: output.name.clone(),
        waves,
        level_names: names,
        sides,
        stop: t1.tp(2.0).sc(-0.5),
    })
}

/// A combinational output with the input low and with it high, the other
/// inputs at `others`.
fn output_levels(cell: &CellFn, input: &str, output: &Output, others: &BTreeMap<String, bool>) -> Result<(bool, bool), String> {
    let mut values = others.clone();
    values.insert(input.to_string(), false);
    let low = cell.output_value(output, &values, false)?;
    values.insert(input.to_string(), true);
    let high = cell.output_value(output, &values, false)?;
    Ok((low, high))
}

/// Sense of a combinational arc over its side states.
pub fn comb_sense(cell: &CellFn, input: &str, output: &Output) -> Result<&'static str, String> {
    let others: Vec<String> = cell.inputs.iter().filter(|p| *p != input).cloned().collect();
    let (mut pos, mut neg) = (false, false);
    for v in assignments(&others) {
        let (y0, y1) = output_levels(cell, input, output, &v)?;
        if y1 && !y0 {
            pos = true;
        }
        if y0 && !y1 {
            neg = true;
        }
    }
    Ok(match (pos, neg) {
        (true, false) => "positive_unate",
        (false, true) => "negative_unate",
        (true, true) => "non_unate",
        _ => return Err(format!("{} does not depend on {input}", output.name)),
    })
}

// ---------------------------------------------------------------- constraints

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum ConstraintKind {
    Setup,
    Hold,
    Recovery,
    Removal,
    /// a pulse on the pin away from its resting level and back
    Pulse,
}

/// A side state of a constraint search: levels and the output's expected
/// final level. Where the output already sits there, it must not cross the
/// middle on the way.
#[derive(Clone, Debug)]
pub struct CSide {
    pub side: Side,
    pub expect_high: bool,
    pub steady: bool,
}

#[derive(Clone, Debug)]
pub struct ConstraintPlan {
    pub name: String,
    pub kind: ConstraintKind,
    pub output: String,
    pub waves: BTreeMap<String, Wave>,
    pub level_names: Vec<String>,
    pub sides: Vec<CSide>,
    /// related (clock) edge middle, start of the crossing check, observation time
    pub t_related: Lin,
    pub observe: Lin,
    /// first bracket: must fail at low and pass at high
    pub low: Lin,
    pub high: Lin,
    /// pulse tables index one slew only
    pub one_slew: bool,
}

impl ConstraintPlan {
    /// The deck over the points (constrained slew ns, related slew ns).
    pub fn job(&self, ctx: &Context, job_name: &str, points: &[(f64, f64)]) -> Result<Job, String> {
        let vdd = ctx.vdd();
        let loads = ctx.output_loads(&self.output);
        let mut deck = ctx.header(&format!("constraint {} ({:?})", self.name, self.kind), &self.waves, &self.level_names, &loads, CONSTRAINT_RELTOL, &format!(" trtol={CONSTRAINT_TRTOL}"));
        deck += ".control\n";
        let mut expected = Vec::new();
        let mut trials = 0;
        let out = node(&self.output);
        let k = ctx.k();
        let mut previous: Option<(f64, f64)> = None;
        for (pi, &(slew_d, slew_c)) in points.iter().enumerate() {
            let sd = slew_d * 1e-9 / SLEW_SHARE;
            let sc = slew_c * 1e-9 / SLEW_SHARE;
            let mut params = Params { tp: 0.0, sc, sd, tv: 0.0, cl: LOADS[0] * 1e-12, levels: BTreeMap::new() };
            let low = self.low.eval(&params);
            let high = self.high.eval(&params);
            for tv in [low, high] {
                params.tv = tv;
                for wave in self.waves.values() {
                    wave.check_order(&params).map_err(|e| format!("{} {}: {e}", ctx.cell.name, self.name))?;
                }
            }
            let observe = self.observe.eval(&params);
            let cross_from = self.t_related.eval(&params) - sc / 2.0;
            let stop = observe + 10e-12;
            deck += &format!("* point {pi}: constrained slew {slew_d} ns, related slew {slew_c} ns\n");
            deck += &format!("alterparam sc={sc:e}\nalterparam sd={sd:e}\nalterparam cl={:e}\n", LOADS[0] * 1e-12);
            // a warm bracket around the neighbour's result, with a quarter of
            // the ramps' move either side, since a constraint shifts by about
            // a fifth of it
            let width = match previous {
                Some((psd, psc)) => 0.1e-9 * k + 0.25 * ((sd - psd).abs() + (sc - psc).abs()),
                None => 0.0,
            };
            for (si, cs) in self.sides.iter().enumerate() {
                deck += &format!("* side state {si}: {}\n", cs.side.label);
                for (name, value) in &cs.side.levels {
                    deck += &format!("alterparam {name}={value}\n");
                }
                let trial = |var: &str| -> String {
                    let mut t = format!("alterparam tv=${var}\nreset\n");
                    t += &ctx.tran(stop, sc.min(sd).min(super::spicedeck::FAST_RAMP));
                    t += &format!("meas tran m_qe find v({out}) at={observe:e}\n");
                    let (end_ok, cross) = if cs.expect_high {
                        (format!("(m_qe gt {})", 0.9 * vdd), format!("meas tran m_qx min v({out}) from={cross_from:e} to={observe:e}\n"))
                    } else {
                        (format!("(m_qe lt {})", 0.1 * vdd), format!("meas tran m_qx max v({out}) from={cross_from:e} to={observe:e}\n"))
                    };
                    if cs.steady {
                        t += &cross;
                        let cross_ok = if cs.expect_high { format!("(m_qx gt {})", vdd / 2.0) } else { format!("(m_qx lt {})", vdd / 2.0) };
                        t += &format!("let m_ok = {end_ok} and {cross_ok}\n");
                    } else {
                        t += &format!("let m_ok = {end_ok}\n");
                    }
                    t += "set ok = \"$&m_ok\"\ndestroy all\n";
                    t
                };
                let key = format!("p{pi}.s{si}");
                let warm = previous.map(|_| width);
                deck += &search(&key, &format!("prev_s{si}"), low, high, warm, RESOLUTION * k, &trial);
                trials += 2 + steps_for(high - low, RESOLUTION * k, COLD_STEPS);
                expected.push(key);
            }
            previous = Some((sd, sc));
        }
        deck += "quit\n.endc\n.end\n";
        Ok(Job { name: job_name.to_string(), deck, expected, trials })
    }
}

/// A bisection in the .control language. Larger values of the searched
/// parameter pass. A warm search first tries a bracket of the given half
/// width around the neighbour's result (in the control variable `prev`), and
/// falls back to the cold bracket, whose low end must fail and high end
/// pass. The result is the passing end of the last bracket, written as
/// "R key value"; a bracket that does not hold writes a line that the
/// results reader refuses.
pub fn search(key: &str, prev: &str, low: f64, high: f64, warm: Option<f64>, resolution: f64, trial: &dyn Fn(&str) -> String) -> String {
    let check_ends = |lo: &str, hi: &str| -> String {
        let mut t = format!("set lo = {lo}\nset hi = {hi}\nset tvx = $lo\n");
        t += &trial("tvx");
        t += "set ok_lo = $ok\nset tvx = $hi\n";
        t += &trial("tvx");
        t += "set ok_hi = $ok\nset held = 0\nif ($ok_lo eq 0) and ($ok_hi eq 1)\nset held = 1\nend\n";
        t
    };
    let bisect = |steps: usize| -> String {
        let mut t = format!("repeat {steps}\nlet m_mid = ($lo + $hi) / 2\nset tvx = \"$&m_mid\"\n");
        t += &trial("tvx");
        t += "if $ok eq 1\nset hi = $tvx\nelse\nset lo = $tvx\nend\nend\n";
        t
    };
    let cold = (format!("{low:e}"), format!("{high:e}"));
    let mut out = String::new();
    match warm {
        Some(width) => {
            // keep the warm bracket inside the cold one, whose stimuli are
            // known to be in order
            out += &format!("let m_wl = ${prev} - {width:e}\nlet m_wh = ${prev} + {width:e}\n");
            out += &format!("if m_wl lt {low:e}\nlet m_wl = {low:e}\nend\nif m_wh gt {high:e}\nlet m_wh = {high:e}\nend\n");
            out += "set wlo = \"$&m_wl\"\nset whi = \"$&m_wh\"\n";
            out += &check_ends("$wlo", "$whi");
            out += "if $held eq 1\n";
            out += &bisect(steps_for(2.0 * width, resolution, WARM_STEPS));
            out += "else\n";
            out += &check_ends(&cold.0, &cold.1);
            out += "if $held eq 1\n";
            out += &bisect(steps_for(high - low, resolution, COLD_STEPS));
            out += "end\nend\n";
        }
        None => {
            out += &check_ends(&cold.0, &cold.1);
            out += "if $held eq 1\n";
            out += &bisect(steps_for(high - low, resolution, COLD_STEPS));
            out += "end\n";
        }
    }
    out += &format!("if $held eq 1\necho \"R {key} $hi\" >> results.txt\nset {prev} = $hi\nelse\necho \"bracket of {key} did not hold: low $ok_lo high $ok_hi\" >> results.txt\nend\n");
    out
}

/// Setup or hold of a data pin to the rising clock.
pub fn data_constraint_plan(ctx: &Context, pin: &str, rising: bool, kind: ConstraintKind, output: &Output) -> Result<ConstraintPlan, String> {
    let cell = ctx.cell;
    let flop = cell.flop.as_ref().ok_or("not a flip-flop")?;
    let k = ctx.k();
    let (mut waves, mut names) = flop_start(ctx);
    // the constrained pin moves once more in the trial
    let (t_related, low, high, edge) = match kind {
        ConstraintKind::Setup => {
            let tc = Lin::at(T_START * k + 0.1e-9 + 1.5e-9 * k).sc(0.5).sd(1.0);
            (tc, Lin::at(-1.0e-9 * k).sc(-0.5).sd(-0.5), Lin::at(1.5e-9 * k).sc(0.5).sd(0.5), tc.tv(-1.0))
        }
        ConstraintKind::Hold => {
            let tc = Lin::at(T_START * k + 0.1e-9 + 1.5e-9 * k).sc(0.5).sd(1.0);
            (tc, Lin::at(-1.5e-9 * k).sc(-0.5).sd(-0.5), Lin::at(1.0e-9 * k).sc(0.5).sd(0.5), tc.tv(1.0))
        }
        _ => return Err("not a data constraint".into()),
    };
    let to = if rising { Level::High } else { Level::Low };
    waves.get_mut(pin).ok_or_else(|| format!("{pin} is no data pin"))?.edges.push(Edge::Step { t: edge, ramp: Ramp::Data, to });
    waves.get_mut(&flop.clock).unwrap().edges.push(Edge::Step { t: t_related, ramp: Ramp::Clock, to: Level::High });
    names.sort();
    names.dedup();
    let mut sides = Vec::new();
    // in either present state the output moves when the search passes in
    // one and when it fails in the other
    for (others, iq, before, after) in cell.constraint_states(pin, rising)? {
        let mut data = others.clone();
        data.insert(pin.to_string(), !rising);
        let stored = if kind == ConstraintKind::Setup { after } else { before };
        let expect_high = cell.output_value(output, &BTreeMap::new(), stored)?;
        let start_high = cell.output_value(output, &BTreeMap::new(), iq)?;
        let levels = flop_levels(cell, iq, false, &data)?;
        let label = format!("{} Q={}", describe(&others), b(iq) as i32);
        sides.push(CSide { side: Side { levels, label }, expect_high, steady: start_high == expect_high });
    }
    if sides.is_empty() {
        return Err(format!("{}: {pin} never changes the stored value", cell.name));
    }
    let observe = t_related.sc(0.5).c(1.5e-9 * k);
    Ok(ConstraintPlan {
        name: format!("{}-{pin}-{}", match kind { ConstraintKind::Setup => "setup", _ => "hold" }, if rising { "rise" } else { "fall" }),
        kind,
        output: output.name.clone(),
        waves,
        level_names: names,
        sides,
        t_related,
        observe,
        low,
        high,
        one_slew: false,
    })
}

/// Recovery or removal of the clear's release to the rising clock. Each data
/// vector is tried from two histories: the clear held since time 0 with every
/// input at its trial level, so that the transient starts from the settled
/// operating point, and a clear asserted at T_SET on a stored 1. The settled
/// start needs the earliest release and the recent one the latest, and the
/// table takes the greater over both.
pub fn release_plan(ctx: &Context, kind: ConstraintKind, output: &Output) -> Result<ConstraintPlan, String> {
    let cell = ctx.cell;
    let flop = cell.flop.as_ref().ok_or("not a flip-flop")?;
    let clear = flop.clear.as_ref().ok_or("no clear")?;
    let k = ctx.k();
    let (mut waves, mut names) = flop_start(ctx);
    let tc = Lin::at(T_START * k + 0.1e-9 + 1.5e-9 * k).sc(0.5).sd(1.0);
    let (low, high, edge) = match kind {
        ConstraintKind::Recovery => (Lin::at(-1.0e-9 * k).sc(-0.5).sd(-0.5), Lin::at(1.5e-9 * k).sc(0.5).sd(0.5), tc.tv(-1.0)),
        ConstraintKind::Removal => (Lin::at(-1.5e-9 * k).sc(-0.5).sd(-0.5), Lin::at(1.0e-9 * k).sc(0.5).sd(0.5), tc.tv(1.0)),
        _ => return Err("not a release constraint".into()),
    };
    let (active, inactive) = if clear.active { (Level::High, Level::Low) } else { (Level::Low, Level::High) };
    let history = lv(&clear.pin, 0);
    waves.insert(
        clear.pin.clone(),
        Wave {
            start: active.clone(),
            edges: vec![
                Edge::Step { t: Lin::at(T_CLEAR_OFF * k), ramp: Ramp::Fast, to: Level::Param(history.clone()) },
                Edge::Step { t: Lin::at(T_SET * k), ramp: Ramp::Fast, to: active },
                Edge::Step { t: edge, ramp: Ramp::Data, to: inactive },
            ],
        },
    );
    names.push(history.clone());
    waves.get_mut(&flop.clock).unwrap().edges.push(Edge::Step { t: tc, ramp: Ramp::Clock, to: Level::High });
    let stored = kind == ConstraintKind::Recovery;
    let expect_high = cell.output_value(output, &BTreeMap::new(), stored)?;
    let start_high = cell.output_value(output, &BTreeMap::new(), false)?;
    let mut sides = Vec::new();
    for data in cell.loading(false, true)? {
        // settled: no capture pulse, and every input at its trial level
        let mut levels = flop_levels(cell, false, false, &data)?;
        levels.insert(lv(&flop.clock, 0), 0.0);
        for pin in cell.data_pins() {
            for phase in [0, 1] {
                levels.insert(lv(&pin, phase), b(data[&pin]));
            }
        }
        levels.insert(history.clone(), b(clear.active));
        sides.push(CSide { side: Side { levels, label: format!("{} settled", describe(&data)) }, expect_high, steady: start_high == expect_high });

        // recent: a 1 stored with the clear released, then cleared at T_SET
        let mut levels = flop_levels(cell, true, false, &data)?;
        levels.insert(history.clone(), b(!clear.active));
        sides.push(CSide { side: Side { levels, label: format!("{} cleared from 1", describe(&data)) }, expect_high, steady: start_high == expect_high });
    }
    Ok(ConstraintPlan {
        name: format!("{}-{}", if kind == ConstraintKind::Recovery { "recovery" } else { "removal" }, clear.pin),
        kind,
        output: output.name.clone(),
        waves,
        level_names: names,
        sides,
        t_related: tc,
        observe: tc.sc(0.5).c(1.5e-9 * k),
        low,
        high,
        one_slew: false,
    })
}

/// Minimum pulse width: a high or low clock pulse that must store a new
/// value, or a clear pulse that must clear the cell in either clock phase.
pub fn pulse_plan(ctx: &Context, pin: &str, high_pulse: bool, output: &Output) -> Result<ConstraintPlan, String> {
    let cell = ctx.cell;
    let flop = cell.flop.as_ref().ok_or("not a flip-flop")?;
    let k = ctx.k();
    let (mut waves, names) = flop_start(ctx);
    let tc = Lin::at(T_START * k + 0.2e-9).sc(0.5);
    let to = if high_pulse { Level::High } else { Level::Low };
    waves.get_mut(pin).ok_or_else(|| format!("no pin {pin}"))?.edges.push(Edge::Pulse { t: tc, ramp: Ramp::Clock, to });
    let high = Lin::at(1.5e-9 * k).sc(1.0);
    let observe = tc.plus(high).sc(0.5).c(1.5e-9 * k);
    let mut sides = Vec::new();
    if *pin == flop.clock {
        for iq in [false, true] {
            for data in cell.loading(iq, !iq)? {
                // a low pulse starts from a high clock
                let levels = flop_levels(cell, iq, !high_pulse, &data)?;
                let expect_high = cell.output_value(output, &BTreeMap::new(), !iq)?;
                sides.push(CSide { side: Side { levels, label: format!("{} Q={}", describe(&data), b(iq) as i32) }, expect_high, steady: false });
            }
        }
    } else {
        let clear = flop.clear.as_ref().filter(|c| c.pin == pin).ok_or_else(|| format!("{pin} is neither clock nor clear"))?;
        if high_pulse != clear.active {
            return Err(format!("a pulse of {pin} must go to its active level"));
        }
        let keep = cell.loading(true, true)?.into_iter().next().ok_or("no vector keeps 1")?;
        for clock_high in [false, true] {
            let levels = flop_levels(cell, true, clock_high, &keep)?;
            let expect_high = cell.output_value(output, &BTreeMap::new(), false)?;
            sides.push(CSide { side: Side { levels, label: format!("{}={}", flop.clock, b(clock_high) as i32) }, expect_high, steady: false });
        }
    }
    Ok(ConstraintPlan {
        name: format!("pulse-{pin}-{}", if high_pulse { "high" } else { "low" }),
        kind: ConstraintKind::Pulse,
        output: output.name.clone(),
        waves,
        level_names: names,
        sides,
        t_related: tc,
        observe,
        low: Lin::at(1e-12),
        high,
        one_slew: true,
    })
}

// ---------------------------------------------------------------- pins and leakage

/// One input toggled alone: the other inputs, the stored value, and whether
/// the toggle moves no output.
#[derive(Clone, Debug)]
pub struct PinState {
    pub pin: String,
    pub others: BTreeMap<String, bool>,
    pub iq: bool,
    pub quiet: bool,
}

impl PinState {
    pub fn label(&self) -> String {
        format!("{} Q={}", describe(&self.others), b(self.iq) as i32)
    }
}

/// Every state in which toggling the pin moves no output and, in a
/// flip-flop, stores nothing new. A pin without such a state gets the first
/// state, marked as not quiet.
pub fn pin_states(cell: &CellFn, pin: &str) -> Result<Vec<PinState>, String> {
    let others: Vec<String> = cell.inputs.iter().filter(|p| *p != pin).cloned().collect();
    let mut quiet = Vec::new();
    let mut first = None;
    for v in assignments(&others) {
        for iq in [false, true] {
            if cell.flop.is_none() && iq {
                continue;
            }
            let mut lo = v.clone();
            lo.insert(pin.to_string(), false);
            let mut hi = v.clone();
            hi.insert(pin.to_string(), true);
            let mut moves = false;
            for o in &cell.outputs {
                if cell.output_value(o, &lo, iq)? != cell.output_value(o, &hi, iq)? {
                    moves = true;
                }
            }
            if let Some(f) = &cell.flop {
                // a held clear allows state 0 alone, and a preset is never held
                let clear_held = f.clear.as_ref().map(|c| c.pin != pin && v[&c.pin] == c.active).unwrap_or(false);
                let preset_held = f.preset.as_ref().map(|p| p.pin != pin && v[&p.pin] == p.active).unwrap_or(false);
                if clear_held && iq || preset_held {
                    continue;
                }
                if *pin == f.clock {
                    let data: BTreeMap<String, bool> = v.iter().filter(|(p, _)| cell.data_pins().contains(p)).map(|(p, x)| (p.clone(), *x)).collect();
                    moves |= !clear_held && cell.next_state(&data, iq)? != iq;
                } else if f.clear.as_ref().map(|c| c.pin == pin).unwrap_or(false) {
                    moves |= iq;
                } else if f.preset.as_ref().map(|p| p.pin == pin).unwrap_or(false) {
                    moves = true;
                }
            }
            let state = PinState { pin: pin.to_string(), others: v.clone(), iq, quiet: !moves };
            if first.is_none() {
                first = Some(PinState { quiet: false, ..state.clone() });
            }
            if !moves {
                quiet.push(state);
            }
        }
    }
    if quiet.is_empty() {
        return Ok(vec![first.ok_or_else(|| format!("{}: no state for pin {pin}", cell.name))?]);
    }
    Ok(quiet)
}

/// Capacitance and energy of inputs toggled alone, one trial for each state
/// and slew. Results are keyed t{state}.s{slew}.e{edge}.
pub fn pins_job(ctx: &Context, name: &str, states: &[PinState], slews: &[f64]) -> Result<Job, String> {
    let cell = ctx.cell;
    let k = ctx.k();
    let mut expected = Vec::new();
    let mut trials = 0;
    // every pin pulses to its own level parameter, which equals its resting
    // level for all pins but the one being measured
    let t1 = Lin::at(if cell.flop.is_some() { T_START * k } else { 0.3e-9 } + 0.2e-9).sd(0.5);
    let mut waves = BTreeMap::new();
    let mut names = Vec::new();
    let (base_waves, base_names) = if cell.flop.is_some() { flop_start(ctx) } else { (BTreeMap::new(), vec![]) };
    for pin in &cell.inputs {
        let mut w = base_waves.get(pin).cloned().unwrap_or_else(|| Wave::steady(Level::Param(lv(pin, 2))));
        let rest = match base_waves.get(pin) {
            Some(_) if cell.data_pins().contains(pin) => Level::Param(lv(pin, 2)),
            Some(_) => {
                let f = cell.flop.as_ref().unwrap();
                if f.clock == *pin {
                    Level::Param(lv(pin, 1))
                } else {
                    Level::Param(lv(pin, 9))
                }
            }
            None => Level::Param(lv(pin, 2)),
        };
        if let Level::Param(n) = &rest {
            names.push(n.clone());
        }
        let pulse = Level::Param(lv(pin, 8));
        names.push(lv(pin, 8));
        // the clear moves to its resting level at the start, then pulses
        if cell.flop.as_ref().map(|f| f.clear.as_ref().map(|c| c.pin == *pin).unwrap_or(false)).unwrap_or(false) {
            w.edges.push(Edge::Step { t: Lin::at(T_SET * k), ramp: Ramp::Fast, to: rest.clone() });
        }
        w.edges.push(Edge::Step { t: t1, ramp: Ramp::Data, to: pulse.clone() });
        w.edges.push(Edge::Step { t: t1.tp(1.0), ramp: Ramp::Data, to: rest });
        waves.insert(pin.clone(), w);
    }
    names.extend(base_names);
    names.sort();
    names.dedup();
    let loads: BTreeMap<String, String> = cell.outputs.iter().map(|o| (o.name.clone(), "{cl}".to_string())).collect();
    let mut text = ctx.header(name, &waves, &names, &loads, DELAY_RELTOL, "");
    text += ".control\n";
    for (ti, state) in states.iter().enumerate() {
        let pin = &state.pin;
        let others = &state.others;
        // levels: the pin rests low and pulses high
        let mut levels: BTreeMap<String, f64> = BTreeMap::new();
        if let Some(f) = &cell.flop {
            let data: BTreeMap<String, bool> = cell.data_pins().iter().map(|p| (p.clone(), if p == pin { false } else { others[p] })).collect();
            let clock_high = if *pin == f.clock { false } else { others[&f.clock] };
            levels.extend(flop_levels(cell, state.iq, clock_high, &data)?);
            if let Some(c) = &f.clear {
                if c.pin != *pin {
                    levels.insert(lv(&c.pin, 9), b(others[&c.pin]));
                } else {
                    levels.insert(lv(&c.pin, 9), 0.0);
                }
            }
        } else {
            for p in &cell.inputs {
                levels.insert(lv(p, 2), if p == pin { 0.0 } else { b(others[p]) });
            }
        }
        for p in &cell.inputs {
            levels.insert(lv(p, 8), if p == pin { 1.0 } else { levels.get(&rest_name(cell, p)).copied().unwrap_or(0.0) });
        }
        text += &format!("* state {ti}: pin {pin}, {}\n", state.label());
        for (name, value) in &levels {
            text += &format!("alterparam {name}={value}\n");
        }
        for (si, &slew) in slews.iter().enumerate() {
            let sd = slew * 1e-9 / SLEW_SHARE;
            let tp = ctx.pin_phase(sd);
            let params = Params { tp, sc: sd, sd, tv: 0.0, cl: LOADS[0] * 1e-12, levels: BTreeMap::new() };
            for wave in waves.values() {
                wave.check_order(&params).map_err(|e| format!("{} {name}: {e}", cell.name))?;
            }
            text += &format!("alterparam tp={tp:e}\nalterparam sd={sd:e}\nalterparam sc={sd:e}\nalterparam cl={:e}\nreset\n", LOADS[0] * 1e-12);
            text += &ctx.tran(t1.tp(2.0).sd(-0.5).eval(&params), sd.min(super::spicedeck::FAST_RAMP));
            trials += 1;
            for (ei, i) in [0.0, 1.0].iter().enumerate() {
                let from = t1.tp(*i).sd(-0.5).eval(&params);
                let to = t1.tp(i + 1.0).sd(-0.5).eval(&params);
                let tail = to - 0.15 * (to - from);
                let key = format!("t{ti}.s{si}.e{ei}");
                text += &format!("meas tran m_c_{ei} integ i(v{}) from={from:e} to={to:e}\n", node(pin));
                text += &format!("meas tran m_q_{ei} integ i(vvdd) from={from:e} to={to:e}\n");
                text += &format!("meas tran m_l_{ei} avg i(vvdd) from={tail:e} to={to:e}\n");
                for m in ["c", "q", "l"] {
                    text += &format!("echo \"R {key}.{m} $&m_{m}_{ei}\" >> results.txt\n");
                    expected.push(format!("{key}.{m}"));
                }
            }
            text += "destroy all\n";
        }
    }
    text += "quit\n.endc\n.end\n";
    Ok(Job { name: name.to_string(), deck: text, expected, trials })
}

fn rest_name(cell: &CellFn, pin: &str) -> String {
    match &cell.flop {
        Some(f) if f.clock == pin => lv(pin, 1),
        Some(f) if f.clear.as_ref().map(|c| c.pin == pin).unwrap_or(false) => lv(pin, 9),
        _ => lv(pin, 2),
    }
}

/// One leakage state: inputs, and the state for a flip-flop.
#[derive(Clone, Debug)]
pub struct LeakState {
    pub inputs: BTreeMap<String, bool>,
    pub iq: bool,
}

pub fn leak_states(cell: &CellFn) -> Vec<LeakState> {
    let mut out = Vec::new();
    for v in assignments(&cell.inputs) {
        match &cell.flop {
            None => out.push(LeakState { inputs: v, iq: false }),
            Some(f) => {
                let cleared = f.clear.as_ref().map(|c| v[&c.pin] == c.active).unwrap_or(false);
                out.push(LeakState { inputs: v.clone(), iq: false });
                if !cleared {
                    out.push(LeakState { inputs: v, iq: true });
                }
            }
        }
    }
    out
}

/// The `when` of a leakage state, over the inputs and the first output.
pub fn leak_when(cell: &CellFn, state: &LeakState) -> Result<String, String> {
    let mut names = cell.inputs.clone();
    let mut values = state.inputs.clone();
    if cell.flop.is_some() {
        let o = &cell.outputs[0];
        names.push(o.name.clone());
        values.insert(o.name.clone(), cell.output_value(o, &state.inputs, state.iq)?);
    }
    Ok(when_string(&names, &values))
}

/// Each leakage state set up by a transient, whose last node voltages a
/// second run takes as node sets of an operating point.
pub fn leakage_settle_job(ctx: &Context) -> Result<Job, String> {
    let cell = ctx.cell;
    let k = ctx.k();
    let (mut waves, mut names) = if cell.flop.is_some() { flop_start(ctx) } else { (BTreeMap::new(), vec![]) };
    for pin in &cell.inputs {
        let level = Level::Param(lv(pin, 9));
        names.push(lv(pin, 9));
        match waves.get_mut(pin) {
            Some(w) => w.edges.push(Edge::Step { t: Lin::at(T_START * k), ramp: Ramp::Fast, to: level }),
            None => {
                waves.insert(pin.clone(), Wave::steady(level));
            }
        }
    }
    names.sort();
    names.dedup();
    let loads: BTreeMap<String, String> = cell.outputs.iter().map(|o| (o.name.clone(), "1f".to_string())).collect();
    let mut deck = ctx.header("leakage states", &waves, &names, &loads, DELAY_RELTOL, "");
    deck += ".control\n";
    let start = if cell.flop.is_some() { T_START * k } else { 0.0 };
    let stop = start + 3.0e-9;
    let mut expected = Vec::new();
    let states = leak_states(cell);
    let nodes = settle_nodes(ctx);
    for (i, state) in states.iter().enumerate() {
        deck += &format!("* state {i}: {}\n", leak_when(cell, state)?);
        let mut levels = BTreeMap::new();
        if let Some(f) = &cell.flop {
            // reach the state with the clear released, then set the inputs
            let data: BTreeMap<String, bool> = cell.data_pins().iter().map(|p| (p.clone(), state.inputs[p])).collect();
            levels.extend(flop_levels(cell, state.iq, state.inputs[&f.clock], &data)?);
        }
        for pin in &cell.inputs {
            levels.insert(lv(pin, 9), b(state.inputs[pin]));
        }
        for (name, value) in &levels {
            deck += &format!("alterparam {name}={value}\n");
        }
        deck += "reset\n";
        deck += &format!("tran 1e-11 {stop:e} 0 1e-10\n");
        for (ni, n) in nodes.iter().enumerate() {
            deck += &format!("let m_v{ni} = v({n})\nlet m_e{ni} = m_v{ni}[length(m_v{ni})-1]\necho \"R s{i}.{n} $&m_e{ni}\" >> results.txt\n");
            expected.push(format!("s{i}.{n}"));
        }
        deck += "destroy all\n";
    }
    deck += "quit\n.endc\n.end\n";
    Ok(Job { name: "leakage-states".into(), deck, expected, trials: states.len() })
}

/// Nodes whose settled voltage the operating point starts from: the
/// outputs and every inner node of the netlist.
pub fn settle_nodes(ctx: &Context) -> Vec<String> {
    let mut out: Vec<String> = ctx.cell.outputs.iter().map(|o| node(&o.name)).collect();
    for n in crate::spicedeck::inner_nodes(ctx.netlist) {
        out.push(format!("xdut.{}", n.to_ascii_lowercase()));
    }
    out
}

/// Power from every source of each state at its operating point, with
/// every state an instance of its own and its settled node voltages as node
/// sets.
pub fn leakage_job(ctx: &Context, settled: &BTreeMap<String, f64>) -> Result<Job, String> {
    let cell = ctx.cell;
    let c = ctx.corner;
    let mut deck = format!("* {} leakage at {}, written by iterflop char\n", cell.name, c.name);
    deck += &ctx.models;
    deck += &format!(".temp {}\n.param vdd={}\n.include {}\n", c.temp, c.vdd, ctx.netlist_path);
    let ports: Vec<String> = ctx
        .netlist
        .ports
        .iter()
        .map(|p| match p.to_ascii_uppercase().as_str() {
            "VDD" | "VPWR" => "vdd".to_string(),
            "VSS" | "VGND" => "vss".to_string(),
            _ => node(p),
        })
        .collect();
    let states = leak_states(cell);
    let nodes = settle_nodes(ctx);
    let mut control = String::from(".control\nop\n");
    let mut expected = Vec::new();
    for (i, state) in states.iter().enumerate() {
        deck += &format!("* state {i}: {}\n.subckt state{i}\nxdut {} {}\nvvdd vdd 0 {{vdd}}\nvvss vss 0 0\n", leak_when(cell, state)?, ports.join(" "), cell.name);
        let mut power = format!("let m_p{i} = -{}*i(v.x{i}.vvdd)", c.vdd);
        for pin in &cell.inputs {
            let v = if state.inputs[pin] { c.vdd } else { 0.0 };
            deck += &format!("v{n} {n} 0 {v}\n", n = node(pin));
            if v != 0.0 {
                power += &format!(" - {v}*i(v.x{i}.v{})", node(pin));
            }
        }
        for o in &cell.outputs {
            deck += &format!("cload_{n} {n} 0 1f\n", n = node(&o.name));
        }
        deck += &format!(".ends\nx{i} state{i}\n");
        for n in &nodes {
            let key = format!("s{i}.{n}");
            let v = settled.get(&key).ok_or_else(|| format!("leakage: no settled voltage {key}"))?;
            deck += &format!(".nodeset v(x{i}.{n})={v}\n");
        }
        control += &format!("{power}\necho \"R s{i} $&m_p{i}\" >> results.txt\n");
        expected.push(format!("s{i}"));
    }
    deck += ".option klu gmin=1e-15 abstol=1e-15 vntol=1e-7 itl1=1000\n";
    deck += &control;
    deck += "quit\n.endc\n.end\n";
    Ok(Job { name: "leakage".into(), deck, expected, trials: 1 })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// RC stage of 10 kOhm and 10 fF whose input ramp of full length tr has
    /// its middle tv before the observation at 2 ns; a trial passes when the
    /// output is above half supply there.
    fn rc_deck(searches: &str) -> String {
        let mut deck = String::from("* rc stage\n.param tv=0 tr=10p\n");
        deck += "vin in 0 pwl(0 0 {2n-tv-tr/2} 0 {2n-tv+tr/2} 1.2)\nr1 in out 10k\nc1 out 0 10f\n";
        deck += ".option reltol=1e-4\n.control\n";
        deck += searches;
        deck += "quit\n.endc\n.end\n";
        deck
    }

    fn rc_trial(var: &str) -> String {
        format!("alterparam tv=${var}\nreset\ntran 0.1p 2.1n\nmeas tran m_qe find v(out) at=2n\nlet m_ok = (m_qe gt 0.6)\nset ok = \"$&m_ok\"\ndestroy all\n")
    }

    fn rc_dir(name: &str) -> std::path::PathBuf {
        std::env::temp_dir().join(format!("iterflop-{name}-{}", std::process::id()))
    }

    #[test]
    fn bisection_finds_the_switching_time_of_an_rc_stage() {
        // the output crosses half supply RC ln(2 RC (e^(tr/RC) - 1) / tr)
        // after the ramp starts (for a crossing after the ramp's end), so the
        // boundary lies half a ramp earlier
        let rc = 100e-12;
        let hand = |tr: f64| rc * (2.0 * rc * ((tr / rc).exp() - 1.0) / tr).ln() - tr / 2.0;
        let mut searches = String::from("alterparam tr=10p\n");
        searches += &search("fast", "prev", 0.0, 200e-12, None, 0.2e-12, &rc_trial);
        searches += "alterparam tr=150p\n";
        searches += &search("slow", "prev", 0.0, 200e-12, Some(30e-12), 0.2e-12, &rc_trial);
        let dir = rc_dir("rc-search");
        let results = crate::spicedeck::run(&dir, &rc_deck(&searches), "", &["fast".into(), "slow".into()]).unwrap();
        println!("rc search: {:.2} ps against {:.2} ps by hand, {:.2} ps against {:.2} ps", results["fast"] * 1e12, hand(10e-12) * 1e12, results["slow"] * 1e12, hand(150e-12) * 1e12);
        // 69.36 ps and 78.52 ps by hand; the passing end lies within one step above
        assert!((results["fast"] - hand(10e-12)).abs() < 0.5e-12);
        assert!((results["slow"] - hand(150e-12)).abs() < 0.5e-12);
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn steps_follow_the_bracket() {
        // 4.35 ns to 1 ps needs 13 halvings, and a narrow bracket keeps the least
        assert_eq!(steps_for(4.35e-9, 1e-12, WARM_STEPS), 13);
        assert_eq!(steps_for(40e-12, 1e-12, WARM_STEPS), WARM_STEPS);
        assert_eq!(steps_for(1.0, 1e-12, WARM_STEPS), MOST_STEPS);
    }

    #[test]
    fn warm_bracket_that_misses_falls_back() {
        // the boundary moves by 9 ps between the two ramps, past a warm
        // bracket of 0.1 ps either side, so the second search starts cold
        let rc = 100e-12;
        let hand = |tr: f64| rc * (2.0 * rc * ((tr / rc).exp() - 1.0) / tr).ln() - tr / 2.0;
        let mut searches = String::from("alterparam tr=10p\n");
        searches += &search("fast", "prev", 0.0, 200e-12, None, 0.2e-12, &rc_trial);
        searches += "alterparam tr=150p\n";
        searches += &search("slow", "prev", 0.0, 200e-12, Some(0.1e-12), 0.2e-12, &rc_trial);
        let dir = rc_dir("rc-fallback");
        let results = crate::spicedeck::run(&dir, &rc_deck(&searches), "", &["fast".into(), "slow".into()]).unwrap();
        println!("rc fall-back: {:.2} ps against {:.2} ps by hand", results["slow"] * 1e12, hand(150e-12) * 1e12);
        assert!((results["slow"] - hand(150e-12)).abs() < 0.5e-12);
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn bracket_that_does_not_hold_fails() {
        // both ends pass, so no boundary lies between them
        let searches = search("late", "prev", 150e-12, 200e-12, None, 0.2e-12, &rc_trial);
        let dir = rc_dir("rc-bracket");
        let result = crate::spicedeck::run(&dir, &rc_deck(&searches), "", &["late".into()]);
        assert!(result.is_err(), "{result:?}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn failed_measure_fails_the_run() {
        // the output never reaches 2 V
        let searches = "tran 0.1p 2n\nmeas tran m_t when v(out)=2 rise=1\necho \"R t $&m_t\" >> results.txt\n";
        let dir = rc_dir("rc-measure");
        let result = crate::spicedeck::run(&dir, &rc_deck(searches), "", &["t".into()]);
        assert!(result.is_err(), "{result:?}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn worst_is_the_greatest_in_either_order() {
        assert_eq!(worst(&[2.0, 1.0]).unwrap(), 2.0);
        assert_eq!(worst(&[1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(worst(&[-3.0, -1.0]).unwrap(), -1.0);
        assert!(worst(&[]).is_err());
    }

    fn enable_flop(outputs: &[(&str, &str)]) -> CellFn {
        CellFn::build(
            "t",
            1.0,
            vec!["CLK".into(), "D".into(), "DE".into(), "RESET_B".into()],
            outputs.iter().map(|(n, f)| (n.to_string(), f.to_string())).collect(),
            Some(("CLK".into(), "(D&DE)|(IQ&!DE)".into(), Some("!RESET_B".into()), None)),
        )
        .unwrap()
    }

    #[test]
    fn pin_states_of_an_enable_flop() {
        let cell = enable_flop(&[("Q", "IQ")]);
        // D moves nothing without an edge: 16 states less the 4 with the
        // clear held and state 1
        let d = pin_states(&cell, "D").unwrap();
        assert_eq!(d.len(), 12);
        assert!(d.iter().all(|s| s.quiet));
        assert!(d.iter().any(|s| s.others["CLK"] && s.others["DE"] && s.others["RESET_B"]));
        // a clock edge must store the present state: 7 states of state 0
        // (not D = DE = 1 with the clear released) and 3 of state 1
        let clock = pin_states(&cell, "CLK").unwrap();
        assert_eq!(clock.len(), 10);
        assert!(!clock.iter().any(|s| !s.iq && s.others["D"] && s.others["DE"] && s.others["RESET_B"]));
        assert!(!clock.iter().any(|s| s.iq && !s.others["D"] && s.others["DE"]));
        // the clear may toggle in state 0 alone
        let clear = pin_states(&cell, "RESET_B").unwrap();
        assert_eq!(clear.len(), 8);
        assert!(clear.iter().all(|s| !s.iq));
    }

    #[test]
    fn complementary_output_rises_when_the_state_falls() {
        let cell = enable_flop(&[("Q", "IQ"), ("Q_N", "IQN")]);
        let none = BTreeMap::new();
        let q = &cell.outputs[0];
        let q_n = &cell.outputs[1];
        assert_eq!(others_rising(&cell, q, (&none, true), (&none, false)).unwrap(), 1);
        assert_eq!(others_rising(&cell, q, (&none, false), (&none, true)).unwrap(), 0);
        assert_eq!(others_rising(&cell, q_n, (&none, false), (&none, true)).unwrap(), 1);
        assert_eq!(others_rising(&cell, q_n, (&none, true), (&none, false)).unwrap(), 0);
    }

    #[test]
    fn constraint_options_hold_a_slow_boundary() {
        // hold of D rising of the kit's sg13g2_dfrbpq_1 schematic at 2.5074 ns
        // data and clock slews, where the step grows longest
        let corner = Corner::read(std::path::Path::new("signoff/iterflop.limits.toml"), "typ_1p20V_25C").unwrap();
        let kit = crate::spicedeck::kit_ngspice().unwrap();
        let lib = crate::liberty::read(&crate::cellfn::kit_liberty(&corner.name).unwrap()).unwrap();
        let cell = CellFn::from_liberty(&lib, "sg13g2_dfrbpq_1").unwrap();
        let spice = kit.join("../../libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice");
        let netlist = crate::spicedeck::read_netlist(&spice, &cell.name).unwrap();
        let dir = rc_dir("step");
        std::fs::create_dir_all(&dir).unwrap();
        let netlist_path = dir.join("netlist.spice");
        std::fs::write(&netlist_path, &netlist.text).unwrap();
        let ctx = Context { cell: &cell, corner: &corner, netlist: &netlist, netlist_path: netlist_path.display().to_string(), models: corner.model_lines(&kit) };
        let plan = data_constraint_plan(&ctx, "D", true, ConstraintKind::Hold, &cell.outputs[0]).unwrap();
        let job = plan.job(&ctx, "hold", &[(CONSTRAINT_SLEWS[1], CONSTRAINT_SLEWS[1])]).unwrap();

        // run the characteriser's deck, the former options and those with a
        // 3 ps step as the reference (2 ps stopped on a step too small)
        let former = job.deck.replace(&format!(" trtol={CONSTRAINT_TRTOL}"), "");
        let reference = former.replace(" 0 5e-11\n", " 0 3e-12\n");
        assert!(reference != former && former != job.deck, "the deck's step or options were not found");
        let init = crate::spicedeck::spiceinit(&kit);
        let runs: Vec<_> = [("chosen", job.deck.clone()), ("reference", reference), ("former", former)]
            .into_iter()
            .map(|(name, deck)| {
                let (dir, init, expected) = (dir.join(name), init.clone(), job.expected.clone());
                std::thread::spawn(move || {
                    let results = crate::spicedeck::run(&dir, &deck, &init, &expected).unwrap();
                    worst(&results.values().copied().collect::<Vec<_>>()).unwrap()
                })
            })
            .collect();
        let values: Vec<f64> = runs.into_iter().map(|r| r.join().unwrap()).collect();
        println!("hold of D rising: {:.2} ps chosen, {:.2} ps with a 3 ps step, {:.2} ps with the former options", values[0] * 1e12, values[1] * 1e12, values[2] * 1e12);
        // 0.0 ps and 7.9 ps from the reference when first measured
        assert!((values[0] - values[1]).abs() <= RESOLUTION, "chosen options miss the reference");
        assert!((values[2] - values[1]).abs() > RESOLUTION, "the former options no longer miss, so this case shows nothing");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn energy_less_leakage_and_load() {
        // 30 fC from 1.2 V, 100 nA of leakage over 1 ns (0.1 fC), 10 fF charged
        let e = event_energy(-30e-15, -100e-9, 0.0, 1e-9, 1.2, 10e-15, Some(true), 0);
        let hand = 1.2 * (30e-15 - 0.1e-15) - 10e-15 * 1.44;
        assert!((e - hand).abs() < 1e-20, "{e} {hand}");
        // a falling output keeps the load's charge out of the supply
        let e = event_energy(-30e-15, 0.0, 0.0, 1e-9, 1.2, 10e-15, Some(false), 0);
        assert!((e - 36e-15).abs() < 1e-20);
        // a complementary output that rises charges its own 1 fF, which a power
        // tool counts on that net: 36 fJ less 1.44 fJ
        let e = event_energy(-30e-15, 0.0, 0.0, 1e-9, 1.2, 10e-15, Some(false), 1);
        assert!((e - 34.56e-15).abs() < 1e-20, "{e}");
    }
}
