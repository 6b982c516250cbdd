// ---------------------------------------------------------------------------
// kit/kit.rs : kit description, corners, netlists and cell areas
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::error::{io, Error, Result};
use crate::kit::loops;
use crate::liberty::read;
use crate::logic::{parse, Expr};

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Supply {
    pub pin: String,
    pub pg_type: String,
    pub level: String,
}

/// A cell of the specification that the kit does not have, listed by name.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Missing {
    pub function: String,
    pub cell: String,
    pub nearest: String,
}

/// How the kit names a corner at its typical process and nominal supply. The
/// temperature is written in `width` digits, zero-padded after `minus` when it
/// is below zero (sky130 `tt_n40C_1v80`, `tt_085C_1v80`; sg13g2 `typ_1p20V_m40C`).
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Typical {
    pub process: String,
    pub name: String,
    pub minus: String,
    pub width: usize,
}

impl Typical {
    pub fn corner_name(&self, temp: i64) -> String {
        let digits = temp.unsigned_abs().to_string();
        let sign = if temp < 0 { self.minus.as_str() } else { "" };
        let pad = self.width.saturating_sub(sign.len() + digits.len());
        self.name.replace("{temp}", &format!("{sign}{}{digits}", "0".repeat(pad)))
    }
}

/// Candidates for the cells that map a design onto a library: ABC needs an
/// inverter, a buffer and a two-input gate, and `dfflibmap` a D flip-flop.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Mapping {
    pub inverter: Vec<String>,
    pub buffer: Vec<String>,
    pub gate: Vec<String>,
    #[serde(default)]
    pub flip_flop: Vec<String>,
}

/// The candidate of each function that maps a corner's designs.
#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
pub struct Chosen {
    pub inverter: Option<String>,
    pub buffer: Option<String>,
    pub gate: Option<String>,
    pub flip_flop: Option<String>,
}

impl Chosen {
    /// Role and cell, in the order a report names them.
    pub fn roles(&self) -> [(&'static str, Option<&str>); 4] {
        [
            (INVERTER, self.inverter.as_deref()),
            (BUFFER, self.buffer.as_deref()),
            (GATE, self.gate.as_deref()),
            (FLIP_FLOP, self.flip_flop.as_deref()),
        ]
    }

    /// The chosen cells in one line, such as `inverter inv_1, buffer buf_2, ...`.
    pub fn text(&self) -> String {
        let parts: Vec<String> = self
            .roles()
            .iter()
            .map(|(role, cell)| match cell {
                Some(cell) => format!("{role} {cell}"),
                None if *role == FLIP_FLOP => format!("no {role}, so registers cannot be mapped"),
                None => format!("no {role}"),
            })
            .collect();
        parts.join(", ")
    }
}

pub const INVERTER: &str = "inverter";
pub const BUFFER: &str = "buffer";
pub const GATE: &str = "two-input gate";
pub const FLIP_FLOP: &str = "flip-flop";

/// Drive strength of a cell, the number after its last underscore (`buf_8` is 8).
pub fn drive(cell: &str) -> Option<u32> {
    cell.rsplit_once('_').and_then(|(_, number)| number.parse().ok())
}

impl Mapping {
    /// Role and candidates, in the order a report names them.
    pub fn roles(&self) -> [(&'static str, &[String]); 4] {
        [(INVERTER, &self.inverter), (BUFFER, &self.buffer), (GATE, &self.gate), (FLIP_FLOP, &self.flip_flop)]
    }

    /// Every candidate once, in role order.
    pub fn candidates(&self) -> Vec<String> {
        let mut all: Vec<String> = Vec::new();
        for cell in self.roles().iter().flat_map(|(_, cells)| cells.iter()) {
            if !all.contains(cell) {
                all.push(cell.clone());
            }
        }
        all
    }

    /// The smallest drive among the written candidates of each function; equal
    /// drives go by the candidates' order in kit.toml.
    pub fn choose(&self, written: &dyn Fn(&str) -> bool) -> Chosen {
        let pick = |cells: &[String]| -> Option<String> {
            cells
                .iter()
                .enumerate()
                .filter(|(_, cell)| written(cell))
                .min_by_key(|(index, cell)| (drive(cell).unwrap_or(u32::MAX), *index))
                .map(|(_, cell)| cell.clone())
        };
        Chosen {
            inverter: pick(&self.inverter),
            buffer: pick(&self.buffer),
            gate: pick(&self.gate),
            flip_flop: pick(&self.flip_flop),
        }
    }
}

/// A single transistor that the static power fit simulates, at the cells' gate length.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ReferenceDevice {
    #[serde(rename = "type")]
    pub kind: String,
    pub channel: String,
    pub flavour: String,
    pub w_um: f64,
    pub l_um: f64,
}

impl ReferenceDevice {
    pub fn aspect(&self) -> f64 {
        self.w_um / self.l_um
    }
}

/// A threshold flavour that the kit does not have, listed by name.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct MissingDevice {
    pub channel: String,
    pub flavour: String,
    pub reason: String,
}

/// Circuit type of a cell in Table 2 of the static power model's reference.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Circuit {
    pub kind: String,
    #[serde(default)]
    pub inputs: Option<u32>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct KitFile {
    name: String,
    prefix: String,
    limits: String,
    liberty: String,
    tables: String,
    reference: Vec<String>,
    netlist: String,
    netlist_kind: String,
    lef: String,
    models: String,
    spiceinit: String,
    options: String,
    qualified: [f64; 2],
    cells: Vec<String>,
    sections: BTreeMap<String, String>,
    mapping: Mapping,
    typical: Typical,
    #[serde(default)]
    missing: Vec<Missing>,
    supply: Vec<Supply>,
    #[serde(default)]
    env: BTreeMap<String, String>,
    #[serde(default)]
    device: Vec<ReferenceDevice>,
    #[serde(default)]
    missing_device: Vec<MissingDevice>,
    #[serde(default)]
    circuit: BTreeMap<String, Circuit>,
    timing: TimingSample,
}

/// The corner and cells whose timing CI characterises, one cell of each arc class.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct TimingSample {
    pub corner: String,
    pub cells:  Vec<String>,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    /// Added from TEMPS, not a corner of the locked limits, so never signed off.
    #[serde(skip)]
    pub extra: bool,
}

#[derive(Debug, Deserialize)]
struct LimitsFile {
    #[serde(default)]
    corner: Vec<Corner>,
}

