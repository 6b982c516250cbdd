// ---------------------------------------------------------------------------
// check/design.rs : mapped design, its logic and the flattened op check
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use serde::Deserialize;

use crate::check::oracle;
use crate::error::{io, Error, Result};
use crate::kit::kit::{Corner, Kit};
use crate::kit::netlist::{self, constant_value, Direction, Netlist};
use crate::liberty::assemble::{library_path, mapping_path, written_list_path};
use crate::liberty::read::{self, Library};
use crate::logic::{parse, parse_when, Expr};
use crate::worker::cache::{program_on_path, write_atomic};
use crate::worker::storage::{Group, Logic};

// ---- files and bounds ----

pub const DESIGN: &str = "designs/leakdemo.v";
pub const TOP: &str = "leakdemo";
pub const VECTORS: &str = "designs/leakdemo.vectors";
pub const SCRIPT: &str = "synth/leakdemo.tcl";

/// Function of the specification that the design leaves out, in every report.
pub const NOT_IN_DESIGN: &str =
    "scan flip-flop, because no library of this release writes one (signoff/pending foldleak:part:design_scan_flip_flop)";

/// Library sum against the flattened op.
pub const BOUND: f64 = 0.05;

/// Most free variables (inputs and stored values) that probabilities are
/// enumerated over: 2^16 evaluations of the netlist.
pub const MAX_FREE: usize = 16;

/// Mapped netlist of a corner.
pub fn mapped_path(build: &Path, kit: &str, corner: &str) -> PathBuf {
    build.join("design").join(kit).join(corner).join("leakdemo.v")
}

/// Corners that the kit's library list holds, in file order.
pub fn written_corners(build: &Path, kit: &Kit) -> Result<Vec<String>> {
    let path = written_list_path(build, &kit.name);
    let text = fs::read_to_string(&path).map_err(io(&path))?;
    let mut corners = Vec::new();
    for line in text.lines().map(str::trim).filter(|line| !line.is_empty()) {
        kit.corner(line).map_err(|e| Error::Check(format!("{}: {e}", path.display())))?;
        corners.push(line.to_string());
    }
    Ok(corners)
}

// ===========================================================================
// Functions compiled in per library
// ===========================================================================

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Function {
    pub name: String,
    pub define: String,
    pub cell: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct FunctionsFile {
    map: String,
    #[serde(default)]
    function: Vec<Function>,
}

/// The kit's map of kit-neutral modules and the functions that a define compiles in.
#[derive(Debug, Clone)]
pub struct Functions {
    pub map: PathBuf,
    pub functions: Vec<Function>,
}

pub fn functions(kit: &Kit) -> Result<Functions> {
    let path = kit.dir.join("design.toml");
    let text = fs::read_to_string(&path).map_err(io(&path))?;
    let file: FunctionsFile = toml::from_str(&text).map_err(|e| Error::Kit(format!("{}: {e}", path.display())))?;
    for function in &file.function {
        let plain = function.define.starts_with("LEAK_")
            && function.define.chars().all(|c| c.is_ascii_uppercase() || c.is_ascii_digit() || c == '_');
        if !plain {
            return Err(Error::Kit(format!("{}: define {} is not LEAK_ and capitals", path.display(), function.define)));
        }
        if !kit.defaults.contains(&function.cell) {
            return Err(Error::Kit(format!("{}: {} needs {}, which is not in kit.toml cells", path.display(), function.name, function.cell)));
        }
    }
    let map = kit.dir.join(&file.map);
    if !map.is_file() {
        return Err(Error::Kit(format!("{}: map {} cannot be read", path.display(), map.display())));
    }
    Ok(Functions { map, functions: file.function })
}

/// Functions kept and left out for one library.
#[derive(Debug, Clone, PartialEq)]
pub struct Selection {
    pub kept: Vec<Function>,
    pub left_out: Vec<Function>,
}

impl Selection {
    pub fn defines(&self) -> Vec<String> {
        self.kept.iter().map(|f| f.define.clone()).collect()
    }

    pub fn text(&self, corner: &str) -> String {
        if self.left_out.is_empty() {
            return "none".to_string();
        }
        let named: Vec<String> =
            self.left_out.iter().map(|f| format!("{} ({} is not written at {corner})", f.name, f.cell)).collect();
        named.join(", ")
    }
}

/// A function is compiled in where the library holds its cell. A cell left out
/// at a corner is treated like one the kit lacks, so the corner maps all the same.
pub fn select(kit: &Kit, functions: &Functions, library: &Library) -> Selection {
    let (kept, left_out) =
        functions.functions.iter().cloned().partition(|f| library.cell(&kit.full_name(&f.cell)).is_some());
    Selection { kept, left_out }
}

// ===========================================================================
// Yosys mapping
// ===========================================================================

/// The mapping cells that `foldleak assemble` chose for a written corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Mapped {
    /// Function and cell (or `none`), in the file's order.
    pub cells: Vec<(String, String)>,
    pub dont_use: Vec<String>,
}

impl Mapped {
    pub fn text(&self) -> String {
        let parts: Vec<String> = self.cells.iter().map(|(function, cell)| format!("{function} {cell}")).collect();
        parts.join(", ")
    }
}

pub fn parse_mapping(text: &str) -> std::result::Result<Mapped, String> {
    const KEYS: [&str; 5] = ["inverter", "buffer", "gate", "flip_flop", "dont_use"];
    let mut found: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for line in text.lines().filter(|line| !line.trim().is_empty()) {
        let mut words = line.split_whitespace();
        let key = words.next().unwrap_or_default();
        if !KEYS.contains(&key) || found.contains_key(key) {
            return Err(format!("unread line '{line}'"));
        }
        found.insert(key.to_string(), words.map(str::to_string).collect());
    }
    let mut cells = Vec::new();
    for key in &KEYS[..4] {
        match found.get(*key).map(Vec::as_slice) {
            Some([cell]) if *key == "flip_flop" || cell != "none" => cells.push((key.to_string(), cell.clone())),
            Some(other) => return Err(format!("{key} '{}' is not one cell", other.join(" "))),
            None => return Err(format!("no {key} line")),
        }
    }
    let dont_use = found.remove("dont_use").ok_or_else(|| "no dont_use line".to_string())?;
    Ok(Mapped { cells, dont_use })
}

pub fn read_mapping(build: &Path, kit: &str, corner: &str) -> Result<Mapped> {
    let path = mapping_path(build, kit, corner);
    let text = fs::read_to_string(&path).map_err(io(&path))?;
    parse_mapping(&text).map_err(|e| Error::Check(format!("{}: {e}", path.display())))
}

/// Maps the design onto `library` with synth/leakdemo.tcl into `folder`, using
/// none of the `dont_use` cells.
pub fn map(root: &Path, kit: &Kit, library_file: &Path, dont_use: &[String], folder: &Path) -> Result<(PathBuf, Selection)> {
    let library = read::read(library_file).map_err(|e| Error::Check(format!("library {}: {e}", library_file.display())))?;
    let functions = functions(kit)?;
    let selection = select(kit, &functions, &library);
    fs::create_dir_all(folder).map_err(io(folder))?;
    let out = folder.join("leakdemo.v");
    let log = folder.join("yosys.log");
    let report = folder.join("stat.txt");
    if out.exists() {
        fs::remove_file(&out).map_err(io(&out))?;
    }

    let yosys = program_on_path("yosys")?;
    let output = Command::new(&yosys)
        .arg("-q")
        .arg("-l")
        .arg(&log)
        .arg("-c")
        .arg(root.join(SCRIPT))
        .env("LIB", library_file)
        .env("DESIGN", root.join(DESIGN))
        .env("MAP", &functions.map)
        .env("TOP", TOP)
        .env("DEFINES", selection.defines().join(" "))
        .env("DONT_USE", dont_use.join(" "))
        .env("OUT", &out)
        .env("REPORT", &report)
        .stdin(Stdio::null())
        .output()
        .map_err(|e| Error::Run { context: format!("yosys {}", kit.name), message: e.to_string() })?;
    if !output.status.success() || !out.is_file() {
        let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        return Err(Error::Run {
            context: format!("yosys mapping of {DESIGN} onto {}", library_file.display()),
            message: format!("{} ({}; log {})", printed.trim(), output.status, log.display()),
        });
    }
    Ok((out, selection))
}

// ===========================================================================
// Cell logic
// ===========================================================================

#[derive(Debug, Clone)]
pub struct OutputPin {
    pub pin: String,
    pub function: Expr,
    pub three_state: Option<Expr>,
}

/// A cell's logic as its Liberty gives it.
#[derive(Debug, Clone)]
pub struct CellModel {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<OutputPin>,
    /// The ff or latch group, and its variable and complement (IQ, IQN).
    pub storage: Option<(Logic, String, String)>,
}

