// ---------------------------------------------------------------------------
// study/audit.rs : kit leakage tables held against each other
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::error::{io, Error, Result};
use crate::kit::kit::Kit;
use crate::liberty::read::{self, Cell, Library};
use crate::logic::parse_when;
use crate::worker::cache::{section_closure, write_atomic};

const CCS_NOISE: &str = "_ccsnoise";

// ===========================================================================
// Tables
// ===========================================================================

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Process {
    Typical,
    Slow,
    Fast,
}

impl Process {
    fn from_word(word: &str) -> Option<Process> {
        match word.to_ascii_lowercase().as_str() {
            "tt" | "typ" => Some(Process::Typical),
            "ss" | "slow" => Some(Process::Slow),
            "ff" | "fast" => Some(Process::Fast),
            _ => None,
        }
    }

    pub fn label(self) -> &'static str {
        match self {
            Process::Typical => "typical",
            Process::Slow => "slow",
            Process::Fast => "fast",
        }
    }
}

/// One Liberty file of the kit, named by its operating conditions.
#[derive(Debug, Clone)]
pub struct Table {
    pub path: PathBuf,
    pub condition: String,
    pub process: Option<Process>,
    pub voltage: f64,
    pub temperature: f64,
    pub library: Library,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Conditions<'a> {
    pub name: &'a str,
    pub process: Option<Process>,
    pub voltage: f64,
    pub temperature: f64,
}

/// Process, supply and temperature of a library from its operating conditions and
/// nom_* attributes. The file name must end in the conditions' name, so that a
/// renamed file cannot pass for another corner.
pub fn conditions<'a>(path: &Path, library: &'a Library) -> Result<Conditions<'a>> {
    let fail = |message: String| Error::Kit(format!("{}: {message}", path.display()));

    // the conditions group in force
    let name = match (&library.default_operating_conditions, library.operating_conditions.as_slice()) {
        (Some(name), _) => name.as_str(),
        (None, [only]) => only.name.as_str(),
        (None, groups) => {
            return Err(fail(format!(
                "no default_operating_conditions and {} operating_conditions groups",
                groups.len()
            )))
        }
    };
    let group = library
        .operating_conditions
        .iter()
        .find(|group| group.name == name)
        .ok_or_else(|| fail(format!("default_operating_conditions {name} names no operating_conditions group")))?;

    // operating conditions and nom_* must agree where both are given
    let agree = |what: &str, given: Option<f64>, nominal: Option<f64>| -> Result<f64> {
        match (given, nominal) {
            (Some(given), Some(nominal)) if given != nominal => {
                Err(fail(format!("operating_conditions {name} gives {what} {given} but nom_{what} is {nominal}")))
            }
            (Some(value), _) | (None, Some(value)) => Ok(value),
            (None, None) => Err(fail(format!("neither operating_conditions {name} nor nom_{what} gives a {what}"))),
        }
    };
    let voltage = agree("voltage", group.voltage, library.nom_voltage)?;
    let temperature = agree("temperature", group.temperature, library.nom_temperature)?;

    // process word in the conditions' name
    let found: BTreeSet<Process> = name.split('_').filter_map(Process::from_word).collect();
    if found.len() > 1 {
        let labels: Vec<&str> = found.iter().map(|process| process.label()).collect();
        return Err(fail(format!("operating conditions {name} name more than one process ({})", labels.join(", "))));
    }

    let stem = path.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
    if !stem.ends_with(name) {
        return Err(fail(format!("file name does not end in its operating conditions {name}")));
    }
    Ok(Conditions { name, process: found.into_iter().next(), voltage, temperature })
}

pub fn table(path: &Path) -> Result<Table> {
    let library = read::read(path).map_err(|error| Error::Kit(error.to_string()))?;
    let found = conditions(path, &library)?;
    let (condition, process, voltage, temperature) =
        (found.name.to_string(), found.process, found.voltage, found.temperature);
    Ok(Table { path: path.to_path_buf(), condition, process, voltage, temperature, library })
}

/// A CCS noise file left out because its plain twin holds the same leakage.
#[derive(Debug, Clone)]
pub struct Skipped {
    pub path: PathBuf,
    pub twin: PathBuf,
}

pub fn tables(folder: &Path) -> Result<(Vec<Table>, Vec<Skipped>)> {
    let mut paths: Vec<PathBuf> = fs::read_dir(folder)
        .map_err(io(folder))?
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.extension().is_some_and(|extension| extension == "lib"))
        .collect();
    paths.sort();
    if paths.is_empty() {
        return Err(Error::Kit(format!("{} holds no Liberty file (.lib)", folder.display())));
    }

    let mut tables = Vec::new();
    let mut skipped = Vec::new();
    for path in &paths {
        let stem = path.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
        if let Some(plain) = stem.strip_suffix(CCS_NOISE) {
            let twin = path.with_file_name(format!("{plain}.lib"));
            if paths.contains(&twin) {
                skipped.push(Skipped { path: path.clone(), twin });
                continue;
            }
        }
        tables.push(table(path)?);
    }
    Ok((tables, skipped))
}

// ===========================================================================
// States matched on logic values
// ===========================================================================

pub type Literals = BTreeMap<String, bool>;

/// One side of a comparison: a table's name, its cell and its leakage unit in watts.
#[derive(Debug, Clone, Copy)]
pub struct Side<'a> {
    pub table: &'a str,
    pub cell: &'a Cell,
    pub unit_w: f64,
}

struct State {
    when: String,
    literals: Literals,
    power_w: f64,
}

/// The states of a cell as sets of literals, with every output literal dropped but
/// the stored value (Q) of a latch or flip-flop.
fn states(side: &Side) -> Result<Vec<State>> {
    let fail = |message: String| Error::Check(format!("{} cell {}: {message}", side.table, side.cell.name));
    let stored = side.cell.storage.first().map(|group| group.variables[0].as_str());
    let outputs: BTreeSet<&str> = side
        .cell
        .pins
        .iter()
        .filter(|pin| pin.direction.eq_ignore_ascii_case("output"))
        .filter(|pin| stored.is_none() || pin.function.as_deref().map(str::trim) != stored)
        .map(|pin| pin.name.as_str())
        .collect();

    let mut out = Vec::new();
    for leakage in &side.cell.leakage {
        let Some(when) = &leakage.when else {
            return Err(fail("a leakage_power group has no when, so it cannot be matched on logic values".into()));
        };
        let literals: Literals = parse_when(when)
            .map_err(|error| fail(error.to_string()))?
            .into_iter()
            .filter(|(pin, _)| !outputs.contains(pin.as_str()))
            .collect();
        let power_w = leakage.value * side.unit_w;
        if !(power_w > 0.0 && power_w.is_finite()) {
            return Err(fail(format!("state \"{when}\" leaks {}, so no ratio can be taken", leakage.value)));
        }
        out.push(State { when: when.clone(), literals, power_w });
    }
    if out.is_empty() {
        return Err(fail("no leakage_power group".into()));
    }
    Ok(out)
}

