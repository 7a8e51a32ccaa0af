// Layout runs and their failures

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const CELL: &str = "nand2_t";
const UNROUTABLE_CELL: &str = "pins_t";
const UNROUTABLE_PINS: [&str; 4] = ["Y1", "Y2", "A1", "A2"];
const LARGE_CELL: &str = "lat_t";

// Helpers

fn repository() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn python() -> String {
    match std::env::var("ITERFLOP_PYTHON") {
        Ok(path) if !path.is_empty() => path,
        _ => panic!("ITERFLOP_PYTHON must name a Python with ortools to run these tests"),
    }
}

fn copy_folder(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap_or_else(|error| panic!("cannot create {}: {error}", to.display()));
    let entries = std::fs::read_dir(from).unwrap_or_else(|error| panic!("cannot read {}: {error}", from.display()));
    for entry in entries {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_folder(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), &target)
                .unwrap_or_else(|error| panic!("cannot copy {}: {error}", entry.path().display()));
        }
    }
}

/// Make a run folder with the rule files, the solver runner and one test cell, and return it.
fn scratch(name: &str, cell: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("layout_failures").join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    copy_folder(&repository().join("tech"), &folder.join("tech"));
    copy_folder(&repository().join("tests/cases").join(cell), &folder.join("cells").join(cell));
    copy_folder(&repository().join("solver"), &folder.join("solver"));
    folder
}

fn netlist(folder: &Path, cell: &str) -> PathBuf {
    folder.join("cells").join(cell).join(format!("{cell}.cdl"))
}

fn source(folder: &Path, cell: &str) -> PathBuf {
    folder.join("cells").join(cell).join("layout.toml")
}

fn gds(folder: &Path, cell: &str) -> PathBuf {
    folder.join("build/gds").join(format!("{cell}.gds"))
}

fn lef(folder: &Path, cell: &str) -> PathBuf {
    folder.join("build/lef").join(format!("{cell}.lef"))
}

fn layout_command(folder: &Path, cell: &str, extra: &[&str], prefix: &[&str]) -> Output {
    let python = python();
    let mut args = vec!["layout", cell, "--out", "build"];
    args.extend_from_slice(extra);
    let binary = env!("CARGO_BIN_EXE_iterflop");
    let mut command = match prefix.split_first() {
        Some((program, rest)) => {
            let mut command = Command::new(program);
            command.args(rest).arg(binary);
            command
        }
        None => Command::new(binary),
    };
    let shown: Vec<&str> = prefix.iter().copied().chain(["iterflop"]).chain(args.iter().copied()).collect();
    eprintln!("  run in {}: {}", folder.display(), shown.join(" "));
    command
        .args(&args)
        .current_dir(folder)
        .env("ITERFLOP_PYTHON", python)
        .output()
        .expect("iterflop runs")
}

fn layout(folder: &Path, cell: &str, extra: &[&str]) -> Output {
    layout_command(folder, cell, extra, &[])
}

fn layout_passes(folder: &Path, cell: &str, prefix: &[&str]) {
    let output = layout_command(folder, cell, &[], prefix);
    assert!(output.status.success(), "the layout of {cell} failed:\n{}", String::from_utf8_lossy(&output.stderr));
}

/// Run a layout that must fail, and return its message.
fn layout_fails(folder: &Path, cell: &str, extra: &[&str]) -> String {
    let output = layout(folder, cell, extra);
    let message = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(!output.status.success(), "the layout should fail but passed:\n{message}");
    eprintln!("  failed as expected: {}", message.trim().lines().last().unwrap_or(""));
    message
}

/// Put dummy files where the GDS and LEF go, as an earlier run would have left them.
fn earlier_output(folder: &Path, cell: &str) {
    for path in [gds(folder, cell), lef(folder, cell)] {
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, "earlier output\n").unwrap();
    }
    eprintln!("  placed earlier GDS and LEF");
}

fn no_output(folder: &Path, cell: &str) {
    for path in [gds(folder, cell), lef(folder, cell)] {
        eprintln!("  check: {} is absent", path.strip_prefix(folder).unwrap().display());
        assert!(!path.exists(), "a failed layout left {}", path.display());
    }
}

