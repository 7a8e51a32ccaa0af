// ngspice decks of the characteriser: corners, netlists, stimuli and runs

use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// A corner of the locked limits file.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub res: String,
    pub cap: String,
}

#[derive(Deserialize)]
struct LimitsCorner {
    name: String,
    process: String,
    vdd: f64,
    temp: f64,
    res: Option<String>,
    cap: Option<String>,
}

#[derive(Deserialize)]
struct Limits {
    corner: Vec<LimitsCorner>,
}

impl Corner {
    /// Read a corner by name from the limits file.
    pub fn read(limits: &Path, name: &str) -> Result<Corner, String> {
        let text = std::fs::read_to_string(limits).map_err(|e| format!("cannot read {}: {e}", limits.display()))?;
        let parsed: Limits = toml::from_str(&text).map_err(|e| format!("{}: {e}", limits.display()))?;
        let names: Vec<String> = parsed.corner.iter().map(|c| c.name.clone()).collect();
        let c = parsed
            .corner
            .into_iter()
            .find(|c| c.name == name)
            .ok_or_else(|| format!("corner {name} is not in {} (it has {})", limits.display(), names.join(", ")))?;
        for (what, value) in [("res", &c.res), ("cap", &c.cap)] {
            if let Some(v) = value {
                if !["typ", "wcs", "bcs"].contains(&v.as_str()) {
                    return Err(format!("corner {name}: {what} must be typ, wcs or bcs, not {v}"));
                }
            }
        }
        if !["tt", "ss", "ff", "sf", "fs"].contains(&c.process.as_str()) {
            return Err(format!("corner {name}: unknown process {}", c.process));
        }
        Ok(Corner {
            name: c.name,
            process: c.process,
            vdd: c.vdd,
            temp: c.temp,
            res: c.res.unwrap_or_else(|| "typ".into()),
            cap: c.cap.unwrap_or_else(|| "typ".into()),
        })
    }

    /// The model library lines of the kit for this corner.
    pub fn model_lines(&self, kit_ngspice: &Path) -> String {
        let models = kit_ngspice.join("models");
        let m = |file: &str, section: String| format!(".lib {} {section}\n", models.join(file).display());
        let diode = match self.process.as_str() {
            "tt" | "ss" | "ff" => format!("dio_{}", self.process),
            _ => "dio_tt".to_string(),
        };
        let mut out = String::new();
        out += &m("cornerMOSlv.lib", format!("mos_{}", self.process));
        out += &m("cornerMOShv.lib", format!("mos_{}", self.process));
        out += &m("cornerRES.lib", format!("res_{}", self.res));
        out += &m("cornerCAP.lib", format!("cap_{}", self.cap));
        out += &m("cornerHBT.lib", "hbt_typ".into());
        out += &m("cornerDIO.lib", diode);
        out
    }

    /// A factor on waiting times, so that the slow corner gets longer windows.
    pub fn wait_factor(&self) -> f64 {
        if self.process == "ss" || self.vdd < 1.15 || self.temp > 85.0 {
            2.0
        } else {
            1.0
        }
    }
}

/// The kit's ngspice folder.
pub fn kit_ngspice() -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let path = PathBuf::from(root).join(crate::kit::KIT).join("libs.tech/ngspice");
    for file in ["models/cornerMOSlv.lib", "osdi/psp103.osdi"] {
        if !path.join(file).is_file() {
            return Err(format!("the kit has no {}", path.join(file).display()));
        }
    }
    Ok(path)
}

/// The start-up file of every run: one thread, and the kit's compiled models.
pub fn spiceinit(kit_ngspice: &Path) -> String {
    let mut out = String::from("* ngspice start-up file written by iterflop char\nset num_threads=1\nset ng_nomodcheck\n");
    for model in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"] {
        out += &format!("osdi {}\n", kit_ngspice.join("osdi").join(model).display());
    }
    out
}

/// A netlist ready to include: the subcircuit's text and its port order.
#[derive(Clone, Debug)]
pub struct Netlist {
    pub text: String,
    pub ports: Vec<String>,
}