/// A state as `A&!B`, in the cell's pin order.
pub fn label(cell: &Cell, literals: &Literals) -> String {
    let mut names: Vec<&str> =
        cell.pins.iter().map(|pin| pin.name.as_str()).filter(|name| literals.contains_key(*name)).collect();
    for name in literals.keys() {
        if !names.contains(&name.as_str()) {
            names.push(name);
        }
    }
    let text: Vec<String> =
        names.iter().map(|name| if literals[*name] { name.to_string() } else { format!("!{name}") }).collect();
    if text.is_empty() {
        "(no input)".to_string()
    } else {
        text.join("&")
    }
}

#[derive(Debug, Clone)]
pub struct StateRatio {
    pub state: String,
    pub typical_w: f64,
    pub other_w: f64,
    pub ratio: f64,
}

/// Pairs every state of `other` with the one state of `typical` that has the same
/// input values, in the typical table's order. Each state of either side must find
/// exactly one partner.
pub fn match_states(typical: &Side, other: &Side) -> Result<Vec<StateRatio>> {
    let typical_states = states(typical)?;
    let other_states = states(other)?;

    // each side against the other
    for (from, from_states, to, to_states) in
        [(other, &other_states, typical, &typical_states), (typical, &typical_states, other, &other_states)]
    {
        for state in from_states {
            let partners: Vec<&str> = to_states
                .iter()
                .filter(|candidate| candidate.literals == state.literals)
                .map(|candidate| candidate.when.as_str())
                .collect();
            if partners.len() != 1 {
                let found = if partners.is_empty() {
                    "no state".to_string()
                } else {
                    format!("{} states (\"{}\")", partners.len(), partners.join("\", \""))
                };
                return Err(Error::Check(format!(
                    "cell {}: state \"{}\" of {} matches {found} of {}",
                    from.cell.name, state.when, from.table, to.table
                )));
            }
        }
    }

    Ok(typical_states
        .iter()
        .map(|state| {
            let partner = other_states.iter().find(|candidate| candidate.literals == state.literals).unwrap();
            StateRatio {
                state: label(typical.cell, &state.literals),
                typical_w: state.power_w,
                other_w: partner.power_w,
                ratio: partner.power_w / state.power_w,
            }
        })
        .collect())
}

// ===========================================================================
// Ratio spread
// ===========================================================================

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spread {
    pub least: f64,
    pub median: f64,
    pub greatest: f64,
    pub above: usize,
    pub count: usize,
}

/// Least, median and greatest ratio, and the number of ratios above 1.
pub fn spread(ratios: &[f64]) -> Result<Spread> {
    if ratios.is_empty() {
        return Err(Error::Check("no ratio to summarise".into()));
    }
    if let Some(bad) = ratios.iter().find(|ratio| !ratio.is_finite()) {
        return Err(Error::Check(format!("ratio {bad} is not a finite number")));
    }
    let mut sorted = ratios.to_vec();
    sorted.sort_by(f64::total_cmp);
    let count = sorted.len();
    let median = if count % 2 == 1 { sorted[count / 2] } else { (sorted[count / 2 - 1] + sorted[count / 2]) / 2.0 };
    Ok(Spread {
        least: sorted[0],
        median,
        greatest: sorted[count - 1],
        above: ratios.iter().filter(|ratio| **ratio > 1.0).count(),
        count,
    })
}

// ===========================================================================
// Netlist widths
// ===========================================================================

/// Value of a SPICE number with its scale suffix (`1.12u`, `740.00n`, `1e+06u`).
pub fn spice_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower.trim_end_matches(|c: char| c.is_ascii_alphabetic()).len();
    let (number, suffix) = lower.split_at(split);
    let multiplier = match suffix {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "m" => 1e-3,
        "mil" => 25.4e-6,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        "a" => 1e-18,
        _ => return None,
    };
    let value: f64 = number.parse().ok()?;
    value.is_finite().then_some(value * multiplier)
}

#[derive(Debug, Clone, Default)]
pub struct Width {
    pub total_m: f64,
    pub devices: usize,
    pub fingers: f64,
    pub types: BTreeSet<String>,
}

/// Drawn width of the p-channel devices of one subcircuit, in metres.
///
/// w is the device's total width over its fingers (sg13g2's model wrapper takes w/ng
/// as the finger width), so w is multiplied by m alone and the fingers are only counted.
pub fn pmos_width(subckt: &str, scale: f64) -> Result<Width> {
    let mut width = Width::default();
    for line in subckt.lines() {
        let line = line.trim();
        let lower = line.to_ascii_lowercase();
        if line.is_empty() || line.starts_with('*') || lower.starts_with(".subckt") || lower.starts_with(".ends") {
            continue;
        }
        let fail = |message: &str| Error::Kit(format!("netlist line '{line}': {message}"));
        if !matches!(lower.chars().next(), Some('x' | 'm')) {
            return Err(fail("is not a transistor, and the width sum reads transistors only"));
        }

        // four nodes and a device type before the parameters
        let words: Vec<&str> = line.split_whitespace().collect();
        let positional: Vec<&str> = words.iter().copied().take_while(|word| !word.contains('=')).collect();
        if positional.len() != 6 {
            return Err(fail("does not have four nodes and a device type"));
        }
        let device = positional[5];
        let kind = device.to_ascii_lowercase();
        let p_channel = if kind.contains("pfet") || kind.contains("pmos") {
            true
        } else if kind.contains("nfet") || kind.contains("nmos") {
            false
        } else {
            return Err(fail(&format!("device type {device} is neither an n- nor a p-channel FET")));
        };
        if !p_channel {
            continue;
        }

        let mut parameters: BTreeMap<String, f64> = BTreeMap::new();
        for word in &words[positional.len()..] {
            let Some((name, value)) = word.split_once('=') else {
                return Err(fail(&format!("'{word}' is not a name=value parameter")));
            };
            let value =
                spice_number(value).ok_or_else(|| fail(&format!("parameter {name} has no number ({value})")))?;
            if parameters.insert(name.to_ascii_lowercase(), value).is_some() {
                return Err(fail(&format!("parameter {name} is given twice")));
            }
        }
        let w = *parameters.get("w").ok_or_else(|| fail("has no w"))?;
        let multiplier = match (parameters.get("m"), parameters.get("mult")) {
            (Some(_), Some(_)) => return Err(fail("gives both m and mult")),
            (Some(value), None) | (None, Some(value)) => *value,
            (None, None) => 1.0,
        };
        let fingers = match (parameters.get("nf"), parameters.get("ng")) {
            (Some(_), Some(_)) => return Err(fail("gives both nf and ng")),
            (Some(value), None) | (None, Some(value)) => *value,
            (None, None) => 1.0,
        };
        if !(w > 0.0 && multiplier > 0.0 && fingers > 0.0) {
            return Err(fail("w, m and the finger count must be positive"));
        }
        width.total_m += w * scale * multiplier;
        width.fingers += fingers * multiplier;
        width.devices += 1;
        width.types.insert(device.to_string());
    }
    if width.devices == 0 {
        return Err(Error::Kit("subcircuit holds no p-channel device".into()));
    }
    Ok(width)
}

