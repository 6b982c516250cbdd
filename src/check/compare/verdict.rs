// ---------------------------------------------------------------------------
// check/compare/verdict.rs : written and left-out cells and corners
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use serde::Serialize;

use super::stats::{median, passes, BOUND};
use crate::error::{Error, Result};
use crate::kit::kit::{Chosen, Mapping, FLIP_FLOP};

/// A corner of the kit as the verdict needs it.
#[derive(Debug, Clone, PartialEq)]
pub struct CornerInfo {
    pub name: String,
    pub process: String,
    pub temp: f64,
    pub reference: bool,
    /// Cells characterised at an added corner, when CELLS names fewer than the kit's.
    pub cells: Option<Vec<String>>,
}

/// Per-state errors of every cell at every reference corner, by corner then cell.
pub type Errors = BTreeMap<String, BTreeMap<String, Vec<f64>>>;

/// Why a cell's worker failed, by corner then cell.
pub type Failures = BTreeMap<String, BTreeMap<String, String>>;

pub struct Inputs<'a> {
    pub kit: &'a str,
    pub prefix: &'a str,
    /// The run that measured the errors, quoted in every reason.
    pub run: &'a str,
    /// Cells in kit.toml order and names.
    pub cells: &'a [String],
    pub corners: &'a [CornerInfo],
    pub mapping: &'a Mapping,
    pub errors: &'a Errors,
    pub failures: &'a Failures,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct CellMedian {
    pub cell: String,
    pub median: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct CornerVerdict {
    pub name: String,
    pub reference: bool,
    /// Cells written into the corner's library, kit.toml names in kit.toml order.
    pub written: Vec<String>,
    /// Every cell's median error, at a reference corner.
    pub medians: Vec<CellMedian>,
    /// Median error over the states of the cells that pass on their own, at a
    /// reference corner. None when no cell passes.
    pub pooled_median: Option<f64>,
    /// Reason when the whole corner is left out.
    pub left_out: Option<String>,
    /// The mapping candidate of each function that a written corner takes.
    pub mapping: Option<Chosen>,
}

/// One row of signoff/pending.
#[derive(Debug, Clone, PartialEq, Eq, Serialize)]
pub struct PendingRow {
    pub row: String,
    pub reason: String,
}

