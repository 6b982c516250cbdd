// ---------------------------------------------------------------------------
// check/compare/assign.rs : when strings as pin assignments
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use crate::error::{Error, Result};
use crate::liberty::read::Cell;
use crate::logic::{parse, parse_when, Expr};

/// Values of one state: the inputs, and the stored value under the name of
/// the output pin that carries it.
pub type Assignment = BTreeMap<String, bool>;

pub fn text(assignment: &Assignment) -> String {
    let terms: Vec<String> =
        assignment.iter().map(|(pin, value)| if *value { pin.clone() } else { format!("!{pin}") }).collect();
    terms.join("&")
}

/// Reads a `when` string of `cell` into an assignment, in any pin order and
/// with `&` or `*`. A literal on an output whose function names the internal
/// variables of the cell's `ff` or `latch` group gives the stored value, which
/// is kept under the name of the output whose function is the variable itself
/// (Q). Any other output literal must agree with the output's function on the
/// string's inputs and is then dropped.
pub fn assignment(cell: &Cell, corner: &str, when: &str) -> Result<Assignment> {
    let fail = |message: String| Error::Check(format!("cell {} corner {corner} when \"{when}\": {message}", cell.name));
    let literals = parse_when(when).map_err(|e| fail(e.to_string()))?;
    let group = cell.storage.iter().find(|group| matches!(group.kind.as_str(), "ff" | "latch"));
    let variables: BTreeSet<&str> = cell.storage.iter().flat_map(|group| group.variables.iter().map(String::as_str)).collect();
    let parsed = |name: &str, function: &str| parse(function).map_err(|e| fail(format!("function of {name}: {e}")));

    // output that carries the stored value
    let mut carrier = None;
    if let Some(group) = group {
        for pin in cell.pins.iter().filter(|pin| matches!(pin.direction.as_str(), "output" | "inout")) {
            if let Some(function) = pin.function.as_deref() {
                if parsed(&pin.name, function)? == Expr::Var(group.variables[0].clone()) {
                    carrier = Some(pin.name.clone());
                    break;
                }
            }
        }
    }

    // sort literals
    let mut kept = Assignment::new();
    let mut inputs = BTreeMap::new();
    let mut stored: Vec<(String, bool, Expr)> = Vec::new();
    let mut checked: Vec<(String, bool, Expr, String)> = Vec::new();
    for (name, value) in literals {
        let Some(pin) = cell.pins.iter().find(|pin| pin.name == name) else {
            return Err(fail(format!("names {name}, which is not a pin of the cell")));
        };
        match pin.direction.as_str() {
            "input" => {
                inputs.insert(name.clone(), value);
                kept.insert(name, value);
            }
            "output" | "inout" => {
                let Some(function) = pin.function.as_deref() else {
                    return Err(fail(format!("names output {name}, which has no function to check it against")));
                };
                let expr = parsed(&name, function)?;
                if !expr.vars().iter().any(|var| variables.contains(var.as_str())) {
                    checked.push((name, value, expr, function.to_string()));
                } else if carrier.is_some() {
                    stored.push((name, value, expr));
                } else {
                    kept.insert(name, value);
                }
            }
            other => return Err(fail(format!("names {name}, whose direction is {other}"))),
        }
    }

    // output terms against the function
    for (name, value, expr, function) in checked {
        let found = expr
            .eval(&inputs)
            .map_err(|e| fail(format!("output {name} cannot be checked against its function: {e}")))?;
        if found != value {
            return Err(fail(format!(
                "output term {}{name} contradicts the function {name} = {function}, which gives {} on these inputs",
                if value { "" } else { "!" },
                u8::from(found)
            )));
        }
    }

    // stored value that every storage output term allows
    if let (Some(group), Some(carrier)) = (group, carrier) {
        let mut allowed = vec![false, true];
        for (name, value, expr) in &stored {
            let mut found = Vec::new();
            for stored_value in [false, true] {
                let mut values = inputs.clone();
                values.insert(group.variables[0].clone(), stored_value);
                values.insert(group.variables[1].clone(), !stored_value);
                let result = expr
                    .eval(&values)
                    .map_err(|e| fail(format!("output {name} cannot be checked against its function: {e}")))?;
                if result == *value {
                    found.push(stored_value);
                }
            }
            allowed.retain(|stored_value| found.contains(stored_value));
        }
        match allowed.as_slice() {
            [] => return Err(fail(format!("its output terms contradict one another on the stored value {carrier}"))),
            [value] if !stored.is_empty() => {
                kept.insert(carrier, *value);
            }
            _ => {}
        }
    }
    Ok(kept)
}