/// The `.option scale` values of one file, with their lines.
pub fn scale_statements(text: &str) -> Result<Vec<(usize, f64)>> {
    let mut found = Vec::new();
    let mut statement: Option<(usize, String)> = None;
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if let Some(rest) = line.strip_prefix('+') {
            if let Some((_, text)) = statement.as_mut() {
                text.push(' ');
                text.push_str(rest);
                continue;
            }
        }
        if let Some(done) = statement.take() {
            lines.push(done);
        }
        statement = Some((index + 1, line.to_string()));
    }
    lines.extend(statement);

    for (line, text) in lines {
        let lower = text.to_ascii_lowercase();
        let mut words = lower.split_whitespace();
        if !matches!(words.next(), Some(".option" | ".options" | ".opt")) {
            continue;
        }
        let rest: Vec<&str> = words.collect();
        let joined = rest.join(" ").replace(" =", "=").replace("= ", "=");
        for word in joined.split_whitespace() {
            if let Some(value) = word.strip_prefix("scale=") {
                let scale = spice_number(value)
                    .filter(|scale| *scale > 0.0)
                    .ok_or_else(|| Error::Kit(format!("line {line}: scale '{value}' is not a positive number")))?;
                found.push((line, scale));
            }
        }
    }
    Ok(found)
}

/// Length scale of the cell netlists, from every file that the model section reads.
#[derive(Debug, Clone)]
pub struct Scale {
    pub value: f64,
    pub models: PathBuf,
    pub section: String,
    pub files: Vec<PathBuf>,
    pub statements: Vec<(PathBuf, usize, f64)>,
}

pub fn netlist_scale(models: &Path, section: &str) -> Result<Scale> {
    let files = section_closure(models, section)?;
    let mut statements = Vec::new();
    for file in &files {
        let text = fs::read_to_string(file).map_err(io(file))?;
        for (line, value) in
            scale_statements(&text).map_err(|error| Error::Kit(format!("{}: {error}", file.display())))?
        {
            statements.push((file.clone(), line, value));
        }
    }

    // no statement leaves SPICE's own scale of 1
    let values: Vec<f64> = statements.iter().map(|(_, _, value)| *value).collect();
    let value = values.first().copied().unwrap_or(1.0);
    if values.iter().any(|other| *other != value) {
        let places: Vec<String> =
            statements.iter().map(|(file, line, value)| format!("{value:e} at {}:{line}", file.display())).collect();
        return Err(Error::Kit(format!(
            "section {section} of {} sets scale to different values: {}",
            models.display(),
            places.join(", ")
        )));
    }
    Ok(Scale { value, models: models.to_path_buf(), section: section.to_string(), files, statements })
}

// ===========================================================================
// Inverter family
// ===========================================================================

#[derive(Debug, Clone)]
pub struct Inverter {
    pub cell: String,
    pub size: u32,
    pub leakage_w: f64,
    pub width: Width,
}

#[derive(Debug, Clone)]
pub struct Family {
    pub table: String,
    pub inverters: Vec<Inverter>,
    pub slope: f64,
}

/// Least-squares slope of ln y against ln x.
pub fn log_slope(points: &[(f64, f64)]) -> Result<f64> {
    if let Some((x, y)) = points.iter().find(|(x, y)| !(*x > 0.0 && *y > 0.0)) {
        return Err(Error::Check(format!("point ({x:e}, {y:e}) has no logarithm")));
    }
    let logs: Vec<(f64, f64)> = points.iter().map(|(x, y)| (x.ln(), y.ln())).collect();
    let count = logs.len() as f64;
    let mean_x = logs.iter().map(|(x, _)| x).sum::<f64>() / count;
    let mean_y = logs.iter().map(|(_, y)| y).sum::<f64>() / count;
    let spread_x: f64 = logs.iter().map(|(x, _)| (x - mean_x).powi(2)).sum();
    if logs.len() < 2 || spread_x <= 0.0 {
        return Err(Error::Check(format!("{} points do not span two widths, so no slope can be fitted", logs.len())));
    }
    let covariance: f64 = logs.iter().map(|(x, y)| (x - mean_x) * (y - mean_y)).sum();
    Ok(covariance / spread_x)
}

/// Size N of a cell named `inv_N`, after the kit's prefix.
fn inverter_size(prefix: &str, name: &str) -> Option<u32> {
    let digits = name.strip_prefix(prefix)?.strip_prefix("inv_")?;
    if digits.is_empty() || !digits.chars().all(|c| c.is_ascii_digit()) {
        return None;
    }
    digits.parse().ok()
}

/// Leakage of the state with the cell's one input high and every output dropped.
fn input_high(table: &Table, cell: &Cell) -> Result<f64> {
    let side = Side { table: &table.condition, cell, unit_w: table.library.units.leakage_power_w };
    let inputs = cell.input_pins();
    let [input] = inputs.as_slice() else {
        return Err(Error::Check(format!(
            "{} cell {} has {} inputs, not one",
            table.condition,
            cell.name,
            inputs.len()
        )));
    };
    let wanted: Literals = [(input.clone(), true)].into_iter().collect();
    let found: Vec<State> = states(&side)?.into_iter().filter(|state| state.literals == wanted).collect();
    match found.as_slice() {
        [state] => Ok(state.power_w),
        _ => Err(Error::Check(format!(
            "{} cell {}: {} states have {input} high, expected one",
            table.condition,
            cell.name,
            found.len()
        ))),
    }
}

fn family(kit: &Kit, table: &Table, scale: f64) -> Result<Family> {
    let mut inverters = Vec::new();
    for cell in &table.library.cells {
        let Some(size) = inverter_size(&kit.prefix, &cell.name) else { continue };
        let leakage_w = input_high(table, cell)?;
        let subckt = kit.subckt(&cell.name)?;
        let width = pmos_width(&subckt.text, scale).map_err(|error| {
            Error::Kit(format!("{} subckt {}: {error}", kit.netlist_for(&cell.name).display(), cell.name))
        })?;
        let short = cell.name.strip_prefix(&kit.prefix).unwrap_or(&cell.name).to_string();
        inverters.push(Inverter { cell: short, size, leakage_w, width });
    }
    if inverters.is_empty() {
        return Err(Error::Check(format!("{} holds no inverter named {}inv_N", table.path.display(), kit.prefix)));
    }
    inverters.sort_by_key(|inverter| inverter.size);
    let points: Vec<(f64, f64)> =
        inverters.iter().map(|inverter| (inverter.width.total_m, inverter.leakage_w)).collect();
    let slope = log_slope(&points).map_err(|error| Error::Check(format!("{} inverters: {error}", table.condition)))?;
    Ok(Family { table: table.condition.clone(), inverters, slope })
}

// ===========================================================================
// Audit
// ===========================================================================

#[derive(Debug, Clone)]
pub struct CellRatios {
    pub cell: String,
    pub states: Vec<StateRatio>,
    pub spread: Spread,
}

