// CP-SAT model writer and solver runner

use std::collections::{BTreeMap, HashMap};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

/// A literal: a variable index, or its negation.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Lit(pub i64);

impl Lit {
    pub fn not(self) -> Lit {
        Lit(-self.0 - 1)
    }
    pub fn var(self) -> usize {
        if self.0 >= 0 {
            self.0 as usize
        } else {
            (-self.0 - 1) as usize
        }
    }
}

#[derive(Clone)]
struct Variable {
    name: String,
    low: i64,
    high: i64,
}

#[derive(Clone)]
enum Constraint {
    Linear { terms: Vec<(usize, i64)>, domain: Vec<i64>, enforce: Vec<Lit> },
    BoolOr(Vec<Lit>),
}

#[derive(Default, Clone)]
pub struct Model {
    variables: Vec<Variable>,
    names: HashMap<String, usize>,
    constraints: Vec<Constraint>,
    objective: Vec<(usize, i64)>,
    hint: Vec<(usize, i64)>,
    assumptions: Vec<Lit>,
}

const MIN: i64 = i64::MIN;
const MAX: i64 = i64::MAX;

fn list<T: std::fmt::Display>(items: impl IntoIterator<Item = T>) -> String {
    items.into_iter().map(|item| item.to_string()).collect::<Vec<_>>().join(", ")
}

impl Model {
    pub fn int(&mut self, name: &str, low: i64, high: i64) -> usize {
        assert!(!self.names.contains_key(name), "variable {name} defined twice");
        let index = self.variables.len();
        self.variables.push(Variable { name: name.to_string(), low, high });
        self.names.insert(name.to_string(), index);
        index
    }

    pub fn boolean(&mut self, name: &str) -> Lit {
        Lit(self.int(name, 0, 1) as i64)
    }

    pub fn variable_count(&self) -> usize {
        self.variables.len()
    }

    pub fn constraint_count(&self) -> usize {
        self.constraints.len()
    }

    fn enforcement(enforce: &[Lit]) -> String {
        if enforce.is_empty() {
            String::new()
        } else {
            format!("enforcement_literal: [{}] ", list(enforce.iter().map(|lit| lit.0)))
        }
    }

    /// Sum of terms lies in the domain (pairs of bounds), when every enforcing literal holds.
    pub fn linear_domain(&mut self, terms: &[(usize, i64)], domain: &[i64], enforce: &[Lit]) {
        let terms: Vec<(usize, i64)> = terms.iter().copied().filter(|(_, coeff)| *coeff != 0).collect();
        self.constraints.push(Constraint::Linear { terms, domain: domain.to_vec(), enforce: enforce.to_vec() });
    }

    pub fn linear(&mut self, terms: &[(usize, i64)], low: i64, high: i64, enforce: &[Lit]) {
        self.linear_domain(terms, &[low, high], enforce);
    }

    pub fn at_most(&mut self, terms: &[(usize, i64)], high: i64) {
        self.linear(terms, MIN, high, &[]);
    }

    pub fn at_least(&mut self, terms: &[(usize, i64)], low: i64) {
        self.linear(terms, low, MAX, &[]);
    }

    pub fn bool_or(&mut self, literals: &[Lit]) {
        self.constraints.push(Constraint::BoolOr(literals.to_vec()));
    }

    pub fn clear_objective(&mut self) {
        self.objective.clear();
    }

    pub fn minimize(&mut self, var: usize, coeff: i64) {
        self.objective.push((var, coeff));
    }

    /// Assume a literal, so that an infeasible model names the assumptions it cannot meet.
    pub fn assume(&mut self, literal: Lit) {
        self.assumptions.push(literal);
    }

    /// Suggest a value that the search starts from.
    pub fn hint(&mut self, var: usize, value: i64) {
        self.hint.push((var, value));
    }

    /// The hinted value of every hinted variable.
    pub fn hinted(&self) -> BTreeMap<usize, i64> {
        self.hint.iter().copied().collect()
    }

    pub fn clear_hint(&mut self) {
        self.hint.clear();
    }

    /// Fix a variable to one value.
    pub fn fix(&mut self, var: usize, value: i64) {
        self.linear(&[(var, 1)], value, value, &[]);
    }