impl CellModel {
    pub fn from_liberty(cell: &read::Cell) -> Result<CellModel> {
        let fail = |message: String| Error::Kit(format!("{}: {message}", cell.name));
        let storage = match cell.storage.first() {
            None => None,
            Some(group) => {
                let logic = Logic::from_cell(cell)?;
                if logic.clear.is_some() || logic.preset.is_some() {
                    return Err(fail(format!("the design check does not evaluate the clear or preset of its {} group", group.kind)));
                }
                let [variable, complement] = group.variables.as_slice() else {
                    return Err(fail(format!("{} group names {} variables", group.kind, group.variables.len())));
                };
                Some((logic, variable.clone(), complement.clone()))
            }
        };
        let mut outputs = Vec::new();
        for pin in cell.pins.iter().filter(|pin| pin.direction == "output") {
            let text = pin.function.as_deref().ok_or_else(|| fail(format!("output {} has no function", pin.name)))?;
            let function = parse(text).map_err(|e| fail(format!("function of {}: {e}", pin.name)))?;
            let three_state = match pin.three_state.as_deref() {
                Some(text) => Some(parse(text).map_err(|e| fail(format!("three_state of {}: {e}", pin.name)))?),
                None => None,
            };
            outputs.push(OutputPin { pin: pin.name.clone(), function, three_state });
        }
        if outputs.is_empty() {
            return Err(fail("no output".to_string()));
        }
        let inputs = cell.input_pins();
        if let Some(pin) = cell.pins.iter().find(|pin| !matches!(pin.direction.as_str(), "input" | "output")) {
            return Err(fail(format!("pin {} has direction {}", pin.name, pin.direction)));
        }
        Ok(CellModel { name: cell.name.clone(), inputs, outputs, storage })
    }

    fn has_pin(&self, pin: &str) -> bool {
        self.inputs.iter().any(|p| p == pin) || self.outputs.iter().any(|o| o.pin == pin)
    }
}

/// The logic of every cell that the netlist names and the library holds. A cell
/// the library lacks is left for `Design::new` to name.
pub fn models(library: &Library, netlist: &Netlist) -> Result<BTreeMap<String, CellModel>> {
    let named: BTreeSet<&str> = netlist.instances.iter().map(|i| i.cell.as_str()).collect();
    named
        .into_iter()
        .filter_map(|name| library.cell(name))
        .map(|cell| Ok((cell.name.clone(), CellModel::from_liberty(cell)?)))
        .collect()
}

// ===========================================================================
// Design
// ===========================================================================

