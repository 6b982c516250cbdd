// ---------------------------------------------------------------------------
// check/power.rs : expected design leakage against OpenSTA report_power
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::check::design::{self, mapped_path, read_table, written_corners, Design, MAX_FREE, TOP};
use crate::check::oracle;
use crate::error::{io, Error, Result};
use crate::kit::kit::Kit;
use crate::kit::netlist::{self, Netlist};
use crate::liberty::assemble::library_path;
use crate::liberty::read;
use crate::logic::State;
use crate::worker::cache::{program_on_path, write_atomic};
use crate::worker::results::Results;

// ---- files and bounds ----

/// OpenSTA's figure against ours, per instance and in total.
pub const BOUND: f64 = 0.01;

pub const SETS: &str = "designs/leakdemo.probabilities";
pub const SCRIPT: &str = "sta/leakage.tcl";

// ===========================================================================
// Probabilities
// ===========================================================================

/// Probability that each net is high, with the free variables (inputs and
/// stored values) independent at the given probabilities. Every assignment of
/// nonzero weight is evaluated, so reconvergent nets and a shared bus come out
/// exact. A net that no evaluation gives a level (one with no load and no
/// driver) has none.
pub fn propagate(design: &Design, free: &[f64]) -> Result<Vec<Option<f64>>> {
    let count = design.free.len();
    if count > MAX_FREE {
        return Err(Error::Check(format!(
            "design {} has {count} inputs and stored values, past the {MAX_FREE} that are enumerated",
            design.module
        )));
    }
    if free.len() != count {
        return Err(Error::Check(format!("{} probabilities for {count} inputs and stored values", free.len())));
    }
    if let Some(p) = free.iter().find(|p| !(0.0..=1.0).contains(*p)) {
        return Err(Error::Check(format!("probability {p} lies outside 0 to 1")));
    }

    let mut high = vec![0.0; design.nets.len()];
    let mut known = vec![true; design.nets.len()];
    let mut total = 0.0;
    for index in 0..1usize << count {
        let bits: Vec<bool> = (0..count).map(|bit| index >> (count - 1 - bit) & 1 == 1).collect();
        let weight: f64 = bits.iter().zip(free).map(|(bit, p)| if *bit { *p } else { 1.0 - p }).product();
        if weight == 0.0 {
            continue;
        }
        let evaluation = design.evaluate(&bits)?;
        total += weight;
        for (net, level) in evaluation.nets.iter().enumerate() {
            match level {
                Some(true) => high[net] += weight,
                Some(false) => {}
                None => known[net] = false,
            }
        }
    }
    if (total - 1.0).abs() > 1e-9 {
        return Err(Error::Check(format!("assignments weigh {total} in all, not 1")));
    }
    Ok(high.into_iter().zip(known).map(|(p, known)| known.then_some(p)).collect())
}

/// One line per net name, every alias of a net with the same figure.
pub fn probabilities_text(design: &Design, probabilities: &[Option<f64>], heading: &str) -> String {
    let mut lines: Vec<(String, f64)> = Vec::new();
    for (net, probability) in design.nets.iter().zip(probabilities) {
        if let Some(p) = probability {
            lines.extend(net.aliases.iter().map(|alias| (alias.clone(), *p)));
        }
    }
    lines.sort_by(|a, b| a.0.cmp(&b.0));
    let width = lines.iter().map(|(name, _)| name.len()).max().unwrap_or(3).max(3);
    let mut text = String::new();
    writeln!(text, "# {heading}").unwrap();
    writeln!(text, "# {:<width$}  probability high", "net").unwrap();
    for (name, p) in lines {
        writeln!(text, "{name:<width$}  {p:.12}").unwrap();
    }
    text
}

pub fn parse_probabilities(text: &str) -> std::result::Result<BTreeMap<String, f64>, String> {
    let mut found = BTreeMap::new();
    for (number, line) in text.lines().enumerate().map(|(i, l)| (i + 1, l.trim())) {
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let [net, value] = words.as_slice() else {
            return Err(format!("line {number}: expected a net and a probability: {line}"));
        };
        let p: f64 = value.parse().map_err(|_| format!("line {number}: '{value}' is not a number"))?;
        if !(0.0..=1.0).contains(&p) {
            return Err(format!("line {number}: probability {p} of {net} lies outside 0 to 1"));
        }
        if found.insert(net.to_string(), p).is_some() {
            return Err(format!("line {number}: net {net} is given twice"));
        }
    }
    if found.is_empty() {
        return Err("no probability".to_string());
    }
    Ok(found)
}

pub fn read_probabilities(path: &Path) -> Result<BTreeMap<String, f64>> {
    let text = fs::read_to_string(path).map_err(io(path))?;
    parse_probabilities(&text).map_err(|e| Error::Check(format!("{}: {e}", path.display())))
}

/// Writes the probabilities of one set (a row of `table`) for a netlist, with the
/// logic of the kit's own Liberty, so that a function written wrong in our
/// library does not carry into the figures OpenSTA is given.
pub fn write_set(kit: &Kit, netlist: &Netlist, table: &design::Table, set: &str, out: &Path) -> Result<Vec<String>> {
    let library = read::read(&kit.liberty).map_err(|e| Error::Kit(format!("{}: {e}", kit.liberty.display())))?;
    let models = design::models(&library, netlist)?;
    let design = Design::new(netlist, &models, &kit.liberty.display().to_string())?;
    let (free, notes) = table.bind(&design, set)?;
    let probabilities = propagate(&design, &free)?;
    let heading = format!("{} design {}, set {set}: inputs and stored values as set, other nets propagated", kit.name, design.module);
    if let Some(parent) = out.parent() {
        fs::create_dir_all(parent).map_err(io(parent))?;
    }
    write_atomic(out, &probabilities_text(&design, &probabilities, &heading))?;
    Ok(notes)
}