/// Read a netlist of one subcircuit. A CDL schematic (.cdl) has its MOS lines
/// turned into subcircuit calls, which the kit's models need.
pub fn read_netlist(path: &Path, cell: &str) -> Result<Netlist, String> {
    let raw = std::fs::read_to_string(path).map_err(|e| format!("cannot read netlist {}: {e}", path.display()))?;
    let cdl = path.extension().and_then(|e| e.to_str()) == Some("cdl");
    // join continuation lines
    let mut lines: Vec<String> = Vec::new();
    for line in raw.lines() {
        if let Some(rest) = line.strip_prefix('+') {
            match lines.last_mut() {
                Some(last) => {
                    last.push(' ');
                    last.push_str(rest.trim());
                }
                None => return Err(format!("{}: continuation on the first line", path.display())),
            }
        } else {
            lines.push(line.to_string());
        }
    }
    // keep the cell's own subcircuit alone, so that a library's netlist
    // does not slow every reset
    let mut ports = None;
    let mut text = String::new();
    let mut inside = false;
    for line in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let Some(first) = words.first() {
            if first.eq_ignore_ascii_case(".subckt") {
                if words.get(1).map(|n| n.eq_ignore_ascii_case(cell)) == Some(true) {
                    if ports.is_some() {
                        return Err(format!("{}: subcircuit {cell} is defined twice", path.display()));
                    }
                    ports = Some(words[2..].iter().filter(|w| !w.contains('=')).map(|w| w.to_string()).collect::<Vec<_>>());
                    inside = true;
                }
            }
            if !inside {
                continue;
            }
            if first.eq_ignore_ascii_case(".ends") {
                inside = false;
                text += line;
                text.push('\n');
                continue;
            }
            if cdl && (first.starts_with('M') || first.starts_with('m')) {
                text += &format!("X{}\n", &line[1..]);
                continue;
            }
            if cdl && first.starts_with("*.") {
                continue;
            }
        }
        text += line;
        text.push('\n');
    }
    let ports = ports.ok_or_else(|| format!("{} has no subcircuit {cell}", path.display()))?;
    if ports.is_empty() {
        return Err(format!("{}: subcircuit {cell} has no ports", path.display()));
    }
    Ok(Netlist { text, ports })
}

/// Inner nodes of a netlist: every node of its device and element lines
/// that is not a port.
pub fn inner_nodes(netlist: &Netlist) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    let ports: Vec<String> = netlist.ports.iter().map(|p| p.to_ascii_lowercase()).collect();
    for line in netlist.text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let lead = first.chars().next().unwrap_or('*').to_ascii_lowercase();
        let nodes: Vec<&str> = match lead {
            // a subcircuit call: nodes up to the last word before the parameters
            'x' => {
                let plain: Vec<&str> = words[1..].iter().take_while(|w| !w.contains('=')).copied().collect();
                if plain.len() < 2 {
                    continue;
                }
                plain[..plain.len() - 1].to_vec()
            }
            'c' | 'r' => words.iter().skip(1).take(2).copied().collect(),
            _ => continue,
        };
        for n in nodes {
            let lower = n.to_ascii_lowercase();
            if lower != "0" && !ports.contains(&lower) && !out.contains(&lower) {
                out.push(lower);
            }
        }
    }
    out
}

/// A time that is linear in the deck's parameters: phase tp, related-pin
/// ramp sc, constrained-pin ramp sd and the searched offset tv.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Lin {
    pub c: f64,
    pub tp: f64,
    pub sc: f64,
    pub sd: f64,
    pub tv: f64,
}

/// Full ramp of the housekeeping edges that no table indexes (s).
pub const FAST_RAMP: f64 = 50e-12;

/// Share of a straight ramp between the Liberty slew thresholds (20% to 80%).
pub const SLEW_SHARE: f64 = 0.6;

impl Lin {
    pub fn at(c: f64) -> Lin {
        Lin { c, ..Default::default() }
    }

