// ---------------------------------------------------------------------------
// datasheet/readback.rs : plotted values read back from a sheet's SVG
// ---------------------------------------------------------------------------

use super::draw::HEAVY;
use super::Sheet;

/// Pixels by which a read-back value may miss: half a pixel for the rounding of
/// the point and up to one for the rounding of the tick labels it is mapped by.
pub const TOLERANCE_PX: f64 = 1.5;

// ---- axis ----

/// Least-squares line from pixel to value through the tick labels of one axis.
/// The y axis maps to log10 of the value.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Axis {
    pub slope: f64,
    pub offset: f64,
}

impl Axis {
    pub fn fit(ticks: &[(f64, f64)]) -> Result<Axis, String> {
        let count = ticks.len() as f64;
        let (mean_pixel, mean_value) =
            ticks.iter().fold((0.0, 0.0), |(p, v), (pixel, value)| (p + pixel / count, v + value / count));
        let spread: f64 = ticks.iter().map(|(pixel, _)| (pixel - mean_pixel).powi(2)).sum();
        if ticks.len() < 2 {
            return Err(format!("{} tick labels, 2 needed", ticks.len()));
        }
        if spread == 0.0 {
            return Err("every tick label at one place".to_string());
        }
        let slope = ticks.iter().map(|(pixel, value)| (pixel - mean_pixel) * (value - mean_value)).sum::<f64>() / spread;
        if !slope.is_finite() || slope == 0.0 {
            return Err(format!("tick labels give a slope of {slope}"));
        }
        Ok(Axis { slope, offset: mean_value - slope * mean_pixel })
    }

    pub fn value(&self, pixel: f64) -> f64 {
        self.offset + self.slope * pixel
    }

    /// Value units per pixel.
    pub fn step(&self) -> f64 {
        self.slope.abs()
    }
}

// ---- parsing ----

fn attribute(tag: &str, name: &str) -> Option<String> {
    let key = format!(" {name}=\"");
    let start = tag.find(&key)? + key.len();
    let end = tag[start..].find('"')? + start;
    Some(tag[start..end].to_string())
}

fn number(tag: &str, name: &str) -> Option<f64> {
    attribute(tag, name)?.parse().ok()
}

/// Every `<NAME ...>` opening tag, with the text up to its closing tag.
fn elements<'a>(svg: &'a str, name: &str) -> Vec<(&'a str, &'a str)> {
    let open = format!("<{name} ");
    let close = format!("</{name}>");
    let mut found = Vec::new();
    let mut rest = svg;
    while let Some(start) = rest.find(&open) {
        rest = &rest[start..];
        let Some(end) = rest.find('>') else { break };
        let tag = &rest[..end];
        let body_start = end + 1;
        let body = if tag.ends_with('/') {
            ""
        } else {
            rest[body_start..].find(&close).map(|stop| rest[body_start..body_start + stop].trim()).unwrap_or("")
        };
        found.push((tag, body));
        rest = &rest[body_start..];
    }
    found
}

fn unescape(text: &str) -> String {
    text.replace("&lt;", "<").replace("&gt;", ">").replace("&quot;", "\"").replace("&apos;", "'").replace("&amp;", "&")
}

/// A sheet's chart as read from its SVG: both axis mappings and every coloured
/// line in drawing order, points in pixels.
#[derive(Debug, Clone, PartialEq)]
pub struct Drawing {
    pub x: Axis,
    pub y: Axis,
    pub series: Vec<Vec<(f64, f64)>>,
}

impl Drawing {
    /// Points of one line as (temperature in C, leakage in W).
    pub fn values(&self, line: usize) -> Vec<(f64, f64)> {
        self.series[line].iter().map(|&(x, y)| (self.x.value(x), 10f64.powf(self.y.value(y)))).collect()
    }
}

