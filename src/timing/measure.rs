// ---------------------------------------------------------------------------
// timing/measure.rs : crossings, delays, slews and table lookup
// ---------------------------------------------------------------------------

use crate::error::{Error, Result};

/// A half-step re-solve agrees within this fraction of the first value, or the floor.
pub const TIMESTEP_REL: f64     = 0.005;
pub const TIMESTEP_FLOOR_S: f64 = 0.2e-12;

/// The first sample must lie this close to its rail, in parts of vdd.
pub const RAIL_BAND: f64 = 0.02;

/// Fraction of the swing an output must pass to count as settled.
pub const SETTLE_FRACTION: f64 = 0.99;

// ===========================================================================
// Crossings
// ===========================================================================

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

fn check_waveform(time_s: &[f64], volts: &[f64]) -> Result<()> {
    if time_s.len() != volts.len() {
        return Err(Error::Check(format!("{} time points against {} voltage points", time_s.len(), volts.len())));
    }
    if time_s.len() < 2 {
        return Err(Error::Check(format!("a waveform of {} samples", time_s.len())));
    }
    if let Some(k) = (0..time_s.len()).find(|&k| !(time_s[k].is_finite() && volts[k].is_finite())) {
        return Err(Error::Check(format!("sample {} is {} V at {} s", k, volts[k], time_s[k])));
    }
    if let Some(k) = (1..time_s.len()).find(|&k| time_s[k] <= time_s[k - 1]) {
        return Err(Error::Check(format!("time steps back from {:e} s to {:e} s at sample {k}", time_s[k - 1], time_s[k])));
    }
    Ok(())
}

/// First time at or after `after_s` at which the waveform passes `level_v` in
/// the direction of `edge`, interpolated between the samples either side.
pub fn crossing(time_s: &[f64], volts: &[f64], level_v: f64, edge: Edge, after_s: f64) -> Result<f64> {
    check_waveform(time_s, volts)?;
    if !(level_v.is_finite() && after_s.is_finite()) {
        return Err(Error::Check(format!("a crossing of {level_v} V after {after_s} s")));
    }

    // a sample exactly on the level ends the interval before it, never the one after
    for k in 0..time_s.len() - 1 {
        if time_s[k + 1] < after_s {
            continue;
        }
        let (v0, v1) = (volts[k], volts[k + 1]);
        let passes = match edge {
            Edge::Rise => v0 < level_v && v1 >= level_v,
            Edge::Fall => v0 > level_v && v1 <= level_v,
        };
        if !passes {
            continue;
        }
        let at_s = time_s[k] + (level_v - v0) / (v1 - v0) * (time_s[k + 1] - time_s[k]);
        if at_s >= after_s {
            return Ok(at_s);
        }
    }
    Err(Error::Check(format!(
        "the waveform does not {} through {level_v:.4} V after {after_s:e} s (ends at {:.4} V, {:e} s)",
        edge.name(),
        volts[volts.len() - 1],
        time_s[time_s.len() - 1]
    )))
}

/// Time between the crossings of the two slew thresholds, low then high for a
/// rise and high then low for a fall. It is the time measured, before any derate.
pub fn transition(time_s: &[f64], volts: &[f64], low_v: f64, high_v: f64, edge: Edge, after_s: f64) -> Result<f64> {
    if !(low_v < high_v) {
        return Err(Error::Check(format!("slew thresholds {low_v} V and {high_v} V are not low then high")));
    }
    let (first_v, second_v) = match edge {
        Edge::Rise => (low_v, high_v),
        Edge::Fall => (high_v, low_v),
    };
    let first_s = crossing(time_s, volts, first_v, edge, after_s)?;
    let second_s = crossing(time_s, volts, second_v, edge, first_s)?;
    Ok(second_s - first_s)
}

// ===========================================================================
// Input ramp
// ===========================================================================

/// A straight rail-to-rail input ramp.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Ramp {
    pub start_s: f64,
    pub full_s:  f64,
    pub edge:    Edge,
}

impl Ramp {
    /// A ramp that takes `slew_s * derate` between the lower and upper slew
    /// thresholds, given in percent of vdd.
    pub fn from_slew(slew_s: f64, lower_pct: f64, upper_pct: f64, derate: f64, start_s: f64, edge: Edge) -> Ramp {
        let full_s = slew_s * derate / ((upper_pct - lower_pct) / 100.0);
        Ramp { start_s, full_s, edge }
    }

