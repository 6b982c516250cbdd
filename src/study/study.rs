// ---------------------------------------------------------------------------
// study/study.rs : sky130 leakage on extracted against plain netlists
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use serde::{Deserialize, Serialize};

use crate::check::compare::{self, match_cell, CellMatch};
use crate::check::oracle;
use crate::error::{io, Error, Result};
use crate::kit::kit::{Corner, Kit};
use crate::liberty::read::{read, Cell, Library};
use crate::logic::{combinational, parse_when, State, SAMPLE_SEED};
use crate::spice::trouble;
use crate::worker::cache::{program_on_path, write_atomic};
use crate::worker::results::StateResult;

// ---- study set-up ----

pub const KIT: &str = "sky130_fd_sc_hd";

/// The kit's reference corners, as the kit comparison judges them.
pub const CORNERS: [&str; 4] = ["tt_025C_1v80", "tt_100C_1v80", "ss_n40C_1v60", "ff_n40C_1v95"];

pub const EXTRACT_CONFIG: &str = "signoff/sky130_fd_sc_hd.toml";
pub const EXTRACT_CORES: usize = 1;

/// States per cell and corner shown with their source currents.
pub const SHOWN_STATES: usize = 2;

pub fn extracted_folder(root: &Path) -> PathBuf {
    root.join("build/study/extracted")
}

pub fn json_path(root: &Path) -> PathBuf {
    root.join("build/study/extracted_sky130.json")
}

pub fn report_path(root: &Path) -> PathBuf {
    root.join("build/reports/study_extracted_sky130.txt")
}

/// `signoff extract` on the kit's own sign-off configuration, run from the
/// project root. The `--out` folder is emptied by signoff first, so it is kept
/// apart from the folder of `signoff run`.
pub fn extract_command(cells: &[String]) -> Vec<String> {
    let mut words = vec!["signoff".to_string(), "extract".to_string(), EXTRACT_CONFIG.to_string()];
    words.extend(cells.iter().cloned());
    for word in ["-j", &EXTRACT_CORES.to_string(), "--out", "build/study/extract", "--to", "build/study/extracted"] {
        words.push(word.to_string());
    }
    words
}

// ---- results ----

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Netlist {
    Plain,
    Extracted,
}

impl Netlist {
    pub fn name(self) -> &'static str {
        match self {
            Netlist::Plain => "plain",
            Netlist::Extracted => "extracted",
        }
    }
}

/// Current that one source delivers into its instance (minus ngspice's branch current).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct SourceCurrent {
    pub pin: String,
    pub volts: f64,
    pub input: bool,
    pub delivered_a: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StateValues {
    pub when: String,
    pub power_w: f64,
    pub sources: Vec<SourceCurrent>,
}

/// One batch deck. A failed run keeps its reason and log, and no state.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Run {
    pub netlist: Netlist,
    pub netlist_file: PathBuf,
    pub folder: PathBuf,
    pub log: Option<PathBuf>,
    pub seconds: f64,
    pub failure: Option<String>,
    /// Every line of a failed run's log that the session's classifier rejects.
    pub log_trouble: Vec<String>,
    pub states: Vec<StateValues>,
}