// ===========================================================================
// Expected leakage from results.json
// ===========================================================================

/// results.json of a cell at a corner, which must name that kit, corner and cell.
pub fn load_results(build: &Path, kit: &Kit, corner: &str, cell: &str) -> Result<Results> {
    let short = cell
        .strip_prefix(&kit.prefix)
        .ok_or_else(|| Error::Check(format!("cell {cell} is not a cell of kit {}", kit.name)))?;
    let path = build.join("run").join(&kit.name).join(corner).join(short).join("results.json");
    let text = fs::read_to_string(&path).map_err(io(&path))?;
    let results: Results = serde_json::from_str(&text).map_err(|e| Error::Check(format!("{}: {e}", path.display())))?;
    let named = [("kit", &results.kit, &kit.name), ("corner", &results.corner, &corner.to_string()), ("cell", &results.cell, &cell.to_string())];
    for (what, found, expected) in named {
        if found != expected {
            return Err(Error::Check(format!("{} holds {what} {found}, expected {expected}", path.display())));
        }
    }
    if results.states.is_empty() {
        return Err(Error::Check(format!("{} holds no state", path.display())));
    }
    if let Some(state) = results.states.iter().find(|s| !s.power_w.is_finite()) {
        return Err(Error::Check(format!("{} state {}: power {} is not a number", path.display(), state.when, state.power_w)));
    }
    Ok(results)
}

/// Leakage of one instance and the probability its states cover. Every pin
/// that a state names is independent at its own probability, as OpenSTA takes
/// it, and the probability that no state covers is charged at the cell's mean at
/// 0.5, taken by the oracle's routine so that the writer's mean is never trusted.
pub fn instance_power(results: &Results, probability: &BTreeMap<String, f64>) -> Result<(f64, f64)> {
    let states: Vec<State> = results.states.iter().map(|state| State { literals: state.literals.clone() }).collect();
    let powers_w: Vec<f64> = results.states.iter().map(|state| state.power_w).collect();
    let mean_w = oracle::mean_at_half(&states, &powers_w);
    if !mean_w.is_finite() {
        return Err(Error::Check(format!("{}: no mean over its {} states", results.cell, states.len())));
    }
    let mut covered = 0.0;
    let mut power_w = 0.0;
    for state in &results.states {
        let mut p = 1.0;
        for (pin, high) in &state.literals {
            let found = probability
                .get(pin)
                .ok_or_else(|| Error::Check(format!("{} state {}: no probability for pin {pin}", results.cell, state.when)))?;
            p *= if *high { *found } else { 1.0 - found };
        }
        covered += p;
        power_w += p * state.power_w;
    }
    Ok((power_w + (1.0 - covered) * mean_w, covered))
}