    /// PWL points, with the point at 0 s left out when the ramp starts there.
    pub fn points(&self, vdd: f64) -> Vec<(f64, f64)> {
        let (from_v, to_v) = match self.edge {
            Edge::Rise => (0.0, vdd),
            Edge::Fall => (vdd, 0.0),
        };
        let mut points = Vec::with_capacity(3);
        if self.start_s > 0.0 {
            points.push((0.0, from_v));
        }
        points.push((self.start_s, from_v));
        points.push((self.start_s + self.full_s, to_v));
        points
    }

    /// Time at which the ramp passes `pct` percent of vdd. A falling ramp
    /// passes its upper thresholds first, as the Liberty thresholds are levels.
    pub fn crossing_s(&self, pct: f64) -> f64 {
        let fraction = match self.edge {
            Edge::Rise => pct / 100.0,
            Edge::Fall => 1.0 - pct / 100.0,
        };
        self.start_s + self.full_s * fraction
    }
}

// ===========================================================================
// Table lookup
// ===========================================================================

/// A two-axis table, `values[i][j]` at `index_1[i]` and `index_2[j]`.
#[derive(Clone, Debug, PartialEq)]
pub struct Table2 {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values:  Vec<Vec<f64>>,
}

pub(crate) fn check_index(name: &str, index: &[f64]) -> Result<()> {
    if index.len() < 2 {
        return Err(Error::Check(format!("{name} holds {} values, at least 2 are needed", index.len())));
    }
    if let Some(value) = index.iter().find(|value| !value.is_finite()) {
        return Err(Error::Check(format!("{name} holds {value}")));
    }
    if let Some(k) = (1..index.len()).find(|&k| index[k] <= index[k - 1]) {
        return Err(Error::Check(format!("{name} does not increase from {:e} to {:e}", index[k - 1], index[k])));
    }
    Ok(())
}

/// Interval `k` of an increasing index with `index[k] <= value <= index[k + 1]`.
fn interval(index: &[f64], value: f64) -> usize {
    let above = index.partition_point(|&point| point <= value);
    above.clamp(1, index.len() - 1) - 1
}

impl Table2 {
    pub fn check(&self) -> Result<()> {
        check_index("index_1", &self.index_1)?;
        check_index("index_2", &self.index_2)?;
        if self.values.len() != self.index_1.len() {
            return Err(Error::Check(format!("{} rows of values against {} index_1 values", self.values.len(), self.index_1.len())));
        }
        for (i, row) in self.values.iter().enumerate() {
            if row.len() != self.index_2.len() {
                return Err(Error::Check(format!("row {i} holds {} values against {} index_2 values", row.len(), self.index_2.len())));
            }
            if let Some(j) = row.iter().position(|value| !value.is_finite()) {
                return Err(Error::Check(format!("value ({i}, {j}) is {}", row[j])));
            }
        }
        Ok(())
    }

    /// Bilinear interpolation inside the table. A point on the last grid line
    /// is inside, and a point past it fails.
    pub fn bilinear(&self, x: f64, y: f64) -> Result<f64> {
        self.check()?;
        let (first_x, last_x) = (self.index_1[0], self.index_1[self.index_1.len() - 1]);
        let (first_y, last_y) = (self.index_2[0], self.index_2[self.index_2.len() - 1]);
        if !(x >= first_x && x <= last_x && y >= first_y && y <= last_y) {
            return Err(Error::Check(format!(
                "({x:e}, {y:e}) lies outside the table of ({first_x:e} to {last_x:e}, {first_y:e} to {last_y:e})"
            )));
        }

        let i = interval(&self.index_1, x);
        let j = interval(&self.index_2, y);
        let along_x = (x - self.index_1[i]) / (self.index_1[i + 1] - self.index_1[i]);
        let along_y = (y - self.index_2[j]) / (self.index_2[j + 1] - self.index_2[j]);
        let low = self.values[i][j] + along_y * (self.values[i][j + 1] - self.values[i][j]);
        let high = self.values[i + 1][j] + along_y * (self.values[i + 1][j + 1] - self.values[i + 1][j]);
        Ok(low + along_x * (high - low))
    }
}

// ===========================================================================
// Checks on one transient
// ===========================================================================

