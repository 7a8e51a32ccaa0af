// Width and trunk search

use crate::layout::{self, Inputs, Options};
use crate::section;
use crate::source::{LayoutSource, TrunkSource};
use serde::Deserialize;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Sites tried past the first width unless --widest says otherwise.
const WIDEST_STEP: i64 = 8;

/// Placements tried at each width unless --placements says otherwise.
const PLACEMENTS: usize = 4;

/// Layouts run at once unless --jobs says otherwise; each solve inside one runs on one worker.
const JOBS: usize = 4;

/// Status of one layout as `iterflop layout` wrote it.
#[derive(Debug, Deserialize, Clone)]
pub struct Outcome {
    pub status: String,
    pub section: Option<String>,
    #[serde(default)]
    pub core: Vec<String>,
    #[serde(default)]
    pub message: String,
}

/// A fault of the sign-off configuration that rebuilds the cell.
#[derive(Debug, Deserialize, Clone)]
struct Fault {
    name: Option<String>,
    patch: Option<String>,
    build: Option<String>,
    command: Option<String>,
}

impl Fault {
    fn name(&self) -> String {
        self.name.clone().unwrap_or_else(|| self.patch.as_deref().map(fault_name).unwrap_or_else(|| "unnamed".to_string()))
    }
}

#[derive(Debug, Deserialize)]
struct Signoff {
    #[serde(default)]
    fault: Vec<Fault>,
}

struct Search {
    options: Options,
    inputs: Inputs,
    text: String,
    placements: usize,
    jobs: usize,
    signoff: PathBuf,
    folder: PathBuf,
}

pub fn run(args: &[String]) -> Result<(), String> {
    // split off the explore options and hand the rest to the layout options
    let mut rest = Vec::new();
    let mut widest: Option<i64> = None;
    let mut placements = PLACEMENTS;
    let mut jobs = JOBS;
    let mut signoff = PathBuf::from("signoff/iterflop.toml");
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut number = |name: &str| -> Result<i64, String> {
            let value = words.next().ok_or(format!("explore: {name} needs a value"))?;
            value.parse().map_err(|_| format!("explore: {name} takes a whole number"))
        };
        match word.as_str() {
            "--widest" => widest = Some(number("--widest")?),
            "--placements" => placements = number("--placements")?.max(1) as usize,
            "--jobs" => jobs = number("--jobs")?.max(1) as usize,
            "--signoff" => signoff = PathBuf::from(words.next().ok_or("explore: --signoff needs a value")?),
            _ => rest.push(word.clone()),
        }
    }
    let options = layout::options(&rest)?;
    let inputs = layout::inputs(&options)?;
    let cell = options.cell.clone();
    let source_path = options.source.clone().unwrap_or_else(|| options.library.join(&cell).join("layout.toml"));
    let text = std::fs::read_to_string(&source_path).map_err(|error| format!("explore {cell}: cannot read {}: {error}", source_path.display()))?;
    let folder = options.out.join("explore").join(&cell);
    let _ = std::fs::remove_dir_all(&folder);
    let search = Search { options, inputs, text, placements, jobs, signoff, folder };
    search.run(widest)
}