#[derive(Debug, Clone, PartialEq)]
pub struct InstancePower {
    pub instance: String,
    pub cell: String,
    pub power_w: f64,
    pub covered: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Expected {
    pub instances: Vec<InstancePower>,
    pub total_w: f64,
}

/// Leakage of every instance of a mapped netlist at one corner, from
/// results.json, never from a library.
pub fn expected(build: &Path, kit: &Kit, corner: &str, netlist: &Netlist, probabilities: &BTreeMap<String, f64>) -> Result<Expected> {
    let mut records: BTreeMap<String, Results> = BTreeMap::new();
    let mut instances = Vec::new();
    for instance in &netlist.instances {
        if !records.contains_key(&instance.cell) {
            records.insert(instance.cell.clone(), load_results(build, kit, corner, &instance.cell)?);
        }
        let results = &records[&instance.cell];
        let pins: BTreeSet<&String> = results.states.iter().flat_map(|s| s.literals.iter().map(|(pin, _)| pin)).collect();
        let mut probability = BTreeMap::new();
        for pin in pins {
            let net = instance
                .pins
                .iter()
                .find(|(name, _)| name == pin)
                .and_then(|(_, net)| net.as_ref())
                .ok_or_else(|| Error::Check(format!("pin {}/{pin}, which a state names, is not connected", instance.name)))?;
            let p = probabilities
                .get(net)
                .ok_or_else(|| Error::Check(format!("no probability for net {net} (pin {}/{pin})", instance.name)))?;
            probability.insert(pin.clone(), *p);
        }
        let (power_w, covered) =
            instance_power(results, &probability).map_err(|e| Error::Check(format!("instance {}: {e}", instance.name)))?;
        instances.push(InstancePower { instance: instance.name.clone(), cell: instance.cell.clone(), power_w, covered });
    }
    if instances.is_empty() {
        return Err(Error::Check(format!("netlist {} holds no instance", netlist.module)));
    }
    let total_w = instances.iter().map(|i| i.power_w).sum();
    Ok(Expected { instances, total_w })
}

// ===========================================================================
// OpenSTA
// ===========================================================================

#[derive(Debug, Clone, PartialEq)]
pub struct Opensta {
    pub total_w: f64,
    pub instances: BTreeMap<String, f64>,
}

fn leakage_of(value: &serde_json::Value, what: &str) -> std::result::Result<f64, String> {
    value
        .get("leakage")
        .and_then(serde_json::Value::as_f64)
        .filter(|w| w.is_finite())
        .ok_or_else(|| format!("{what} has no leakage figure"))
}

/// The two JSON documents that sta/leakage.tcl writes: the design's totals,
/// then every instance. Anything else in the file fails.
pub fn parse_report(text: &str) -> std::result::Result<Opensta, String> {
    let mut documents = serde_json::Deserializer::from_str(text).into_iter::<serde_json::Value>();
    let mut next = |what: &str| match documents.next() {
        Some(Ok(value)) => Ok(value),
        Some(Err(e)) => Err(format!("unparsed {what}: {e}")),
        None => Err(format!("no {what}")),
    };
    let totals = next("totals")?;
    let total = totals.get("Total").ok_or("totals have no Total group")?;
    let total_w = leakage_of(total, "Total")?;
    let listed = next("instance list")?;
    let listed = listed.as_array().ok_or("instance list is not a list")?;
    let mut instances = BTreeMap::new();
    for entry in listed {
        let name = entry.get("name").and_then(serde_json::Value::as_str).ok_or("an instance has no name")?;
        let power_w = leakage_of(entry, &format!("instance {name}"))?;
        if instances.insert(name.to_string(), power_w).is_some() {
            return Err(format!("instance {name} is listed twice"));
        }
    }
    match documents.next() {
        None => Ok(Opensta { total_w, instances }),
        Some(Ok(value)) => Err(format!("unparsed text after the instance list: {value}")),
        Some(Err(e)) => Err(format!("unparsed text after the instance list: {e}")),
    }
}

/// The Tcl writes its figures to the report alone, so any line OpenSTA prints
/// (a warning, an error or anything else) fails the run.
pub fn check_log(text: &str) -> std::result::Result<(), String> {
    match text.lines().map(str::trim).find(|line| !line.is_empty()) {
        None => Ok(()),
        Some(line) => Err(format!("OpenSTA printed '{line}'")),
    }
}

/// Runs sta/leakage.tcl in `folder` on one library, netlist and probability file.
pub fn run_opensta(root: &Path, library: &Path, netlist: &Path, top: &str, probabilities: &Path, folder: &Path) -> Result<Opensta> {
    fs::create_dir_all(folder).map_err(io(folder))?;
    let report = folder.join("report_power.json");
    let log = folder.join("opensta.log");
    let context = format!("OpenSTA on {} with {}", library.display(), probabilities.display());
    let sta = program_on_path("sta")?;
    let output = Command::new(&sta)
        .arg("-no_init")
        .arg("-no_splash")
        .arg("-exit")
        .arg(root.join(SCRIPT))
        .current_dir(folder)
        .env("LIB", library)
        .env("NETLIST", netlist)
        .env("TOP", top)
        .env("PROBABILITIES", probabilities)
        .env("REPORT", &report)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .output()
        .map_err(|e| Error::Run { context: context.clone(), message: format!("cannot start sta: {e}") })?;
    let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    fs::write(&log, &printed).map_err(io(&log))?;
    let failed = |message: String| Error::Run { context: context.clone(), message: format!("{message} (log {})", log.display()) };
    check_log(&printed).map_err(failed)?;
    if !output.status.success() {
        return Err(failed(format!("sta ended with {}", output.status)));
    }
    let text = fs::read_to_string(&report).map_err(|e| failed(format!("{}: {e}", report.display())))?;
    parse_report(&text).map_err(|e| failed(format!("{}: {e}", report.display())))
}

// ===========================================================================
// Comparison
// ===========================================================================

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub instance: String,
    pub cell: String,
    pub foldleak_w: f64,
    pub opensta_w: f64,
    pub difference: f64,
    pub pass: bool,
}

/// Difference relative to our figure; a zero or negative figure of ours fails.
pub fn judge(foldleak_w: f64, opensta_w: f64) -> (f64, bool) {
    if !(foldleak_w > 0.0 && foldleak_w.is_finite() && opensta_w.is_finite()) {
        return (f64::INFINITY, false);
    }
    let difference = (opensta_w - foldleak_w).abs() / foldleak_w;
    (difference, difference <= BOUND)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub rows: Vec<Row>,
    pub total: Row,
}

impl Compared {
    pub fn pass(&self) -> bool {
        self.total.pass && self.rows.iter().all(|r| r.pass)
    }

    /// Largest instance difference and the instance that has it (the first of equals).
    pub fn largest(&self) -> (f64, &str) {
        let mut largest = (0.0, "");
        for row in &self.rows {
            if row.difference > largest.0 || largest.1.is_empty() {
                largest = (row.difference, row.instance.as_str());
            }
        }
        largest
    }
}