pub fn agree(first_s: f64, second_s: f64) -> bool {
    (first_s - second_s).abs() <= (TIMESTEP_REL * first_s.abs()).max(TIMESTEP_FLOOR_S)
}

/// The middle point of a table solved again at half the step must give the same
/// delay and transition. Each pair is (full step, half step).
pub fn timestep_check(context: &str, delay: (f64, f64), transition: (f64, f64)) -> Result<()> {
    let mut missed = Vec::new();
    for (name, (first_s, second_s)) in [("delay", delay), ("transition", transition)] {
        if !agree(first_s, second_s) {
            let bound_s = (TIMESTEP_REL * first_s.abs()).max(TIMESTEP_FLOOR_S);
            missed.push(format!(
                "{name} {first_s:.6e} s at the step against {second_s:.6e} s at half the step, apart by more than {bound_s:.3e} s"
            ));
        }
    }
    if missed.is_empty() {
        Ok(())
    } else {
        Err(Error::Solve { context: context.to_string(), message: missed.join("; ") })
    }
}

/// The first sample must lie within 2 % of vdd of `rail_v`, or the arc was not
/// sensitised.
pub fn started_at_rail(context: &str, volts: &[f64], rail_v: f64, vdd: f64) -> Result<()> {
    let fail = |message: String| Error::Run { context: context.to_string(), message };
    let first_v = *volts.first().ok_or_else(|| fail("the output has no samples".to_string()))?;
    let band_v = RAIL_BAND * vdd;
    if (first_v - rail_v).abs() <= band_v {
        Ok(())
    } else {
        Err(fail(format!(
            "the output starts at {first_v:.4} V, not within {band_v:.4} V of {rail_v:.4} V, so the arc is not sensitised"
        )))
    }
}

/// Time at which the output passes 99 % of its swing for the last time.
pub fn settled(context: &str, time_s: &[f64], volts: &[f64], edge: Edge, vdd: f64) -> Result<f64> {
    let fail = |message: String| Error::Run { context: context.to_string(), message };
    check_waveform(time_s, volts).map_err(|e| fail(format!("output waveform: {e}")))?;
    let level_v = match edge {
        Edge::Rise => SETTLE_FRACTION * vdd,
        Edge::Fall => (1.0 - SETTLE_FRACTION) * vdd,
    };
    let past = |v: f64| match edge {
        Edge::Rise => v >= level_v,
        Edge::Fall => v <= level_v,
    };

    // a waveform that leaves the band again is taken from its last entry
    let end = time_s.len() - 1;
    if !past(volts[end]) {
        return Err(fail(format!(
            "the output does not settle: it ends at {:.4} V at {:e} s, short of {level_v:.4} V on its {}",
            volts[end],
            time_s[end],
            edge.name()
        )));
    }
    let outside = volts
        .iter()
        .rposition(|&v| !past(v))
        .ok_or_else(|| fail(format!("the output is past {level_v:.4} V from its first sample, so it does not {}", edge.name())))?;
    crossing(&time_s[outside..], &volts[outside..], level_v, edge, time_s[outside]).map_err(|e| fail(e.to_string()))
}