#[derive(Debug, Clone, PartialEq)]
pub struct Net {
    pub name: String,
    /// Every name the netlist gives the net, its own included.
    pub aliases: Vec<String>,
    pub constant: Option<bool>,
    pub input: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Placed {
    pub name: String,
    pub cell: String,
    pub pins: Vec<(String, Option<usize>)>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Free {
    Input { net: usize },
    /// The value a storage instance holds, named by the net of its Q.
    Stored { net: usize, instance: usize },
}

impl Free {
    pub fn net(&self) -> usize {
        match self {
            Free::Input { net } | Free::Stored { net, .. } => *net,
        }
    }
}

#[derive(Debug, Clone)]
pub struct Design {
    pub module: String,
    pub nets: Vec<Net>,
    pub instances: Vec<Placed>,
    pub models: BTreeMap<String, CellModel>,
    /// Primary inputs in port order, then stored values in instance order.
    pub free: Vec<Free>,
    drivers: Vec<Vec<(usize, usize)>>,
}

/// Union of names joined by `assign`.
struct Names {
    index: BTreeMap<String, usize>,
    parent: Vec<usize>,
}

impl Names {
    fn id(&mut self, name: &str) -> usize {
        if let Some(&id) = self.index.get(name) {
            return id;
        }
        let id = self.parent.len();
        self.index.insert(name.to_string(), id);
        self.parent.push(id);
        id
    }

    fn root(&mut self, id: usize) -> usize {
        let mut at = id;
        while self.parent[at] != at {
            self.parent[at] = self.parent[self.parent[at]];
            at = self.parent[at];
        }
        at
    }

    fn join(&mut self, left: &str, right: &str) {
        let (left, right) = (self.id(left), self.id(right));
        let (left, right) = (self.root(left), self.root(right));
        self.parent[left] = right;
    }
}

impl Design {
    /// The netlist's instances on the models of `library`. A cell the library
    /// lacks, a pin the cell lacks, an open input, an undriven net or two
    /// drivers that are not both three-state fail.
    pub fn new(netlist: &Netlist, library: &BTreeMap<String, CellModel>, library_name: &str) -> Result<Design> {
        let fail = |message: String| Error::Check(format!("design {}: {message}", netlist.module));

        // nets
        let mut names = Names { index: BTreeMap::new(), parent: Vec::new() };
        for port in &netlist.ports {
            names.id(&port.name);
        }
        for wire in &netlist.wires {
            names.id(wire);
        }
        for instance in &netlist.instances {
            for net in instance.pins.iter().filter_map(|(_, net)| net.as_deref()) {
                names.id(net);
            }
        }
        for (left, right) in &netlist.assigns {
            names.join(left, right);
        }
        let all: Vec<String> = names.index.keys().cloned().collect();
        let mut groups: BTreeMap<usize, Vec<String>> = BTreeMap::new();
        for name in &all {
            let id = names.id(name);
            let root = names.root(id);
            groups.entry(root).or_default().push(name.clone());
        }
        let mut nets = Vec::new();
        let mut net_of: BTreeMap<String, usize> = BTreeMap::new();
        for aliases in groups.into_values() {
            let port = netlist.ports.iter().find(|port| aliases.contains(&port.name));
            let name = port.map(|port| port.name.clone()).unwrap_or_else(|| aliases[0].clone());
            let constants: BTreeSet<bool> = aliases.iter().filter_map(|a| constant_value(a)).collect();
            if constants.len() > 1 {
                return Err(fail(format!("net {name} is tied both low and high")));
            }
            let inputs: Vec<&str> = netlist
                .ports
                .iter()
                .filter(|port| port.direction == Direction::Input && aliases.contains(&port.name))
                .map(|port| port.name.as_str())
                .collect();
            if inputs.len() > 1 {
                return Err(fail(format!("inputs {} are joined", inputs.join(" and "))));
            }
            if !inputs.is_empty() && !constants.is_empty() {
                return Err(fail(format!("input {} is tied to a constant", inputs[0])));
            }
            for alias in &aliases {
                net_of.insert(alias.clone(), nets.len());
            }
            nets.push(Net {
                name,
                aliases,
                constant: constants.into_iter().next(),
                input: !inputs.is_empty(),
            });
        }

        // instances and drivers
        let mut used: BTreeMap<String, CellModel> = BTreeMap::new();
        let mut instances = Vec::new();
        let mut drivers: Vec<Vec<(usize, usize)>> = vec![Vec::new(); nets.len()];
        let mut loads = vec![0usize; nets.len()];
        for instance in &netlist.instances {
            let model = library.get(&instance.cell).ok_or_else(|| {
                fail(format!("instance {} is a {}, which library {library_name} does not hold", instance.name, instance.cell))
            })?;
            let at = instances.len();
            let mut pins = Vec::new();
            for (pin, net) in &instance.pins {
                if !model.has_pin(pin) {
                    return Err(fail(format!("instance {} names pin {pin}, which {} does not have", instance.name, model.name)));
                }
                pins.push((pin.clone(), net.as_ref().map(|net| net_of[net])));
            }
            for input in &model.inputs {
                match pins.iter().find(|(pin, _)| pin == input) {
                    Some((_, Some(net))) => loads[*net] += 1,
                    _ => return Err(fail(format!("input {input} of instance {} is not connected", instance.name))),
                }
            }
            for (index, output) in model.outputs.iter().enumerate() {
                if let Some((_, Some(net))) = pins.iter().find(|(pin, _)| *pin == output.pin) {
                    drivers[*net].push((at, index));
                }
            }
            used.entry(instance.cell.clone()).or_insert_with(|| model.clone());
            instances.push(Placed { name: instance.name.clone(), cell: instance.cell.clone(), pins });
        }

        // every net driven once, or only by three-state outputs
        for (index, net) in nets.iter().enumerate() {
            let driven = &drivers[index];
            let output_port = netlist.ports.iter().any(|p| p.direction != Direction::Input && net.aliases.contains(&p.name));
            if (net.input || net.constant.is_some()) && !driven.is_empty() {
                let (instance, _) = driven[0];
                return Err(fail(format!("net {} is an input or a constant and is driven by {}", net.name, instances[instance].name)));
            }
            if net.input || net.constant.is_some() {
                continue;
            }
            if driven.is_empty() && (loads[index] > 0 || output_port) {
                return Err(fail(format!("net {} has no driver", net.name)));
            }
            let plain = driven
                .iter()
                .filter(|(instance, output)| used[&instances[*instance].cell].outputs[*output].three_state.is_none())
                .count();
            if driven.len() > 1 && plain > 0 {
                return Err(fail(format!("net {} has {} drivers, not all three-state", net.name, driven.len())));
            }
        }

        // free variables
        let mut free: Vec<Free> = Vec::new();
        for port in netlist.ports.iter().filter(|p| p.direction == Direction::Input) {
            free.push(Free::Input { net: net_of[&port.name] });
        }
        for (at, instance) in instances.iter().enumerate() {
            if let Some((logic, _, _)) = &used[&instance.cell].storage {
                let net = instance
                    .pins
                    .iter()
                    .find(|(pin, _)| *pin == logic.carrier)
                    .and_then(|(_, net)| *net)
                    .ok_or_else(|| fail(format!("{} of instance {} has no net to name its stored value", logic.carrier, instance.name)))?;
                free.push(Free::Stored { net, instance: at });
            }
        }

        Ok(Design { module: netlist.module.clone(), nets, instances, models: used, free, drivers })
    }

    pub fn model(&self, instance: usize) -> &CellModel {
        &self.models[&self.instances[instance].cell]
    }

    pub fn free_names(&self) -> Vec<String> {
        self.free.iter().map(|f| self.nets[f.net()].name.clone()).collect()
    }

    /// Net of an instance pin, or None where it is open.
    pub fn pin_net(&self, instance: usize, pin: &str) -> Option<usize> {
        self.instances[instance].pins.iter().find(|(name, _)| name == pin).and_then(|(_, net)| *net)
    }

    pub fn net_index(&self, name: &str) -> Option<usize> {
        self.nets.iter().position(|net| net.aliases.iter().any(|alias| alias == name))
    }
}

// ===========================================================================
// Evaluation
// ===========================================================================

#[derive(Debug, Clone, PartialEq)]
pub struct Evaluation {
    pub nets: Vec<Option<bool>>,
    /// Level of every pin of every instance, outputs included.
    pub pins: Vec<BTreeMap<String, bool>>,
    /// Per free variable: a latch that is open and follows its data.
    pub transparent: Vec<bool>,
    /// Per instance: whether the stored value is held (a closed latch or a flip-flop).
    pub holding: Vec<bool>,
}

impl Design {
    /// Levels of every net for one value of each free variable. A stored value
    /// counts only where its latch is closed. A net with no enabled three-state
    /// driver, or with two, fails.
    pub fn evaluate(&self, free: &[bool]) -> Result<Evaluation> {
        let fail = |message: String| Error::Check(format!("design {}: {message}", self.module));
        if free.len() != self.free.len() {
            return Err(fail(format!("{} free values for {} free variables", free.len(), self.free.len())));
        }
        let mut nets: Vec<Option<bool>> = self.nets.iter().map(|net| net.constant).collect();
        let mut stored_of: BTreeMap<usize, (usize, bool)> = BTreeMap::new();
        for (index, (variable, value)) in self.free.iter().zip(free).enumerate() {
            match variable {
                Free::Input { net } => nets[*net] = Some(*value),
                Free::Stored { instance, .. } => {
                    stored_of.insert(*instance, (index, *value));
                }
            }
        }

        let count = self.instances.len();
        let mut done = vec![false; count];
        let mut pins: Vec<BTreeMap<String, bool>> = vec![BTreeMap::new(); count];
        let mut own: Vec<Vec<Option<bool>>> = vec![Vec::new(); count];
        let mut transparent = vec![false; self.free.len()];
        let mut holding = vec![false; count];
        let mut left: Vec<usize> = self.drivers.iter().map(Vec::len).collect();
        let mut driven: Vec<Vec<bool>> = vec![Vec::new(); self.nets.len()];

        // Each pass evaluates every instance whose inputs are known, so a netlist
        // without loops settles within one pass per instance.
        for _ in 0..=count {
            let mut progress = false;
            for at in 0..count {
                if done[at] {
                    continue;
                }
                let model = self.model(at);
                let mut levels: BTreeMap<String, bool> = BTreeMap::new();
                let mut ready = true;
                for input in &model.inputs {
                    match self.pin_net(at, input).and_then(|net| nets[net]) {
                        Some(level) => {
                            levels.insert(input.clone(), level);
                        }
                        None => ready = false,
                    }
                }
                if !ready {
                    continue;
                }
                let name = &self.instances[at].name;
                let eval = |expr: &Expr, values: &BTreeMap<String, bool>| {
                    expr.eval(values).map_err(|e| fail(format!("instance {name}: {e}")))
                };

                // stored value
                let mut values = levels.clone();
                if let Some((logic, variable, complement)) = &model.storage {
                    let (index, stored) = stored_of[&at];
                    let value = match &logic.group {
                        Group::Latch { enable, data_in } if eval(enable, &levels)? => {
                            transparent[index] = true;
                            eval(data_in, &levels)?
                        }
                        _ => {
                            holding[at] = true;
                            stored
                        }
                    };
                    values.insert(variable.clone(), value);
                    values.insert(complement.clone(), !value);
                }

                // outputs
                let mut outputs = Vec::new();
                for output in &model.outputs {
                    let level = eval(&output.function, &values)?;
                    let enabled = match &output.three_state {
                        Some(expr) => !eval(expr, &levels)?,
                        None => true,
                    };
                    outputs.push(enabled.then_some(level));
                    if let Some(net) = self.pin_net(at, &output.pin) {
                        if enabled {
                            driven[net].push(level);
                        }
                        left[net] -= 1;
                        if left[net] == 0 {
                            nets[net] = match driven[net].as_slice() {
                                [level] => Some(*level),
                                [] => return Err(fail(format!("net {} floats: no driver of it is enabled", self.nets[net].name))),
                                several => {
                                    return Err(fail(format!("net {} has {} enabled drivers", self.nets[net].name, several.len())))
                                }
                            };
                        }
                    }
                }
                pins[at] = levels;
                own[at] = outputs;
                done[at] = true;
                progress = true;
            }
            if !progress {
                break;
            }
        }
        if let Some(at) = done.iter().position(|d| !d) {
            return Err(fail(format!("instance {} is never evaluated: its inputs form a loop or are undriven", self.instances[at].name)));
        }

        // output levels: the net where connected, else the instance's own drive
        for at in 0..count {
            let model = self.model(at);
            for (output, level) in model.outputs.iter().zip(&own[at]) {
                let value = match self.pin_net(at, &output.pin) {
                    Some(net) => nets[net],
                    None => *level,
                };
                if let Some(value) = value {
                    pins[at].insert(output.pin.clone(), value);
                }
            }
        }
        Ok(Evaluation { nets, pins, transparent, holding })
    }
}

/// The one `leakage_power` group of a written cell whose `when` agrees with the
/// pin levels, and its value in watts.
pub fn written_state(cell: &read::Cell, pins: &BTreeMap<String, bool>, unit_w: f64) -> Result<(String, f64)> {
    let mut found = Vec::new();
    for group in &cell.leakage {
        let when = group.when.as_deref().ok_or_else(|| Error::Check(format!("{}: a leakage_power group has no when", cell.name)))?;
        let literals = parse_when(when).map_err(|e| Error::Check(format!("{}: {e}", cell.name)))?;
        if let Some((pin, _)) = literals.iter().find(|(pin, _)| !cell.pins.iter().any(|p| &p.name == pin)) {
            return Err(Error::Check(format!("{}: when \"{when}\" names {pin}, which is no pin of the cell", cell.name)));
        }
        if literals.iter().all(|(pin, value)| pins.get(pin) == Some(value)) {
            found.push((when.to_string(), group.value * unit_w));
        }
    }
    let levels: Vec<String> = pins.iter().map(|(pin, value)| format!("{pin}={}", u8::from(*value))).collect();
    match found.len() {
        1 => Ok(found.remove(0)),
        0 => Err(Error::Check(format!("{}: no written state matches {}", cell.name, levels.join(" ")))),
        n => Err(Error::Check(format!("{}: {n} written states match {}", cell.name, levels.join(" ")))),
    }
}

// ===========================================================================
// Vectors and probability sets
// ===========================================================================

/// A table of named rows, one value per column: the vectors of the design
/// check and the probability sets of the OpenSTA check.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub columns: Vec<String>,
    pub rows: Vec<(String, Vec<f64>)>,
}

pub fn parse_table(text: &str) -> std::result::Result<Table, String> {
    let mut header: Option<Vec<String>> = None;
    let mut rows: Vec<(String, Vec<f64>)> = Vec::new();
    for (number, line) in text.lines().enumerate().map(|(i, l)| (i + 1, l.trim())) {
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(columns) = &header else {
            let columns: Vec<String> = words[1..].iter().map(|w| w.to_string()).collect();
            let distinct: BTreeSet<&String> = columns.iter().collect();
            if columns.is_empty() || distinct.len() != columns.len() {
                return Err(format!("line {number}: header names no column, or one twice"));
            }
            header = Some(columns);
            continue;
        };
        if words.len() != columns.len() + 1 {
            return Err(format!("line {number}: {} values for {} columns", words.len() - 1, columns.len()));
        }
        let mut values = Vec::new();
        for word in &words[1..] {
            let value: f64 = word.parse().map_err(|_| format!("line {number}: '{word}' is not a number"))?;
            if !(0.0..=1.0).contains(&value) {
                return Err(format!("line {number}: {value} lies outside 0 to 1"));
            }
            values.push(value);
        }
        if rows.iter().any(|(name, _)| name == words[0]) {
            return Err(format!("line {number}: row {} is given twice", words[0]));
        }
        rows.push((words[0].to_string(), values));
    }
    let columns = header.ok_or("no header")?;
    if rows.is_empty() {
        return Err("no row".to_string());
    }
    Ok(Table { columns, rows })
}

pub fn read_table(path: &Path) -> Result<Table> {
    let text = fs::read_to_string(path).map_err(io(path))?;
    parse_table(&text).map_err(|e| Error::Check(format!("{}: {e}", path.display())))
}

impl Table {
    /// Values of the design's free variables from one row. Every free variable
    /// needs a column. A column that names no free variable must name a net tied
    /// to a constant (its function left out), and is listed in the notes.
    pub fn bind(&self, design: &Design, row: &str) -> Result<(Vec<f64>, Vec<String>)> {
        let (_, values) = self
            .rows
            .iter()
            .find(|(name, _)| name == row)
            .ok_or_else(|| Error::Check(format!("no row {row} in the table")))?;
        let names = design.free_names();
        let mut bound = Vec::new();
        for name in &names {
            let column = self
                .columns
                .iter()
                .position(|c| c == name)
                .ok_or_else(|| Error::Check(format!("row {row}: no column for {name}")))?;
            bound.push(values[column]);
        }
        let mut notes = Vec::new();
        for (column, value) in self.columns.iter().zip(values) {
            if names.contains(column) {
                continue;
            }
            let tied = design.net_index(column).and_then(|net| design.nets[net].constant);
            match tied {
                Some(level) => notes.push(format!("{column} is tied to {} here, so its {value} is not used", u8::from(level))),
                None => return Err(Error::Check(format!("row {row}: column {column} names no input or stored value of {}", design.module))),
            }
        }
        Ok((bound, notes))
    }
}

/// Levels of a vector row: every value 0 or 1.
pub fn levels(values: &[f64], row: &str) -> Result<Vec<bool>> {
    values
        .iter()
        .map(|value| match *value {
            v if v == 0.0 => Ok(false),
            v if v == 1.0 => Ok(true),
            v => Err(Error::Check(format!("vector {row}: {v} is neither 0 nor 1"))),
        })
        .collect()
}

// ===========================================================================
// Flattened deck
// ===========================================================================

#[derive(Debug, Clone)]
pub struct Flat {
    pub text: String,
    pub sources: Vec<oracle::Source>,
}

fn node_name(name: &str) -> String {
    let mut node: String =
        name.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c.to_ascii_lowercase() } else { '_' }).collect();
    if !node.starts_with(|c: char| c.is_ascii_alphabetic()) {
        node.insert_str(0, "n_");
    }
    node
}