impl Run {
    /// Every state's values, or None for a failed run.
    pub fn values(&self) -> Option<&[StateValues]> {
        match self.failure {
            Some(_) => None,
            None => Some(&self.states),
        }
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Pair {
    pub cell: String,
    pub corner: String,
    pub vdd_v: f64,
    pub temp_c: f64,
    pub plain: Run,
    pub extracted: Run,
    pub median_ratio: Option<f64>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Study {
    pub kit: String,
    /// "foldleak VERSION study-extracted, ngspice-N"
    pub run: String,
    pub ngspice: String,
    pub options: String,
    pub models: PathBuf,
    pub extract_command: String,
    pub body_pins_only_on_bodies: Vec<String>,
    pub pairs: Vec<Pair>,
    /// The kit's Liberty of each reference corner, read for the kit comparison.
    pub tables: Vec<(String, PathBuf)>,
    /// Run of `foldleak compare` whose figures stand in the written column.
    pub flow_run: String,
    pub kit_figures: Vec<KitFigures>,
}

impl Study {
    pub fn pair(&self, cell: &str, corner: &str) -> Option<&Pair> {
        self.pairs.iter().find(|pair| pair.cell == cell && pair.corner == corner)
    }

    pub fn kit_figures(&self, cell: &str, corner: &str) -> Option<&KitFigures> {
        self.kit_figures.iter().find(|found| found.cell == cell && found.corner == corner)
    }
}

/// Power of every state of one netlist at one corner, as `(when, power_w)` in
/// counting order, to be matched with the kit's table. None when the run failed
/// or the cell or corner was not studied.
pub fn state_powers(study: &Study, cell: &str, corner: &str, netlist: Netlist) -> Option<Vec<(String, f64)>> {
    let pair = study.pair(cell, corner)?;
    let run = match netlist {
        Netlist::Plain => &pair.plain,
        Netlist::Extracted => &pair.extracted,
    };
    Some(run.values()?.iter().map(|state| (state.when.clone(), state.power_w)).collect())
}

// ---- kit comparison ----

/// One netlist of one cell at one reference corner against the kit's table.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum KitMatch {
    /// The run failed, so no state was matched.
    Failed,
    /// compare's matching turned the states down, for the reason given.
    Refused(String),
    /// |ours - kit| / kit and ours / kit of every matched state, in our state order.
    Matched { errors: Vec<f64>, ratios: Vec<f64> },
}

impl KitMatch {
    pub fn from_match(found: &CellMatch) -> KitMatch {
        KitMatch::Matched {
            errors: found.pairs.iter().map(|pair| pair.error).collect(),
            ratios: found.pairs.iter().map(|pair| pair.ratio).collect(),
        }
    }

    pub fn median_error(&self) -> Option<f64> {
        match self {
            KitMatch::Matched { errors, .. } => compare::median(errors),
            _ => None,
        }
    }

    pub fn median_ratio(&self) -> Option<f64> {
        match self {
            KitMatch::Matched { ratios, .. } => compare::median(ratios),
            _ => None,
        }
    }
}

/// Median error and median ratio over every state of several matches, as
/// compare pools a corner. None when any of them has no states matched.
pub fn pooled(matches: &[&KitMatch]) -> Option<(f64, f64)> {
    let mut errors = Vec::new();
    let mut ratios = Vec::new();
    for found in matches {
        let KitMatch::Matched { errors: e, ratios: r } = found else { return None };
        errors.extend_from_slice(e);
        ratios.extend_from_slice(r);
    }
    Some((compare::median(&errors)?, compare::median(&ratios)?))
}

/// Our states of one run matched with the kit's cell by `compare::match_cell`.
/// `powers` is None for a failed run. The batch deck has no re-solve, so
/// `power_resolve_w` is left NaN, which the matching does not read.
pub fn kit_match(kit_cell: &Cell, unit_w: f64, corner: &str, powers: Option<Vec<(String, f64)>>) -> Result<KitMatch> {
    let Some(powers) = powers else { return Ok(KitMatch::Failed) };
    let mut states = Vec::new();
    for (when, power_w) in powers {
        let literals = parse_when(&when).map_err(|e| Error::Check(format!("{} {corner} state \"{when}\": {e}", kit_cell.name)))?;
        states.push(StateResult { when, literals, power_w, power_resolve_w: f64::NAN, ..StateResult::default() });
    }
    Ok(match match_cell(kit_cell, unit_w, corner, &states) {
        Ok(found) => KitMatch::from_match(&found),
        Err(error) => KitMatch::Refused(error.to_string()),
    })
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct KitFigures {
    pub cell: String,
    pub corner: String,
    pub plain: KitMatch,
    pub extracted: KitMatch,
    /// The written flow's match from `foldleak compare`.
    pub written: KitMatch,
}

/// Both netlists of every studied cell and corner against the kit's tables,
/// beside the written flow's matches.
fn kit_figures(study: &Study, kit: &Kit, libraries: &[(String, Library)], flow: &[CellMatch]) -> Result<Vec<KitFigures>> {
    let mut figures = Vec::new();
    for (corner, library) in libraries {
        for short in &kit.cells {
            let full = kit.full_name(short);
            let kit_cell = library.cell(&full).ok_or_else(|| {
                Error::Check(format!("kit {} corner {corner}: kit Liberty has no cell {full}", kit.name))
            })?;
            let unit_w = library.units.leakage_power_w;
            let written = flow
                .iter()
                .find(|found| found.cell == full && found.corner == *corner)
                .ok_or_else(|| Error::Check(format!("foldleak compare gave no match of {full} at {corner}")))?;
            figures.push(KitFigures {
                cell: short.clone(),
                corner: corner.clone(),
                plain: kit_match(kit_cell, unit_w, corner, state_powers(study, short, corner, Netlist::Plain))?,
                extracted: kit_match(kit_cell, unit_w, corner, state_powers(study, short, corner, Netlist::Extracted))?,
                written: KitMatch::from_match(written),
            });
        }
    }
    Ok(figures)
}

// ---- shared study ----

/// Median ours / kit per cell from section 2 of the shared study *sky130 shipped
/// leakage against the open models*, as (cell, corner, plain, extracted). They
/// are quoted beside our figures only.
pub const SHARED: [(&str, &str, f64, f64); 8] = [
    ("inv_1",   "tt_025C_1v80", 0.70, 0.65),
    ("nand2_1", "tt_025C_1v80", 0.87, 0.70),
    ("nand4_1", "tt_025C_1v80", 1.97, 0.43),
    ("buf_8",   "tt_025C_1v80", 2.21, 2.19),
    ("inv_1",   "tt_100C_1v80", 0.47, 0.54),
    ("nand2_1", "tt_100C_1v80", 0.46, 0.83),
    ("nand4_1", "tt_100C_1v80", 0.18, 0.77),
    ("buf_8",   "tt_100C_1v80", 0.068, 0.073),
];

/// Pooled plain medians of the same section at our reference corners.
pub const SHARED_POOLED: [(&str, f64); 4] =
    [("tt_025C_1v80", 1.69), ("tt_100C_1v80", 0.18), ("ss_n40C_1v60", 2.88), ("ff_n40C_1v95", 2.95)];

/// Two medians agree when they lie within 5 % of each other. The worker is held
/// to the oracle within 5 % state by state, so a median ratio of the written flow
/// should lie that close to the plain study's.
pub const AGREEMENT: f64 = 0.05;

pub fn agrees(ours: f64, other: f64) -> bool {
    (ours / other - 1.0).abs() <= AGREEMENT
}

// ---- ratios ----

#[derive(Debug, Clone, PartialEq)]
pub struct Ratio {
    pub when: String,
    pub plain_w: f64,
    pub extracted_w: f64,
    pub ratio: f64,
}

/// Extracted over plain power of every state where both runs hold a positive
/// value. Both runs must list the same states in the same order.
pub fn ratios(plain: &[StateValues], extracted: &[StateValues]) -> Result<Vec<Ratio>> {
    let plain_whens: Vec<&str> = plain.iter().map(|s| s.when.as_str()).collect();
    let extracted_whens: Vec<&str> = extracted.iter().map(|s| s.when.as_str()).collect();
    if plain_whens != extracted_whens {
        return Err(Error::Check(format!("plain states {plain_whens:?} differ from extracted {extracted_whens:?}")));
    }
    Ok(plain
        .iter()
        .zip(extracted)
        .filter(|(p, e)| p.power_w > 0.0 && e.power_w > 0.0)
        .map(|(p, e)| Ratio { when: p.when.clone(), plain_w: p.power_w, extracted_w: e.power_w, ratio: e.power_w / p.power_w })
        .collect())
}

pub fn median(values: &[f64]) -> Option<f64> {
    let mut sorted: Vec<f64> = values.iter().copied().filter(|v| v.is_finite()).collect();
    if sorted.is_empty() || sorted.len() != values.len() {
        return None;
    }
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Some(if sorted.len() % 2 == 1 { sorted[middle] } else { (sorted[middle - 1] + sorted[middle]) / 2.0 })
}

/// States ordered by how far their ratio lies from 1, on a log scale.
pub fn widest(ratios: &[Ratio], count: usize) -> Vec<Ratio> {
    let mut sorted = ratios.to_vec();
    sorted.sort_by(|a, b| b.ratio.ln().abs().total_cmp(&a.ratio.ln().abs()));
    sorted.truncate(count);
    sorted
}

// ---- source differences ----

#[derive(Debug, Clone, PartialEq)]
pub struct SourceChange {
    pub pin: String,
    pub volts: f64,
    pub input: bool,
    pub plain_a: f64,
    pub extracted_a: f64,
    pub change_a: f64,
}

/// Where the change of one state's power flows. The carrier is the driven source
/// (above 0 V) whose delivered current changes most, and the return is the 0 V
/// source whose current changes most the other way. Shares are of the change in
/// current delivered by every driven source together.
#[derive(Debug, Clone, PartialEq)]
pub struct Difference {
    pub when: String,
    pub changes: Vec<SourceChange>,
    pub supplied_change_a: f64,
    pub carrier: Option<(String, f64)>,
    pub return_path: Option<(String, f64)>,
}

pub fn difference(plain: &StateValues, extracted: &StateValues) -> Result<Difference> {
    let plain_pins: Vec<&str> = plain.sources.iter().map(|s| s.pin.as_str()).collect();
    let extracted_pins: Vec<&str> = extracted.sources.iter().map(|s| s.pin.as_str()).collect();
    if plain.when != extracted.when || plain_pins != extracted_pins {
        return Err(Error::Check(format!(
            "state {} with sources {plain_pins:?} against state {} with {extracted_pins:?}",
            plain.when, extracted.when
        )));
    }

    let changes: Vec<SourceChange> = plain
        .sources
        .iter()
        .zip(&extracted.sources)
        .map(|(p, e)| SourceChange {
            pin: p.pin.clone(),
            volts: p.volts,
            input: p.input,
            plain_a: p.delivered_a,
            extracted_a: e.delivered_a,
            change_a: e.delivered_a - p.delivered_a,
        })
        .collect();

    let supplied_change_a: f64 = changes.iter().filter(|c| c.volts > 0.0).map(|c| c.change_a).sum();
    let share = |change_a: f64| if supplied_change_a != 0.0 { change_a / supplied_change_a } else { f64::NAN };
    let carrier = changes
        .iter()
        .filter(|c| c.volts > 0.0)
        .max_by(|a, b| a.change_a.abs().total_cmp(&b.change_a.abs()))
        .map(|c| (c.pin.clone(), share(c.change_a)));
    let return_path = changes
        .iter()
        .filter(|c| c.volts == 0.0 && c.change_a * supplied_change_a < 0.0)
        .max_by(|a, b| a.change_a.abs().total_cmp(&b.change_a.abs()))
        .map(|c| (c.pin.clone(), -share(c.change_a)));
    Ok(Difference { when: plain.when.clone(), changes, supplied_change_a, carrier, return_path })
}

// ---- netlist checks ----

/// True when `pin` reaches only the fourth (body) node of four-terminal device
/// instances and capacitors, so that its current is body current alone.
pub fn only_on_bodies(subckt: &str, pin: &str) -> bool {
    for line in subckt.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let kind = first.chars().next().unwrap_or('*').to_ascii_lowercase();
        if matches!(kind, '*' | '.' | 'c') {
            continue;
        }
        let nodes: Vec<&str> = words[1..].iter().copied().take_while(|word| !word.contains('=')).collect();
        let Some((_, terminals)) = nodes.split_last() else { continue };
        for (position, node) in terminals.iter().enumerate() {
            if node.eq_ignore_ascii_case(pin) && !(matches!(kind, 'x' | 'm') && terminals.len() == 4 && position == 3) {
                return false;
            }
        }
    }
    true
}

// ---- extraction ----

fn extract(root: &Path, kit: &Kit) -> Result<String> {
    let cells: Vec<String> = kit.cells.iter().map(|cell| kit.full_name(cell)).collect();
    let words = extract_command(&cells);
    let text = words.join(" ");
    let log_folder = root.join("build/study");
    fs::create_dir_all(&log_folder).map_err(io(&log_folder))?;
    let log = log_folder.join("extract.log");
    let program = program_on_path(&words[0])?;
    let output = Command::new(program)
        .args(&words[1..])
        .current_dir(root)
        .output()
        .map_err(|e| Error::Run { context: text.clone(), message: format!("cannot start: {e}") })?;
    fs::write(&log, [output.stdout.as_slice(), output.stderr.as_slice()].concat()).map_err(io(&log))?;
    if !output.status.success() {
        return Err(Error::Run { context: text, message: format!("ended with {} (log {})", output.status, log.display()) });
    }

    // every cell must come back as a netlist holding its subcircuit
    for cell in &cells {
        let path = extracted_folder(root).join(format!("{cell}.spice"));
        let netlist = fs::read_to_string(&path).map_err(|e| Error::Run {
            context: text.clone(),
            message: format!("wrote no {} ({e}, log {})", path.display(), log.display()),
        })?;
        if crate::kit::kit::subckt_from(&netlist, cell).is_none() {
            return Err(Error::Run { context: text.clone(), message: format!("{} holds no subckt {cell}", path.display()) });
        }
    }
    Ok(text)
}

// ---- runs ----

struct Task<'a> {
    kit: &'a Kit,
    corner: &'a Corner,
    cell: &'a Cell,
    states: &'a [State],
    netlist: Netlist,
    folder: PathBuf,
}

/// Lines of a batch log that the session's classifier rejects, in order. The
/// log holds stdout and stderr together, so the title echo is skipped here.
pub fn trouble_lines(log: &str) -> Vec<String> {
    log.lines()
        .filter(|line| !line.starts_with("Circuit: "))
        .filter_map(|line| trouble(line).map(|_| line.trim().to_string()))
        .collect()
}

/// Port of an oracle source (`v3_vpwr` is VPWR), spelt as the subcircuit spells it.
fn port_of(source: &str, ports: &[String]) -> String {
    let lower = source.split_once('_').map(|(_, port)| port).unwrap_or(source);
    ports.iter().find(|port| port.eq_ignore_ascii_case(lower)).cloned().unwrap_or_else(|| lower.to_string())
}

fn simulate(task: &Task, program: &Path) -> Run {
    let start = Instant::now();
    let mut run = Run {
        netlist: task.netlist,
        netlist_file: task.kit.netlist_for(&task.cell.name),
        folder: task.folder.clone(),
        log: None,
        seconds: 0.0,
        failure: None,
        log_trouble: Vec::new(),
        states: Vec::new(),
    };
    let cleared = match task.folder.exists() {
        true => fs::remove_dir_all(&task.folder).map_err(io(&task.folder)),
        false => Ok(()),
    };

    let outcome = cleared.and_then(|_| oracle::render(task.kit, task.corner, task.cell, task.states)).and_then(|deck| {
        let currents = oracle::simulate(task.kit, task.corner, &task.cell.name, &deck, program, &task.folder)?;
        Ok((deck, currents))
    });
    let log = task.folder.join("oracle.log");
    if log.is_file() {
        run.log = Some(log);
    }
    match outcome {
        Ok((deck, currents)) => {
            let ports = task.kit.subckt(&task.cell.name).map(|subckt| subckt.ports).unwrap_or_default();
            for ((state, sources), currents) in task.states.iter().zip(&deck.sources).zip(&currents) {
                let values = sources
                    .iter()
                    .zip(currents)
                    .map(|(source, current_a)| SourceCurrent {
                        pin: port_of(&source.name, &ports),
                        volts: source.volts,
                        input: source.input,
                        delivered_a: -current_a,
                    })
                    .collect();
                run.states.push(StateValues {
                    when: state.when(),
                    power_w: oracle::delivered_power(sources, currents),
                    sources: values,
                });
            }
        }
        Err(error) => {
            run.failure = Some(error.to_string());
            if let Some(log) = &run.log {
                run.log_trouble = fs::read_to_string(log).map(|text| trouble_lines(&text)).unwrap_or_default();
            }
        }
    }
    run.seconds = start.elapsed().as_secs_f64();
    run
}

/// Keeps the combinational cells of the kit. A latch or flip-flop needs its stored
/// value set and a three-state cell its output held, which the study's decks do
/// not do, so their figures would mean nothing.
fn studied_cells(kit: &mut Kit) -> Result<()> {
    let library = read(&kit.liberty).map_err(|e| Error::Kit(format!("kit {} Liberty {}: {e}", kit.name, kit.liberty.display())))?;
    let mut kept = Vec::new();
    for short in &kit.cells {
        let full = kit.full_name(short);
        let cell = library.cell(&full).ok_or_else(|| Error::Kit(format!("kit {} Liberty has no cell {full}", kit.name)))?;
        if crate::worker::characterise::kind(cell)? == crate::worker::characterise::Kind::Combinational {
            kept.push(short.clone());
        }
    }
    kit.cells = kept;
    Ok(())
}

/// Extracts the kit's cells with signoff, then runs one batch deck per cell,
/// corner and netlist through the oracle's renderer and runner, `jobs` at a time.
pub fn run(root: &Path, jobs: usize) -> Result<Study> {
    if jobs == 0 {
        return Err(Error::Usage("--jobs must be at least 1".to_string()));
    }
    let mut kit = Kit::load(root, KIT)?;
    kit.apply_env();
    studied_cells(&mut kit)?;
    if kit.reference != CORNERS {
        return Err(Error::Check(format!("kit {} reference corners {:?} differ from the study's {CORNERS:?}", kit.name, kit.reference)));
    }

    // kit tables and the written flow's comparison, read before the long runs
    let mut libraries = Vec::new();
    let mut tables = Vec::new();
    for corner in CORNERS {
        let table = kit.table_for(corner);
        let library = read(&table)
            .map_err(|e| Error::Check(format!("kit {} corner {corner}: kit Liberty {}: {e}", kit.name, table.display())))?;
        libraries.push((corner.to_string(), library));
        tables.push((corner.to_string(), table));
    }
    let flow = compare::run(root, KIT)?;

    let extract_command = extract(root, &kit)?;
    let mut extracted = kit.clone();
    extracted.netlist = extracted_folder(root).join("{cell}.spice").display().to_string();
    extracted.netlist_kind = "Magic-extracted by signoff extract, with junction areas and perimeters".to_string();

    // cells and states
    let library = read(&kit.liberty).map_err(|e| Error::Kit(format!("kit {} Liberty {}: {e}", kit.name, kit.liberty.display())))?;
    let mut cells = Vec::new();
    for short in &kit.cells {
        let full = kit.full_name(short);
        let cell = library
            .cell(&full)
            .ok_or_else(|| Error::Kit(format!("kit {} Liberty {} has no cell {full}", kit.name, kit.liberty.display())))?
            .clone();
        let plain_ports = kit.subckt(&full)?.ports;
        let extracted_ports = extracted.subckt(&full)?.ports;
        if plain_ports != extracted_ports {
            return Err(Error::Check(format!("{full}: extracted ports {extracted_ports:?} differ from plain {plain_ports:?}")));
        }
        let states = combinational(&oracle::input_ports(&kit, &cell)?, SAMPLE_SEED);
        cells.push((short.clone(), cell, states));
    }
    let corners: Vec<Corner> = CORNERS.iter().map(|name| kit.corner(name).cloned()).collect::<Result<_>>()?;

    // body pins
    let mut body_pins_only_on_bodies = Vec::new();
    for pin in ["VPB", "VNB"] {
        let mut everywhere = true;
        for (_, cell, _) in &cells {
            for netlist_kit in [&kit, &extracted] {
                everywhere &= only_on_bodies(&netlist_kit.subckt(&cell.name)?.text, pin);
            }
        }
        if everywhere {
            body_pins_only_on_bodies.push(pin.to_string());
        }
    }

    // tasks in report order
    let mut tasks = Vec::new();
    for (short, cell, states) in &cells {
        for corner in &corners {
            for (netlist, netlist_kit) in [(Netlist::Plain, &kit), (Netlist::Extracted, &extracted)] {
                let folder = root.join("build/study/run").join(netlist.name()).join(&corner.name).join(short);
                tasks.push(Task { kit: netlist_kit, corner, cell, states, netlist, folder });
            }
        }
    }

    let program = program_on_path("ngspice")?;
    let next = AtomicUsize::new(0);
    let done: Mutex<Vec<Option<Run>>> = Mutex::new(vec![None; tasks.len()]);
    std::thread::scope(|scope| {
        for _ in 0..jobs.min(tasks.len()) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(task) = tasks.get(index) else { break };
                let run = simulate(task, &program);
                let outcome = match &run.failure {
                    Some(reason) => format!("FAILED: {reason}"),
                    None => format!("{} states", run.states.len()),
                };
                println!("{:<9} {:<13} {:<28} {:>6.1} s  {outcome}", task.netlist.name(), task.corner.name, task.cell.name, run.seconds);
                done.lock().unwrap_or_else(|poisoned| poisoned.into_inner())[index] = Some(run);
            });
        }
    });
    let mut runs = done.into_inner().unwrap_or_else(|poisoned| poisoned.into_inner()).into_iter();

    // pairs
    let mut pairs = Vec::new();
    for (short, _, _) in &cells {
        for corner in &corners {
            let (Some(Some(plain)), Some(Some(extracted))) = (runs.next(), runs.next()) else {
                return Err(Error::Check(format!("{short} {}: a run left no result", corner.name)));
            };
            let median_ratio = match (plain.values(), extracted.values()) {
                (Some(p), Some(e)) => {
                    let found = ratios(p, e)?;
                    median(&found.iter().map(|r| r.ratio).collect::<Vec<_>>())
                }
                _ => None,
            };
            pairs.push(Pair {
                cell: short.clone(),
                corner: corner.name.clone(),
                vdd_v: corner.vdd,
                temp_c: corner.temp,
                plain,
                extracted,
                median_ratio,
            });
        }
    }

    let version = oracle::ngspice_version(&program)?;
    let ngspice = version.split_whitespace().find(|w| w.starts_with("ngspice-")).unwrap_or("ngspice").to_string();
    let mut study = Study {
        kit: kit.name.clone(),
        run: format!("foldleak {} study-extracted, {ngspice}", env!("CARGO_PKG_VERSION")),
        ngspice,
        options: kit.options.clone(),
        models: kit.models.clone(),
        extract_command,
        body_pins_only_on_bodies,
        pairs,
        tables,
        flow_run: flow.run.clone(),
        kit_figures: Vec::new(),
    };
    study.kit_figures = kit_figures(&study, &kit, &libraries, &flow.matches)?;
    Ok(study)
}

