// ---------------------------------------------------------------------------
// check/compare/stats.rs : error, median and ratio histogram
// ---------------------------------------------------------------------------

use std::fmt::Write as _;

/// Largest median error that passes, inclusive.
pub const BOUND: f64 = 0.5;

/// Widest bar of a histogram row; longer rows are scaled down.
const BAR_WIDTH: usize = 60;

pub fn error(ours_w: f64, kit_w: f64) -> f64 {
    (ours_w - kit_w).abs() / kit_w
}

pub fn passes(median: f64) -> bool {
    median <= BOUND
}

/// Middle value, or the mean of the two middle values of an even count.
/// An empty list has no median.
pub fn median(values: &[f64]) -> Option<f64> {
    if values.is_empty() {
        return None;
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    if sorted.len() % 2 == 1 {
        Some(sorted[middle])
    } else {
        Some((sorted[middle - 1] + sorted[middle]) / 2.0)
    }
}

// ===========================================================================
// Histogram of log10(ours / kit)
// ===========================================================================

/// Counts per tenth-decade bin. Bin `k` holds k/10 <= log10(ratio) < (k+1)/10.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Histogram {
    pub bins: Vec<(i64, usize)>,
}

/// Bin of one ratio. The edges are taken as k/10 in floating point and the
/// first guess from floor() is moved to the bin whose edges hold the value,
/// because log10(x) * 10 can land a rounding step below an edge.
pub fn bin_of(ratio: f64) -> i64 {
    bin_of_decades(ratio.log10())
}

fn bin_of_decades(decades: f64) -> i64 {
    let mut bin = (decades * 10.0).floor() as i64;
    if decades < bin as f64 / 10.0 {
        bin -= 1;
    } else if decades >= (bin + 1) as f64 / 10.0 {
        bin += 1;
    }
    bin
}

/// Every bin from the lowest to the highest filled one, empty ones included.
/// Ratios must be finite and positive.
pub fn histogram(ratios: &[f64]) -> Histogram {
    let bins: Vec<i64> = ratios.iter().map(|&ratio| bin_of(ratio)).collect();
    let (Some(&low), Some(&high)) = (bins.iter().min(), bins.iter().max()) else {
        return Histogram { bins: Vec::new() };
    };
    Histogram {
        bins: (low..=high).map(|bin| (bin, bins.iter().filter(|&&found| found == bin).count())).collect(),
    }
}

impl Histogram {
    /// Text rows: the bin's range in decades, its count and a bar.
    pub fn rows(&self) -> Vec<String> {
        let largest = self.bins.iter().map(|&(_, count)| count).max().unwrap_or(0);
        let scale = |count: usize| {
            if largest <= BAR_WIDTH {
                count
            } else {
                (count * BAR_WIDTH).div_ceil(largest)
            }
        };
        self.bins
            .iter()
            .map(|&(bin, count)| {
                let mut row = String::new();
                let (low, high) = (bin as f64 / 10.0, (bin + 1) as f64 / 10.0);
                write!(row, "{low:>5.1} to {high:>5.1}  {count:>4}  {}", "#".repeat(scale(count))).unwrap();
                row.trim_end().to_string()
            })
            .collect()
    }
}

// ---- tests ----------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(&[0.3, 0.1, 0.2]), Some(0.2));
        assert_eq!(median(&[0.4, 0.1, 0.3, 0.2]), Some(0.25));
        assert_eq!(median(&[0.7]), Some(0.7));
        assert_eq!(median(&[]), None, "an empty list gave a median");
    }

    #[test]
    fn median_of_unequal_errors_in_both_orders() {
        let rising = [0.01, 0.2, 0.9, 3.0, 12.0];
        let falling: Vec<f64> = rising.iter().rev().copied().collect();
        assert_eq!(median(&rising), Some(0.9), "rising order");
        assert_eq!(median(&falling), Some(0.9), "falling order");

        let rising = [0.05, 0.4, 0.6, 7.0];
        let falling: Vec<f64> = rising.iter().rev().copied().collect();
        for (label, values) in [("rising", rising.to_vec()), ("falling", falling)] {
            let found = median(&values).unwrap();
            assert!((found - 0.5).abs() < 1e-15, "{label} order: found {found}, expected 0.5");
        }
    }

    #[test]
    fn bound_passes_at_50_percent_and_misses_just_past() {
        assert!(passes(0.5), "exactly 50 % missed");
        assert!(!passes(0.500_001), "50.0001 % passed");
        assert!(passes(median(&[0.1, 0.5, 0.9]).unwrap()));
        assert!(!passes(median(&[0.1, 0.500_001, 0.9]).unwrap()));
        assert!(!passes(median(&[0.9, 0.500_001, 0.1]).unwrap()), "falling order");
    }

    #[test]
    fn error_is_relative_to_the_kit() {
        let found = error(3e-12, 2e-12);
        assert!((found - 0.5).abs() < 1e-12, "found {found}, expected 0.5");
        let found = error(1e-12, 2e-12);
        assert!((found - 0.5).abs() < 1e-12, "found {found}, expected 0.5");
    }

    #[test]
    fn bins_and_edges() {
        let cases = [
            (1.0, 0),
            (10.0, 10),
            (0.1, -10),
            (100.0, 20),
            (1.05, 0),
            (1.3, 1),
            (0.9, -1),
            (0.5, -4),
            (2.0, 3),
        ];
        for (ratio, expected) in cases {
            assert_eq!(bin_of(ratio), expected, "bin of ratio {ratio}");
        }

        // values exactly on an edge go in the upper bin, one step below in the lower
        for bin in -30..=30i64 {
            let edge = bin as f64 / 10.0;
            assert_eq!(bin_of_decades(edge), bin, "log10 ratio {edge} on an edge");
            let below = edge - edge.abs().max(1e-300) * f64::EPSILON;
            assert!(below < edge);
            assert_eq!(bin_of_decades(below), bin - 1, "log10 ratio {below:e} just below {edge}");
        }
    }

    #[test]
    fn histogram_counts_and_rows_in_both_orders() {
        let ratios = [1.0, 1.1, 0.5, 2.0, 2.1, 10.0];
        let reversed: Vec<f64> = ratios.iter().rev().copied().collect();
        let found = histogram(&ratios);
        assert_eq!(found, histogram(&reversed), "order changed the histogram");

        let counts: Vec<(i64, usize)> = found.bins.clone();
        let mut expected: Vec<(i64, usize)> = (-4..=10).map(|bin| (bin, 0)).collect();
        for (bin, count) in [(-4, 1), (0, 2), (3, 2), (10, 1)] {
            expected[(bin + 4) as usize].1 = count;
        }
        assert_eq!(counts, expected);

        let rows = found.rows();
        assert_eq!(rows.first().unwrap(), " -0.4 to  -0.3     1  #");
        assert_eq!(rows[4], "  0.0 to   0.1     2  ##");
        assert_eq!(rows[5], "  0.1 to   0.2     0");
        assert_eq!(rows.last().unwrap(), "  1.0 to   1.1     1  #");
        assert!(histogram(&[]).rows().is_empty());
    }

    #[test]
    fn long_bars_are_scaled() {
        let ratios = vec![1.0; 120];
        let rows = histogram(&ratios).rows();
        assert_eq!(rows, [format!("  0.0 to   0.1   120  {}", "#".repeat(BAR_WIDTH))]);
    }
}
