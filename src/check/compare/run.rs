// ---------------------------------------------------------------------------
// check/compare/run.rs : foldleak compare over a kit's reference corners
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use super::matching::{compared_states, match_cell, CellMatch};
use super::stats::{histogram, median, BOUND};
use super::verdict::{verdict, CornerInfo, Errors, Failures, Inputs, Verdict};
use crate::error::{io, Error, Result};
use crate::kit::kit::Kit;
use crate::liberty::read::read;
use crate::worker::cache::write_atomic;
use crate::worker::results::{failure_path, Results};

#[derive(Debug, Clone)]
pub struct Comparison {
    pub kit: String,
    pub run: String,
    /// The kit's missing cells, in one sentence.
    pub missing: String,
    /// The kit's Liberty of each reference corner, in kit.toml order.
    pub tables: Vec<(String, PathBuf)>,
    /// Every cell at every reference corner, corners in kit.toml order, then cells.
    pub matches: Vec<CellMatch>,
    pub verdict: Verdict,
    /// Corners added from TEMPS, which are judged by the same rules and never signed off.
    pub added: Vec<String>,
}

pub fn results_path(root: &Path, kit: &str, corner: &str, cell: &str) -> PathBuf {
    root.join("build/run").join(kit).join(corner).join(cell).join("results.json")
}

/// `build/compare/KIT.json`, the verdict that make reads:
///
///   kit, run        kit name; "foldleak VERSION compare, ngspice-N"
///   bound           largest median error that passes (0.5)
///   pass            false only when the per-kit median misses
///   kit_median      median error over every written reference state, or null
///   kit_states      number of written reference states
///   statement       null, or the sentence given in place of a null kit_median
///   corners[]       name, reference, written (kit.toml cell names, possibly
///                   empty), medians[] {cell, median} at a reference corner,
///                   pooled_median (or null), left_out (reason, or null)
///   pending[]       row ("KIT:liberty:CORNER/present" or
///                   "KIT:liberty:FULLCELL/CORNER/present") and reason
pub fn verdict_path(build: &Path, kit: &str) -> PathBuf {
    build.join("compare").join(format!("{kit}.json"))
}

pub fn report_path(build: &Path, kit: &str) -> PathBuf {
    build.join("reports").join(format!("compare_{kit}.txt"))
}

// ===========================================================================
// Reading and matching
// ===========================================================================

fn read_results(path: &Path, kit: &Kit, corner: &str, cell: &str) -> Result<Results> {
    let text = fs::read_to_string(path).map_err(io(path))?;
    let results: Results =
        serde_json::from_str(&text).map_err(|e| Error::Check(format!("{}: not a results record: {e}", path.display())))?;
    let limits = kit.corner(corner)?;
    let expected = (kit.name.as_str(), corner, kit.full_name(cell), limits.process.as_str(), limits.vdd, limits.temp);
    let found = (
        results.kit.as_str(),
        results.corner.as_str(),
        results.cell.clone(),
        results.process.as_str(),
        results.vdd_v,
        results.temp_c,
    );
    if found != expected {
        return Err(Error::Check(format!(
            "{} holds kit, corner, cell, process, vdd and temp {found:?}, expected {expected:?}",
            path.display()
        )));
    }
    Ok(results)
}

/// Version of the characteriser and ngspice release of one record.
fn run_of(path: &Path, results: &Results) -> Result<(String, String)> {
    let version = match results.generator.split_whitespace().collect::<Vec<_>>().as_slice() {
        ["foldleak", version, ..] => version.to_string(),
        _ => return Err(Error::Check(format!("{}: generator '{}' names no foldleak version", path.display(), results.generator))),
    };
    let release = results
        .ngspice
        .split_whitespace()
        .find(|word| word.starts_with("ngspice-"))
        .ok_or_else(|| Error::Check(format!("{}: no ngspice release in its ngspice text", path.display())))?;
    Ok((version, release.to_string()))
}