// ---- report ----

fn amps(value: f64) -> String {
    if value == 0.0 {
        "0".to_string()
    } else {
        format!("{value:+.2e}")
    }
}

fn percent(value: f64) -> String {
    if value.is_finite() {
        format!("{:.0} %", value * 100.0)
    } else {
        "n/a".to_string()
    }
}

pub fn report_text(study: &Study) -> Result<String> {
    let mut text = String::new();
    let cells: Vec<&str> = {
        let mut names: Vec<&str> = Vec::new();
        for pair in &study.pairs {
            if !names.contains(&pair.cell.as_str()) {
                names.push(&pair.cell);
            }
        }
        names
    };

    writeln!(text, "{} leakage on extracted and plain netlists", study.kit).unwrap();
    writeln!(text).unwrap();
    writeln!(text, "run        {}", study.run).unwrap();
    writeln!(text, "compare    {}", study.flow_run).unwrap();
    for (index, (corner, table)) in study.tables.iter().enumerate() {
        let label = if index == 0 { "tables" } else { "" };
        writeln!(text, "{label:<10} {corner:<13} {}", table.display()).unwrap();
    }
    writeln!(text).unwrap();
    writeln!(text, "1. Method").unwrap();
    writeln!(text).unwrap();
    writeln!(
        text,
        "Every state of each cell is solved in one batch deck per netlist and corner, rendered and run by the\n\
         oracle's own code ({}, ngspice -b, options {}, models {}).\n\
         The plain netlist is the kit's SPICE netlist. The extracted netlists are written from the project root by\n\n    {}\n",
        study.ngspice,
        study.options,
        study.models.display(),
        study.extract_command
    )
    .unwrap();
    writeln!(
        text,
        "A run with any error, warning, stepping or convergence line, or with the pseudo-transient operating\n\
         point, is listed as failed and carries no value. Currents are those delivered by each source into its\n\
         instance, so a negative current is taken back by the source."
    )
    .unwrap();
    let body = &study.body_pins_only_on_bodies;
    if body.is_empty() {
        writeln!(text, "VPB and VNB reach other device terminals than the bodies in at least one netlist.").unwrap();
    } else {
        writeln!(
            text,
            "In both netlists of every cell {} reach only MOS body terminals and wiring capacitors, so their DC\n\
             current is body current (junctions, and GIDL where the model has it).",
            body.join(" and ")
        )
        .unwrap();
    }

    // medians
    writeln!(text).unwrap();
    writeln!(text, "2. Median ratio, extracted over plain").unwrap();
    writeln!(text).unwrap();
    writeln!(text, "The median over each cell's states of extracted over plain power is given below.").unwrap();
    writeln!(text).unwrap();
    write!(text, "{:<10}", "cell").unwrap();
    for corner in CORNERS {
        write!(text, " {corner:>14}").unwrap();
    }
    writeln!(text).unwrap();
    for cell in &cells {
        write!(text, "{cell:<10}").unwrap();
        for corner in CORNERS {
            let cell_text = match study.pair(cell, corner) {
                Some(Pair { median_ratio: Some(ratio), .. }) => format!("{ratio:.3}"),
                Some(pair) if pair.plain.failure.is_some() || pair.extracted.failure.is_some() => "failed".to_string(),
                Some(_) => "no ratio".to_string(),
                None => "not run".to_string(),
            };
            write!(text, " {cell_text:>14}").unwrap();
        }
        writeln!(text).unwrap();
    }

    // states without a ratio
    let mut unrated = Vec::new();
    for pair in &study.pairs {
        if let (Some(p), Some(e)) = (pair.plain.values(), pair.extracted.values()) {
            let rated = ratios(p, e)?.len();
            if rated != p.len() {
                unrated.push(format!("{} {}: {} of {} states have a power at or below zero", pair.cell, pair.corner, p.len() - rated, p.len()));
            }
        }
    }
    if !unrated.is_empty() {
        writeln!(text).unwrap();
        writeln!(text, "States with no positive power on either netlist have no ratio and stand outside the median:").unwrap();
        for line in unrated {
            writeln!(text, "    {line}").unwrap();
        }
    }

    kit_section(&mut text, study, &cells);
    shared_section(&mut text, study);

    // failures
    writeln!(text).unwrap();
    writeln!(text, "5. Failed runs").unwrap();
    writeln!(text).unwrap();
    let failed: Vec<(&Pair, &Run)> = study
        .pairs
        .iter()
        .flat_map(|pair| [(pair, &pair.plain), (pair, &pair.extracted)])
        .filter(|(_, run)| run.failure.is_some())
        .collect();
    if failed.is_empty() {
        writeln!(text, "Every run solved without a trouble line.").unwrap();
    } else {
        writeln!(
            text,
            "The runs below failed. Each deck solves every state of its cell together, so a failed deck gives no\n\
             state a value."
        )
        .unwrap();
        writeln!(text).unwrap();
        for (pair, run) in failed {
            let kinds = failure_kinds(run);
            if kinds.is_empty() {
                writeln!(text, "{} {} {}", pair.cell, pair.corner, run.netlist.name()).unwrap();
            } else {
                writeln!(text, "{} {} {}, rejected for {}", pair.cell, pair.corner, run.netlist.name(), kinds.join(", ")).unwrap();
            }
            writeln!(text, "    {}", run.failure.as_deref().unwrap_or_default()).unwrap();
            match &run.log {
                Some(log) => writeln!(text, "    log {}", log.display()).unwrap(),
                None => writeln!(text, "    no log was written").unwrap(),
            }
            if !run.log_trouble.is_empty() {
                writeln!(text, "    The log's rejected lines are:").unwrap();
                for line in &run.log_trouble {
                    writeln!(text, "        {line}").unwrap();
                }
            }
        }
    }

    // widest states
    writeln!(text).unwrap();
    writeln!(text, "6. States that differ most").unwrap();
    writeln!(text).unwrap();
    writeln!(
        text,
        "For each cell and corner the {SHOWN_STATES} states whose ratio lies furthest from 1 are listed below. Each\n\
         change is the extracted less the plain current that a source delivers, and the inputs are summed. The\n\
         last column names the driven source whose current changes most and the 0 V source that takes most of\n\
         it back, each as a share of the change delivered by every driven source, and the path between them.\n\
         Every source current of every state is kept in the study's JSON file."
    )
    .unwrap();
    writeln!(text).unwrap();
    let header = ["cell", "corner", "when", "plain_W", "extracted_W", "ratio", "VPWR_A", "VPB_A", "VGND_A", "VNB_A", "inputs_A"];
    writeln!(
        text,
        "{:<8} {:<13} {:<12} {:>10} {:>11} {:>7} {:>10} {:>10} {:>10} {:>10} {:>10}  carried by",
        header[0], header[1], header[2], header[3], header[4], header[5], header[6], header[7], header[8], header[9], header[10]
    )
    .unwrap();
    let body_only = study.body_pins_only_on_bodies.len() == 2;
    for pair in &study.pairs {
        let (Some(p), Some(e)) = (pair.plain.values(), pair.extracted.values()) else { continue };
        for ratio in widest(&ratios(p, e)?, SHOWN_STATES) {
            let plain_state = p.iter().find(|s| s.when == ratio.when).expect("ratio of a listed state");
            let extracted_state = e.iter().find(|s| s.when == ratio.when).expect("ratio of a listed state");
            let found = difference(plain_state, extracted_state)?;
            let change = |pin: &str| found.changes.iter().find(|c| c.pin == pin).map(|c| c.change_a).unwrap_or(f64::NAN);
            let inputs: f64 = found.changes.iter().filter(|c| c.input).map(|c| c.change_a).sum();
            let carried = match (&found.carrier, &found.return_path) {
                (Some((from, from_share)), Some((to, to_share))) => {
                    let path = if body_only { path_name(from, to) } else { "path not named" };
                    format!("{from} {} to {to} {} ({path})", percent(*from_share), percent(*to_share))
                }
                (Some((from, from_share)), None) => format!("{from} {}, no 0 V source takes it back", percent(*from_share)),
                _ => "no driven source".to_string(),
            };
            writeln!(
                text,
                "{:<8} {:<13} {:<12} {:>10.3e} {:>11.3e} {:>7.3} {:>10} {:>10} {:>10} {:>10} {:>10}  {carried}",
                pair.cell,
                pair.corner,
                ratio.when,
                ratio.plain_w,
                ratio.extracted_w,
                ratio.ratio,
                amps(change("VPWR")),
                amps(change("VPB")),
                amps(change("VGND")),
                amps(change("VNB")),
                amps(inputs)
            )
            .unwrap();
        }
    }
    Ok(text)
}