/// A slow or fast table against a typical table at the same temperature.
#[derive(Debug, Clone)]
pub struct Pair {
    pub typical: usize,
    pub other: usize,
    pub cells: Vec<CellRatios>,
}

#[derive(Debug, Clone)]
pub struct Audit {
    pub kit: String,
    /// The kit's missing cells, in one sentence.
    pub missing: String,
    pub folder: PathBuf,
    pub netlists: Vec<PathBuf>,
    pub tables: Vec<Table>,
    pub skipped: Vec<Skipped>,
    pub pairs: Vec<Pair>,
    pub families: Vec<Family>,
    pub scale: Scale,
}

fn cell_of<'a>(table: &'a Table, name: &str) -> Result<&'a Cell> {
    table.library.cell(name).ok_or_else(|| Error::Check(format!("{} has no cell {name}", table.path.display())))
}

fn pair(kit: &Kit, tables: &[Table], typical: usize, other: usize) -> Result<Pair> {
    let (typical_table, other_table) = (&tables[typical], &tables[other]);
    let mut cells = Vec::new();
    for short in &kit.cells {
        let name = kit.full_name(short);
        let typical_side = Side {
            table: &typical_table.condition,
            cell: cell_of(typical_table, &name)?,
            unit_w: typical_table.library.units.leakage_power_w,
        };
        let other_side = Side {
            table: &other_table.condition,
            cell: cell_of(other_table, &name)?,
            unit_w: other_table.library.units.leakage_power_w,
        };
        let states = match_states(&typical_side, &other_side)?;
        let ratios: Vec<f64> = states.iter().map(|state| state.ratio).collect();
        cells.push(CellRatios { cell: short.clone(), spread: spread(&ratios)?, states });
    }
    Ok(Pair { typical, other, cells })
}

/// Pairs of (typical, slow or fast) table indices at equal temperature.
pub fn pairings(tables: &[(Option<Process>, f64)]) -> Vec<(usize, usize)> {
    let mut out = Vec::new();
    for (typical, (process, temperature)) in tables.iter().enumerate() {
        if *process != Some(Process::Typical) {
            continue;
        }
        for (other, (other_process, other_temperature)) in tables.iter().enumerate() {
            if matches!(other_process, Some(Process::Slow | Process::Fast)) && other_temperature == temperature {
                out.push((typical, other));
            }
        }
    }
    out
}

pub fn run(root: &Path, kit_name: &str) -> Result<Audit> {
    let kit = Kit::load(root, kit_name)?;
    let folder = kit
        .liberty
        .parent()
        .ok_or_else(|| Error::Kit(format!("{} has no folder", kit.liberty.display())))?
        .to_path_buf();
    let (tables, skipped) = tables(&folder)?;

    let keys: Vec<(Option<Process>, f64)> = tables.iter().map(|table| (table.process, table.temperature)).collect();
    let mut pairs = Vec::new();
    for (typical, other) in pairings(&keys) {
        pairs.push(pair(&kit, &tables, typical, other)?);
    }

    let section = kit
        .sections
        .get("tt")
        .ok_or_else(|| Error::Kit(format!("kit {} has no model section for process tt", kit.name)))?;
    let scale = netlist_scale(&kit.models, section)?;
    let mut families = Vec::new();
    for table in tables.iter().filter(|table| table.process == Some(Process::Typical)) {
        families.push(family(&kit, table, scale.value)?);
    }
    if families.is_empty() {
        return Err(Error::Check(format!("{} holds no typical table", folder.display())));
    }

    let netlists: BTreeSet<PathBuf> = families
        .iter()
        .flat_map(|family| family.inverters.iter().map(|inverter| kit.netlist_for(&kit.full_name(&inverter.cell))))
        .collect();
    Ok(Audit {
        missing: kit.missing_text(),
        kit: kit.name,
        folder,
        netlists: netlists.into_iter().collect(),
        tables,
        skipped,
        pairs,
        families,
        scale,
    })
}

pub fn report_path(build: &Path, kit: &str) -> PathBuf {
    build.join("reports").join(format!("audit_{kit}.txt"))
}

/// Runs the audit and writes its report under `root/build/reports`.
pub fn write(root: &Path, kit_name: &str) -> Result<PathBuf> {
    let audit = run(root, kit_name)?;
    let path = report_path(&root.join("build"), kit_name);
    let dir = path.parent().unwrap_or(root);
    fs::create_dir_all(dir).map_err(io(dir))?;
    write_atomic(&path, &render(&audit))?;
    Ok(path)
}

// ===========================================================================
// Report
// ===========================================================================

/// A number to `digits` significant digits, in exponent form outside 1e-3 to 1e4.
pub fn significant(value: f64, digits: usize) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value}");
    }
    let digits = digits.max(1);
    let scientific = format!("{:.*e}", digits - 1, value);
    let exponent: i32 = scientific.split_once('e').and_then(|(_, exponent)| exponent.parse().ok()).unwrap_or(0);
    if exponent < -3 || exponent > digits as i32 {
        return scientific;
    }
    let decimals = (digits as i32 - 1 - exponent).max(0) as usize;
    format!("{value:.decimals$}")
}

/// Power in pW below 1 nW and in nW above.
pub fn power(watts: f64) -> String {
    if watts.abs() < 1e-9 {
        format!("{} pW", significant(watts * 1e12, 3))
    } else {
        format!("{} nW", significant(watts * 1e9, 3))
    }
}

fn file_name(path: &Path) -> String {
    path.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default()
}

/// Rows padded to the widest entry of each column, the last column left ragged.
fn columns(rows: &[Vec<String>]) -> String {
    let count = rows.iter().map(Vec::len).max().unwrap_or(0);
    let widths: Vec<usize> = (0..count)
        .map(|column| rows.iter().filter_map(|row| row.get(column)).map(|cell| cell.chars().count()).max().unwrap_or(0))
        .collect();
    let mut text = String::new();
    for row in rows {
        let mut line = String::new();
        for (column, cell) in row.iter().enumerate() {
            if column + 1 < row.len() {
                let _ = write!(line, "{cell:<width$}  ", width = widths[column]);
            } else {
                line.push_str(cell);
            }
        }
        text.push_str(line.trim_end());
        text.push('\n');
    }
    text
}

fn listing(items: &[String]) -> String {
    match items {
        [] => String::new(),
        [only] => only.clone(),
        [first, second] => format!("{first} and {second}"),
        [rest @ .., last] => format!("{}, and {last}", rest.join(", ")),
    }
}

fn temperatures(audit: &Audit, process: Process) -> Vec<String> {
    let mut found: Vec<f64> = Vec::new();
    for table in audit.tables.iter().filter(|table| table.process == Some(process)) {
        if !found.contains(&table.temperature) {
            found.push(table.temperature);
        }
    }
    found.sort_by(f64::total_cmp);
    found.iter().map(|temperature| format!("{temperature} C")).collect()
}