impl Search {
    fn run(mut self, widest: Option<i64>) -> Result<(), String> {
        let cell = self.options.cell.clone();
        let sectioned = !self.inputs.source.section.is_empty();
        let kind = if sectioned { "section" } else { "stage" };
        if self.groups().is_empty() {
            return Err(format!("explore {cell}: the layout source has neither sections nor stages, so there is no group to widen"));
        }
        let faults = self.faults()?;

        // every joining net starts on a trunk
        if sectioned {
            let sections = layout::members(&self.inputs.subckt, &self.inputs.source.section, "section")?;
            for net in section::joining_nets(&self.inputs.subckt, &sections).keys() {
                if !self.inputs.source.trunk.iter().any(|trunk| &trunk.net == net) {
                    self.inputs.source.trunk.push(TrunkSource { net: net.clone(), layer: None });
                }
            }
        }
        let mut sites = self.options.sites.unwrap_or_else(|| self.narrowest());
        let last = widest.unwrap_or(sites + WIDEST_STEP);
        if last < sites {
            return Err(format!("explore {cell}: --widest {last} is below the first width of {sites} sites"));
        }
        let mut attempt = 0;
        let mut tried = sites;
        let mut failures: Vec<Outcome> = Vec::new();
        loop {
            sites = sites.max(self.narrowest());
            if sites > last {
                return Err(self.verdict(tried, &failures));
            }
            tried = sites;
            attempt += 1;
            let columns = self.inputs.frame.columns_for_sites(sites);
            let attempt_folder = self.folder.join(format!("attempt_{attempt}"));
            let names: Vec<&str> = self.inputs.source.trunk.iter().map(|trunk| trunk.net.as_str()).collect();
            println!(
                "explore {cell}: attempt {attempt}, {sites} sites ({columns} columns), {kind} columns {}{}",
                self.widths(),
                if sectioned { format!(", trunks {}", names.join(", ")) } else { String::new() }
            );

            // the best placements at this width, each laid out on its own
            let orders = match self.orders(sites, &attempt_folder) {
                Ok(orders) => orders,
                Err(failure) if failure.status == section::Status::Error => return Err(format!("explore {cell}: {sites} sites: {}", failure.message)),
                Err(failure) => {
                    println!("explore {cell}: {sites} sites: no placement: {}", failure.message);
                    failures = vec![Outcome { status: status_word(failure.status).into(), section: failure.section, core: failure.core, message: failure.message }];
                    sites = self.next_column(sites);
                    continue;
                }
            };
            let mut texts = Vec::new();
            for order in &orders {
                texts.push(self.candidate(sites, order)?);
            }
            let runs: Vec<(PathBuf, Vec<String>)> = texts
                .iter()
                .enumerate()
                .map(|(index, text)| {
                    let place = attempt_folder.join(format!("placement_{}", index + 1));
                    let _ = std::fs::create_dir_all(&place);
                    let path = place.join("layout.toml");
                    let _ = std::fs::write(&path, text);
                    (place.clone(), self.layout_args(&path, &self.options.library, &self.options.rules, &self.options.template, &place.join("build")))
                })
                .collect();
            let outcomes = run_all(&runs, self.jobs, &cell);
            for (index, outcome) in outcomes.iter().enumerate() {
                println!("explore {cell}: {sites} sites, placement {} ({}): {}", index + 1, orders[index].join(", "), describe(outcome, kind));
            }

            // a run that failed for another reason than its width stops the search
            if let Some(outcome) = outcomes.iter().find(|outcome| outcome.status == "error") {
                return Err(format!("explore {cell}: {sites} sites: a layout failed: {}", outcome.message));
            }

            // the first routed placement whose fault copies all route is committed
            let routed: Vec<usize> = (0..outcomes.len()).filter(|&index| outcomes[index].status == "routed").collect();
            let mut refusals: Vec<Outcome> = Vec::new();
            for &index in &routed {
                let copies = self.fault_copies(&faults, &texts[index], &attempt_folder.join(format!("placement_{}", index + 1)))?;
                if let Some((name, outcome)) = copies.iter().find(|(_, outcome)| outcome.status == "error") {
                    return Err(format!("explore {cell}: {sites} sites: fault copy {name} of placement {} failed: {}", index + 1, outcome.message));
                }
                let refused: Vec<&(String, Outcome)> = copies.iter().filter(|(_, outcome)| outcome.status != "routed").collect();
                if refused.is_empty() {
                    let commit = self.folder.join("commit.toml");
                    let _ = std::fs::write(&commit, &texts[index]);
                    println!("explore {cell}: routes at {sites} sites ({columns} columns) with placement {}; commit this layout source (also in {}):", index + 1, commit.display());
                    print!("{}", texts[index]);
                    for note in self.stale_patches(&faults, &texts[index], &attempt_folder) {
                        println!("explore {cell}: {note}");
                    }
                    return Ok(());
                }
                for (name, outcome) in &refused {
                    println!("explore {cell}: fault copy {name} of placement {} is {} at {sites} sites, so the width is not committed: {}", index + 1, outcome.status, outcome.message);
                }
                refusals.extend(refused.iter().map(|(name, outcome)| Outcome { message: format!("fault copy {name}: {}", outcome.message), ..outcome.clone() }));
            }
            failures = if routed.is_empty() { outcomes.clone() } else { refusals };

            // widen the group that a proof names first, else one that is undecided, else the cell by a column
            let named = failures
                .iter()
                .find(|outcome| outcome.status == "unsatisfiable" && outcome.section.is_some())
                .or_else(|| failures.iter().find(|outcome| outcome.section.is_some()))
                .and_then(|outcome| outcome.section.clone());
            match named {
                Some(name) => {
                    let wider = self.widen(&name)?;
                    println!("explore {cell}: nothing is committed at {sites} sites; {kind} {name} widened to {wider} columns");
                }
                None => {
                    sites = self.next_column(sites);
                    println!("explore {cell}: nothing is committed and no {kind} is named; {sites} sites, one column wider");
                }
            }
        }
    }