/// `build/corners/KIT.toml`, written by `foldleak corners` from CELLS and TEMPS.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ExtraFile {
    kit: String,
    chosen: bool,
    cells: Vec<String>,
    missing: Vec<String>,
    #[serde(default)]
    refused: Vec<Refused>,
    #[serde(default)]
    corner: Vec<Corner>,
}

/// A cell of the kit's Liberty that CELLS=all passes over, with the reason.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Refused {
    pub cell: String,
    pub reason: String,
}

#[derive(Debug, Clone)]
pub struct Kit {
    pub name: String,
    pub dir: PathBuf,
    pub prefix: String,
    pub liberty: PathBuf,
    /// The kit's Liberty of a shipped corner; `{corner}` stands for the corner's name.
    pub tables: String,
    /// Shipped corners that the kit comparison judges, in kit.toml order.
    pub reference: Vec<String>,
    /// Netlist path; `{cell}` stands for the cell's full name.
    pub netlist: String,
    pub netlist_kind: String,
    pub lef: PathBuf,
    pub models: PathBuf,
    pub spiceinit: PathBuf,
    pub options: String,
    pub qualified: [f64; 2],
    /// The cells characterised at every corner: by default those of kit.toml, then
    /// the mapping candidates.
    pub cells: Vec<String>,
    /// The default list, whatever CELLS chose.
    pub defaults: Vec<String>,
    pub sections: BTreeMap<String, String>,
    pub mapping: Mapping,
    pub typical: Typical,
    pub missing: Vec<Missing>,
    pub supplies: Vec<Supply>,
    pub env: BTreeMap<String, String>,
    /// Corners of the locked limits, then those added from TEMPS.
    pub corners: Vec<Corner>,
    pub devices: Vec<ReferenceDevice>,
    pub missing_devices: Vec<MissingDevice>,
    pub circuits: BTreeMap<String, Circuit>,
    pub timing: TimingSample,
    /// Cells characterised at every corner and drawn: those of kit.toml and the
    /// mapping candidates, or those that CELLS chose.
    pub selected: Vec<String>,
    /// Whether CELLS chose the cells, so that the run is not held to the signoff lists.
    pub chosen: bool,
    /// Cells of CELLS that the kit lacks, and cells that CELLS=all passes over.
    pub lacking: Vec<String>,
    pub refused: Vec<Refused>,
}

/// Nodes of a latch or flip-flop that hold its stored value, and the hold that
/// the worker simulates after writing it, from `kits/KIT/cells.toml`.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct StorageNodes {
    /// Node inside the cell that carries the stored value (Q).
    pub node: String,
    /// Node that carries its complement.
    pub complement: String,
    /// Nodes at Q and at !Q of a flip-flop's master latch, which holds the stored
    /// value too while the clock is high.
    #[serde(default)]
    pub master: Option<[String; 2]>,
    pub settle_s: f64,
}

/// Hold of a storage cell that cells.toml does not describe: the longest hold
/// that it gives any cell.
pub const DEFAULT_SETTLE_S: f64 = 0.1;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CellsFile {
    #[serde(default)]
    storage: BTreeMap<String, StorageNodes>,
}

/// A subcircuit cut from the kit netlist.
#[derive(Debug, Clone)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub text: String,
}

/// Corners and cells that `foldleak corners` wrote for a kit.
pub fn extra_path(root: &Path, kit: &str) -> PathBuf {
    root.join("build/corners").join(format!("{kit}.toml"))
}

/// Expands `$NAME` and `${NAME}` from the environment; an unset name is an error.
pub fn expand(text: &str) -> Result<String> {
    let mut out = String::new();
    let mut chars = text.chars().peekable();
    while let Some(c) = chars.next() {
        if c != '$' {
            out.push(c);
            continue;
        }
        let braced = chars.peek() == Some(&'{');
        if braced {
            chars.next();
        }
        let mut name = String::new();
        while let Some(&n) = chars.peek() {
            if n.is_ascii_alphanumeric() || n == '_' {
                name.push(n);
                chars.next();
            } else {
                break;
            }
        }
        if braced && chars.next() != Some('}') {
            return Err(Error::Kit(format!("unclosed ${{ in '{text}'")));
        }
        if name.is_empty() {
            return Err(Error::Kit(format!("bare $ in '{text}'")));
        }
        let value = std::env::var(&name)
            .map_err(|_| Error::Kit(format!("'{text}' names ${name}, which is not set")))?;
        out.push_str(&value);
    }
    Ok(out)
}

impl Kit {
    /// Reads `kits/NAME/kit.toml` under `root`, the corners of its locked limits and
    /// the corners and cells that make wrote from TEMPS and CELLS.
    pub fn load(root: &Path, name: &str) -> Result<Kit> {
        let mut kit = Kit::load_locked(root, name)?;
        kit.add_extra(&extra_path(root, name))?;
        Ok(kit)
    }