fn header(names: &[&str]) -> Vec<String> {
    names.iter().map(|name| name.to_string()).collect()
}

fn process_label(table: &Table) -> String {
    table.process.map(Process::label).unwrap_or("other").to_string()
}

pub fn render(audit: &Audit) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "Kit-table audit of {}\n", audit.kit);
    let _ = writeln!(
        text,
        "Made by foldleak {} from the kit's own files, with no simulation. It read the kit's Liberty \
         files and its SPICE netlist, listed in section 4, and the files of model section {} for the \
         netlist's length scale.\n",
        env!("CARGO_PKG_VERSION"),
        audit.scale.section
    );
    let _ = writeln!(text, "{}\n", audit.missing);
    tables_section(&mut text, audit);
    pairs_section(&mut text, audit);
    family_section(&mut text, audit);
    files_section(&mut text, audit);
    text
}

fn tables_section(text: &mut String, audit: &Audit) {
    let _ = writeln!(text, "1. Tables\n");
    let _ = writeln!(
        text,
        "The tables found in {} are listed below. Process, supply and temperature are read from each \
         file's operating conditions.\n",
        audit.folder.display()
    );
    let mut rows = vec![header(&["File", "Conditions", "Process", "Supply (V)", "Temperature (C)"])];
    for table in &audit.tables {
        rows.push(vec![
            file_name(&table.path),
            table.condition.clone(),
            process_label(table),
            format!("{:.2}", table.voltage),
            format!("{}", table.temperature),
        ]);
    }
    text.push_str(&columns(&rows));
    for skipped in &audit.skipped {
        let _ = writeln!(
            text,
            "\n{} is skipped as the CCS noise copy of {}.",
            file_name(&skipped.path),
            file_name(&skipped.twin)
        );
    }
    text.push('\n');
}

fn pairs_section(text: &mut String, audit: &Audit) {
    let _ = writeln!(text, "2. Slow and fast tables against typical\n");
    if audit.pairs.is_empty() {
        let _ = writeln!(
            text,
            "No slow or fast table is at the temperature of a typical table, so no ratio is given and no \
             table is compared across temperatures. The typical tables are at {}, the slow tables at {} \
             and the fast tables at {}.\n",
            listing(&temperatures(audit, Process::Typical)),
            listing(&temperatures(audit, Process::Slow)),
            listing(&temperatures(audit, Process::Fast)),
        );
        return;
    }
    let mut number = 0;
    for (index, typical) in audit.tables.iter().enumerate() {
        if typical.process != Some(Process::Typical) {
            continue;
        }
        let pairs: Vec<&Pair> = audit.pairs.iter().filter(|pair| pair.typical == index).collect();
        if pairs.is_empty() {
            let _ = writeln!(
                text,
                "No slow or fast table is at {} C, the temperature of {}, so that table has no ratio.\n",
                typical.temperature, typical.condition
            );
            continue;
        }
        number += 1;
        typical_section(text, audit, typical, &pairs, number);
    }
}

fn typical_section(text: &mut String, audit: &Audit, typical: &Table, pairs: &[&Pair], number: usize) {
    let other = |pair: &Pair| &audit.tables[pair.other];
    let _ = writeln!(text, "2.{number} {} ({:.2} V, {} C)\n", typical.condition, typical.voltage, typical.temperature);

    // tables and supplies
    let _ = writeln!(text, "The tables at the same temperature are listed below.\n");
    let mut rows = vec![header(&["Table", "Process", "Supply (V)", "Supply against typical"])];
    for pair in pairs {
        let table = other(pair);
        let relation = if table.voltage < typical.voltage {
            "lower"
        } else if table.voltage > typical.voltage {
            "higher"
        } else {
            "equal"
        };
        rows.push(vec![
            table.condition.clone(),
            process_label(table),
            format!("{:.2}", table.voltage),
            relation.to_string(),
        ]);
    }
    text.push_str(&columns(&rows));
    let lower_slow = pairs.iter().map(|pair| other(pair)).any(|table| {
        table.process == Some(Process::Slow) && table.voltage < typical.voltage
    });
    if lower_slow {
        let _ = writeln!(
            text,
            "\nA lower supply alone should lower leakage, so a slow table at a lower supply is expected \
             to leak less than the typical one."
        );
    }

    // ratio per state
    let _ = writeln!(text, "\nThe ratio of each state's leakage to {} is listed below.\n", typical.condition);
    let mut names = vec!["Cell", "State", typical.condition.as_str()];
    names.extend(pairs.iter().map(|pair| other(pair).condition.as_str()));
    let mut rows = vec![header(&names)];
    for (cell_index, cell) in pairs[0].cells.iter().enumerate() {
        for (state_index, state) in cell.states.iter().enumerate() {
            let mut row = vec![cell.cell.clone(), state.state.clone(), power(state.typical_w)];
            for pair in pairs {
                row.push(significant(pair.cells[cell_index].states[state_index].ratio, 3));
            }
            rows.push(row);
        }
    }
    text.push_str(&columns(&rows));

    // spread per cell
    let _ = writeln!(
        text,
        "\nThe spread of each cell's ratios is given below, with the count of states that leak more \
         than {}.\n",
        typical.condition
    );
    let mut rows = vec![header(&["Cell", "Table", "Least", "Median", "Greatest", "Above typical"])];
    for (cell_index, cell) in pairs[0].cells.iter().enumerate() {
        for pair in pairs {
            let spread = pair.cells[cell_index].spread;
            rows.push(vec![
                cell.cell.clone(),
                other(pair).condition.clone(),
                significant(spread.least, 3),
                significant(spread.median, 3),
                significant(spread.greatest, 3),
                format!("{} of {}", spread.above, spread.count),
            ]);
        }
    }
    text.push_str(&columns(&rows));
    text.push('\n');
    for pair in pairs.iter().filter(|pair| other(pair).process == Some(Process::Slow)) {
        let above: usize = pair.cells.iter().map(|cell| cell.spread.above).sum();
        let count: usize = pair.cells.iter().map(|cell| cell.spread.count).sum();
        let _ = writeln!(
            text,
            "{} leaks more than {} in {above} of the {count} states of the kit's cells.",
            other(pair).condition,
            typical.condition
        );
    }
    text.push('\n');
}

fn trend(slope: f64) -> &'static str {
    if slope > 0.0 {
        "grows with width"
    } else if slope < 0.0 {
        "falls with width"
    } else {
        "does not change with width"
    }
}

