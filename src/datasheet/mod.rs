// ---------------------------------------------------------------------------
// datasheet/mod.rs : one cell's leakage against temperature
// ---------------------------------------------------------------------------

pub mod draw;
pub mod readback;

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::check::compare::{results_path, verdict_path};
use crate::error::{io, Error, Result};
use crate::kit::kit::Kit;
use crate::liberty::assemble::read_verdict;
use crate::worker::results::failure_path;
use crate::liberty::write::cell_leakage_w;
use crate::worker::cache::write_atomic;
use crate::worker::results::{Extremes, Results};

pub const EXTRAPOLATION: &str = "extrapolation of the models";

// ---- sheet ----

#[derive(Debug, Clone, PartialEq)]
pub struct SheetCorner {
    pub name: String,
    pub temp: f64,
    pub extrapolated: bool,
}

/// Everything a datasheet shows, corners in rising temperature.
#[derive(Debug, Clone, PartialEq)]
pub struct Sheet {
    pub kit: String,
    pub cell: String,
    pub process: String,
    pub vdd: f64,
    pub qualified: [f64; 2],
    /// Characteriser and ngspice release of every record drawn.
    pub run: String,
    /// False when the kit comparison writes no typical corner of the cell, so the
    /// corners drawn are characterised only.
    pub written: bool,
    pub corners: Vec<SheetCorner>,
    /// `when` strings in enumeration order.
    pub states: Vec<String>,
    /// Leakage in W by state, then corner.
    pub power_w: Vec<Vec<f64>>,
    /// Probability-weighted mean with every pin at 0.5, by corner.
    pub mean_w: Vec<f64>,
    /// Worst and least states at the hottest corner drawn.
    pub extremes: Extremes,
    pub notes: Vec<String>,
}

impl Sheet {
    pub fn hottest(&self) -> &SheetCorner {
        self.corners.last().expect("a sheet has a corner")
    }

    pub fn coolest(&self) -> &SheetCorner {
        self.corners.first().expect("a sheet has a corner")
    }

    pub fn index_of(&self, when: &str) -> Option<usize> {
        self.states.iter().position(|state| state == when)
    }

    /// Hottest over coolest value, None when only one corner is drawn.
    pub fn ratio(&self, values: &[f64]) -> Option<f64> {
        (self.corners.len() > 1).then(|| values[values.len() - 1] / values[0])
    }

    pub fn kind(&self) -> &'static str {
        if self.written {
            "written"
        } else {
            "not written"
        }
    }
}

// ---- records ----

/// Reads one record and holds it to the kit, corner and cell that it must be.
pub fn read_results(path: &Path, kit: &Kit, corner: &str, cell: &str) -> Result<Results> {
    let text = fs::read_to_string(path).map_err(|e| {
        Error::Check(format!("{}: {e}; {cell} was not characterised at {corner} (make)", path.display()))
    })?;
    let results: Results = serde_json::from_str(&text)
        .map_err(|e| Error::Check(format!("{}: not a complete results record: {e}", path.display())))?;
    let expected = kit.corner(corner)?;
    let full = kit.full_name(cell);
    let mismatch = [
        ("kit", results.kit.clone(), kit.name.clone()),
        ("corner", results.corner.clone(), expected.name.clone()),
        ("cell", results.cell.clone(), full),
        ("process", results.process.clone(), expected.process.clone()),
        ("vdd", format!("{}", results.vdd_v), format!("{}", expected.vdd)),
        ("temp", format!("{}", results.temp_c), format!("{}", expected.temp)),
    ]
    .into_iter()
    .find(|(_, found, wanted)| found != wanted);
    if let Some((field, found, wanted)) = mismatch {
        return Err(Error::Check(format!("{}: holds {field} {found}, expected {wanted}", path.display())));
    }
    if results.states.is_empty() {
        return Err(Error::Check(format!("{}: holds no state", path.display())));
    }
    for state in &results.states {
        if !(state.power_w.is_finite() && state.power_w > 0.0) {
            return Err(Error::Check(format!(
                "{}: state {} has leakage {} W, which a log axis cannot show",
                path.display(),
                state.when,
                state.power_w
            )));
        }
    }
    Ok(results)
}

