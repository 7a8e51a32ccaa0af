// iterflop liberty: a whole Liberty library from characterised cell groups

use crate::charz::{CONSTRAINT_SLEWS, LOADS, SLEWS};
use crate::spicedeck::Corner;
use std::path::{Path, PathBuf};

fn row(values: &[f64]) -> String {
    values.iter().map(|v| format!("{v}")).collect::<Vec<_>>().join(", ")
}

/// The library header: units, thresholds and the driver waveform follow the
/// kit's Liberty (a straight ramp, 50% delays, 20% to 80% slews).
pub fn header(name: &str, corner: &Corner, command: &str) -> String {
    let mut t = format!("/* Written by iterflop liberty; rebuild with: {command} */\n");
    t += &format!("library ({name}) {{\n");
    t += "  delay_model : table_lookup;\n  in_place_swap_mode : match_footprint;\n";
    t += "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  current_unit : \"1uA\";\n";
    t += "  capacitive_load_unit (1,pf);\n  leakage_power_unit : \"1pW\";\n  pulling_resistance_unit : \"1kohm\";\n";
    t += "  input_threshold_pct_rise : 50;\n  input_threshold_pct_fall : 50;\n";
    t += "  output_threshold_pct_rise : 50;\n  output_threshold_pct_fall : 50;\n";
    t += "  slew_lower_threshold_pct_rise : 20;\n  slew_lower_threshold_pct_fall : 20;\n";
    t += "  slew_upper_threshold_pct_rise : 80;\n  slew_upper_threshold_pct_fall : 80;\n";
    t += "  slew_derate_from_library : 1;\n";
    t += "  default_cell_leakage_power : 0;\n  default_fanout_load : 1;\n";
    t += "  default_inout_pin_cap : 0.006;\n  default_input_pin_cap : 0.006;\n  default_output_pin_cap : 0;\n";
    t += &format!("  default_max_capacitance : {};\n  default_max_transition : {};\n", LOADS[LOADS.len() - 1], SLEWS[SLEWS.len() - 1]);
    t += "  default_leakage_power_density : 0;\n";
    t += &format!("  nom_process : 1;\n  nom_temperature : {};\n  nom_voltage : {};\n", corner.temp, corner.vdd);
    t += &format!(
        "  operating_conditions ({name}) {{\n    process : 1;\n    temperature : {};\n    voltage : {};\n  }}\n  default_operating_conditions : {name};\n",
        corner.temp, corner.vdd
    );
    t += &format!(
        "  lu_table_template (delay_template_5x5) {{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}\n",
        row(&SLEWS),
        row(&LOADS)
    );
    t += &format!(
        "  power_lut_template (energy_template_5x5) {{\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}\n",
        row(&SLEWS),
        row(&LOADS)
    );
    t += &format!("  power_lut_template (passive_energy_template_5x1) {{\n    variable_1 : input_transition_time;\n    index_1 (\"{}\");\n  }}\n", row(&SLEWS));
    t += &format!(
        "  lu_table_template (constraint_template_2x2) {{\n    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}\n",
        row(&CONSTRAINT_SLEWS),
        row(&CONSTRAINT_SLEWS)
    );
    t += &format!("  lu_table_template (mpw_constraint_template_2) {{\n    variable_1 : constrained_pin_transition;\n    index_1 (\"{}\");\n  }}\n", row(&CONSTRAINT_SLEWS));
    t
}

pub fn run(args: &[String]) -> Result<(), String> {
    let usage = "usage: iterflop liberty CORNER --name LIBRARY --out FILE CELL.lib ...";
    let mut positional = Vec::new();
    let mut out = None;
    let mut name = None;
    let mut i = 0;
    while i < args.len() {
        match args[i].as_str() {
            "--out" => {
                out = Some(PathBuf::from(args.get(i + 1).ok_or(usage)?));
                i += 2;
            }
            "--name" => {
                name = Some(args.get(i + 1).ok_or(usage)?.clone());
                i += 2;
            }
            a if a.starts_with("--") => return Err(format!("unknown option {a}\n{usage}")),
            a => {
                positional.push(a.to_string());
                i += 1;
            }
        }
    }
    let (Some(out), Some(name)) = (out, name) else { return Err(usage.into()) };
    if positional.len() < 2 {
        return Err(usage.into());
    }
    let corner = Corner::read(Path::new("signoff/iterflop.limits.toml"), &positional[0])?;
    let command = format!("iterflop liberty {}", args.join(" "));
    let mut text = header(&name, &corner, &command);
    for cell in &positional[1..] {
        let body = std::fs::read_to_string(cell).map_err(|e| format!("cannot read {cell}: {e}"))?;
        if !body.contains(&format!("at {},", corner.name)) {
            return Err(format!("{cell} was not characterised at {}", corner.name));
        }
        text += &body;
    }
    text += "}\n";
    // the joined file must read back
    crate::liberty::parse(&text).map_err(|e| format!("the written library does not read back: {e}"))?;
    if let Some(dir) = out.parent() {
        std::fs::create_dir_all(dir).map_err(|e| e.to_string())?;
    }
    std::fs::write(&out, text).map_err(|e| format!("cannot write {}: {e}", out.display()))?;
    println!("wrote {}", out.display());
    Ok(())
}