fn same_output(first: &Path, second: &Path, cell: &str, what: &str) {
    for (a, b) in [(gds(first, cell), gds(second, cell)), (lef(first, cell), lef(second, cell))] {
        eprintln!("  check: {} is the same in both builds", a.strip_prefix(first).unwrap().display());
        assert!(std::fs::read(&a).unwrap() == std::fs::read(&b).unwrap(), "{} differs {what}", a.display());
    }
}

// Passing reference

#[test]
fn nand2_t_lays_out_at_its_committed_sites() {
    eprintln!("layout: {CELL} at its committed site count writes a GDS and a LEF");
    let folder = scratch("reference", CELL);
    let output = layout(&folder, CELL, &[]);
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "the layout of {CELL} failed:\n{message}");
    for path in [gds(&folder, CELL), lef(&folder, CELL)] {
        eprintln!("  check: {} exists and is not empty", path.strip_prefix(&folder).unwrap().display());
        let size = std::fs::metadata(&path).unwrap_or_else(|error| panic!("missing {}: {error}", path.display())).len();
        assert!(size > 0, "{} is empty", path.display());
    }
    let text = std::fs::read_to_string(lef(&folder, CELL)).unwrap();
    eprintln!("  check: the LEF describes MACRO {CELL}");
    assert!(text.contains(&format!("MACRO {CELL}")), "the LEF has no MACRO {CELL}");
}

// Repeatable answers

#[test]
fn nand2_t_rebuild_is_identical() {
    eprintln!("layout: two builds of {CELL} give the same GDS and LEF");
    let first = scratch("rebuild_first", CELL);
    let second = scratch("rebuild_second", CELL);
    for folder in [&first, &second] {
        layout_passes(folder, CELL, &[]);
    }
    same_output(&first, &second, CELL, "between two builds");
}

#[test]
fn nand2_t_answer_is_the_same_on_two_cores() {
    eprintln!("layout: {CELL} built on cores 0 and 1 only gives the same GDS and LEF as on every core");
    let narrow = scratch("two_cores", CELL);
    let wide = scratch("every_core", CELL);
    layout_passes(&narrow, CELL, &["taskset", "-c", "0,1"]);
    layout_passes(&wide, CELL, &[]);
    same_output(&narrow, &wide, CELL, "between two cores and every core");
}

#[test]
fn a_window_repaired_answer_is_the_same_on_two_cores() {
    eprintln!("layout: xor2_t, whose negotiated route is repaired by a window, gives the same GDS, LEF and routing report on cores 0 and 1 as on every core");
    let narrow = scratch("window_two_cores", "xor2_t");
    let wide = scratch("window_every_core", "xor2_t");
    layout_passes(&narrow, "xor2_t", &["taskset", "-c", "0,1"]);
    layout_passes(&wide, "xor2_t", &[]);
    same_output(&narrow, &wide, "xor2_t", "between two cores and every core");
    let report = |folder: &Path| -> Vec<String> {
        let text = std::fs::read_to_string(folder.join("build/layout/xor2_t/report.txt")).unwrap();
        text.lines().filter(|line| line.starts_with("first_route") || line.starts_with("routing_deterministic_time") || line.contains("broken_constraints")).map(String::from).collect()
    };
    let (first, second) = (report(&narrow), report(&wide));
    eprintln!("  check: the report's repair and first-route lines agree: {first:?}");
    assert!(first.iter().any(|line| line == "first_route_step windows_of_2_columns"), "{first:?}");
    assert_eq!(first, second);
}