    /// The fewest sites past the given ones that hold one column more.
    fn next_column(&self, sites: i64) -> i64 {
        let columns = self.inputs.frame.columns_for_sites(sites);
        (sites + 1..).find(|&wider| self.inputs.frame.columns_for_sites(wider) > columns).unwrap()
    }

    /// The fewest sites whose columns hold the counting bound of every group.
    fn narrowest(&self) -> i64 {
        let (subckt, groups) = (&self.inputs.subckt, self.groups());
        let members = layout::members(subckt, groups, "group").unwrap_or_default();
        let bound: usize = crate::place::given_bounds(&subckt.devices, &members, groups).iter().sum();
        (1..).find(|&sites| self.inputs.frame.columns_for_sites(sites) >= bound).unwrap()
    }

    fn groups(&self) -> &Vec<crate::source::Stage> {
        if self.inputs.source.section.is_empty() {
            &self.inputs.source.stage
        } else {
            &self.inputs.source.section
        }
    }

    fn widths(&self) -> String {
        let (subckt, groups) = (&self.inputs.subckt, self.groups());
        let members = layout::members(subckt, groups, "group").unwrap_or_default();
        let bounds = crate::place::given_bounds(&subckt.devices, &members, groups);
        members.iter().zip(&bounds).map(|((name, _), bound)| format!("{name} {bound}")).collect::<Vec<_>>().join(", ")
    }

    /// Give a section or stage one column more than it holds now.
    fn widen(&mut self, name: &str) -> Result<usize, String> {
        let subckt = &self.inputs.subckt;
        let members = layout::members(subckt, self.groups(), "group")?;
        let bounds = crate::place::given_bounds(&subckt.devices, &members, self.groups());
        let index = members.iter().position(|(group, _)| group == name).ok_or_else(|| format!("explore: the failure names {name}, which is no group of the source"))?;
        let wider = bounds[index] + 1;
        let groups = if self.inputs.source.section.is_empty() { &mut self.inputs.source.stage } else { &mut self.inputs.source.section };
        groups[index].columns = Some(wider);
        Ok(wider)
    }

    /// The orders to try: the committed one first where the source has one, then the best by the order or trunk model.
    fn orders(&self, sites: i64, folder: &Path) -> Result<Vec<Vec<String>>, section::Failure> {
        let (frame, subckt, source) = (&self.inputs.frame, &self.inputs.subckt, &self.inputs.source);
        let _ = std::fs::create_dir_all(folder);
        let mut orders = Vec::new();
        let committed = if source.section.is_empty() { source.stage_order.clone() } else { source.section_order.clone() };
        orders.extend(committed);
        let ranked = if source.section.is_empty() {
            let stages = layout::members(subckt, &source.stage, "stage")?;
            layout::ranked_stage_orders(frame, subckt, source, &stages, sites, folder)?
        } else {
            let sections = layout::members(subckt, &source.section, "section")?;
            section::candidates(frame, subckt, source, &sections, sites, folder, self.placements)?
        };
        for order in ranked {
            if orders.len() < self.placements && !orders.contains(&order) {
                orders.push(order);
            }
        }
        Ok(orders)
    }

