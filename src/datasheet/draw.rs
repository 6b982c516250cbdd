// ---------------------------------------------------------------------------
// datasheet/draw.rs : SVG drawing of a sheet with plotters
// ---------------------------------------------------------------------------

use plotters::coord::Shift;
use plotters::prelude::*;

use super::{role, Sheet, EXTRAPOLATION};
use crate::error::{Error, Result};

// ---- layout ----

const WIDTH: u32        = 1120;
const MARGIN: i32       = 20;
const CHART_TOP: i32    = 96;
const CHART_WIDTH: u32  = 790;
const CHART_HEIGHT: u32 = 540;
const LEGEND_LEFT: i32  = 830;
const LINE: i32         = 18;
const ROW: i32          = 16;
const CHAR_PX: f64      = 6.6;

// ---- colours ----

pub const STATE: RGBColor = RGBColor(0x9E, 0x9E, 0x9E);
pub const MEAN: RGBColor  = RGBColor(0x2E, 0x7D, 0x32);
pub const LEAST: RGBColor = RGBColor(0x15, 0x65, 0xC0);
pub const WORST: RGBColor = RGBColor(0xC6, 0x28, 0x28);
const SHADE: RGBColor     = RGBColor(0xFF, 0xB7, 0x4D);
const WARNING: RGBColor   = RGBColor(0xB7, 0x1C, 0x1C);

/// Plotted lines after the thin line of every state, in drawing order.
pub const HEAVY: [&str; 3] = ["mean", "least", "worst"];

fn drawing<T, E: std::fmt::Display>(result: std::result::Result<T, E>) -> Result<T> {
    result.map_err(|e| Error::Check(format!("datasheet drawing: {e}")))
}

/// Splits text into lines of at most `width` characters at spaces.
pub fn wrap(text: &str, width: usize) -> Vec<String> {
    let mut lines = Vec::new();
    let mut line = String::new();
    for word in text.split_whitespace() {
        if !line.is_empty() && line.len() + 1 + word.len() > width {
            lines.push(std::mem::take(&mut line));
        }
        if !line.is_empty() {
            line.push(' ');
        }
        line.push_str(word);
    }
    if !line.is_empty() {
        lines.push(line);
    }
    lines
}

/// Shortest text of a tick value that reads back as the value.
pub fn tick_text(value: f64, scientific: bool) -> String {
    let text = if scientific { format!("{value:.4e}") } else { format!("{value:.6}") };
    let (mantissa, exponent) = match text.split_once('e') {
        Some((m, e)) => (m.to_string(), format!("e{e}")),
        None => (text.clone(), String::new()),
    };
    let mantissa = if mantissa.contains('.') { mantissa.trim_end_matches('0').trim_end_matches('.').to_string() } else { mantissa };
    let mantissa = if mantissa == "-0" { "0".to_string() } else { mantissa };
    format!("{mantissa}{exponent}")
}

/// Decades of the y axis that hold every value.
pub fn decades(values: &[f64]) -> (i32, i32) {
    let least = values.iter().copied().fold(f64::INFINITY, f64::min);
    let greatest = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let low = least.log10().floor() as i32;
    let high = greatest.log10().ceil() as i32;
    (low, if high > low { high } else { low + 1 })
}

/// Temperature range of the x axis with a margin on each side.
pub fn temperature_range(temps: &[f64]) -> (f64, f64) {
    let coolest = temps.iter().copied().fold(f64::INFINITY, f64::min);
    let hottest = temps.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    if hottest - coolest < 1.0 {
        return (coolest - 20.0, hottest + 20.0);
    }
    let pad = (hottest - coolest) * 0.06;
    (coolest - pad, hottest + pad)
}

// ---- text ----

struct Writer<'a, 'b> {
    area: &'a DrawingArea<SVGBackend<'b>, Shift>,
}