/// Reads the tick labels of both axes (y labels are right-aligned, x labels
/// centred, and both are numbers) and every polyline drawn in a colour other
/// than the axes' black.
pub fn read(svg: &str) -> Result<Drawing, String> {
    if !svg.trim_start().starts_with("<svg") || !svg.trim_end().ends_with("</svg>") {
        return Err("not a complete SVG file".to_string());
    }
    let mut x_ticks = Vec::new();
    let mut y_ticks = Vec::new();
    for (tag, body) in elements(svg, "text") {
        let Ok(value) = unescape(body).parse::<f64>() else { continue };
        match attribute(tag, "text-anchor").as_deref() {
            Some("end") if value > 0.0 => {
                y_ticks.push((number(tag, "y").ok_or("a y tick label has no y")?, value.log10()));
            }
            Some("middle") => x_ticks.push((number(tag, "x").ok_or("an x tick label has no x")?, value)),
            _ => {}
        }
    }
    let x = Axis::fit(&x_ticks).map_err(|e| format!("x axis: {e}"))?;
    let y = Axis::fit(&y_ticks).map_err(|e| format!("y axis: {e}"))?;

    let mut series = Vec::new();
    for (tag, _) in elements(svg, "polyline") {
        if attribute(tag, "stroke").as_deref() == Some("#000000") {
            continue;
        }
        let points = attribute(tag, "points").ok_or("a polyline has no points")?;
        let mut line = Vec::new();
        for pair in points.split_whitespace() {
            let parsed = pair.split_once(',').and_then(|(a, b)| Some((a.parse::<f64>().ok()?, b.parse::<f64>().ok()?)));
            line.push(parsed.ok_or_else(|| format!("polyline point '{pair}' is not x,y"))?);
        }
        series.push(line);
    }
    if series.is_empty() {
        return Err("no plotted line".to_string());
    }
    Ok(Drawing { x, y, series })
}

// ---- checks ----

/// Distance between two points in pixels of each axis, the larger of the two.
fn miss_px(found: (f64, f64), expected: (f64, f64), x_step: f64, y_step: f64) -> f64 {
    let across = (found.0 - expected.0).abs() / x_step;
    let up = (found.1.log10() - expected.1.log10()).abs() / y_step;
    if across.is_nan() || up.is_nan() {
        f64::INFINITY
    } else {
        across.max(up)
    }
}

/// Every line must lie on the sheet's values at every corner: one line per state in
/// enumeration order, then the mean, least and worst. Returns the largest miss in pixels.
pub fn against_sheet(drawing: &Drawing, sheet: &Sheet) -> Result<f64, String> {
    let expected_lines = sheet.states.len() + HEAVY.len();
    if drawing.series.len() != expected_lines {
        return Err(format!("{} plotted lines, expected {expected_lines} ({} states and {})", drawing.series.len(), sheet.states.len(), HEAVY.join(", ")));
    }
    let least = sheet.index_of(&sheet.extremes.least).ok_or("the least state is not a state of the sheet")?;
    let worst = sheet.index_of(&sheet.extremes.worst).ok_or("the worst state is not a state of the sheet")?;
    let mut lines: Vec<(String, &Vec<f64>)> =
        sheet.states.iter().zip(&sheet.power_w).map(|(when, values)| (when.clone(), values)).collect();
    lines.push(("mean".to_string(), &sheet.mean_w));
    lines.push((format!("least {}", sheet.extremes.least), &sheet.power_w[least]));
    lines.push((format!("worst {}", sheet.extremes.worst), &sheet.power_w[worst]));

    let mut largest: f64 = 0.0;
    for (index, (name, values)) in lines.iter().enumerate() {
        let found = drawing.values(index);
        if found.len() != values.len() {
            return Err(format!("line {name} has {} points, expected {}", found.len(), values.len()));
        }
        for ((point, watts), corner) in found.iter().zip(values.iter()).zip(&sheet.corners) {
            let miss = miss_px(*point, (corner.temp, *watts), drawing.x.step(), drawing.y.step());
            if miss > TOLERANCE_PX {
                return Err(format!(
                    "line {name} at {}: read back {:.4} C and {:.4e} W, expected {} C and {:.4e} W within {TOLERANCE_PX} px ({miss:.2} px off)",
                    corner.name, point.0, point.1, corner.temp, watts
                ));
            }
            largest = largest.max(miss);
        }
    }
    Ok(largest)
}