    pub fn plus(self, other: Lin) -> Lin {
        Lin { c: self.c + other.c, tp: self.tp + other.tp, sc: self.sc + other.sc, sd: self.sd + other.sd, tv: self.tv + other.tv }
    }

    pub fn c(self, v: f64) -> Lin {
        Lin { c: self.c + v, ..self }
    }
    pub fn tp(self, v: f64) -> Lin {
        Lin { tp: self.tp + v, ..self }
    }
    pub fn sc(self, v: f64) -> Lin {
        Lin { sc: self.sc + v, ..self }
    }
    pub fn sd(self, v: f64) -> Lin {
        Lin { sd: self.sd + v, ..self }
    }
    pub fn tv(self, v: f64) -> Lin {
        Lin { tv: self.tv + v, ..self }
    }

    pub fn eval(&self, p: &Params) -> f64 {
        self.c + self.tp * p.tp + self.sc * p.sc + self.sd * p.sd + self.tv * p.tv
    }

    pub fn expr(&self) -> String {
        let mut out = format!("{:e}", self.c);
        for (k, name) in [(self.tp, "tp"), (self.sc, "sc"), (self.sd, "sd"), (self.tv, "tv")] {
            if k != 0.0 {
                out += &format!("+({k})*{name}");
            }
        }
        out
    }
}

/// Values of the deck's parameters at one trial.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Params {
    pub tp: f64,
    pub sc: f64,
    pub sd: f64,
    pub tv: f64,
    pub cl: f64,
    /// level parameters, 0 or 1
    pub levels: BTreeMap<String, f64>,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Ramp {
    Clock,
    Data,
    Fast,
}

impl Ramp {
    fn expr(self) -> String {
        match self {
            Ramp::Clock => "sc".into(),
            Ramp::Data => "sd".into(),
            Ramp::Fast => format!("{FAST_RAMP:e}"),
        }
    }

    pub fn eval(self, p: &Params) -> f64 {
        match self {
            Ramp::Clock => p.sc,
            Ramp::Data => p.sd,
            Ramp::Fast => FAST_RAMP,
        }
    }
}

/// A level: a constant 0 or 1, or a level parameter.
#[derive(Clone, Debug, PartialEq)]
pub enum Level {
    Low,
    High,
    Param(String),
}