impl Writer<'_, '_> {
    fn text(&self, text: &str, at: (i32, i32), size: f64, color: &RGBColor) -> Result<()> {
        let style = TextStyle::from(("sans-serif", size).into_font()).color(color);
        drawing(self.area.draw(&Text::new(text.to_string(), at, style)))
    }

    fn swatch(&self, at: (i32, i32), style: ShapeStyle, height: i32) -> Result<()> {
        let top = at.1 + 7 - height / 2;
        drawing(self.area.draw(&Rectangle::new([(at.0, top), (at.0 + 18, top + height)], style)))
    }
}

// ---- sheet ----

/// Height of the table below the chart and notes, in pixels.
fn table_height(sheet: &Sheet) -> i32 {
    ROW * (sheet.states.len() as i32 + 4) + 12
}

/// Ranges of the x axis to shade: beyond each end of the qualified range, on a
/// side where a corner lies.
pub fn shades(temps: &[f64], qualified: [f64; 2]) -> Vec<(f64, f64)> {
    let (left, right) = temperature_range(temps);
    let [cold, hot] = qualified;
    let mut ranges = Vec::new();
    if temps.iter().any(|t| *t > hot) {
        ranges.push((hot.max(left), right));
    }
    if temps.iter().any(|t| *t < cold) {
        ranges.push((left, cold.min(right)));
    }
    ranges
}

fn shaded(sheet: &Sheet) -> bool {
    let temps: Vec<f64> = sheet.corners.iter().map(|corner| corner.temp).collect();
    !shades(&temps, sheet.qualified).is_empty()
}

fn notes_lines(sheet: &Sheet) -> Vec<String> {
    sheet.notes.iter().flat_map(|note| wrap(note, 160)).collect()
}

/// The whole sheet as SVG text, with a generator comment after the opening tag.
pub fn svg(sheet: &Sheet) -> Result<String> {
    let state_width = sheet.states.iter().map(String::len).max().unwrap_or(5).max(11);
    let columns: Vec<i32> = std::iter::once((state_width as f64 * CHAR_PX) as i32 + 24)
        .chain(std::iter::once(120))
        .chain(sheet.corners.iter().map(|corner| (corner.name.len().max(12) as f64 * CHAR_PX) as i32 + 24))
        .chain((sheet.corners.len() > 1).then_some(110))
        .collect();
    let width = WIDTH.max((columns.iter().sum::<i32>() + 2 * MARGIN) as u32);
    let notes = notes_lines(sheet);
    let entries = legend_entries(sheet, shaded(sheet))?;
    let notes_top = (CHART_TOP + CHART_HEIGHT as i32).max(CHART_TOP + legend_height(&entries)) + 12;
    let table_top = notes_top + LINE * notes.len() as i32 + 14;
    let height = (table_top + table_height(sheet) + MARGIN) as u32;

    let mut text = String::new();
    {
        let root = SVGBackend::with_string(&mut text, (width, height)).into_drawing_area();
        drawing(root.fill(&WHITE))?;
        let writer = Writer { area: &root };
        heading(sheet, &writer)?;
        chart(sheet, &root, &writer)?;
        legend(&writer, &entries)?;
        for (index, line) in notes.iter().enumerate() {
            writer.text(line, (MARGIN, notes_top + LINE * index as i32), 15.0, &BLACK)?;
        }
        table(sheet, &writer, table_top, &columns)?;
        drawing(root.present())?;
    }

    let corners: Vec<&str> = sheet.corners.iter().map(|corner| corner.name.as_str()).collect();
    let comment = format!(
        "<!-- Generated by foldleak datasheet (make datasheets) from results.json of {} at {} ({}). The samples under datasheets/ are copied by make samples. -->\n",
        sheet.cell,
        corners.join(", "),
        sheet.run
    );
    let at = text.find('\n').map(|i| i + 1).unwrap_or(text.len());
    text.insert_str(at, &comment);
    Ok(text)
}