/// Two drawings must hold the same lines at the same values.
pub fn against_drawing(held: &Drawing, built: &Drawing) -> Result<(), String> {
    if held.series.len() != built.series.len() {
        return Err(format!("{} plotted lines against {}", held.series.len(), built.series.len()));
    }
    let x_step = held.x.step().max(built.x.step());
    let y_step = held.y.step().max(built.y.step());
    for line in 0..held.series.len() {
        let (old, new) = (held.values(line), built.values(line));
        if old.len() != new.len() {
            return Err(format!("line {} has {} points against {}", line + 1, old.len(), new.len()));
        }
        for (a, b) in old.iter().zip(&new) {
            if miss_px(*a, *b, x_step, y_step) > TOLERANCE_PX {
                return Err(format!(
                    "line {} reads {:.4} C and {:.4e} W against {:.4} C and {:.4e} W",
                    line + 1,
                    a.0,
                    a.1,
                    b.0,
                    b.1
                ));
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::super::{draw, Sheet, SheetCorner};
    use super::*;
    use crate::worker::results::Extremes;

    /// Four states at three corners, every value its own: A&B leaks most and !A&!B
    /// least at every corner.
    fn sheet() -> Sheet {
        let corners = [("typ_1p20V_m40C", -40.0), ("typ_1p20V_25C", 25.0), ("typ_1p20V_150C", 150.0)];
        let growth = [1.0, 6.3, 210.0];
        let base = [1.1e-12, 2.3e-12, 4.9e-12, 7.7e-11];
        Sheet {
            kit: "sg13g2_stdcell".to_string(),
            cell: "sg13g2_nand2_1".to_string(),
            process: "tt".to_string(),
            vdd: 1.2,
            qualified: [-40.0, 125.0],
            run: "foldleak 0.1.0 characterise, ngspice-45".to_string(),
            written: true,
            corners: corners
                .iter()
                .map(|(name, temp)| SheetCorner { name: name.to_string(), temp: *temp, extrapolated: *temp > 125.0 })
                .collect(),
            states: ["!A&!B", "!A&B", "A&!B", "A&B"].iter().map(|s| s.to_string()).collect(),
            power_w: base.iter().map(|b| growth.iter().map(|g| b * g).collect()).collect(),
            mean_w: growth.iter().map(|g| 2.15e-11 * g).collect(),
            extremes: Extremes {
                worst: "A&B".to_string(),
                worst_w: 7.7e-11 * 210.0,
                worst_ties: Vec::new(),
                least: "!A&!B".to_string(),
                least_w: 1.1e-12 * 210.0,
                least_ties: Vec::new(),
            },
            notes: Vec::new(),
        }
    }

    #[test]
    fn axis_off_the_ticks_and_in_the_last_interval() {
        // x: -40 C at 100 px, 20 C per 50 px; y: a decade per 100 px, up the page
        let x = Axis::fit(&[(100.0, -40.0), (150.0, -20.0), (200.0, 0.0), (250.0, 20.0)]).unwrap();
        assert!((x.value(175.0) + 10.0).abs() < 1e-9, "found {}", x.value(175.0));
        assert!((x.value(245.0) - 18.0).abs() < 1e-9, "found {}", x.value(245.0));
        let y = Axis::fit(&[(500.0, -12.0), (400.0, -11.0), (300.0, -10.0), (200.0, -9.0)]).unwrap();
        assert!((y.value(450.0) + 11.5).abs() < 1e-9, "found {}", y.value(450.0));
        assert!((y.value(210.0) + 9.1).abs() < 1e-9, "found {}", y.value(210.0));
        assert!((y.step() - 0.01).abs() < 1e-12 && (x.step() - 0.4).abs() < 1e-12);
    }

    #[test]
    fn axis_with_too_few_ticks_fails() {
        assert!(Axis::fit(&[(100.0, 1.0)]).is_err());
        assert!(Axis::fit(&[(100.0, 1.0), (100.0, 2.0)]).is_err());
        assert!(Axis::fit(&[(100.0, 1.0), (200.0, 1.0)]).is_err());
    }

    #[test]
    fn drawn_sheet_reads_back_on_every_point() {
        let sheet = sheet();
        let drawing = read(&draw::svg(&sheet).unwrap()).unwrap();
        assert_eq!(drawing.series.len(), 7);
        let miss = against_sheet(&drawing, &sheet).unwrap();
        assert!(miss <= 1.0, "largest miss {miss} px");

        // worst above least at every corner, on the page and in value
        for corner in 0..3 {
            assert!(drawing.series[3][corner].1 < drawing.series[0][corner].1, "corner {corner}");
            assert!(drawing.values(3)[corner].1 > drawing.values(0)[corner].1, "corner {corner}");
        }
    }

    #[test]
    fn factor_of_ten_is_caught() {
        let sheet = sheet();
        let mut wrong = sheet.clone();
        wrong.power_w[1][1] *= 10.0;
        let drawing = read(&draw::svg(&wrong).unwrap()).unwrap();
        let err = against_sheet(&drawing, &sheet).unwrap_err();
        assert!(err.contains("line !A&B at typ_1p20V_25C"), "found: {err}");
    }

    /// The drawing with the labels of one axis in reverse order.
    fn mirrored(svg: &str, anchor: &str) -> String {
        let labels: Vec<&str> = elements(svg, "text")
            .into_iter()
            .filter(|(tag, body)| attribute(tag, "text-anchor").as_deref() == Some(anchor) && body.parse::<f64>().is_ok())
            .map(|(_, body)| body)
            .collect();
        assert!(labels.len() >= 3, "{} labels", labels.len());
        let mut text = svg.to_string();
        for (index, label) in labels.iter().enumerate() {
            text = text.replacen(&format!(">\n{label}\n<"), &format!(">\n@{index}@\n<"), 1);
        }
        for (index, label) in labels.iter().rev().enumerate() {
            text = text.replacen(&format!("@{index}@"), label, 1);
        }
        text
    }

    #[test]
    fn swapped_axis_is_caught() {
        let sheet = sheet();
        let svg = draw::svg(&sheet).unwrap();
        let err = against_sheet(&read(&mirrored(&svg, "end")).unwrap(), &sheet).unwrap_err();
        assert!(err.contains("line !A&!B"), "found: {err}");
        let err = against_sheet(&read(&mirrored(&svg, "middle")).unwrap(), &sheet).unwrap_err();
        assert!(err.contains("line !A&!B at typ_1p20V_m40C"), "found: {err}");
    }

    #[test]
    fn truncated_or_garbled_drawing_fails() {
        let svg = draw::svg(&sheet()).unwrap();
        assert!(read(&svg[..svg.len() / 2]).unwrap_err().contains("not a complete SVG"));
        assert!(read("<svg width=\"10\" height=\"10\">\n</svg>\n").unwrap_err().contains("x axis"));
        let state = format!("stroke=\"{}\"", hex(&draw::STATE));
        let garbled = svg.replacen(&state, &format!("{state} points=\"1,x\""), 1);
        assert!(read(&garbled).unwrap_err().contains("'1,x' is not x,y"));
    }

    fn hex(color: &plotters::style::RGBColor) -> String {
        format!("#{:02X}{:02X}{:02X}", color.0, color.1, color.2)
    }

    #[test]
    fn drawings_just_inside_and_just_past_the_tolerance() {
        let axis_x = Axis { slope: 0.5, offset: -100.0 };
        let axis_y = Axis { slope: -0.01, offset: -6.0 };
        let held = Drawing { x: axis_x, y: axis_y, series: vec![vec![(120.0, 400.0), (300.0, 380.0)]] };
        for (shift, passes) in [(1.4, true), (1.6, false)] {
            for moved in [(shift, 0.0), (0.0, shift), (-shift, 0.0), (0.0, -shift)] {
                let mut built = held.clone();
                built.series[0][1].0 += moved.0;
                built.series[0][1].1 += moved.1;
                assert_eq!(against_drawing(&held, &built).is_ok(), passes, "moved by {moved:?} px");
            }
        }
        let mut shorter = held.clone();
        shorter.series[0].pop();
        assert!(against_drawing(&held, &shorter).unwrap_err().contains("line 1 has 2 points against 1"));
        let mut more = held.clone();
        more.series.push(vec![(1.0, 1.0)]);
        assert!(against_drawing(&held, &more).unwrap_err().contains("1 plotted lines against 2"));
    }
}
