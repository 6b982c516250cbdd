// ---------------------------------------------------------------------------
// timing/grid.rs : table grids refined at cell centres
// ---------------------------------------------------------------------------

use std::collections::hash_map::Entry;
use std::collections::HashMap;

use crate::error::{Error, Result};
use crate::timing::measure::{check_index, Table2};

/// A centre misses when bilinear interpolation is off by more than this
/// fraction of the simulated value, or the floor.
pub const MISS_REL: f64     = 0.025;
pub const MISS_FLOOR_S: f64 = 1e-12;

/// Refinements before a centre that still misses fails the run.
pub const REFINEMENTS: usize = 4;

/// A grid that bilinear interpolation follows at every cell centre.
#[derive(Clone, Debug, PartialEq)]
pub struct Refined {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// [quantity][i][j]
    pub values:  Vec<Vec<Vec<f64>>>,
    /// refinements made
    pub passes:  usize,
    /// centres simulated, each once
    pub centres: usize,
}

fn bound_s(simulated_s: f64) -> f64 {
    (MISS_REL * simulated_s.abs()).max(MISS_FLOOR_S)
}

/// Error of an interpolated value in parts of its bound, a miss above 1.
fn excess(interpolated_s: f64, simulated_s: f64) -> f64 {
    (interpolated_s - simulated_s).abs() / bound_s(simulated_s)
}

struct Miss {
    x:              f64,
    y:              f64,
    quantity:       usize,
    interpolated_s: f64,
    simulated_s:    f64,
    excess:         f64,
}

/// Refines the grid of `index_1` (input slew, s) by `index_2` (load, F) until
/// every cell centre is met by bilinear interpolation of each quantity.
/// `grid_values(index_1, index_2)` gives [quantity][i][j] at every grid point
/// and `centre(x, y)` every quantity at one point between them. A split adds
/// the exact x and y of the centre to the indices, so a caller that caches its
/// centres with its grid points never simulates such a point twice.
pub fn refine(
    context: &str,
    index_1: Vec<f64>,
    index_2: Vec<f64>,
    quantities: usize,
    grid_values: &mut dyn FnMut(&[f64], &[f64]) -> Result<Vec<Vec<Vec<f64>>>>,
    centre: &mut dyn FnMut(f64, f64) -> Result<Vec<f64>>,
) -> Result<Refined> {
    let fail = |message: String| Error::Run { context: context.to_string(), message };
    let (mut index_1, mut index_2) = (index_1, index_2);
    check_index("index_1", &index_1).map_err(|e| fail(e.to_string()))?;
    check_index("index_2", &index_2).map_err(|e| fail(e.to_string()))?;
    if quantities == 0 {
        return Err(fail("no quantity to refine".to_string()));
    }

    // keep centres by their exact values, as a cell that no split touched has the same centre next pass
    let mut simulated: HashMap<(u64, u64), Vec<f64>> = HashMap::new();
    let mut centres = 0;
    let mut passes = 0;
    loop {
        // grid of this pass
        let values = grid_values(&index_1, &index_2)?;
        if values.len() != quantities {
            return Err(fail(format!("the grid holds {} quantities, {quantities} were asked for", values.len())));
        }
        let tables = values
            .iter()
            .enumerate()
            .map(|(quantity, grid)| {
                let table = Table2 { index_1: index_1.clone(), index_2: index_2.clone(), values: grid.clone() };
                table.check().map_err(|e| fail(format!("grid of quantity {quantity}: {e}")))?;
                Ok(table)
            })
            .collect::<Result<Vec<Table2>>>()?;

        // every centre against the table
        let mut worst: Option<Miss> = None;
        let mut missed = 0;
        let mut split_1 = Vec::new();
        let mut split_2 = Vec::new();
        for a in 0..index_1.len() - 1 {
            for b in 0..index_2.len() - 1 {
                let x = 0.5 * (index_1[a] + index_1[a + 1]);
                let y = 0.5 * (index_2[b] + index_2[b + 1]);
                let key = (x.to_bits(), y.to_bits());
                if let Entry::Vacant(slot) = simulated.entry(key) {
                    let found = centre(x, y)?;
                    centres += 1;
                    if found.len() != quantities || found.iter().any(|value| !value.is_finite()) {
                        return Err(fail(format!("the centre ({x:.4e} s, {y:.4e} F) gave {found:?} for {quantities} quantities")));
                    }
                    slot.insert(found);
                }
                let found = &simulated[&key];

                let mut cell_misses = false;
                for (quantity, table) in tables.iter().enumerate() {
                    let interpolated_s = table.bilinear(x, y).map_err(|e| fail(e.to_string()))?;
                    let simulated_s = found[quantity];
                    let excess = excess(interpolated_s, simulated_s);
                    if excess <= 1.0 {
                        continue;
                    }
                    cell_misses = true;
                    if worst.as_ref().is_none_or(|miss| excess > miss.excess) {
                        worst = Some(Miss { x, y, quantity, interpolated_s, simulated_s, excess });
                    }
                }
                if cell_misses {
                    missed += 1;

                    // split only the axis whose edge bends, both where neither edge does
                    let mut edge_misses = |edge_x: f64, edge_y: f64| -> Result<bool> {
                        let key = (edge_x.to_bits(), edge_y.to_bits());
                        if let Entry::Vacant(slot) = simulated.entry(key) {
                            let found = centre(edge_x, edge_y)?;
                            centres += 1;
                            if found.len() != quantities || found.iter().any(|value| !value.is_finite()) {
                                return Err(fail(format!(
                                    "the edge point ({edge_x:.4e} s, {edge_y:.4e} F) gave {found:?} for {quantities} quantities"
                                )));
                            }
                            slot.insert(found);
                        }
                        let found = &simulated[&key];
                        for (quantity, table) in tables.iter().enumerate() {
                            let interpolated_s = table.bilinear(edge_x, edge_y).map_err(|e| fail(e.to_string()))?;
                            if excess(interpolated_s, found[quantity]) > 1.0 {
                                return Ok(true);
                            }
                        }
                        Ok(false)
                    };
                    let bends_1 = edge_misses(x, index_2[b])?;
                    let bends_2 = edge_misses(index_1[a], y)?;
                    if bends_1 || !bends_2 {
                        split_1.push(x);
                    }
                    if bends_2 || !bends_1 {
                        split_2.push(y);
                    }
                }
            }
        }

        // done, failed, or split the cells that missed
        let Some(miss) = worst else {
            return Ok(Refined { index_1, index_2, values, passes, centres });
        };
        if passes == REFINEMENTS {
            return Err(fail(format!(
                "after {REFINEMENTS} refinements {missed} cell centres still miss; the worst, quantity {} at ({:.4e} s, {:.4e} F), \
                 interpolates to {:.4e} s against {:.4e} s simulated, past the bound of {:.4e} s",
                miss.quantity,
                miss.x,
                miss.y,
                miss.interpolated_s,
                miss.simulated_s,
                bound_s(miss.simulated_s)
            )));
        }
        for (index, split) in [(&mut index_1, split_1), (&mut index_2, split_2)] {
            index.extend(split);
            index.sort_by(f64::total_cmp);
            index.dedup();
        }
        passes += 1;
    }
}