/// One subcircuit per instance with the kit's supplies and wells, a source on
/// every input and tied net at the vector's level, and the outputs open. A held
/// state is set by `.nodeset` on the cell's storage node and complement, and
/// every driven net starts at its logic level.
pub fn render(kit: &Kit, corner: &Corner, design: &Design, evaluation: &Evaluation, vector: &str) -> Result<Flat> {
    let fail = |message: String| Error::Deck(format!("design {} {} {}: {message}", design.module, kit.name, corner.name));
    let template_path = kit.dir.join("design.sp");
    let template = fs::read_to_string(&template_path).map_err(io(&template_path))?;

    // nodes
    let mut taken: BTreeMap<String, String> = BTreeMap::new();
    let mut claim = |node: String, owner: String| -> Result<String> {
        if let Some(first) = taken.insert(node.clone(), owner.clone()) {
            return Err(fail(format!("{first} and {owner} both become node {node}")));
        }
        Ok(node)
    };
    let mut supply_nodes = Vec::new();
    for supply in &kit.supplies {
        supply_nodes.push(claim(node_name(&supply.pin), format!("supply {}", supply.pin))?);
    }
    let mut net_nodes = Vec::new();
    for net in &design.nets {
        let name = match net.constant {
            Some(level) => format!("tie{}", u8::from(level)),
            None => net.name.clone(),
        };
        net_nodes.push(claim(node_name(&name), format!("net {}", net.name))?);
    }

    // sources
    let mut sources = Vec::new();
    for (supply, node) in kit.supplies.iter().zip(&supply_nodes) {
        sources.push(oracle::Source { name: format!("vs_{node}"), node: node.clone(), volts: kit.level(supply, corner)?, input: false });
    }
    for (index, net) in design.nets.iter().enumerate() {
        if !(net.input || net.constant.is_some()) {
            continue;
        }
        let level = evaluation.nets[index].ok_or_else(|| fail(format!("net {} has no level", net.name)))?;
        let volts = if level { corner.vdd } else { 0.0 };
        let node = &net_nodes[index];
        sources.push(oracle::Source { name: format!("vi_{node}"), node: node.clone(), volts, input: true });
    }

    // instances
    let mut instances = String::new();
    let mut nodesets = Vec::new();
    let mut names = BTreeSet::new();
    for (at, placed) in design.instances.iter().enumerate() {
        let element = format!("x{}", node_name(&placed.name));
        if !names.insert(element.clone()) {
            return Err(fail(format!("two instances become {element}")));
        }
        let subckt = kit.subckt(&placed.cell)?;
        let model = design.model(at);
        let mut connections = Vec::new();
        for port in &subckt.ports {
            if let Some(index) = kit.supplies.iter().position(|s| s.pin.eq_ignore_ascii_case(port)) {
                connections.push(supply_nodes[index].clone());
                continue;
            }
            if !model.has_pin(port) {
                return Err(fail(format!("{} port {port} is neither a supply nor a pin of the cell", placed.cell)));
            }
            match design.pin_net(at, port) {
                Some(net) => connections.push(net_nodes[net].clone()),
                None if model.outputs.iter().any(|o| &o.pin == port) => {
                    connections.push(format!("{element}_{}_open", port.to_ascii_lowercase()))
                }
                None => return Err(fail(format!("input {port} of {} is not connected", placed.name))),
            }
        }
        writeln!(instances, "{element}  {}  {}", connections.join(" "), placed.cell).unwrap();

        // stored value held by the cell
        if let Some((logic, _, _)) = &model.storage {
            if evaluation.holding[at] {
                let stored = design
                    .pin_net(at, &logic.carrier)
                    .and_then(|net| evaluation.nets[net])
                    .ok_or_else(|| fail(format!("{} of {} has no level", logic.carrier, placed.name)))?;
                let nodes = kit.storage_nodes(&placed.cell)?;
                let mut pairs = vec![(nodes.node.clone(), stored), (nodes.complement.clone(), !stored)];
                if let (Group::Flop { clocked_on, .. }, Some([master, master_complement])) = (&logic.group, &nodes.master) {
                    let clock = clocked_on
                        .eval(&evaluation.pins[at])
                        .map_err(|e| fail(format!("{}: {e}", placed.name)))?;
                    if clock {
                        pairs.push((master.clone(), stored));
                        pairs.push((master_complement.clone(), !stored));
                    }
                }
                let terms: Vec<String> = pairs
                    .iter()
                    .map(|(node, high)| format!("v({element}.{})={}", node.to_ascii_lowercase(), if *high { corner.vdd } else { 0.0 }))
                    .collect();
                nodesets.push(format!(".nodeset {}", terms.join(" ")));
            }
        }
    }

    // Every net that a cell drives starts at its logic level. From ngspice's
    // default start the design with every input high at typ_1p20V_m40C fell
    // into gmin stepping, and sg13g2 ebufn_2 on an open output did so alone.
    let mut driven = Vec::new();
    for (index, net) in design.nets.iter().enumerate() {
        if net.input || net.constant.is_some() {
            continue;
        }
        if let Some(level) = evaluation.nets[index] {
            driven.push(format!("v({})={}", net_nodes[index], if level { corner.vdd } else { 0.0 }));
        }
    }
    if !driven.is_empty() {
        nodesets.insert(0, format!(".nodeset {}", driven.join(" ")));
    }

    // aligned source lines
    let name_width = sources.iter().map(|s| s.name.len()).max().unwrap_or(1);
    let node_width = sources.iter().map(|s| s.node.len()).max().unwrap_or(1);
    let mut supplies = String::new();
    let mut inputs = String::new();
    let mut prints = String::new();
    for source in &sources {
        let line = format!("{:<name_width$}  {:<node_width$}  0  {}\n", source.name, source.node, source.volts);
        if source.input {
            inputs.push_str(&line);
        } else {
            supplies.push_str(&line);
        }
        writeln!(prints, "print {}#branch", source.name).unwrap();
    }
    if nodesets.is_empty() {
        nodesets.push("* none".to_string());
    }

    let netlists: BTreeSet<String> = design.instances.iter().map(|p| kit.netlist_for(&p.cell).display().to_string()).collect();
    let includes: Vec<String> = netlists.iter().map(|path| format!(".include {path}")).collect();
    let text = crate::worker::template::fill(
        &template,
        &[
            ("kit", kit.name.clone()),
            ("corner", corner.name.clone()),
            ("design", design.module.clone()),
            ("vector", vector.to_string()),
            ("models", kit.models.display().to_string()),
            ("section", kit.section(corner)?.to_string()),
            ("netlists", includes.join("\n")),
            ("temp", format!("{}", corner.temp)),
            ("options", kit.options.clone()),
            ("supplies", supplies.trim_end().to_string()),
            ("inputs", if inputs.is_empty() { "* none".to_string() } else { inputs.trim_end().to_string() }),
            ("instances", instances.trim_end().to_string()),
            ("nodesets", nodesets.join("\n")),
            ("prints", prints.trim_end().to_string()),
        ],
    )
    .map_err(|e| fail(format!("{}: {e}", template_path.display())))?;
    Ok(Flat { text, sources })
}