#[test]
fn a_clash_free_negotiated_route_is_the_first_solution() {
    eprintln!("layout: the negotiated routes of inv_t and nor2_t break no constraint, and the whole model takes each as its first solution");
    for cell in ["inv_t", "nor2_t"] {
        let folder = scratch(&format!("clash_free_{cell}"), cell);
        layout_passes(&folder, cell, &[]);
        let report = std::fs::read_to_string(folder.join(format!("build/layout/{cell}/report.txt"))).unwrap();
        for line in ["hint_broken_constraints 0", "first_route_step negotiated_route"] {
            eprintln!("  check: {cell}'s report says '{line}'");
            assert!(report.lines().any(|text| text == line), "{cell}'s report lacks '{line}':\n{report}");
        }
        let answer = std::fs::read_to_string(folder.join(format!("build/layout/{cell}/route.answer.json"))).unwrap();
        let first = answer
            .split("\"first_solution_deterministic_time\": ")
            .nth(1)
            .and_then(|rest| rest.split([',', '}']).next())
            .and_then(|number| number.trim().parse::<f64>().ok())
            .expect("the answer has no first-solution time");
        eprintln!("  check: {cell}'s whole model found its first solution at {first} deterministic s");
        assert!(first < 0.05, "{cell}'s whole model took {first} deterministic s to its first solution");
    }
}

// Site limits

#[test]
fn sites_below_counting_bound_are_unsatisfiable() {
    eprintln!("layout: --sites 2 is below the counting bound; the run fails and removes the earlier GDS and LEF");
    let folder = scratch("below_bound", CELL);
    earlier_output(&folder, CELL);
    let message = layout_fails(&folder, CELL, &["--sites", "2"]);
    eprintln!("  check: the message says unsatisfiable");
    assert!(message.contains("unsatisfiable"), "the message does not say unsatisfiable:\n{message}");
    no_output(&folder, CELL);
}

// Routing failures

#[test]
fn unroutable_cell_names_its_blocking_nets() {
    eprintln!("layout: {UNROUTABLE_CELL} needs four pin tracks where 4 sites hold three; the core names the pins");
    let folder = scratch("unroutable", UNROUTABLE_CELL);
    earlier_output(&folder, UNROUTABLE_CELL);
    let message = layout_fails(&folder, UNROUTABLE_CELL, &[]);
    for words in ["unsatisfiable", "infeasible core"] {
        eprintln!("  check: the message says {words}");
        assert!(message.contains(words), "the message does not say {words}:\n{message}");
    }

    // Count pins named as whole words in the core
    let core = message.lines().find(|line| line.contains("infeasible core")).unwrap_or("");
    let names: Vec<&str> = core.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).collect();
    let named: Vec<&str> = UNROUTABLE_PINS.iter().copied().filter(|pin| names.contains(pin)).collect();
    eprintln!("  check: the core names at least three of {} (it names {})", UNROUTABLE_PINS.join(" "), named.join(" "));
    assert!(named.len() >= 3, "the core names only {named:?} of the pins:\n{message}");
    no_output(&folder, UNROUTABLE_CELL);
}

#[test]
fn routing_at_a_tiny_limit_is_undecided() {
    eprintln!("layout: {LARGE_CELL} with a routing limit of 0.000001 is undecided and leaves no GDS or LEF");
    let folder = scratch("tiny_limit", LARGE_CELL);
    let path = source(&folder, LARGE_CELL);
    let text = std::fs::read_to_string(&path).unwrap();
    let mut table: toml::Table = text.parse().unwrap_or_else(|error| panic!("cannot parse {}: {error}", path.display()));
    table.insert("routing_limit".to_string(), toml::Value::Float(0.000001));
    std::fs::write(&path, toml::to_string(&table).unwrap()).unwrap();
    eprintln!("  wrote {} with routing_limit = 0.000001", path.strip_prefix(&folder).unwrap().display());
    earlier_output(&folder, LARGE_CELL);
    let message = layout_fails(&folder, LARGE_CELL, &[]);
    eprintln!("  check: the message says undecided");
    assert!(message.contains("undecided"), "the message does not say undecided:\n{message}");
    no_output(&folder, LARGE_CELL);
}

// Netlist errors

#[test]
fn unknown_device_fails() {
    eprintln!("layout: a resistor in the netlist fails and leaves no GDS or LEF");
    let folder = scratch("unknown_device", CELL);
    let path = netlist(&folder, CELL);
    let text = std::fs::read_to_string(&path).unwrap();
    assert!(text.contains(".ENDS"), "the netlist of {CELL} has no .ENDS");
    std::fs::write(&path, text.replace(".ENDS", "R1 Y VSS 1k\n.ENDS")).unwrap();
    earlier_output(&folder, CELL);
    let message = layout_fails(&folder, CELL, &[]);
    eprintln!("  check: the message names the unknown device R1");
    assert!(message.contains("unknown device 'R1'"), "the message does not name the resistor:\n{message}");
    no_output(&folder, CELL);
}

