// ---------------------------------------------------------------------------
// worker/tristate.rs : three-state outputs, their states and holding network
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::error::{Error, Result};
use crate::liberty::read::Cell;
use crate::logic::{parse, Expr, State};

// ---- holding network ----

/// Holding resistor with the output held, and with it open. 1 ohm drops about
/// a nanovolt at the largest held current, and 1e30 ohm leaves under 1e-29 A
/// across a full swing, eleven decades below abstol.
pub const CONNECTED_OHM: f64 = 1.0;
pub const OPEN_OHM: f64 = 1e30;

/// A three-state output of a cell, read from its Liberty pin.
#[derive(Debug, Clone, PartialEq)]
pub struct Output {
    pub pin: String,
    pub function: Expr,
    pub three_state: Expr,
}

/// How a state drives the output.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Drive {
    /// Disabled, held at the level by the holding source.
    Held(bool),
    /// Enabled and open, started at the level its function gives.
    Open(bool),
    /// Disabled and open, as the kits' tables take it.
    Floating,
}

impl Output {
    /// The cell's three-state output, if it has one. Two such outputs, or one
    /// without a function, fail.
    pub fn of(cell: &Cell) -> Result<Option<Output>> {
        let fail = |message: String| Error::Kit(format!("{}: {message}", cell.name));
        let found: Vec<_> = cell.pins.iter().filter(|pin| pin.three_state.is_some()).collect();
        let pin = match found.as_slice() {
            [] => return Ok(None),
            [pin] => pin,
            several => {
                let names: Vec<&str> = several.iter().map(|pin| pin.name.as_str()).collect();
                return Err(fail(format!("has {} three-state outputs ({})", names.len(), names.join(", "))));
            }
        };
        let three_state = pin.three_state.as_deref().unwrap_or_default();
        let function = pin
            .function
            .as_deref()
            .ok_or_else(|| fail(format!("three-state output {} has no function", pin.name)))?;
        let parsed = |what: &str, text: &str| parse(text).map_err(|e| fail(format!("{what} of {}: {e}", pin.name)));
        Ok(Some(Output {
            pin: pin.name.clone(),
            function: parsed("function", function)?,
            three_state: parsed("three_state", three_state)?,
        }))
    }

    fn inputs(&self, state: &State) -> BTreeMap<String, bool> {
        state.literals.iter().filter(|(pin, _)| pin != &self.pin).cloned().collect()
    }

    /// True where the three_state expression turns the driver off.
    pub fn disabled(&self, state: &State) -> Result<bool> {
        self.three_state
            .eval(&self.inputs(state))
            .map_err(|e| Error::Kit(format!("three_state of {} in state {}: {e}", self.pin, state.when())))
    }

    pub fn drive(&self, state: &State) -> Result<Drive> {
        let disabled = self.disabled(state)?;
        match (state.value(&self.pin), disabled) {
            (Some(level), true) => Ok(Drive::Held(level)),
            (Some(_), false) => Err(Error::Kit(format!(
                "state {} names {} while the driver is on",
                state.when(),
                self.pin
            ))),
            (None, true) => Ok(Drive::Floating),
            (None, false) => {
                let level = self
                    .function
                    .eval(&self.inputs(state))
                    .map_err(|e| Error::Kit(format!("function of {} in state {}: {e}", self.pin, state.when())))?;
                Ok(Drive::Open(level))
            }
        }
    }
}

// ---- states ----

/// Input combinations in counting order over the inputs of `order`, which lists
/// the inputs and the output in the order the `when` strings take. An enabled
/// combination is one state. A disabled one is two, with the output at 0 and at 1.
pub fn states(order: &[String], output: &Output) -> Result<Vec<State>> {
    walk(order, output, true)
}

/// The disabled combinations alone, with the output open.
pub fn floating(order: &[String], output: &Output) -> Result<Vec<State>> {
    walk(order, output, false)
}

fn walk(order: &[String], output: &Output, written: bool) -> Result<Vec<State>> {
    if order.iter().filter(|pin| **pin == output.pin).count() != 1 {
        return Err(Error::Kit(format!("pin order {order:?} must name output {} once", output.pin)));
    }
    let inputs: Vec<String> = order.iter().filter(|pin| **pin != output.pin).cloned().collect();
    for name in output.three_state.vars().iter().chain(&output.function.vars()) {
        if !inputs.contains(name) {
            return Err(Error::Kit(format!("output {} depends on {name}, which is not an input", output.pin)));
        }
    }

    let mut found = Vec::new();
    for combination in crate::logic::combinational(&inputs, 0) {
        let disabled = output.disabled(&combination)?;
        let levels: &[Option<bool>] = match (disabled, written) {
            (false, true) => &[None],
            (true, true) => &[Some(false), Some(true)],
            (true, false) => &[None],
            (false, false) => &[],
        };
        for level in levels {
            let literals = order
                .iter()
                .filter_map(|pin| match (pin == &output.pin, level) {
                    (true, Some(value)) => Some((pin.clone(), *value)),
                    (true, None) => None,
                    (false, _) => combination.value(pin).map(|value| (pin.clone(), value)),
                })
                .collect();
            found.push(State { literals });
        }
    }
    Ok(found)
}

