// ---------------------------------------------------------------------------
// timing/sides.rs : slowest side state of an arc
// ---------------------------------------------------------------------------

use crate::error::{Error, Result};

use super::measure::agree;

/// Delay and output transition of one candidate at one table point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Measured {
    pub delay_s:      f64,
    pub transition_s: f64,
}

/// The candidate used at every table point, with its result. `single` is set
/// when one candidate was slowest at every probe and alone filled the table.
#[derive(Clone, Debug, PartialEq)]
pub struct Chosen {
    pub candidate:  Vec<Vec<usize>>,
    pub values:     Vec<Vec<Measured>>,
    pub single:     Option<usize>,
    pub transients: usize,
}

/// The four corners and the middle point of a table, each once.
pub fn probe_points(shape: (usize, usize)) -> Vec<(usize, usize)> {
    let (rows, columns) = shape;
    let mut points = Vec::with_capacity(5);
    for point in [(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1), (rows / 2, columns / 2)] {
        if !points.contains(&point) {
            points.push(point);
        }
    }
    points
}

/// Earliest candidate of the greatest delay.
fn slowest(results: &[Measured]) -> usize {
    let mut best = 0;
    for (candidate, result) in results.iter().enumerate().skip(1) {
        if result.delay_s > results[best].delay_s {
            best = candidate;
        }
    }
    best
}

/// Transients run once each, kept by candidate and point.
struct Runs<'a> {
    context:    &'a str,
    shape:      (usize, usize),
    cache:      Vec<Option<Measured>>,
    transients: usize,
    simulate:   &'a mut dyn FnMut(usize, usize, usize) -> Result<Measured>,
}

impl Runs<'_> {
    fn get(&mut self, candidate: usize, i: usize, j: usize) -> Result<Measured> {
        let slot = (candidate * self.shape.0 + i) * self.shape.1 + j;
        if let Some(result) = self.cache[slot] {
            return Ok(result);
        }
        let result = (self.simulate)(candidate, i, j)?;
        self.transients += 1;
        if !(result.delay_s.is_finite() && result.transition_s.is_finite() && result.transition_s > 0.0) {
            return Err(Error::Run {
                context: self.context.to_string(),
                message: format!(
                    "side state {candidate} at ({i}, {j}) gave a delay of {} s and a transition of {} s",
                    result.delay_s, result.transition_s
                ),
            });
        }
        self.cache[slot] = Some(result);
        Ok(result)
    }

    fn all(&mut self, candidates: usize, i: usize, j: usize) -> Result<Vec<Measured>> {
        (0..candidates).map(|candidate| self.get(candidate, i, j)).collect()
    }
}

/// Picks the side state of an arc at every point of a table of `shape`
/// (index_1 values, index_2 values). `simulate(candidate, i, j)` runs one
/// transient. Every candidate is run at the probe points first, and when one of
/// them is slowest at all of them (ties to the earlier candidate) it alone is
/// run at the other points. Otherwise every point takes its own slowest.
pub fn choose(
    context: &str,
    candidates: usize,
    shape: (usize, usize),
    simulate: &mut dyn FnMut(usize, usize, usize) -> Result<Measured>,
) -> Result<Chosen> {
    let fail = |message: String| Error::Run { context: context.to_string(), message };
    if candidates == 0 {
        return Err(fail("no side state sensitises the arc".to_string()));
    }
    if shape.0 == 0 || shape.1 == 0 {
        return Err(fail(format!("a table of {} by {} points", shape.0, shape.1)));
    }
    let mut runs = Runs { context, shape, cache: vec![None; candidates * shape.0 * shape.1], transients: 0, simulate };

    // every candidate at the probes
    let probes = probe_points(shape);
    let mut probed = Vec::with_capacity(probes.len());
    for &(i, j) in &probes {
        probed.push(runs.all(candidates, i, j)?);
    }

    // Slowest at every probe, where a delay within the timestep check's resolution
    // of the slowest counts as a tie, because the simulation cannot order them. Of
    // several such side states the one with the largest sum over the probes is
    // taken, and of equal sums the earlier.
    let qualifies = |candidate: usize| {
        probed.iter().all(|results| {
            let top_s = results[slowest(results)].delay_s;
            results[candidate].delay_s >= top_s || agree(top_s, results[candidate].delay_s)
        })
    };
    let sum = |candidate: usize| probed.iter().map(|results| results[candidate].delay_s).sum::<f64>();
    let single = (0..candidates)
        .filter(|&candidate| qualifies(candidate))
        .fold(None, |best: Option<usize>, candidate| match best {
            Some(kept) if sum(kept) >= sum(candidate) => Some(kept),
            _ => Some(candidate),
        });

    // fill the table
    let mut candidate = vec![vec![0; shape.1]; shape.0];
    let mut values = vec![vec![Measured { delay_s: 0.0, transition_s: 0.0 }; shape.1]; shape.0];
    for i in 0..shape.0 {
        for j in 0..shape.1 {
            let (used, result) = match single {
                Some(only) => (only, runs.get(only, i, j)?),
                None => {
                    let results = runs.all(candidates, i, j)?;
                    let best = slowest(&results);
                    (best, results[best])
                }
            };
            candidate[i][j] = used;
            values[i][j] = result;
        }
    }
    Ok(Chosen { candidate, values, single, transients: runs.transients })
}