    /// The layout source text with the width, group columns, joining trunks and order of one placement, read back
    /// to make sure that it says what the search meant.
    fn candidate(&self, sites: i64, order: &[String]) -> Result<String, String> {
        let source = &self.inputs.source;
        let key = if source.section.is_empty() { "stage_order" } else { "section_order" };
        let listed = order.iter().map(|name| format!("\"{name}\"")).collect::<Vec<_>>().join(", ");
        let mut lines: Vec<String> = Vec::new();
        let mut ordered = false;
        for line in self.text.lines() {
            let trimmed = line.trim_start();
            if trimmed.starts_with("sites =") || trimmed.starts_with("sites=") {
                lines.push(format!("sites = {sites}"));
                continue;
            }
            if trimmed.starts_with("stage_order") || trimmed.starts_with("section_order") || trimmed.starts_with("columns") {
                continue;
            }

            // the order goes last among the top keys, so that patches of the lines above still apply
            if trimmed.starts_with("[[") && !ordered {
                lines.push(format!("{key} = [{listed}]"));
                lines.push(String::new());
                ordered = true;
            }
            lines.push(line.to_string());
            if let Some(name) = trimmed.strip_prefix("name = \"").and_then(|rest| rest.strip_suffix('"')) {
                if let Some(columns) = self.groups().iter().find(|other| other.name == name).and_then(|other| other.columns) {
                    lines.push(format!("columns = {columns}"));
                }
            }
        }
        let mut text = lines.join("\n") + "\n";
        let original: LayoutSource = toml::from_str(&self.text).map_err(|error| format!("explore: cannot parse the layout source: {error}"))?;
        for trunk in &source.trunk {
            if !original.trunk.iter().any(|listed| listed.net == trunk.net) {
                text.push_str(&format!("\n[[trunk]]\nnet = \"{}\"\n", trunk.net));
            }
        }

        // read back
        let written: LayoutSource = toml::from_str(&text).map_err(|error| format!("explore: the candidate source does not parse: {error}"))?;
        let groups = |source: &LayoutSource| -> Vec<(String, Option<usize>)> {
            let list = if source.section.is_empty() { &source.stage } else { &source.section };
            list.iter().map(|group| (group.name.clone(), group.columns)).collect()
        };
        let written_order = written.section_order.clone().or(written.stage_order.clone());
        let trunks = |source: &LayoutSource| -> Vec<String> { source.trunk.iter().map(|trunk| trunk.net.clone()).collect() };
        if written.sites != sites || groups(&written) != groups(source) || written_order.as_deref() != Some(order) || trunks(&written) != trunks(source) {
            return Err(format!(
                "explore {}: the candidate source does not read back as written (sites, columns, order or trunks differ); write each group's name as name = \"NAME\" on a line of its own:\n{text}",
                source.cell
            ));
        }
        Ok(text)
    }

    fn layout_args(&self, source: &Path, library: &Path, rules: &Path, template: &Path, out: &Path) -> Vec<String> {
        let mut args = vec!["layout".to_string(), self.options.cell.clone(), "--source".into(), source.display().to_string()];
        for (flag, path) in [("--library", library), ("--rules", rules), ("--template", template), ("--out", out)] {
            args.push(flag.into());
            args.push(path.display().to_string());
        }
        args
    }

    /// Faults of the sign-off configuration whose build rebuilds this cell.
    fn faults(&self) -> Result<Vec<Fault>, String> {
        let cell = &self.options.cell;
        let text = std::fs::read_to_string(&self.signoff).map_err(|error| format!("explore {cell}: cannot read {}: {error}", self.signoff.display()))?;
        let signoff: Signoff = toml::from_str(&text).map_err(|error| format!("explore {cell}: cannot parse the faults of {}: {error}", self.signoff.display()))?;
        let faults: Vec<Fault> = signoff.fault.into_iter().filter(|fault| fault.build.as_deref().or(fault.command.as_deref()).is_some_and(|command| names_cell(command, cell))).collect();
        for fault in &faults {
            match &fault.patch {
                Some(patch) if Path::new(patch).is_file() => {}
                Some(patch) => return Err(format!("explore {cell}: fault {} names {patch}, which cannot be read", fault.name())),
                None => return Err(format!("explore {cell}: fault {} rebuilds {cell} and has no patch to copy", fault.name())),
            }
        }
        Ok(faults)
    }