/// Runs the deck with `ngspice -b` in `folder` and returns the power that every
/// source delivers. Any troubled line fails, as in the oracle.
pub fn simulate(kit: &Kit, flat: &Flat, folder: &Path, context: &str) -> Result<f64> {
    fs::create_dir_all(folder).map_err(io(folder))?;
    let deck_path = folder.join("design.sp");
    fs::write(&deck_path, &flat.text).map_err(io(&deck_path))?;
    let spiceinit = folder.join(".spiceinit");
    fs::write(&spiceinit, kit.spiceinit_text()?).map_err(io(&spiceinit))?;
    kit.apply_env();

    let program = program_on_path("ngspice")?;
    let output = Command::new(&program)
        .arg("-b")
        .arg("design.sp")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .env("HOME", folder)
        .envs(&kit.env)
        .stdin(Stdio::null())
        .output()
        .map_err(|e| Error::Run { context: context.to_string(), message: format!("cannot start ngspice: {e}") })?;
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    let log = folder.join("design.log");
    fs::write(&log, format!("{stdout}{stderr}")).map_err(io(&log))?;
    let failed = |message: String| Error::Run { context: context.to_string(), message: format!("{message} (log {})", log.display()) };

    oracle::check_lines(&stdout, &stderr).map_err(failed)?;
    if !output.status.success() {
        return Err(failed(format!("ngspice -b ended with {}", output.status)));
    }
    let temp = temp_of(&flat.text).ok_or_else(|| failed("deck has no .temp line".to_string()))?;
    let deck = oracle::Deck { text: flat.text.clone(), sources: vec![flat.sources.clone()], held: vec![Vec::new()] };
    let currents = oracle::parse_currents(&stdout, &deck, temp).map_err(|e| failed(e.to_string()))?;
    Ok(oracle::delivered_power(&flat.sources, &currents[0]))
}

fn temp_of(deck: &str) -> Option<f64> {
    deck.lines().find_map(|line| line.trim().strip_prefix(".temp")).and_then(|rest| rest.trim().parse().ok())
}

// ===========================================================================
// Check
// ===========================================================================

#[derive(Debug, Clone)]
pub struct InstanceState {
    pub instance: String,
    pub cell: String,
    pub when: String,
    pub power_w: f64,
}

#[derive(Debug, Clone)]
pub struct VectorResult {
    pub vector: String,
    pub library_w: f64,
    pub op_w: f64,
    /// The smallest instance's written state.
    pub smallest_w: f64,
    pub error: f64,
    pub share: f64,
    pub pass: bool,
    pub states: Vec<InstanceState>,
    pub notes: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct CornerResult {
    pub corner: String,
    pub library: PathBuf,
    pub netlist: PathBuf,
    pub left_out: String,
    /// The corner's mapping cells, as the report names them.
    pub mapping: String,
    pub cells: BTreeMap<String, usize>,
    pub vectors: Vec<VectorResult>,
}

impl CornerResult {
    pub fn pass(&self) -> bool {
        !self.vectors.is_empty() && self.vectors.iter().all(|v| v.pass)
    }
}

/// How the library sum stands against the op.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Judged {
    /// Difference over the op.
    pub error: f64,
    /// Difference over the smallest instance's written state.
    pub share: f64,
    pub pass: bool,
}

/// Judges the library sum against the op. The difference must lie within the
/// bound of the op and of the smallest instance's state, because on the sum alone
/// an inverter written 1.5 times too high passed. A zero or negative op or
/// smallest state fails.
pub fn judge(library_w: f64, op_w: f64, smallest_w: f64) -> Judged {
    let usable = |value: f64| value > 0.0 && value.is_finite();
    if !(usable(op_w) && usable(smallest_w) && library_w.is_finite()) {
        return Judged { error: f64::INFINITY, share: f64::INFINITY, pass: false };
    }
    let difference = (library_w - op_w).abs();
    let error = difference / op_w;
    let share = difference / smallest_w;
    Judged { error, share, pass: error <= BOUND && share <= BOUND }
}

/// Every vector of `vectors` on one mapped netlist and library.
pub fn check_corner(
    kit: &Kit,
    corner: &Corner,
    netlist_path: &Path,
    library_file: &Path,
    vectors: &Table,
    folder: &Path,
) -> Result<CornerResult> {
    let library = read::read(library_file).map_err(|e| Error::Check(format!("library {}: {e}", library_file.display())))?;
    let unit_w = library.units.leakage_power_w;
    let netlist = netlist::read(netlist_path)?;
    let design = Design::new(&netlist, &models(&library, &netlist)?, &library_file.display().to_string())?;

    let mut cells: BTreeMap<String, usize> = BTreeMap::new();
    for placed in &design.instances {
        *cells.entry(placed.cell.clone()).or_default() += 1;
    }

    let mut results = Vec::new();
    for vector in vectors.rows.iter().map(|(name, _)| name) {
        let (bound, notes) = vectors.bind(&design, vector)?;
        let free = levels(&bound, vector)?;
        let evaluation = design.evaluate(&free)?;

        // a stored column must agree with an open latch, which follows its data
        for ((variable, value), open) in design.free.iter().zip(&free).zip(&evaluation.transparent) {
            if let (Free::Stored { net, .. }, true) = (variable, open) {
                if evaluation.nets[*net] != Some(*value) {
                    return Err(Error::Check(format!(
                        "vector {vector}: the latch of {} is open and follows its data, which is not the stored {}",
                        design.nets[*net].name,
                        u8::from(*value)
                    )));
                }
            }
        }

        // written states
        let mut states = Vec::new();
        let mut library_w = 0.0;
        for (at, placed) in design.instances.iter().enumerate() {
            let cell = library.cell(&placed.cell).expect("design holds only library cells");
            let (when, power_w) = written_state(cell, &evaluation.pins[at], unit_w)
                .map_err(|e| Error::Check(format!("vector {vector} instance {}: {e}", placed.name)))?;
            library_w += power_w;
            states.push(InstanceState { instance: placed.name.clone(), cell: placed.cell.clone(), when, power_w });
        }

        // flattened op
        let flat = render(kit, corner, &design, &evaluation, vector)?;
        let context = format!("design {} {} {} vector {vector}", design.module, kit.name, corner.name);
        let op_w = simulate(kit, &flat, &folder.join(vector), &context)?;
        let smallest_w = states.iter().map(|state| state.power_w).fold(f64::INFINITY, f64::min);
        let Judged { error, share, pass } = judge(library_w, op_w, smallest_w);
        results.push(VectorResult { vector: vector.clone(), library_w, op_w, smallest_w, error, share, pass, states, notes });
    }
    Ok(CornerResult {
        corner: corner.name.clone(),
        library: library_file.to_path_buf(),
        netlist: netlist_path.to_path_buf(),
        left_out: String::new(),
        mapping: String::new(),
        cells,
        vectors: results,
    })
}

#[derive(Debug, Clone)]
pub struct KitReport {
    pub kit: String,
    pub missing: String,
    pub corners: Vec<CornerResult>,
}

impl KitReport {
    pub fn pass(&self) -> bool {
        self.corners.iter().all(CornerResult::pass)
    }
}

/// The design check at every written corner of the kit, on the netlists that
/// `map-design` left under build/design.
pub fn run(root: &Path, build: &Path, kit_name: &str) -> Result<KitReport> {
    let kit = Kit::load(root, kit_name)?;
    let mut corners = Vec::new();
    for name in written_corners(build, &kit)? {
        let library_file = library_path(build, &kit.name, &name);
        corners.push(check_written(root, build, &kit, &name, &library_file, "op")?);
    }
    Ok(KitReport { kit: kit.name.clone(), missing: kit.missing_text(), corners })
}

/// The design check of one written corner's mapped netlist against another
/// library, such as a copy with a cell scaled; its ops go under `lib_op/`.
pub fn run_library(root: &Path, build: &Path, kit_name: &str, corner: &str, library_file: &Path) -> Result<KitReport> {
    let kit = Kit::load(root, kit_name)?;
    let result = check_written(root, build, &kit, corner, library_file, "lib_op")?;
    Ok(KitReport { kit: kit.name.clone(), missing: kit.missing_text(), corners: vec![result] })
}

