// ---------------------------------------------------------------------------
// study/fit/sweep.rs : S_t, V_T and I_leak of one gate sweep
// ---------------------------------------------------------------------------

/// Drain current per unit W/L that defines V_T.
pub const THRESHOLD_A: f64 = 1e-6;

/// The swing is fitted over Vgs from V_T - 0.30 V to V_T - 0.10 V.
pub const WINDOW_LOW_V: f64 = 0.30;
pub const WINDOW_HIGH_V: f64 = 0.10;

/// Least points in the fitted window.
pub const WINDOW_POINTS: usize = 3;

/// Gate step of the sweep.
pub const STEP_V: f64 = 0.005;

/// Voltages closer than this are taken as equal, far below the sweep's step.
const SAME_V: f64 = 1e-9;

/// One sweep point, as magnitudes: |Vgs|, the drain current that the drain's source
/// delivers, and the part of it that leaves through the body.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub vgs: f64,
    pub id: f64,
    pub body: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Figures {
    /// Inverse subthreshold slope in mV per decade.
    pub swing_mv: f64,
    pub threshold_v: f64,
    /// Drain current at Vgs = 0 per unit W/L.
    pub leak_a: f64,
    /// Part of that current that leaves through the body (junction and GIDL).
    pub body_share: f64,
}

/// Points of the sweep, as `wrdata` writes them with one scale column (`v-sweep`),
/// `i(v_drain)` and `i(v_body)`. `sign` is +1 for an n-channel and -1 for a p-channel sweep,
/// whose gate and drain are taken below the source. Every row must give a gate
/// voltage on the device's side of zero and a current that the drain's source
/// delivers, and the row count must be the sweep's.
pub fn parse(text: &str, sign: f64, rows: usize) -> Result<Vec<Point>, String> {
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let header: Vec<&str> = lines.next().ok_or("sweep output is empty")?.split_whitespace().collect();
    if header != ["v-sweep", "i(v_drain)", "i(v_body)"] {
        return Err(format!("sweep output starts with '{}', not 'v-sweep i(v_drain) i(v_body)'", header.join(" ")));
    }

    let mut points = Vec::new();
    for (index, line) in lines.enumerate() {
        let values: Vec<f64> = line.split_whitespace().map(str::parse).collect::<Result<_, _>>()
            .map_err(|_| format!("sweep row {} '{}' is not three numbers", index + 1, line.trim()))?;
        let [gate, current, body] = values[..] else {
            return Err(format!("sweep row {} '{}' is not three numbers", index + 1, line.trim()));
        };
        if !values.iter().all(|v| v.is_finite()) {
            return Err(format!("sweep row {} '{}' is not finite", index + 1, line.trim()));
        }
        let vgs = sign * gate;
        let id = -sign * current;
        if vgs < -SAME_V {
            return Err(format!("sweep row {} has the gate at {gate} V, on the wrong side of the source", index + 1));
        }
        if id <= 0.0 {
            return Err(format!("sweep row {} has a drain current of {current} A, which the drain's source does not deliver", index + 1));
        }
        points.push(Point { vgs: vgs.max(0.0), id, body: sign * body });
    }
    if points.len() != rows {
        return Err(format!("sweep output holds {} rows, expected {rows}", points.len()));
    }
    Ok(points)
}

/// Points in rising Vgs. Two points at one Vgs fail.
fn ordered(points: &[Point]) -> Result<Vec<Point>, String> {
    let mut sorted = points.to_vec();
    sorted.sort_by(|a, b| a.vgs.total_cmp(&b.vgs));
    if let Some(pair) = sorted.windows(2).find(|pair| pair[1].vgs - pair[0].vgs < SAME_V) {
        return Err(format!("the sweep holds Vgs = {} V twice", pair[0].vgs));
    }
    Ok(sorted)
}