    /// Lay out a copy of the project for every fault that rebuilds the cell and expects it built, with the candidate
    /// source in the copy and the fault's patch applied to it.
    fn fault_copies(&self, faults: &[Fault], text: &str, folder: &Path) -> Result<Vec<(String, Outcome)>, String> {
        let cell = &self.options.cell;
        let mut runs = Vec::new();
        let mut names = Vec::new();
        for fault in faults {
            let name = fault.name();
            let patch = fault.patch.clone().unwrap_or_default();
            if fault.build.is_none() {
                println!("explore {cell}: fault {name} expects the layout to fail, so its copy is not laid out");
                continue;
            }
            let copy = folder.join(format!("fault_{name}"));
            self.copy_project(text, &patch, &copy)?;
            let patched = Command::new("patch").args(["-p1", "-s", "-d"]).arg(&copy).arg("-i").arg(std::fs::canonicalize(&patch).map_err(|error| format!("explore {cell}: fault {name}: cannot read {patch}: {error}"))?).output();
            match patched {
                Ok(output) if output.status.success() => {}
                Ok(output) => return Err(format!("explore {cell}: fault {name} does not apply to the candidate source: {}", String::from_utf8_lossy(&output.stdout).trim())),
                Err(error) => return Err(format!("explore {cell}: cannot run patch: {error}")),
            }
            let library = within(&copy, &self.options.library);
            let args = self.layout_args(&library.join(cell).join("layout.toml"), &library, &within(&copy, &self.options.rules), &within(&copy, &self.options.template), &copy.join("build"));
            runs.push((copy, args));
            names.push(name);
        }
        if names.is_empty() {
            println!("explore {cell}: no fault of {} rebuilds {cell}", self.signoff.display());
        }
        let outcomes = run_all(&runs, self.jobs, cell);
        for (name, outcome) in names.iter().zip(&outcomes) {
            println!("explore {cell}: fault copy {name}: {}", describe(outcome, "section"));
        }
        Ok(names.into_iter().zip(outcomes).collect())
    }

    /// Copy the rule table, template, cell folder and every file that a patch names, with the candidate source.
    fn copy_project(&self, text: &str, patch: &str, copy: &Path) -> Result<(), String> {
        let cell = &self.options.cell;
        let patch_text = std::fs::read_to_string(patch).map_err(|error| format!("explore {cell}: cannot read {patch}: {error}"))?;
        let mut files: Vec<PathBuf> = vec![self.options.rules.clone(), self.options.template.clone()];
        let cell_folder = self.options.library.join(cell);
        for entry in std::fs::read_dir(&cell_folder).map_err(|error| format!("explore {cell}: cannot read {}: {error}", cell_folder.display()))?.flatten() {
            files.push(entry.path());
        }
        files.extend(patch_text.lines().filter_map(|line| line.strip_prefix("+++ b/")).map(|path| PathBuf::from(path.split('\t').next().unwrap_or(path).trim())));
        for file in files {
            let target = within(copy, &file);
            if let Some(parent) = target.parent() {
                let _ = std::fs::create_dir_all(parent);
            }
            if file.is_file() {
                std::fs::copy(&file, &target).map_err(|error| format!("explore {cell}: cannot copy {}: {error}", file.display()))?;
            }
        }
        std::fs::write(within(copy, &cell_folder).join("layout.toml"), text).map_err(|error| format!("explore {cell}: cannot write the copy's source: {error}"))
    }

    /// Fault patches that change the cell's layout source and no longer apply to the committed text.
    fn stale_patches(&self, faults: &[Fault], text: &str, folder: &Path) -> Vec<String> {
        let mut notes = Vec::new();
        for fault in faults {
            let (name, patch) = (fault.name(), fault.patch.clone().unwrap_or_default());
            let copy = folder.join(format!("check_{name}"));
            if self.copy_project(text, &patch, &copy).is_err() {
                notes.push(format!("fault {name}: its patch cannot be checked against the source above"));
                continue;
            }
            let applies = std::fs::canonicalize(&patch).ok().and_then(|path| Command::new("patch").args(["-p1", "-s", "-F0", "--dry-run", "-d"]).arg(&copy).arg("-i").arg(path).output().ok());
            if !applies.is_some_and(|output| output.status.success()) {
                notes.push(format!("fault {name}: {patch} does not apply to the source above without fuzz and must be rewritten with it"));
            }
        }
        notes
    }