/// Kinds of trouble in a failed run's rejected lines, each once, in order.
pub fn failure_kinds(run: &Run) -> Vec<&'static str> {
    let mut kinds = Vec::new();
    for kind in run.log_trouble.iter().filter_map(|line| trouble(line)) {
        if !kinds.contains(&kind) {
            kinds.push(kind);
        }
    }
    kinds
}

fn figure(found: &KitMatch) -> String {
    match (found, found.median_error(), found.median_ratio()) {
        (_, Some(error), Some(ratio)) => format!("{:.1} % ({ratio:.3})", error * 100.0),
        (KitMatch::Failed, ..) => "failed".to_string(),
        (KitMatch::Refused(_), ..) => "refused".to_string(),
        _ => "no states".to_string(),
    }
}

fn pooled_figure(matches: &[&KitMatch]) -> String {
    match pooled(matches) {
        Some((error, ratio)) => format!("{:.1} % ({ratio:.3})", error * 100.0),
        None if matches.iter().any(|found| matches!(found, KitMatch::Failed)) => "failed".to_string(),
        None if matches.iter().any(|found| matches!(found, KitMatch::Refused(_))) => "refused".to_string(),
        None => "no states".to_string(),
    }
}

/// One row of the kit table: plain, written and extracted figures, and the
/// plain and written median ratios when both exist.
struct KitRow {
    cell: String,
    columns: [String; 3],
    ratios: Option<(f64, f64)>,
}