fn heading(sheet: &Sheet, writer: &Writer) -> Result<()> {
    let title = format!("{} leakage power by state against temperature", sheet.cell);
    writer.text(&title, (MARGIN, 14), 22.0, &BLACK)?;
    let line = format!(
        "Kit {}, typical process ({}), supply {:.2} V. Values from {}.",
        sheet.kit, sheet.process, sheet.vdd, sheet.run
    );
    writer.text(&line, (MARGIN, 44), 15.0, &BLACK)?;
    if !sheet.written {
        let warning = format!(
            "Not a written library: the kit comparison writes {} at no typical corner, so these values are characterised only (notes below).",
            sheet.cell
        );
        writer.text(&warning, (MARGIN, 66), 15.0, &WARNING)?;
    }
    Ok(())
}

fn chart(sheet: &Sheet, root: &DrawingArea<SVGBackend, Shift>, writer: &Writer) -> Result<()> {
    let temps: Vec<f64> = sheet.corners.iter().map(|corner| corner.temp).collect();
    let mut values: Vec<f64> = sheet.power_w.iter().flatten().copied().collect();
    values.extend(&sheet.mean_w);
    let (low, high) = decades(&values);
    let (bottom, top) = (10f64.powi(low), 10f64.powi(high));
    let (left, right) = temperature_range(&temps);

    let area = root.clone().shrink((MARGIN, CHART_TOP), (CHART_WIDTH, CHART_HEIGHT));
    let mut chart = drawing(
        ChartBuilder::on(&area)
            .margin(8)
            .x_label_area_size(44)
            .y_label_area_size(74)
            .build_cartesian_2d(left..right, (bottom..top).log_scale()),
    )?;
    drawing(
        chart
            .configure_mesh()
            .x_desc("temperature (C)")
            .y_desc("leakage power (W)")
            .x_label_formatter(&|v| tick_text(*v, false))
            .y_label_formatter(&|v| tick_text(*v, true))
            .label_style(("sans-serif", 15))
            .axis_desc_style(("sans-serif", 16))
            .draw(),
    )?;

    // extrapolated range
    let hot = sheet.qualified[1];
    let shades = shades(&temps, sheet.qualified);
    for (from, to) in &shades {
        let shade = Rectangle::new([(*from, top), (*to, bottom)], SHADE.mix(0.3).filled());
        drawing(chart.draw_series(std::iter::once(shade)))?;
    }

    // every state, then the mean, least and worst
    let points = |values: &[f64]| -> Vec<(f64, f64)> { temps.iter().copied().zip(values.iter().copied()).collect() };
    for values in &sheet.power_w {
        line(&mut chart, points(values), &STATE, 1, 2)?;
    }
    let least = sheet.index_of(&sheet.extremes.least).ok_or_else(|| missing(sheet, &sheet.extremes.least))?;
    let worst = sheet.index_of(&sheet.extremes.worst).ok_or_else(|| missing(sheet, &sheet.extremes.worst))?;
    line(&mut chart, points(&sheet.mean_w), &MEAN, 3, 4)?;
    line(&mut chart, points(&sheet.power_w[least]), &LEAST, 3, 4)?;
    line(&mut chart, points(&sheet.power_w[worst]), &WORST, 3, 4)?;

    // shade labels
    for (from, to) in &shades {
        let edge = if *from >= hot { *from } else { *to };
        let (x, y) = chart.backend_coord(&(edge, top));
        let x = if *from >= hot { x + 6 } else { x - 96 };
        writer.text("extrapolation", (x, y + 6), 14.0, &BLACK)?;
        writer.text("of the models", (x, y + 6 + ROW), 14.0, &BLACK)?;
    }

    Ok(())
}

fn missing(sheet: &Sheet, when: &str) -> Error {
    Error::Check(format!("{}: extremes name state {when}, which the records do not hold", sheet.cell))
}