/// Reads every cell of the kit at every reference corner from `root/build/run`,
/// matches it with the kit's own table of that corner and judges the whole.
pub fn run(root: &Path, kit_name: &str) -> Result<Comparison> {
    let kit = Kit::load(root, kit_name)?;
    if kit.reference.is_empty() {
        return Err(Error::Kit(format!("kit {} lists no reference corner", kit.name)));
    }

    // workers that failed, at every corner
    let mut failures = Failures::new();
    for corner in &kit.corners {
        for cell in kit.cells_at(corner) {
            let path = failure_path(root, &kit.name, &corner.name, cell);
            if path.exists() {
                let text = fs::read_to_string(&path).map_err(io(&path))?;
                let reason = text.lines().next().unwrap_or("no reason given").trim().to_string();
                failures.entry(corner.name.clone()).or_default().insert(cell.clone(), reason);
            }
        }
    }

    // A cell that CELLS chose and that the kit's table cannot judge is left out with
    // the reason; on the signed-off list it fails the comparison.
    let mut tables = Vec::new();
    let mut matches = Vec::new();
    let mut errors = Errors::new();
    let mut runs = BTreeSet::new();
    for corner in &kit.reference {
        let table = kit.table_for(corner);
        let library = read(&table)
            .map_err(|e| Error::Check(format!("kit {} corner {corner}: kit Liberty {}: {e}", kit.name, table.display())))?;
        for cell in &kit.cells {
            if failures.get(corner).is_some_and(|failed| failed.contains_key(cell)) {
                continue;
            }
            let full = kit.full_name(cell);
            let judged = || -> Result<(CellMatch, (String, String))> {
                let kit_cell = library.cell(&full).ok_or_else(|| {
                    Error::Check(format!("kit {} corner {corner}: kit Liberty {} has no cell {full}", kit.name, table.display()))
                })?;
                let path = results_path(root, &kit.name, corner, cell);
                let results = read_results(&path, &kit, corner, cell)?;
                let run = run_of(&path, &results)?;
                let matched = compared_states(kit_cell, corner, &results)
                    .and_then(|ours| match_cell(kit_cell, library.units.leakage_power_w, corner, &ours))
                    .map_err(|e| Error::Check(format!("kit {}: {e}", kit.name)))?;
                Ok((matched, run))
            };
            match judged() {
                Ok((matched, run)) => {
                    runs.insert(run);
                    errors.entry(corner.clone()).or_default().insert(cell.clone(), matched.errors());
                    matches.push(matched);
                }
                Err(error) if kit.chosen => {
                    failures.entry(corner.clone()).or_default().insert(cell.clone(), format!("the kit comparison cannot judge it: {error}"));
                }
                Err(error) => return Err(error),
            }
        }
        tables.push((corner.clone(), table));
    }

    // one run across the records
    let run = match runs.iter().collect::<Vec<_>>().as_slice() {
        [(version, release)] => format!("foldleak {version} compare, {release}"),
        several => return Err(Error::Check(format!("records of kit {} come from several runs: {several:?}", kit.name))),
    };

    let corners: Vec<CornerInfo> = kit
        .corners
        .iter()
        .map(|corner| CornerInfo {
            name: corner.name.clone(),
            process: corner.process.clone(),
            temp: corner.temp,
            reference: kit.is_reference(&corner.name),
            cells: (corner.extra && kit.selected != kit.cells).then(|| kit.selected.clone()),
        })
        .collect();
    let verdict = verdict(&Inputs {
        kit: &kit.name,
        prefix: &kit.prefix,
        run: &run,
        cells: &kit.cells,
        corners: &corners,
        mapping: &kit.mapping,
        errors: &errors,
        failures: &failures,
    })?;
    let added = kit.corners.iter().filter(|corner| corner.extra).map(|corner| corner.name.clone()).collect();
    Ok(Comparison { missing: kit.missing_text(), kit: kit.name, run, tables, matches, verdict, added })
}

// ===========================================================================
// Report
// ===========================================================================

