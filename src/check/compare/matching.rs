// ---------------------------------------------------------------------------
// check/compare/matching.rs : kit leakage groups against our states
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;

use serde::Serialize;

use super::assign::{assignment, text, Assignment};
use super::stats::error;
use crate::error::{Error, Result};
use crate::liberty::read::Cell;
use crate::logic::parse_when;
use crate::worker::results::{Results, StateResult};

/// One kit state and the state of ours that it matches.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Pair {
    pub ours_when: String,
    pub kit_when: String,
    pub groups: usize,
    pub ours_w: f64,
    pub kit_w: f64,
    pub error: f64,
    pub ratio: f64,
}

/// Every kit state of one cell at one corner, in the order of our states.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct CellMatch {
    pub cell: String,
    pub corner: String,
    pub pairs: Vec<Pair>,
    /// Kit states written as several groups on different `related_pg_pin`s.
    pub summed: usize,
    /// Kit groups without a `when`, which name no state.
    pub without_when: usize,
    /// Our states that no kit state names.
    pub ours_unmatched: usize,
}

impl CellMatch {
    pub fn errors(&self) -> Vec<f64> {
        self.pairs.iter().map(|pair| pair.error).collect()
    }
}

/// Our states that the kit's table is matched with. The kits' tables leave a
/// three-state output open, so the held disabled states (which name the output)
/// give way to the floating ones, and the enabled states are taken as written.
pub fn compared_states(kit_cell: &Cell, corner: &str, results: &Results) -> Result<Vec<StateResult>> {
    let fail = |message: String| Error::Check(format!("cell {} corner {corner}: {message}", kit_cell.name));
    let outputs: Vec<&str> =
        kit_cell.pins.iter().filter(|pin| pin.three_state.is_some()).map(|pin| pin.name.as_str()).collect();
    if outputs.is_empty() {
        if !results.floating.is_empty() {
            return Err(fail(format!("has no three-state output, but our record holds {} floating states", results.floating.len())));
        }
        return Ok(results.states.clone());
    }
    if results.floating.is_empty() {
        return Err(fail(format!("three-state output {} has no floating states in our record", outputs.join(", "))));
    }
    let names = |state: &StateResult| state.literals.iter().any(|(pin, _)| outputs.contains(&pin.as_str()));
    if let Some(state) = results.floating.iter().find(|state| names(state)) {
        return Err(fail(format!("our floating state \"{}\" names the output", state.when)));
    }
    Ok(results.states.iter().filter(|state| !names(state)).chain(&results.floating).cloned().collect())
}

struct KitState {
    assignment: Assignment,
    whens: Vec<String>,
    pg_pins: Vec<Option<String>>,
    value: f64,
}