    /// Reads `kits/NAME/kit.toml` under `root` and the corners of its locked limits.
    pub fn load_locked(root: &Path, name: &str) -> Result<Kit> {
        let dir = root.join("kits").join(name);
        let path = dir.join("kit.toml");
        if name.is_empty() || name.contains('/') || !path.is_file() {
            let known: Vec<String> = fs::read_dir(root.join("kits"))
                .map(|entries| {
                    let mut names: Vec<String> = entries
                        .filter_map(|e| e.ok())
                        .filter(|e| e.path().join("kit.toml").is_file())
                        .map(|e| e.file_name().to_string_lossy().into_owned())
                        .collect();
                    names.sort();
                    names
                })
                .unwrap_or_default();
            return Err(Error::Kit(format!(
                "unknown kit '{name}': no {} (kits: {})",
                path.display(),
                if known.is_empty() { "none".to_string() } else { known.join(", ") }
            )));
        }
        let text = fs::read_to_string(&path).map_err(io(&path))?;
        let file: KitFile = toml::from_str(&text)
            .map_err(|e| Error::Kit(format!("{}: {e}", path.display())))?;
        if file.name != name {
            return Err(Error::Kit(format!("{} names kit '{}'", path.display(), file.name)));
        }

        // corners of the locked limits
        let limits_path = root.join(&file.limits);
        let limits_text = fs::read_to_string(&limits_path).map_err(io(&limits_path))?;
        let limits: LimitsFile = toml::from_str(&limits_text)
            .map_err(|e| Error::Kit(format!("{}: {e}", limits_path.display())))?;
        if limits.corner.is_empty() {
            return Err(Error::Kit(format!("{} holds no corner", limits_path.display())));
        }

        // reference corners and mapping cells
        for name in &file.reference {
            if !limits.corner.iter().any(|c| &c.name == name) {
                return Err(Error::Kit(format!(
                    "{}: reference corner '{name}' is not a corner of {}",
                    path.display(),
                    limits_path.display()
                )));
            }
        }
        if file.reference.iter().collect::<std::collections::BTreeSet<_>>().len() != file.reference.len() {
            return Err(Error::Kit(format!("{}: reference names a corner twice", path.display())));
        }
        for (role, cells) in file.mapping.roles() {
            if cells.is_empty() && role != FLIP_FLOP {
                return Err(Error::Kit(format!("{}: mapping lists no {role}", path.display())));
            }
            if let Some(cell) = cells.iter().find(|cell| drive(cell).is_none()) {
                return Err(Error::Kit(format!("{}: mapping {role} {cell} has no drive strength after its last underscore", path.display())));
            }
        }
        if !file.reference.contains(&file.timing.corner) {
            return Err(Error::Kit(format!(
                "{}: timing corner '{}' is not a reference corner",
                path.display(),
                file.timing.corner
            )));
        }
        if !file.tables.contains("{corner}") {
            return Err(Error::Kit(format!("{}: tables '{}' has no {{corner}}", path.display(), file.tables)));
        }

        // the specification's cells, then the mapping candidates
        let mut cells = file.cells.clone();
        for cell in file.mapping.candidates() {
            if !cells.contains(&cell) {
                cells.push(cell);
            }
        }

        let path_of = |text: &str| -> Result<PathBuf> { Ok(PathBuf::from(expand(text)?)) };
        Ok(Kit {
            name: file.name.clone(),
            dir,
            prefix: file.prefix,
            liberty: path_of(&file.liberty)?,
            tables: expand(&file.tables)?,
            reference: file.reference,
            netlist: {
                let text = expand(&file.netlist)?;
                if Path::new(&text).is_absolute() { text } else { root.join(text).display().to_string() }
            },
            netlist_kind: file.netlist_kind,
            lef: path_of(&file.lef)?,
            models: path_of(&file.models)?,
            spiceinit: path_of(&file.spiceinit)?,
            options: file.options,
            qualified: file.qualified,
            selected: cells.clone(),
            defaults: cells.clone(),
            cells,
            sections: file.sections,
            mapping: file.mapping,
            typical: file.typical,
            missing: file.missing,
            supplies: file.supply,
            env: file.env,
            corners: limits.corner,
            devices: file.device,
            missing_devices: file.missing_device,
            circuits: file.circuit,
            timing: file.timing,
            chosen: false,
            lacking: Vec::new(),
            refused: Vec::new(),
        })
    }

    /// Reads the corners and cells that make wrote from TEMPS and CELLS, if any. The
    /// file must agree with the kit as it is now, or it is stale and make rewrites it.
    fn add_extra(&mut self, path: &Path) -> Result<()> {
        if !path.exists() {
            return Ok(());
        }
        let text = fs::read_to_string(path).map_err(io(path))?;
        let stale = |message: String| Error::Kit(format!("{}: {message}; run make to write it again", path.display()));
        let file: ExtraFile = toml::from_str(&text).map_err(|e| stale(e.to_string()))?;
        if file.kit != self.name {
            return Err(stale(format!("names kit '{}'", file.kit)));
        }
        if !file.chosen && file.cells != self.defaults {
            return Err(stale(format!("its cells are not those of kits/{}/kit.toml", self.name)));
        }
        if let Some(cell) = self.mapping.candidates().iter().find(|cell| !file.cells.contains(cell)) {
            return Err(stale(format!("mapping candidate {cell} is not among its cells")));
        }
        let vdd = self.nominal_vdd()?;
        for mut corner in file.corner {
            let whole = corner.temp.fract() == 0.0 && corner.temp.abs() < 1e6;
            let expected = whole.then(|| self.typical.corner_name(corner.temp as i64));
            if corner.process != self.typical.process || corner.vdd != vdd || expected.as_deref() != Some(corner.name.as_str()) {
                return Err(stale(format!("corner {} is not the typical corner at {} C", corner.name, corner.temp)));
            }
            if let Some(other) = self.corners.iter().find(|c| c.name == corner.name || (c.process == corner.process && c.temp == corner.temp)) {
                return Err(stale(format!("corner {} repeats the corner {} of the limits", corner.name, other.name)));
            }
            corner.extra = true;
            self.corners.push(corner);
        }
        self.cells = file.cells.clone();
        self.selected = file.cells;
        self.chosen = file.chosen;
        self.lacking = file.missing;
        self.refused = file.refused;
        Ok(())
    }

    /// Supply of the locked corners at the typical process, which must agree.
    pub fn nominal_vdd(&self) -> Result<f64> {
        let levels: Vec<f64> =
            self.corners.iter().filter(|c| !c.extra && c.process == self.typical.process).map(|c| c.vdd).collect();
        match levels.first() {
            Some(first) if levels.iter().all(|vdd| vdd == first) => Ok(*first),
            Some(_) => Err(Error::Kit(format!(
                "kit {} has locked corners at process {} with supplies {levels:?}, so it has no one nominal supply",
                self.name, self.typical.process
            ))),
            None => Err(Error::Kit(format!("kit {} has no locked corner at process {}", self.name, self.typical.process))),
        }
    }

    /// Cells characterised at a corner, the same at every corner.
    pub fn cells_at(&self, _corner: &Corner) -> &[String] {
        &self.cells
    }

    /// One sentence naming every cell of the specification that the kit lacks, or
    /// saying that it lacks none. Every report that lists cells carries it.
    pub fn missing_text(&self) -> String {
        if self.missing.is_empty() {
            return format!("{} has every cell of the specification.", self.name);
        }
        let cells: Vec<String> = self
            .missing
            .iter()
            .map(|m| format!("{} ({}; nearest {})", m.cell, m.function, m.nearest))
            .collect();
        format!("{} has no {}, so it is not characterised.", self.name, cells.join(", no "))
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners.iter().find(|c| c.name == name).ok_or_else(|| {
            let names: Vec<&str> = self.corners.iter().map(|c| c.name.as_str()).collect();
            Error::Kit(format!(
                "kit {} has no corner '{name}' (corners: {})",
                self.name,
                names.join(", ")
            ))
        })
    }