    /// The variables of each constraint that the hint breaks, with unhinted variables taken as zero.
    pub fn broken_by_hint(&self) -> Vec<Vec<usize>> {
        let mut values = vec![0; self.variables.len()];
        for &(var, value) in &self.hint {
            values[var] = value;
        }
        let holds = |lit: &Lit| (values[lit.var()] != 0) == (lit.0 >= 0);
        let mut broken = Vec::new();
        for constraint in &self.constraints {
            let (ok, vars): (bool, Vec<usize>) = match constraint {
                Constraint::Linear { terms, domain, enforce } => {
                    let sum: i64 = terms.iter().map(|(var, coeff)| coeff * values[*var]).sum();
                    let inside = domain.chunks(2).any(|pair| pair[0] <= sum && sum <= pair[1]);
                    (inside || !enforce.iter().all(holds), terms.iter().map(|(var, _)| *var).chain(enforce.iter().map(|lit| lit.var())).collect())
                }
                Constraint::BoolOr(literals) => (literals.iter().any(holds), literals.iter().map(|lit| lit.var()).collect()),
            };
            if !ok {
                broken.push(vars);
            }
        }
        broken
    }

    pub fn text(&self) -> String {
        let mut text = String::new();
        for variable in &self.variables {
            let _ = writeln!(text, "variables {{ name: \"{}\" domain: [{}, {}] }}", variable.name, variable.low, variable.high);
        }
        for constraint in &self.constraints {
            let body = match constraint {
                Constraint::Linear { terms, domain, enforce } => format!(
                    "{}linear {{ vars: [{}] coeffs: [{}] domain: [{}] }}",
                    Self::enforcement(enforce),
                    list(terms.iter().map(|(var, _)| *var)),
                    list(terms.iter().map(|(_, coeff)| *coeff)),
                    list(domain.iter())
                ),
                Constraint::BoolOr(literals) => format!("bool_or {{ literals: [{}] }}", list(literals.iter().map(|lit| lit.0))),
            };
            let _ = writeln!(text, "constraints {{ {body} }}");
        }
        if !self.objective.is_empty() {
            let _ = writeln!(
                text,
                "objective {{ vars: [{}] coeffs: [{}] }}",
                list(self.objective.iter().map(|(var, _)| *var)),
                list(self.objective.iter().map(|(_, coeff)| *coeff))
            );
        }
        if !self.assumptions.is_empty() {
            let _ = writeln!(text, "assumptions: [{}]", list(self.assumptions.iter().map(|lit| lit.0)));
        }
        if !self.hint.is_empty() {
            let _ = writeln!(
                text,
                "solution_hint {{ vars: [{}] values: [{}] }}",
                list(self.hint.iter().map(|(var, _)| *var)),
                list(self.hint.iter().map(|(_, value)| *value))
            );
        }
        text
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Status {
    Optimal,
    Feasible,
}

pub struct Answer {
    pub status: Status,
    pub values: Vec<i64>,
    pub deterministic_time: f64,
    pub cpu_seconds: f64,
    pub stats: Stats,
}

/// What a solve did: its search and the deterministic time of its first solution.
#[derive(Debug, Clone, Default)]
pub struct Stats {
    pub deterministic_time: f64,
    pub cpu_seconds: f64,
    pub conflicts: i64,
    pub branches: i64,
    pub first_solution: Option<f64>,
}

impl Stats {
    fn read(json: &serde_json::Value) -> Stats {
        Stats {
            deterministic_time: json["deterministic_time"].as_f64().unwrap_or(0.0),
            cpu_seconds: json["cpu_seconds"].as_f64().unwrap_or(0.0),
            conflicts: json["conflicts"].as_i64().unwrap_or(0),
            branches: json["branches"].as_i64().unwrap_or(0),
            first_solution: json["first_solution_deterministic_time"].as_f64(),
        }
    }

    pub fn line(&self) -> String {
        format!(
            "{:.2} deterministic s, {} conflicts, {} branches, {}",
            self.deterministic_time,
            self.conflicts,
            self.branches,
            match self.first_solution {
                Some(time) => format!("first solution at {time:.3} deterministic s"),
                None => "no solution".to_string(),
            }
        )
    }
}

/// The parameters of a solve: a placement, a routing solve, or the one-worker solve of an infeasible core.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Place,
    Route,
    Core,
}

impl Kind {
    fn name(self) -> &'static str {
        match self {
            Kind::Place => "place",
            Kind::Route => "route",
            Kind::Core => "core",
        }
    }
}

impl Answer {
    pub fn value(&self, var: usize) -> i64 {
        self.values[var]
    }
    pub fn holds(&self, lit: Lit) -> bool {
        let value = self.values[lit.var()];
        if lit.0 >= 0 {
            value != 0
        } else {
            value == 0
        }
    }
}