fn kit_section(text: &mut String, study: &Study, cells: &[&str]) {
    writeln!(text).unwrap();
    writeln!(text, "3. Against the kit's tables").unwrap();
    writeln!(text).unwrap();
    writeln!(
        text,
        "Both netlists are set against the kit's own table of each reference corner, read at run time, through\n\
         the matching of foldleak compare, so states are matched on logic values. Each figure is the median of\n\
         |ours - kit| / kit over the cell's matched states, with the median of ours / kit in parentheses. The\n\
         written column gives the same figures from foldleak compare for the written flow, whose worker results\n\
         come from libngspice. A failed run has no figure, and a corner is pooled over the states of its cells\n\
         only when every cell has figures."
    )
    .unwrap();
    writeln!(text).unwrap();
    writeln!(text, "The medians per cell and reference corner are given below.").unwrap();
    writeln!(text).unwrap();
    writeln!(text, "{:<13} {:<8} {:>16} {:>16} {:>16}", "corner", "cell", "plain", "written", "extracted").unwrap();

    // rows and pooled rows, with every plain ratio checked against the written flow
    let mut differences = Vec::new();
    let mut unchecked = Vec::new();
    let mut refused = Vec::new();
    for corner in CORNERS {
        let found: Vec<&KitFigures> =
            cells.iter().filter_map(|cell| study.kit_figures(cell, corner)).collect();
        if found.is_empty() {
            continue;
        }
        let mut rows = Vec::new();
        for figures in &found {
            rows.push(KitRow {
                cell: figures.cell.clone(),
                columns: [figure(&figures.plain), figure(&figures.written), figure(&figures.extracted)],
                ratios: figures.plain.median_ratio().zip(figures.written.median_ratio()),
            });
            for (name, side) in [("plain", &figures.plain), ("extracted", &figures.extracted)] {
                if let KitMatch::Refused(reason) = side {
                    refused.push(format!("{} {corner} {name}: {reason}", figures.cell));
                }
            }
        }
        let sides = |pick: fn(&KitFigures) -> &KitMatch| found.iter().map(|f| pick(f)).collect::<Vec<_>>();
        let (plain, written, extracted) = (sides(|f| &f.plain), sides(|f| &f.written), sides(|f| &f.extracted));
        rows.push(KitRow {
            cell: "pooled".to_string(),
            columns: [pooled_figure(&plain), pooled_figure(&written), pooled_figure(&extracted)],
            ratios: pooled(&plain).map(|p| p.1).zip(pooled(&written).map(|w| w.1)),
        });

        for KitRow { cell, columns: [plain, written, extracted], ratios } in rows {
            writeln!(text, "{corner:<13} {cell:<8} {plain:>16} {written:>16} {extracted:>16}").unwrap();
            match ratios {
                Some((ours, flow)) if !agrees(ours, flow) => {
                    differences.push(format!("{cell} {corner}: {ours:.3} plain against {flow:.3} written"))
                }
                Some(_) => {}
                None => unchecked.push(format!("{cell} {corner}")),
            }
        }
    }

    writeln!(text).unwrap();
    if differences.is_empty() {
        writeln!(
            text,
            "Every plain median ratio that has a figure lies within {:.0} % of the written flow's, as the oracle's\n\
             bound of 5 % per state between the two leads one to expect.",
            AGREEMENT * 100.0
        )
        .unwrap();
    } else {
        writeln!(text, "The plain median ratio differs from the written flow's by more than {:.0} % at:", AGREEMENT * 100.0).unwrap();
        for line in &differences {
            writeln!(text, "    {line}").unwrap();
        }
    }
    if !unchecked.is_empty() {
        writeln!(text, "The plain and written ratios could not be set side by side at: {}.", unchecked.join(", ")).unwrap();
    }
    if !refused.is_empty() {
        writeln!(text).unwrap();
        writeln!(text, "The matching turned down the states below.").unwrap();
        for line in &refused {
            writeln!(text, "    {line}").unwrap();
        }
    }
}