/// Every instance of ours against OpenSTA's. An instance on one side only fails.
pub fn compare(expected: &Expected, opensta: &Opensta) -> Result<Compared> {
    let ours: BTreeSet<&str> = expected.instances.iter().map(|i| i.instance.as_str()).collect();
    if let Some(name) = opensta.instances.keys().find(|name| !ours.contains(name.as_str())) {
        return Err(Error::Check(format!("OpenSTA reports instance {name}, which the netlist does not hold")));
    }
    let mut rows = Vec::new();
    for instance in &expected.instances {
        let opensta_w = *opensta
            .instances
            .get(&instance.instance)
            .ok_or_else(|| Error::Check(format!("OpenSTA reports no instance {}", instance.instance)))?;
        let (difference, pass) = judge(instance.power_w, opensta_w);
        rows.push(Row {
            instance: instance.instance.clone(),
            cell: instance.cell.clone(),
            foldleak_w: instance.power_w,
            opensta_w,
            difference,
            pass,
        });
    }
    let (difference, pass) = judge(expected.total_w, opensta.total_w);
    let total = Row {
        instance: "total".to_string(),
        cell: String::new(),
        foldleak_w: expected.total_w,
        opensta_w: opensta.total_w,
        difference,
        pass,
    };
    Ok(Compared { rows, total })
}

pub fn compared_text(compared: &Compared) -> String {
    let mut text = String::new();
    let cell_width = compared.rows.iter().map(|r| r.cell.len()).max().unwrap_or(4).max(4);
    writeln!(text, "{:<10} {:<cell_width$} {:>14} {:>14} {:>12}  result", "instance", "cell", "foldleak_w", "opensta_w", "difference_%").unwrap();
    for row in compared.rows.iter().chain(std::iter::once(&compared.total)) {
        writeln!(
            text,
            "{:<10} {:<cell_width$} {:>14.6e} {:>14.6e} {:>12.3e}  {}",
            row.instance,
            row.cell,
            row.foldleak_w,
            row.opensta_w,
            row.difference * 100.0,
            if row.pass { "pass" } else { "FAIL" }
        )
        .unwrap();
    }
    text
}

// ===========================================================================
// Check over a kit
// ===========================================================================

#[derive(Debug, Clone)]
pub struct SetResult {
    pub set: String,
    pub probabilities: PathBuf,
    pub notes: Vec<String>,
    pub compared: Compared,
}

#[derive(Debug, Clone)]
pub struct CornerPower {
    pub corner: String,
    pub library: PathBuf,
    pub netlist: PathBuf,
    pub left_out: String,
    pub mapping: String,
    pub sets: Vec<SetResult>,
}

#[derive(Debug, Clone)]
pub struct KitPower {
    pub kit: String,
    pub missing: String,
    pub corners: Vec<CornerPower>,
}

impl KitPower {
    pub fn pass(&self) -> bool {
        self.corners.iter().flat_map(|c| &c.sets).all(|s| s.compared.pass())
    }
}

/// One set of probabilities on one library and netlist: the file, our figures
/// and OpenSTA's.
pub fn check_set(
    root: &Path,
    build: &Path,
    kit: &Kit,
    corner: &str,
    library: &Path,
    netlist_path: &Path,
    table: &design::Table,
    set: &str,
    folder: &Path,
) -> Result<SetResult> {
    let netlist = netlist::read(netlist_path)?;
    let probabilities_path = folder.join(format!("{set}.txt"));
    let notes = write_set(kit, &netlist, table, set, &probabilities_path)?;
    let probabilities = read_probabilities(&probabilities_path)?;
    let ours = expected(build, kit, corner, &netlist, &probabilities)?;
    let opensta = run_opensta(root, library, netlist_path, &netlist.module, &probabilities_path, &folder.join(set))?;
    let compared = compare(&ours, &opensta)?;
    Ok(SetResult { set: set.to_string(), probabilities: probabilities_path, notes, compared })
}

/// Every probability set at every written corner of the kit, on the netlists
/// that `map-design` left under build/design.
pub fn run(root: &Path, build: &Path, kit_name: &str) -> Result<KitPower> {
    let kit = Kit::load(root, kit_name)?;
    let table = read_table(&root.join(SETS))?;
    let functions = design::functions(&kit)?;
    let mut corners = Vec::new();
    for corner in written_corners(build, &kit)? {
        let library = library_path(build, &kit.name, &corner);
        let netlist = mapped_path(build, &kit.name, &corner);
        let written = read::read(&library).map_err(|e| Error::Check(format!("library {}: {e}", library.display())))?;
        let left_out = design::select(&kit, &functions, &written).text(&corner);
        let folder = build.join("power").join(&kit.name).join(&corner);
        let mut sets = Vec::new();
        for (set, _) in &table.rows {
            sets.push(check_set(root, build, &kit, &corner, &library, &netlist, &table, set, &folder)?);
        }
        let mapping = design::read_mapping(build, &kit.name, &corner)?.text();
        corners.push(CornerPower { corner, library, netlist, left_out, mapping, sets });
    }
    Ok(KitPower { kit: kit.name.clone(), missing: kit.missing_text(), corners })
}