impl PendingRow {
    pub fn line(&self) -> String {
        format!("{}   {}", self.row, self.reason)
    }
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Verdict {
    pub kit: String,
    pub run: String,
    pub bound: f64,
    pub corners: Vec<CornerVerdict>,
    /// Median error over every written reference state, None when there is none.
    pub kit_median: Option<f64>,
    pub kit_states: usize,
    /// Said in place of the per-kit figure when no reference state is written.
    pub statement: Option<String>,
    pub pass: bool,
    pub pending: Vec<PendingRow>,
}

// ===========================================================================
// Cell state at one corner
// ===========================================================================

#[derive(Debug, Clone, PartialEq)]
enum Status {
    Written,
    /// Missed the bound on its own at a reference corner.
    Missed { median: f64, states: usize },
    /// Not written at a reference corner that an unshipped corner needs.
    Needs { missing: Vec<(String, Figure)> },
    /// Not characterised at an added corner, because CELLS leaves it out.
    Absent,
    /// Its worker failed at this corner, for the reason given.
    Failed { reason: String },
}

#[derive(Debug, Clone, PartialEq)]
enum Figure {
    Cell(f64),
    Corner(Option<f64>, f64),
    Failed,
}

/// "a", "a and b", "a, b and c"
fn series(items: &[String]) -> String {
    match items {
        [] => String::new(),
        [one] => one.clone(),
        [head @ .., last] => format!("{} and {last}", head.join(", ")),
    }
}

fn percent(value: f64) -> String {
    format!("{:.1} %", value * 100.0)
}

impl Figure {
    fn describe(&self) -> String {
        match self {
            Figure::Cell(median) => format!("median error {}", percent(*median)),
            Figure::Corner(Some(pooled), _) => format!("corner left out, pooled median error {}", percent(*pooled)),
            Figure::Corner(None, all) => format!("corner left out, median error {} over all its cells", percent(*all)),
            Figure::Failed => "not characterised".to_string(),
        }
    }
}

impl Status {
    /// Why the cell is missing, in a few words for a mapping reason.
    fn short(&self) -> String {
        match self {
            Status::Written => "written".to_string(),
            Status::Missed { median, .. } => format!("median error {}", percent(*median)),
            Status::Needs { missing } => {
                let parts: Vec<String> =
                    missing.iter().map(|(corner, figure)| format!("{corner}: {}", figure.describe())).collect();
                format!("not written at {}", parts.join("; "))
            }
            Status::Absent => "not characterised at this corner, because CELLS leaves it out".to_string(),
            Status::Failed { .. } => "not characterised at this corner".to_string(),
        }
    }
}

// ===========================================================================
// Verdict
// ===========================================================================

/// Applies the rules in order:
///   1. a cell whose median error misses at a reference corner is left out there;
///   2. a reference corner whose pooled median over its remaining cells misses,
///      or that has no cell left, is left out whole;
///   3. an unshipped corner writes a cell only where the cell is written at every
///      reference corner that shares its process or its temperature, and at the
///      reference corners of the nearest reference temperature on each side of its
///      own (one side only beyond the range);
///   4. a corner whose written cells lack the inverter, the buffer or the
///      two-input gate is left out whole.
///
/// The per-kit median is then taken over every written reference state.
pub fn verdict(inputs: &Inputs) -> Result<Verdict> {
    let Inputs { kit, prefix, run, cells, corners, mapping, errors, failures } = *inputs;
    let fail = |message: String| Error::Check(format!("kit {kit}: {message}"));
    let full = |cell: &str| format!("{prefix}{cell}");

    let failure = |corner: &str, cell: &str| failures.get(corner).and_then(|by_cell| by_cell.get(cell)).cloned();

    // errors for every cell at every reference corner where its worker did not fail
    for corner in corners.iter().filter(|corner| corner.reference) {
        for cell in cells.iter().filter(|cell| failure(&corner.name, cell).is_none()) {
            let found = errors.get(&corner.name).and_then(|by_cell| by_cell.get(cell));
            if found.is_none_or(Vec::is_empty) {
                return Err(fail(format!("no compared state of {} at reference corner {}", full(cell), corner.name)));
            }
        }
    }
    let errors_of = |corner: &str, cell: &str| -> &Vec<f64> { &errors[corner][cell] };

    // rules 1 and 2
    let mut status: BTreeMap<(String, String), Status> = BTreeMap::new();
    let mut medians: BTreeMap<String, Vec<CellMedian>> = BTreeMap::new();
    let mut pooled: BTreeMap<String, Option<f64>> = BTreeMap::new();
    let mut whole: BTreeMap<String, String> = BTreeMap::new();
    let mut corner_figure: BTreeMap<String, Figure> = BTreeMap::new();
    for corner in corners.iter().filter(|corner| corner.reference) {
        let mut kept = Vec::new();
        let mut all = Vec::new();
        for cell in cells {
            if let Some(reason) = failure(&corner.name, cell) {
                status.insert((corner.name.clone(), cell.clone()), Status::Failed { reason });
                continue;
            }
            let values = errors_of(&corner.name, cell);
            let cell_median = median(values).unwrap();
            medians.entry(corner.name.clone()).or_default().push(CellMedian { cell: cell.clone(), median: cell_median });
            all.extend_from_slice(values);
            if passes(cell_median) {
                kept.extend_from_slice(values);
                status.insert((corner.name.clone(), cell.clone()), Status::Written);
            } else {
                let missed = Status::Missed { median: cell_median, states: values.len() };
                status.insert((corner.name.clone(), cell.clone()), missed);
            }
        }
        // The pooled median of cells that each pass cannot exceed the bound, so in
        // practice this leaves a corner out only when no cell remains.
        let corner_median = median(&kept);
        let Some(all_median) = median(&all) else {
            whole.insert(corner.name.clone(), "left out: no cell was characterised".to_string());
            corner_figure.insert(corner.name.clone(), Figure::Failed);
            continue;
        };
        pooled.insert(corner.name.clone(), corner_median);
        let reason = match corner_median {
            Some(value) if passes(value) => continue,
            Some(value) => format!(
                "left out: median error {} over the {} states of the cells that pass on their own, over the {} bound",
                percent(value),
                kept.len(),
                percent(BOUND)
            ),
            None => {
                let each: Vec<String> = medians[&corner.name]
                    .iter()
                    .map(|entry| format!("{} {}", entry.cell, percent(entry.median)))
                    .collect();
                format!(
                    "left out: every cell misses the {} bound ({}), median error {} over its {} states",
                    percent(BOUND),
                    each.join(", "),
                    percent(all_median),
                    all.len()
                )
            }
        };
        whole.insert(corner.name.clone(), reason);
        corner_figure.insert(corner.name.clone(), Figure::Corner(corner_median, all_median));
    }

    // rule 3
    for corner in corners.iter().filter(|corner| !corner.reference) {
        let mut needed: Vec<&CornerInfo> = corners
            .iter()
            .filter(|other| other.reference && (other.process == corner.process || other.temp == corner.temp))
            .collect();

        if needed.is_empty() {
            return Err(fail(format!(
                "corner {} shares its process ({}) and its temperature ({} C) with no reference corner, so it cannot be judged",
                corner.name, corner.process, corner.temp
            )));
        }

        // The reference temperatures nearest on each side are needed too, so that a
        // corner between 25 C and 125 C is never written from its 25 C figure alone.
        let references: Vec<&CornerInfo> = corners.iter().filter(|other| other.reference).collect();
        let below = references.iter().map(|other| other.temp).filter(|&temp| temp < corner.temp).reduce(f64::max);
        let above = references.iter().map(|other| other.temp).filter(|&temp| temp > corner.temp).reduce(f64::min);
        for side in [below, above].into_iter().flatten() {
            for nearest in references.iter().filter(|other| other.temp == side) {
                if !needed.iter().any(|other| other.name == nearest.name) {
                    needed.push(nearest);
                }
            }
        }
        for cell in cells {
            if corner.cells.as_ref().is_some_and(|chosen| !chosen.contains(cell)) {
                status.insert((corner.name.clone(), cell.clone()), Status::Absent);
                continue;
            }
            if let Some(reason) = failure(&corner.name, cell) {
                status.insert((corner.name.clone(), cell.clone()), Status::Failed { reason });
                continue;
            }
            let mut missing = Vec::new();
            for reference in &needed {
                if let Some(figure) = corner_figure.get(&reference.name) {
                    missing.push((reference.name.clone(), figure.clone()));
                } else {
                    match &status[&(reference.name.clone(), cell.clone())] {
                        Status::Missed { median, .. } => missing.push((reference.name.clone(), Figure::Cell(*median))),
                        Status::Failed { .. } => missing.push((reference.name.clone(), Figure::Failed)),
                        _ => {}
                    }
                }
            }
            let found = if missing.is_empty() { Status::Written } else { Status::Needs { missing } };
            status.insert((corner.name.clone(), cell.clone()), found);
        }
    }

    // rule 4
    let mut chosen: BTreeMap<String, Chosen> = BTreeMap::new();
    for corner in corners {
        if whole.contains_key(&corner.name) {
            continue;
        }
        let status_of = |cell: &str| status.get(&(corner.name.clone(), cell.to_string()));
        let found = mapping.choose(&|cell| status_of(cell) == Some(&Status::Written));
        let lacking: Vec<String> = mapping
            .roles()
            .iter()
            .zip(found.roles())
            .filter(|((role, _), (_, cell))| cell.is_none() && *role != FLIP_FLOP)
            .map(|((role, cells), _)| {
                let each: Vec<String> = cells
                    .iter()
                    .map(|cell| match status_of(cell) {
                        Some(found) => format!("{}, {}", full(cell), found.short()),
                        None => format!("{}, not characterised", full(cell)),
                    })
                    .collect();
                format!("no {role} ({})", each.join("; "))
            })
            .collect();
        if lacking.is_empty() {
            chosen.insert(corner.name.clone(), found);
        } else {
            let reason = format!("left out: its written cells cannot map a design, {}", lacking.join(", "));
            whole.insert(corner.name.clone(), reason);
        }
    }

    // corners and pending rows
    let mut verdicts = Vec::new();
    let mut pending = Vec::new();
    let mut written_errors = Vec::new();
    for corner in corners {
        let left_out = whole.get(&corner.name).map(|reason| format!("{reason} ({run})"));
        let mut written = Vec::new();
        match &left_out {
            Some(reason) => pending.push(PendingRow {
                row: format!("{kit}:liberty:{}/present", corner.name),
                reason: reason.clone(),
            }),
            None => {
                for cell in cells {
                    let reason = match &status[&(corner.name.clone(), cell.clone())] {
                        Status::Written => {
                            written.push(cell.clone());
                            if corner.reference {
                                written_errors.extend_from_slice(errors_of(&corner.name, cell));
                            }
                            continue;
                        }
                        Status::Missed { median, states } => format!(
                            "left out: median error {} over its {states} states, over the {} bound",
                            percent(*median),
                            percent(BOUND)
                        ),
                        Status::Absent => continue,
                        Status::Failed { reason } => format!("left out: not characterised, {reason}"),
                        Status::Needs { missing } => {
                            let parts: Vec<String> = missing
                                .iter()
                                .map(|(reference, figure)| format!("{reference} ({})", figure.describe()))
                                .collect();
                            let noun = if parts.len() == 1 { "corner" } else { "corners" };
                            format!(
                                "left out: not written at reference {noun} {}, which this corner needs for its process, its temperature or the nearest temperature",
                                series(&parts)
                            )
                        }
                    };
                    pending.push(PendingRow {
                        row: format!("{kit}:liberty:{}/{}/present", full(cell), corner.name),
                        reason: format!("{reason} ({run})"),
                    });
                }
            }
        }
        verdicts.push(CornerVerdict {
            name: corner.name.clone(),
            reference: corner.reference,
            written,
            medians: medians.remove(&corner.name).unwrap_or_default(),
            pooled_median: pooled.get(&corner.name).copied().flatten(),
            mapping: left_out.is_none().then(|| chosen.remove(&corner.name)).flatten(),
            left_out,
        });
    }

    // per-kit figure
    let kit_median = median(&written_errors);
    let statement = kit_median.is_none().then(|| {
        let out: Vec<String> = corners
            .iter()
            .filter(|corner| corner.reference)
            .map(|corner| corner.name.clone())
            .collect();
        let verb = if out.len() == 1 { "is" } else { "are" };
        format!("no per-kit figure, because the kit has no written reference state ({} {verb} left out)", series(&out))
    });
    Ok(Verdict {
        kit: kit.to_string(),
        run: run.to_string(),
        bound: BOUND,
        corners: verdicts,
        kit_median,
        kit_states: written_errors.len(),
        statement,
        pass: kit_median.is_none_or(passes),
        pending,
    })
}

// ---- tests ----------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const KIT: &str = "sky130_fd_sc_hd";
    const PREFIX: &str = "sky130_fd_sc_hd__";
    const RUN: &str = "foldleak 0.1.0 compare, ngspice-45";
    const CELLS: [&str; 4] = ["nand4_1", "buf_8", "inv_1", "nand2_1"];