    /// Why the search stopped at its widest width: unsatisfiable only where every placement was proved so.
    fn verdict(&self, sites: i64, failures: &[Outcome]) -> String {
        let cell = &self.options.cell;
        let all_unsatisfiable = !failures.is_empty() && failures.iter().all(|outcome| outcome.status == "unsatisfiable");
        let kind = if self.inputs.source.section.is_empty() { "stage" } else { "section" };
        let named = failures
            .iter()
            .map(|outcome| match outcome.message.split_once(':') {
                Some((fault, _)) if fault.starts_with("fault copy ") => format!("{fault} {}", describe(outcome, kind)),
                _ => describe(outcome, kind),
            })
            .fold(Vec::new(), |mut kept: Vec<String>, line| {
                if !kept.contains(&line) {
                    kept.push(line);
                }
                kept
            })
            .join("; ");
        if all_unsatisfiable {
            format!("explore {cell}: unsatisfiable at {sites} sites, the widest given: {named}")
        } else {
            format!("explore {cell}: nothing routes up to {sites} sites, the widest given, and some placements are undecided or failed: {named}")
        }
    }
}

/// Run the layouts, `jobs` at a time, each writing its log and outcome in its own folder, and read the outcomes.
fn run_all(runs: &[(PathBuf, Vec<String>)], jobs: usize, cell: &str) -> Vec<Outcome> {
    let program = std::env::current_exe().unwrap_or_else(|_| PathBuf::from("iterflop"));
    let mut outcomes = Vec::new();
    for batch in runs.chunks(jobs) {
        let children: Vec<_> = batch
            .iter()
            .map(|(folder, args)| {
                let log = std::fs::File::create(folder.join("layout.log"));
                let child = log.map_err(|error| error.to_string()).and_then(|log| Command::new(&program).args(args).stdout(std::process::Stdio::null()).stderr(log).spawn().map_err(|error| error.to_string()));
                (folder, child)
            })
            .collect();
        for (folder, child) in children {
            let outcome = match child {
                Ok(mut child) => {
                    let exit = child.wait().map(|status| status.success());
                    let build = folder.join("build");
                    let written = build.join("gds").join(format!("{cell}.gds")).is_file() && build.join("lef").join(format!("{cell}.lef")).is_file();
                    agree(read_outcome(&build.join("layout").join(cell).join("outcome.json")), exit.unwrap_or(false), written)
                }
                Err(error) => Outcome { status: "error".into(), section: None, core: Vec::new(), message: format!("cannot run {}: {error}", program.display()) },
            };
            outcomes.push(outcome);
        }
    }
    outcomes
}

/// The outcome where the exit status and the written GDS and LEF agree with it, else an error: routed needs a zero
/// exit and both files, and every failure a non-zero exit.
pub fn agree(outcome: Outcome, success: bool, written: bool) -> Outcome {
    let routed = outcome.status == "routed";
    if routed == success && (!routed || written) {
        return outcome;
    }
    let found = if success { "exited with success" } else { "exited with a failure" };
    let files = if written { "with its GDS and LEF" } else { "without GDS and LEF" };
    Outcome { status: "error".into(), section: None, core: Vec::new(), message: format!("the layout {found} {files}, and its outcome says {}", outcome.status) }
}

/// An outcome file, or an error outcome where it is missing or garbled.
pub fn read_outcome(path: &Path) -> Outcome {
    let text = match std::fs::read_to_string(path) {
        Ok(text) => text,
        Err(error) => return Outcome { status: "error".into(), section: None, core: Vec::new(), message: format!("no outcome in {}: {error}", path.display()) },
    };
    match serde_json::from_str::<Outcome>(&text) {
        Ok(outcome) if ["routed", "unsatisfiable", "undecided", "error"].contains(&outcome.status.as_str()) => outcome,
        Ok(outcome) => Outcome { status: "error".into(), section: None, core: Vec::new(), message: format!("unknown status {} in {}", outcome.status, path.display()) },
        Err(error) => Outcome { status: "error".into(), section: None, core: Vec::new(), message: format!("garbled outcome in {}: {error}", path.display()) },
    }
}