    /// The kit's own Liberty of a shipped corner.
    pub fn table_for(&self, corner: &str) -> PathBuf {
        PathBuf::from(self.tables.replace("{corner}", corner))
    }

    pub fn is_reference(&self, corner: &str) -> bool {
        self.reference.iter().any(|name| name == corner)
    }

    pub fn section(&self, corner: &Corner) -> Result<&str> {
        self.sections.get(&corner.process).map(String::as_str).ok_or_else(|| {
            Error::Kit(format!("kit {} has no model section for process '{}'", self.name, corner.process))
        })
    }

    /// True outside the temperature range over which the models are qualified.
    pub fn extrapolated(&self, corner: &Corner) -> bool {
        corner.temp < self.qualified[0] || corner.temp > self.qualified[1]
    }

    pub fn full_name(&self, cell: &str) -> String {
        if cell.starts_with(&self.prefix) {
            cell.to_string()
        } else {
            format!("{}{}", self.prefix, cell)
        }
    }

    /// Supply or well level in volts at a corner.
    pub fn level(&self, supply: &Supply, corner: &Corner) -> Result<f64> {
        match supply.level.as_str() {
            "vdd" => Ok(corner.vdd),
            other => other
                .parse::<f64>()
                .map_err(|_| Error::Kit(format!("supply {} has level '{other}'", supply.pin))),
        }
    }

    pub fn is_supply(&self, pin: &str) -> bool {
        self.supplies.iter().any(|s| s.pin == pin)
    }

    /// Start-up file text, read from the kit.
    /// The kit's start-up file, with ngspice held to one OpenMP thread. ngspice
    /// otherwise starts two, and the idle one spins a core while the other solves.
    pub fn spiceinit_text(&self) -> Result<String> {
        let text = fs::read_to_string(&self.spiceinit).map_err(io(&self.spiceinit))?;
        Ok(format!("{}\n* one OpenMP thread a run\nset num_threads=1\n", text.trim_end()))
    }

    /// The netlist that holds a cell, read as it is by the worker and the oracle.
    pub fn netlist_for(&self, cell: &str) -> PathBuf {
        PathBuf::from(self.netlist.replace("{cell}", cell))
    }

    pub fn subckt(&self, cell: &str) -> Result<Subckt> {
        let path = self.netlist_for(cell);
        let text = fs::read_to_string(&path).map_err(io(&path))?;
        subckt_from(&text, cell)
            .ok_or_else(|| Error::Kit(format!("{} has no subckt {cell}", path.display())))
    }

    /// Storage nodes of a cell, by its short or full name, found in its subckt by
    /// `loops::find`. A cell that cells.toml describes must name the pair found
    /// (and the master found, where it names one) and keeps its own hold; any
    /// other cell is held DEFAULT_SETTLE_S.
    pub fn storage_nodes(&self, cell: &str) -> Result<StorageNodes> {
        let path = self.dir.join("cells.toml");
        let text = fs::read_to_string(&path).map_err(io(&path))?;
        let file: CellsFile = toml::from_str(&text).map_err(|e| Error::Kit(format!("{}: {e}", path.display())))?;
        let full = self.full_name(cell);
        let short = full.strip_prefix(&self.prefix).unwrap_or(&full);
        let subckt = self.subckt(&full)?;
        let (carrier, flop) = self.carrier(&full)?;
        let found = loops::find(&full, &subckt.text, &self.rail("primary_power")?, &self.rail("primary_ground")?, &carrier, flop)?;
        let Some(nodes) = file.storage.get(short).cloned() else {
            return Ok(StorageNodes { node: found.node, complement: found.complement, master: found.master, settle_s: DEFAULT_SETTLE_S });
        };

        // written entry
        if !(nodes.settle_s.is_finite() && nodes.settle_s > 0.0) {
            return Err(Error::Kit(format!("{}: settle_s of {short} is {}", path.display(), nodes.settle_s)));
        }
        for node in [&nodes.node, &nodes.complement].into_iter().chain(nodes.master.iter().flatten()) {
            let found = subckt.text.lines().skip(1).any(|line| line.split_whitespace().skip(1).any(|word| word.eq_ignore_ascii_case(node)));
            if !found {
                return Err(Error::Kit(format!("{}: node {node} of {short} is no net of subckt {full}", path.display())));
            }
        }
        if nodes.node.eq_ignore_ascii_case(&nodes.complement) {
            return Err(Error::Kit(format!("{}: {short} names {} as both node and complement", path.display(), nodes.node)));
        }
        let same = |a: &str, b: &str| a.eq_ignore_ascii_case(b);
        if !same(&nodes.node, &found.node) || !same(&nodes.complement, &found.complement) {
            return Err(Error::Kit(format!(
                "{}: {short} names node, complement ({}, {}), but its subckt holds ({}, {})",
                path.display(),
                nodes.node,
                nodes.complement,
                found.node,
                found.complement
            )));
        }
        if let Some(written) = &nodes.master {
            let agrees = found.master.as_ref().is_some_and(|master| same(&written[0], &master[0]) && same(&written[1], &master[1]));
            if !agrees {
                let held = found.master.as_ref().map_or("no master loop".to_string(), |[a, b]| format!("master ({a}, {b})"));
                return Err(Error::Kit(format!(
                    "{}: {short} names master ({}, {}), but its subckt holds {held}",
                    path.display(),
                    written[0],
                    written[1]
                )));
            }
        }
        Ok(nodes)
    }

    /// Pin of the supply with this pg_type.
    fn rail(&self, pg_type: &str) -> Result<String> {
        self.supplies
            .iter()
            .find(|s| s.pg_type == pg_type)
            .map(|s| s.pin.clone())
            .ok_or_else(|| Error::Kit(format!("kit {} has no {pg_type} supply", self.name)))
    }

    /// Output pin whose function is the variable of the cell's `ff` or `latch`
    /// group in the kit's Liberty, and whether the group is an `ff`.
    fn carrier(&self, full: &str) -> Result<(String, bool)> {
        let library = read::read(&self.liberty).map_err(|e| Error::Kit(format!("{}: {e}", self.liberty.display())))?;
        let cell = library.cell(full).ok_or_else(|| Error::Kit(format!("{} has no cell {full}", self.liberty.display())))?;
        let group = cell
            .storage
            .iter()
            .find(|group| group.kind == "ff" || group.kind == "latch")
            .ok_or_else(|| Error::Kit(format!("{full} has no ff or latch group, so it has no storage nodes")))?;
        let variable = group.variables.first().ok_or_else(|| Error::Kit(format!("{full}: {} group names no variable", group.kind)))?;
        let pin = cell
            .pins
            .iter()
            .filter(|pin| pin.direction == "output")
            .find(|pin| pin.function.as_deref().and_then(|f| parse(f).ok()) == Some(Expr::Var(variable.clone())))
            .ok_or_else(|| Error::Kit(format!("{full}: no output carries {variable}")))?;
        Ok((pin.name.clone(), group.kind == "ff"))
    }