/// A solve that gave no answer, with the assumptions of an infeasible core where there are any.
#[derive(Debug, Clone)]
pub struct Failure {
    pub message: String,
    pub core: Vec<String>,
    pub stats: Stats,
}

fn failure(message: String) -> Failure {
    Failure { message, core: Vec::new(), stats: Stats::default() }
}

/// Error from a solve: the words unsatisfiable or undecided lead the message.
#[cfg(test)]
pub fn read_answer(model: &Model, path: &Path, what: &str) -> Result<Answer, String> {
    read_outcome(model, path, what).map_err(|failure| failure.message)
}

pub fn read_outcome(model: &Model, path: &Path, what: &str) -> Result<Answer, Failure> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| failure(format!("{what}: cannot read solver answer {}: {error}", path.display())))?;
    let json: serde_json::Value = serde_json::from_str(&text)
        .map_err(|error| failure(format!("{what}: garbled solver answer {}: {error}", path.display())))?;
    let status = json["status"].as_str().ok_or_else(|| failure(format!("{what}: solver answer has no status")))?;
    let status = match status {
        "OPTIMAL" => Status::Optimal,
        "FEASIBLE" => Status::Feasible,
        "INFEASIBLE" => {
            let mut core = Vec::new();
            if let Some(names) = json.get("core") {
                let names = names.as_array().ok_or_else(|| failure(format!("{what}: solver answer has a garbled core")))?;
                for name in names {
                    let name = name.as_str().ok_or_else(|| failure(format!("{what}: solver answer has a garbled core")))?;
                    if !model.names.contains_key(name) {
                        return Err(failure(format!("{what}: core names '{name}', which is not a variable of the model")));
                    }
                    core.push(name.to_string());
                }
            }
            return Err(Failure { message: format!("{what} is unsatisfiable (solver proved that no solution exists)"), core, stats: Stats::read(&json) });
        }
        "UNKNOWN" => return Err(Failure { message: format!("{what} is undecided at its solver limit"), core: Vec::new(), stats: Stats::read(&json) }),
        other => return Err(failure(format!("{what}: solver returned status {other}"))),
    };
    let values = json["values"].as_object().ok_or_else(|| failure(format!("{what}: solver answer has no values")))?;
    let mut result = vec![None; model.variables.len()];
    for (name, value) in values {
        let Some(&index) = model.names.get(name) else {
            return Err(failure(format!("{what}: solver answer uses '{name}', which is not a position of the model")));
        };
        let value = value.as_i64().ok_or_else(|| failure(format!("{what}: value of {name} is not an integer")))?;
        let variable = &model.variables[index];
        if value < variable.low || value > variable.high {
            return Err(failure(format!("{what}: value {value} of {name} lies outside its domain")));
        }
        result[index] = Some(value);
    }
    let mut values = Vec::with_capacity(result.len());
    for (index, value) in result.into_iter().enumerate() {
        values.push(value.ok_or_else(|| failure(format!("{what}: solver answer lacks {}", model.variables[index].name)))?);
    }
    Ok(Answer {
        status,
        values,
        deterministic_time: json["deterministic_time"].as_f64().unwrap_or(0.0),
        cpu_seconds: json["cpu_seconds"].as_f64().unwrap_or(0.0),
        stats: Stats::read(&json),
    })
}

pub fn python() -> Result<PathBuf, String> {
    match std::env::var("ITERFLOP_PYTHON") {
        Ok(path) if !path.is_empty() => Ok(PathBuf::from(path)),
        _ => Err("ITERFLOP_PYTHON is not set; it names the Python of the project's environment (make sets it)".into()),
    }
}

/// Write a placement model, run the solver runner and read its answer.
pub fn solve(model: &Model, folder: &Path, name: &str, limit: f64, what: &str) -> Result<Answer, String> {
    solve_outcome(model, folder, name, limit, Kind::Place, what).map_err(|failure| failure.message)
}

/// Solve with the parameters of its kind, and print what the search did.
pub fn solve_outcome(model: &Model, folder: &Path, name: &str, limit: f64, kind: Kind, what: &str) -> Result<Answer, Failure> {
    let outcome = run(model, folder, name, limit, kind, what);
    if kind != Kind::Place {
        match &outcome {
            Ok(answer) => eprintln!("{what}: {name} solve {:?}: {}", answer.status, answer.stats.line()),
            Err(failure) => eprintln!("{what}: {name} solve without answer: {}", failure.stats.line()),
        }
    }
    outcome
}