/// Vgs at which Id / (W/L) reaches THRESHOLD_A, interpolated on log Id between the
/// two points about it. The current must cross the level exactly once, rising.
pub fn threshold(points: &[Point], aspect: f64) -> Result<f64, String> {
    let sorted = ordered(points)?;
    let level = THRESHOLD_A * aspect;
    let crossings: Vec<&[Point]> = sorted.windows(2).filter(|pair| (pair[0].id < level) != (pair[1].id < level)).collect();
    let [pair] = crossings[..] else {
        return Err(format!(
            "Id / (W/L) crosses {THRESHOLD_A:e} A {} times over the sweep, expected once",
            crossings.len()
        ));
    };
    let (low, high) = (pair[0], pair[1]);
    if high.id < level {
        return Err(format!("Id / (W/L) falls through {THRESHOLD_A:e} A at Vgs = {} V", low.vgs));
    }
    let fraction = (level.log10() - low.id.log10()) / (high.id.log10() - low.id.log10());
    Ok(low.vgs + fraction * (high.vgs - low.vgs))
}

/// Inverse slope in mV per decade of the least-squares line of log10(Id) against
/// Vgs over V_T - WINDOW_LOW_V to V_T - WINDOW_HIGH_V. The window must lie inside
/// the sweep and hold at least WINDOW_POINTS points.
pub fn swing(points: &[Point], threshold_v: f64) -> Result<f64, String> {
    let sorted = ordered(points)?;
    let (from, to) = (threshold_v - WINDOW_LOW_V, threshold_v - WINDOW_HIGH_V);
    let first = sorted.first().ok_or("the sweep is empty")?.vgs;
    if from < first - SAME_V {
        return Err(format!("the fit window starts at Vgs = {from:.4} V, below the sweep's first point at {first} V"));
    }
    let window: Vec<(f64, f64)> = sorted
        .iter()
        .filter(|p| p.vgs >= from - SAME_V && p.vgs <= to + SAME_V)
        .map(|p| (p.vgs, p.id.log10()))
        .collect();
    if window.len() < WINDOW_POINTS {
        return Err(format!(
            "the fit window from {from:.4} to {to:.4} V holds {} points, fewer than {WINDOW_POINTS}",
            window.len()
        ));
    }

    let count = window.len() as f64;
    let mean_v = window.iter().map(|(v, _)| v).sum::<f64>() / count;
    let mean_log = window.iter().map(|(_, y)| y).sum::<f64>() / count;
    let covariance: f64 = window.iter().map(|(v, y)| (v - mean_v) * (y - mean_log)).sum();
    let variance: f64 = window.iter().map(|(v, _)| (v - mean_v).powi(2)).sum();
    let slope = covariance / variance;
    if !(slope.is_finite() && slope > 0.0) {
        return Err(format!("log10(Id) has a slope of {slope} per volt over the fit window, so Id does not rise with Vgs"));
    }
    Ok(1000.0 / slope)
}

/// The point at Vgs = 0.
pub fn at_zero(points: &[Point]) -> Result<Point, String> {
    let found: Vec<&Point> = points.iter().filter(|p| p.vgs.abs() < SAME_V).collect();
    match found[..] {
        [point] => Ok(*point),
        _ => Err(format!("the sweep holds {} points at Vgs = 0, expected one", found.len())),
    }
}

/// Drain current at Vgs = 0 per unit W/L.
pub fn leak(points: &[Point], aspect: f64) -> Result<f64, String> {
    Ok(at_zero(points)?.id / aspect)
}