// ---- deck ----

fn names(pin: &str) -> [String; 4] {
    let node = pin.to_ascii_lowercase();
    [format!("{node}_hold"), format!("r_{node}"), format!("r_{node}_low"), format!("r_{node}_high")]
}

/// Deck lines of the holding network. The output hangs on the holding source
/// through `r_Z`, and on two start nodes through `r_Z_low` and `r_Z_high`.
/// Each start node carries a nodeset at its level and nothing else, so it pulls
/// the output to that level only while ngspice applies nodesets (the first
/// iterations of an operating point) and floats with it after. Every resistor
/// starts open.
pub fn network(pin: &str, source: &str, vdd: f64) -> Vec<String> {
    let node = pin.to_ascii_lowercase();
    let [hold, resistor, low, high] = names(pin);
    let (low_node, high_node) = (format!("{node}_low"), format!("{node}_high"));
    vec![
        format!("{source:<8} {hold:<8} 0  dc 0"),
        format!("{resistor:<8} {hold:<8} {node}  {OPEN_OHM:e}"),
        format!("{low:<8} {low_node:<8} {node}  {OPEN_OHM:e}"),
        format!("{high:<8} {high_node:<8} {node}  {OPEN_OHM:e}"),
        format!(".nodeset v({low_node})=0 v({high_node})={vdd}"),
    ]
}

/// Level of the holding source and the `alter` commands of the resistors for one
/// drive. An open output's source sits at the output's own level, so the open
/// resistor carries no current.
pub fn setting(pin: &str, drive: Drive, vdd: f64) -> (f64, Vec<String>) {
    let [_, resistor, low, high] = names(pin);
    let volts = |level: bool| if level { vdd } else { 0.0 };
    let (hold_v, hold, start_low, start_high) = match drive {
        Drive::Held(level) => (volts(level), CONNECTED_OHM, OPEN_OHM, OPEN_OHM),
        Drive::Open(false) => (0.0, OPEN_OHM, CONNECTED_OHM, OPEN_OHM),
        Drive::Open(true) => (vdd, OPEN_OHM, OPEN_OHM, CONNECTED_OHM),
        Drive::Floating => (0.0, OPEN_OHM, OPEN_OHM, OPEN_OHM),
    };
    let commands =
        [(resistor, hold), (low, start_low), (high, start_high)].map(|(name, ohm)| format!("alter {name} = {ohm:e}"));
    (hold_v, commands.to_vec())
}