pub fn report_text(report: &KitPower) -> String {
    let mut text = String::new();
    writeln!(text, "foldleak power report").unwrap();
    writeln!(text).unwrap();
    writeln!(text, "kit        {}", report.kit).unwrap();
    writeln!(text, "design     {} ({TOP}), probability sets {SETS}", design::DESIGN).unwrap();
    writeln!(text, "missing    {}", report.missing).unwrap();
    writeln!(text, "absent     {}", design::NOT_IN_DESIGN).unwrap();
    writeln!(text, "method     foldleak power from results.json against OpenSTA report_power on the written library ({SCRIPT})").unwrap();
    writeln!(text, "bound      {} % per instance and in total", BOUND * 100.0).unwrap();
    if report.corners.is_empty() {
        writeln!(text, "{}", design::not_judged(&report.kit)).unwrap();
        return text;
    }
    let verdict = if report.pass() { "pass" } else { "FAIL" };
    let largest = report.corners.iter().flat_map(|c| &c.sets).map(|s| s.compared.largest().0.max(s.compared.total.difference)).fold(0.0, f64::max);
    writeln!(text, "result     {verdict}, largest difference {:.3e} %", largest * 100.0).unwrap();

    writeln!(text).unwrap();
    writeln!(text, "{:<18} {:<8} {:>14} {:>14} {:>10} {:>12}  {:<10} result", "corner", "set", "foldleak_w", "opensta_w", "total_%", "instance_%", "instance").unwrap();
    for corner in &report.corners {
        for set in &corner.sets {
            let (largest, instance) = set.compared.largest();
            writeln!(
                text,
                "{:<18} {:<8} {:>14.6e} {:>14.6e} {:>10.3e} {:>12.3e}  {:<10} {}",
                corner.corner,
                set.set,
                set.compared.total.foldleak_w,
                set.compared.total.opensta_w,
                set.compared.total.difference * 100.0,
                largest * 100.0,
                instance,
                if set.compared.pass() { "pass" } else { "FAIL" }
            )
            .unwrap();
        }
    }
    for corner in &report.corners {
        design::corner_head(&mut text, &corner.corner, &corner.library, &corner.netlist, &corner.left_out, &corner.mapping);
        for set in &corner.sets {
            writeln!(text).unwrap();
            writeln!(text, "set {} ({})", set.set, set.probabilities.display()).unwrap();
            for note in &set.notes {
                writeln!(text, "  note: {note}").unwrap();
            }
            text.push_str(&compared_text(&set.compared));
        }
    }
    text
}

pub fn write_report(build: &Path, report: &KitPower) -> Result<PathBuf> {
    let path = build.join("reports").join(format!("power_{}.txt", report.kit));
    fs::create_dir_all(path.parent().expect("reports folder")).map_err(io(&path))?;
    write_atomic(&path, &report_text(report))?;
    Ok(path)
}

// ===========================================================================
// Tests
// ===========================================================================

#[cfg(test)]
mod tests {
    use super::*;
    use crate::worker::results::{Resolve, StateResult};

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn state(when: &str, power_w: f64) -> StateResult {
        StateResult {
            when: when.into(),
            literals: crate::logic::parse_when(when).unwrap(),
            power_w,
            power_resolve_w: power_w,
            ..StateResult::default()
        }
    }

    fn record(kit: &str, corner: &str, cell: &str, states: Vec<StateResult>) -> Results {
        Results {
            generator: "test".into(),
            kit: kit.into(),
            corner: corner.into(),
            cell: cell.into(),
            process: "tt".into(),
            vdd_v: 1.2,
            temp_c: 25.0,
            extrapolated: false,
            key: "0".into(),
            ngspice: "ngspice-45".into(),
            options: vec![],
            resolve: Resolve { commands: vec![], perturbed: String::new(), agreement: String::new() },
            sources: vec![],
            states,
            capacitance: vec![],
            extremes: None,
            floating: vec![],
            settle_s: None,
        }
    }

    /// A build folder holding made-up results.json of sg13g2 inv_1 and nand2_1 at
    /// typ_1p20V_25C, the second with state A&B left out.
    fn scratch() -> tempfile::TempDir {
        let scratch = tempfile::Builder::new().prefix("foldleak-power-").tempdir().unwrap();
        let corner = "typ_1p20V_25C";
        let cells = [
            ("inv_1", vec![state("!A", 2e-9), state("A", 4e-9)]),
            ("nand2_1", vec![state("!A&!B", 10e-9), state("!A&B", 20e-9), state("A&!B", 30e-9)]),
        ];
        for (cell, states) in cells {
            let folder = scratch.path().join("run/sg13g2_stdcell").join(corner).join(cell);
            fs::create_dir_all(&folder).unwrap();
            let results = record("sg13g2_stdcell", corner, &format!("sg13g2_{cell}"), states);
            fs::write(folder.join("results.json"), serde_json::to_string(&results).unwrap()).unwrap();
        }
        scratch
    }

    fn kit() -> Kit {
        Kit::load(&root(), "sg13g2_stdcell").unwrap()
    }

    const TWO: &str = "module two(a, b, y);\n input a; input b; output y;\n wire n;\n\
        sg13g2_inv_1 u0 (.A(a), .Y(n));\n sg13g2_nand2_1 u1 (.A(n), .B(b), .Y(y));\nendmodule\n";

    fn probabilities(a: f64, n: f64, b: f64) -> BTreeMap<String, f64> {
        BTreeMap::from([("a".to_string(), a), ("n".to_string(), n), ("b".to_string(), b), ("y".to_string(), 0.5)])
    }