    fn corners() -> Vec<CornerInfo> {
        let rows = [
            ("tt_n40C_1v80", "tt", -40.0, false),
            ("tt_025C_1v80", "tt", 25.0, true),
            ("tt_100C_1v80", "tt", 100.0, true),
            ("tt_125C_1v80", "tt", 125.0, false),
            ("tt_150C_1v80", "tt", 150.0, false),
            ("ss_n40C_1v60", "ss", -40.0, true),
            ("ff_n40C_1v95", "ff", -40.0, true),
        ];
        rows.iter()
            .map(|&(name, process, temp, reference)| CornerInfo {
                name: name.to_string(),
                process: process.to_string(),
                temp,
                reference,
                cells: None,
            })
            .collect()
    }

    fn mapping() -> Mapping {
        let one = |cell: &str| vec![cell.to_string()];
        Mapping { inverter: one("inv_1"), buffer: one("buf_8"), gate: one("nand2_1"), flip_flop: Vec::new() }
    }

    fn cells() -> Vec<String> {
        CELLS.iter().map(|cell| cell.to_string()).collect()
    }

    /// The same errors for every cell at every reference corner, then `changes` on top.
    fn errors(base: &[f64], changes: &[(&str, &str, &[f64])]) -> Errors {
        let mut errors = Errors::new();
        for corner in corners().iter().filter(|corner| corner.reference) {
            for cell in CELLS {
                errors.entry(corner.name.clone()).or_default().insert(cell.to_string(), base.to_vec());
            }
        }
        for (corner, cell, values) in changes {
            errors.get_mut(*corner).unwrap().insert(cell.to_string(), values.to_vec());
        }
        errors
    }

