// ---------------------------------------------------------------------------
// worker/results.rs : per-cell results record (results.json)
// ---------------------------------------------------------------------------

use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Source {
    pub name: String,
    pub pin: String,
    pub role: String,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Reading {
    pub source: String,
    pub volts: f64,
    pub current_a: f64,
}

/// A storage node read at the end of a stored state, and the rail its state names.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Readback {
    pub node: String,
    pub volts: f64,
    pub rail: String,
    pub rail_v: f64,
}

#[derive(Debug, Clone, Default, Serialize, Deserialize, PartialEq)]
pub struct StateResult {
    pub when: String,
    pub literals: Vec<(String, bool)>,
    pub power_w: f64,
    pub power_resolve_w: f64,
    pub readings: Vec<Reading>,
    /// Input levels of each step that wrote a stored state.
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub sequence: Vec<String>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub readback: Vec<Readback>,
    /// Time into the hold from which the power stayed within the re-solve bound of its end value.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub settled_s: Option<f64>,
    /// Solves (`solve`, `re-solve`) whose op from ngspice's own start stepped, and
    /// which were solved again from the levels of the cell's nets.
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub started: Vec<String>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise_f: f64,
    pub fall_f: f64,
    pub cap_f: f64,
}

/// What the re-solve changed, and the agreement it was held to.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Resolve {
    pub commands: Vec<String>,
    pub perturbed: String,
    pub agreement: String,
}

/// The worst and least states by `when`, with the states tied with each.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Extremes {
    pub worst: String,
    pub worst_w: f64,
    pub worst_ties: Vec<String>,
    pub least: String,
    pub least_w: f64,
    pub least_ties: Vec<String>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Results {
    pub generator: String,
    pub kit: String,
    pub corner: String,
    pub cell: String,
    pub process: String,
    pub vdd_v: f64,
    pub temp_c: f64,
    pub extrapolated: bool,
    pub key: String,
    pub ngspice: String,
    pub options: Vec<String>,
    pub resolve: Resolve,
    pub sources: Vec<Source>,
    pub states: Vec<StateResult>,
    pub capacitance: Vec<PinCapacitance>,
    /// Worst and least written state, ties within the re-solve's agreement broken by
    /// enumeration order.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub extremes: Option<Extremes>,
    /// Disabled states of a three-state cell with the output open, for the kit
    /// comparison only. They are never written.
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub floating: Vec<StateResult>,
    /// Hold after the last move of every stored state's sequence.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub settle_s: Option<f64>,
}

impl Results {
    /// A record is complete when it holds every expected state and pin, each with finite figures.
    pub fn complete(&self, states: usize, pins: usize) -> bool {
        self.states.len() == states
            && self.capacitance.len() == pins
            && self.states.iter().chain(&self.floating).all(|s| {
                s.power_w.is_finite() && s.power_resolve_w.is_finite() && s.readings.len() == self.sources.len()
            })
            && self.capacitance.iter().all(|c| c.cap_f.is_finite() && c.cap_f > 0.0)
    }
}

// ---- re-solve agreement ----

pub const RESOLVE_REL: f64 = 0.01;
/// 0.43 fA was the largest shift seen on any state of the first libraries.
pub const RESOLVE_FLOOR_A: f64 = 1e-15;

/// The re-solve must agree within 1% (of the smaller) or 1 fA, whichever is larger.
pub fn resolve_agrees(power_w: f64, check_w: f64, vdd: f64) -> std::result::Result<(), String> {
    let diff_a = (power_w - check_w).abs() / vdd;
    let bound_a = (RESOLVE_REL * power_w.abs().min(check_w.abs()) / vdd).max(RESOLVE_FLOOR_A);
    if diff_a <= bound_a {
        Ok(())
    } else {
        Err(format!(
            "the solve gives {power_w:.6e} W and the re-solve {check_w:.6e} W: {diff_a:.3e} A apart, bound {bound_a:.3e} A"
        ))
    }
}

/// The record that a worker leaves in place of its results when it fails: the
/// first line gives the reason.
pub fn failure_path(root: &std::path::Path, kit: &str, corner: &str, cell: &str) -> std::path::PathBuf {
    root.join("build/run").join(kit).join(corner).join(cell).join("failed.txt")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn resolve_agreement_bounds() {
        let vdd = 1.0;
        // 1% of 100 pA is 1 pA
        assert!(resolve_agrees(100e-12, 100.99e-12, vdd).is_ok());
        assert!(resolve_agrees(100e-12, 101.01e-12, vdd).is_err());
        assert!(resolve_agrees(101.01e-12, 100e-12, vdd).is_err());
        // floor of 1 fA for small states
        assert!(resolve_agrees(10e-15, 10.99e-15, vdd).is_ok());
        assert!(resolve_agrees(10e-15, 11.01e-15, vdd).is_err());
        assert!(resolve_agrees(11.01e-15, 10e-15, vdd).is_err());
        // the floor scales with the supply: 1 fA at 1.8 V is 1.8 fW
        assert!(resolve_agrees(10e-15, 11.79e-15, 1.8).is_ok());
        assert!(resolve_agrees(10e-15, 11.81e-15, 1.8).is_err());
    }
}