    /// Cell area in um2 from the LEF SIZE statement.
    pub fn area(&self, cell: &str) -> Result<f64> {
        let text = fs::read_to_string(&self.lef).map_err(io(&self.lef))?;
        area_from(&text, cell)
            .ok_or_else(|| Error::Kit(format!("{} has no SIZE for MACRO {cell}", self.lef.display())))
    }

    /// Exports the kit's environment (sg13g2 start-up lines read $PDK).
    pub fn apply_env(&self) {
        for (key, value) in &self.env {
            std::env::set_var(key, value);
        }
    }
}

/// Cuts `.subckt NAME ... .ends` out of a netlist, joining `+` continuation lines.
pub fn subckt_from(netlist: &str, name: &str) -> Option<Subckt> {
    let mut lines: Vec<String> = Vec::new();
    let mut inside = false;
    for raw in netlist.lines() {
        let line = raw.trim_end();
        let lower = line.trim_start().to_ascii_lowercase();
        if !inside {
            let mut words = line.split_whitespace();
            if lower.starts_with(".subckt") {
                words.next();
                if words.next() == Some(name) {
                    inside = true;
                    lines.push(line.to_string());
                }
            }
            continue;
        }
        if let Some(rest) = line.trim_start().strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.push(' ');
                last.push_str(rest.trim());
                continue;
            }
        }
        lines.push(line.to_string());
        if lower.starts_with(".ends") {
            let ports = lines[0].split_whitespace().skip(2).map(str::to_string).collect();
            let mut text = lines.join("\n");
            text.push('\n');
            return Some(Subckt { name: name.to_string(), ports, text });
        }
    }
    None
}