/// Matches every `leakage_power` group of the kit's cell that has a `when` with
/// exactly one of our states, on logic values. A kit state matches one of ours
/// when the two agree on every pin that both name, so a kit string that names
/// fewer pins than ours matches several states and fails. Kit values are scaled
/// by `unit_w`, the kit file's own `leakage_power_unit` in watts.
pub fn match_cell(kit_cell: &Cell, unit_w: f64, corner: &str, ours: &[StateResult]) -> Result<CellMatch> {
    let cell = kit_cell.name.as_str();
    let fail = |message: String| Error::Check(format!("cell {cell} corner {corner}: {message}"));
    if !(unit_w.is_finite() && unit_w > 0.0) {
        return Err(fail(format!("the kit's leakage_power_unit gives {unit_w} W")));
    }

    // our states
    let mut our_states: Vec<Assignment> = Vec::new();
    for state in ours {
        let literals: Assignment = state.literals.iter().cloned().collect();
        let written: Option<Assignment> = parse_when(&state.when).ok().map(|pairs| pairs.into_iter().collect());
        if literals.len() != state.literals.len() || written.as_ref() != Some(&literals) {
            return Err(fail(format!(
                "our state \"{}\" does not agree with its literals {:?}",
                state.when, state.literals
            )));
        }
        if our_states.contains(&literals) {
            return Err(fail(format!("our state \"{}\" is written twice", state.when)));
        }
        our_states.push(literals);
    }
    let our_pins: BTreeSet<&String> = our_states.iter().flat_map(|state| state.keys()).collect();

    // kit states, groups of one assignment summed over their pg pins
    let mut kit_states: Vec<KitState> = Vec::new();
    let mut without_when = 0;
    for group in &kit_cell.leakage {
        let Some(when) = group.when.as_deref() else {
            without_when += 1;
            continue;
        };
        let values = assignment(kit_cell, corner, when)?;
        if let Some(pin) = values.keys().find(|pin| !our_pins.contains(pin)) {
            return Err(fail(format!("kit state \"{when}\" names {pin}, which no state of ours names")));
        }
        if !group.value.is_finite() {
            return Err(fail(format!("kit state \"{when}\" has value {}", group.value)));
        }
        match kit_states.iter_mut().find(|state| state.assignment == values) {
            Some(state) => {
                let clash = state.pg_pins.iter().any(|pin| pin.is_none() || pin == &group.related_pg_pin)
                    || group.related_pg_pin.is_none();
                if clash {
                    return Err(fail(format!(
                        "the kit writes state {} twice on one pg pin, as \"{}\" and \"{when}\"",
                        text(&values),
                        state.whens[0]
                    )));
                }
                state.whens.push(when.to_string());
                state.pg_pins.push(group.related_pg_pin.clone());
                state.value += group.value;
            }
            None => kit_states.push(KitState {
                assignment: values,
                whens: vec![when.to_string()],
                pg_pins: vec![group.related_pg_pin.clone()],
                value: group.value,
            }),
        }
    }

    // one state of ours per kit state
    let mut taken: Vec<Option<usize>> = vec![None; ours.len()];
    for (index, kit_state) in kit_states.iter().enumerate() {
        let matches: Vec<usize> = our_states
            .iter()
            .enumerate()
            .filter(|(_, state)| {
                kit_state.assignment.iter().all(|(pin, value)| state.get(pin).is_none_or(|own| own == value))
            })
            .map(|(slot, _)| slot)
            .collect();
        let when = &kit_state.whens[0];
        match matches.as_slice() {
            [] => return Err(fail(format!("kit state \"{when}\" matches no state of ours"))),
            [slot] => {
                if let Some(first) = taken[*slot] {
                    return Err(fail(format!(
                        "our state \"{}\" is matched by kit states \"{}\" and \"{when}\"",
                        ours[*slot].when, kit_states[first].whens[0]
                    )));
                }
                taken[*slot] = Some(index);
            }
            several => {
                let names: Vec<&str> = several.iter().map(|&slot| ours[slot].when.as_str()).collect();
                return Err(fail(format!(
                    "kit state \"{when}\" matches {} states of ours ({})",
                    several.len(),
                    names.join(", ")
                )));
            }
        }
    }

    // figures
    let mut pairs = Vec::new();
    for (state, slot) in ours.iter().zip(&taken) {
        let Some(index) = slot else { continue };
        let kit_state = &kit_states[*index];
        let kit_w = kit_state.value * unit_w;
        let kit_when = kit_state.whens.join(" + ");
        if !(kit_w.is_finite() && kit_w > 0.0) {
            return Err(fail(format!("kit state \"{kit_when}\" reads {kit_w:e} W, so no relative error can be taken")));
        }
        if !(state.power_w.is_finite() && state.power_w > 0.0) {
            return Err(fail(format!(
                "our state \"{}\" reads {:e} W, so log10(ours / kit) cannot be taken",
                state.when, state.power_w
            )));
        }
        pairs.push(Pair {
            ours_when: state.when.clone(),
            kit_when,
            groups: kit_state.whens.len(),
            ours_w: state.power_w,
            kit_w,
            error: error(state.power_w, kit_w),
            ratio: state.power_w / kit_w,
        });
    }
    if pairs.is_empty() {
        return Err(fail("the kit's table holds no leakage_power group with a when".to_string()));
    }

    Ok(CellMatch {
        cell: cell.to_string(),
        corner: corner.to_string(),
        summed: kit_states.iter().filter(|state| state.whens.len() > 1).count(),
        without_when,
        ours_unmatched: taken.iter().filter(|slot| slot.is_none()).count(),
        pairs,
    })
}

