// Width and trunk search

use crate::layout::{self, Inputs};
use crate::section::{self, Status};
use crate::source::TrunkSource;
use std::path::PathBuf;

/// Sites tried past the first width unless --widest says otherwise.
const WIDEST_STEP: i64 = 8;

pub fn run(args: &[String]) -> Result<(), String> {
    // split off the explore options and hand the rest to the layout options
    let mut rest = Vec::new();
    let mut widest: Option<i64> = None;
    let mut words = args.iter();
    while let Some(word) = words.next() {
        if word == "--widest" {
            let value = words.next().ok_or("explore: --widest needs a value")?;
            widest = Some(value.parse().map_err(|_| "explore: --widest takes a whole number".to_string())?);
        } else {
            rest.push(word.clone());
        }
    }
    let options = layout::options(&rest)?;
    let mut inputs = layout::inputs(&options)?;
    let cell = options.cell.clone();
    if inputs.source.section.is_empty() {
        return Err(format!("explore {cell}: the layout source has no sections"));
    }
    let first = options.sites.unwrap_or_else(|| narrowest(&inputs));
    let last = widest.unwrap_or(first + WIDEST_STEP);
    let folder: PathBuf = options.out.join("explore").join(&cell);

    // every joining net starts on a trunk
    let sections = layout::members(&inputs.subckt, &inputs.source.section, "section")?;
    let mut initial = inputs.source.trunk.clone();
    for net in section::joining_nets(&inputs.subckt, &sections).keys() {
        if !initial.iter().any(|trunk| &trunk.net == net) {
            initial.push(TrunkSource { net: net.clone(), layer: None });
        }
    }

    for sites in first..=last {
        inputs.source.trunk = initial.clone();
        loop {
            let names: Vec<&str> = inputs.source.trunk.iter().map(|trunk| trunk.net.as_str()).collect();
            println!("explore {cell}: {sites} sites, trunks {}", names.join(", "));
            let outcome = layout::lay_out(&inputs, sites, &folder.join(format!("sites_{sites}")));
            let failure = match outcome {
                Ok(_) => {
                    print_result(&cell, sites, &folder.join(format!("sites_{sites}")));
                    println!("explore {cell}: routes at {sites} sites; commit these trunks in the layout source:");
                    for trunk in &inputs.source.trunk {
                        println!("[[trunk]]\nnet = \"{}\"\n", trunk.net);
                    }
                    return Ok(());
                }
                Err(failure) => failure,
            };
            print_result(&cell, sites, &folder.join(format!("sites_{sites}")));
            match failure.status {
                Status::Undecided => {
                    return Err(format!("explore {cell}: undecided at {sites} sites, so the search stops here: {}", failure.message));
                }
                Status::Error => return Err(format!("explore {cell}: {}", failure.message)),
                Status::Unsatisfiable => {}
            }
            let new: Vec<String> = failure.core.iter().filter(|net| !inputs.source.trunk.iter().any(|trunk| &trunk.net == *net)).cloned().collect();
            match (&failure.section, new.is_empty()) {
                (Some(name), false) => {
                    println!("explore {cell}: section {name} is unsatisfiable; promoting {} to trunks", new.join(", "));
                    inputs.source.trunk.extend(new.into_iter().map(|net| TrunkSource { net, layer: None }));
                }
                (Some(name), true) => {
                    println!(
                        "explore {cell}: unsatisfiable at {sites} sites: section {name}, core {}, with nothing new to promote",
                        if failure.core.is_empty() { "none".to_string() } else { failure.core.join(", ") }
                    );
                    println!("explore {cell}: {}", failure.message);
                    break;
                }
                (None, _) => {
                    println!("explore {cell}: unsatisfiable at {sites} sites: {}", failure.message);
                    break;
                }
            }
        }
    }
    Err(format!("explore {cell}: unsatisfiable at every width from {first} to {last} sites"))
}

/// The fewest sites whose columns hold the counting bound of every section.
fn narrowest(inputs: &Inputs) -> i64 {
    let bound = section::counting_bound(&inputs.subckt, &inputs.source);
    (1..).find(|&sites| inputs.frame.columns_for_sites(sites) >= bound).unwrap()
}

/// Echo the trunk and cut tables that the attempt wrote.
fn print_result(cell: &str, sites: i64, folder: &std::path::Path) {
    if let Ok(text) = std::fs::read_to_string(folder.join("sections.txt")) {
        for line in text.lines() {
            println!("explore {cell}: {sites} sites: {line}");
        }
    }
}