pub fn area_from(lef: &str, cell: &str) -> Option<f64> {
    let mut inside = false;
    for line in lef.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["END", name, ..] if inside && *name == cell => return None,
            ["SIZE", w, "BY", h, ..] if inside => {
                let width: f64 = w.parse().ok()?;
                let height: f64 = h.parse().ok()?;
                return Some(width * height);
            }
            _ => {}
        }
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    #[test]
    fn nokit_fails_with_a_clear_error() {
        let err = Kit::load(&root(), "nokit").unwrap_err().to_string();
        assert!(err.contains("unknown kit 'nokit'"), "found: {err}");
        assert!(err.contains("sky130_fd_sc_hd"), "found: {err}");
    }

    #[test]
    fn corners_come_from_the_locked_limits() {
        let kit = Kit::load(&root(), "sg13g2_stdcell").unwrap();
        let corner = kit.corner("typ_1p20V_150C").unwrap();
        assert_eq!((corner.vdd, corner.temp), (1.2, 150.0), "found {corner:?}");
        assert!(kit.extrapolated(corner));
        assert!(!kit.extrapolated(kit.corner("typ_1p20V_125C").unwrap()));
        assert!(kit.corner("typ_1p20V_99C").is_err());
    }

    #[test]
    fn missing_cells_are_named() {
        let sg13g2 = Kit::load(&root(), "sg13g2_stdcell").unwrap();
        let found = sg13g2.missing_text();
        assert_eq!(
            found,
            "sg13g2_stdcell has no sdfxtp_1 (scan flip-flop without reset; nearest sdfrbpq_1, which has a reset), so it is not characterised."
        );
        let sky130 = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        assert_eq!(sky130.missing_text(), "sky130_fd_sc_hd has every cell of the specification.");
    }

    #[test]
    fn reference_corners_tables_and_mapping() {
        let kit = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        assert_eq!(kit.reference, ["tt_025C_1v80", "tt_100C_1v80", "ss_n40C_1v60", "ff_n40C_1v95"]);
        assert!(kit.is_reference("tt_100C_1v80") && !kit.is_reference("tt_125C_1v80"));
        let table = kit.table_for("ss_n40C_1v60");
        assert!(table.ends_with("sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"), "found {}", table.display());
        assert_eq!(kit.mapping.inverter, ["inv_1", "inv_2", "inv_4"]);
        // the specification's cells first, then each candidate once
        assert_eq!(&kit.cells[..8], ["nand4_1", "mux4_1", "ebufn_2", "dlxtp_1", "sdfxtp_1", "buf_8", "inv_1", "nand2_1"]);
        assert_eq!(&kit.cells[8..], ["inv_2", "inv_4", "buf_1", "buf_2", "buf_4", "nor2_1", "and2_1", "or2_1", "dfxtp_1"]);

        let kit = Kit::load(&root(), "sg13g2_stdcell").unwrap();
        assert_eq!(kit.reference, ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]);
        let table = kit.table_for("fast_1p32V_m40C");
        assert!(table.ends_with("sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"), "found {}", table.display());
    }

    #[test]
    fn mapping_takes_the_smallest_written_drive_in_any_order() {
        let list = |cells: &[&str]| cells.iter().map(|cell| cell.to_string()).collect::<Vec<String>>();
        let forward = Mapping {
            inverter: list(&["inv_1", "inv_2", "inv_4"]),
            buffer: list(&["buf_8", "buf_2", "buf_1"]),
            gate: list(&["nand2_1", "nor2_1", "and2_2"]),
            flip_flop: list(&["dfxtp_1", "dfrtp_1"]),
        };
        let reverse = Mapping {
            inverter: forward.inverter.iter().rev().cloned().collect(),
            buffer: forward.buffer.iter().rev().cloned().collect(),
            gate: list(&["and2_2", "nand2_1", "nor2_1"]),
            flip_flop: forward.flip_flop.clone(),
        };
        let written = |cells: &'static [&'static str]| move |cell: &str| cells.contains(&cell);
        for mapping in [&forward, &reverse] {
            let chosen = mapping.choose(&written(&["inv_2", "inv_4", "buf_8", "buf_2", "nor2_1", "and2_2", "nand2_1", "dfrtp_1"]));
            assert_eq!(chosen.inverter.as_deref(), Some("inv_2"), "{mapping:?}");
            assert_eq!(chosen.buffer.as_deref(), Some("buf_2"), "{mapping:?}");
            assert_eq!(chosen.flip_flop.as_deref(), Some("dfrtp_1"), "{mapping:?}");
        }
        // equal drives go by the order given
        assert_eq!(forward.choose(&written(&["nor2_1", "nand2_1"])).gate.as_deref(), Some("nand2_1"));
        assert_eq!(reverse.choose(&written(&["nor2_1", "nand2_1", "and2_2"])).gate.as_deref(), Some("nand2_1"));
        let swapped = Mapping { gate: list(&["nor2_1", "nand2_1"]), ..forward.clone() };
        assert_eq!(swapped.choose(&written(&["nor2_1", "nand2_1"])).gate.as_deref(), Some("nor2_1"));

        // a function with no written candidate has none
        let none = forward.choose(&written(&["inv_1", "buf_1", "nand2_1"]));
        assert_eq!((none.flip_flop, none.gate.as_deref()), (None, Some("nand2_1")));
        assert_eq!(drive("sky130_fd_sc_hd__buf_16"), Some(16));
        assert_eq!(drive("buf"), None);
        assert_eq!(drive("buf_x"), None);
    }

    /// A project root with a copy of one kit's kit.toml, edited, and its locked limits.
    fn edited_kit(from: &str, to: &str) -> tempfile::TempDir {
        let scratch = tempfile::Builder::new().prefix("foldleak-kit-").tempdir().unwrap();
        let kit = scratch.path().join("kits/sg13g2_stdcell");
        fs::create_dir_all(&kit).unwrap();
        fs::create_dir_all(scratch.path().join("spec")).unwrap();
        let text = fs::read_to_string(root().join("kits/sg13g2_stdcell/kit.toml")).unwrap();
        assert!(text.contains(from), "kit.toml holds no '{from}'");
        fs::write(kit.join("kit.toml"), text.replace(from, to)).unwrap();
        fs::copy(root().join("spec/sg13g2_stdcell.limits.toml"), scratch.path().join("spec/sg13g2_stdcell.limits.toml")).unwrap();
        scratch
    }

    #[test]
    fn reference_outside_the_limits_or_unlisted_mapping_cell_fails() {
        let cases = [
            ("\"typ_1p20V_25C\", \"slow", "\"typ_1p20V_99C\", \"slow", "reference corner 'typ_1p20V_99C'"),
            ("buffer    = [\"buf_1\",", "buffer    = [\"buf_x\",", "mapping buffer buf_x has no drive strength"),
            ("gate      = [\"nand2_1\", \"nor2_1\", \"and2_1\", \"or2_1\"]", "gate      = []", "mapping lists no two-input gate"),
            ("flip_flop = [\"dfrbpq_1\"]", "flip_flop = \"dfrbpq_1\"", "kit.toml"),
            ("_{corner}.lib", "_typ.lib", "has no {corner}"),
        ];
        for (from, to, expected) in cases {
            let scratch = edited_kit(from, to);
            let err = Kit::load(scratch.path(), "sg13g2_stdcell").unwrap_err().to_string();
            assert!(err.contains(expected), "found '{err}', expected '{expected}'");
        }
    }

    #[test]
    fn subckt_joins_continuations() {
        let netlist = "* x\n.subckt inv A Y\n+ VDD VSS\nm1 Y A VSS VSS n\n.ends\n.subckt other A\n.ends\n";
        let cell = subckt_from(netlist, "inv").unwrap();
        assert_eq!(cell.ports, vec!["A", "Y", "VDD", "VSS"], "found {:?}", cell.ports);
        assert!(subckt_from(netlist, "nand").is_none());
    }

    #[test]
    fn area_from_lef_size() {
        let lef = "MACRO a\n  SIZE 1.0 BY 2.0 ;\nEND a\nMACRO b\n  SIZE 2.30 BY 2.72 ;\nEND b\n";
        let area = area_from(lef, "b").unwrap();
        assert!((area - 6.256).abs() < 1e-9, "found {area}, expected 6.256");
        assert!(area_from(lef, "c").is_none());
    }

    /// A project root with sky130's kit.toml, limits and cells.toml, the cells.toml
    /// edited, and the kit's netlist swapped for `netlist` where one is given.
    fn edited_cells(from: &str, to: &str, netlist: Option<&str>) -> tempfile::TempDir {
        let scratch = tempfile::Builder::new().prefix("foldleak-cells-").tempdir().unwrap();
        let folder = scratch.path().join("kits/sky130_fd_sc_hd");
        fs::create_dir_all(&folder).unwrap();
        fs::create_dir_all(scratch.path().join("spec")).unwrap();
        let mut kit = fs::read_to_string(root().join("kits/sky130_fd_sc_hd/kit.toml")).unwrap();
        if let Some(text) = netlist {
            let path = scratch.path().join("cells.spice");
            fs::write(&path, text).unwrap();
            let line = kit.lines().find(|line| line.starts_with("netlist ")).unwrap().to_string();
            kit = kit.replace(&line, &format!("netlist      = \"{}\"", path.display()));
        }
        fs::write(folder.join("kit.toml"), kit).unwrap();
        fs::copy(root().join("spec/sky130_fd_sc_hd.limits.toml"), scratch.path().join("spec/sky130_fd_sc_hd.limits.toml")).unwrap();
        let text = fs::read_to_string(root().join("kits/sky130_fd_sc_hd/cells.toml")).unwrap();
        assert!(text.contains(from), "cells.toml holds no '{from}'");
        fs::write(folder.join("cells.toml"), text.replacen(from, to, 1)).unwrap();
        scratch
    }

    #[test]
    fn start_up_file_holds_ngspice_to_one_thread() {
        for name in ["sky130_fd_sc_hd", "sg13g2_stdcell"] {
            let kit = Kit::load(&root(), name).unwrap();
            let text = kit.spiceinit_text().unwrap();
            let own = fs::read_to_string(&kit.spiceinit).unwrap();
            assert!(text.starts_with(own.trim_end()), "{name}: the kit's start-up lines are not kept");
            assert_eq!(text.lines().last(), Some("set num_threads=1"), "{name}: found\n{text}");
        }
    }

    #[test]
    fn storage_nodes_from_cells_toml() {
        let kit = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        let nodes = kit.storage_nodes("sky130_fd_sc_hd__dlxtp_1").unwrap();
        assert_eq!((nodes.node.as_str(), nodes.complement.as_str(), nodes.master.is_none()), ("a_560_47#", "a_713_21#", true));
        assert_eq!(kit.storage_nodes("sdfxtp_1").unwrap().master.unwrap()[0], "a_1092_183#");

        // a node outside the subckt, a bad hold, a garbled file, a pair or master unlike the subckt's
        let pair = "node       = \"a_560_47#\"\ncomplement = \"a_713_21#\"";
        let master = "master     = [\"a_1092_183#\", \"a_933_413#\"]";
        let cases = [
            ("node       = \"a_560_47#\"", "node       = \"a_999_47#\"", "dlxtp_1", "node a_999_47# of dlxtp_1 is no net"),
            ("settle_s   = 1e-2", "settle_s   = 0.0", "dlxtp_1", "settle_s of dlxtp_1 is 0"),
            ("complement = \"a_713_21#\"", "complement = \"a_560_47#\"", "dlxtp_1", "as both node and complement"),
            ("node       = \"a_560_47#\"", "node       = [\"a_560_47#\"]", "dlxtp_1", "cells.toml"),
            (
                pair,
                "node       = \"a_713_21#\"\ncomplement = \"a_560_47#\"",
                "dlxtp_1",
                "cells.toml: dlxtp_1 names node, complement (a_713_21#, a_560_47#), but its subckt holds (a_560_47#, a_713_21#)",
            ),
            (pair, "node       = \"a_560_47#\"\ncomplement = \"a_299_47#\"", "dlxtp_1", "(a_560_47#, a_299_47#), but its subckt holds (a_560_47#, a_713_21#)"),
            (
                pair,
                "node       = \"a_560_47#\"\ncomplement = \"a_713_21#\"\nmaster     = [\"a_560_47#\", \"a_713_21#\"]",
                "dlxtp_1",
                "cells.toml: dlxtp_1 names master (a_560_47#, a_713_21#), but its subckt holds no master loop",
            ),
            (
                master,
                "master     = [\"a_933_413#\", \"a_1092_183#\"]",
                "sdfxtp_1",
                "cells.toml: sdfxtp_1 names master (a_933_413#, a_1092_183#), but its subckt holds master (a_1092_183#, a_933_413#)",
            ),
        ];
        for (from, to, cell, expected) in cases {
            let scratch = edited_cells(from, to, None);
            let kit = Kit::load(scratch.path(), "sky130_fd_sc_hd").unwrap();
            let err = kit.storage_nodes(cell).unwrap_err().to_string();
            assert!(err.contains(expected), "found '{err}', expected '{expected}'");
        }
    }

    #[test]
    fn storage_cell_without_an_entry_takes_the_found_pair_and_the_default_hold() {
        let scratch = edited_cells("[storage.dlxtp_1]", "[storage.dlxtp_9]", None);
        let kit = Kit::load(scratch.path(), "sky130_fd_sc_hd").unwrap();
        let nodes = kit.storage_nodes("dlxtp_1").unwrap();
        let expected = StorageNodes { node: "a_560_47#".into(), complement: "a_713_21#".into(), master: None, settle_s: 0.1 };
        assert_eq!(nodes, expected, "found {nodes:?}, expected {expected:?}");

        let err = kit.storage_nodes("nand4_1").unwrap_err().to_string();
        assert!(err.contains("sky130_fd_sc_hd__nand4_1 has no ff or latch group"), "found: {err}");

        // a kit without a primary ground
        let path = scratch.path().join("kits/sky130_fd_sc_hd/kit.toml");
        let text = fs::read_to_string(&path).unwrap();
        assert!(text.contains("\"primary_ground\""), "kit.toml holds no primary_ground");
        fs::write(&path, text.replace("\"primary_ground\"", "\"ground\"")).unwrap();
        let err = Kit::load(scratch.path(), "sky130_fd_sc_hd").unwrap().storage_nodes("dlxtp_1").unwrap_err().to_string();
        assert!(err.contains("kit sky130_fd_sc_hd has no primary_ground supply"), "found: {err}");
    }

    #[test]
    fn storage_cell_whose_netlist_has_no_loop_fails_with_the_cell_named() {
        // dlxtp_1 without X5 and X10, the feedback stage's devices gated by a_713_21#
        let kit = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        let subckt = kit.subckt("sky130_fd_sc_hd__dlxtp_1").unwrap();
        let cut: Vec<&str> = subckt.text.lines().filter(|line| !line.starts_with("X5 ") && !line.starts_with("X10 ")).collect();
        assert_eq!(cut.len() + 2, subckt.text.lines().count(), "X5 and X10 not both in\n{}", subckt.text);
        let scratch = edited_cells("[storage.dlxtp_1]", "[storage.dlxtp_1]", Some(&cut.join("\n")));
        let kit = Kit::load(scratch.path(), "sky130_fd_sc_hd").unwrap();
        let err = kit.storage_nodes("dlxtp_1").unwrap_err().to_string();
        assert!(err.contains("sky130_fd_sc_hd__dlxtp_1: the netlist has no loop of two inverting stages"), "found: {err}");
    }

    fn found(kit: &Kit, cell: &str) -> loops::Found {
        let full = kit.full_name(cell);
        let subckt = kit.subckt(&full).unwrap();
        let (carrier, flop) = kit.carrier(&full).unwrap();
        loops::find(&full, &subckt.text, &kit.rail("primary_power").unwrap(), &kit.rail("primary_ground").unwrap(), &carrier, flop).unwrap()
    }

    #[test]
    fn finder_gives_every_pair_that_cells_toml_writes() {
        let mut compared = Vec::new();
        for name in ["sky130_fd_sc_hd", "sg13g2_stdcell"] {
            let kit = Kit::load(&root(), name).unwrap();
            let text = fs::read_to_string(kit.dir.join("cells.toml")).unwrap();
            let file: CellsFile = toml::from_str(&text).unwrap();
            for (cell, written) in &file.storage {
                let found = found(&kit, cell);
                let found_pair = (found.node.as_str(), found.complement.as_str());
                let written_pair = (written.node.as_str(), written.complement.as_str());
                assert_eq!(found_pair, written_pair, "{name} {cell}: found {found_pair:?}, written {written_pair:?}");
                if written.master.is_some() {
                    assert_eq!(found.master, written.master, "{name} {cell}: found master {:?}, written {:?}", found.master, written.master);
                }
                compared.push(format!("{cell}{}", if written.master.is_some() { " with master" } else { "" }));
            }
        }
        assert_eq!(
            compared,
            ["dfbbp_1 with master", "dfrtp_1 with master", "dlxtp_1", "sdfxtp_1 with master", "dfrbp_1 with master", "dlhq_1"],
            "compared {compared:?}"
        );
    }

    // Each pair below was read off the netlist and set against one ngspice-45
    // transient at the tt corner, 25 C: D high is clocked in at 10 ns, CLK falls at
    // 20 ns and D at 25 ns, and the slave is read at 29 ns with Q high; CLK rises at
    // 30 ns, D rises again at 35 ns, and the master is read at 39 ns with Q low.
    //   sky130 dfrtp_1   a_1108_47# 1.799976 V, a_1283_21# 1.7e-6 V; a_761_289# 1.2e-6 V, a_543_47# 1.799976 V
    //   sky130 dfxtp_1   a_891_413# 1.799976 V, a_1059_315# 5.1e-7 V; a_634_159# 1.4e-6 V, a_466_413# 1.799976 V
    //   sg13g2 dfrbp_1   net5 1.199976 V, net2 3.0e-6 V; net4 2.6e-6 V, net6 1.199976 V
    //   sg13g2 dfrbpq_1  net5 1.199976 V, net2 3.0e-6 V; net4 2.7e-6 V, net6 1.199976 V
    // In the netlists Q lies two inverting stages from the node, and one (three in
    // sg13g2) from the complement; the master's net at Q reaches the node through a
    // transmission gate alone (X14/X25, X3/X13, XN9/XP9).
    #[test]
    fn flip_flops_without_an_entry_take_the_found_pairs() {
        let cases = [
            ("sky130_fd_sc_hd", "dfrtp_1", ["a_1108_47#", "a_1283_21#", "a_761_289#", "a_543_47#"]),
            ("sky130_fd_sc_hd", "dfxtp_1", ["a_891_413#", "a_1059_315#", "a_634_159#", "a_466_413#"]),
            ("sg13g2_stdcell", "dfrbp_1", ["net5", "net2", "net4", "net6"]),
            ("sg13g2_stdcell", "dfrbpq_1", ["net5", "net2", "net4", "net6"]),
        ];
        for (name, cell, [node, complement, at_q, at_not_q]) in cases {
            let kit = Kit::load(&root(), name).unwrap();
            let nodes = kit.storage_nodes(cell).unwrap();
            let expected = StorageNodes {
                node: node.into(),
                complement: complement.into(),
                master: Some([at_q.into(), at_not_q.into()]),
                settle_s: DEFAULT_SETTLE_S,
            };
            assert_eq!(nodes, expected, "{name} {cell}: found {nodes:?}, expected {expected:?}");
        }
    }

    #[test]
    fn typical_style_names_every_locked_typical_corner() {
        for name in ["sky130_fd_sc_hd", "sg13g2_stdcell"] {
            let kit = Kit::load_locked(&root(), name).unwrap();
            let typical: Vec<&Corner> = kit.corners.iter().filter(|c| c.process == kit.typical.process).collect();
            assert!(typical.len() >= 4, "{name} has {} typical corners", typical.len());
            for corner in typical {
                assert_eq!(kit.typical.corner_name(corner.temp as i64), corner.name, "kit {name}");
            }
        }
        let sky130 = Kit::load_locked(&root(), "sky130_fd_sc_hd").unwrap();
        let sg13g2 = Kit::load_locked(&root(), "sg13g2_stdcell").unwrap();
        let names = [-5, 0, 85, 1000].map(|t| sky130.typical.corner_name(t));
        assert_eq!(names, ["tt_n05C_1v80", "tt_000C_1v80", "tt_085C_1v80", "tt_1000C_1v80"]);
        let names = [-5, 0, 85].map(|t| sg13g2.typical.corner_name(t));
        assert_eq!(names, ["typ_1p20V_m5C", "typ_1p20V_0C", "typ_1p20V_85C"]);
        assert_eq!((sky130.nominal_vdd().unwrap(), sg13g2.nominal_vdd().unwrap()), (1.8, 1.2));
    }

    #[test]
    fn stale_or_edited_corner_file_fails() {
        let folder = edited_kit("cells     =", "cells     =");
        let candidates: Vec<String> = Kit::load_locked(folder.path(), "sg13g2_stdcell").unwrap().mapping.candidates();
        let quoted: Vec<String> = candidates.iter().map(|cell| format!("\"{cell}\"")).collect();
        let good = format!(
            "kit = \"sg13g2_stdcell\"\nchosen = true\ncells = [\"nand4_1\", {}]\nmissing = []\n\n[[corner]]\nname = \"typ_1p20V_85C\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 85.0\n",
            quoted.join(", ")
        );
        let cases = [
            ("kit = \"sg13g2_stdcell\"", "kit = \"sky130_fd_sc_hd\"", "names kit 'sky130_fd_sc_hd'"),
            ("chosen = true", "chosen = false", "its cells are not those of kits/sg13g2_stdcell/kit.toml"),
            ("\"inv_1\", ", "", "mapping candidate inv_1 is not among its cells"),
            ("missing = []\n", "", "missing"),
            ("temp = 85.0", "temp = 86.0", "corner typ_1p20V_85C is not the typical corner at 86 C"),
            ("vdd = 1.2", "vdd = 1.08", "is not the typical corner"),
            ("name = \"typ_1p20V_85C\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 85.0", "name = \"typ_1p20V_25C\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25.0", "repeats the corner typ_1p20V_25C"),
            ("temp = 85.0", "temp = \"hot\"", "run make to write it again"),
        ];
        let path = extra_path(folder.path(), "sg13g2_stdcell");
        fs::create_dir_all(path.parent().unwrap()).unwrap();
        fs::write(&path, &good).unwrap();
        let kit = Kit::load(folder.path(), "sg13g2_stdcell").unwrap();
        assert!(kit.corner("typ_1p20V_85C").unwrap().extra);
        assert!(kit.chosen && kit.cells[0] == "nand4_1" && kit.cells.len() == candidates.len() + 1);
        for (from, to, expected) in cases {
            assert!(good.contains(from), "no '{from}'");
            fs::write(&path, good.replacen(from, to, 1)).unwrap();
            let err = Kit::load(folder.path(), "sg13g2_stdcell").unwrap_err().to_string();
            assert!(err.contains(expected) && err.contains("run make"), "found '{err}', expected '{expected}'");
        }
    }

    #[test]
    fn unset_variable_fails() {
        assert!(expand("$FOLDLEAK_NOT_SET_ANYWHERE/x").is_err());
    }
}