// ---- tests ----------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::read::parse as parse_liberty;

    fn ebufn(pin_order: &[&str], three_state: &str) -> Cell {
        let mut text = String::from("library (made_up) {\n  leakage_power_unit : \"1pW\";\n  capacitive_load_unit (1, ff);\n  cell (ebufn) {\n");
        for pin in pin_order {
            match *pin {
                "Z" => text.push_str(&format!(
                    "    pin (Z) {{ direction : output; function : \"A\"; three_state : \"{three_state}\"; }}\n"
                )),
                name => text.push_str(&format!("    pin ({name}) {{ direction : input; }}\n")),
            }
        }
        text.push_str("  }\n}\n");
        parse_liberty(&text).unwrap().cells[0].clone()
    }

    fn order(pins: &[&str]) -> Vec<String> {
        pins.iter().map(|pin| pin.to_string()).collect()
    }

    fn whens(states: &[State]) -> Vec<String> {
        states.iter().map(State::when).collect()
    }

    #[test]
    fn ebufn_has_two_enabled_and_four_disabled_states() {
        let cell = ebufn(&["A", "TE_B", "Z"], "(TE_B)");
        let output = Output::of(&cell).unwrap().unwrap();
        let found = states(&order(&["A", "TE_B", "Z"]), &output).unwrap();
        assert_eq!(found.len(), 6, "ebufn states found {}, expected 6", found.len());
        assert_eq!(
            whens(&found),
            ["!A&!TE_B", "!A&TE_B&!Z", "!A&TE_B&Z", "A&!TE_B", "A&TE_B&!Z", "A&TE_B&Z"]
        );
        let open = floating(&order(&["A", "TE_B", "Z"]), &output).unwrap();
        assert_eq!(whens(&open), ["!A&TE_B", "A&TE_B"]);
    }

    #[test]
    fn output_first_in_the_pin_order_leads_the_when() {
        let cell = ebufn(&["Z", "A", "TE_B"], "TE_B");
        let output = Output::of(&cell).unwrap().unwrap();
        let found = states(&order(&["Z", "A", "TE_B"]), &output).unwrap();
        assert_eq!(
            whens(&found),
            ["!A&!TE_B", "!Z&!A&TE_B", "Z&!A&TE_B", "A&!TE_B", "!Z&A&TE_B", "Z&A&TE_B"]
        );
    }

    #[test]
    fn enable_comes_from_the_expression_not_the_name() {
        // active-high enable: the same pin name disables on its low level
        let cell = ebufn(&["A", "TE_B", "Z"], "!TE_B");
        let output = Output::of(&cell).unwrap().unwrap();
        let found = states(&order(&["A", "TE_B", "Z"]), &output).unwrap();
        assert_eq!(
            whens(&found),
            ["!A&!TE_B&!Z", "!A&!TE_B&Z", "!A&TE_B", "A&!TE_B&!Z", "A&!TE_B&Z", "A&TE_B"]
        );
    }

    #[test]
    fn drive_of_each_kind_of_state() {
        let cell = ebufn(&["A", "TE_B", "Z"], "TE_B");
        let output = Output::of(&cell).unwrap().unwrap();
        let state = |pairs: &[(&str, bool)]| State { literals: pairs.iter().map(|(p, v)| (p.to_string(), *v)).collect() };
        assert_eq!(output.drive(&state(&[("A", true), ("TE_B", false)])).unwrap(), Drive::Open(true));
        assert_eq!(output.drive(&state(&[("A", false), ("TE_B", false)])).unwrap(), Drive::Open(false));
        assert_eq!(output.drive(&state(&[("A", true), ("TE_B", true), ("Z", false)])).unwrap(), Drive::Held(false));
        assert_eq!(output.drive(&state(&[("A", false), ("TE_B", true), ("Z", true)])).unwrap(), Drive::Held(true));
        assert_eq!(output.drive(&state(&[("A", true), ("TE_B", true)])).unwrap(), Drive::Floating);
        let err = output.drive(&state(&[("A", true), ("TE_B", false), ("Z", true)])).unwrap_err().to_string();
        assert!(err.contains("names Z while the driver is on"), "found: {err}");
        let err = output.drive(&state(&[("A", true)])).unwrap_err().to_string();
        assert!(err.contains("TE_B"), "a state without the enable gave: {err}");
    }

    #[test]
    fn missing_or_garbled_output_fails() {
        let plain = ebufn(&["A", "TE_B"], "TE_B");
        assert_eq!(Output::of(&plain).unwrap(), None, "a cell without a three-state pin");

        let mut garbled = ebufn(&["A", "TE_B", "Z"], "TE_B");
        garbled.pins[2].three_state = Some("TE_B &".to_string());
        assert!(Output::of(&garbled).unwrap_err().to_string().contains("three_state of Z"));

        let mut no_function = ebufn(&["A", "TE_B", "Z"], "TE_B");
        no_function.pins[2].function = None;
        assert!(Output::of(&no_function).unwrap_err().to_string().contains("has no function"));

        let mut two = ebufn(&["A", "TE_B", "Z"], "TE_B");
        let mut second = two.pins[2].clone();
        second.name = "Z2".to_string();
        two.pins.push(second);
        assert!(Output::of(&two).unwrap_err().to_string().contains("2 three-state outputs (Z, Z2)"));

        let output = Output::of(&ebufn(&["A", "TE_B", "Z"], "TE_B")).unwrap().unwrap();
        let err = states(&order(&["A", "Z"]), &output).unwrap_err().to_string();
        assert!(err.contains("depends on TE_B"), "found: {err}");
        let err = states(&order(&["A", "TE_B"]), &output).unwrap_err().to_string();
        assert!(err.contains("must name output Z once"), "found: {err}");
    }

    #[test]
    fn network_starts_open_and_each_drive_sets_its_resistors() {
        let lines = network("Z", "v_z", 1.32);
        assert_eq!(lines.len(), 5);
        assert!(lines.iter().filter(|line| line.starts_with("r_z")).all(|line| line.ends_with("1e30")), "{lines:?}");
        assert_eq!(lines[4], ".nodeset v(z_low)=0 v(z_high)=1.32");

        let (volts, commands) = setting("Z", Drive::Held(true), 1.32);
        assert_eq!(volts, 1.32);
        assert_eq!(commands, ["alter r_z = 1e0", "alter r_z_low = 1e30", "alter r_z_high = 1e30"]);
        let (volts, commands) = setting("Z", Drive::Open(false), 1.32);
        assert_eq!(volts, 0.0);
        assert_eq!(commands, ["alter r_z = 1e30", "alter r_z_low = 1e0", "alter r_z_high = 1e30"]);
        let (volts, commands) = setting("Z", Drive::Open(true), 1.32);
        assert_eq!(volts, 1.32);
        assert_eq!(commands, ["alter r_z = 1e30", "alter r_z_low = 1e30", "alter r_z_high = 1e0"]);
        let (volts, commands) = setting("Z", Drive::Floating, 1.32);
        assert_eq!(volts, 0.0);
        assert_eq!(commands, ["alter r_z = 1e30", "alter r_z_low = 1e30", "alter r_z_high = 1e30"]);
    }
}