/// "foldleak 0.1.0 characterise, ngspice-45" from a record.
fn run_of(path: &Path, results: &Results) -> Result<String> {
    let release = results
        .ngspice
        .split_whitespace()
        .find(|word| word.starts_with("ngspice-"))
        .ok_or_else(|| Error::Check(format!("{}: no ngspice release in its ngspice text", path.display())))?;
    Ok(format!("{}, {release}", results.generator))
}

/// Indices of corners in rising temperature; the kit lists them in any order.
pub fn by_temperature(temps: &[f64]) -> Vec<usize> {
    let mut order: Vec<usize> = (0..temps.len()).collect();
    order.sort_by(|a, b| temps[*a].total_cmp(&temps[*b]));
    order
}

/// Collects the sheet of one cell from the verdict and the records of every typical
/// corner that the verdict writes it at. With none written, the typical corners that
/// were characterised are drawn and marked as not written, each with its reason.
pub fn gather(root: &Path, kit_name: &str, cell: &str) -> Result<Sheet> {
    let build = root.join("build");
    let kit = Kit::load(root, kit_name)?;
    if !kit.cells.iter().any(|c| c == cell) {
        return Err(Error::Usage(format!("cell {cell} is not in kits/{}/kit.toml ({})", kit.name, kit.cells.join(" "))));
    }
    let verdict = read_verdict(&build, &kit.name)?;
    let full = kit.full_name(cell);

    // typical corners that characterise the cell; one where its worker failed has
    // nothing to draw
    let typical: Vec<&crate::kit::kit::Corner> = kit
        .corners
        .iter()
        .filter(|corner| corner.process == kit.typical.process && kit.cells_at(corner).iter().any(|c| c == cell))
        .filter(|corner| !failure_path(root, &kit.name, &corner.name, cell).exists())
        .collect();
    if typical.is_empty() {
        return Err(Error::Check(format!("kit {} has no typical corner that characterises {cell}", kit.name)));
    }
    let mut status = Vec::new();
    for corner in &typical {
        let judged = verdict.corners.iter().find(|c| c.name == corner.name).ok_or_else(|| {
            Error::Check(format!("{} has no corner {}; the kit comparison must run again", verdict_path(&build, &kit.name).display(), corner.name))
        })?;
        let written = judged.written.iter().any(|c| c == cell);
        let reason = if written {
            None
        } else {
            let row = format!("{}:liberty:{full}/{}/present", kit.name, corner.name);
            let from_row = verdict.pending.iter().find(|r| r.row == row).map(|r| r.reason.clone());
            Some(judged.left_out.clone().or(from_row).unwrap_or_else(|| "not written".to_string()))
        };
        status.push((*corner, written, reason));
    }
    let written = status.iter().any(|(_, written, _)| *written);

    // corners drawn, and notes for the rest
    let mut notes = Vec::new();
    let mut drawn = Vec::new();
    for (corner, is_written, reason) in &status {
        if *is_written || !written {
            drawn.push(*corner);
        }
        if let Some(reason) = reason {
            let verb = if written { "is not drawn" } else { "is drawn but not written" };
            notes.push(format!("{} ({} C) {verb}: {reason}", corner.name, corner.temp));
        }
    }
    if !written {
        notes.insert(
            0,
            format!(
                "No library of {} writes {full} at a typical corner, so every value on this sheet is characterised only and is not a written library.",
                kit.name
            ),
        );
    }
    let temps: Vec<f64> = drawn.iter().map(|corner| corner.temp).collect();
    let drawn: Vec<&crate::kit::kit::Corner> = by_temperature(&temps).into_iter().map(|i| drawn[i]).collect();
    if drawn.len() == 1 {
        notes.push(format!(
            "Only one corner ({}) is {}, so no ratio between temperatures is given.",
            drawn[0].name,
            if written { "written" } else { "characterised" }
        ));
    }

    // records
    let mut records = Vec::new();
    let mut runs: Vec<String> = Vec::new();
    for corner in &drawn {
        let path = results_path(root, &kit.name, &corner.name, cell);
        let results = read_results(&path, &kit, &corner.name, cell)?;
        let run = run_of(&path, &results)?;
        if !runs.contains(&run) {
            runs.push(run);
        }
        if let Some(first) = records.first() {
            let first: &Results = first;
            let whens = |r: &Results| r.states.iter().map(|s| s.when.clone()).collect::<Vec<_>>();
            if whens(first) != whens(&results) {
                return Err(Error::Check(format!(
                    "{}: its states differ from those at {}",
                    path.display(),
                    first.corner
                )));
            }
        }
        records.push(results);
    }
    if runs.len() != 1 {
        return Err(Error::Check(format!("records of {full} come from several runs: {}", runs.join("; "))));
    }

    let hottest = records.last().expect("a corner is drawn");
    let extremes = hottest.extremes.clone().ok_or_else(|| {
        Error::Check(format!("{}: holds no worst and least state", results_path(root, &kit.name, &hottest.corner, cell).display()))
    })?;
    let states: Vec<String> = records[0].states.iter().map(|s| s.when.clone()).collect();
    let power_w = (0..states.len()).map(|i| records.iter().map(|r| r.states[i].power_w).collect()).collect();
    let mean_w = records.iter().map(cell_leakage_w).collect::<Result<Vec<f64>>>()?;
    Ok(Sheet {
        kit: kit.name.clone(),
        cell: full,
        process: kit.typical.process.clone(),
        vdd: kit.nominal_vdd()?,
        qualified: kit.qualified,
        run: runs.remove(0),
        written,
        corners: drawn
            .iter()
            .map(|corner| SheetCorner { name: corner.name.clone(), temp: corner.temp, extrapolated: kit.extrapolated(corner) })
            .collect(),
        states,
        power_w,
        mean_w,
        extremes,
        notes,
    })
}