fn check_written(root: &Path, build: &Path, kit: &Kit, corner: &str, library_file: &Path, ops: &str) -> Result<CornerResult> {
    let vectors = read_table(&root.join(VECTORS))?;
    let functions = functions(kit)?;
    let corner = kit.corner(corner)?.clone();
    let netlist_path = mapped_path(build, &kit.name, &corner.name);
    let library = read::read(library_file).map_err(|e| Error::Check(format!("library {}: {e}", library_file.display())))?;
    let selection = select(kit, &functions, &library);
    let folder = build.join("design").join(&kit.name).join(&corner.name).join(ops);
    let mut result = check_corner(kit, &corner, &netlist_path, library_file, &vectors, &folder)?;
    result.left_out = selection.text(&corner.name);
    result.mapping = read_mapping(build, &kit.name, &corner.name)?.text();
    Ok(result)
}

/// The design check as the gate of a corner's written library: the design is
/// mapped onto it and held to the flattened op at every vector. A miss gives the
/// reason that leaves the corner out, with its worst vector.
pub fn gate(root: &Path, build: &Path, kit: &Kit, corner: &Corner, library_file: &Path) -> Result<Option<String>> {
    let mapped = read_mapping(build, &kit.name, &corner.name)?;
    let folder = build.join("design").join(&kit.name).join(&corner.name);
    let (netlist_path, _) = map(root, kit, library_file, &mapped.dont_use, &folder)?;
    let vectors = read_table(&root.join(VECTORS))?;
    let result = check_corner(kit, corner, &netlist_path, library_file, &vectors, &folder.join("gate"))?;
    if result.pass() {
        return Ok(None);
    }
    let program = program_on_path("ngspice")?;
    let version = oracle::ngspice_version(&program)?;
    let release = version.split_whitespace().find(|word| word.starts_with("ngspice-")).unwrap_or("ngspice").to_string();
    let missed: Vec<String> = result
        .vectors
        .iter()
        .filter(|vector| !vector.pass)
        .map(|vector| format!("{} {:.3} % of the op and {:.1} % of the smallest instance", vector.vector, vector.error * 100.0, vector.share * 100.0))
        .collect();
    Ok(Some(format!(
        "left out: its written library misses the design check's {} % bounds ({}) (foldleak {} design, {release})",
        BOUND * 100.0,
        missed.join(", "),
        env!("CARGO_PKG_VERSION")
    )))
}

/// The lines that open one corner of the design and power reports.
pub fn corner_head(text: &mut String, corner: &str, library: &Path, netlist: &Path, left_out: &str, mapping: &str) {
    writeln!(text).unwrap();
    writeln!(text, "---- {corner} ----").unwrap();
    writeln!(text, "library    {}", library.display()).unwrap();
    writeln!(text, "netlist    {}", netlist.display()).unwrap();
    writeln!(text, "left out   {left_out}").unwrap();
    writeln!(text, "mapping    {mapping}").unwrap();
}

/// The result line of a report on a kit that writes no library.
pub fn not_judged(kit: &str) -> String {
    format!("result     not judged: {kit} writes no library, because the kit comparison leaves every corner out")
}

pub fn report_text(report: &KitReport) -> String {
    let mut text = String::new();
    writeln!(text, "foldleak design report").unwrap();
    writeln!(text).unwrap();
    writeln!(text, "kit        {}", report.kit).unwrap();
    writeln!(text, "design     {DESIGN} ({TOP}), vectors {VECTORS}").unwrap();
    writeln!(text, "missing    {}", report.missing).unwrap();
    writeln!(text, "absent     {NOT_IN_DESIGN}").unwrap();
    writeln!(text, "bound      {0} % of the flattened op and {0} % of the smallest instance's written state", BOUND * 100.0).unwrap();
    if report.corners.is_empty() {
        writeln!(text, "{}", not_judged(&report.kit)).unwrap();
        return text;
    }
    let vectors = || report.corners.iter().flat_map(|c| &c.vectors);
    let largest = vectors().map(|v| v.error).fold(0.0, f64::max);
    let largest_share = vectors().map(|v| v.share).fold(0.0, f64::max);
    let verdict = if report.pass() { "pass" } else { "FAIL" };
    writeln!(
        text,
        "result     {verdict}, largest error {:.3e} % of the op and {:.3e} % of the smallest instance",
        largest * 100.0,
        largest_share * 100.0
    )
    .unwrap();

    writeln!(text).unwrap();
    writeln!(
        text,
        "{:<18} {:<10} {:>14} {:>14} {:>10} {:>14} {:>10}  result",
        "corner", "vector", "library_w", "op_w", "error_%", "smallest_w", "share_%"
    )
    .unwrap();
    for corner in &report.corners {
        for vector in &corner.vectors {
            writeln!(
                text,
                "{:<18} {:<10} {:>14.6e} {:>14.6e} {:>10.3e} {:>14.6e} {:>10.3e}  {}",
                corner.corner,
                vector.vector,
                vector.library_w,
                vector.op_w,
                vector.error * 100.0,
                vector.smallest_w,
                vector.share * 100.0,
                if vector.pass { "pass" } else { "FAIL" }
            )
            .unwrap();
        }
    }

    for corner in &report.corners {
        corner_head(&mut text, &corner.corner, &corner.library, &corner.netlist, &corner.left_out, &corner.mapping);
        let cells: Vec<String> = corner.cells.iter().map(|(cell, count)| format!("{cell} x{count}")).collect();
        writeln!(text, "cells      {}", cells.join(", ")).unwrap();
        for vector in &corner.vectors {
            writeln!(text).unwrap();
            writeln!(text, "vector {}", vector.vector).unwrap();
            for note in &vector.notes {
                writeln!(text, "  note: {note}").unwrap();
            }
            let when_width = vector.states.iter().map(|s| s.when.len()).max().unwrap_or(4).max(4);
            for state in &vector.states {
                writeln!(text, "  {:<8} {:<24} {:<when_width$} {:>14.6e}", state.instance, state.cell, state.when, state.power_w).unwrap();
            }
        }
    }
    text
}

pub fn report_path(build: &Path, kit: &str) -> PathBuf {
    build.join("reports").join(format!("design_{kit}.txt"))
}

pub fn write_report(build: &Path, report: &KitReport) -> Result<PathBuf> {
    let path = report_path(build, &report.kit);
    fs::create_dir_all(path.parent().expect("reports folder")).map_err(io(&path))?;
    write_atomic(&path, &report_text(report))?;
    Ok(path)
}

/// Maps the design onto every written library of the kit and lists the corners
/// in build/design/KIT/mapped.txt.
pub fn map_kit(root: &Path, build: &Path, kit_name: &str) -> Result<PathBuf> {
    let kit = Kit::load(root, kit_name)?;
    let mut listed = String::new();
    for corner in written_corners(build, &kit)? {
        let library_file = library_path(build, &kit.name, &corner);
        let folder = build.join("design").join(&kit.name).join(&corner);
        let mapped = read_mapping(build, &kit.name, &corner)?;
        let (out, selection) = map(root, &kit, &library_file, &mapped.dont_use, &folder)?;
        writeln!(listed, "{corner}  {}  left out: {}  mapping: {}", out.display(), selection.text(&corner), mapped.text()).unwrap();
    }
    let path = build.join("design").join(&kit.name).join("mapped.txt");
    fs::create_dir_all(path.parent().expect("design folder")).map_err(io(&path))?;
    if listed.is_empty() {
        listed = format!("none: {} writes no library\n", kit.name);
    }
    write_atomic(&path, &listed)?;
    Ok(path)
}

// ===========================================================================
// Tests
// ===========================================================================

#[cfg(test)]
mod tests {
    use super::*;