fn describe(outcome: &Outcome, kind: &str) -> String {
    let mut words = outcome.status.clone();
    if let Some(name) = &outcome.section {
        words.push_str(&format!(" in {kind} {name}"));
    }
    if !outcome.core.is_empty() {
        words.push_str(&format!(", core {}", outcome.core.join(", ")));
    }
    if outcome.status == "error" || (outcome.section.is_none() && !outcome.message.is_empty()) {
        words.push_str(&format!(": {}", outcome.message));
    }
    words
}

fn status_word(status: section::Status) -> &'static str {
    match status {
        section::Status::Unsatisfiable => "unsatisfiable",
        section::Status::Undecided => "undecided",
        section::Status::Error => "error",
    }
}

/// Where a file of the project lies in a copy: a relative path below the copy, an absolute one below it without its root.
fn within(copy: &Path, path: &Path) -> PathBuf {
    copy.join(path.components().filter(|part| matches!(part, std::path::Component::Normal(_))).collect::<PathBuf>())
}

fn fault_name(patch: &str) -> String {
    Path::new(patch).file_stem().map(|stem| stem.to_string_lossy().to_string()).unwrap_or_else(|| patch.to_string())
}

/// Whether a build command names the cell as a whole word (make layout-A_dfre_1, say).
fn names_cell(command: &str, cell: &str) -> bool {
    command.match_indices(cell).any(|(at, _)| {
        let before = command[..at].chars().next_back();
        let after = command[at + cell.len()..].chars().next();
        let edge = |side: Option<char>| side.is_none_or(|letter| !(letter.is_alphanumeric() || letter == '_'));
        edge(before) && edge(after)
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_copy_holds_relative_and_absolute_paths_below_it() {
        eprintln!("explore: tech/rules.toml and /data/cells both land below the copy");
        assert_eq!(within(Path::new("/tmp/copy"), Path::new("tech/rules.toml")), PathBuf::from("/tmp/copy/tech/rules.toml"));
        assert_eq!(within(Path::new("/tmp/copy"), Path::new("/data/cells")), PathBuf::from("/tmp/copy/data/cells"));
    }

    #[test]
    fn a_build_command_names_the_cell_as_a_whole_word() {
        eprintln!("explore: make layout-A_dfre_1 names A_dfre_1 and not A_dfre or A_dfre_12");
        assert!(names_cell("make layout-A_dfre_1", "A_dfre_1"));
        assert!(!names_cell("make layout-A_dfre_12", "A_dfre_1"));
        assert!(!names_cell("make layout-A_dfre_1", "A_dfre"));
    }

    #[test]
    fn an_outcome_that_its_exit_or_files_contradict_is_an_error() {
        eprintln!("explore: routed needs a zero exit with GDS and LEF, and a failure needs a non-zero exit");
        let outcome = |status: &str| Outcome { status: status.into(), section: Some("enable".into()), core: Vec::new(), message: String::new() };
        assert_eq!(agree(outcome("routed"), true, true).status, "routed");
        assert_eq!(agree(outcome("routed"), false, true).status, "error");
        assert_eq!(agree(outcome("routed"), true, false).status, "error");
        assert_eq!(agree(outcome("undecided"), false, false).status, "undecided");
        assert_eq!(agree(outcome("undecided"), true, false).status, "error");
        assert_eq!(agree(outcome("unsatisfiable"), false, true).status, "unsatisfiable");
    }

    #[test]
    fn a_missing_or_garbled_outcome_is_an_error() {
        eprintln!("explore: a missing, garbled or unknown outcome reads as an error, never as routed");
        let folder = std::env::temp_dir().join(format!("iterflop_outcome_{}", std::process::id()));
        let _ = std::fs::create_dir_all(&folder);
        assert_eq!(read_outcome(&folder.join("none.json")).status, "error");
        std::fs::write(folder.join("garbled.json"), "{\"status\": \"rout").unwrap();
        assert_eq!(read_outcome(&folder.join("garbled.json")).status, "error");
        std::fs::write(folder.join("unknown.json"), "{\"status\": \"fine\", \"section\": null}").unwrap();
        assert_eq!(read_outcome(&folder.join("unknown.json")).status, "error");
        std::fs::write(folder.join("routed.json"), "{\"status\": \"routed\", \"section\": null, \"core\": [], \"message\": \"\"}").unwrap();
        assert_eq!(read_outcome(&folder.join("routed.json")).status, "routed");
        let _ = std::fs::remove_dir_all(&folder);
    }
}