// ===========================================================================
// Tests
// ===========================================================================

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;
    const FF: f64 = 1e-15;

    type Function = dyn Fn(f64, f64) -> Vec<f64>;
    type Grids = Vec<(Vec<f64>, Vec<f64>)>;

    /// Refines against functions of (x, y), keeping the calls of `grid_values`
    /// and failing on a centre simulated twice.
    fn run(index_1: &[f64], index_2: &[f64], quantities: usize, grid: &Function, centre: &Function) -> (Result<Refined>, Grids) {
        let mut calls = Vec::new();
        let mut seen = std::collections::HashSet::new();
        let result = refine(
            "sky130A tt_025C_1v80 inv_1 A->Y cell_rise",
            index_1.to_vec(),
            index_2.to_vec(),
            quantities,
            &mut |first, second| {
                calls.push((first.to_vec(), second.to_vec()));
                let count = grid(first[0], second[0]).len();
                Ok((0..count)
                    .map(|quantity| first.iter().map(|&x| second.iter().map(|&y| grid(x, y)[quantity]).collect()).collect())
                    .collect())
            },
            &mut |x, y| {
                assert!(seen.insert((x.to_bits(), y.to_bits())), "centre ({x:e}, {y:e}) simulated twice");
                Ok(centre(x, y))
            },
        );
        (result, calls)
    }

    fn same(found: &[f64], expected: &[f64], what: &str) {
        let near = found.len() == expected.len() && found.iter().zip(expected).all(|(a, b)| (a - b).abs() <= 1e-12 * b.abs());
        assert!(near, "{what}: found {found:?}, expected {expected:?}");
    }

    fn slews() -> Vec<f64> {
        vec![10.0 * PS, 50.0 * PS, 150.0 * PS, 400.0 * PS]
    }

    fn loads() -> Vec<f64> {
        vec![1.0 * FF, 5.0 * FF, 20.0 * FF]
    }

    #[test]
    fn bilinear_function_needs_no_refinement() {
        // a + b x + c y + d x y, for two quantities
        let smooth = |x: f64, y: f64| vec![20.0 * PS + 0.5 * x + 2e3 * y + 1e11 * x * y, 5.0 * PS + 0.8 * x + 6e3 * y];
        let (result, calls) = run(&slews(), &loads(), 2, &smooth, &smooth);
        let refined = result.unwrap();
        assert_eq!((refined.passes, refined.centres, calls.len()), (0, 6, 1), "passes, centres, grids");
        assert_eq!((refined.index_1, refined.index_2), (slews(), loads()));
        assert_eq!(refined.values[1][3][2], smooth(400.0 * PS, 20.0 * FF)[1]);
    }

    #[test]
    fn bend_adds_the_midpoint_of_its_interval() {
        // quantity 1 bends at 100 ps, the midpoint of 50..150 ps; quantity 0 is a plane
        let bend = |x: f64, y: f64| vec![20.0 * PS + 0.5 * x + 2e3 * y, 100.0 * PS + 2.0 * (x - 0.5 * (50.0 * PS + 150.0 * PS)).abs()];
        let (result, calls) = run(&slews(), &loads(), 2, &bend, &bend);
        let refined = result.unwrap();

        // the bend lies along x alone, so the edge probes split index_1 and leave index_2
        assert_eq!(refined.passes, 1);
        same(&refined.index_1, &[10.0 * PS, 50.0 * PS, 100.0 * PS, 150.0 * PS, 400.0 * PS], "index_1");
        same(&refined.index_2, &[1.0 * FF, 5.0 * FF, 20.0 * FF], "index_2");
        assert_eq!(calls.len(), 2);
        assert_eq!((calls[1].0.clone(), calls[1].1.clone()), (refined.index_1.clone(), refined.index_2.clone()));
        // 3 by 2 centres, 2 edge probes in each of the 2 bent cells, then the 4 new centres
        assert_eq!(refined.centres, 6 + 4 + 4);
        assert_eq!(refined.values[1][2][0], 100.0 * PS, "on the bend");
    }

    #[test]
    fn miss_bound() {
        // 2.5 % of 100 ps is 2.5 ps, past the floor; |B - S| = r S for S = B / (1 + r)
        let big = 100.0 * PS;
        assert!(excess(big, big / 1.0249) < 1.0 && excess(big, big / 0.9751) < 1.0, "2.49 % missed");
        assert!(excess(big, big / 1.0251) > 1.0 && excess(big, big / 0.9749) > 1.0, "2.51 % met");
        // 2.5 % of 10 ps is 0.25 ps, under the 1 ps floor
        let small = 10.0 * PS;
        assert!(excess(small, small - 0.99 * PS) < 1.0 && excess(small, small + 0.99 * PS) < 1.0, "0.99 ps missed");
        assert!(excess(small, small - 1.01 * PS) > 1.0 && excess(small, small + 1.01 * PS) > 1.0, "1.01 ps met");
    }

    #[test]
    fn miss_bound_through_refine() {
        // a flat table whose first cell centre alone is simulated off it
        let index = [0.0, 1.0, 2.0];
        for (flat, off, refines) in [
            (100.0 * PS, 100.0 * PS / 1.0249, false),
            (100.0 * PS, 100.0 * PS / 1.0251, true),
            (10.0 * PS, 10.0 * PS - 0.99 * PS, false),
            (10.0 * PS, 10.0 * PS - 1.01 * PS, true),
        ] {
            let grid = move |_: f64, _: f64| vec![flat];
            let centre = move |x: f64, y: f64| vec![if (x, y) == (0.5, 0.5) { off } else { flat }];
            let (result, _) = run(&index, &index, 1, &grid, &centre);
            let refined = result.unwrap();
            let case = format!("{off:e} s against {flat:e} s");
            if refines {
                assert_eq!((refined.index_1, refined.index_2), (vec![0.0, 0.5, 1.0, 2.0], vec![0.0, 0.5, 1.0, 2.0]), "{case}");
                // neither edge of the cell bends, so both axes split: 4 centres, 2 edge
                // probes, then 9 centres less the untouched cell (1, 1)
                assert_eq!((refined.passes, refined.centres), (1, 4 + 2 + 8), "{case}");
            } else {
                assert_eq!((refined.passes, refined.centres, refined.index_1), (0, 4, index.to_vec()), "{case}");
            }
        }
    }

    #[test]
    fn step_fails_with_its_worst_point() {
        // A step at x = 40 ps from 0 to 100 (1 + y / 10 fF) ps never meets bilinear. Its
        // edge probes bend along x alone, so index_1 takes 50, 25, 37.5 and 43.75 ps in
        // four passes. The cell 37.5..43.75 ps then straddles the step, and its centre
        // 40.625 ps at 5 fF is simulated 150 ps against the interpolated 75 ps.
        let step = |x: f64, y: f64| vec![if x >= 40.0 * PS { 100.0 * PS * (1.0 + y / (10.0 * FF)) } else { 0.0 }];
        let (result, calls) = run(&[0.0, 100.0 * PS, 200.0 * PS], &[0.0, 10.0 * FF], 1, &step, &step);
        let err = result.unwrap_err().to_string();
        assert_eq!(calls.len(), 5, "grids");
        for (index, grid) in calls.iter().enumerate() {
            assert_eq!(grid.1, vec![0.0, 10.0 * FF], "index_2 of grid {index} was split");
        }
        assert!(err.contains("sky130A tt_025C_1v80 inv_1 A->Y cell_rise") && err.contains("after 4 refinements"), "found: {err}");
        assert!(err.contains("(4.0625e-11 s, 5.0000e-15 F)"), "found: {err}");
        assert!(err.contains("7.5000e-11 s against 1.5000e-10 s simulated"), "found: {err}");
    }

    #[test]
    fn closure_errors_propagate() {
        let stop = |message: &str| Error::Run { context: "inv_1".into(), message: message.into() };
        let bend = |x: f64, _: f64| vec![(x - 100.0 * PS).abs()];

        // grid on the second pass
        let mut grids = 0;
        let result = refine("inv_1", slews(), loads(), 1, &mut |first, second| {
            grids += 1;
            if grids == 2 {
                return Err(stop("grid stopped"));
            }
            Ok(vec![first.iter().map(|&x| second.iter().map(|&y| bend(x, y)[0]).collect()).collect()])
        }, &mut |x, y| Ok(bend(x, y)));
        assert!(result.unwrap_err().to_string().contains("grid stopped"));

        // centre
        let result = refine("inv_1", slews(), loads(), 1, &mut |first, second| {
            Ok(vec![first.iter().map(|&x| second.iter().map(|&y| bend(x, y)[0]).collect()).collect()])
        }, &mut |_, _| Err(stop("centre stopped")));
        assert!(result.unwrap_err().to_string().contains("centre stopped"));
    }

    #[test]
    fn garbled_input_fails() {
        let flat = |_: f64, _: f64| vec![10.0 * PS];
        for (name, first, second, expected) in [
            ("single slew", vec![10.0 * PS], loads(), "index_1 holds 1 values"),
            ("repeated load", slews(), vec![1.0 * FF, 1.0 * FF], "index_2 does not increase"),
        ] {
            let err = run(&first, &second, 1, &flat, &flat).0.unwrap_err().to_string();
            assert!(err.contains(expected) && err.contains("inv_1"), "{name}: found {err}");
        }
        let err = run(&slews(), &loads(), 0, &flat, &flat).0.unwrap_err().to_string();
        assert!(err.contains("no quantity"), "found: {err}");

        // a grid of the wrong size, a NaN on the grid, a centre short of a quantity
        let mut short = |first: &[f64], second: &[f64]| -> Result<Vec<Vec<Vec<f64>>>> {
            Ok(vec![vec![vec![0.0; second.len()]; first.len() - 1]])
        };
        let err = refine("inv_1", slews(), loads(), 1, &mut short, &mut |_, _| Ok(vec![0.0])).unwrap_err().to_string();
        assert!(err.contains("3 rows of values"), "found: {err}");
        let err = run(&slews(), &loads(), 2, &flat, &|_, _| vec![0.0, 0.0]).0.unwrap_err().to_string();
        assert!(err.contains("the grid holds 1 quantities"), "found: {err}");
        let err = run(&slews(), &loads(), 1, &|_, _| vec![f64::NAN], &flat).0.unwrap_err().to_string();
        assert!(err.contains("is NaN"), "found: {err}");
        let err = run(&slews(), &loads(), 1, &flat, &|_, _| vec![]).0.unwrap_err().to_string();
        assert!(err.contains("gave []"), "found: {err}");
        let err = run(&slews(), &loads(), 1, &flat, &|_, _| vec![f64::INFINITY]).0.unwrap_err().to_string();
        assert!(err.contains("gave [inf]"), "found: {err}");
    }
}
