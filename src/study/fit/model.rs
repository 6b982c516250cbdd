// ---------------------------------------------------------------------------
// study/fit/model.rs : k_design, stack factors and Table 2 of the reference
// ---------------------------------------------------------------------------

use crate::kit::kit::Circuit;
use crate::worker::results::RESOLVE_FLOOR_A;

/// A row of Table 2 of *A Static Power Model for Architects*, as the converted
/// text reads it, joined words and garbled symbols included.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TableRow {
    pub circuit: &'static str,
    pub transistors: &'static str,
    pub k_design: &'static str,
    pub notes: &'static str,
}

pub const TABLE_2: [TableRow; 6] = [
    TableRow { circuit: "D Flip-flop",  transistors: "22 / bit",       k_design: "1.4", notes: "Edge-triggered FF" },
    TableRow { circuit: "D Latch",      transistors: "10/ bit",        k_design: "2.0", notes: "Transparent latch" },
    TableRow { circuit: "2-input mux",  transistors: "2/ bit / input", k_design: "1.9", notes: "+1.2/input @er 2" },
    TableRow { circuit: "6T RAM cell",  transistors: "6/ bit",         k_design: "1.2", notes: "1RW port" },
    TableRow { circuit: "CAM cell",     transistors: "13/ bit",        k_design: "1.7", notes: "1RW, 1 CAM" },
    TableRow { circuit: "Static logic", transistors: "2/ gate input",  k_design: "11",  notes: "Depend®nspeed, load & 3)" },
];

/// Added to the 2-input multiplexer's value for every input beyond two.
pub const PER_INPUT: f64 = 1.2;

/// Table 2's k_design for a cell's circuit type: 1.4 for a flip-flop, 2.0 for a latch,
/// 1.9 plus 1.2 per input beyond two for a multiplexer, and 11 (as read) for static logic.
pub fn table_value(circuit: &Circuit) -> Result<f64, String> {
    let value = |text: &str| text.parse::<f64>().map_err(|_| format!("Table 2 value '{text}' is not a number"));
    match (circuit.kind.as_str(), circuit.inputs) {
        ("flip-flop", None) => value(TABLE_2[0].k_design),
        ("latch", None) => value(TABLE_2[1].k_design),
        ("multiplexer", Some(inputs)) if inputs >= 2 => Ok(value(TABLE_2[2].k_design)? + PER_INPUT * f64::from(inputs - 2)),
        ("multiplexer", inputs) => Err(format!("a multiplexer needs inputs of at least 2, found {inputs:?}")),
        ("static logic", None) => value(TABLE_2[5].k_design),
        (kind @ ("flip-flop" | "latch" | "static logic"), Some(_)) => Err(format!("a {kind} takes no inputs")),
        (other, _) => Err(format!("circuit type '{other}' is none of flip-flop, latch, multiplexer and static logic")),
    }
}

/// The circuit type as the report names it.
pub fn circuit_name(circuit: &Circuit) -> String {
    match circuit.inputs {
        Some(inputs) => format!("{} ({inputs} inputs)", circuit.kind),
        None => circuit.kind.clone(),
    }
}

fn positive(value: f64, what: &str) -> Result<f64, String> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(format!("{what} is {value:e}, not a positive number"))
    }
}

/// Mean cell leakage current over N times I_leak.
pub fn k_design(mean_a: f64, transistors: f64, leak_a: f64) -> Result<f64, String> {
    let mean_a = positive(mean_a, "the mean cell current")?;
    let transistors = positive(transistors, "N")?;
    let leak_a = positive(leak_a, "I_leak")?;
    Ok(mean_a / (transistors * leak_a))
}

/// Leakage of a stack, or of a cell state, over that of one off device.
pub fn stack_factor(stack_a: f64, single_a: f64) -> Result<f64, String> {
    Ok(positive(stack_a, "the stack's current")? / positive(single_a, "the single device's current")?)
}

/// I_leak of a flavour over that of the standard flavour.
pub fn flavour_ratio(flavour_a: f64, standard_a: f64) -> Result<f64, String> {
    Ok(positive(flavour_a, "the flavour's I_leak")? / positive(standard_a, "the standard flavour's I_leak")?)
}

/// A current read from a cell's results. The worker's re-solve holds every state to
/// 1 fA, so a smaller current is not resolved and gives no figure.
pub fn resolved(current_a: f64) -> Result<f64, String> {
    if current_a.abs() >= RESOLVE_FLOOR_A {
        Ok(current_a)
    } else {
        Err(format!("under the re-solve's floor of {:.0} fA ({current_a:.3e} A)", RESOLVE_FLOOR_A * 1e15))
    }
}