#[test]
fn port_without_device_fails() {
    eprintln!("layout: a port that connects to no device fails and leaves no GDS or LEF");
    let folder = scratch("loose_port", CELL);
    let path = netlist(&folder, CELL);
    let text = std::fs::read_to_string(&path).unwrap();
    let header = format!(".SUBCKT {CELL} Y A B VDD VSS");
    assert!(text.contains(&header), "the netlist of {CELL} has no line {header}");
    std::fs::write(&path, text.replace(&header, &format!(".SUBCKT {CELL} Y A B C VDD VSS"))).unwrap();
    earlier_output(&folder, CELL);
    let message = layout_fails(&folder, CELL, &[]);
    eprintln!("  check: the message names port C");
    let expected = format!("port C of {CELL} connects to no device");
    assert!(message.contains(&expected), "the message does not name port C:\n{message}");
    no_output(&folder, CELL);
}

#[test]
fn missing_solver_runner_fails() {
    eprintln!("layout: {CELL} without solver/solve.py fails and leaves no GDS or LEF");
    let folder = scratch("no_runner", CELL);
    std::fs::remove_dir_all(folder.join("solver")).unwrap();
    let message = layout_fails(&folder, CELL, &[]);
    assert!(message.contains("no solver runner"), "unexpected message:\n{message}");
    no_output(&folder, CELL);
}

// Sections and trunks

fn sectioned(name: &str) -> PathBuf {
    let folder = scratch(name, UNROUTABLE_CELL);
    let cell = folder.join("cells").join(UNROUTABLE_CELL);
    std::fs::copy(cell.join("sections.toml"), cell.join("layout.toml")).unwrap();
    folder
}

#[test]
fn unroutable_section_fails_at_its_committed_width() {
    eprintln!("layout: {UNROUTABLE_CELL} in two sections fails with the model, the width and the status, and leaves no GDS or LEF");
    let folder = sectioned("sections_unroutable");
    earlier_output(&folder, UNROUTABLE_CELL);
    let message = layout_fails(&folder, UNROUTABLE_CELL, &[]);
    let expected = format!("routing model of section first of {UNROUTABLE_CELL} at 4 sites is unsatisfiable");
    eprintln!("  check: the message says '{expected}'");
    assert!(message.contains(&expected), "unexpected message:\n{message}");
    no_output(&folder, UNROUTABLE_CELL);
}

fn explore(folder: &Path, extra: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_iterflop"))
        .args(["explore", UNROUTABLE_CELL, "--jobs", "2", "--out", "build"])
        .args(extra)
        .current_dir(folder)
        .env("ITERFLOP_PYTHON", python())
        .output()
        .expect("iterflop runs");
    (output.status.success(), String::from_utf8_lossy(&output.stdout).to_string(), String::from_utf8_lossy(&output.stderr).to_string())
}

fn explore_prints(printed: &str, expected: &[&str]) {
    for line in expected {
        eprintln!("  check: explore prints '{line}'");
        assert!(printed.contains(line), "explore did not print '{line}':\n{printed}");
    }
}

/// A sectioned run folder with the kit rule fault patch where the explore fault lists name it.
fn explore_folder(name: &str) -> PathBuf {
    let folder = sectioned(name);
    std::fs::create_dir_all(folder.join("tests/faults")).unwrap();
    std::fs::copy(repository().join("tests/faults/cnt_f_spacing.patch"), folder.join("tests/faults/cnt_f_spacing.patch")).unwrap();
    folder
}

