// ---------------------------------------------------------------------------
// worker/weight.rs : state probabilities and the weighted leakage mean
// ---------------------------------------------------------------------------

use crate::error::{Error, Result};

/// Product of the literal probabilities of one state; `high` gives P(pin = 1).
pub fn state_probability(literals: &[(String, bool)], high: &dyn Fn(&str) -> f64) -> f64 {
    literals
        .iter()
        .map(|(pin, value)| {
            let p = high(pin);
            if *value { p } else { 1.0 - p }
        })
        .product()
}

/// Probability-weighted mean leakage, renormalised over the given (reachable) states.
pub fn weighted_mean(states: &[(&[(String, bool)], f64)], high: &dyn Fn(&str) -> f64) -> Result<f64> {
    let mut total = 0.0;
    let mut sum = 0.0;
    for (literals, power) in states {
        let p = state_probability(literals, high);
        total += p;
        sum += p * power;
    }
    if states.is_empty() || total <= 0.0 || !sum.is_finite() {
        return Err(Error::Check(format!(
            "no weight to average over ({} states, total probability {total})",
            states.len()
        )));
    }
    Ok(sum / total)
}

pub fn half(_pin: &str) -> f64 {
    0.5
}

#[cfg(test)]
mod tests {
    use super::*;

    fn lits(spec: &[(&str, bool)]) -> Vec<(String, bool)> {
        spec.iter().map(|(p, v)| (p.to_string(), *v)).collect()
    }

    #[test]
    fn equal_literals_give_the_plain_mean() {
        let a = lits(&[("A", false)]);
        let b = lits(&[("A", true)]);
        let mean = weighted_mean(&[(&a, 1.0), (&b, 3.0)], &half).unwrap();
        assert!((mean - 2.0).abs() < 1e-12, "found {mean}, expected 2.0");
        let mean = weighted_mean(&[(&b, 3.0), (&a, 1.0)], &half).unwrap();
        assert!((mean - 2.0).abs() < 1e-12, "found {mean}, expected 2.0 in the other order");
    }

    #[test]
    fn three_state_disabled_states_weigh_half() {
        // enabled: TE_B=0 with A; disabled: TE_B=1 with A and Z
        let e0 = lits(&[("A", false), ("TE_B", false)]);
        let e1 = lits(&[("A", true), ("TE_B", false)]);
        let d00 = lits(&[("A", false), ("TE_B", true), ("Z", false)]);
        let d01 = lits(&[("A", false), ("TE_B", true), ("Z", true)]);
        let d10 = lits(&[("A", true), ("TE_B", true), ("Z", false)]);
        let d11 = lits(&[("A", true), ("TE_B", true), ("Z", true)]);
        let states = [(&e0[..], 1.0), (&e1[..], 1.0), (&d00[..], 4.0), (&d01[..], 4.0), (&d10[..], 4.0), (&d11[..], 4.0)];
        let mean = weighted_mean(&states, &half).unwrap();
        // 1/4 each enabled, 1/8 each disabled: (2 * 0.25 * 1 + 4 * 0.125 * 4) = 2.5
        assert!((mean - 2.5).abs() < 1e-12, "found {mean}, expected 2.5 (equal weights give 3.0)");
    }

    #[test]
    fn unequal_probabilities_in_both_orders() {
        let a0 = lits(&[("A", false)]);
        let a1 = lits(&[("A", true)]);
        let high = |_: &str| 0.8;
        let forward = weighted_mean(&[(&a0, 10.0), (&a1, 20.0)], &high).unwrap();
        let reverse = weighted_mean(&[(&a1, 20.0), (&a0, 10.0)], &high).unwrap();
        assert!((forward - 18.0).abs() < 1e-12, "found {forward}, expected 18.0");
        assert!((reverse - 18.0).abs() < 1e-12, "found {reverse}, expected 18.0");
    }

    #[test]
    fn no_states_fails() {
        assert!(weighted_mean(&[], &half).is_err());
    }
}