/// Mean of the I_leak of the flavours that a cell uses.
pub fn mean_leak(values: &[f64]) -> Result<f64, String> {
    if values.is_empty() {
        return Err("no device to average I_leak over".to_string());
    }
    for value in values {
        positive(*value, "an I_leak")?;
    }
    Ok(values.iter().sum::<f64>() / values.len() as f64)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(found: f64, expected: f64, what: &str) {
        assert!((found - expected).abs() <= 1e-12 * expected.abs(), "{what}: found {found}, expected {expected}");
    }

    fn circuit(kind: &str, inputs: Option<u32>) -> Circuit {
        Circuit { kind: kind.to_string(), inputs }
    }

    #[test]
    fn k_design_from_known_currents() {
        // 36 pA over 8 devices of 1.5 pA each: 3.0, where the inverse is 0.333 and half is 1.5
        let found = k_design(36e-12, 8.0, 1.5e-12).unwrap();
        close(found, 3.0, "k_design");
        assert!((found - 1.5).abs() > 1.0 && (found - 6.0).abs() > 1.0 && (found - 1.0 / 3.0).abs() > 1.0);
        // N of 22 fingers, not 4 lines: 22 pA over 22 devices of 1 pA is 1.0
        close(k_design(22e-12, 22.0, 1e-12).unwrap(), 1.0, "k_design at N = 22");
    }

    #[test]
    fn stack_factor_from_known_currents() {
        // four off devices leak 50 fA against 1 pA for one: 0.05, never 20
        close(stack_factor(50e-15, 1e-12).unwrap(), 0.05, "stack factor");
        close(stack_factor(1e-12, 50e-15).unwrap(), 20.0, "the same currents the other way round");
    }

    #[test]
    fn flavour_ratio_from_known_currents() {
        // lvt leaking 13.5 pA against 3 pA standard: 4.5
        close(flavour_ratio(13.5e-12, 3e-12).unwrap(), 4.5, "flavour ratio");
    }

    #[test]
    fn mean_leak_of_unequal_values_in_both_orders() {
        close(mean_leak(&[1e-12, 3e-12]).unwrap(), 2e-12, "mean");
        close(mean_leak(&[3e-12, 1e-12]).unwrap(), 2e-12, "mean, other order");
        assert!(mean_leak(&[]).is_err());
    }

    #[test]
    fn zero_or_missing_currents_give_no_figure() {
        assert!(k_design(0.0, 8.0, 1e-12).is_err());
        assert!(k_design(1e-12, 8.0, f64::NAN).is_err());
        assert!(k_design(1e-12, 0.0, 1e-12).is_err());
        assert!(stack_factor(1e-12, 0.0).is_err());
        assert!(stack_factor(-1e-12, 1e-12).is_err());
        assert!(flavour_ratio(1e-12, f64::INFINITY).is_err());
        assert!(mean_leak(&[1e-12, 0.0]).is_err());
    }

    #[test]
    fn results_currents_just_past_the_floor_give_no_figure() {
        assert_eq!(resolved(1.0e-15), Ok(1.0e-15));
        assert_eq!(resolved(-1.0e-15), Ok(-1.0e-15));
        assert!(resolved(0.99e-15).unwrap_err().starts_with("under the re-solve's floor of 1 fA"));
        assert!(resolved(-0.99e-15).is_err());
    }

    #[test]
    fn table_values_per_circuit_type() {
        close(table_value(&circuit("flip-flop", None)).unwrap(), 1.4, "flip-flop");
        close(table_value(&circuit("latch", None)).unwrap(), 2.0, "latch");
        // the reference's own example: a 4-input multiplexer is 1.9 + 1.2 + 1.2
        close(table_value(&circuit("multiplexer", Some(4))).unwrap(), 4.3, "4-input multiplexer");
        close(table_value(&circuit("multiplexer", Some(2))).unwrap(), 1.9, "2-input multiplexer");
        close(table_value(&circuit("static logic", None)).unwrap(), 11.0, "static logic");
        for (kind, inputs) in [("multiplexer", None), ("multiplexer", Some(1)), ("latch", Some(2)), ("domino", None)] {
            assert!(table_value(&circuit(kind, inputs)).is_err(), "{kind} {inputs:?} passed");
        }
    }
}