#[test]
fn explore_ends_an_unroutable_section_with_its_core() {
    eprintln!("explore: {UNROUTABLE_CELL} at 4 sites widens its first section, which then needs 5 sites, and stops at the widest width with the section and core");
    let folder = explore_folder("sections_explore");
    let (passed, printed, message) = explore(&folder, &["--sites", "4", "--widest", "4", "--placements", "1", "--signoff", "cells/pins_t/explore_rule_fault.toml"]);
    assert!(!passed, "explore should fail but passed:\n{printed}");
    explore_prints(&printed, &["section first widened to 2 columns"]);
    eprintln!("  check: no net is promoted to a trunk");
    assert!(!printed.contains("promoting"), "explore promoted a net:\n{printed}");
    let expected = "unsatisfiable at 4 sites, the widest given: unsatisfiable in section first, core A1, Y1";
    eprintln!("  check: the message says '{expected}'");
    assert!(message.contains(expected), "unexpected message:\n{message}");
    eprintln!("  check: no GDS or LEF anywhere in the run folder");
    assert!(!folder.join("build/gds").exists() && !folder.join("build/lef").exists(), "explore wrote a cell");
    assert!(!folder.join("build/explore/pins_t/commit.toml").exists(), "explore wrote a source to commit");
}

#[test]
fn explore_widens_a_narrow_section_until_it_routes() {
    eprintln!("explore: {UNROUTABLE_CELL} from 4 sites widens its sections column by column and commits 6 sites, where the rule fault copy also routes");
    let folder = explore_folder("sections_widened");
    let (passed, printed, message) = explore(&folder, &["--sites", "4", "--widest", "6", "--placements", "2", "--signoff", "cells/pins_t/explore_rule_fault.toml"]);
    assert!(passed, "explore failed:\n{printed}\n{message}");
    explore_prints(&printed, &["section first widened to 2 columns", "section second widened to 2 columns", "fault copy cnt_f_spacing: routed", "routes at 6 sites (4 columns)"]);
    let commit = std::fs::read_to_string(folder.join("build/explore/pins_t/commit.toml")).expect("explore writes the source to commit");
    for line in ["sites = 6", "section_order = [", "columns = 2"] {
        eprintln!("  check: the source to commit holds '{line}'");
        assert!(commit.contains(line), "the source to commit lacks '{line}':\n{commit}");
    }
    eprintln!("  check: the committed source routes on its own");
    std::fs::copy(folder.join("build/explore/pins_t/commit.toml"), source(&folder, UNROUTABLE_CELL)).unwrap();
    layout_passes(&folder, UNROUTABLE_CELL, &[]);
}

#[test]
fn an_undecided_fault_copy_stops_the_commit() {
    eprintln!("explore: {UNROUTABLE_CELL} routes at 5 sites, its copy with a tiny routing limit is undecided there, so 5 sites are not committed");
    let folder = explore_folder("sections_fault_copy");
    let (passed, printed, message) = explore(&folder, &["--sites", "5", "--widest", "5", "--placements", "1", "--signoff", "cells/pins_t/explore_faults.toml"]);
    assert!(!passed, "explore should fail but passed:\n{printed}");
    explore_prints(&printed, &["placement 1 (first flipped, second): routed", "fault copy cnt_f_spacing: routed", "fault copy tiny_limit of placement 1 is undecided at 5 sites, so the width is not committed"]);
    assert!(message.contains("unsatisfiable at 5 sites, the widest given"), "unexpected message:\n{message}");
    assert!(!folder.join("build/explore/pins_t/commit.toml").exists(), "explore wrote a source to commit");
}

#[test]
fn a_trunk_inside_one_section_is_refused() {
    eprintln!("layout: {UNROUTABLE_CELL} in two sections with a trunk on A1, which meets only the first, fails as an input error naming A1");
    let folder = sectioned("sections_local_trunk");
    let path = source(&folder, UNROUTABLE_CELL);
    let text = std::fs::read_to_string(&path).unwrap() + "\n[[trunk]]\nnet = \"A1\"\n";
    std::fs::write(&path, text).unwrap();
    earlier_output(&folder, UNROUTABLE_CELL);
    let message = layout_fails(&folder, UNROUTABLE_CELL, &["--sites", "5"]);
    assert!(message.contains("trunk A1 joins no two sections"), "unexpected message:\n{message}");
    assert!(!message.contains("unsatisfiable"), "an input error reads as unsatisfiable:\n{message}");
    no_output(&folder, UNROUTABLE_CELL);
}