fn family_section(text: &mut String, audit: &Audit) {
    let _ = writeln!(text, "3. Inverter family, input high\n");
    let types: BTreeSet<&str> = audit
        .families
        .iter()
        .flat_map(|family| family.inverters.iter().flat_map(|inverter| inverter.width.types.iter()))
        .map(String::as_str)
        .collect();
    let scale_place = match audit.scale.statements.first() {
        Some((file, line, _)) => format!("set at {}:{line}", file.display()),
        None => "SPICE's own, as no file of the section sets one".to_string(),
    };
    let _ = writeln!(
        text,
        "The state with the input high leaves the PMOS off. The PMOS width is the sum of w times m over \
         the p-channel devices of the netlist ({}). The models take w as the device's total width over \
         its fingers, so the finger count is listed but not multiplied in. The netlist's lengths are \
         read with a scale of {} ({}).\n",
        types.into_iter().collect::<Vec<_>>().join(", "),
        significant(audit.scale.value, 3),
        scale_place
    );

    for (index, family) in audit.families.iter().enumerate() {
        let _ = writeln!(text, "3.{} {}\n", index + 1, family.table);
        let _ = writeln!(text, "The input-high leakage of every inverter in {} is listed below.\n", family.table);
        let mut rows = vec![header(&["Cell", "Leakage", "PMOS width (um)", "Fingers", "Leakage per um"])];
        for inverter in &family.inverters {
            let width_um = inverter.width.total_m * 1e6;
            rows.push(vec![
                inverter.cell.clone(),
                power(inverter.leakage_w),
                format!("{width_um:.2}"),
                format!("{}", inverter.width.fingers),
                format!("{}/um", power(inverter.leakage_w / width_um)),
            ]);
        }
        text.push_str(&columns(&rows));
        let _ = writeln!(
            text,
            "\nThe least-squares slope of log leakage against log width is {}.\n",
            significant(family.slope, 3)
        );
    }

    // one sentence for the kit
    let mut phrases = Vec::new();
    for wanted in ["grows with width", "falls with width", "does not change with width"] {
        let places: Vec<String> = audit
            .families
            .iter()
            .filter(|family| trend(family.slope) == wanted)
            .map(|family| format!("{} (slope {})", family.table, significant(family.slope, 3)))
            .collect();
        if !places.is_empty() {
            phrases.push(format!("{wanted} at {}", listing(&places)));
        }
    }
    let _ = writeln!(
        text,
        "On {} the input-high leakage {}, where leakage in proportion to width would give a slope of 1.\n",
        audit.kit,
        listing(&phrases)
    );
}

fn files_section(text: &mut String, audit: &Audit) {
    let _ = writeln!(text, "4. Files read\n");
    let _ = writeln!(text, "The files that this report was made from are listed below.\n");
    let mut rows = vec![header(&["Use", "Path"])];
    for table in &audit.tables {
        rows.push(vec!["Liberty".to_string(), table.path.display().to_string()]);
    }
    for netlist in &audit.netlists {
        rows.push(vec!["SPICE netlist".to_string(), netlist.display().to_string()]);
    }
    let others = audit.scale.files.len().saturating_sub(1);
    rows.push(vec![
        format!("model section {}", audit.scale.section),
        format!("{} and the {others} files it reads", audit.scale.models.display()),
    ]);
    for (file, line, value) in &audit.scale.statements {
        rows.push(vec![format!("scale {}", significant(*value, 3)), format!("{}:{line}", file.display())]);
    }
    text.push_str(&columns(&rows));
}

// ===========================================================================
// Tests
// ===========================================================================

#[cfg(test)]
mod tests {
    use super::*;

    // ---- made-up tables ----

    fn library(name: &str, unit: &str, cell: &str) -> String {
        format!(
            "library ({name}) {{\n  leakage_power_unit : \"{unit}\";\n  capacitive_load_unit (1, pf);\n\
             nom_voltage : 1.8;\n  nom_temperature : 100;\n  default_operating_conditions : {name};\n\
             operating_conditions ({name}) {{\n    process : 1;\n    temperature : 100;\n    voltage : 1.8;\n  }}\n\
             {cell}}}\n"
        )
    }

    fn nand(pins: &[&str], leakage: &[(&str, f64)]) -> String {
        let mut text = String::from("  cell (nand2) {\n");
        for (when, value) in leakage {
            let _ = writeln!(text, "    leakage_power () {{\n      value : {value};\n      when : \"{when}\";\n    }}");
        }
        for pin in pins {
            let direction = if *pin == "Y" { "output" } else { "input" };
            let _ = writeln!(text, "    pin ({pin}) {{\n      direction : {direction};\n    }}");
        }
        text.push_str("  }\n");
        text
    }

    fn cell(text: &str) -> Cell {
        read::parse(text).unwrap_or_else(|error| panic!("{error}")).cells.remove(0)
    }

    fn close(found: f64, expected: f64, what: &str) {
        assert!((found - expected).abs() <= 1e-12 * expected.abs(), "{what}: found {found:e}, expected {expected:e}");
    }

    // typical in nW with pins A, B; slow in pW with pins B, A and output literals
    fn pair_of_cells(slow_states: &[(&str, f64)]) -> (Cell, Cell) {
        let typical = cell(&library(
            "tt_100C_1v80",
            "1nW",
            &nand(&["A", "B", "Y"], &[("!A&!B", 1.0), ("!A&B", 2.0), ("A&!B", 4.0), ("A&B", 8.0)]),
        ));
        let slow = cell(&library("ss_100C_1v60", "1pW", &nand(&["B", "A", "Y"], slow_states)));
        (typical, slow)
    }