// ---- table ----

/// Role of a state on the sheet: worst, least, tied with either, or none.
pub fn role(sheet: &Sheet, when: &str) -> &'static str {
    let extremes = &sheet.extremes;
    if extremes.worst == when {
        "worst"
    } else if extremes.least == when {
        "least"
    } else if extremes.worst_ties.iter().any(|w| w == when) {
        "tied with worst"
    } else if extremes.least_ties.iter().any(|w| w == when) {
        "tied with least"
    } else {
        ""
    }
}

pub fn column_title(sheet: &Sheet, corner: &SheetCorner) -> String {
    let mut title = format!("{} ({} C) W", corner.name, corner.temp);
    if !sheet.written {
        title.push_str(", not written");
    }
    if corner.extrapolated {
        let _ = write!(title, ", {EXTRAPOLATION}");
    }
    title
}

pub fn ratio_title(sheet: &Sheet) -> String {
    format!("ratio {} / {}", sheet.hottest().name, sheet.coolest().name)
}

fn quoted(field: &str) -> String {
    format!("\"{}\"", field.replace('"', "\"\""))
}

/// The sheet's table as CSV: state, role, W at each corner, and the ratio.
pub fn csv(sheet: &Sheet) -> String {
    let mut header = vec!["state".to_string(), "role".to_string()];
    header.extend(sheet.corners.iter().map(|corner| quoted(&column_title(sheet, corner))));
    if sheet.corners.len() > 1 {
        header.push(quoted(&ratio_title(sheet)));
    }
    let mut text = header.join(",");
    text.push('\n');

    let mut row = |name: &str, role: &str, values: &[f64]| {
        let mut fields = vec![name.to_string(), role.to_string()];
        fields.extend(values.iter().map(|w| format!("{w:.6e}")));
        if let Some(ratio) = sheet.ratio(values) {
            fields.push(format!("{ratio:.4}"));
        }
        text.push_str(&fields.join(","));
        text.push('\n');
    };
    for (index, when) in sheet.states.iter().enumerate() {
        row(when, role(sheet, when), &sheet.power_w[index]);
    }
    row("mean at 0.5", "", &sheet.mean_w);
    text
}

// ---- files ----