// ===========================================================================
// Tests
// ===========================================================================

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;

    fn close(found: f64, expected: f64, tolerance: f64, what: &str) {
        assert!((found - expected).abs() <= tolerance, "{what}: found {found:e}, expected {expected:e} within {tolerance:e}");
    }

    // table whose rows are no plane and whose corners all differ
    fn table() -> Table2 {
        Table2 {
            index_1: vec![1.0, 2.0, 4.0],
            index_2: vec![10.0, 20.0, 50.0],
            values:  vec![vec![1.0, 2.0, 4.0], vec![3.0, 7.0, 8.0], vec![5.0, 6.0, 12.0]],
        }
    }

    // table lookup

    #[test]
    fn bilinear_in_first_cell() {
        // (1.5, 15) is the centre of corners 1, 2, 3, 7: (1 + 2 + 3 + 7) / 4 = 3.25
        close(table().bilinear(1.5, 15.0).unwrap(), 3.25, 1e-12, "(1.5, 15)");
    }

    #[test]
    fn bilinear_in_last_interval_of_both_axes() {
        // x = 3 is half of 2..4, y = 40 is 2/3 of 20..50
        // at x = 2: 7 + (8 - 7) * 2/3 = 23/3; at x = 4: 6 + (12 - 6) * 2/3 = 10
        // (23/3 + 10) / 2 = 53/6
        close(table().bilinear(3.0, 40.0).unwrap(), 53.0 / 6.0, 1e-12, "(3, 40)");
    }

    #[test]
    fn bilinear_in_last_interval_of_one_axis() {
        // x = 3.5 is 0.75 of 2..4, y = 12 is 0.2 of 10..20
        // at x = 2: 3 + 4 * 0.2 = 3.8; at x = 4: 5 + 1 * 0.2 = 5.2; 3.8 + 0.75 * 1.4 = 4.85
        close(table().bilinear(3.5, 12.0).unwrap(), 4.85, 1e-12, "(3.5, 12)");
        // x = 1.25 is 0.25 of 1..2, y = 30 is 1/3 of 20..50
        // at x = 1: 2 + 2/3 = 8/3; at x = 2: 7 + 1/3 = 22/3; 8/3 + 0.25 * 14/3 = 23/6
        close(table().bilinear(1.25, 30.0).unwrap(), 23.0 / 6.0, 1e-12, "(1.25, 30)");
    }

    #[test]
    fn bilinear_on_grid_and_last_line() {
        close(table().bilinear(2.0, 20.0).unwrap(), 7.0, 0.0, "(2, 20)");
        close(table().bilinear(4.0, 50.0).unwrap(), 12.0, 0.0, "(4, 50)");
        // (5 + 6) / 2 on the last line of index_1
        close(table().bilinear(4.0, 15.0).unwrap(), 5.5, 1e-12, "(4, 15)");
        close(table().bilinear(1.0, 10.0).unwrap(), 1.0, 0.0, "(1, 10)");
    }

    #[test]
    fn bilinear_outside_fails() {
        for (x, y) in [(0.99, 15.0), (4.01, 15.0), (2.0, 9.9), (2.0, 50.1), (f64::NAN, 15.0), (2.0, f64::INFINITY)] {
            let err = table().bilinear(x, y).unwrap_err().to_string();
            assert!(err.contains("outside the table"), "({x}, {y}) gave: {err}");
        }
    }

    #[test]
    fn malformed_table_fails() {
        let mut flat = table();
        flat.index_1[1] = 1.0;
        let mut backwards = table();
        backwards.index_2 = vec![10.0, 50.0, 20.0];
        let mut single = table();
        single.index_1 = vec![1.0];
        single.values.truncate(1);
        let mut ragged = table();
        ragged.values[2].pop();
        let mut short = table();
        short.values.pop();
        let mut garbled = table();
        garbled.values[1][1] = f64::NAN;
        for (name, bad, expected) in [
            ("repeated index_1", flat, "does not increase"),
            ("decreasing index_2", backwards, "does not increase"),
            ("single index_1", single, "at least 2"),
            ("ragged row", ragged, "row 2 holds 2 values"),
            ("missing row", short, "2 rows of values"),
            ("NaN value", garbled, "value (1, 1)"),
        ] {
            let err = bad.check().unwrap_err().to_string();
            assert!(err.contains(expected), "{name} gave: {err}");
            assert!(bad.bilinear(1.5, 15.0).is_err(), "{name} was interpolated");
        }
        table().check().unwrap();
    }

    // crossings

    #[test]
    fn crossing_of_ramps() {
        // 0 V until 1 ns, vdd at 3 ns, back to 0 V from 4 ns to 5 ns
        let time_s = [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9];
        let volts = [0.0, 0.0, 0.9, 1.8, 1.8, 0.0, 0.0];
        // rise through 0.45 V at 1.5 ns, through 0.9 V on the sample at 2 ns
        close(crossing(&time_s, &volts, 0.45, Edge::Rise, 0.0).unwrap(), 1.5e-9, 1e-21, "rise 0.45 V");
        close(crossing(&time_s, &volts, 0.9, Edge::Rise, 0.0).unwrap(), 2e-9, 1e-21, "rise 0.9 V");
        // fall through 0.45 V at 4 + 0.75 ns
        close(crossing(&time_s, &volts, 0.45, Edge::Fall, 0.0).unwrap(), 4.75e-9, 1e-21, "fall 0.45 V");
        // a crossing exactly at after_s counts, one before it does not
        close(crossing(&time_s, &volts, 0.45, Edge::Rise, 1.5e-9).unwrap(), 1.5e-9, 1e-21, "rise at after_s");
        assert!(crossing(&time_s, &volts, 0.45, Edge::Rise, 1.6e-9).is_err(), "a rise found after the only rise");
        // 20 % to 80 %: 0.36 V at 1.4 ns, 1.44 V at 2.6 ns; falling 1.44 V at 4.2 ns, 0.36 V at 4.8 ns
        close(transition(&time_s, &volts, 0.36, 1.44, Edge::Rise, 0.0).unwrap(), 1.2e-9, 1e-20, "rise transition");
        close(transition(&time_s, &volts, 0.36, 1.44, Edge::Fall, 0.0).unwrap(), 0.6e-9, 1e-20, "fall transition");
    }

    #[test]
    fn crossing_of_exponentials() {
        // uneven steps, finer at the start: t_k = 5 tau (k / 400)^1.5
        let tau_s = 1e-9;
        let time_s: Vec<f64> = (0..=400).map(|k| 5.0 * tau_s * (k as f64 / 400.0).powf(1.5)).collect();
        let rising: Vec<f64> = time_s.iter().map(|t| VDD * (1.0 - (-t / tau_s).exp())).collect();
        let falling: Vec<f64> = time_s.iter().map(|t| VDD * (-t / tau_s).exp()).collect();

        // rising 50 % at tau ln 2 = 0.693147 ns; 10 % at tau ln(1/0.9) = 0.105361 ns;
        // 90 % at tau ln 10 = 2.302585 ns, so 10 % to 90 % takes tau ln 9 = 2.197225 ns
        close(crossing(&time_s, &rising, 0.5 * VDD, Edge::Rise, 0.0).unwrap(), 0.693147e-9, 1e-13, "rise 50 %");
        close(crossing(&time_s, &rising, 0.1 * VDD, Edge::Rise, 0.0).unwrap(), 0.105361e-9, 1e-13, "rise 10 %");
        close(crossing(&time_s, &rising, 0.9 * VDD, Edge::Rise, 0.0).unwrap(), 2.302585e-9, 1e-13, "rise 90 %");
        close(transition(&time_s, &rising, 0.1 * VDD, 0.9 * VDD, Edge::Rise, 0.0).unwrap(), 2.197225e-9, 2e-13, "rise 10-90");

        // falling 90 % at 0.105361 ns, 50 % at 0.693147 ns, 10 % at 2.302585 ns
        close(crossing(&time_s, &falling, 0.9 * VDD, Edge::Fall, 0.0).unwrap(), 0.105361e-9, 1e-13, "fall 90 %");
        close(crossing(&time_s, &falling, 0.5 * VDD, Edge::Fall, 0.0).unwrap(), 0.693147e-9, 1e-13, "fall 50 %");
        close(transition(&time_s, &falling, 0.1 * VDD, 0.9 * VDD, Edge::Fall, 0.0).unwrap(), 2.197225e-9, 2e-13, "fall 90-10");

        // the wrong edge finds nothing
        assert!(crossing(&time_s, &rising, 0.5 * VDD, Edge::Fall, 0.0).is_err(), "a fall found in a rising waveform");
        assert!(crossing(&time_s, &falling, 0.5 * VDD, Edge::Rise, 0.0).is_err(), "a rise found in a falling waveform");
    }

    #[test]
    fn crossing_of_bad_waveforms_fails() {
        let time_s = [0.0, 1e-9, 2e-9];
        let flat = [0.0, 0.8, 0.85];
        let err = crossing(&time_s, &flat, 0.9, Edge::Rise, 0.0).unwrap_err().to_string();
        assert!(err.contains("does not rise through 0.9000 V"), "found: {err}");
        let err = crossing(&time_s, &[0.0, 1.8], 0.9, Edge::Rise, 0.0).unwrap_err().to_string();
        assert!(err.contains("3 time points against 2 voltage points"), "found: {err}");
        let err = crossing(&[0.0], &[0.0], 0.9, Edge::Rise, 0.0).unwrap_err().to_string();
        assert!(err.contains("1 samples"), "found: {err}");
        let err = crossing(&[0.0, 1e-9, 1e-9], &[0.0, 1.0, 1.8], 0.9, Edge::Rise, 0.0).unwrap_err().to_string();
        assert!(err.contains("time steps back"), "found: {err}");
        let err = crossing(&time_s, &[0.0, f64::NAN, 1.8], 0.9, Edge::Rise, 0.0).unwrap_err().to_string();
        assert!(err.contains("sample 1"), "found: {err}");
        assert!(transition(&time_s, &[0.0, 0.9, 1.8], 1.44, 0.36, Edge::Rise, 0.0).is_err(), "thresholds swapped");
    }

    #[test]
    fn edge_names() {
        assert_eq!((Edge::Rise.name(), Edge::Fall.name()), ("rise", "fall"));
        assert_eq!((Edge::Rise.opposite(), Edge::Fall.opposite()), (Edge::Fall, Edge::Rise));
    }

    // input ramp

    #[test]
    fn ramp_from_slew() {
        let slew_s = 100e-12;
        let ramp = Ramp::from_slew(slew_s, 20.0, 80.0, 1.0, 1e-9, Edge::Rise);
        close(ramp.full_s, slew_s / 0.6, 1e-24, "full time");
        close(ramp.crossing_s(80.0) - ramp.crossing_s(20.0), slew_s, 1e-24, "20 % to 80 %");
        assert_eq!(ramp.points(VDD), vec![(0.0, 0.0), (1e-9, 0.0), (1e-9 + ramp.full_s, VDD)]);

        // a derate of 0.5 halves the time between thresholds
        let derated = Ramp::from_slew(slew_s, 20.0, 80.0, 0.5, 1e-9, Edge::Rise);
        close(derated.crossing_s(80.0) - derated.crossing_s(20.0), 50e-12, 1e-24, "derated 20 % to 80 %");

        // 10 % to 90 %: full time is slew / 0.8
        close(Ramp::from_slew(slew_s, 10.0, 90.0, 1.0, 0.0, Edge::Fall).full_s, 125e-12, 1e-24, "10/90 full time");
    }

    #[test]
    fn ramp_crossings_match_its_points() {
        for edge in [Edge::Rise, Edge::Fall] {
            let ramp = Ramp::from_slew(60e-12, 20.0, 80.0, 1.0, 0.5e-9, edge);
            let points = ramp.points(VDD);
            let time_s: Vec<f64> = points.iter().map(|p| p.0).collect();
            let volts: Vec<f64> = points.iter().map(|p| p.1).collect();
            for pct in [20.0, 50.0, 80.0] {
                let found = crossing(&time_s, &volts, pct / 100.0 * VDD, edge, 0.0).unwrap();
                close(found, ramp.crossing_s(pct), 1e-22, &format!("{} {pct} %", edge.name()));
            }
        }
        // a falling ramp passes 80 % first
        let falling = Ramp::from_slew(60e-12, 20.0, 80.0, 1.0, 0.5e-9, Edge::Fall);
        assert!(falling.crossing_s(80.0) < falling.crossing_s(20.0), "80 % at {:e} s", falling.crossing_s(80.0));
        assert_eq!(falling.points(VDD)[0], (0.0, VDD));
        // no repeated point at 0 s
        assert_eq!(Ramp::from_slew(60e-12, 20.0, 80.0, 1.0, 0.0, Edge::Rise).points(VDD).len(), 2);
    }

    // timestep

    #[test]
    fn timestep_relative_bound() {
        // 0.5 % of 100 ps is 0.5 ps, past the 0.2 ps floor
        let good = (100e-12, 100.49e-12);
        let past = (100e-12, 100.51e-12);
        assert!(agree(good.0, good.1) && agree(good.0, 99.51e-12), "0.49 ps apart at 100 ps");
        assert!(!agree(past.0, past.1) && !agree(past.0, 99.49e-12), "0.51 ps apart at 100 ps");
        timestep_check("a2 rise", good, good).unwrap();
        let err = timestep_check("sky130A tt_025C_1v80 nand2_1 A->Y rise (3, 3)", past, good).unwrap_err().to_string();
        assert!(err.contains("nand2_1 A->Y rise (3, 3)") && err.contains("delay 1.000000e-10 s"), "found: {err}");
        assert!(err.contains("1.005100e-10 s") && err.contains("5.000e-13 s") && !err.contains("transition"), "found: {err}");
        let err = timestep_check("a2 rise", good, past).unwrap_err().to_string();
        assert!(err.contains("transition") && !err.contains("delay"), "found: {err}");
    }

    #[test]
    fn timestep_floor() {
        // 0.5 % of 10 ps is 0.05 ps, under the 0.2 ps floor
        let good = (10e-12, 10.19e-12);
        let past = (10e-12, 10.21e-12);
        assert!(agree(good.0, good.1) && agree(good.0, 9.81e-12), "0.19 ps apart at 10 ps");
        assert!(!agree(past.0, past.1) && !agree(past.0, 9.79e-12), "0.21 ps apart at 10 ps");
        timestep_check("a2 fall", good, good).unwrap();
        let err = timestep_check("a2 fall", past, past).unwrap_err().to_string();
        assert!(err.contains("delay") && err.contains("transition") && err.contains("2.000e-13 s"), "found: {err}");
        assert!(timestep_check("a2 fall", good, (f64::NAN, 10e-12)).is_err(), "a NaN transition agreed");
    }

    // settle and rails

    #[test]
    fn settled_exponentials() {
        // 99 % of the swing at tau ln 100 = 4.605170 ns
        let tau_s = 1e-9;
        let time_s: Vec<f64> = (0..=800).map(|k| 8.0 * tau_s * (k as f64 / 800.0).powf(1.5)).collect();
        let rising: Vec<f64> = time_s.iter().map(|t| VDD * (1.0 - (-t / tau_s).exp())).collect();
        let falling: Vec<f64> = time_s.iter().map(|t| VDD * (-t / tau_s).exp()).collect();
        close(settled("a", &time_s, &rising, Edge::Rise, VDD).unwrap(), 4.605170e-9, 2e-12, "rise");
        close(settled("a", &time_s, &falling, Edge::Fall, VDD).unwrap(), 4.605170e-9, 2e-12, "fall");
    }

    #[test]
    fn settled_takes_the_last_entry() {
        // passes 99 % at 1.5 ns, drops back, and passes it again at 3.5 ns
        let time_s = [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9];
        let volts = [0.0, 1.764, 1.8, 1.764, 1.8, 1.8];
        close(settled("a", &time_s, &volts, Edge::Rise, VDD).unwrap(), 3.5e-9, 1e-21, "rise");
    }

    #[test]
    fn settled_short_of_the_swing_fails() {
        // stops at 95 % of its swing
        let time_s: Vec<f64> = (0..=100).map(|k| k as f64 * 1e-10).collect();
        let rising: Vec<f64> = time_s.iter().map(|t| 0.95 * VDD * (1.0 - (-t / 1e-9).exp())).collect();
        let context = "ihp-sg13g2 typ_1p20V_25C nand2_1 A->Y rise (0, 6)";
        let err = settled(context, &time_s, &rising, Edge::Rise, VDD).unwrap_err().to_string();
        assert!(err.contains("does not settle") && err.contains(context), "found: {err}");
        let falling: Vec<f64> = rising.iter().map(|v| VDD - v).collect();
        let err = settled(context, &time_s, &falling, Edge::Fall, VDD).unwrap_err().to_string();
        assert!(err.contains("does not settle") && err.contains(context), "found: {err}");
        // already at the far rail
        let err = settled(context, &time_s, &vec![VDD; time_s.len()], Edge::Rise, VDD).unwrap_err().to_string();
        assert!(err.contains("first sample") && err.contains(context), "found: {err}");
        assert!(settled(context, &time_s, &rising[1..], Edge::Rise, VDD).is_err(), "unequal lengths settled");
    }

    #[test]
    fn started_at_rail_band() {
        let inside = 0.019 * VDD;
        let outside = 0.021 * VDD;
        started_at_rail("a", &[inside, 1.0], 0.0, VDD).unwrap();
        started_at_rail("a", &[VDD - inside, 1.0], VDD, VDD).unwrap();
        let err = started_at_rail("nor2_1 B->Y", &[outside, 1.0], 0.0, VDD).unwrap_err().to_string();
        assert!(err.contains("nor2_1 B->Y") && err.contains("not sensitised"), "found: {err}");
        assert!(started_at_rail("a", &[VDD - outside], VDD, VDD).is_err(), "2.1 % under vdd passed");
        assert!(started_at_rail("a", &[], 0.0, VDD).is_err(), "an empty waveform passed");
        assert!(started_at_rail("a", &[f64::NAN], 0.0, VDD).is_err(), "a NaN passed");
    }
}