    #[test]
    fn two_instances_by_hand() {
        // inv_1 at P(A)=0.3: 0.7 * 2 + 0.3 * 4 = 2.6 nW, every state covered.
        // nand2_1 at P(A)=0.7, P(B)=0.4 has no A&B state (0.28 uncovered). Its mean
        // at 0.5 over the three states is 20 nW, so
        //   0.18 * 10 + 0.12 * 20 + 0.42 * 30 + 0.28 * 20 = 22.4 nW
        let scratch = scratch();
        let netlist = netlist::parse(TWO).unwrap();
        let found = expected(scratch.path(), &kit(), "typ_1p20V_25C", &netlist, &probabilities(0.3, 0.7, 0.4)).unwrap();
        let inv = &found.instances[0];
        let nand = &found.instances[1];
        assert!((inv.power_w - 2.6e-9).abs() < 1e-21 && (inv.covered - 1.0).abs() < 1e-12, "inv_1: {inv:?}, expected 2.6 nW, covered 1");
        assert!((nand.power_w - 22.4e-9).abs() < 1e-21, "nand2_1: found {:e} W, expected 22.4 nW", nand.power_w);
        assert!((nand.covered - 0.72).abs() < 1e-12, "nand2_1 covers {}, expected 0.72", nand.covered);
        assert!((found.total_w - 25.0e-9).abs() < 1e-21, "total {:e} W, expected 25 nW", found.total_w);
    }

    #[test]
    fn uncovered_probability_is_charged_at_the_weighted_mean() {
        // A made-up three-state cell without its A&TE_B&Z state. At 0.5 the enabled
        // states weigh 1/4 and the held ones 1/8, so its mean is 27.5 / 0.875 =
        // 31.4286 nW, where an equal-weight mean would be 38 nW. At P(A)=0.6,
        // P(TE_B)=0.3, P(Z)=0.8 the states cover 0.856:
        //   0.28 * 10 + 0.42 * 20 + 0.024 * 40 + 0.096 * 80 + 0.036 * 40 = 21.28 nW
        // and the uncovered 0.144 adds 0.144 * 31.4286 = 4.5257 nW.
        let states = vec![
            state("!A&!TE_B", 10e-9),
            state("A&!TE_B", 20e-9),
            state("!A&TE_B&!Z", 40e-9),
            state("!A&TE_B&Z", 80e-9),
            state("A&TE_B&!Z", 40e-9),
        ];
        let results = record("sg13g2_stdcell", "typ_1p20V_25C", "sg13g2_ebufn_2", states);
        let probability = BTreeMap::from([("A".to_string(), 0.6), ("TE_B".to_string(), 0.3), ("Z".to_string(), 0.8)]);
        let (power_w, covered) = instance_power(&results, &probability).unwrap();
        let expected_w = 21.28e-9 + 0.144 * 27.5e-9 / 0.875;
        assert!((covered - 0.856).abs() < 1e-12, "covered {covered}, expected 0.856");
        assert!((power_w - expected_w).abs() < 1e-20, "found {power_w:e} W, expected {expected_w:e} W");
        assert!((power_w - (21.28e-9 + 0.144 * 38e-9)).abs() > 0.9e-9, "the uncovered part was charged at the equal-weight mean");

        // a record whose states give no mean fails
        let mut broken = results.clone();
        broken.states[0].power_w = f64::NAN;
        assert!(instance_power(&broken, &probability).is_err(), "a state of no value gave a power");
    }

    #[test]
    fn unequal_probabilities_in_both_orders() {
        // swapping A and B of nand2_1 moves weight between !A&B (20) and A&!B (30)
        let scratch = scratch();
        let netlist = netlist::parse(TWO).unwrap();
        let forward = expected(scratch.path(), &kit(), "typ_1p20V_25C", &netlist, &probabilities(0.5, 0.9, 0.2)).unwrap();
        let reverse = expected(scratch.path(), &kit(), "typ_1p20V_25C", &netlist, &probabilities(0.5, 0.2, 0.9)).unwrap();
        // forward: 0.08*10 + 0.02*20 + 0.72*30 + 0.18*20 = 26.4 nW
        // reverse: 0.08*10 + 0.72*20 + 0.02*30 + 0.18*20 = 19.4 nW
        let (f, r) = (forward.instances[1].power_w, reverse.instances[1].power_w);
        assert!((f - 26.4e-9).abs() < 1e-21, "forward {f:e} W, expected 26.4 nW");
        assert!((r - 19.4e-9).abs() < 1e-21, "reverse {r:e} W, expected 19.4 nW");
    }