fn line<DB: DrawingBackend>(
    chart: &mut ChartContext<DB, Cartesian2d<plotters::coord::types::RangedCoordf64, plotters::coord::combinators::LogCoord<f64>>>,
    points: Vec<(f64, f64)>,
    color: &RGBColor,
    width: u32,
    radius: i32,
) -> Result<()> {
    let style = ShapeStyle { color: color.to_rgba(), filled: false, stroke_width: width };
    drawing(chart.draw_series(LineSeries::new(points.clone(), style)))?;
    drawing(chart.draw_series(points.into_iter().map(|point| Circle::new(point, radius, color.filled()))))?;
    Ok(())
}

type Entry = (Option<(ShapeStyle, i32)>, Vec<String>);

fn legend_entries(sheet: &Sheet, shaded: bool) -> Result<Vec<Entry>> {
    let hottest = sheet.hottest();
    let index = |when: &str| sheet.index_of(when).ok_or_else(|| missing(sheet, when));
    let at_hottest = |values: &[f64]| format!("{:.4e} W at {} C", values[values.len() - 1], hottest.temp);
    let extremes = &sheet.extremes;
    let width = 40;
    let ties = |tied: &[String]| -> Vec<String> {
        if tied.is_empty() {
            Vec::new()
        } else {
            wrap(&format!("tied: {}", tied.join(", ")), width - 4)
        }
    };

    let mut entries: Vec<Entry> = Vec::new();
    let mut worst = vec![format!("worst {}", extremes.worst), at_hottest(&sheet.power_w[index(&extremes.worst)?])];
    worst.extend(ties(&extremes.worst_ties));
    entries.push((Some((WORST.filled(), 4)), worst));
    let mut least = vec![format!("least {}", extremes.least), at_hottest(&sheet.power_w[index(&extremes.least)?])];
    least.extend(ties(&extremes.least_ties));
    entries.push((Some((LEAST.filled(), 4)), least));
    entries.push((Some((MEAN.filled(), 4)), vec!["mean, every pin at 0.5".to_string(), at_hottest(&sheet.mean_w)]));
    entries.push((Some((STATE.filled(), 2)), vec![format!("each of the {} states", sheet.states.len())]));
    if shaded {
        let range = format!("outside {} to {} C: an {EXTRAPOLATION}", sheet.qualified[0], sheet.qualified[1]);
        entries.push((Some((SHADE.mix(0.3).filled(), 12)), wrap(&range, width - 4)));
    }
    let named = format!(
        "Worst and least are named at the hottest corner drawn ({}). States within the re-solve bound (1% or 1 fA times the supply) are tied, and the first in enumeration order is named.",
        hottest.name
    );
    entries.push((None, wrap(&named, width)));
    Ok(entries)
}

fn legend_height(entries: &[Entry]) -> i32 {
    entries.iter().map(|(_, lines)| LINE * lines.len() as i32 + 6).sum::<i32>() + 8
}

fn legend(writer: &Writer, entries: &[Entry]) -> Result<()> {
    let mut y = CHART_TOP + 8;
    for (swatch, lines) in entries {
        if let Some((style, height)) = swatch {
            writer.swatch((LEGEND_LEFT, y), *style, *height)?;
        }
        for (number, text) in lines.iter().enumerate() {
            let indent = if number == 0 { 26 } else { 34 };
            writer.text(text, (LEGEND_LEFT + indent, y), 15.0, &BLACK)?;
            y += LINE;
        }
        y += 6;
    }
    Ok(())
}