fn percent(value: f64) -> String {
    format!("{:.1} %", value * 100.0)
}

fn or_dash(value: Option<f64>) -> String {
    value.map_or_else(|| "-".to_string(), percent)
}

pub fn report_text(comparison: &Comparison) -> String {
    let verdict = &comparison.verdict;
    let references: Vec<&str> = comparison.tables.iter().map(|(corner, _)| corner.as_str()).collect();
    let mut text = String::new();

    // header
    writeln!(text, "foldleak compare report").unwrap();
    writeln!(text).unwrap();
    writeln!(text, "kit        {}", comparison.kit).unwrap();
    writeln!(text, "run        {}", comparison.run).unwrap();
    writeln!(text, "missing    {}", comparison.missing).unwrap();
    for (index, (corner, table)) in comparison.tables.iter().enumerate() {
        let label = if index == 0 { "tables" } else { "" };
        writeln!(text, "{label:<10} {corner:<16} {}", table.display()).unwrap();
    }
    writeln!(
        text,
        "bound      median of |ours - kit| / kit at most {} per cell and reference corner, per reference corner over its written cells, per kit over its written reference states",
        percent(BOUND)
    )
    .unwrap();
    match (verdict.kit_median, &verdict.statement) {
        (Some(value), _) => writeln!(
            text,
            "result     {}, kit median error {} over {} written reference states",
            if verdict.pass { "pass" } else { "FAIL" },
            percent(value),
            verdict.kit_states
        )
        .unwrap(),
        (None, Some(statement)) => writeln!(text, "result     {statement}").unwrap(),
        (None, None) => writeln!(text, "result     no per-kit figure").unwrap(),
    }

    // 1. matching
    writeln!(text).unwrap();
    writeln!(text, "1. Matching").unwrap();
    writeln!(text).unwrap();
    let cell_width = comparison.matches.iter().map(|m| m.cell.len()).max().unwrap_or(4).max(4);
    writeln!(
        text,
        "{:<16} {:<cell_width$} {:>10} {:>8} {:>14} {:>16}",
        "corner", "cell", "kit states", "summed", "without when", "ours unmatched"
    )
    .unwrap();
    for found in &comparison.matches {
        writeln!(
            text,
            "{:<16} {:<cell_width$} {:>10} {:>8} {:>14} {:>16}",
            found.corner,
            found.cell,
            found.pairs.len(),
            found.summed,
            found.without_when,
            found.ours_unmatched
        )
        .unwrap();
    }
    let summed: usize = comparison.matches.iter().map(|m| m.summed).sum();
    let without: usize = comparison.matches.iter().map(|m| m.without_when).sum();
    writeln!(text).unwrap();
    writeln!(text, "States are matched on logic values, not on text.").unwrap();
    writeln!(text, "Kit states written as several groups on different related_pg_pin, summed: {summed}").unwrap();
    writeln!(text, "Kit groups without a when, which are not states: {without}").unwrap();

    // 2. per-cell medians
    writeln!(text).unwrap();
    writeln!(text, "2. Median error per cell at each reference corner (median ours / kit)").unwrap();
    writeln!(text).unwrap();
    let short_width = comparison.matches.iter().map(|m| m.cell.len()).max().unwrap_or(4).max(27);
    write!(text, "{:<short_width$}", "cell").unwrap();
    for corner in &references {
        write!(text, " {corner:>18}").unwrap();
    }
    writeln!(text).unwrap();
    let cells: Vec<&str> = {
        let mut seen = Vec::new();
        for found in &comparison.matches {
            if !seen.contains(&found.cell.as_str()) {
                seen.push(found.cell.as_str());
            }
        }
        seen
    };
    for cell in &cells {
        write!(text, "{cell:<short_width$}").unwrap();
        for corner in &references {
            // a cell whose worker failed at this corner has no match there
            let figure = match comparison.matches.iter().find(|m| m.cell == *cell && m.corner == *corner) {
                Some(found) => {
                    let ratios: Vec<f64> = found.pairs.iter().map(|pair| pair.ratio).collect();
                    format!("{} ({:.3})", or_dash(median(&found.errors())), median(&ratios).unwrap_or(f64::NAN))
                }
                None => "failed".to_string(),
            };
            write!(text, " {figure:>18}").unwrap();
        }
        writeln!(text).unwrap();
    }
    write!(text, "{:<short_width$}", "pooled, cells passing alone").unwrap();
    for corner in &references {
        let found = verdict.corners.iter().find(|c| c.name == *corner).unwrap();
        write!(text, " {:>18}", or_dash(found.pooled_median)).unwrap();
    }
    writeln!(text).unwrap();
    write!(text, "{:<short_width$}", "pooled, written cells").unwrap();
    for corner in &references {
        let found = verdict.corners.iter().find(|c| c.name == *corner).unwrap();
        let pooled = if found.written.is_empty() { "-".to_string() } else { or_dash(found.pooled_median) };
        write!(text, " {pooled:>18}").unwrap();
    }
    writeln!(text).unwrap();
    write!(text, "{:<short_width$}", "pooled, every cell").unwrap();
    for corner in &references {
        let all: Vec<f64> =
            comparison.matches.iter().filter(|m| m.corner == *corner).flat_map(|m| m.errors()).collect();
        write!(text, " {:>18}", or_dash(median(&all))).unwrap();
    }
    writeln!(text).unwrap();

    // 3. corners
    writeln!(text).unwrap();
    writeln!(text, "3. Corners").unwrap();
    writeln!(text).unwrap();
    writeln!(text, "{:<16} {:<10} written cells", "corner", "reference").unwrap();
    for corner in &verdict.corners {
        let written = if corner.written.is_empty() { "none".to_string() } else { corner.written.join(" ") };
        writeln!(text, "{:<16} {:<10} {written}", corner.name, if corner.reference { "yes" } else { "no" }).unwrap();
    }
    writeln!(text).unwrap();
    writeln!(text, "Mapping cells of each written corner, the smallest drive written of each function:").unwrap();
    for corner in &verdict.corners {
        if let Some(chosen) = &corner.mapping {
            writeln!(text, "{:<16} {}", corner.name, chosen.text()).unwrap();
        }
    }
    if let Some(statement) = &verdict.statement {
        writeln!(text).unwrap();
        writeln!(text, "Note: {statement}.").unwrap();
    }
    if !comparison.added.is_empty() {
        writeln!(text).unwrap();
        writeln!(
            text,
            "Added from TEMPS and judged by the same rules, oracle-checked where written, never signed off: {}.",
            comparison.added.join(", ")
        )
        .unwrap();
    }

    // 4. histogram
    let ratios: Vec<f64> = comparison.matches.iter().flat_map(|m| m.pairs.iter().map(|pair| pair.ratio)).collect();
    writeln!(text).unwrap();
    writeln!(
        text,
        "4. Histogram of log10(ours / kit) over every compared state at every reference corner, written or not ({} states)",
        ratios.len()
    )
    .unwrap();
    writeln!(text).unwrap();
    writeln!(text, "{:<14}  {:>4}", "log10 range", "n").unwrap();
    for row in histogram(&ratios).rows() {
        writeln!(text, "{row}").unwrap();
    }

    // 5. left out
    writeln!(text).unwrap();
    writeln!(text, "5. Left out").unwrap();
    writeln!(text).unwrap();
    if verdict.pending.is_empty() {
        writeln!(text, "none").unwrap();
    }
    for row in &verdict.pending {
        writeln!(text, "{}", row.line()).unwrap();
    }
    text
}