/// A shared figure as the study prints it, to two decimals or two digits.
fn quoted(value: f64) -> String {
    if value >= 0.1 {
        format!("{value:.2}")
    } else {
        format!("{value:.3}")
    }
}

struct SharedRow {
    cell: &'static str,
    corner: &'static str,
    netlist: Netlist,
    shared: f64,
    ours: Option<f64>,
    /// What stands in place of our figure when there is none.
    missing: String,
}

fn shared_section(text: &mut String, study: &Study) {
    writeln!(text).unwrap();
    writeln!(text, "4. Beside the shared study").unwrap();
    writeln!(text).unwrap();
    writeln!(
        text,
        "The shared study \"sky130 shipped leakage against the open models\" gives in its section 2 the median\n\
         of ours / kit per cell on plain and extracted netlists, from batch ngspice ops made while planning. Its\n\
         figures are set beside the median ratios of section 3 below. A figure counts as reproduced when ours\n\
         lies within {:.0} % of it, which is wider than the rounding of its two or three digits.",
        AGREEMENT * 100.0
    )
    .unwrap();
    writeln!(text).unwrap();
    writeln!(text, "The shared study's figures and ours are listed below.").unwrap();
    writeln!(text).unwrap();
    writeln!(text, "{:<8} {:<13} {:<9} {:>7} {:>7} {:>12}  reproduced", "cell", "corner", "netlist", "shared", "ours", "ours/shared")
        .unwrap();

    let mut rows = Vec::new();
    for (cell, corner, plain, extracted) in SHARED {
        for (netlist, shared) in [(Netlist::Plain, plain), (Netlist::Extracted, extracted)] {
            let side = study.kit_figures(cell, corner).map(|found| match netlist {
                Netlist::Plain => &found.plain,
                Netlist::Extracted => &found.extracted,
            });
            let missing = match side {
                None => "not run".to_string(),
                Some(KitMatch::Failed) => "failed".to_string(),
                Some(KitMatch::Refused(_)) => "refused".to_string(),
                Some(_) => "no states".to_string(),
            };
            rows.push(SharedRow { cell, corner, netlist, shared, ours: side.and_then(KitMatch::median_ratio), missing });
        }
    }
    for (corner, shared) in SHARED_POOLED {
        let plain: Vec<&KitMatch> = study.kit_figures.iter().filter(|f| f.corner == corner).map(|f| &f.plain).collect();
        let ours = if plain.is_empty() { None } else { pooled(&plain).map(|p| p.1) };
        let missing = if plain.is_empty() { "not run".to_string() } else { pooled_figure(&plain) };
        rows.push(SharedRow { cell: "pooled", corner, netlist: Netlist::Plain, shared, ours, missing });
    }

    let mut reproduced = 0;
    let mut missed = Vec::new();
    let mut without = Vec::new();
    for SharedRow { cell, corner, netlist, shared, ours, missing } in &rows {
        let name = netlist.name();
        match ours {
            Some(ours) => {
                let verdict = if agrees(*ours, *shared) { "yes" } else { "no" };
                writeln!(text, "{cell:<8} {corner:<13} {name:<9} {:>7} {ours:>7.3} {:>12.3}  {verdict}", quoted(*shared), ours / shared)
                    .unwrap();
                match verdict {
                    "yes" => reproduced += 1,
                    _ => missed.push(format!("{cell} {corner} {name} ({ours:.3} against {})", quoted(*shared))),
                }
            }
            None => {
                writeln!(text, "{cell:<8} {corner:<13} {name:<9} {:>7} {:>7} {:>12}  {missing}", quoted(*shared), "-", "-").unwrap();
                let pair = study.pair(cell, corner);
                let run = pair.map(|pair| if *netlist == Netlist::Plain { &pair.plain } else { &pair.extracted });
                let reason = match run.map(failure_kinds) {
                    Some(kinds) if !kinds.is_empty() => format!("{missing} on {}", kinds.join(", ")),
                    _ => missing.clone(),
                };
                without.push(format!("{cell} {corner} {name} ({reason})"));
            }
        }
    }

    writeln!(text).unwrap();
    writeln!(text, "Ours reproduce {reproduced} of the shared study's {} figures.", rows.len()).unwrap();
    if !missed.is_empty() {
        writeln!(text, "Not reproduced: {}.", missed.join(", ")).unwrap();
    }
    if !without.is_empty() {
        writeln!(text, "Without a figure of ours: {}.", without.join(", ")).unwrap();
    }
}

/// Path of a changed current from the driven source to the 0 V source that
/// takes it back. VPB and VNB must reach only device bodies.
pub fn path_name(from: &str, to: &str) -> &'static str {
    match (from, to) {
        ("VPWR", "VGND") => "channel",
        ("VPWR", "VNB") => "NMOS body",
        ("VPB", "VGND") => "PMOS body",
        ("VPB", "VNB") => "PMOS to NMOS body",
        _ => "input",
    }
}

pub fn write(root: &Path, study: &Study) -> Result<(PathBuf, PathBuf)> {
    let json = json_path(root);
    let report = report_path(root);
    for path in [&json, &report] {
        if let Some(parent) = path.parent() {
            fs::create_dir_all(parent).map_err(io(parent))?;
        }
    }
    let json_text = serde_json::to_string_pretty(study).map_err(|e| Error::Check(format!("study JSON: {e}")))?;
    write_atomic(&json, &json_text)?;
    write_atomic(&report, &report_text(study)?)?;
    Ok((json, report))
}

// ---- tests ----

#[cfg(test)]
mod tests {
    use super::*;

    fn state(when: &str, currents: &[(&str, f64, f64)]) -> StateValues {
        let sources: Vec<SourceCurrent> = currents
            .iter()
            .map(|(pin, volts, delivered_a)| SourceCurrent {
                pin: pin.to_string(),
                volts: *volts,
                input: !pin.starts_with('V'),
                delivered_a: *delivered_a,
            })
            .collect();
        let power_w = sources.iter().map(|s| s.volts * s.delivered_a).sum();
        StateValues { when: when.to_string(), power_w, sources }
    }

    fn run(netlist: Netlist, failure: Option<&str>, states: Vec<StateValues>) -> Run {
        Run {
            netlist,
            netlist_file: PathBuf::from("cell.spice"),
            folder: PathBuf::from("run"),
            log: Some(PathBuf::from("run/oracle.log")),
            seconds: 0.0,
            failure: failure.map(str::to_string),
            log_trouble: Vec::new(),
            states,
        }
    }

    // Made-up inverter, input high: the plain netlist leaks 2 pA from VPWR to VGND.
    // The extracted one adds 3 pA of PMOS body current from VPB, of which 2.5 pA
    // return through VGND and 0.5 pA through VNB.
    fn plain_high() -> StateValues {
        state("A", &[("VPWR", 1.8, 2e-12), ("VGND", 0.0, -2e-12), ("VPB", 1.8, 0.0), ("VNB", 0.0, 0.0), ("A", 1.8, 0.0)])
    }