impl Level {
    fn expr(&self) -> String {
        match self {
            Level::Low => "0".into(),
            Level::High => "vdd".into(),
            Level::Param(name) => format!("vdd*{name}"),
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub enum Edge {
    /// a ramp whose middle is at t
    Step { t: Lin, ramp: Ramp, to: Level },
    /// a pulse away from the present level and back, whose ramps cross the
    /// middle at t and at t + tv; below one ramp's length it is a triangle
    /// that does not reach the other rail
    Pulse { t: Lin, ramp: Ramp, to: Level },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Wave {
    pub start: Level,
    pub edges: Vec<Edge>,
}

impl Wave {
    pub fn steady(level: Level) -> Wave {
        Wave { start: level, edges: vec![] }
    }

    /// PWL source text. Every breakpoint time is an expression of the parameters.
    pub fn pwl(&self, name: &str, node: &str) -> String {
        let mut points = vec![("0".to_string(), self.start.expr())];
        let mut level = self.start.clone();
        for edge in &self.edges {
            match edge {
                Edge::Step { t, ramp, to } => {
                    let r = ramp.expr();
                    points.push((format!("{}-{r}/2", t.expr()), level.expr()));
                    points.push((format!("{}+{r}/2", t.expr()), to.expr()));
                    level = to.clone();
                }
                Edge::Pulse { t, ramp, to } => {
                    // h is half of the ramp or half of the width, whichever is less
                    let r = ramp.expr();
                    let h = format!("min({r}/2,tv/2)");
                    let from = level.expr();
                    let peak = format!("({from})+(({})-({from}))*(0.5+({h})/({r}))", to.expr());
                    points.push((format!("{}-{r}/2", t.expr()), from.clone()));
                    points.push((format!("{}+{h}", t.expr()), peak.clone()));
                    points.push((format!("{}+tv-{h}+1e-15", t.expr()), peak));
                    points.push((format!("{}+tv+{r}/2", t.expr()), from.clone()));
                }
            }
        }
        let body: Vec<String> = points.iter().map(|(t, v)| format!("{{{t}}} {{{v}}}")).collect();
        // the first point is at zero
        let mut text = format!("v{name} {node} 0 pwl(");
        text += &body.join(" ");
        text += ")\n";
        text.replacen("{0} ", "0 ", 1)
    }

    /// Breakpoint times at the given parameters, which must increase.
    pub fn check_order(&self, p: &Params) -> Result<(), String> {
        let mut last = 0.0;
        for edge in &self.edges {
            let (start, end) = match edge {
                Edge::Step { t, ramp, .. } => (t.eval(p) - ramp.eval(p) / 2.0, t.eval(p) + ramp.eval(p) / 2.0),
                Edge::Pulse { t, ramp, .. } => (t.eval(p) - ramp.eval(p) / 2.0, t.eval(p) + p.tv + ramp.eval(p) / 2.0),
            };
            if start <= last || end <= start {
                return Err(format!("stimulus edges overlap at {start:e} s"));
            }
            last = end;
        }
        Ok(())
    }
}

/// Lines of a run's log that mean that it failed.
pub fn log_failure(log: &str) -> Option<String> {
    const MARKS: [&str; 9] = ["error", "failed", "too small", "abort", "singular", "no such", "not available", "fatal", "non-increasing"];
    for line in log.lines() {
        let lower = line.to_ascii_lowercase();
        if MARKS.iter().any(|m| lower.contains(m)) {
            return Some(line.trim().to_string());
        }
    }
    None
}

/// Read a results file of lines "R KEY VALUE". Every line must parse, and
/// each key may appear once.
pub fn parse_results(text: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut out = BTreeMap::new();
    for (i, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["R", key, value] => {
                let v: f64 = value.parse().map_err(|_| format!("results line {}: '{line}' has no number", i + 1))?;
                if !v.is_finite() {
                    return Err(format!("results line {}: '{line}' is not finite", i + 1));
                }
                if out.insert(key.to_string(), v).is_some() {
                    return Err(format!("results line {}: {key} given twice", i + 1));
                }
            }
            _ => return Err(format!("results line {}: cannot read '{line}'", i + 1)),
        }
    }
    Ok(out)
}

/// Run one deck in its own folder with one ngspice process, and return its results.
pub fn run(dir: &Path, deck: &str, init: &str, expected: &[String]) -> Result<BTreeMap<String, f64>, String> {
    if dir.exists() {
        std::fs::remove_dir_all(dir).map_err(|e| format!("cannot empty {}: {e}", dir.display()))?;
    }
    std::fs::create_dir_all(dir).map_err(|e| format!("cannot make {}: {e}", dir.display()))?;
    std::fs::write(dir.join("deck.sp"), deck).map_err(|e| e.to_string())?;
    std::fs::write(dir.join(".spiceinit"), init).map_err(|e| e.to_string())?;
    let output = std::process::Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(dir)
        .env("SPICE_ASCIIRAWFILE", "0")
        .output()
        .map_err(|e| format!("cannot start ngspice in {}: {e}", dir.display()))?;
    let mut log = String::from_utf8_lossy(&output.stdout).to_string();
    log += &String::from_utf8_lossy(&output.stderr);
    std::fs::write(dir.join("ngspice.log"), &log).map_err(|e| e.to_string())?;
    check_run(dir, output.status.success(), &log, expected)
}

/// Judge a finished run from its exit status, its log and its results file.
pub fn check_run(dir: &Path, success: bool, log: &str, expected: &[String]) -> Result<BTreeMap<String, f64>, String> {
    if !success {
        return Err(format!("ngspice failed in {} (see ngspice.log)", dir.display()));
    }
    if let Some(line) = log_failure(log) {
        return Err(format!("ngspice in {} reported: {line}", dir.display()));
    }
    if !log.contains("ngspice-") || !log.contains("done") {
        return Err(format!("ngspice in {} did not finish its deck", dir.display()));
    }
    let path = dir.join("results.txt");
    let text = std::fs::read_to_string(&path).map_err(|_| format!("{} has no results.txt", dir.display()))?;
    let results = parse_results(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    for key in expected {
        if !results.contains_key(key) {
            return Err(format!("{}: no value for {key}", path.display()));
        }
    }
    Ok(results)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn netlist_keeps_one_subcircuit() {
        let dir = std::env::temp_dir().join(format!("iterflop-netlist-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("lib.cdl");
        let cdl = "* two cells\n.SUBCKT inv_a Y A VDD VSS\nMN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n.ENDS\n\
                   .SUBCKT inv_b Y A\n+ VDD VSS\n*.PININFO A:I Y:O\nMN1 Y A n1 VSS sg13_lv_nmos w=0.42u l=0.13u\nC1 n1 VSS 1f\n.ENDS\n";
        std::fs::write(&path, cdl).unwrap();
        let netlist = read_netlist(&path, "inv_b").unwrap();
        assert_eq!(netlist.ports, vec!["Y", "A", "VDD", "VSS"]);
        assert!(!netlist.text.contains("inv_a") && !netlist.text.contains("PININFO"));
        assert!(netlist.text.contains("XN1 Y A n1 VSS sg13_lv_nmos"));
        assert_eq!(inner_nodes(&netlist), vec!["n1"]);
        assert!(read_netlist(&path, "inv_c").is_err());
        assert!(read_netlist(&dir.join("none.cdl"), "inv_b").is_err());
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn results_parse_and_garbled_lines_fail() {
        let ok = parse_results("R a 1.5e-10\nR b -3\n").unwrap();
        assert_eq!(ok["a"], 1.5e-10);
        assert!(parse_results("R a\n").is_err());
        assert!(parse_results("R a x\n").is_err());
        assert!(parse_results("R a 1\nR a 2\n").is_err());
        assert!(parse_results("R a 1\nsome text\n").is_err());
        assert!(parse_results("R a nan\n").is_err());
    }

    #[test]
    fn log_failures_are_found() {
        assert!(log_failure("Error: measure  tx  when(WHEN) : out of interval").is_some());
        assert!(log_failure(" meas tran tx when v(out)=2.0 rise=1 failed!").is_some());
        assert!(log_failure("doAnalyses: TRAN:  Timestep too small").is_some());
        assert!(log_failure("Warning : voltage source vclk has non-increasing PWL time points").is_some());
        assert!(log_failure("No. of Data Rows : 3014\nngspice-45 done").is_none());
    }

    #[test]
    fn missing_value_fails() {
        let dir = std::env::temp_dir().join(format!("iterflop-check-run-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("results.txt"), "R a 1\n").unwrap();
        let log = "ngspice-45 done\n";
        assert!(check_run(&dir, true, log, &["a".into()]).is_ok());
        assert!(check_run(&dir, true, log, &["a".into(), "b".into()]).is_err());
        assert!(check_run(&dir, false, log, &["a".into()]).is_err());
        assert!(check_run(&dir, true, "ngspice-45 done\nError: x", &["a".into()]).is_err());
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn pulse_keeps_its_breakpoints_in_order() {
        let wave = Wave {
            start: Level::Low,
            edges: vec![Edge::Pulse { t: Lin::at(1e-9), ramp: Ramp::Clock, to: Level::High }],
        };
        let text = wave.pwl("clk", "clk");
        assert!(text.starts_with("vclk clk 0 pwl(0 {0}"), "{text}");
        let p = Params { sc: 100e-12, tv: 20e-12, ..Default::default() };
        assert!(wave.check_order(&p).is_ok());
    }
}
