// iterflop command line

mod boolexpr;
mod cellfn;
mod char_cmd;
mod charz;
mod conflict;
mod cpsat;
mod cuts;
mod draw;
mod explore;
mod frame;
mod geom;
mod gds_out;
mod grid;
mod hint;
mod kit;
mod layout;
mod lef_out;
mod libwrite;
mod liberty;
mod netlist;
mod place;
mod route;
mod route_model;
mod rules;
mod section;
mod source;
mod spicedeck;
mod tech;
mod template;
mod trunk;
mod verilog_out;

use std::process::ExitCode;

fn usage() -> String {
    [
        "usage: iterflop COMMAND [ARGS]",
        "  template [--kit NAME] [--out FILE]    read the kit's row template",
        "  rules [--kit NAME] [--out FILE]       read the kit's DRC rule table",
        "  layout CELL [--sites N] [--library DIR] [--source FILE] [--rules FILE] [--out DIR]   place, route and write GDS and LEF",
        "  explore CELL [--sites N] [--widest N] [--placements N] [--jobs N] [--signoff FILE] [--library DIR] [--source FILE] [--out DIR]   widen sections or stages by columns until a placement and the fault copies route",
        "  lef-library                           join build/lef/*.lef into build/lef/iterflop.lef",
        "  char CELL CORNER [--netlist FILE] [--function FILE] [--area UM2] [--out DIR] [--jobs N]   characterise one cell with ngspice",
        "  liberty CORNER --name LIBRARY --out FILE CELL.lib ...   join characterised cells into a Liberty library",
        "  verilog CELL --out FILE [--lib LIBERTY] [--function FILE]   write a cell's Verilog model, timed from a typical Liberty",
    ]
    .join("\n")
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let Some(command) = args.first() else {
        eprintln!("{}", usage());
        return ExitCode::from(2);
    };
    let rest = &args[1..];
    let result = match command.as_str() {
        "template" => template::run(rest),
        "rules" => rules::run(rest),
        "layout" => layout::run(rest),
        "explore" => explore::run(rest),
        "lef-library" => lef_out::run_library(rest),
        "char" => char_cmd::run(rest),
        "liberty" => libwrite::run(rest),
        "verilog" => verilog_out::run(rest),
        "help" | "--help" | "-h" => {
            println!("{}", usage());
            Ok(())
        }
        other => Err(format!("unknown command '{other}'\n{}", usage())),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("iterflop: {message}");
            ExitCode::from(1)
        }
    }
}