// ---- tests ----------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::read::parse as parse_liberty;

    const CORNER: &str = "tt_025C_1v80";

    /// A made-up two-input NAND in a 1 nW library with one group per listed state.
    fn nand2(groups: &[(&str, f64)]) -> Cell {
        let mut text = String::from(
            "library (made_up) {\n  leakage_power_unit : \"1nW\";\n  capacitive_load_unit (1, ff);\n  cell (nand2) {\n",
        );
        for (when, value) in groups {
            if when.is_empty() {
                text.push_str(&format!("    leakage_power () {{ value : {value}; }}\n"));
            } else {
                text.push_str(&format!("    leakage_power () {{ value : {value}; when : \"{when}\"; }}\n"));
            }
        }
        text.push_str(
            "    pin (A) { direction : input; }\n    pin (B) { direction : input; }\n\
             pin (Y) { direction : output; function : \"!(A&B)\"; }\n  }\n}\n",
        );
        parse_liberty(&text).unwrap().cells[0].clone()
    }

    fn state(when: &str, power_w: f64) -> StateResult {
        StateResult {
            when: when.to_string(),
            literals: parse_when(when).unwrap(),
            power_w,
            power_resolve_w: power_w,
            readings: Vec::new(),
            ..StateResult::default()
        }
    }

    /// Our four states in counting order: 10, 20, 30 and 40 pW.
    fn ours() -> Vec<StateResult> {
        vec![state("!A&!B", 10e-12), state("!A&B", 20e-12), state("A&!B", 30e-12), state("A&B", 40e-12)]
    }

    fn pair<'a>(found: &'a CellMatch, ours_when: &str) -> &'a Pair {
        found.pairs.iter().find(|pair| pair.ours_when == ours_when).unwrap()
    }

    #[test]
    fn reversed_pin_order_and_star_match_on_values() {
        let cell = nand2(&[("!B&!A", 0.02), ("B*!A", 0.02), ("!B * A", 0.02), ("(B * A)", 0.02)]);
        let found = match_cell(&cell, 1e-9, CORNER, &ours()).unwrap();
        assert_eq!(found.pairs.len(), 4);
        assert_eq!(pair(&found, "!A&B").kit_when, "B*!A");
        assert_eq!(pair(&found, "A&!B").kit_when, "!B * A");
        let found_ratio = pair(&found, "A&B").ratio;
        assert!((found_ratio - 2.0).abs() < 1e-12, "A&B ratio found {found_ratio}, expected 2 (40 pW against 20 pW)");
        let found_error = pair(&found, "!A&!B").error;
        assert!((found_error - 0.5).abs() < 1e-12, "!A&!B error found {found_error}, expected 0.5");
    }

    #[test]
    fn output_terms_agree_and_are_dropped() {
        let cell = nand2(&[("!A&!B&Y", 0.01), ("A&B&!Y", 0.04)]);
        let found = match_cell(&cell, 1e-9, CORNER, &ours()).unwrap();
        let matched: Vec<&str> = found.pairs.iter().map(|pair| pair.ours_when.as_str()).collect();
        assert_eq!(matched, ["!A&!B", "A&B"]);
        assert_eq!(found.ours_unmatched, 2);
    }

    #[test]
    fn output_term_that_contradicts_fails() {
        let cell = nand2(&[("A&B&Y", 0.04)]);
        let err = match_cell(&cell, 1e-9, CORNER, &ours()).unwrap_err().to_string();
        for word in ["nand2", CORNER, "A&B&Y", "contradicts"] {
            assert!(err.contains(word), "error lacks '{word}': {err}");
        }
    }

    #[test]
    fn unmatched_kit_state_fails() {
        let three = &ours()[..3];
        let cell = nand2(&[("A&B", 0.04), ("!A&!B", 0.01)]);
        let err = match_cell(&cell, 1e-9, CORNER, three).unwrap_err().to_string();
        assert!(err.contains("kit state \"A&B\" matches no state of ours"), "found: {err}");
    }

    #[test]
    fn doubly_matched_kit_state_fails() {
        let cell = nand2(&[("A", 0.04)]);
        let err = match_cell(&cell, 1e-9, CORNER, &ours()).unwrap_err().to_string();
        assert!(err.contains("kit state \"A\" matches 2 states of ours (A&!B, A&B)"), "found: {err}");
    }

    #[test]
    fn two_kit_strings_of_one_state_fail() {
        let cell = nand2(&[("A&B", 0.04), ("B*A", 0.04)]);
        let err = match_cell(&cell, 1e-9, CORNER, &ours()).unwrap_err().to_string();
        assert!(err.contains("writes state A&B twice"), "found: {err}");
    }

    #[test]
    fn groups_on_two_pg_pins_are_summed() {
        let text = "library (made_up) {\n  leakage_power_unit : \"1pW\";\n  capacitive_load_unit (1, ff);\n  cell (inv) {\n\
             leakage_power () { value : 3; when : \"A\"; related_pg_pin : VPWR; }\n\
             leakage_power () { value : 1; when : \"A\"; related_pg_pin : VPB; }\n\
             leakage_power () { value : 5; when : \"!A\"; }\n\
             leakage_power () { value : 4; }\n\
             pin (A) { direction : input; }\n  pin (Y) { direction : output; function : \"!A\"; }\n  }\n}\n";
        let cell = parse_liberty(text).unwrap().cells[0].clone();
        let ours = vec![state("!A", 5e-12), state("A", 6e-12)];
        let found = match_cell(&cell, 1e-12, CORNER, &ours).unwrap();
        let summed = pair(&found, "A");
        assert_eq!((summed.groups, summed.kit_when.as_str()), (2, "A + A"));
        assert!((summed.kit_w - 4e-12).abs() < 1e-24, "kit value found {:e} W, expected 4e-12 W", summed.kit_w);
        assert_eq!((found.summed, found.without_when, found.ours_unmatched), (1, 1, 0));
    }

    #[test]
    fn kit_unit_scales_the_kit_value() {
        let cell = nand2(&[("A&B", 0.04)]);
        let in_nw = match_cell(&cell, 1e-9, CORNER, &ours()).unwrap();
        assert!((in_nw.pairs[0].kit_w - 40e-12).abs() < 1e-24, "found {:e} W", in_nw.pairs[0].kit_w);
        let in_pw = match_cell(&cell, 1e-12, CORNER, &ours()).unwrap();
        assert!((in_pw.pairs[0].ratio - 1000.0).abs() < 1e-9, "found ratio {}", in_pw.pairs[0].ratio);
    }

    #[test]
    fn stored_value_names_q_on_both_sides() {
        let text = "library (made_up) {\n  leakage_power_unit : \"1pW\";\n  capacitive_load_unit (1, ff);\n  cell (latch) {\n\
             latch (\"IQ\", \"IQ_N\") { data_in : \"D\"; enable : \"GATE\"; }\n\
             leakage_power () { value : 7; when : \"!D&!GATE&Q\"; }\n\
             leakage_power () { value : 8; when : \"Q*!GATE*!D\"; }\n\
             pin (D) { direction : input; }\n  pin (GATE) { direction : input; }\n\
             pin (Q) { direction : output; function : \"IQ\"; }\n  }\n}\n";
        let cell = parse_liberty(text).unwrap().cells[0].clone();
        let ours = vec![state("!D&!GATE&!Q", 7e-12), state("!D&!GATE&Q", 8e-12)];
        let err = match_cell(&cell, 1e-12, CORNER, &ours).unwrap_err().to_string();
        assert!(err.contains("writes state !D&!GATE&Q twice"), "found: {err}");

        let text = text.replace("Q*!GATE*!D", "!Q*!GATE*!D");
        let cell = parse_liberty(&text).unwrap().cells[0].clone();
        let found = match_cell(&cell, 1e-12, CORNER, &ours).unwrap();
        assert_eq!(pair(&found, "!D&!GATE&Q").kit_when, "!D&!GATE&Q");
        assert_eq!(pair(&found, "!D&!GATE&!Q").kit_when, "!Q*!GATE*!D");
        assert!(found.pairs.iter().all(|pair| pair.error > 0.1), "Q was dropped: {found:?}");
    }

    /// A made-up ebufn in a 1 nW library whose table leaves Z open, as the kits' do.
    fn ebufn_table() -> Cell {
        let text = "library (made_up) {\n  leakage_power_unit : \"1nW\";\n  capacitive_load_unit (1, ff);\n  cell (ebufn) {\n\
             leakage_power () { value : 0.03; when : \"!A&!TE_B\"; }\n\
             leakage_power () { value : 0.04; when : \"A&!TE_B\"; }\n\
             leakage_power () { value : 0.01; when : \"!A&TE_B\"; }\n\
             leakage_power () { value : 0.02; when : \"TE_B*A\"; }\n\
             pin (A) { direction : input; }\n  pin (TE_B) { direction : input; }\n\
             pin (Z) { direction : output; function : \"A\"; three_state : \"TE_B\"; }\n  }\n}\n";
        parse_liberty(text).unwrap().cells[0].clone()
    }

    /// Enabled states at 1.1 times the table, held ones at 100 times, floating ones at 1.2 times.
    fn ebufn_record() -> Results {
        let states = [
            ("!A&!TE_B", 33e-12),
            ("!A&TE_B&!Z", 1e-9),
            ("!A&TE_B&Z", 1e-9),
            ("A&!TE_B", 44e-12),
            ("A&TE_B&!Z", 2e-9),
            ("A&TE_B&Z", 2e-9),
        ];
        Results {
            generator: "foldleak 0.1.0 characterise".to_string(),
            kit: "made_up".to_string(),
            corner: CORNER.to_string(),
            cell: "ebufn".to_string(),
            process: "tt".to_string(),
            vdd_v: 1.8,
            temp_c: 25.0,
            extrapolated: false,
            key: String::new(),
            ngspice: String::new(),
            options: Vec::new(),
            resolve: crate::worker::results::Resolve { commands: Vec::new(), perturbed: String::new(), agreement: String::new() },
            sources: Vec::new(),
            states: states.iter().map(|(when, power_w)| state(when, *power_w)).collect(),
            capacitance: Vec::new(),
            floating: vec![state("!A&TE_B", 12e-12), state("A&TE_B", 24e-12)],
            extremes: None,
            settle_s: None,
        }
    }

    #[test]
    fn three_state_cell_takes_enabled_and_floating_states() {
        let cell = ebufn_table();
        let record = ebufn_record();
        let ours = compared_states(&cell, CORNER, &record).unwrap();
        let whens: Vec<&str> = ours.iter().map(|state| state.when.as_str()).collect();
        assert_eq!(whens, ["!A&!TE_B", "A&!TE_B", "!A&TE_B", "A&TE_B"]);

        let found = match_cell(&cell, 1e-9, CORNER, &ours).unwrap();
        assert_eq!((found.pairs.len(), found.ours_unmatched), (4, 0));
        for (when, expected) in [("!A&!TE_B", 0.1), ("A&!TE_B", 0.1), ("!A&TE_B", 0.2), ("A&TE_B", 0.2)] {
            let error = pair(&found, when).error;
            assert!((error - expected).abs() < 1e-9, "{when} error found {error}, expected {expected}");
        }
        assert_eq!(pair(&found, "A&TE_B").kit_when, "TE_B*A");

        // the held states alone name Z, so each disabled kit state matches two of them
        let err = match_cell(&cell, 1e-9, CORNER, &record.states).unwrap_err().to_string();
        assert!(err.contains("kit state \"!A&TE_B\" matches 2 states of ours (!A&TE_B&!Z, !A&TE_B&Z)"), "found: {err}");
    }

    #[test]
    fn floating_states_missing_or_misplaced_fail() {
        let cell = ebufn_table();
        let mut record = ebufn_record();
        record.floating.clear();
        let err = compared_states(&cell, CORNER, &record).unwrap_err().to_string();
        assert!(err.contains("three-state output Z has no floating states"), "found: {err}");

        let mut record = ebufn_record();
        record.floating[1] = state("A&TE_B&Z", 24e-12);
        let err = compared_states(&cell, CORNER, &record).unwrap_err().to_string();
        assert!(err.contains("floating state \"A&TE_B&Z\" names the output"), "found: {err}");

        let mut record = ebufn_record();
        record.states = ours();
        let err = compared_states(&nand2(&[("A&B", 0.04)]), CORNER, &record).unwrap_err().to_string();
        assert!(err.contains("has no three-state output, but our record holds 2 floating states"), "found: {err}");
    }

    #[test]
    fn no_state_or_nonpositive_value_fails() {
        let err = match_cell(&nand2(&[("", 0.04)]), 1e-9, CORNER, &ours()).unwrap_err().to_string();
        assert!(err.contains("no leakage_power group with a when"), "found: {err}");

        let err = match_cell(&nand2(&[("A&B", 0.0)]), 1e-9, CORNER, &ours()).unwrap_err().to_string();
        assert!(err.contains("no relative error"), "found: {err}");

        let mut negative = ours();
        negative[3].power_w = -1e-15;
        let err = match_cell(&nand2(&[("A&B", 0.04)]), 1e-9, CORNER, &negative).unwrap_err().to_string();
        assert!(err.contains("log10(ours / kit) cannot be taken"), "found: {err}");
    }
}