    #[test]
    fn missing_garbled_or_foreign_results_fail() {
        let netlist = netlist::parse(TWO).unwrap();
        let given = probabilities(0.5, 0.5, 0.5);
        let corner = "typ_1p20V_25C";
        let path = |scratch: &tempfile::TempDir| scratch.path().join("run/sg13g2_stdcell").join(corner).join("nand2_1/results.json");

        let scratch = scratch();
        fs::remove_file(path(&scratch)).unwrap();
        let err = expected(scratch.path(), &kit(), corner, &netlist, &given).unwrap_err().to_string();
        assert!(err.contains("nand2_1/results.json") && err.contains("No such file"), "found: {err}");

        let scratch = self::scratch();
        fs::write(path(&scratch), "{\"kit\": ").unwrap();
        let err = expected(scratch.path(), &kit(), corner, &netlist, &given).unwrap_err().to_string();
        assert!(err.contains("EOF"), "found: {err}");

        for (field, value) in [("kit", "nokit"), ("corner", "typ_1p20V_125C"), ("cell", "sg13g2_nand3_1")] {
            let scratch = self::scratch();
            let text = fs::read_to_string(path(&scratch)).unwrap();
            let mut value_json: serde_json::Value = serde_json::from_str(&text).unwrap();
            value_json[field] = serde_json::Value::String(value.to_string());
            fs::write(path(&scratch), value_json.to_string()).unwrap();
            let err = expected(scratch.path(), &kit(), corner, &netlist, &given).unwrap_err().to_string();
            assert!(err.contains(&format!("holds {field} {value}")), "{field}: found {err}");
        }

        // a cell of another kit
        let scratch = self::scratch();
        let foreign = netlist::parse(&TWO.replace("sg13g2_inv_1", "sky130_fd_sc_hd__inv_1")).unwrap();
        let err = expected(scratch.path(), &kit(), corner, &foreign, &given).unwrap_err().to_string();
        assert!(err.contains("is not a cell of kit sg13g2_stdcell"), "found: {err}");

        // a net without a probability
        let err = expected(scratch.path(), &kit(), corner, &netlist, &BTreeMap::from([("a".to_string(), 0.5)])).unwrap_err().to_string();
        assert!(err.contains("no probability for net n (pin u0/Y)") || err.contains("no probability for net n (pin u1/A)"), "found: {err}");
    }

    #[test]
    fn judge_just_inside_and_past() {
        for (opensta, expected) in [(1.0099, true), (1.0101, false), (0.9901, true), (0.9899, false)] {
            assert_eq!(judge(1.0, opensta).1, expected, "OpenSTA {opensta} against 1.0");
        }
        // relative to ours: a factor of two either way fails
        assert!((judge(1.0, 2.0).0 - 1.0).abs() < 1e-12 && (judge(2.0, 1.0).0 - 0.5).abs() < 1e-12);
        assert!(!judge(0.0, 0.0).1 && !judge(1.0, f64::NAN).1, "a zero of ours or a NaN passed");
    }