pub fn figures(points: &[Point], aspect: f64) -> Result<Figures, String> {
    if !(aspect.is_finite() && aspect > 0.0) {
        return Err(format!("W/L of {aspect} is not a positive number"));
    }
    let threshold_v = threshold(points, aspect)?;
    let zero = at_zero(points)?;
    Ok(Figures { swing_mv: swing(points, threshold_v)?, threshold_v, leak_a: zero.id / aspect, body_share: zero.body / zero.id })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn at(vgs: f64, id: f64) -> Point {
        Point { vgs, id, body: 0.0 }
    }

    /// Id = i0 * 10^(Vgs / S) over a grid from 0 to `top` in `step`.
    fn exponential(i0: f64, swing_v: f64, step: f64, top: f64) -> Vec<Point> {
        let count = (top / step).round() as usize + 1;
        (0..count).map(|k| k as f64 * step).map(|vgs| at(vgs, i0 * 10f64.powf(vgs / swing_v))).collect()
    }

    fn close(found: f64, expected: f64, tolerance: f64, what: &str) {
        assert!((found - expected).abs() <= tolerance, "{what}: found {found}, expected {expected}");
    }

    #[test]
    fn swing_of_a_known_exponential_in_both_directions() {
        // 85 mV per decade from 1 fA: 1 uA is reached at 9 decades, Vgs = 0.765 V
        let rising = exponential(1e-15, 0.085, STEP_V, 1.2);
        let mut falling = rising.clone();
        falling.reverse();
        for points in [rising, falling] {
            let found = figures(&points, 1.0).unwrap();
            close(found.swing_mv, 85.0, 1e-6, "S_t");
            close(found.threshold_v, 0.765, 1e-9, "V_T");
            close(found.leak_a, 1e-15, 1e-27, "I_leak");
        }
    }

    #[test]
    fn threshold_off_the_grid() {
        // two points only: 1e-7 A at 0.40 V and 1e-5 A at 0.50 V; 1e-6 A lies halfway on log Id
        let points = [at(0.40, 1e-7), at(0.50, 1e-5)];
        close(threshold(&points, 1.0).unwrap(), 0.45, 1e-12, "V_T");
        // per unit W/L: at W/L = 10 the level is 1e-5 A, reached at the upper point
        close(threshold(&points, 10.0).unwrap(), 0.50, 1e-12, "V_T at W/L 10");
        // one third of the way on log Id: 1e-7 to 1e-4 A
        let points = [at(0.40, 1e-7), at(0.70, 1e-4)];
        close(threshold(&points, 1.0).unwrap(), 0.50, 1e-12, "V_T a third of the way");
    }

    #[test]
    fn leak_is_per_unit_aspect() {
        // 3e-12 A at W/L = 1 / 0.15 gives 4.5e-13 A
        let points = exponential(3e-12, 0.1, STEP_V, 1.0);
        close(leak(&points, 1.0 / 0.15).unwrap(), 4.5e-13, 1e-25, "I_leak");
    }

    #[test]
    fn threshold_needs_one_rising_crossing() {
        let never = exponential(1e-15, 0.085, STEP_V, 0.5);
        assert!(threshold(&never, 1.0).unwrap_err().contains("0 times"));
        let twice = [
            at(0.0, 1e-9),
            at(0.5, 1e-5),
            at(1.0, 1e-9),
            at(1.5, 1e-5),
        ];
        assert!(threshold(&twice, 1.0).unwrap_err().contains("3 times"));
        let falling = [at(0.0, 1e-5), at(0.5, 1e-9)];
        assert!(threshold(&falling, 1.0).unwrap_err().contains("falls through"));
    }

    #[test]
    fn window_just_inside_and_past_the_sweep() {
        // V_T at 0.30 V puts the window's start on the first point, 0.295 V puts it below
        let inside = exponential(1e-6 / 10f64.powf(0.30 / 0.085), 0.085, STEP_V, 1.2);
        let found = figures(&inside, 1.0).unwrap();
        close(found.threshold_v, 0.30, 1e-9, "V_T");
        close(found.swing_mv, 85.0, 1e-6, "S_t");
        let past = exponential(1e-6 / 10f64.powf(0.295 / 0.085), 0.085, STEP_V, 1.2);
        let err = figures(&past, 1.0).unwrap_err();
        assert!(err.contains("below the sweep's first point"), "found: {err}");
    }

    #[test]
    fn window_of_three_points_passes_and_of_two_fails() {
        // V_T at 0.765 V and a 0.1 V step: the window from 0.465 to 0.665 V holds 0.5 and 0.6 V
        let two = exponential(1e-15, 0.085, 0.1, 1.2);
        let err = figures(&two, 1.0).unwrap_err();
        assert!(err.contains("holds 2 points"), "found: {err}");
        // V_T at 0.8 V: the window from 0.5 to 0.7 V holds three points
        let three = exponential(1e-6 / 10f64.powf(0.8 / 0.085), 0.085, 0.1, 1.2);
        close(figures(&three, 1.0).unwrap().swing_mv, 85.0, 1e-6, "S_t over three points");
    }

    #[test]
    fn flat_current_has_no_swing() {
        let flat: Vec<Point> = (0..=100).map(|k| at(k as f64 * 0.01, 1e-12)).collect();
        assert!(swing(&flat, 0.6).unwrap_err().contains("does not rise"));
    }

    // ---- sweep output ----

    const SWEEP: &str = " v-sweep                i(v_drain)             i(v_body)             \n \
                          0.000000000000000e+00 -1.060609933212220e-14  1.000225691564513e-14 \n \
                          5.000000000000000e-03 -1.135933399436152e-14  1.000225691564513e-14 \n";

    #[test]
    fn sweep_output_as_magnitudes() {
        let found = parse(SWEEP, 1.0, 2).unwrap();
        assert_eq!(found[1], Point { vgs: 0.005, id: 1.135933399436152e-14, body: 1.000225691564513e-14 });
        let p_channel = " v-sweep i(v_drain) i(v_body)\n 0 3e-13 -1e-13\n -5e-03 4e-13 -1e-13\n";
        assert_eq!(parse(p_channel, -1.0, 2).unwrap()[1], Point { vgs: 0.005, id: 4e-13, body: 1e-13 });
    }

    #[test]
    fn body_share_of_known_currents() {
        // 10.0 fA of 10.6 fA leaves through the body at Vgs = 0: 0.943
        let mut points = parse(SWEEP, 1.0, 2).unwrap();
        points.extend(exponential(1e-12, 0.085, STEP_V, 1.2).into_iter().skip(2));
        let found = figures(&points, 1.0).unwrap();
        close(found.body_share, 1.000225691564513e-14 / 1.060609933212220e-14, 1e-12, "body share");
        assert!((found.body_share - 0.943).abs() < 1e-3, "found {}", found.body_share);
    }

    #[test]
    fn missing_or_garbled_sweep_output_fails() {
        let head = " v-sweep i(v_drain) i(v_body)\n 0 -1e-13 0\n";
        let cases = [
            (String::new(), 2, "empty"),
            (" v-sweep i(v_drain)\n 0 -1e-13\n".to_string(), 1, "not 'v-sweep i(v_drain) i(v_body)'"),
            (format!("{head} 5e-03 -1e-13\n"), 2, "not three numbers"),
            (format!("{head} 5e-03 x 0\n"), 2, "not three numbers"),
            (format!("{head} 5e-03 nan 0\n"), 2, "not finite"),
            (format!("{head} 5e-03 -1e-13 inf\n"), 2, "not finite"),
            (head.to_string(), 2, "holds 1 rows, expected 2"),
            (format!("{head} 5e-03 1e-13 0\n"), 2, "does not deliver"),
            (format!("{head} -5e-03 -1e-13 0\n"), 2, "wrong side"),
        ];
        for (text, rows, expected) in cases {
            let err = parse(&text, 1.0, rows).unwrap_err();
            assert!(err.contains(expected), "'{text}': found '{err}', expected '{expected}'");
        }
        // the same current read for a p-channel device is delivered the other way
        assert!(parse(SWEEP, -1.0, 2).unwrap_err().contains("does not deliver"));
    }

    #[test]
    fn repeated_or_missing_zero_point_fails() {
        let twice = [at(0.0, 1e-12), at(0.0, 1e-12), at(0.5, 1e-5)];
        assert!(leak(&twice, 1.0).unwrap_err().contains("2 points"));
        assert!(threshold(&twice, 1.0).unwrap_err().contains("twice"));
        let none = [at(0.1, 1e-12)];
        assert!(leak(&none, 1.0).unwrap_err().contains("0 points"));
    }
}