pub fn svg_path(root: &Path, kit: &str, cell: &str) -> PathBuf {
    root.join("build/datasheets").join(kit).join(format!("{cell}.svg"))
}

/// Draws the sheet of one cell and writes its SVG and CSV.
pub fn run(root: &Path, kit: &str, cell: &str) -> Result<(Sheet, PathBuf, PathBuf)> {
    let sheet = gather(root, kit, cell)?;
    let svg = draw::svg(&sheet)?;
    let svg_path = svg_path(root, kit, cell);
    let csv_path = svg_path.with_extension("csv");
    let folder = svg_path.parent().expect("datasheet has a folder");
    fs::create_dir_all(folder).map_err(io(folder))?;
    write_atomic(&svg_path, &svg)?;
    write_atomic(&csv_path, &csv(&sheet))?;
    Ok((sheet, svg_path, csv_path))
}

/// Holds the rebuilt drawing to the records it was drawn from and, when given, a
/// committed drawing to the rebuilt one, both on the values read back from the
/// plotted lines.
pub fn check(root: &Path, kit: &str, cell: &str, committed: Option<&Path>) -> Result<String> {
    let sheet = gather(root, kit, cell)?;
    let built_path = svg_path(root, kit, cell);
    let shown = built_path.strip_prefix(root).unwrap_or(&built_path).display().to_string();
    let built_text = fs::read_to_string(&built_path).map_err(io(&built_path))?;
    let built = readback::read(&built_text).map_err(|e| Error::Check(format!("{shown}: {e}")))?;
    let miss = readback::against_sheet(&built, &sheet).map_err(|e| Error::Check(format!("{shown}: {e}")))?;
    let corners: Vec<&str> = sheet.corners.iter().map(|c| c.name.as_str()).collect();
    let mut said = format!(
        "{shown}: {} plotted lines within {miss:.2} px of the records at {}",
        built.series.len(),
        corners.join(", ")
    );

    if let Some(committed) = committed {
        let committed_text = fs::read_to_string(committed).map_err(io(committed))?;
        let held = readback::read(&committed_text).map_err(|e| Error::Check(format!("{}: {e}", committed.display())))?;
        readback::against_drawing(&held, &built).map_err(|e| {
            Error::Check(format!("{} differs from {shown}: {e}; run make samples and commit it", committed.display()))
        })?;
        let _ = write!(said, "; {} equals it on every line", committed.display());
    }
    Ok(said)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::assemble::final_verdict_path;
    use crate::worker::extremes::extremes;
    use crate::worker::results::{Resolve, StateResult};

    const KIT: &str = "sg13g2_stdcell";
    const CELL: &str = "nand2_1";
    const CORNERS: [(&str, f64); 4] = [("typ_1p20V_m40C", -40.0), ("typ_1p20V_25C", 25.0), ("typ_1p20V_125C", 125.0), ("typ_1p20V_150C", 150.0)];
    const STATES: [&str; 4] = ["!A&!B", "!A&B", "A&!B", "A&B"];

    /// Made-up leakage that differs at every state and corner: A&B leaks most and
    /// !A&!B least at every corner, and each corner grows by its own factor.
    fn power_w(state: usize, corner: usize) -> f64 {
        [1.3e-12, 2.9e-12, 4.7e-12, 3.1e-11][state] * [1.0, 3.7, 41.0, 97.0][corner]
    }

    fn results(corner: usize, cell: &str) -> Results {
        let states: Vec<StateResult> = STATES
            .iter()
            .enumerate()
            .map(|(index, when)| StateResult {
                when: when.to_string(),
                literals: vec![("A".to_string(), index >= 2), ("B".to_string(), index % 2 == 1)],
                power_w: power_w(index, corner),
                power_resolve_w: power_w(index, corner),
                ..Default::default()
            })
            .collect();
        let pairs: Vec<(String, f64)> = states.iter().map(|s| (s.when.clone(), s.power_w)).collect();
        let (name, temp) = CORNERS[corner];
        Results {
            generator: "foldleak 0.1.0 characterise".to_string(),
            kit: KIT.to_string(),
            corner: name.to_string(),
            cell: format!("sg13g2_{cell}"),
            process: "tt".to_string(),
            vdd_v: 1.2,
            temp_c: temp,
            extrapolated: temp > 125.0,
            key: String::new(),
            ngspice: "ngspice-45 : Circuit level simulation program".to_string(),
            options: Vec::new(),
            resolve: Resolve { commands: Vec::new(), perturbed: String::new(), agreement: String::new() },
            sources: Vec::new(),
            states,
            capacitance: Vec::new(),
            extremes: Some(extremes(&pairs, 1.2).unwrap()),
            floating: Vec::new(),
            settle_s: None,
        }
    }

    /// A project root holding the kit's own kit.toml and limits, a verdict that
    /// writes the cell at `written` corners, and a record at every typical corner.
    fn project(written: &[&str]) -> tempfile::TempDir {
        let source = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let folder = tempfile::Builder::new().prefix("foldleak-sheet-").tempdir().unwrap();
        let root = folder.path();
        fs::create_dir_all(root.join("kits").join(KIT)).unwrap();
        fs::create_dir_all(root.join("spec")).unwrap();
        fs::copy(source.join("kits").join(KIT).join("kit.toml"), root.join("kits").join(KIT).join("kit.toml")).unwrap();
        let limits = format!("spec/{KIT}.limits.toml");
        fs::copy(source.join(&limits), root.join(&limits)).unwrap();

        let corners: Vec<serde_json::Value> = ["typ_1p20V_m40C", "typ_1p20V_25C", "typ_1p20V_125C", "typ_1p20V_150C", "slow_1p08V_125C", "fast_1p32V_m40C"]
            .iter()
            .map(|name| {
                let cells: Vec<&str> = if written.contains(name) { vec![CELL] } else { Vec::new() };
                let left_out = (!written.contains(name)).then(|| format!("left out: made-up reason at {name}"));
                serde_json::json!({ "name": name, "written": cells, "left_out": left_out })
            })
            .collect();
        let verdict = serde_json::json!({ "kit": KIT, "corners": corners, "pending": [] });
        let path = final_verdict_path(&root.join("build"), KIT);
        fs::create_dir_all(path.parent().unwrap()).unwrap();
        fs::write(path, verdict.to_string()).unwrap();
        for corner in 0..CORNERS.len() {
            write_record(root, corner, &results(corner, CELL));
        }
        folder
    }

    fn write_record(root: &Path, corner: usize, results: &Results) {
        let path = results_path(root, KIT, CORNERS[corner].0, CELL);
        fs::create_dir_all(path.parent().unwrap()).unwrap();
        fs::write(path, serde_json::to_string(results).unwrap()).unwrap();
    }

    fn all_written() -> tempfile::TempDir {
        project(&["typ_1p20V_m40C", "typ_1p20V_25C", "typ_1p20V_125C", "typ_1p20V_150C"])
    }

    #[test]
    fn plotted_value_reads_back_from_the_svg() {
        let folder = all_written();
        let (sheet, svg_path, csv_path) = run(folder.path(), KIT, CELL).unwrap();
        assert!(svg_path.starts_with(folder.path()) && csv_path.is_file());
        let drawing = readback::read(&fs::read_to_string(&svg_path).unwrap()).unwrap();

        // A&B at 125 C, read through the axis mapping, against its record
        let (worst, least, corner) = (3, 0, 2);
        let (temp, watts) = drawing.values(worst)[corner];
        let expected = power_w(worst, corner);
        let resolution = readback::TOLERANCE_PX * drawing.y.step();
        assert!((temp - 125.0).abs() <= readback::TOLERANCE_PX * drawing.x.step(), "read {temp} C, expected 125 C");
        assert!(
            (watts.log10() - expected.log10()).abs() <= resolution,
            "read {watts:.4e} W, expected {expected:.4e} W within {resolution:.4} decades"
        );

        // above !A&!B, which leaks less there, in value and on the page
        let (_, lower) = drawing.values(least)[corner];
        assert!(watts > 5.0 * lower, "A&B read {watts:.3e} W, !A&!B {lower:.3e} W");
        assert!(drawing.series[worst][corner].1 < drawing.series[least][corner].1, "A&B is drawn below !A&!B");

        // every line and point
        let miss = readback::against_sheet(&drawing, &sheet).unwrap();
        assert!(miss <= readback::TOLERANCE_PX, "largest miss {miss} px");
        assert_eq!((sheet.extremes.worst.as_str(), sheet.extremes.least.as_str()), ("A&B", "!A&!B"));
    }

    #[test]
    fn csv_names_the_ratio_corners_and_marks_extrapolation() {
        let folder = all_written();
        let (_, _, csv_path) = run(folder.path(), KIT, CELL).unwrap();
        let text = fs::read_to_string(csv_path).unwrap();
        let header = text.lines().next().unwrap();
        assert_eq!(
            header,
            "state,role,\"typ_1p20V_m40C (-40 C) W\",\"typ_1p20V_25C (25 C) W\",\"typ_1p20V_125C (125 C) W\",\"typ_1p20V_150C (150 C) W, extrapolation of the models\",\"ratio typ_1p20V_150C / typ_1p20V_m40C\""
        );
        // 3.1e-11 W times 1, 3.7, 41 and 97, so the ratio is 97
        let worst = text.lines().find(|line| line.starts_with("A&B,")).unwrap();
        assert_eq!(worst, "A&B,worst,3.100000e-11,1.147000e-10,1.271000e-9,3.007000e-9,97.0000");
        assert!(text.lines().nth(1).unwrap().starts_with("!A&!B,least,"), "found:\n{text}");
        assert!(text.lines().last().unwrap().starts_with("mean at 0.5,,"), "found:\n{text}");
        assert_eq!(text.lines().count(), 6);
    }

    #[test]
    fn one_written_corner_still_draws_with_a_note() {
        let folder = project(&["typ_1p20V_25C"]);
        let (sheet, svg_path, csv_path) = run(folder.path(), KIT, CELL).unwrap();
        assert_eq!(sheet.corners.len(), 1);
        assert!(sheet.written);
        let svg = fs::read_to_string(&svg_path).unwrap();
        assert!(svg.contains("Only one corner (typ_1p20V_25C) is written"), "no note in the drawing");
        assert!(svg.contains("typ_1p20V_150C (150 C) is not drawn: left out: made-up reason at typ_1p20V_150C"));
        let csv = fs::read_to_string(csv_path).unwrap();
        assert!(!csv.contains("ratio"), "a ratio was given for one corner:\n{csv}");
        let drawing = readback::read(&svg).unwrap();
        readback::against_sheet(&drawing, &sheet).unwrap();
    }

    #[test]
    fn kit_that_writes_no_corner_draws_its_characterised_corners_marked() {
        let folder = project(&[]);
        let (sheet, svg_path, csv_path) = run(folder.path(), KIT, CELL).unwrap();
        assert!(!sheet.written);
        assert_eq!(sheet.corners.len(), 4);
        let svg = fs::read_to_string(svg_path).unwrap();
        assert!(svg.contains("Not a written library"), "the drawing does not say so");
        assert!(svg.contains("typ_1p20V_m40C (-40 C) is drawn but not written: left out: made-up reason at typ_1p20V_m40C"));
        let csv = fs::read_to_string(csv_path).unwrap();
        assert!(csv.lines().next().unwrap().contains("\"typ_1p20V_25C (25 C) W, not written\""), "found:\n{csv}");
    }

    #[test]
    fn missing_truncated_or_foreign_record_fails() {
        let folder = all_written();
        let root = folder.path();
        let path = results_path(root, KIT, "typ_1p20V_125C", CELL);

        fs::remove_file(&path).unwrap();
        let err = gather(root, KIT, CELL).unwrap_err().to_string();
        assert!(err.contains("results.json") && err.contains("was not characterised at typ_1p20V_125C"), "found: {err}");

        let whole = serde_json::to_string(&results(2, CELL)).unwrap();
        fs::write(&path, &whole[..whole.len() / 2]).unwrap();
        let err = gather(root, KIT, CELL).unwrap_err().to_string();
        assert!(err.contains("not a complete results record"), "found: {err}");

        write_record(root, 2, &results(2, "inv_1"));
        let err = gather(root, KIT, CELL).unwrap_err().to_string();
        assert!(err.contains("holds cell sg13g2_inv_1, expected sg13g2_nand2_1"), "found: {err}");

        let mut other = results(2, CELL);
        other.temp_c = 25.0;
        write_record(root, 2, &other);
        let err = gather(root, KIT, CELL).unwrap_err().to_string();
        assert!(err.contains("holds temp 25, expected 125"), "found: {err}");
    }

    #[test]
    fn record_without_extremes_or_with_other_states_or_no_leakage_fails() {
        let folder = all_written();
        let root = folder.path();

        let mut bare = results(3, CELL);
        bare.extremes = None;
        write_record(root, 3, &bare);
        let err = gather(root, KIT, CELL).unwrap_err().to_string();
        assert!(err.contains("no worst and least state"), "found: {err}");

        let mut renamed = results(3, CELL);
        renamed.states[1].when = "B&!A".to_string();
        write_record(root, 3, &renamed);
        let err = gather(root, KIT, CELL).unwrap_err().to_string();
        assert!(err.contains("its states differ from those at typ_1p20V_m40C"), "found: {err}");

        let mut zero = results(3, CELL);
        zero.states[2].power_w = 0.0;
        write_record(root, 3, &zero);
        let err = gather(root, KIT, CELL).unwrap_err().to_string();
        assert!(err.contains("state A&!B has leakage 0 W"), "found: {err}");
    }

    #[test]
    fn missing_verdict_or_unknown_cell_fails() {
        let folder = all_written();
        let err = gather(folder.path(), KIT, "nand5_1").unwrap_err().to_string();
        assert!(err.contains("nand5_1 is not in kits/sg13g2_stdcell/kit.toml"), "found: {err}");
        fs::remove_file(final_verdict_path(&folder.path().join("build"), KIT)).unwrap();
        let err = gather(folder.path(), KIT, CELL).unwrap_err().to_string();
        assert!(err.contains("the kit comparison and assembly must run first"), "found: {err}");
        assert!(gather(folder.path(), "nokit", CELL).is_err());
    }

    #[test]
    fn corners_in_either_order_give_the_same_coolest_and_hottest() {
        for temps in [[150.0, -40.0, 25.0, 125.0], [125.0, 25.0, -40.0, 150.0]] {
            let order: Vec<f64> = by_temperature(&temps).into_iter().map(|i| temps[i]).collect();
            assert_eq!(order, [-40.0, 25.0, 125.0, 150.0], "from {temps:?}");
        }
    }

    #[test]
    fn committed_sheet_is_held_to_the_rebuilt_one() {
        let folder = all_written();
        let root = folder.path();
        run(root, KIT, CELL).unwrap();
        let committed = root.join("committed.svg");
        fs::copy(svg_path(root, KIT, CELL), &committed).unwrap();
        let said = check(root, KIT, CELL, Some(&committed)).unwrap();
        assert!(said.contains("7 plotted lines within") && said.contains("committed.svg equals it"), "found: {said}");

        // a state that now leaks 20% more at 150 C is redrawn, and the copy no longer holds
        let mut changed = results(3, CELL);
        changed.states[1].power_w *= 1.2;
        write_record(root, 3, &changed);
        run(root, KIT, CELL).unwrap();
        let err = check(root, KIT, CELL, Some(&committed)).unwrap_err().to_string();
        assert!(err.contains("differs from") && err.contains("line 2"), "found: {err}");

        // a rebuilt sheet older than its records fails against them
        fs::copy(&committed, svg_path(root, KIT, CELL)).unwrap();
        let err = check(root, KIT, CELL, Some(&committed)).unwrap_err().to_string();
        assert!(err.contains("line !A&B at typ_1p20V_150C"), "found: {err}");

        run(root, KIT, CELL).unwrap();
        let err = check(root, KIT, CELL, Some(&root.join("absent.svg"))).unwrap_err().to_string();
        assert!(err.contains("absent.svg"), "found: {err}");
    }
}