// ===========================================================================
// Tests
// ===========================================================================

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::HashSet;

    const PS: f64 = 1e-12;

    fn measured(delay_ps: f64, transition_ps: f64) -> Measured {
        Measured { delay_s: delay_ps * PS, transition_s: transition_ps * PS }
    }

    /// Runs `choose` over `delays` (candidate, i, j) in ps, failing on a repeated run.
    fn run(candidates: usize, shape: (usize, usize), delays: &dyn Fn(usize, usize, usize) -> f64) -> (Chosen, Vec<(usize, usize, usize)>) {
        let mut seen = HashSet::new();
        let mut order = Vec::new();
        let chosen = choose("a2 A->Y rise", candidates, shape, &mut |candidate, i, j| {
            assert!(seen.insert((candidate, i, j)), "({candidate}, {i}, {j}) simulated twice");
            order.push((candidate, i, j));
            Ok(measured(delays(candidate, i, j), 10.0 + candidate as f64))
        })
        .unwrap();
        (chosen, order)
    }

    // candidate slow at the corners, against one slow at the middle
    fn corner_slow(i: usize, j: usize) -> f64 {
        100.0 + 10.0 * (i.abs_diff(2) + j.abs_diff(2)) as f64
    }
    const MIDDLE_SLOW: f64 = 120.0;

    #[test]
    fn slowest_changes_across_the_table() {
        // the corner-slow candidate is 100 + 10 d ps at a distance d from the
        // middle (2, 2), so it is slower past d = 2 and ties at d = 2

        // middle-slow first: ties go to it
        let (chosen, _) = run(2, (5, 5), &|candidate, i, j| if candidate == 0 { MIDDLE_SLOW } else { corner_slow(i, j) });
        let expected = vec![
            vec![1, 1, 0, 1, 1],
            vec![1, 0, 0, 0, 1],
            vec![0, 0, 0, 0, 0],
            vec![1, 0, 0, 0, 1],
            vec![1, 1, 0, 1, 1],
        ];
        assert_eq!(chosen.candidate, expected, "middle-slow first");
        assert_eq!((chosen.single, chosen.transients), (None, 50), "middle-slow first");
        assert_eq!(chosen.values[0][0], measured(140.0, 11.0), "corner");
        assert_eq!(chosen.values[2][2], measured(120.0, 10.0), "middle");
        assert_eq!(chosen.values[1][1], measured(120.0, 10.0), "tie at (1, 1)");

        // corner-slow first: ties go to it
        let (chosen, _) = run(2, (5, 5), &|candidate, i, j| if candidate == 1 { MIDDLE_SLOW } else { corner_slow(i, j) });
        let expected = vec![
            vec![0, 0, 0, 0, 0],
            vec![0, 0, 1, 0, 0],
            vec![0, 1, 1, 1, 0],
            vec![0, 0, 1, 0, 0],
            vec![0, 0, 0, 0, 0],
        ];
        assert_eq!(chosen.candidate, expected, "corner-slow first");
        assert_eq!((chosen.single, chosen.transients), (None, 50), "corner-slow first");
        assert_eq!(chosen.values[0][4], measured(140.0, 10.0), "corner");
        assert_eq!(chosen.values[2][2], measured(120.0, 11.0), "middle");
        assert_eq!(chosen.values[1][1], measured(120.0, 10.0), "tie at (1, 1)");
    }

    #[test]
    fn single_slowest_fills_the_table() {
        for (shape, slow) in [((7, 7), 2), ((7, 7), 0), ((6, 4), 1)] {
            let (chosen, order) = run(3, shape, &|candidate, i, j| {
                let base = 50.0 + (i * 7 + j) as f64;
                if candidate == slow { base + 5.0 } else { base + candidate as f64 }
            });
            let points = shape.0 * shape.1;
            assert_eq!(chosen.transients, 5 * 3 + points - 5, "{shape:?}: found {} transients", chosen.transients);
            assert_eq!(order.len(), chosen.transients);
            assert_eq!(chosen.single, Some(slow), "{shape:?}");
            assert!(chosen.candidate.iter().flatten().all(|&c| c == slow), "{shape:?}: {:?}", chosen.candidate);
            let others: HashSet<(usize, usize)> = order.iter().filter(|run| run.0 != slow).map(|run| (run.1, run.2)).collect();
            assert_eq!(others, probe_points(shape).into_iter().collect(), "{shape:?}: other candidates ran at {others:?}");
            assert_eq!(chosen.values[1][2], measured(50.0 + 9.0 + 5.0, 10.0 + slow as f64), "{shape:?}");
        }
    }

    #[test]
    fn probe_points_of_small_tables() {
        assert_eq!(probe_points((7, 7)), vec![(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)]);
        assert_eq!(probe_points((6, 4)), vec![(0, 0), (0, 3), (5, 0), (5, 3), (3, 2)]);
        // the middle of a 2 by 2 table is a corner
        assert_eq!(probe_points((2, 2)), vec![(0, 0), (0, 1), (1, 0), (1, 1)]);
        let (chosen, _) = run(3, (2, 2), &|candidate, _, _| 10.0 + candidate as f64);
        assert_eq!((chosen.single, chosen.transients), (Some(2), 12));
    }

    #[test]
    fn ties_at_every_probe() {
        // all equal: the first candidate
        let (chosen, _) = run(3, (7, 7), &|_, i, j| 20.0 + (i + j) as f64);
        assert_eq!((chosen.single, chosen.transients), (Some(0), 59));

        // a tie at the middle and slower elsewhere still counts, in both orders
        for slow in [0, 1] {
            let (chosen, _) = run(2, (7, 7), &|candidate, i, j| if candidate == slow && (i, j) != (3, 3) { 30.0 } else { 20.0 });
            assert_eq!((chosen.single, chosen.transients), (Some(slow), 54), "slow candidate {slow}");
        }
    }

    #[test]
    fn delays_within_the_resolution_count_as_ties() {
        // At 100 ps the timestep check resolves 0.5 ps. Two side states that take turns
        // at being slower by 0.49 ps are one side state, the one with the larger sum;
        // by 0.51 ps they are not, and every point takes its own slowest.
        let probes = probe_points((7, 7));
        for (gap, single) in [(0.49, true), (0.51, false)] {
            for first in [0, 1] {
                let probes = probes.clone();
                let delays = move |candidate: usize, i: usize, j: usize| {
                    let ahead = if probes.iter().position(|&p| p == (i, j)).is_some_and(|k| k % 2 == 0) { first } else { 1 - first };
                    // the middle point is probe 4, so the leader of the even probes wins the sum
                    if candidate == ahead { 100.0 + gap } else { 100.0 }
                };
                let (chosen, _) = run(2, (7, 7), &delays);
                let case = format!("gap {gap} ps, first leader {first}");
                if single {
                    assert_eq!(chosen.single, Some(first), "{case}");
                } else {
                    assert_eq!(chosen.single, None, "{case}");
                }
            }
        }
    }

    #[test]
    fn simulate_errors_propagate() {
        for (failing, phase) in [((1, 0, 6), "probe"), ((0, 3, 4), "fill")] {
            let result = choose("a2 A->Y fall", 2, (7, 7), &mut |candidate, i, j| {
                if (candidate, i, j) == failing {
                    return Err(Error::Run { context: "a2 A->Y fall".into(), message: format!("ngspice stopped at ({i}, {j})") });
                }
                Ok(measured(if candidate == 0 { 30.0 } else { 20.0 }, 10.0))
            });
            let err = result.unwrap_err().to_string();
            assert!(err.contains(&format!("ngspice stopped at ({}, {})", failing.1, failing.2)), "{phase}: found {err}");
        }
    }

    #[test]
    fn bad_input_fails() {
        let mut never = |_: usize, _: usize, _: usize| -> Result<Measured> { panic!("simulated with no candidate") };
        let err = choose("a2 A->Y rise", 0, (7, 7), &mut never).unwrap_err().to_string();
        assert!(err.contains("a2 A->Y rise") && err.contains("no side state"), "found: {err}");
        assert!(choose("a2 A->Y rise", 2, (0, 7), &mut never).is_err(), "an empty table passed");

        let err = choose("a2 A->Y rise", 2, (7, 7), &mut |candidate, i, j| {
            Ok(measured(if (candidate, i, j) == (1, 6, 0) { f64::NAN } else { 20.0 }, 10.0))
        })
        .unwrap_err()
        .to_string();
        assert!(err.contains("side state 1 at (6, 0)") && err.contains("NaN"), "found: {err}");
    }
}