    fn extracted_high() -> StateValues {
        state("A", &[("VPWR", 1.8, 2e-12), ("VGND", 0.0, -4.5e-12), ("VPB", 1.8, 3e-12), ("VNB", 0.0, -0.5e-12), ("A", 1.8, 0.0)])
    }

    fn low(scale: f64) -> StateValues {
        state("!A", &[("VPWR", 1.8, scale * 1e-12), ("VGND", 0.0, -scale * 1e-12), ("VPB", 1.8, 0.0), ("VNB", 0.0, 0.0), ("A", 0.0, 0.0)])
    }

    fn pair(plain: Run, extracted: Run) -> Study {
        let extracted_match = match extracted.failure {
            Some(_) => KitMatch::Failed,
            None => KitMatch::Matched { errors: vec![0.5, 0.25], ratios: vec![0.5, 1.25] },
        };
        Study {
            kit: KIT.to_string(),
            run: "foldleak 0.1.0 study-extracted, ngspice-45".to_string(),
            ngspice: "ngspice-45".to_string(),
            options: String::new(),
            models: PathBuf::new(),
            extract_command: String::new(),
            body_pins_only_on_bodies: vec!["VPB".to_string(), "VNB".to_string()],
            pairs: vec![Pair {
                cell: "inv_1".to_string(),
                corner: "ss_n40C_1v60".to_string(),
                vdd_v: 1.6,
                temp_c: -40.0,
                plain,
                extracted,
                median_ratio: None,
            }],
            tables: vec![("ss_n40C_1v60".to_string(), PathBuf::from("kit_ss_n40C_1v60.lib"))],
            flow_run: "foldleak 0.1.0 compare, ngspice-45".to_string(),
            kit_figures: vec![KitFigures {
                cell: "inv_1".to_string(),
                corner: "ss_n40C_1v60".to_string(),
                plain: KitMatch::Matched { errors: vec![1.0, 0.5], ratios: vec![2.0, 0.5] },
                extracted: extracted_match,
                written: KitMatch::Matched { errors: vec![1.1, 0.5], ratios: vec![2.1, 0.5] },
            }],
        }
    }

    // Made-up inverter table in pW, with A low and with A high
    fn kit_inverter(low_pw: f64, high_pw: f64) -> Cell {
        let text = format!(
            "library (made_up) {{\n  leakage_power_unit : \"1pW\";\n  capacitive_load_unit (1, ff);\n  cell (inv_1) {{\n\
             leakage_power () {{ value : {low_pw}; when : \"!A\"; }}\n\
             leakage_power () {{ value : {high_pw}; when : \"A\"; }}\n\
             pin (A) {{ direction : input; }}\n  pin (Y) {{ direction : output; function : \"!A\"; }}\n  }}\n}}\n"
        );
        crate::liberty::read::parse(&text).unwrap().cells[0].clone()
    }

    fn powers(states: &[(&str, f64)]) -> Option<Vec<(String, f64)>> {
        Some(states.iter().map(|(when, power_w)| (when.to_string(), *power_w)).collect())
    }

    #[test]
    fn failed_run_has_no_value() {
        let failure = "oracle kit sky130_fd_sc_hd corner ss_n40C_1v60 cell inv_1: a pseudo-transient operating point on stdout";
        let study = pair(run(Netlist::Plain, None, vec![low(1.0), plain_high()]), run(Netlist::Extracted, Some(failure), Vec::new()));
        assert!(state_powers(&study, "inv_1", "ss_n40C_1v60", Netlist::Extracted).is_none(), "a failed run gave values");
        let plain = state_powers(&study, "inv_1", "ss_n40C_1v60", Netlist::Plain).unwrap();
        assert_eq!(plain.len(), 2, "plain states found {}, expected 2", plain.len());
        assert!(state_powers(&study, "inv_1", "tt_025C_1v80", Netlist::Plain).is_none(), "a corner not run gave values");

        // a failed run keeps no value even if states were left in it
        let stray = run(Netlist::Extracted, Some(failure), vec![low(1.0)]);
        assert!(stray.values().is_none(), "a failed run with states gave values");

        let text = report_text(&study).unwrap();
        let median_row = text.lines().find(|l| l.starts_with("inv_1")).unwrap();
        let expected = format!("{:<10} {:>14} {:>14} {:>14} {:>14}", "inv_1", "not run", "not run", "failed", "not run");
        assert_eq!(median_row, expected, "median row found against expected");
        assert!(text.contains("pseudo-transient") && text.contains("run/oracle.log"), "report lacks the reason or log:\n{text}");
    }

    #[test]
    fn kit_medians_of_unequal_values_in_both_orders() {
        // ours 8 pW against 4 pW (ratio 2, error 1) and 5 pW against 10 pW (ratio 0.5, error 0.5)
        let above_and_below = kit_match(&kit_inverter(4.0, 10.0), 1e-12, "ss_n40C_1v60", powers(&[("!A", 8e-12), ("A", 5e-12)])).unwrap();
        let found = (above_and_below.median_error().unwrap(), above_and_below.median_ratio().unwrap());
        assert!((found.0 - 0.75).abs() < 1e-12 && (found.1 - 1.25).abs() < 1e-12, "medians found {found:?}, expected (0.75, 1.25)");

        // ours and kit swapped: errors 0.5 and 1, ratios 0.5 and 2
        let swapped = kit_match(&kit_inverter(8.0, 5.0), 1e-12, "ss_n40C_1v60", powers(&[("!A", 4e-12), ("A", 10e-12)])).unwrap();
        let found = (swapped.median_error().unwrap(), swapped.median_ratio().unwrap());
        assert!((found.0 - 0.75).abs() < 1e-12 && (found.1 - 1.25).abs() < 1e-12, "swapped medians found {found:?}, expected (0.75, 1.25)");

        // states listed the other way round
        let reversed = kit_match(&kit_inverter(4.0, 10.0), 1e-12, "ss_n40C_1v60", powers(&[("A", 5e-12), ("!A", 8e-12)])).unwrap();
        assert_eq!(reversed.median_error(), above_and_below.median_error(), "state order changed the median error");
        assert_eq!(reversed.median_ratio(), above_and_below.median_ratio(), "state order changed the median ratio");

        // pooled over both: errors 1, 0.5, 0.5, 1 and ratios 2, 0.5, 0.5, 2
        let (error, ratio) = pooled(&[&above_and_below, &swapped]).unwrap();
        assert!((error - 0.75).abs() < 1e-12 && (ratio - 1.25).abs() < 1e-12, "pooled found ({error}, {ratio}), expected (0.75, 1.25)");
    }

    #[test]
    fn failed_run_has_no_kit_median() {
        let failed = kit_match(&kit_inverter(4.0, 10.0), 1e-12, "ss_n40C_1v60", None).unwrap();
        assert_eq!(failed, KitMatch::Failed);
        assert_eq!((failed.median_error(), failed.median_ratio()), (None, None), "a failed run gave a median");
        let matched = kit_match(&kit_inverter(4.0, 10.0), 1e-12, "ss_n40C_1v60", powers(&[("!A", 8e-12), ("A", 5e-12)])).unwrap();
        assert!(pooled(&[&matched, &failed]).is_none(), "a corner with a failed run was pooled");
        assert_eq!(pooled_figure(&[&matched, &failed]), "failed");

        // a state at zero power is turned down by compare's matching, with its reason
        let zero = kit_match(&kit_inverter(4.0, 10.0), 1e-12, "ss_n40C_1v60", powers(&[("!A", 0.0), ("A", 5e-12)])).unwrap();
        match &zero {
            KitMatch::Refused(reason) => assert!(reason.contains("cannot be taken"), "found: {reason}"),
            other => panic!("a zero-power state gave {other:?}"),
        }
        assert_eq!(zero.median_error(), None, "a refused match gave a median");

        // the report shows the failed extracted run and its pooled corner as failed
        let failure = "oracle kit sky130_fd_sc_hd corner ss_n40C_1v60 cell inv_1: gmin stepping on stderr";
        let study = pair(run(Netlist::Plain, None, vec![low(1.0), plain_high()]), run(Netlist::Extracted, Some(failure), Vec::new()));
        let text = report_text(&study).unwrap();
        let row = text.lines().find(|l| l.starts_with("ss_n40C_1v60  inv_1")).unwrap();
        let expected = format!("{:<13} {:<8} {:>16} {:>16} {:>16}", "ss_n40C_1v60", "inv_1", "75.0 % (1.250)", "80.0 % (1.300)", "failed");
        assert_eq!(row, expected, "kit row found against expected");
        let pooled_row = text.lines().find(|l| l.starts_with("ss_n40C_1v60  pooled")).unwrap();
        assert!(pooled_row.ends_with(" failed"), "pooled row: {pooled_row}");
        assert!(text.contains("Every plain median ratio that has a figure lies within 5 %"), "report:\n{text}");
    }