    const REPORT: &str = r#"{
  "Sequential": { "internal": 0.0, "switching": 0.0, "leakage": 1.0e-09, "total": 1.0e-09 },
  "Total": { "internal": 0.0, "switching": 0.0, "leakage": 3.0e-09, "total": 3.0e-09 }
}
[
{ "name": "u0", "internal": 0.0, "switching": 0.0, "leakage": 1.0e-09, "total": 1.0e-09 }
,
{ "name": "u1", "internal": 0.0, "switching": 0.0, "leakage": 2.0e-09, "total": 2.0e-09 }
]
"#;

    #[test]
    fn report_reads_and_garbled_reports_fail() {
        let found = parse_report(REPORT).unwrap();
        assert_eq!(found.total_w, 3e-9);
        assert_eq!(found.instances, BTreeMap::from([("u0".to_string(), 1e-9), ("u1".to_string(), 2e-9)]));

        let cases = [
            (REPORT.replace("\"Total\"", "\"Totl\""), "no Total group"),
            (REPORT.replace("\"leakage\": 2.0e-09", "\"leak\": 2.0e-09"), "instance u1 has no leakage figure"),
            (REPORT.replace("\"u1\"", "\"u0\""), "instance u0 is listed twice"),
            (format!("{REPORT}Warning: extra\n"), "unparsed text after the instance list"),
            (REPORT[..REPORT.find('[').unwrap()].to_string(), "no instance list"),
            (REPORT.replace("1.0e-09, \"total\": 1.0e-09 }\n,", "1.0e-09, \"total\": 1.0e-09 }\n,,"), "unparsed instance list"),
            (String::new(), "no totals"),
        ];
        for (text, expected) in cases {
            let err = parse_report(&text).unwrap_err();
            assert!(err.contains(expected), "found '{err}', expected '{expected}'");
        }
    }

    #[test]
    fn any_printed_line_fails_the_log() {
        assert!(check_log("\n\n").is_ok());
        let err = check_log("Warning 351: leakage.tcl line 1, clock '*' not found.\n").unwrap_err();
        assert!(err.contains("Warning 351"), "found: {err}");
        assert!(check_log("Error 307: x\n").is_err());
    }

    #[test]
    fn comparison_names_missing_and_extra_instances() {
        let ours = Expected {
            instances: vec![
                InstancePower { instance: "u0".into(), cell: "c".into(), power_w: 1e-9, covered: 1.0 },
                InstancePower { instance: "u1".into(), cell: "c".into(), power_w: 2.03e-9, covered: 1.0 },
            ],
            total_w: 3.03e-9,
        };
        let theirs = parse_report(REPORT).unwrap();
        let compared = compare(&ours, &theirs).unwrap();
        // u1 is 1.48 % off, the total 0.99 %
        assert!(!compared.rows[1].pass && compared.rows[0].pass && compared.total.pass, "{compared:?}");
        assert!(!compared.pass());
        assert_eq!(compared.largest().1, "u1");

        let mut fewer = ours.clone();
        fewer.instances.pop();
        let err = compare(&fewer, &theirs).unwrap_err().to_string();
        assert!(err.contains("OpenSTA reports instance u1, which the netlist does not hold"), "found: {err}");
        let mut more = ours.clone();
        more.instances.push(InstancePower { instance: "u2".into(), cell: "c".into(), power_w: 1e-9, covered: 1.0 });
        let err = compare(&more, &theirs).unwrap_err().to_string();
        assert!(err.contains("OpenSTA reports no instance u2"), "found: {err}");
    }

    #[test]
    fn probability_files_read_and_garbled_ones_fail() {
        let found = parse_probabilities("# heading\na  0.25\nb 1\n").unwrap();
        assert_eq!(found, BTreeMap::from([("a".to_string(), 0.25), ("b".to_string(), 1.0)]));
        let cases = [
            ("a 0.2 0.3\n", "expected a net and a probability"),
            ("a x\n", "'x' is not a number"),
            ("a 1.01\n", "lies outside 0 to 1"),
            ("a 0.1\na 0.2\n", "net a is given twice"),
            ("# only\n", "no probability"),
        ];
        for (text, expected) in cases {
            let err = parse_probabilities(text).unwrap_err();
            assert!(err.contains(expected), "'{text}' gave '{err}', expected '{expected}'");
        }
    }

    fn library() -> read::Library {
        read::parse(
            r#"library (t) {
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (nand4) {
    pin (Y) { direction : output; function : "!(A&B&C&D)"; }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (C) { direction : input; }
    pin (D) { direction : input; }
  }
  cell (inv) {
    pin (Y) { direction : output; function : "!A"; }
    pin (A) { direction : input; }
  }
  cell (lat) {
    latch ("IQ", "IQN") { data_in : "D"; enable : "G"; }
    pin (Q) { direction : output; function : "IQ"; }
    pin (D) { direction : input; }
    pin (G) { direction : input; clock : true; }
  }
}
"#,
        )
        .unwrap()
    }

    #[test]
    fn propagated_probabilities_by_hand() {
        // nand4 at 0.3, 0.8, 0.6, 0.1 is high with 1 - 0.0144 = 0.9856, and the
        // inverter it drives with 0.0144
        let text = "module top(a, b, c, d, y, z);\n input a; input b; input c; input d; output y; output z;\n\
            nand4 u0 (.A(a), .B(b), .C(c), .D(d), .Y(y));\n inv u1 (.A(y), .Y(z));\nendmodule\n";
        let netlist = netlist::parse(text).unwrap();
        let design = Design::new(&netlist, &design::models(&library(), &netlist).unwrap(), "made-up").unwrap();
        let found = propagate(&design, &[0.3, 0.8, 0.6, 0.1]).unwrap();
        let y = found[design.net_index("y").unwrap()].unwrap();
        let z = found[design.net_index("z").unwrap()].unwrap();
        assert!((y - 0.9856).abs() < 1e-12 && (z - 0.0144).abs() < 1e-12, "y {y}, z {z}: expected 0.9856 and 0.0144");
        let a = found[design.net_index("a").unwrap()].unwrap();
        assert!((a - 0.3).abs() < 1e-15, "input a came back as {a}");

        // every input at 1 evaluates one assignment
        let found = propagate(&design, &[1.0; 4]).unwrap();
        assert_eq!(found[design.net_index("y").unwrap()], Some(0.0));
        assert!(propagate(&design, &[0.5; 3]).is_err(), "three probabilities for four inputs passed");
        assert!(propagate(&design, &[0.5, 0.5, 0.5, 1.5]).is_err(), "a probability of 1.5 passed");
    }

    #[test]
    fn latch_output_probability_by_hand() {
        // Q follows D while G is high and holds q otherwise:
        //   0.8 * 0.3 + 0.2 * 0.6 = 0.36, and with D and G swapped 0.3 * 0.8 + 0.7 * 0.6 = 0.66
        let text = "module top(d, g, q);\n input d; input g; output q;\n lat u0 (.D(d), .G(g), .Q(q));\nendmodule\n";
        let netlist = netlist::parse(text).unwrap();
        let design = Design::new(&netlist, &design::models(&library(), &netlist).unwrap(), "made-up").unwrap();
        assert_eq!(design.free_names(), ["d", "g", "q"]);
        let q = design.net_index("q").unwrap();
        for (given, expected) in [([0.3, 0.8, 0.6], 0.36), ([0.8, 0.3, 0.6], 0.66)] {
            let found = propagate(&design, &given).unwrap()[q].unwrap();
            assert!((found - expected).abs() < 1e-12, "D {} G {}: Q at {found}, expected {expected}", given[0], given[1]);
        }
    }

    #[test]
    fn free_variables_just_past_the_limit_fail() {
        let build = |count: usize| {
            let inputs: Vec<String> = (0..count).map(|i| format!("i{i}")).collect();
            let mut text = format!("module wide({}, y);\n", inputs.join(", "));
            for input in &inputs {
                writeln!(text, " input {input};").unwrap();
            }
            text.push_str(" output y;\n inv u0 (.A(i0), .Y(y));\nendmodule\n");
            let netlist = netlist::parse(&text).unwrap();
            Design::new(&netlist, &design::models(&library(), &netlist).unwrap(), "made-up").unwrap()
        };
        let at = build(MAX_FREE);
        assert!(propagate(&at, &vec![0.5; MAX_FREE]).is_ok(), "{MAX_FREE} free variables failed");
        let past = build(MAX_FREE + 1);
        let err = propagate(&past, &vec![0.5; MAX_FREE + 1]).unwrap_err().to_string();
        assert!(err.contains("17 inputs and stored values, past the 16"), "found: {err}");
    }
}