fn run(model: &Model, folder: &Path, name: &str, limit: f64, kind: Kind, what: &str) -> Result<Answer, Failure> {
    std::fs::create_dir_all(folder).map_err(|error| failure(format!("cannot create {}: {error}", folder.display())))?;
    let model_path = folder.join(format!("{name}.pbtxt"));
    let answer_path = folder.join(format!("{name}.answer.json"));
    let _ = std::fs::remove_file(&answer_path);
    std::fs::write(&model_path, model.text()).map_err(|error| failure(format!("cannot write {}: {error}", model_path.display())))?;
    // the runner is the project's own, read from the project root like the cells and tech files
    let runner = Path::new("solver/solve.py");
    if !runner.is_file() {
        return Err(failure(format!("{what}: no solver runner {} below the current folder", runner.display())));
    }
    let python = python().map_err(failure)?;
    let output = Command::new(python)
        .arg(runner)
        .arg("--model")
        .arg(&model_path)
        .arg("--answer")
        .arg(&answer_path)
        .arg("--limit")
        .arg(format!("{limit}"))
        .arg("--kind")
        .arg(kind.name())
        .output()
        .map_err(|error| failure(format!("{what}: cannot run the solver runner: {error}")))?;
    if !output.status.success() {
        // a runner killed from outside leaves no message, so give its status too
        return Err(failure(format!("{what}: solver runner failed ({}): {}", output.status, String::from_utf8_lossy(&output.stderr).trim())));
    }
    read_outcome(model, &answer_path, what)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tiny_model() -> Model {
        let mut model = Model::default();
        model.int("m1_0_3_D", 0, 4);
        model.boolean("flip_MN1");
        model
    }

    /// Write an answer into a folder of its own and read it back against the tiny model.
    fn read_back(name: &str, answer: &str) -> Result<Answer, String> {
        let folder = std::env::temp_dir().join(format!("iterflop_cpsat_{}_{name}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("answer.json");
        std::fs::write(&path, answer).unwrap();
        let result = read_answer(&tiny_model(), &path, "test model");
        let _ = std::fs::remove_dir_all(&folder);
        result
    }

    fn refused(name: &str, answer: &str, words: &str) {
        eprintln!("readback: {name} must fail with '{words}'");
        match read_back(name, answer) {
            Ok(_) => panic!("{name}: the answer was accepted"),
            Err(message) => assert!(message.contains(words), "{name}: message '{message}' lacks '{words}'"),
        }
    }

    #[test]
    fn reads_a_whole_answer() {
        eprintln!("readback: an answer naming every variable within its domain is read");
        let answer = read_back(
            "whole",
            r#"{"status": "OPTIMAL", "deterministic_time": 0.5, "objective": 3.0, "values": {"m1_0_3_D": 3, "flip_MN1": 1}}"#,
        )
        .unwrap();
        assert_eq!(answer.status, Status::Optimal);
        assert_eq!(answer.values, [3, 1]);
        assert!(answer.holds(Lit(1)));
        assert!(!answer.holds(Lit(1).not()));
    }

    #[test]
    fn refuses_unknown_variable() {
        refused(
            "unknown_variable",
            r#"{"status": "FEASIBLE", "values": {"m1_0_3_D": 2, "flip_MN1": 0, "m1_99_3_D": 1}}"#,
            "not a position of the model",
        );
    }

    #[test]
    fn refuses_missing_variable() {
        refused("missing_variable", r#"{"status": "OPTIMAL", "values": {"m1_0_3_D": 2}}"#, "lacks flip_MN1");
    }

    #[test]
    fn refuses_value_outside_domain() {
        refused(
            "outside_domain",
            r#"{"status": "OPTIMAL", "values": {"m1_0_3_D": 5, "flip_MN1": 0}}"#,
            "outside its domain",
        );
    }

    #[test]
    fn refuses_garbled_answer() {
        refused("garbled", r#"{"status": "OPTIMAL", "values": {"m1_0_3_D": "#, "garbled solver answer");
    }

    #[test]
    fn refuses_infeasible_and_unknown_status() {
        refused("infeasible", r#"{"status": "INFEASIBLE"}"#, "unsatisfiable");
        refused("unknown", r#"{"status": "UNKNOWN"}"#, "undecided");
    }
}
