// Layout source reader

use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct Stage {
    pub name: String,
    pub devices: Vec<String>,
    /// part of the cell's routing limit that a section's routing may use; the sections without one share what is left
    #[serde(default)]
    pub share: Option<f64>,
    /// gate columns that the group takes, where it needs more than its counting bound: its placement gets no more
    #[serde(default)]
    pub columns: Option<usize>,
}

/// A net that joins sections, on a horizontal Metal2 trunk.
#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct TrunkSource {
    pub net: String,
    /// Metal2 where given; a trunk on any other layer is refused
    pub layer: Option<String>,
}

#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub struct LayoutSource {
    pub cell: String,
    /// sites allowed for the cell
    pub sites: i64,
    /// signal pins from left to right
    pub pins: Vec<String>,
    /// deterministic time of one placement solve
    pub placement_limit: f64,
    /// deterministic time of the routing solve
    pub routing_limit: f64,
    /// placement cost of one column, against 30 for crowded or split gate columns
    pub column_weight: i64,
    /// Metal1 stops in each half pitch: 1 for slots and gates alone, 3 to add the thirds between them
    #[serde(default = "one")]
    pub metal1_stops: i64,
    #[serde(default)]
    pub stage: Vec<Stage>,
    /// stage order and flips found by a designer's run, each stage name once with " flipped" where it is
    #[serde(default)]
    pub stage_order: Option<Vec<String>>,
    /// sections placed and routed each on its own, joined by trunks
    #[serde(default)]
    pub section: Vec<Stage>,
    /// section order and flips found by `explore`, written as stage_order is
    #[serde(default)]
    pub section_order: Option<Vec<String>>,
    #[serde(default)]
    pub trunk: Vec<TrunkSource>,
}

fn one() -> i64 {
    1
}

pub fn read(path: &Path) -> Result<LayoutSource, String> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| format!("cannot read layout source {}: {error}", path.display()))?;
    let source: LayoutSource =
        toml::from_str(&text).map_err(|error| format!("cannot parse layout source {}: {error}", path.display()))?;
    if source.sites < 1 {
        return Err(format!("{}: sites must be at least 1", path.display()));
    }
    if !(1..=4).contains(&source.metal1_stops) {
        return Err(format!("{}: metal1_stops must be 1 to 4", path.display()));
    }
    if !(source.placement_limit > 0.0 && source.routing_limit > 0.0) {
        return Err(format!("{}: solver limits must be positive", path.display()));
    }
    if !source.section.is_empty() && !source.stage.is_empty() {
        return Err(format!("{}: a layout source has stages or sections, not both", path.display()));
    }
    if source.stage.iter().any(|stage| stage.share.is_some()) {
        return Err(format!("{}: a share of the routing limit belongs to a section, not a stage", path.display()));
    }
    let given: f64 = source.section.iter().filter_map(|section| section.share).sum();
    if source.section.iter().any(|section| section.share.is_some_and(|share| share <= 0.0)) || given > 1.0 + 1e-9 {
        return Err(format!("{}: section shares of the routing limit must be positive and add up to at most 1, and they add up to {given}", path.display()));
    }
    if source.stage_order.is_some() && source.stage.is_empty() {
        return Err(format!("{}: stage_order orders stages, and the source has none", path.display()));
    }
    if source.section_order.is_some() && source.section.is_empty() {
        return Err(format!("{}: section_order orders sections, and the source has none", path.display()));
    }
    if source.section.is_empty() && !source.trunk.is_empty() {
        return Err(format!("{}: trunks join sections, and the source has none", path.display()));
    }
    for trunk in &source.trunk {
        if let Some(layer) = &trunk.layer {
            // a Metal1 trunk walls off every NMOS-to-PMOS join under its span
            if layer != "Metal2" {
                return Err(format!("{}: trunk {} lies on {layer}; trunks lie on Metal2 only", path.display(), trunk.net));
            }
        }
    }
    Ok(source)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn read_text(name: &str, text: &str) -> Result<LayoutSource, String> {
        let path = std::env::temp_dir().join(format!("iterflop_source_{}_{name}.toml", std::process::id()));
        std::fs::write(&path, text).unwrap();
        let result = read(&path);
        let _ = std::fs::remove_file(&path);
        result
    }

    const HEAD: &str = "cell = \"x\"\nsites = 20\npins = [\"A\"]\nplacement_limit = 1.0\nrouting_limit = 1.0\ncolumn_weight = 50\n\n[[section]]\nname = \"a\"\ndevices = [\"M1\"]\n\n";

    #[test]
    fn section_shares_past_the_whole_limit_are_refused() {
        eprintln!("layout source: section shares adding up to 1 are read, 1.05 is refused, and so is a share of zero");
        let two = |a: &str, b: &str| format!("cell = \"x\"\nsites = 20\npins = [\"A\"]\nplacement_limit = 1.0\nrouting_limit = 1.0\ncolumn_weight = 50\n\n[[section]]\nname = \"a\"\ndevices = [\"M1\"]\nshare = {a}\n\n[[section]]\nname = \"b\"\ndevices = [\"M2\"]\nshare = {b}\n");
        assert!(read_text("whole", &two("0.6", "0.4")).is_ok());
        assert!(read_text("over", &two("0.6", "0.45")).unwrap_err().contains("add up to 1.05"));
        assert!(read_text("zero", &two("0.0", "0.4")).is_err());
    }

    #[test]
    fn a_metal1_trunk_is_refused_by_name() {
        eprintln!("layout source: a trunk on Metal1 is refused with its net named, one on Metal2 or without a layer is read");
        let message = read_text("metal1", &format!("{HEAD}[[trunk]]\nnet = \"clkp\"\nlayer = \"Metal1\"\n")).unwrap_err();
        assert!(message.contains("trunk clkp lies on Metal1"), "{message}");
        assert!(read_text("metal2", &format!("{HEAD}[[trunk]]\nnet = \"clkp\"\nlayer = \"Metal2\"\n")).is_ok());
        assert!(read_text("none", &format!("{HEAD}[[trunk]]\nnet = \"clkp\"\n")).is_ok());
    }
}