fn table(sheet: &Sheet, writer: &Writer, top: i32, columns: &[i32]) -> Result<()> {
    let mut lefts = Vec::new();
    let mut x = MARGIN;
    for width in columns {
        lefts.push(x);
        x += width;
    }
    let size = 14.0;

    // header
    let mut first = vec!["state".to_string(), "role".to_string()];
    let mut second = vec![String::new(), String::new()];
    for corner in &sheet.corners {
        first.push(corner.name.clone());
        second.push(format!("{} C, W{}", corner.temp, if corner.extrapolated { " *" } else { "" }));
    }
    if sheet.corners.len() > 1 {
        first.push("ratio".to_string());
        second.push("hottest / coolest".to_string());
    }
    for (column, (upper, lower)) in first.iter().zip(&second).enumerate() {
        writer.text(upper, (lefts[column], top), size, &BLACK)?;
        writer.text(lower, (lefts[column], top + ROW), size, &BLACK)?;
    }
    let rule = Rectangle::new([(MARGIN, top + 2 * ROW + 2), (x, top + 2 * ROW + 3)], BLACK.filled());
    drawing(writer.area.draw(&rule))?;

    // rows
    let mut y = top + 2 * ROW + 6;
    let mut row = |name: &str, role: &str, values: &[f64]| -> Result<()> {
        let mut cells = vec![name.to_string(), role.to_string()];
        cells.extend(values.iter().map(|w| format!("{w:.4e}")));
        if let Some(ratio) = sheet.ratio(values) {
            cells.push(format!("{ratio:.4}"));
        }
        for (column, cell) in cells.iter().enumerate() {
            writer.text(cell, (lefts[column], y), size, &BLACK)?;
        }
        y += ROW;
        Ok(())
    };
    for (index, when) in sheet.states.iter().enumerate() {
        row(when, role(sheet, when), &sheet.power_w[index])?;
    }
    row("mean at 0.5", "", &sheet.mean_w)?;

    // footnotes
    let mut notes = Vec::new();
    if sheet.corners.len() > 1 {
        notes.push(format!("ratio = {} / {}.", sheet.hottest().name, sheet.coolest().name));
    }
    if sheet.corners.iter().any(|corner| corner.extrapolated) {
        notes.push(format!("* outside {} to {} C, an {EXTRAPOLATION}.", sheet.qualified[0], sheet.qualified[1]));
    }
    if !sheet.written {
        notes.push("No column is a written library.".to_string());
    }
    writer.text(&notes.join(" "), (MARGIN, y + 6), size, &BLACK)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn wrap_splits_at_spaces() {
        assert_eq!(wrap("aa bb cc dd", 5), ["aa bb", "cc dd"]);
        assert_eq!(wrap("aaaaaaa b", 5), ["aaaaaaa", "b"]);
        assert!(wrap("  ", 5).is_empty());
    }

    #[test]
    fn tick_text_reads_back_as_the_value() {
        for (value, scientific, text) in [
            (1e-12, true, "1e-12"),
            (2.5e-14, true, "2.5e-14"),
            (9.999999999999999e-11, true, "1e-10"),
            (-40.0, false, "-40"),
            (12.5, false, "12.5"),
            (-0.0, false, "0"),
        ] {
            assert_eq!(tick_text(value, scientific), text, "from {value}");
        }
    }

    #[test]
    fn decades_hold_every_value_in_either_order() {
        assert_eq!(decades(&[3e-12, 4e-9]), (-12, -8));
        assert_eq!(decades(&[4e-9, 3e-12]), (-12, -8));
        assert_eq!(decades(&[1e-12, 1e-9]), (-12, -9));
        assert_eq!(decades(&[5e-12]), (-12, -11));
    }

    #[test]
    fn temperature_range_pads_both_ends() {
        let (left, right) = temperature_range(&[150.0, -40.0]);
        assert!((left + 51.4).abs() < 1e-9 && (right - 161.4).abs() < 1e-9, "found {left} to {right}");
        assert_eq!(temperature_range(&[85.0]), (65.0, 105.0));
    }

    #[test]
    fn shade_only_past_the_qualified_range() {
        let qualified = [-40.0, 125.0];
        assert!(shades(&[-40.0, 25.0, 125.0], qualified).is_empty());
        let hot = shades(&[-40.0, 126.0], qualified);
        assert_eq!(hot.len(), 1);
        assert_eq!(hot[0].0, 125.0);
        let cold = shades(&[-41.0, 25.0], qualified);
        assert_eq!(cold.len(), 1);
        assert_eq!(cold[0].1, -40.0);
        assert_eq!(shades(&[-41.0, 126.0], qualified).len(), 2);
    }
}
