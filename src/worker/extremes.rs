// ---------------------------------------------------------------------------
// worker/extremes.rs : worst and least leakage state of a cell
// ---------------------------------------------------------------------------

use crate::error::{Error, Result};
use crate::worker::results::{resolve_agrees, Extremes};

/// Picks the worst and least of states given in enumeration order. A state within
/// the re-solve's agreement (1% or 1 fA times the supply) of the largest or the
/// smallest value is tied with it, because the solver does not resolve them apart,
/// and the first tied state in enumeration order is named.
pub fn extremes(states: &[(String, f64)], vdd_v: f64) -> Result<Extremes> {
    if states.is_empty() {
        return Err(Error::Check("no state to pick a worst or least from".to_string()));
    }
    if let Some((when, power_w)) = states.iter().find(|(_, power_w)| !power_w.is_finite()) {
        return Err(Error::Check(format!("state {when} has leakage {power_w}")));
    }
    let greatest = states.iter().map(|(_, w)| *w).fold(f64::NEG_INFINITY, f64::max);
    let smallest = states.iter().map(|(_, w)| *w).fold(f64::INFINITY, f64::min);
    let tied = |target: f64| -> Vec<&(String, f64)> {
        states.iter().filter(|(_, w)| resolve_agrees(target, *w, vdd_v).is_ok()).collect()
    };
    let worst = tied(greatest);
    let least = tied(smallest);
    Ok(Extremes {
        worst: worst[0].0.clone(),
        worst_w: worst[0].1,
        worst_ties: worst[1..].iter().map(|(when, _)| when.clone()).collect(),
        least: least[0].0.clone(),
        least_w: least[0].1,
        least_ties: least[1..].iter().map(|(when, _)| when.clone()).collect(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn states(values: &[(&str, f64)]) -> Vec<(String, f64)> {
        values.iter().map(|(when, w)| (when.to_string(), *w)).collect()
    }

    #[test]
    fn unequal_values_in_both_orders() {
        let forward = states(&[("!A", 10e-12), ("A", 30e-12)]);
        let found = extremes(&forward, 1.2).unwrap();
        assert_eq!((found.worst.as_str(), found.least.as_str()), ("A", "!A"), "found {found:?}");
        let reverse = states(&[("!A", 30e-12), ("A", 10e-12)]);
        let found = extremes(&reverse, 1.2).unwrap();
        assert_eq!((found.worst.as_str(), found.least.as_str()), ("!A", "A"), "found {found:?}");
    }

    #[test]
    fn a_tie_goes_to_the_first_state_in_enumeration_order() {
        // 20 pW twice: the first of the two is named, the second is listed as tied
        let found = extremes(&states(&[("!A&!B", 20e-12), ("!A&B", 5e-12), ("A&!B", 20e-12), ("A&B", 5e-12)]), 1.2).unwrap();
        assert_eq!((found.worst.as_str(), found.worst_ties.as_slice()), ("!A&!B", &["A&!B".to_string()][..]), "found {found:?}");
        assert_eq!((found.least.as_str(), found.least_ties.as_slice()), ("!A&B", &["A&B".to_string()][..]), "found {found:?}");
    }

    #[test]
    fn just_inside_and_just_outside_the_resolve_bound() {
        // 1% of the smaller of 100 pW and 100.99 pW is about 1 pW: tied, and the first is named
        let inside = extremes(&states(&[("!A", 100e-12), ("A", 100.99e-12), ("B", 1e-12)]), 1.0).unwrap();
        assert_eq!((inside.worst.as_str(), inside.worst_ties.len()), ("!A", 1), "found {inside:?}");
        let outside = extremes(&states(&[("!A", 100e-12), ("A", 101.01e-12), ("B", 1e-12)]), 1.0).unwrap();
        assert_eq!((outside.worst.as_str(), outside.worst_ties.len()), ("A", 0), "found {outside:?}");

        // floor of 1 fA times the supply for small states: 1.8 fW at 1.8 V
        let inside = extremes(&states(&[("!A", 10e-15), ("A", 11.79e-15), ("B", 1e-9)]), 1.8).unwrap();
        assert_eq!((inside.least.as_str(), inside.least_ties.len()), ("!A", 1), "found {inside:?}");
        let outside = extremes(&states(&[("!A", 11.81e-15), ("A", 10e-15), ("B", 1e-9)]), 1.8).unwrap();
        assert_eq!((outside.least.as_str(), outside.least_ties.len()), ("A", 0), "found {outside:?}");
    }

    #[test]
    fn one_state_is_both() {
        let found = extremes(&states(&[("", 7e-12)]), 1.2).unwrap();
        assert_eq!((found.worst.as_str(), found.least.as_str()), ("", ""), "found {found:?}");
    }

    #[test]
    fn no_state_or_a_nan_fails() {
        assert!(extremes(&[], 1.2).is_err());
        assert!(extremes(&states(&[("!A", 1e-12), ("A", f64::NAN)]), 1.2).is_err());
    }
}