    fn sides<'a>(typical: &'a Cell, slow: &'a Cell) -> (Side<'a>, Side<'a>) {
        (
            Side { table: "tt_100C_1v80", cell: typical, unit_w: 1e-9 },
            Side { table: "ss_100C_1v60", cell: slow, unit_w: 1e-12 },
        )
    }

    // ---- state matching ----

    #[test]
    fn states_match_on_values_in_any_pin_order() {
        let (typical, slow) =
            pair_of_cells(&[("B*A*!Y", 24000.0), ("!B&!A&Y", 3000.0), ("B&!A&Y", 1000.0), ("(!B * A) & Y", 6000.0)]);
        let (typical_side, slow_side) = sides(&typical, &slow);
        let ratios = match_states(&typical_side, &slow_side).unwrap_or_else(|error| panic!("{error}"));
        let found: Vec<(&str, f64)> = ratios.iter().map(|state| (state.state.as_str(), state.ratio)).collect();
        let expected = [("!A&!B", 3.0), ("!A&B", 0.5), ("A&!B", 1.5), ("A&B", 3.0)];
        assert_eq!(found.len(), expected.len(), "found {found:?}");
        for ((state, ratio), (want_state, want_ratio)) in found.iter().zip(expected) {
            assert_eq!(*state, want_state, "found {found:?}");
            close(*ratio, want_ratio, state);
        }
        close(ratios[3].other_w, 24e-9, "A&B slow leakage in watts");
    }

    #[test]
    fn unmatched_state_fails() {
        let (typical, slow) = pair_of_cells(&[("B&A", 1.0), ("!B&!A", 1.0), ("B&!A", 1.0), ("!B&A&C", 1.0)]);
        let (typical_side, slow_side) = sides(&typical, &slow);
        let error = match_states(&typical_side, &slow_side).unwrap_err().to_string();
        assert!(error.contains("\"!B&A&C\" of ss_100C_1v60 matches no state of tt_100C_1v80"), "found: {error}");
    }

    #[test]
    fn state_matched_twice_fails() {
        let (typical, slow) =
            pair_of_cells(&[("B&A&Y", 1.0), ("B&A&!Y", 1.0), ("!B&!A", 1.0), ("B&!A", 1.0), ("!B&A", 1.0)]);
        let (typical_side, slow_side) = sides(&typical, &slow);
        let error = match_states(&typical_side, &slow_side).unwrap_err().to_string();
        assert!(error.contains("\"A&B\" of tt_100C_1v80 matches 2 states"), "found: {error}");
    }

    #[test]
    fn typical_state_missing_from_the_other_table_fails() {
        let (typical, slow) = pair_of_cells(&[("B&A", 1.0), ("!B&!A", 1.0), ("B&!A", 1.0)]);
        let (typical_side, slow_side) = sides(&typical, &slow);
        let error = match_states(&typical_side, &slow_side).unwrap_err().to_string();
        assert!(error.contains("\"A&!B\" of tt_100C_1v80 matches no state of ss_100C_1v60"), "found: {error}");
    }

    // ---- spread ----

    #[test]
    fn spread_of_unequal_ratios_in_both_orders() {
        let ratios = [0.5, 3.4, 29.0, 1.0, 7.0];
        let mut reversed = ratios;
        reversed.reverse();
        for order in [&ratios, &reversed] {
            let found = spread(order).unwrap();
            assert_eq!(
                found,
                Spread { least: 0.5, median: 3.4, greatest: 29.0, above: 3, count: 5 },
                "order {order:?}"
            );
        }

        // even count takes the mean of the middle two
        for order in [[2.0, 0.25, 8.0, 0.5], [0.5, 8.0, 0.25, 2.0]] {
            let found = spread(&order).unwrap();
            assert_eq!(
                (found.least, found.median, found.greatest, found.above),
                (0.25, 1.25, 8.0, 2),
                "order {order:?}"
            );
        }
        assert!(spread(&[]).is_err());
        assert!(spread(&[1.0, f64::NAN]).is_err());
    }

    // ---- widths ----

    #[test]
    fn spice_numbers_with_suffixes() {
        for (text, expected) in
            [("1.12u", 1.12e-6), ("740.00n", 740e-9), ("1e+06u", 1.0), ("2", 2.0), ("3meg", 3e6), ("5m", 5e-3)]
        {
            close(spice_number(text).unwrap_or_else(|| panic!("{text} did not parse")), expected, text);
        }
        for text in ["1.12um", "{w}", "u", ""] {
            assert!(spice_number(text).is_none(), "{text} parsed");
        }
    }

    #[test]
    fn pmos_width_sums_w_times_m_and_counts_fingers() {
        let subckt = "\
.subckt made A Y VDD VSS
XN0 Y A VSS VSS made_nmos w=9u l=130n ng=3 m=2
XP0 Y A VDD VDD made_pmos w=2.24u l=130.00n ng=2 m=1
XP1 Y A VDD VDD made_pmos w=1.5u l=130n ng=3 m=2
MP2 Y A VDD VDD made_pfet_hvt w=500000u l=150000u nf=4
.ends
";
        let found = pmos_width(subckt, 1.0).unwrap_or_else(|error| panic!("{error}"));
        let expected = 2.24e-6 + 1.5e-6 * 2.0 + 500000e-6;
        close(found.total_m, expected, "width at scale 1");
        close(found.fingers, 2.0 + 6.0 + 4.0, "fingers");
        assert_eq!(found.devices, 3);
        assert_eq!(found.types.iter().map(String::as_str).collect::<Vec<_>>(), ["made_pfet_hvt", "made_pmos"]);

        // scale multiplies every width, as .option scale does
        let scaled = pmos_width(subckt, 1e-6).unwrap();
        close(scaled.total_m, expected * 1e-6, "width at scale 1e-6");
    }

    #[test]
    fn pmos_width_refuses_what_it_cannot_read() {
        let cases = [
            ("XP0 Y A VDD VDD made_pmos l=130n\n", "has no w"),
            ("XP0 Y A VDD VDD made_pmos w={wp}\n", "has no number"),
            ("XP0 Y A VDD VDD made_pmos w=1u m=2 mult=2\n", "both m and mult"),
            ("XP0 Y A VDD VDD made_pmos w=1u nf=2 ng=2\n", "both nf and ng"),
            ("XD0 Y A VDD VDD made_diode w=1u\n", "neither an n- nor a p-channel FET"),
            ("R1 Y A 1k\n", "not a transistor"),
            ("XN0 Y A VSS VSS made_nmos w=1u\n", "no p-channel device"),
        ];
        for (line, expected) in cases {
            let subckt = format!(".subckt made A Y VDD VSS\n{line}.ends\n");
            let error = pmos_width(&subckt, 1.0).unwrap_err().to_string();
            assert!(error.contains(expected), "{line}: found {error}");
        }
    }

    #[test]
    fn scale_statements_are_read_with_continuations() {
        let text = "* models\n.param x=1\n.option scale=1.0u\n.options parser\n+ scale = 1.0u\n.option gmin=1e-12\n";
        let found = scale_statements(text).unwrap();
        assert_eq!(found.len(), 2, "found {found:?}");
        assert_eq!((found[0].0, found[1].0), (3, 4));
        for (_, value) in found {
            close(value, 1e-6, "scale");
        }
        assert!(scale_statements(".option scale=abc\n").is_err());
    }

    #[test]
    fn scale_comes_from_the_files_of_the_section() {
        let scratch = tempfile::Builder::new().prefix("foldleak-audit-").tempdir().unwrap();
        let folder = scratch.path();
        fs::write(folder.join("global.spice"), "* global\n.option scale=1.0u\n").unwrap();
        fs::write(folder.join("other.spice"), ".options scale=1.0n\n").unwrap();
        fs::write(folder.join("plain.spice"), "* no scale here\n").unwrap();
        let models = folder.join("models.lib");
        fs::write(
            &models,
            ".lib tt\n.include global.spice\n.endl tt\n.lib bare\n.include plain.spice\n.endl bare\n\
             .lib both\n.include global.spice\n.include other.spice\n.endl both\n",
        )
        .unwrap();

        let found = netlist_scale(&models, "tt").unwrap_or_else(|error| panic!("{error}"));
        close(found.value, 1e-6, "scale of section tt");
        assert_eq!(found.statements.len(), 1);
        assert_eq!((file_name(&found.statements[0].0), found.statements[0].1), ("global.spice".to_string(), 2));

        let found = netlist_scale(&models, "bare").unwrap_or_else(|error| panic!("{error}"));
        assert!(found.value == 1.0 && found.statements.is_empty(), "found {found:?}");

        let error = netlist_scale(&models, "both").unwrap_err().to_string();
        assert!(error.contains("different values"), "found: {error}");
        assert!(netlist_scale(&models, "ss").is_err());
    }

    // ---- inverters ----

    fn inverter_table(cell: &str) -> Table {
        let text = library("tt_025C_1v80", "1nW", cell);
        Table {
            path: PathBuf::from("x__tt_025C_1v80.lib"),
            condition: "tt_025C_1v80".into(),
            process: Some(Process::Typical),
            voltage: 1.8,
            temperature: 25.0,
            library: read::parse(&text).unwrap_or_else(|error| panic!("{error}")),
        }
    }

    #[test]
    fn input_high_state_of_an_inverter() {
        let cell = "  cell (x__inv_2) {\n\
                    leakage_power () {\n value : 0.25;\n when : \"!A&Y\";\n }\n\
                    leakage_power () {\n value : 0.0075;\n when : \"A&!Y\";\n }\n\
                    pin (Y) {\n direction : output;\n }\n  pin (A) {\n direction : input;\n }\n  }\n";
        let table = inverter_table(cell);
        let found = input_high(&table, &table.library.cells[0]).unwrap_or_else(|error| panic!("{error}"));
        close(found, 7.5e-12, "input-high leakage");
        assert_eq!(inverter_size("x__", "x__inv_2"), Some(2));
        for name in ["x__clkinv_2", "x__inv_2b", "x__inv_", "y__inv_2"] {
            assert_eq!(inverter_size("x__", name), None, "{name}");
        }

        // two inputs, or no state with the input high
        let table = inverter_table(&nand(&["A", "B", "Y"], &[("A&B", 1.0)]));
        let error = input_high(&table, &table.library.cells[0]).unwrap_err().to_string();
        assert!(error.contains("has 2 inputs"), "found: {error}");
        let table = inverter_table(&nand(&["A", "Y"], &[("!A", 1.0)]));
        let error = input_high(&table, &table.library.cells[0]).unwrap_err().to_string();
        assert!(error.contains("0 states have A high"), "found: {error}");
    }

    // ---- slope ----

    #[test]
    fn slope_of_a_power_law_in_both_orders() {
        let points: Vec<(f64, f64)> = [1.0, 2.0, 4.0, 16.0].iter().map(|w: &f64| (*w, 3.0 * w.powf(0.25))).collect();
        let mut reversed = points.clone();
        reversed.reverse();
        for order in [&points, &reversed] {
            close(log_slope(order).unwrap(), 0.25, "slope");
        }
        let falling: Vec<(f64, f64)> = [1.0, 8.0].iter().map(|w: &f64| (*w, 1.0 / w)).collect();
        close(log_slope(&falling).unwrap(), -1.0, "falling slope");
        assert!(log_slope(&[(1.0, 1.0), (1.0, 2.0)]).is_err());
        assert!(log_slope(&[(1.0, 0.0), (2.0, 2.0)]).is_err());
    }

    // ---- tables ----

    #[test]
    fn conditions_come_from_the_library_not_the_file_name() {
        let text = library("sg13g2_stdcell_slow_1p08V_125C", "1pW", "");
        let text = text.replace("temperature : 100", "temperature : 125");
        let parsed = read::parse(&text).unwrap();
        let found = conditions(Path::new("/kit/lib/sg13g2_stdcell_slow_1p08V_125C.lib"), &parsed).unwrap();
        assert_eq!(found.process, Some(Process::Slow));
        assert_eq!((found.voltage, found.temperature), (1.8, 125.0));

        let error =
            conditions(Path::new("/kit/lib/sg13g2_stdcell_typ_1p08V_125C.lib"), &parsed).unwrap_err().to_string();
        assert!(error.contains("does not end in its operating conditions"), "found: {error}");

        // nom_temperature disagrees with the conditions group
        let text = library("tt_025C_1v80", "1nW", "").replace("nom_temperature : 100", "nom_temperature : 25");
        let parsed = read::parse(&text).unwrap();
        let error = conditions(Path::new("/kit/x__tt_025C_1v80.lib"), &parsed).unwrap_err().to_string();
        assert!(error.contains("nom_temperature is 25"), "found: {error}");
    }

    #[test]
    fn pairs_only_at_equal_temperature() {
        let typical = Some(Process::Typical);
        let found =
            pairings(&[(typical, 25.0), (Some(Process::Slow), 125.0), (Some(Process::Fast), -40.0), (typical, 25.0)]);
        assert!(found.is_empty(), "found {found:?}");

        let found = pairings(&[
            (Some(Process::Fast), 100.0),
            (typical, 25.0),
            (Some(Process::Slow), 100.0),
            (typical, 100.0),
            (None, 100.0),
        ]);
        assert_eq!(found, vec![(3, 0), (3, 2)]);
    }

    #[test]
    fn missing_or_garbled_liberty_fails_naming_it() {
        let scratch = tempfile::Builder::new().prefix("foldleak-audit-").tempdir().unwrap();

        let missing = scratch.path().join("tt_025C_1v80.lib");
        let error = table(&missing).unwrap_err().to_string();
        assert!(error.contains(&missing.display().to_string()), "found: {error}");

        let error = tables(scratch.path()).unwrap_err().to_string();
        assert!(
            error.contains("holds no Liberty file") && error.contains(&scratch.path().display().to_string()),
            "found: {error}"
        );

        let garbled = scratch.path().join("x__tt_025C_1v80.lib");
        fs::write(&garbled, library("tt_025C_1v80", "1nW", "").replace("voltage : 1.8;", "voltage : 1.8")).unwrap();
        let error = tables(scratch.path()).unwrap_err().to_string();
        assert!(error.contains(&garbled.display().to_string()) && error.contains("line"), "found: {error}");

        let error = tables(&scratch.path().join("nofolder")).unwrap_err().to_string();
        assert!(error.contains("nofolder"), "found: {error}");
    }

    #[test]
    fn ccs_noise_copy_is_skipped_beside_its_twin() {
        let scratch = tempfile::Builder::new().prefix("foldleak-audit-").tempdir().unwrap();
        let text = library("tt_025C_1v80", "1nW", "").replace("100", "25");
        fs::write(scratch.path().join("x__tt_025C_1v80.lib"), &text).unwrap();
        fs::write(scratch.path().join("x__tt_025C_1v80_ccsnoise.lib"), "not read").unwrap();
        let (found, skipped) = tables(scratch.path()).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!(found.len(), 1);
        assert_eq!((found[0].process, found[0].temperature), (Some(Process::Typical), 25.0));
        assert_eq!(skipped.len(), 1);
        assert_eq!(file_name(&skipped[0].twin), "x__tt_025C_1v80.lib");
    }

    // ---- formatting ----

    #[test]
    fn numbers_print_to_three_significant_digits() {
        for (value, expected) in [
            (3.4, "3.40"),
            (29.0, "29.0"),
            (0.10249, "0.102"),
            (9.996, "10.0"),
            (1234.0, "1234"),
            (0.0001234, "1.23e-4"),
        ] {
            assert_eq!(significant(value, 3), expected, "value {value}");
        }
        assert_eq!(power(10.4575e-12), "10.5 pW");
        assert_eq!(power(2.3e-9), "2.30 nW");
        assert_eq!(power(0.1958e-12), "0.196 pW");
    }
}