    const LIBRARY: &str = r#"library (t) {
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (inv) {
    cell_leakage_power : 2;
    leakage_power () { when : "!A"; value : 1; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 3; related_pg_pin : VDD; }
    pin (Y) { direction : output; function : "!A"; }
    pin (A) { direction : input; }
  }
  cell (nand2) {
    cell_leakage_power : 20;
    leakage_power () { when : "!A&!B"; value : 10; related_pg_pin : VDD; }
    leakage_power () { when : "!A&B"; value : 20; related_pg_pin : VDD; }
    leakage_power () { when : "A&!B"; value : 30; related_pg_pin : VDD; }
    leakage_power () { when : "A&B"; value : 40; related_pg_pin : VDD; }
    pin (Y) { direction : output; function : "!(A&B)"; }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
  }
  cell (ebuf) {
    cell_leakage_power : 5;
    leakage_power () { when : "!A&!TE_B"; value : 100; related_pg_pin : VDD; }
    leakage_power () { when : "A&!TE_B"; value : 200; related_pg_pin : VDD; }
    leakage_power () { when : "!Z&!A&TE_B"; value : 300; related_pg_pin : VDD; }
    leakage_power () { when : "Z&!A&TE_B"; value : 400; related_pg_pin : VDD; }
    leakage_power () { when : "!Z&A&TE_B"; value : 500; related_pg_pin : VDD; }
    leakage_power () { when : "Z&A&TE_B"; value : 600; related_pg_pin : VDD; }
    pin (Z) { direction : output; function : "A"; three_state : "TE_B"; }
    pin (A) { direction : input; }
    pin (TE_B) { direction : input; }
  }
  cell (lat) {
    cell_leakage_power : 5;
    leakage_power () { when : "!Q&!D&!G"; value : 1000; related_pg_pin : VDD; }
    leakage_power () { when : "Q&!D&!G"; value : 2000; related_pg_pin : VDD; }
    leakage_power () { when : "!Q&D&!G"; value : 3000; related_pg_pin : VDD; }
    leakage_power () { when : "Q&D&!G"; value : 4000; related_pg_pin : VDD; }
    leakage_power () { when : "!D&G"; value : 5000; related_pg_pin : VDD; }
    leakage_power () { when : "D&G"; value : 6000; related_pg_pin : VDD; }
    latch ("IQ", "IQN") { data_in : "D"; enable : "G"; }
    pin (Q) { direction : output; function : "IQ"; }
    pin (D) { direction : input; }
    pin (G) { direction : input; clock : true; }
  }
}
"#;

    fn library() -> Library {
        read::parse(LIBRARY).unwrap()
    }

    fn design(text: &str) -> Result<Design> {
        let netlist = netlist::parse(text).map_err(Error::Check)?;
        Design::new(&netlist, &models(&library(), &netlist).unwrap(), "made-up")
    }

    const BUS: &str = "module top(a, b, en, y, bus);\n input a; input b; input en; output y; output bus;\n wire en_n;\n\
        inv u0 (.A(en), .Y(en_n));\n ebuf u1 (.A(a), .TE_B(en), .Z(bus));\n ebuf u2 (.A(b), .TE_B(en_n), .Z(bus));\n\
        nand2 u3 (.A(bus), .B(a), .Y(y));\nendmodule\n";

    #[test]
    fn bus_takes_the_enabled_driver_and_holds_the_other() {
        let design = design(BUS).unwrap();
        assert_eq!(design.free_names(), ["a", "b", "en"]);
        // en low: u1 drives a onto the bus, u2 is off and its Z is held at a
        for (a, b, en, bus) in [(true, false, false, true), (false, true, false, false), (true, false, true, false), (false, true, true, true)] {
            let found = design.evaluate(&[a, b, en]).unwrap();
            let net = design.net_index("bus").unwrap();
            assert_eq!(found.nets[net], Some(bus), "a={a} b={b} en={en}");
            let off = if en { 1 } else { 2 };
            assert_eq!(found.pins[off].get("Z"), Some(&bus), "disabled driver's Z at a={a} b={b} en={en}");
        }
        let found = design.evaluate(&[true, false, false]).unwrap();
        let lib = library();
        let (when, w) = written_state(lib.cell("ebuf").unwrap(), &found.pins[2], 1e-12).unwrap();
        assert_eq!((when.as_str(), w), ("Z&!A&TE_B", 400e-12));
    }

    #[test]
    fn contention_and_a_floating_bus_fail() {
        // both enables tied to en: both on or both off
        let both = BUS.replace(".TE_B(en_n)", ".TE_B(en)");
        let design = design(&both).unwrap();
        let err = design.evaluate(&[true, false, false]).unwrap_err().to_string();
        assert!(err.contains("net bus has 2 enabled drivers"), "found: {err}");
        let err = design.evaluate(&[true, false, true]).unwrap_err().to_string();
        assert!(err.contains("net bus floats"), "found: {err}");
    }

    #[test]
    fn latch_holds_when_closed_and_follows_when_open() {
        let text = "module top(d, g, q, y);\n input d; input g; output q; output y;\n\
            lat u0 (.D(d), .G(g), .Q(q));\n inv u1 (.A(q), .Y(y));\nendmodule\n";
        let design = design(text).unwrap();
        assert_eq!(design.free_names(), ["d", "g", "q"]);
        let closed = design.evaluate(&[false, false, true]).unwrap();
        assert_eq!(closed.pins[0].get("Q"), Some(&true));
        assert_eq!(closed.pins[1].get("Y"), Some(&false));
        assert!(closed.holding[0] && !closed.transparent[2]);
        let open = design.evaluate(&[false, true, true]).unwrap();
        assert_eq!(open.pins[0].get("Q"), Some(&false), "an open latch follows D");
        assert!(!open.holding[0] && open.transparent[2]);
        let lib = library();
        let (when, _) = written_state(lib.cell("lat").unwrap(), &closed.pins[0], 1e-12).unwrap();
        assert_eq!(when, "Q&!D&!G");
        let (when, _) = written_state(lib.cell("lat").unwrap(), &open.pins[0], 1e-12).unwrap();
        assert_eq!(when, "!D&G");
    }

    #[test]
    fn latch_with_a_clear_is_refused() {
        let text = LIBRARY.replace("latch (\"IQ\", \"IQN\") { data_in : \"D\"; enable : \"G\"; }", "latch (\"IQ\", \"IQN\") { clear : \"D\"; data_in : \"D\"; enable : \"G\"; }");
        assert_ne!(text, LIBRARY, "the made-up library holds no latch group");
        let err = CellModel::from_liberty(read::parse(&text).unwrap().cell("lat").unwrap()).unwrap_err().to_string();
        assert!(err.contains("lat: the design check does not evaluate the clear or preset"), "found: {err}");
    }

    #[test]
    fn cell_missing_from_the_library_fails_clearly() {
        let text = "module top(a, y);\n input a; output y;\n xor2 u0 (.A(a), .B(a), .X(y));\nendmodule\n";
        let err = design(text).unwrap_err().to_string();
        assert!(err.contains("instance u0 is a xor2, which library made-up does not hold"), "found: {err}");
    }

    #[test]
    fn broken_netlists_fail() {
        let cases = [
            ("module top(a, y);\n input a; output y;\n inv u0 (.A(a), .Y(y));\n inv u1 (.A(a), .Y(y));\nendmodule\n", "net y has 2 drivers, not all three-state"),
            ("module top(a, y);\n input a; output y;\n inv u0 (.Y(y));\nendmodule\n", "input A of instance u0 is not connected"),
            ("module top(a, y);\n input a; output y;\n inv u0 (.A(n), .Y(y));\nendmodule\n", "net n has no driver"),
            ("module top(a, y);\n input a; output y;\n inv u0 (.A(a), .Y(y), .C(a));\nendmodule\n", "names pin C, which inv does not have"),
            ("module top(a, y);\n input a; output y;\n inv u0 (.A(a), .Y(a));\nendmodule\n", "net a is an input or a constant and is driven by u0"),
            ("module top(a, b, y);\n input a; input b; output y;\n assign a = b;\n inv u0 (.A(a), .Y(y));\nendmodule\n", "inputs a and b are joined"),
            ("module top(a, y);\n input a; output y;\n wire n;\n inv u0 (.A(n), .Y(y));\n inv u1 (.A(y), .Y(n));\nendmodule\n", ""),
        ];
        for (text, expected) in &cases[..6] {
            let err = design(text).unwrap_err().to_string();
            assert!(err.contains(expected), "found '{err}', expected '{expected}'");
        }
        // a loop builds but never evaluates
        let looped = design(cases[6].0).unwrap();
        let err = looped.evaluate(&[true]).unwrap_err().to_string();
        assert!(err.contains("is never evaluated"), "found: {err}");
    }

    #[test]
    fn written_state_needs_exactly_one_match() {
        let lib = library();
        let nand = lib.cell("nand2").unwrap();
        let pins = |a: bool, b: bool| BTreeMap::from([("A".to_string(), a), ("B".to_string(), b), ("Y".to_string(), !(a && b))]);
        // unequal values in both orders of the pins
        assert_eq!(written_state(nand, &pins(true, false), 1e-12).unwrap(), ("A&!B".to_string(), 30e-12));
        assert_eq!(written_state(nand, &pins(false, true), 1e-12).unwrap(), ("!A&B".to_string(), 20e-12));
        let err = written_state(nand, &BTreeMap::from([("A".to_string(), true)]), 1e-12).unwrap_err().to_string();
        assert!(err.contains("no written state matches A=1"), "found: {err}");
        let doubled = LIBRARY.replace("when : \"A&B\"", "when : \"A\"");
        let lib = read::parse(&doubled).unwrap();
        let err = written_state(lib.cell("nand2").unwrap(), &pins(true, false), 1e-12).unwrap_err().to_string();
        assert!(err.contains("2 written states match"), "found: {err}");
    }

    #[test]
    fn tables_read_and_bind() {
        let text = "# made-up\nvector a b en q\nlow 0 0 0 0\nhigh 1 1 1 1\n";
        let table = parse_table(text).unwrap();
        let design = design(BUS).unwrap();
        let err = table.bind(&design, "low").unwrap_err().to_string();
        assert!(err.contains("column q names no input or stored value"), "found: {err}");
        let table = parse_table("vector a b en\nlow 0 0 0\nhigh 1 1 1\n").unwrap();
        assert_eq!(table.bind(&design, "high").unwrap().0, [1.0, 1.0, 1.0]);
        assert!(table.bind(&design, "mid").is_err(), "an absent row bound");
        let short = parse_table("vector a b\nlow 0 0\n").unwrap();
        let err = short.bind(&design, "low").unwrap_err().to_string();
        assert!(err.contains("no column for en"), "found: {err}");
        assert!(levels(&[0.0, 0.5], "x").is_err(), "a vector value of 0.5 passed");

        let cases = [
            ("", "no header"),
            ("vector a b\n", "no row"),
            ("vector a a\nx 0 0\n", "one twice"),
            ("vector a b\nx 0\n", "1 values for 2 columns"),
            ("vector a b\nx 0 z\n", "'z' is not a number"),
            ("vector a b\nx 0 1.5\n", "1.5 lies outside 0 to 1"),
            ("vector a b\nx 0 1\nx 1 1\n", "row x is given twice"),
        ];
        for (text, expected) in cases {
            let err = parse_table(text).unwrap_err();
            assert!(err.contains(expected), "'{text}' gave '{err}', expected '{expected}'");
        }
    }

    #[test]
    fn column_of_a_left_out_function_is_noted() {
        // the latch compiled out: q tied low, its column unused and named
        let text = "module top(a, q, y);\n input a; output q; output y;\n assign q = 1'h0;\n inv u0 (.A(a), .Y(y));\nendmodule\n";
        let design = design(text).unwrap();
        let table = parse_table("vector a q\nlow 0 1\n").unwrap();
        let (bound, notes) = table.bind(&design, "low").unwrap();
        assert_eq!(bound, [0.0]);
        assert_eq!(notes, ["q is tied to 0 here, so its 1 is not used"]);
        let found = design.evaluate(&[false]).unwrap();
        assert_eq!(found.nets[design.net_index("q").unwrap()], Some(false));
    }

    #[test]
    fn functions_follow_the_cells_a_library_holds() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::load(&root, "sg13g2_stdcell").unwrap();
        let functions = functions(&kit).unwrap();
        let names: Vec<&str> = functions.functions.iter().map(|f| f.define.as_str()).collect();
        assert_eq!(names, ["LEAK_BUF", "LEAK_LATCH", "LEAK_TRIBUF"]);
        let holding = |cells: &[&str]| {
            let body: String = cells.iter().map(|c| format!("  cell (sg13g2_{c}) {{ }}\n")).collect();
            read::parse(&format!("library (t) {{\n  leakage_power_unit : \"1pW\";\n  capacitive_load_unit (1, pf);\n{body}}}\n")).unwrap()
        };
        let every = select(&kit, &functions, &holding(&["buf_8", "dlhq_1", "ebufn_2", "inv_1"]));
        let all: Vec<String> = ["LEAK_BUF", "LEAK_LATCH", "LEAK_TRIBUF"].iter().map(|d| d.to_string()).collect();
        assert_eq!((every.defines(), every.text("c")), (all, "none".to_string()));
        let no_latch = select(&kit, &functions, &holding(&["buf_8", "ebufn_2", "inv_1"]));
        assert_eq!(no_latch.defines(), ["LEAK_BUF", "LEAK_TRIBUF"]);
        assert_eq!(no_latch.text("typ_1p20V_25C"), "latch (dlhq_1 is not written at typ_1p20V_25C)");
        let no_bus = select(&kit, &functions, &holding(&["buf_8", "dlhq_1", "inv_1"]));
        assert_eq!(no_bus.defines(), ["LEAK_BUF", "LEAK_LATCH"]);
        let no_buffer = select(&kit, &functions, &holding(&["buf_1", "dlhq_1", "ebufn_2", "inv_1"]));
        assert_eq!(no_buffer.defines(), ["LEAK_LATCH", "LEAK_TRIBUF"]);
        assert_eq!(no_buffer.text("c"), "buffer (buf_8 is not written at c)");
    }

    #[test]
    fn mapping_file_read_and_garbled_ones_fail() {
        let good = "inverter   sg13g2_inv_1\nbuffer     sg13g2_buf_2\ngate       sg13g2_nand2_1\nflip_flop  none\ndont_use   sg13g2_inv_2 sg13g2_buf_8\n";
        let mapped = parse_mapping(good).unwrap();
        assert_eq!(mapped.dont_use, ["sg13g2_inv_2", "sg13g2_buf_8"]);
        assert_eq!(mapped.text(), "inverter sg13g2_inv_1, buffer sg13g2_buf_2, gate sg13g2_nand2_1, flip_flop none");
        assert_eq!(parse_mapping(&good.replace(" sg13g2_inv_2 sg13g2_buf_8", "")).unwrap().dont_use, Vec::<String>::new());
        let cases = [
            (good.replace("buffer ", "buffr  "), "unread line 'buffr"),
            (good.replace("gate       sg13g2_nand2_1", "gate       none"), "gate 'none' is not one cell"),
            (good.replace("inverter   sg13g2_inv_1", "inverter   sg13g2_inv_1 sg13g2_inv_2"), "inverter 'sg13g2_inv_1 sg13g2_inv_2'"),
            (good.replace("flip_flop  none\n", ""), "no flip_flop line"),
            (good.replace("dont_use   sg13g2_inv_2 sg13g2_buf_8\n", ""), "no dont_use line"),
            (format!("{good}inverter sg13g2_inv_4\n"), "unread line 'inverter sg13g2_inv_4'"),
        ];
        for (text, expected) in cases {
            let err = parse_mapping(&text).unwrap_err();
            assert!(err.contains(expected), "found '{err}', expected '{expected}'");
        }
    }

    #[test]
    fn library_sum_by_hand_and_judge_bounds() {
        // the inverter with A high (3 pW) drives the nand2's A low, with B low (10 pW)
        let text = "module top(a, b, y);\n input a; input b; output y;\n wire n;\n inv u0 (.A(a), .Y(n));\n nand2 u1 (.A(n), .B(b), .Y(y));\nendmodule\n";
        let design = design(text).unwrap();
        let lib = library();
        let found = design.evaluate(&[true, false]).unwrap();
        let sum: f64 = design
            .instances
            .iter()
            .enumerate()
            .map(|(at, placed)| written_state(lib.cell(&placed.cell).unwrap(), &found.pins[at], 1e-12).unwrap().1)
            .sum();
        assert!((sum - 13e-12).abs() < 1e-24, "found {sum:e} W, expected 1.3e-11 W (3 + 10 pW)");

        // on the op alone, with a smallest state far larger than the difference
        for (library_w, op_w, expected) in [(1.0499, 1.0, true), (1.0501, 1.0, false), (0.9501, 1.0, true), (0.9499, 1.0, false)] {
            assert_eq!(judge(library_w, op_w, 10.0).pass, expected, "library {library_w} against op {op_w}");
        }
        // on the smallest state: 0.0049 and 0.0051 of a 0.1 state, well inside 5 % of the op
        for (library_w, op_w, expected) in [(1.0049, 1.0, true), (1.0051, 1.0, false), (0.9951, 1.0, true), (0.9949, 1.0, false)] {
            let judged = judge(library_w, op_w, 0.1);
            assert_eq!(judged.pass, expected, "library {library_w} against op {op_w}, smallest 0.1: {judged:?}");
            assert!(judged.error < 0.006, "error {} over the op", judged.error);
        }
        // an inverter of 7.6 % of the sum written 1.5 times too high: 3.8 % of the op, 50 % of the inverter
        let judged = judge(1.038, 1.0, 0.076);
        assert!(!judged.pass && (judged.share - 0.5).abs() < 1e-9, "{judged:?}");
        // swapped sense: the error is relative to the op, the share to the smallest state
        assert!((judge(2.0, 1.0, 4.0).error - 1.0).abs() < 1e-12 && (judge(1.0, 2.0, 4.0).error - 0.5).abs() < 1e-12);
        assert!((judge(2.0, 1.0, 4.0).share - 0.25).abs() < 1e-12);
        assert!(!judge(1.0, 1.0, 0.0).pass && !judge(1.0, 1.0, f64::NAN).pass, "a zero or NaN smallest state passed");
        assert!(!judge(1.0, 0.0, 1.0).pass && !judge(1.0, -1.0, 1.0).pass && !judge(f64::NAN, 1.0, 1.0).pass, "a zero, negative or NaN op passed");
    }

    #[test]
    fn node_names_are_plain_spice() {
        assert_eq!(node_name("y_nand4"), "y_nand4");
        assert_eq!(node_name("u.n"), "u_n");
        assert_eq!(node_name("Bus"), "bus");
        assert_eq!(node_name("1'b0"), "n_1_b0");
    }
}