/// Writes the verdict and the report under `build`.
pub fn write(build: &Path, comparison: &Comparison) -> Result<(PathBuf, PathBuf)> {
    let json_path = verdict_path(build, &comparison.kit);
    let text_path = report_path(build, &comparison.kit);
    for path in [&json_path, &text_path] {
        let folder = path.parent().unwrap();
        fs::create_dir_all(folder).map_err(io(folder))?;
    }
    let json = serde_json::to_string_pretty(&comparison.verdict)
        .map_err(|e| Error::Check(format!("verdict of kit {}: {e}", comparison.kit)))?;
    write_atomic(&json_path, &format!("{json}\n"))?;
    write_atomic(&text_path, &report_text(comparison))?;
    Ok((json_path, text_path))
}

// ---- tests ----------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::compare::assign::{assignment, Assignment};
    use crate::liberty::read::Library;
    use crate::logic::{combinational, State};
    use crate::worker::results::{Resolve, StateResult};
    use crate::worker::tristate;

    const KIT: &str = "sg13g2_stdcell";

    fn repo() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    /// A project root of one test, removed when dropped. `tables` replaces the
    /// kit's tables line, or the kit folder is linked as it is.
    fn scratch(tables: Option<&str>) -> tempfile::TempDir {
        let root = tempfile::Builder::new().prefix("foldleak-compare-").tempdir().unwrap();
        std::os::unix::fs::symlink(repo().join("spec"), root.path().join("spec")).unwrap();
        let folder = root.path().join("kits").join(KIT);
        fs::create_dir_all(&folder).unwrap();
        let text = fs::read_to_string(repo().join("kits").join(KIT).join("kit.toml")).unwrap();
        let text = match tables {
            Some(path) => {
                let line = text.lines().find(|line| line.starts_with("tables")).unwrap();
                text.replace(line, &format!("tables    = \"{path}\""))
            }
            None => text,
        };
        fs::write(folder.join("kit.toml"), text).unwrap();
        root
    }

    /// Our record of one cell, each state `factor` times the kit's own value. A
    /// three-state cell's held states read three times the kit's open value, which
    /// the comparison must not take, and its floating states `factor` times.
    fn made_up(kit: &Kit, library: &Library, corner: &str, cell: &str, factor: f64) -> Results {
        let full = kit.full_name(cell);
        let kit_cell = library.cell(&full).unwrap();
        let limits = kit.corner(corner).unwrap();
        let output = tristate::Output::of(kit_cell).unwrap();
        let output_pin = output.as_ref().map(|output| output.pin.clone()).unwrap_or_default();
        let order: Vec<String> = kit_cell
            .pins
            .iter()
            .filter(|pin| pin.direction == "input" || pin.name == output_pin)
            .map(|pin| pin.name.clone())
            .collect();
        let record = |state: State| {
            let own: Assignment = state.literals.iter().filter(|(pin, _)| *pin != output_pin).cloned().collect();
            let group = kit_cell
                .leakage
                .iter()
                .find(|group| {
                    // a transparent latch state of ours names no Q, where the kit's does
                    let kit = assignment(kit_cell, corner, group.when.as_deref().unwrap()).unwrap();
                    own.len() <= kit.len() && own.iter().all(|(pin, value)| kit.get(pin) == Some(value))
                })
                .unwrap();
            let held = if state.value(&output_pin).is_some() { 3.0 } else { 1.0 };
            let power_w = group.value * library.units.leakage_power_w * factor * held;
            StateResult { when: state.when(), literals: state.literals, power_w, power_resolve_w: power_w, ..StateResult::default() }
        };
        let (states, floating) = match &output {
            None if kit_cell.storage.is_empty() => (combinational(&kit_cell.input_pins(), 0), Vec::new()),
            None => (crate::worker::storage::Logic::from_cell(kit_cell).unwrap().states().unwrap(), Vec::new()),
            Some(output) => (tristate::states(&order, output).unwrap(), tristate::floating(&order, output).unwrap()),
        };
        let states = states.into_iter().map(record).collect();
        let floating = floating.into_iter().map(record).collect();
        Results {
            generator: "foldleak 0.1.0 characterise".to_string(),
            kit: kit.name.clone(),
            corner: corner.to_string(),
            cell: full,
            process: limits.process.clone(),
            vdd_v: limits.vdd,
            temp_c: limits.temp,
            extrapolated: false,
            key: "made up".to_string(),
            ngspice: "ngspice-45 : Circuit level simulation program".to_string(),
            options: Vec::new(),
            resolve: Resolve { commands: Vec::new(), perturbed: String::new(), agreement: String::new() },
            sources: Vec::new(),
            states,
            capacitance: Vec::new(),
            extremes: None,
            floating,
            settle_s: None,
        }
    }

    fn write_results(root: &Path, results: &Results, cell: &str) {
        let path = results_path(root, &results.kit, &results.corner, cell);
        fs::create_dir_all(path.parent().unwrap()).unwrap();
        fs::write(&path, serde_json::to_string(results).unwrap()).unwrap();
    }

    /// Records of every cell at every reference corner at 1.1 times the kit,
    /// nand4_1 at slow_1p08V_125C at `hot` times.
    fn every_record(root: &Path, hot: f64) {
        let kit = Kit::load(root, KIT).unwrap();
        for corner in &kit.reference {
            let library = read(&kit.table_for(corner)).unwrap();
            for cell in &kit.cells {
                let factor = if corner == "slow_1p08V_125C" && cell == "nand4_1" { hot } else { 1.1 };
                write_results(root, &made_up(&kit, &library, corner, cell, factor), cell);
            }
        }
    }

    #[test]
    fn made_up_records_give_the_verdict_json_and_report() {
        let scratch = scratch(None);
        let root = scratch.path();
        every_record(root, 1.6);

        let comparison = run(root, KIT).unwrap();
        let verdict = &comparison.verdict;
        assert_eq!(comparison.run, "foldleak 0.1.0 compare, ngspice-45");
        assert!(verdict.pass);
        let kit_median = verdict.kit_median.unwrap();
        assert!((kit_median - 0.1).abs() < 1e-9, "kit median found {kit_median}, expected 0.1");
        // per corner: nand4_1 16, mux4_1 64, ebufn_2 2 enabled and 2 floating, dlhq_1 6, buf_8 2, inv_1 2, nand2_1 4,
        // and the mapping candidates inv_2 2, inv_4 2, buf_1 2, buf_2 2, buf_4 2, nor2_1 4, and2_1 4, or2_1 4, dfrbpq_1 12
        assert_eq!(verdict.kit_states, 380, "written reference states: 132 + 116 + 132");

        let rows: Vec<&str> = verdict.pending.iter().map(|row| row.row.as_str()).collect();
        assert_eq!(
            rows,
            // nand4_1 passes at typ_1p20V_25C and misses at slow_1p08V_125C, so it is
            // written at neither 125 C nor 150 C, whose nearest reference temperature is 125 C
            [
                "sg13g2_stdcell:liberty:sg13g2_nand4_1/typ_1p20V_125C/present",
                "sg13g2_stdcell:liberty:sg13g2_nand4_1/typ_1p20V_150C/present",
                "sg13g2_stdcell:liberty:sg13g2_nand4_1/slow_1p08V_125C/present",
            ]
        );
        assert!(verdict.pending[2].reason.contains("median error 60.0 % over its 16 states"), "found {:?}", verdict.pending[2]);

        let (json_path, text_path) = write(&root.join("build"), &comparison).unwrap();
        let json: serde_json::Value = serde_json::from_str(&fs::read_to_string(&json_path).unwrap()).unwrap();
        for field in ["kit", "run", "bound", "pass", "kit_median", "kit_states", "statement", "corners", "pending"] {
            assert!(json.get(field).is_some(), "{} has no field {field}", json_path.display());
        }
        let typ_125 = json["corners"].as_array().unwrap().iter().find(|c| c["name"] == "typ_1p20V_125C").unwrap();
        assert_eq!(
            typ_125["written"],
            serde_json::json!(["mux4_1", "ebufn_2", "dlhq_1", "buf_8", "inv_1", "nand2_1", "inv_2", "inv_4", "buf_1", "buf_2", "buf_4", "nor2_1", "and2_1", "or2_1", "dfrbpq_1"])
        );
        assert_eq!(typ_125["mapping"], serde_json::json!({"inverter": "inv_1", "buffer": "buf_1", "gate": "nand2_1", "flip_flop": "dfrbpq_1"}));
        assert_eq!(json["pending"][0]["row"], "sg13g2_stdcell:liberty:sg13g2_nand4_1/typ_1p20V_125C/present");

        let report = fs::read_to_string(&text_path).unwrap();
        for word in ["foldleak 0.1.0 compare, ngspice-45", "kit median error 10.0 %", "60.0 % (1.600)", "0.0 to   0.1   380", "0.2 to   0.3    16", "5. Left out", "sg13g2_stdcell has no sdfxtp_1", "typ_1p20V_125C   inverter inv_1, buffer buf_1, two-input gate nand2_1, flip-flop dfrbpq_1"] {
            assert!(report.contains(word), "report lacks '{word}':\n{report}");
        }
    }

    #[test]
    fn missing_or_garbled_record_fails_naming_it() {
        let scratch = scratch(None);
        let root = scratch.path();
        let err = run(root, KIT).unwrap_err().to_string();
        assert!(err.contains("build/run/sg13g2_stdcell/typ_1p20V_25C/nand4_1/results.json"), "found: {err}");

        every_record(root, 1.1);
        let path = results_path(root, KIT, "fast_1p32V_m40C", "inv_1");
        fs::write(&path, "{\"generator\": ").unwrap();
        let err = run(root, KIT).unwrap_err().to_string();
        assert!(err.contains(&path.display().to_string()) && err.contains("not a results record"), "found: {err}");
    }

    #[test]
    fn record_of_another_corner_fails() {
        let scratch = scratch(None);
        let root = scratch.path();
        every_record(root, 1.1);
        let from = results_path(root, KIT, "typ_1p20V_25C", "inv_1");
        let to = results_path(root, KIT, "slow_1p08V_125C", "inv_1");
        fs::copy(&from, &to).unwrap();
        let err = run(root, KIT).unwrap_err().to_string();
        assert!(err.contains(&to.display().to_string()) && err.contains("typ_1p20V_25C"), "found: {err}");
    }

    #[test]
    fn missing_kit_liberty_fails_naming_it() {
        let tables = tempfile::Builder::new().prefix("foldleak-compare-tables-").tempdir().unwrap();
        let pattern = tables.path().join("none_{corner}.lib");
        let scratch = scratch(Some(&pattern.display().to_string()));
        let err = run(scratch.path(), KIT).unwrap_err().to_string();
        let missing = tables.path().join("none_typ_1p20V_25C.lib");
        assert!(err.contains(&missing.display().to_string()) && err.contains("kit Liberty"), "found: {err}");
    }

    #[test]
    fn garbled_kit_liberty_fails_naming_it() {
        let tables = tempfile::Builder::new().prefix("foldleak-compare-tables-").tempdir().unwrap();
        let garbled = tables.path().join("garbled_typ_1p20V_25C.lib");
        fs::write(&garbled, "library (x) {\n  leakage_power_unit : \"1pW\";\n  cell (sg13g2_inv_1) {\n    leakage_power () { value : 1x; when : \"A\"; }\n").unwrap();
        let pattern = tables.path().join("garbled_{corner}.lib");
        let scratch = scratch(Some(&pattern.display().to_string()));
        let err = run(scratch.path(), KIT).unwrap_err().to_string();
        assert!(err.contains(&garbled.display().to_string()) && err.contains("line"), "found: {err}");
    }

    #[test]
    fn nokit_fails() {
        let err = run(&repo(), "nokit").unwrap_err().to_string();
        assert!(err.contains("unknown kit 'nokit'"), "found: {err}");
    }
}