    fn judge(errors: &Errors) -> Result<Verdict> {
        judge_failed(errors, &Failures::new())
    }

    fn judge_failed(errors: &Errors, failures: &Failures) -> Result<Verdict> {
        let (cells, corners, mapping) = (cells(), corners(), mapping());
        verdict(&Inputs {
            kit: KIT,
            prefix: PREFIX,
            run: RUN,
            cells: &cells,
            corners: &corners,
            mapping: &mapping,
            errors,
            failures,
        })
    }

    #[test]
    fn failed_worker_leaves_its_cell_out_with_the_reason() {
        // nand4_1's worker failed at ss_n40C_1v60, a reference corner, and at tt_150C_1v80
        let mut failures = Failures::new();
        failures.entry("ss_n40C_1v60".to_string()).or_default().insert("nand4_1".to_string(), "gmin stepping on stdout".to_string());
        failures.entry("tt_150C_1v80".to_string()).or_default().insert("inv_1".to_string(), "a timestep too small".to_string());
        let mut measured = errors(&[0.1], &[]);
        measured.get_mut("ss_n40C_1v60").unwrap().remove("nand4_1");
        let found = judge_failed(&measured, &failures).unwrap();

        assert_eq!(corner(&found, "ss_n40C_1v60").written, ["buf_8", "inv_1", "nand2_1"]);
        let row = "sky130_fd_sc_hd:liberty:sky130_fd_sc_hd__nand4_1/ss_n40C_1v60/present";
        assert!(reason(&found, row).starts_with("left out: not characterised, gmin stepping on stdout"), "found: {}", reason(&found, row));
        // tt_n40C_1v80 shares -40 C with ss_n40C_1v60, so it needs the failed cell there
        let row = "sky130_fd_sc_hd:liberty:sky130_fd_sc_hd__nand4_1/tt_n40C_1v80/present";
        assert!(reason(&found, row).contains("ss_n40C_1v60 (not characterised)"), "found: {}", reason(&found, row));
        // inv_1 failed at tt_150C_1v80 alone, which leaves the corner without an inverter
        let row = "sky130_fd_sc_hd:liberty:tt_150C_1v80/present";
        assert!(reason(&found, row).contains("no inverter (sky130_fd_sc_hd__inv_1, not characterised at this corner)"), "found: {}", reason(&found, row));
        assert_eq!(corner(&found, "tt_125C_1v80").written, CELLS);
        // the medians leave the failed cell out: 3 cells of 1 state at 4 corners, less one
        assert_eq!(found.kit_states, 15);

        // every cell failed at a reference corner leaves it out with no figure
        let mut all = Failures::new();
        for cell in CELLS {
            all.entry("ff_n40C_1v95".to_string()).or_default().insert(cell.to_string(), "no model".to_string());
        }
        let found = judge_failed(&errors(&[0.1], &[]), &all).unwrap();
        assert_eq!(reason(&found, "sky130_fd_sc_hd:liberty:ff_n40C_1v95/present"), format!("left out: no cell was characterised ({RUN})"));
    }