#[test]
fn joining_net_without_a_trunk_fails() {
    eprintln!("layout: {LARGE_CELL} in two sections without the trunk of a joining net fails and names the net");
    let folder = scratch("sections_no_trunk", LARGE_CELL);
    let path = source(&folder, LARGE_CELL);
    let text = std::fs::read_to_string(&path).unwrap();
    let sections = "\n[[section]]\nname = \"gate\"\ndevices = [\"MNG1\", \"MPG1\", \"MNG2\", \"MPG2\"]\n\n[[section]]\nname = \"store\"\ndevices = [\"MNT\", \"MPT\", \"MNY\", \"MNR\", \"MPY\", \"MPR\", \"MPF1\", \"MPF2\", \"MNF2\", \"MNF1\", \"MNQ\", \"MPQ\"]\n\n[[trunk]]\nnet = \"gp\"\n";
    std::fs::write(&path, text + sections).unwrap();
    earlier_output(&folder, LARGE_CELL);
    let message = layout_fails(&folder, LARGE_CELL, &[]);
    eprintln!("  check: the message names net gn");
    assert!(message.contains("net gn joins sections gate and store and has no trunk"), "unexpected message:\n{message}");
    no_output(&folder, LARGE_CELL);
}

#[test]
fn sectioned_cell_routes_one_site_wider() {
    eprintln!("layout: {UNROUTABLE_CELL} in two sections routes at 5 sites, the second section beside the fixed wires of the first");
    let folder = sectioned("sections_routed");
    let output = layout(&folder, UNROUTABLE_CELL, &["--sites", "5"]);
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "the layout failed:\n{message}");
    for expected in ["with the wires of section", "trunk Metal2 cuts 0 block tracks"] {
        eprintln!("  check: the run prints '{expected}'");
        assert!(message.contains(expected), "the run did not print '{expected}':\n{message}");
    }
    for path in [gds(&folder, UNROUTABLE_CELL), lef(&folder, UNROUTABLE_CELL)] {
        assert!(path.exists(), "no {}", path.display());
    }
}

#[test]
fn six_sections_fail_as_an_input_error() {
    eprintln!("layout: {LARGE_CELL} in six sections fails before placement with an input error, not as unsatisfiable");
    let folder = scratch("sections_six", LARGE_CELL);
    let path = source(&folder, LARGE_CELL);
    let mut text = std::fs::read_to_string(&path).unwrap();
    let groups = [
        vec!["MNG1", "MPG1"],
        vec!["MNG2", "MPG2"],
        vec!["MNT", "MPT"],
        vec!["MNY", "MNR", "MPY", "MPR"],
        vec!["MPF1", "MPF2", "MNF2", "MNF1"],
        vec!["MNQ", "MPQ"],
    ];
    for (index, devices) in groups.iter().enumerate() {
        text.push_str(&format!("\n[[section]]\nname = \"s{index}\"\ndevices = {devices:?}\n"));
    }
    for net in ["gn", "gp", "x", "y"] {
        text.push_str(&format!("\n[[trunk]]\nnet = \"{net}\"\n"));
    }
    std::fs::write(&path, text).unwrap();
    let message = layout_fails(&folder, LARGE_CELL, &[]);
    assert!(message.contains("6 sections; the trunk model orders at most 5"), "unexpected message:\n{message}");
    assert!(!message.contains("unsatisfiable"), "an input error reads as unsatisfiable:\n{message}");
    no_output(&folder, LARGE_CELL);
}

#[test]
fn sections_below_their_counting_bound_are_unsatisfiable() {
    eprintln!("layout: {UNROUTABLE_CELL} in two sections at 3 sites is below the sum of their counting bounds and fails before placement");
    let folder = sectioned("sections_bound");
    earlier_output(&folder, UNROUTABLE_CELL);
    let message = layout_fails(&folder, UNROUTABLE_CELL, &["--sites", "3"]);
    let expected = format!("placement of {UNROUTABLE_CELL} at 3 sites is unsatisfiable: its sections' counting bounds add up to 2 columns and 3 sites allow 1");
    assert!(message.contains(&expected), "unexpected message:\n{message}");
    no_output(&folder, UNROUTABLE_CELL);
}