    #[test]
    fn ratio_and_median_in_both_orders() {
        let plain = [low(1.0), plain_high()];
        let extracted = [low(0.5), extracted_high()];

        // extracted over plain: 0.5 on !A, and 9.0 pW over 3.6 pW on A
        let forward = ratios(&plain, &extracted).unwrap();
        let expected = [0.5, (2.0 + 3.0) / 2.0];
        for (found, expected) in forward.iter().zip(expected) {
            assert!((found.ratio - expected).abs() < 1e-12, "ratio of {} found {}, expected {expected}", found.when, found.ratio);
        }
        let backward = ratios(&extracted, &plain).unwrap();
        for (found, expected) in backward.iter().zip(expected) {
            assert!((found.ratio - 1.0 / expected).abs() < 1e-12, "ratio of {} found {}, expected {}", found.when, found.ratio, 1.0 / expected);
        }

        let median_forward = median(&forward.iter().map(|r| r.ratio).collect::<Vec<_>>()).unwrap();
        assert!((median_forward - 1.5).abs() < 1e-12, "median found {median_forward}, expected 1.5");
        assert_eq!(median(&[3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(median(&[]), None);
        assert_eq!(median(&[1.0, f64::NAN]), None);

        // the state furthest from 1 comes first in either order
        assert_eq!(widest(&forward, 1)[0].when, "A");
        assert_eq!(widest(&backward, 1)[0].when, "A");

        // other states or another order fail
        assert!(ratios(&plain, &[extracted_high(), low(0.5)]).is_err(), "states out of order were compared");
    }

    #[test]
    fn zero_power_state_has_no_ratio() {
        let plain = [low(0.0), plain_high()];
        let extracted = [low(1.0), extracted_high()];
        let found = ratios(&plain, &extracted).unwrap();
        assert_eq!(found.len(), 1, "ratios found {}, expected 1", found.len());
        let study = pair(run(Netlist::Plain, None, plain.to_vec()), run(Netlist::Extracted, None, extracted.to_vec()));
        let text = report_text(&study).unwrap();
        assert!(text.contains("1 of 2 states have a power at or below zero"), "report:\n{text}");
    }

    #[test]
    fn source_difference_in_both_orders() {
        let forward = difference(&plain_high(), &extracted_high()).unwrap();
        assert!((forward.supplied_change_a - 3e-12).abs() < 1e-24, "change found {:e} A, expected 3e-12 A", forward.supplied_change_a);
        let (pin, share) = forward.carrier.clone().unwrap();
        assert!(pin == "VPB" && (share - 1.0).abs() < 1e-12, "carrier found {pin} at {share}, expected VPB at 1");
        let (pin, share) = forward.return_path.clone().unwrap();
        assert!(pin == "VGND" && (share - 2.5 / 3.0).abs() < 1e-12, "return found {pin} at {share}, expected VGND at {}", 2.5 / 3.0);

        let backward = difference(&extracted_high(), &plain_high()).unwrap();
        assert!((backward.supplied_change_a + 3e-12).abs() < 1e-24, "change found {:e} A, expected -3e-12 A", backward.supplied_change_a);
        assert_eq!(backward.carrier, forward.carrier, "carrier differs by order");
        assert_eq!(backward.return_path, forward.return_path, "return differs by order");
        for (f, b) in forward.changes.iter().zip(&backward.changes) {
            assert!((f.change_a + b.change_a).abs() < 1e-24, "{} change {:e} A one way, {:e} A the other", f.pin, f.change_a, b.change_a);
        }

        let mismatched = difference(&plain_high(), &low(1.0)).unwrap_err().to_string();
        assert!(mismatched.contains("!A"), "found: {mismatched}");
    }

    #[test]
    fn body_pins_found_on_bodies_only() {
        let subckt = ".subckt inv A VGND VNB VPB VPWR Y\n\
                      X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
                      X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
                      Cw0 VNB VPB 3e-16\n\
                      .ends\n";
        assert!(only_on_bodies(subckt, "VNB") && only_on_bodies(subckt, "VPB"));
        let diode = subckt.replace("Cw0", "X2 VNB VPB sky130_fd_pr__diode_pd2nw a=1 p=4\nCw0");
        assert!(!only_on_bodies(&diode, "VPB"), "a well diode passed as body only");
        let source = subckt.replace("Y A VGND VNB", "VNB A VGND VNB");
        assert!(!only_on_bodies(&source, "VNB"), "a drain on VNB passed as body only");
    }

    #[test]
    fn stepping_and_pseudo_transient_lines_are_kept() {
        let log = "Circuit: foldleak oracle sky130_fd_sc_hd ss_n40C_1v60 sky130_fd_sc_hd__nand4_1\n\
                   Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n\
                   Note: Starting dynamic gmin stepping\n\
                   Warning: source stepping failed\n\
                   Note: Transient op finished successfully\n\
                   v0_vpwr#branch = -1.0e-15\n";
        let found = trouble_lines(log);
        let expected = [
            "Note: Starting dynamic gmin stepping",
            "Warning: source stepping failed",
            "Note: Transient op finished successfully",
        ];
        assert_eq!(found, expected, "rejected lines found against expected");
    }

    #[test]
    fn extract_command_names_the_study_folders() {
        let words = extract_command(&["sky130_fd_sc_hd__inv_1".to_string()]);
        assert_eq!(
            words.join(" "),
            "signoff extract signoff/sky130_fd_sc_hd.toml sky130_fd_sc_hd__inv_1 -j 1 --out build/study/extract --to build/study/extracted"
        );
    }

    #[test]
    fn report_and_json_go_to_their_own_folder() {
        let folder = tempfile::Builder::new().prefix("foldleak-study-").tempdir().unwrap();
        let study = pair(run(Netlist::Plain, None, vec![low(1.0), plain_high()]), run(Netlist::Extracted, None, vec![low(0.5), extracted_high()]));
        let (json, report) = write(folder.path(), &study).unwrap();
        assert!(json.starts_with(folder.path()) && report.starts_with(folder.path()));
        let back: Study = serde_json::from_str(&fs::read_to_string(&json).unwrap()).unwrap();
        let states = &back.pairs[0].extracted.states;
        assert_eq!(states.len(), 2, "extracted states read back {}, expected 2", states.len());
        let vpb = &states[1].sources[2];
        assert!(vpb.pin == "VPB" && (vpb.delivered_a - 3e-12).abs() < 1e-24, "read back {vpb:?}, expected VPB at 3e-12 A");
        let text = fs::read_to_string(&report).unwrap();
        let row = text.lines().find(|l| l.starts_with("inv_1") && l.contains(" A ")).unwrap();
        for word in ["+3.00e-12", "-2.50e-12", "-5.00e-13", "VPB 100 % to VGND 83 % (PMOS body)"] {
            assert!(row.contains(word), "row lacks '{word}': {row}");
        }
    }
}
