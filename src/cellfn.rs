// Cell function: pins, output functions and the flip-flop, from a cell's
// function file or from the kit's Liberty

use crate::boolexpr::{assignments, Expr};
use crate::liberty;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Clone, Debug)]
pub struct Output {
    pub name: String,
    pub function_text: String,
    pub function: Expr,
}

/// An asynchronous control: its pin and the level at which it acts.
#[derive(Clone, Debug, PartialEq)]
pub struct Control {
    pub pin: String,
    pub active: bool,
    pub text: String,
}

#[derive(Clone, Debug)]
pub struct Flop {
    pub clock: String,
    pub next_text: String,
    pub next: Expr,
    pub clear: Option<Control>,
    pub preset: Option<Control>,
}

#[derive(Clone, Debug)]
pub struct CellFn {
    pub name: String,
    /// area in um2
    pub area: f64,
    pub inputs: Vec<String>,
    pub outputs: Vec<Output>,
    pub flop: Option<Flop>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct FileOutput {
    name: String,
    function: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct FileFlop {
    clocked_on: String,
    next_state: String,
    clear: Option<String>,
    preset: Option<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct FunctionFile {
    cell: String,
    inputs: Vec<String>,
    output: Vec<FileOutput>,
    ff: Option<FileFlop>,
}

/// Read "!PIN" or "PIN" as an asynchronous control.
fn control(text: &str, inputs: &[String]) -> Result<Control, String> {
    let expr = Expr::parse(text)?;
    let (pin, active) = match &expr {
        Expr::Var(name) => (name.clone(), true),
        Expr::Not(inner) => match inner.as_ref() {
            Expr::Var(name) => (name.clone(), false),
            _ => return Err(format!("control '{text}' must be one pin or its negation")),
        },
        _ => return Err(format!("control '{text}' must be one pin or its negation")),
    };
    if !inputs.contains(&pin) {
        return Err(format!("control '{text}' names {pin}, which is no input"));
    }
    Ok(Control { pin, active, text: text.to_string() })
}

impl CellFn {
    pub(crate) fn build(
        name: &str,
        area: f64,
        inputs: Vec<String>,
        outputs: Vec<(String, String)>,
        ff: Option<(String, String, Option<String>, Option<String>)>,
    ) -> Result<CellFn, String> {
        if inputs.is_empty() || outputs.is_empty() {
            return Err(format!("{name}: a cell needs inputs and outputs"));
        }
        let flop = match ff {
            None => None,
            Some((clock, next_text, clear, preset)) => {
                if !inputs.contains(&clock) {
                    return Err(format!("{name}: clocked_on '{clock}' is no input"));
                }
                let next = Expr::parse(&next_text)?;
                let clear = clear.map(|c| control(&c, &inputs)).transpose()?;
                let preset = preset.map(|c| control(&c, &inputs)).transpose()?;
                Some(Flop { clock, next_text, next, clear, preset })
            }
        };
        let mut known: Vec<String> = inputs.clone();
        if flop.is_some() {
            known.push("IQ".into());
            known.push("IQN".into());
        }
        let mut outs = Vec::new();
        for (out_name, text) in outputs {
            let function = Expr::parse(&text)?;
            for used in function.names() {
                if !known.contains(&used) {
                    return Err(format!("{name}: function of {out_name} names {used}, which is no input or state"));
                }
            }
            outs.push(Output { name: out_name, function_text: text, function });
        }
        if let Some(f) = &flop {
            for used in f.next.names() {
                if !known.contains(&used) || used == f.clock {
                    return Err(format!("{name}: next_state names {used}, which is no data input or state"));
                }
            }
        }
        Ok(CellFn { name: name.to_string(), area, inputs, outputs: outs, flop })
    }

    /// Read a function file (cells/CELL/function.toml). The area comes from elsewhere.
    pub fn from_file(path: &Path, area: f64) -> Result<CellFn, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        let file: FunctionFile = toml::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))?;
        let ff = file.ff.map(|f| (f.clocked_on, f.next_state, f.clear, f.preset));
        CellFn::build(
            &file.cell,
            area,
            file.inputs,
            file.output.into_iter().map(|o| (o.name, o.function)).collect(),
            ff,
        )
        .map_err(|e| format!("{}: {e}", path.display()))
    }

    /// Read a cell's pins and function from a Liberty library, never its tables.
    pub fn from_liberty(lib: &liberty::Group, name: &str) -> Result<CellFn, String> {
        let cell = lib.child("cell", name).ok_or_else(|| format!("cell {name} is not in the Liberty file"))?;
        let area: f64 = cell
            .attr("area")
            .ok_or_else(|| format!("{name} has no area"))?
            .parse()
            .map_err(|_| format!("{name}: bad area"))?;
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        for pin in cell.children("pin") {
            let pin_name = pin.args.first().cloned().unwrap_or_default();
            match pin.attr("direction") {
                Some("input") => inputs.push(pin_name),
                Some("output") => {
                    let function = pin.attr("function").ok_or_else(|| format!("{name}: output {pin_name} has no function"))?;
                    outputs.push((pin_name, function.to_string()));
                }
                other => return Err(format!("{name}: pin {pin_name} has direction {other:?}")),
            }
        }
        let ff = match cell.children("ff").next() {
            None => None,
            Some(group) => {
                if group.args.first().map(|a| a.as_str()) != Some("IQ") {
                    return Err(format!("{name}: the ff group must name IQ first"));
                }
                let clock = group.attr("clocked_on").ok_or_else(|| format!("{name}: ff has no clocked_on"))?;
                let next = group.attr("next_state").ok_or_else(|| format!("{name}: ff has no next_state"))?;
                Some((
                    clock.to_string(),
                    next.to_string(),
                    group.attr("clear").map(|s| s.to_string()),
                    group.attr("preset").map(|s| s.to_string()),
                ))
            }
        };
        if cell.children("latch").next().is_some() || cell.children("statetable").next().is_some() {
            return Err(format!("{name}: latches and state tables are not characterised"));
        }
        CellFn::build(name, area, inputs, outputs, ff)
    }