// ---- tests ----------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::read::parse as parse_liberty;

    const HEADER: &str = "library (made_up) {\n  leakage_power_unit : \"1pW\";\n  capacitive_load_unit (1, ff);\n";

    fn cell(body: &str) -> Cell {
        let text = format!("{HEADER}{body}\n}}\n");
        parse_liberty(&text).unwrap().cells[0].clone()
    }

    fn nand2() -> Cell {
        cell(
            "cell (nand2) {\n  pin (A) { direction : input; }\n  pin (B) { direction : input; }\n\
             pin (Y) { direction : output; function : \"!(A*B)\"; }\n}",
        )
    }

    fn latch() -> Cell {
        cell(
            "cell (latch) {\n  latch (\"IQ\", \"IQ_N\") { data_in : \"D\"; enable : \"GATE\"; }\n\
             pin (D) { direction : input; }\n  pin (GATE) { direction : input; }\n\
             pin (Q) { direction : output; function : \"IQ\"; }\n}",
        )
    }

    fn flip_flop() -> Cell {
        cell(
            "cell (dff) {\n  ff (\"IQ\", \"IQ_N\") { next_state : \"D\"; clocked_on : \"CLK\"; }\n\
             pin (CLK) { direction : input; }\n  pin (D) { direction : input; }\n\
             pin (Q) { direction : output; function : \"IQ\"; }\n\
             pin (Q_N) { direction : output; function : \"IQ_N\"; }\n}",
        )
    }

    fn values(pairs: &[(&str, bool)]) -> Assignment {
        pairs.iter().map(|(pin, value)| (pin.to_string(), *value)).collect()
    }

    #[test]
    fn pin_order_and_operators_do_not_matter() {
        let expected = values(&[("A", true), ("B", false)]);
        for when in ["A&!B", "!B&A", "A*!B", "!B * A", "(A * !B)", "(!B)&(A)"] {
            assert_eq!(assignment(&nand2(), "c", when).unwrap(), expected, "when \"{when}\"");
        }
    }

    #[test]
    fn stored_value_is_kept_as_q() {
        let found = assignment(&latch(), "c", "!GATE&D&!Q").unwrap();
        assert_eq!(found, values(&[("D", true), ("GATE", false), ("Q", false)]));
        assert_eq!(text(&found), "D&!GATE&!Q");
    }

    #[test]
    fn complement_output_is_checked_and_dropped() {
        let expected = values(&[("CLK", false), ("D", true), ("Q", true)]);
        assert_eq!(assignment(&flip_flop(), "c", "!CLK&D&Q&!Q_N").unwrap(), expected);
        assert_eq!(assignment(&flip_flop(), "c", "!Q_N*D*!CLK").unwrap(), expected);
        assert_eq!(assignment(&flip_flop(), "c", "D&!CLK").unwrap(), values(&[("CLK", false), ("D", true)]));

        let err = assignment(&flip_flop(), "c", "!CLK&D&Q&Q_N").unwrap_err().to_string();
        assert!(err.contains("contradict one another on the stored value Q"), "found: {err}");
    }

    #[test]
    fn output_term_that_agrees_is_dropped() {
        let found = assignment(&nand2(), "c", "A&B&!Y").unwrap();
        assert_eq!(found, values(&[("A", true), ("B", true)]));
        let found = assignment(&nand2(), "c", "Y*!A*B").unwrap();
        assert_eq!(found, values(&[("A", false), ("B", true)]));
    }

    #[test]
    fn output_term_that_contradicts_fails() {
        let err = assignment(&nand2(), "tt_025C_1v80", "A&B&Y").unwrap_err().to_string();
        for word in ["cell nand2", "corner tt_025C_1v80", "when \"A&B&Y\"", "contradicts"] {
            assert!(err.contains(word), "error lacks '{word}': {err}");
        }
    }

    #[test]
    fn output_term_without_its_inputs_fails() {
        let err = assignment(&nand2(), "c", "A&!Y").unwrap_err().to_string();
        assert!(err.contains("cannot be checked") && err.contains("B"), "found: {err}");
    }

    #[test]
    fn unknown_pin_fails() {
        let err = assignment(&nand2(), "c", "A&C").unwrap_err().to_string();
        assert!(err.contains("names C, which is not a pin"), "found: {err}");
    }

    #[test]
    fn garbled_when_fails() {
        for when in ["A|B", "A&", "A&A"] {
            let err = assignment(&nand2(), "c", when).unwrap_err().to_string();
            assert!(err.contains(&format!("when \"{when}\"")), "found: {err}");
        }
    }
}

#[cfg(test)]
mod kit_strings {
    use super::*;
    use crate::kit::kit::Kit;
    use crate::liberty::read::read;

    #[test]
    fn every_when_of_our_cells_in_the_kits_tables_reads() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        for name in ["sky130_fd_sc_hd", "sg13g2_stdcell"] {
            let kit = Kit::load(&root, name).unwrap();
            for corner in &kit.reference {
                let library = read(&kit.table_for(corner)).unwrap();
                let mut count = 0;
                for cell in &kit.cells {
                    let found = library.cell(&kit.full_name(cell)).unwrap();
                    let mut inputs: BTreeSet<String> = found.input_pins().into_iter().collect();
                    if !found.storage.is_empty() {
                        inputs.insert(crate::worker::storage::Logic::from_cell(found).unwrap().carrier);
                    }
                    for when in found.leakage.iter().filter_map(|group| group.when.as_deref()) {
                        let values = assignment(found, corner, when).unwrap();
                        let named: BTreeSet<String> = values.keys().cloned().collect();
                        assert_eq!(named, inputs, "{name} {corner} {} \"{when}\"", found.name);
                        count += 1;
                    }
                }
                println!("{name} {corner}: {count} when strings read");
                assert!(count > 0, "{name} {corner}: no when string");
            }
        }
    }
}