    fn corner<'a>(verdict: &'a Verdict, name: &str) -> &'a CornerVerdict {
        verdict.corners.iter().find(|corner| corner.name == name).unwrap()
    }

    fn rows(verdict: &Verdict) -> Vec<&str> {
        verdict.pending.iter().map(|row| row.row.as_str()).collect()
    }

    fn reason<'a>(verdict: &'a Verdict, row: &str) -> &'a str {
        &verdict.pending.iter().find(|found| found.row == row).unwrap().reason
    }

    #[test]
    fn cell_passing_at_25_c_and_missing_at_100_c() {
        // nand4_1 at tt_100C_1v80: median of 0.3, 0.7, 0.9 and 1.2 is 0.8
        for hot in [[0.3, 0.7, 0.9, 1.2], [1.2, 0.9, 0.7, 0.3]] {
            let found = judge(&errors(&[0.05, 0.2, 0.1], &[("tt_100C_1v80", "nand4_1", &hot)])).unwrap();

            assert_eq!(corner(&found, "tt_025C_1v80").written, CELLS);
            for name in ["tt_100C_1v80", "tt_125C_1v80", "tt_150C_1v80", "tt_n40C_1v80"] {
                assert_eq!(corner(&found, name).written, ["buf_8", "inv_1", "nand2_1"], "corner {name}");
                assert_eq!(corner(&found, name).left_out, None, "corner {name}");
            }
            assert_eq!(corner(&found, "ss_n40C_1v60").written, CELLS);

            let expected = [
                "sky130_fd_sc_hd:liberty:sky130_fd_sc_hd__nand4_1/tt_n40C_1v80/present",
                "sky130_fd_sc_hd:liberty:sky130_fd_sc_hd__nand4_1/tt_100C_1v80/present",
                "sky130_fd_sc_hd:liberty:sky130_fd_sc_hd__nand4_1/tt_125C_1v80/present",
                "sky130_fd_sc_hd:liberty:sky130_fd_sc_hd__nand4_1/tt_150C_1v80/present",
            ];
            assert_eq!(rows(&found), expected);
            assert_eq!(
                reason(&found, expected[1]),
                "left out: median error 80.0 % over its 4 states, over the 50.0 % bound (foldleak 0.1.0 compare, ngspice-45)"
            );
            assert_eq!(
                reason(&found, expected[2]),
                "left out: not written at reference corner tt_100C_1v80 (median error 80.0 %), which this corner needs for its process, its temperature or the nearest temperature (foldleak 0.1.0 compare, ngspice-45)"
            );

            let medians: Vec<f64> = corner(&found, "tt_100C_1v80").medians.iter().map(|m| m.median).collect();
            assert!((medians[0] - 0.8).abs() < 1e-12 && (medians[1] - 0.1).abs() < 1e-12, "medians found {medians:?}");
            let pooled = corner(&found, "tt_100C_1v80").pooled_median.unwrap();
            assert!((pooled - 0.1).abs() < 1e-12, "pooled median found {pooled}, expected 0.1 without nand4_1");

            // 15 written reference cells of 3 states each, a third at each of 0.05, 0.1 and 0.2
            assert_eq!(found.kit_states, 45);
            assert!((found.kit_median.unwrap() - 0.1).abs() < 1e-12, "kit median found {:?}", found.kit_median);
            assert!(found.pass && found.statement.is_none());
        }
    }

    #[test]
    fn cell_just_past_the_bound_is_left_out() {
        let found = judge(&errors(&[0.1], &[("ss_n40C_1v60", "inv_1", &[0.5])])).unwrap();
        assert_eq!(corner(&found, "ss_n40C_1v60").written, CELLS, "exactly 50 % left a cell out");

        let found = judge(&errors(&[0.1], &[("ss_n40C_1v60", "nand4_1", &[0.500_001])])).unwrap();
        assert_eq!(corner(&found, "ss_n40C_1v60").written, ["buf_8", "inv_1", "nand2_1"]);

        // tt_n40C_1v80 shares -40 C with ss_n40C_1v60, tt_125C_1v80 shares nothing with it
        assert_eq!(corner(&found, "tt_n40C_1v80").written, ["buf_8", "inv_1", "nand2_1"]);
        assert_eq!(corner(&found, "tt_125C_1v80").written, CELLS);
    }

    #[test]
    fn library_left_without_a_buffer_is_left_out_whole() {
        let found = judge(&errors(&[0.1, 0.2], &[("tt_025C_1v80", "buf_8", &[0.9, 0.7])])).unwrap();

        let expected = [
            "sky130_fd_sc_hd:liberty:tt_n40C_1v80/present",
            "sky130_fd_sc_hd:liberty:tt_025C_1v80/present",
            "sky130_fd_sc_hd:liberty:tt_125C_1v80/present",
            "sky130_fd_sc_hd:liberty:tt_150C_1v80/present",
        ];
        assert_eq!(rows(&found), expected, "a whole corner's cells were listed one by one, or a row is missing");
        assert_eq!(
            reason(&found, expected[1]),
            "left out: its written cells cannot map a design, no buffer (sky130_fd_sc_hd__buf_8, median error 80.0 %) (foldleak 0.1.0 compare, ngspice-45)"
        );
        assert!(
            reason(&found, expected[2]).contains("no buffer (sky130_fd_sc_hd__buf_8, not written at tt_025C_1v80: median error 80.0 %)"),
            "found: {}",
            reason(&found, expected[2])
        );
        for name in ["tt_n40C_1v80", "tt_025C_1v80", "tt_125C_1v80", "tt_150C_1v80"] {
            assert!(corner(&found, name).written.is_empty(), "left-out corner {name} writes cells");
        }
        for name in ["tt_100C_1v80", "ss_n40C_1v60", "ff_n40C_1v95"] {
            assert_eq!(corner(&found, name).written, CELLS, "corner {name}");
        }

        // the cells that passed at tt_025C_1v80 are not counted in the kit figure
        assert_eq!(found.kit_states, 24);
    }

    #[test]
    fn kit_with_every_reference_corner_left_out() {
        let found = judge(&errors(&[0.7, 1.9, 0.6], &[("tt_100C_1v80", "inv_1", &[0.4, 0.45, 0.9])])).unwrap();

        assert_eq!(found.kit_median, None, "a kit figure was given");
        assert_eq!(found.kit_states, 0);
        assert!(found.pass, "no written state misses, so the verdict must not fail");
        assert_eq!(
            found.statement.as_deref(),
            Some("no per-kit figure, because the kit has no written reference state (tt_025C_1v80, tt_100C_1v80, ss_n40C_1v60 and ff_n40C_1v95 are left out)")
        );
        let expected: Vec<String> = corners().iter().map(|c| format!("sky130_fd_sc_hd:liberty:{}/present", c.name)).collect();
        assert_eq!(rows(&found), expected);
        assert!(
            reason(&found, "sky130_fd_sc_hd:liberty:tt_025C_1v80/present").starts_with(
                "left out: every cell misses the 50.0 % bound (nand4_1 70.0 %, buf_8 70.0 %, inv_1 70.0 %, nand2_1 70.0 %), median error 70.0 % over its 12 states"
            ),
            "found: {}",
            reason(&found, "sky130_fd_sc_hd:liberty:tt_025C_1v80/present")
        );
        // inv_1 passes alone at tt_100C_1v80, but the corner cannot map a design
        assert!(
            reason(&found, "sky130_fd_sc_hd:liberty:tt_100C_1v80/present")
                .starts_with("left out: its written cells cannot map a design, no buffer"),
            "found: {}",
            reason(&found, "sky130_fd_sc_hd:liberty:tt_100C_1v80/present")
        );
        assert!(corners().iter().all(|c| corner(&found, &c.name).written.is_empty()));
    }

    #[test]
    fn cell_that_cells_leaves_out_is_absent_and_not_pending() {
        let mut corners = corners();
        let only = |cells: &[&str]| Some(cells.iter().map(|c| c.to_string()).collect::<Vec<String>>());
        corners.push(CornerInfo { name: "tt_085C_1v80".to_string(), process: "tt".to_string(), temp: 85.0, reference: false, cells: only(&["nand4_1", "buf_8", "inv_1", "nand2_1"]) });
        corners.push(CornerInfo { name: "tt_090C_1v80".to_string(), process: "tt".to_string(), temp: 90.0, reference: false, cells: only(&["nand4_1", "buf_8", "nand2_1"]) });
        let (cells, mapping, errors) = (cells(), mapping(), errors(&[0.1], &[]));
        let inputs = Inputs { kit: KIT, prefix: PREFIX, run: RUN, cells: &cells, corners: &corners, mapping: &mapping, errors: &errors, failures: &Failures::new() };
        let found = verdict(&inputs).unwrap();

        assert_eq!(corner(&found, "tt_085C_1v80").written, CELLS);
        assert!(corner(&found, "tt_090C_1v80").written.is_empty());
        assert_eq!(rows(&found), ["sky130_fd_sc_hd:liberty:tt_090C_1v80/present"]);
        assert_eq!(
            reason(&found, "sky130_fd_sc_hd:liberty:tt_090C_1v80/present"),
            "left out: its written cells cannot map a design, no inverter (sky130_fd_sc_hd__inv_1, not characterised at this corner, because CELLS leaves it out) (foldleak 0.1.0 compare, ngspice-45)"
        );
    }

    /// sg13g2's reference corners and an added typical corner at `temp`.
    fn judge_sg13g2(temp: f64, errors_of: &dyn Fn(&str, &str) -> Vec<f64>) -> Verdict {
        let rows = [
            ("typ_1p20V_25C", "tt", 25.0, true),
            ("slow_1p08V_125C", "ss", 125.0, true),
            ("fast_1p32V_m40C", "ff", -40.0, true),
            ("typ_1p20V_added", "tt", temp, false),
        ];
        let corners: Vec<CornerInfo> = rows
            .iter()
            .map(|&(name, process, temp, reference)| CornerInfo { name: name.to_string(), process: process.to_string(), temp, reference, cells: None })
            .collect();
        let mut errors = Errors::new();
        for corner in corners.iter().filter(|corner| corner.reference) {
            for cell in CELLS {
                errors.entry(corner.name.clone()).or_default().insert(cell.to_string(), errors_of(&corner.name, cell));
            }
        }
        let (cells, mapping) = (cells(), mapping());
        let inputs = Inputs { kit: "sg13g2_stdcell", prefix: "sg13g2_", run: RUN, cells: &cells, corners: &corners, mapping: &mapping, errors: &errors, failures: &Failures::new() };
        verdict(&inputs).unwrap()
    }

    #[test]
    fn interior_corner_needs_the_reference_temperature_on_each_side() {
        // nand4_1 misses at one neighbour of 120 C and passes at the other, in both orders
        for (missed, passed) in [("slow_1p08V_125C", "typ_1p20V_25C"), ("typ_1p20V_25C", "slow_1p08V_125C")] {
            let found = judge_sg13g2(120.0, &|corner, cell| if corner == missed && cell == "nand4_1" { vec![1.2] } else { vec![0.05] });
            assert_eq!(corner(&found, "typ_1p20V_added").written, ["buf_8", "inv_1", "nand2_1"], "nand4_1 missing at {missed}");
            assert_eq!(corner(&found, passed).written, CELLS);
            let row = "sg13g2_stdcell:liberty:sg13g2_nand4_1/typ_1p20V_added/present";
            assert!(reason(&found, row).contains(&format!("not written at reference corner {missed} (median error 120.0 %)")), "found: {}", reason(&found, row));
        }

        // 0 C lies between fast_1p32V_m40C and typ_1p20V_25C; the slow 125 C corner is no neighbour
        let found = judge_sg13g2(0.0, &|corner, cell| if corner == "fast_1p32V_m40C" && cell == "inv_1" { vec![0.9] } else { vec![0.05] });
        assert_eq!(corner(&found, "typ_1p20V_added").left_out.as_deref().map(|r| r.contains("no inverter")), Some(true));
        let found = judge_sg13g2(0.0, &|corner, cell| if corner == "slow_1p08V_125C" && cell == "nand4_1" { vec![0.9] } else { vec![0.05] });
        assert_eq!(corner(&found, "typ_1p20V_added").written, CELLS, "a corner at 0 C needed the 125 C reference");

        // beyond the range only the nearer side counts: 150 C needs slow_1p08V_125C, not fast_1p32V_m40C
        let found = judge_sg13g2(150.0, &|corner, cell| if corner == "fast_1p32V_m40C" && cell == "nand4_1" { vec![0.9] } else { vec![0.05] });
        assert_eq!(corner(&found, "typ_1p20V_added").written, CELLS);
        let found = judge_sg13g2(150.0, &|corner, cell| if corner == "slow_1p08V_125C" && cell == "nand4_1" { vec![0.9] } else { vec![0.05] });
        assert_eq!(corner(&found, "typ_1p20V_added").written, ["buf_8", "inv_1", "nand2_1"]);
    }

    #[test]
    fn unshipped_corner_without_a_reference_corner_fails() {
        let mut corners = corners();
        corners.push(CornerInfo { name: "hh_077C_1v70".to_string(), process: "hh".to_string(), temp: 77.0, reference: false, cells: None });
        let (cells, mapping, errors) = (cells(), mapping(), errors(&[0.1], &[]));
        let inputs = Inputs { kit: KIT, prefix: PREFIX, run: RUN, cells: &cells, corners: &corners, mapping: &mapping, errors: &errors, failures: &Failures::new() };
        let err = verdict(&inputs).unwrap_err().to_string();
        assert!(err.contains("hh_077C_1v70") && err.contains("no reference corner"), "found: {err}");
    }

    #[test]
    fn missing_measurement_fails() {
        let mut errors = errors(&[0.1], &[]);
        errors.get_mut("ff_n40C_1v95").unwrap().insert("nand2_1".to_string(), Vec::new());
        let err = judge(&errors).unwrap_err().to_string();
        assert!(err.contains("sky130_fd_sc_hd__nand2_1") && err.contains("ff_n40C_1v95"), "found: {err}");
    }

    #[test]
    fn pending_line_is_row_then_reason() {
        let row = PendingRow { row: "k:liberty:c/present".to_string(), reason: "left out".to_string() };
        assert_eq!(row.line(), "k:liberty:c/present   left out");
    }
}