    /// Inputs that are neither the clock nor an asynchronous control.
    pub fn data_pins(&self) -> Vec<String> {
        let mut skip = Vec::new();
        if let Some(f) = &self.flop {
            skip.push(f.clock.clone());
            if let Some(c) = &f.clear {
                skip.push(c.pin.clone());
            }
            if let Some(p) = &f.preset {
                skip.push(p.pin.clone());
            }
        }
        self.inputs.iter().filter(|p| !skip.contains(p)).cloned().collect()
    }

    /// Next state for data values and the present state.
    pub fn next_state(&self, data: &BTreeMap<String, bool>, iq: bool) -> Result<bool, String> {
        let flop = self.flop.as_ref().ok_or("not a flip-flop")?;
        let mut values = data.clone();
        values.insert("IQ".into(), iq);
        values.insert("IQN".into(), !iq);
        flop.next.eval(&values)
    }

    /// An output's value from the inputs and, in a flip-flop, the state.
    pub fn output_value(&self, output: &Output, inputs: &BTreeMap<String, bool>, iq: bool) -> Result<bool, String> {
        let mut values = inputs.clone();
        values.insert("IQ".into(), iq);
        values.insert("IQN".into(), !iq);
        output.function.eval(&values)
    }

    /// Data vectors (over data_pins) whose next state is `to` from state `from`.
    pub fn loading(&self, from: bool, to: bool) -> Result<Vec<BTreeMap<String, bool>>, String> {
        let mut out = Vec::new();
        for v in assignments(&self.data_pins()) {
            if self.next_state(&v, from)? == to {
                out.push(v);
            }
        }
        Ok(out)
    }

    /// Side states of a data pin's constraint: vectors of the other data pins and
    /// a present state, such that the pin's transition `rising` changes the
    /// state that the next clock edge stores. Returns (others, iq, stored before,
    /// stored after), in both present states where both qualify.
    pub fn constraint_states(&self, pin: &str, rising: bool) -> Result<Vec<(BTreeMap<String, bool>, bool, bool, bool)>, String> {
        let others: Vec<String> = self.data_pins().into_iter().filter(|p| p != pin).collect();
        let mut out = Vec::new();
        for v in assignments(&others) {
            for iq in [false, true] {
                let mut before = v.clone();
                before.insert(pin.to_string(), !rising);
                let mut after = v.clone();
                after.insert(pin.to_string(), rising);
                let s0 = self.next_state(&before, iq)?;
                let s1 = self.next_state(&after, iq)?;
                if s0 != s1 {
                    out.push((v.clone(), iq, s0, s1));
                }
            }
        }
        Ok(out)
    }
}

/// The kit's Liberty for a corner name.
pub fn kit_liberty(corner: &str) -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let path = PathBuf::from(root).join(crate::kit::KIT).join(format!("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"));
    if !path.is_file() {
        return Err(format!("the kit has no Liberty {}", path.display()));
    }
    Ok(path)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn dfre() -> CellFn {
        CellFn::build(
            "t",
            1.0,
            vec!["CLK".into(), "D".into(), "DE".into(), "RESET_B".into()],
            vec![("Q".into(), "IQ".into())],
            Some(("CLK".into(), "(D&DE)|(IQ&!DE)".into(), Some("!RESET_B".into()), None)),
        )
        .unwrap()
    }

    #[test]
    fn enable_flop_states() {
        let cell = dfre();
        assert_eq!(cell.data_pins(), vec!["D", "DE"]);
        // D rising changes the stored value only with DE high, in either state
        let d = cell.constraint_states("D", true).unwrap();
        assert_eq!(d.len(), 2);
        assert!(d.iter().all(|(v, _, before, after)| v["DE"] && !before && *after));
        // DE rising stores D where D differs from Q, in two side states
        let de = cell.constraint_states("DE", true).unwrap();
        assert_eq!(de.len(), 2);
        // DE falling keeps Q where D differs from it
        let de_fall = cell.constraint_states("DE", false).unwrap();
        assert_eq!(de_fall.len(), 2);
        for (v, iq, before, after) in de_fall {
            assert_eq!(after, iq);
            assert_eq!(before, v["D"]);
        }
        assert_eq!(cell.loading(false, true).unwrap().len(), 1);
    }

    #[test]
    fn bad_functions_fail() {
        let bad_clock = CellFn::build("t", 1.0, vec!["D".into()], vec![("Q".into(), "IQ".into())], Some(("CLK".into(), "D".into(), None, None)));
        assert!(bad_clock.is_err());
        let bad_clear = CellFn::build(
            "t",
            1.0,
            vec!["CLK".into(), "D".into(), "R".into()],
            vec![("Q".into(), "IQ".into())],
            Some(("CLK".into(), "D".into(), Some("!R & D".into()), None)),
        );
        assert!(bad_clear.is_err());
        let bad_output = CellFn::build("t", 1.0, vec!["A".into()], vec![("Y".into(), "!B".into())], None);
        assert!(bad_output.is_err());
    }
}
