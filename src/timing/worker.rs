// ---------------------------------------------------------------------------
// timing/worker.rs : one cell's arcs walked in one ngspice session
// ---------------------------------------------------------------------------

use std::cell::RefCell;
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use crate::error::{io, Error, Result};
use crate::kit::kit::{Corner, Kit};
use crate::kit::models::section_lines;
use crate::liberty::read::{self as reader, Cell as KitCell, Library};
use crate::spice::session::Session;
use crate::worker::results::Results;
use crate::worker::cache::{build_identity, include_closure, loaded_library, write_atomic, Cache, KeyBuilder};
use crate::worker::template::{fill, fresh_run, write_deck};

use super::arcs::{derive, Arc, Candidate, Kind, KitArc, Output, Storage};
use super::grid::refine;
use super::measure::{crossing, settled, started_at_rail, timestep_check, transition, Edge, Ramp};
use super::sides::{choose, Measured};
use super::tables::{self, CellTiming, Cost, OutputLimits, Table, Thresholds};

// ===========================================================================
// Session settings
// ===========================================================================

/// Transients stop on "timestep too small" at the input source's branch with the
/// leakage abstol of 1e-18 A on sky130, so timing raises it in the session.
pub const TIMING_OPTION: &str = "option abstol=1e-15";

/// `tran` step argument. 1 ps or 10 ps let sky130's first timesteps shrink to 1e-24 s.
pub const TRAN_STEP_S: f64 = 100e-12;

/// Largest timestep, and its share of the faster of input ramp and output transition.
pub const MAX_STEP_S: f64 = 20e-12;
pub const STEPS_PER_EDGE: f64 = 40.0;

/// The ramp starts after the operating point, at this time.
pub const EDGE_START_S: f64 = 50e-12;

/// Hold switch of a three-state output, and the source at half the supply that a
/// disable edge is measured into.
pub const SWITCH_ON_OHM: f64 = 1.0;
pub const SWITCH_OFF_OHM: f64 = 1e12;
pub const MIDDLE_ON_OHM: f64 = 1e-3;

/// A disable delay ends where the driver's current into the middle source falls
/// to this share of its enabled value.
pub const DISABLE_SHARE: f64 = 0.1;

/// Time after the enable ramp within which a disabled driver's current must fall.
pub const DISABLE_WINDOW_S: f64 = 1e-9;

/// A transient that has not settled by this multiple of its expected end fails.
pub const END_MARGIN: f64 = 4.0;

/// Expected end of a table's first point, which has no neighbour: the fixed stop
/// of 5 ns plus twenty input ramps.
const FIRST_END_S: f64 = 5e-9;
const FIRST_END_RAMPS: f64 = 20.0;

/// reltol of a table's middle point when it is solved again.
const RELTOL_SHARE: f64 = 0.1;
const DEFAULT_RELTOL: f64 = 1e-3;

// ===========================================================================
// Job
// ===========================================================================

/// Everything one timing worker needs, resolved before ngspice starts.
pub struct Job {
    pub kit:        Kit,
    pub corner:     Corner,
    pub cell:       String,
    pub kit_cell:   KitCell,
    pub inputs:     Vec<String>,
    pub outputs:    Vec<Output>,
    pub storage:    Option<Storage>,
    pub arcs:       Vec<Arc>,
    pub thresholds: Thresholds,
    /// the kit's tables of the same arcs, for their index values and templates
    pub grids:      Vec<KitGrid>,
    /// capacitance that the leakage library writes on an output pin (a three-state
    /// output's, with the driver off) at the same corner
    pub own:        Vec<OwnCapacitance>,
    pub run_dir:    PathBuf,
}

/// Rise and fall capacitance written on an output pin, in farads.
#[derive(Debug, Clone, PartialEq)]
pub struct OwnCapacitance {
    pub pin:    String,
    pub rise_f: f64,
    pub fall_f: f64,
}

/// The external capacitor of a table point. A load index is the net's total
/// capacitance, which STA sums over every pin on the net, the driver's own
/// included. So an output that carries a written capacitance of its own is loaded
/// with the index less that capacitance, its rise_capacitance for a rising output
/// and its fall_capacitance for a falling one. An index that is not above it fails.
pub fn external_load_f(index_f: f64, own: Option<&OwnCapacitance>, output: Edge) -> std::result::Result<f64, String> {
    let Some(own) = own else { return Ok(index_f) };
    let (name, own_f) = match output {
        Edge::Rise => ("rise_capacitance", own.rise_f),
        Edge::Fall => ("fall_capacitance", own.fall_f),
    };
    let external_f = index_f - own_f;
    if external_f > 0.0 {
        Ok(external_f)
    } else {
        Err(format!(
            "load index {:.6} pF is not above pin {}'s {name} of {:.6} pF, so no external load is left",
            index_f * 1e12,
            own.pin,
            own_f * 1e12
        ))
    }
}

/// Index values and template of the kit's table for one arc and output edge.
#[derive(Debug, Clone)]
pub struct KitGrid {
    pub arc:       usize,
    pub output:    Edge,
    pub template:  Option<String>,
    pub index_1_s: Vec<f64>,
    pub index_2_f: Vec<f64>,
}

impl Job {
    pub fn context(&self) -> String {
        format!("{} {} {}", self.kit.name, self.corner.name, self.cell)
    }

    fn fail(&self, message: impl Into<String>) -> Error {
        Error::Run { context: self.context(), message: message.into() }
    }
}

/// Thresholds of a kit's header; one that is absent fails the run.
pub fn thresholds(library: &Library, path: &Path) -> Result<Thresholds> {
    let found = &library.thresholds;
    let missing = found.missing();
    if !missing.is_empty() {
        return Err(Error::Kit(format!("{} has no {} in its header", path.display(), missing.join(", "))));
    }
    let value = |slot: Option<f64>| slot.expect("checked by missing()");
    let read = Thresholds {
        input_rise_pct:      value(found.input_rise_pct),
        input_fall_pct:      value(found.input_fall_pct),
        output_rise_pct:     value(found.output_rise_pct),
        output_fall_pct:     value(found.output_fall_pct),
        slew_lower_rise_pct: value(found.slew_lower_rise_pct),
        slew_lower_fall_pct: value(found.slew_lower_fall_pct),
        slew_upper_rise_pct: value(found.slew_upper_rise_pct),
        slew_upper_fall_pct: value(found.slew_upper_fall_pct),
        slew_derate:         value(found.slew_derate),
    };

    // a ramp is built from these, so a bad pair would give a negative or endless edge
    let bad = |what: String| Error::Kit(format!("{}: {what}", path.display()));
    for (edge, lower, upper) in [
        ("rise", read.slew_lower_rise_pct, read.slew_upper_rise_pct),
        ("fall", read.slew_lower_fall_pct, read.slew_upper_fall_pct),
    ] {
        if !(0.0 <= lower && lower < upper && upper <= 100.0) {
            return Err(bad(format!("slew thresholds of {edge} {lower} % and {upper} % are not a rising pair within 0 to 100 %")));
        }
    }
    if !(read.slew_derate > 0.0 && read.slew_derate.is_finite()) {
        return Err(bad(format!("slew_derate_from_library {} is not positive", read.slew_derate)));
    }
    Ok(read)
}

/// Timing groups of a kit cell that this worker builds, as the arc list compares them.
pub fn kit_arcs(cell: &KitCell) -> Vec<KitArc> {
    let mut arcs = Vec::new();
    for pin in cell.pins.iter().filter(|pin| pin.direction == "output") {
        for timing in &pin.timings {
            arcs.push(KitArc {
                pin:          pin.name.clone(),
                related_pin:  timing.related_pin.clone(),
                timing_type:  timing.timing_type.clone(),
                timing_sense: timing.timing_sense.clone(),
                when:         timing.when.clone(),
            });
        }
    }
    arcs
}

fn read_library(path: &Path) -> Result<Library> {
    reader::read(path).map_err(|e| Error::Kit(format!("{}: {e}", path.display())))
}

pub fn prepare(root: &Path, kit_name: &str, corner_name: &str, cell: &str) -> Result<Job> {
    let kit = Kit::load(root, kit_name)?;
    let corner = kit.corner(corner_name)?.clone();
    let full = kit.full_name(cell);
    let library = read_library(&kit.liberty)?;
    let kit_cell = library
        .cell(&full)
        .cloned()
        .ok_or_else(|| Error::Kit(format!("{} has no cell {full}", kit.liberty.display())))?;
    let storage = match kit_cell.storage.as_slice() {
        [] => None,
        [group] => Some(Storage::parse(&group.kind, &group.variables, &group.attributes).map_err(|e| Error::Kit(format!("{full}: {e}")))?),
        several => return Err(Error::Kit(format!("{full} holds {} storage groups, and the timing worker takes one", several.len()))),
    };

    // arcs from the function strings, compared with the kit's
    let inputs = kit_cell.input_pins();
    let mut outputs = Vec::new();
    for pin in kit_cell.pins.iter().filter(|pin| pin.direction == "output") {
        let function = pin.function.as_deref().ok_or_else(|| Error::Kit(format!("{full}: output {} has no function", pin.name)))?;
        outputs.push(Output::parse(&pin.name, function, pin.three_state.as_deref())?);
    }
    let arcs = derive(&full, &inputs, &outputs, storage.as_ref(), &kit_arcs(&kit_cell))?;
    let thresholds = thresholds(&library, &kit.liberty)?;

    // index values of the corner's own kit tables where the kit ships the corner
    let shipped = kit.is_reference(&corner.name).then(|| kit.table_for(&corner.name));
    let grid_library = match &shipped {
        Some(path) => read_library(path)?,
        None => library,
    };
    let grid_cell = grid_library.cell(&full).ok_or_else(|| Error::Kit(format!("the kit's tables have no cell {full}")))?;
    let grids = kit_grids(&full, &arcs, grid_cell, &grid_library)?;

    let cell_dir = root.join("build/run").join(&kit.name).join(&corner.name).join(full_short(&kit, &full));
    let own = own_capacitance(&cell_dir.join("results.json"), &outputs)?;
    let run_dir = cell_dir.join("timing");
    Ok(Job { kit, corner, cell: full, kit_cell, inputs, outputs, storage, arcs, thresholds, grids, own, run_dir })
}

/// The capacitance that the leakage worker measured, and the library writes, on
/// every three-state output, read from the cell's results.json at the same corner.
/// A missing record or pin fails.
pub fn own_capacitance(path: &Path, outputs: &[Output]) -> Result<Vec<OwnCapacitance>> {
    let carrying: Vec<&Output> = outputs.iter().filter(|output| output.three_state.is_some()).collect();
    if carrying.is_empty() {
        return Ok(Vec::new());
    }
    let text = fs::read_to_string(path).map_err(io(path))?;
    let results: Results = serde_json::from_str(&text).map_err(|e| Error::Check(format!("{}: {e}", path.display())))?;
    let mut own = Vec::new();
    for output in carrying {
        let measured = results
            .capacitance
            .iter()
            .find(|capacitance| capacitance.pin == output.pin)
            .ok_or_else(|| Error::Check(format!("{}: no capacitance of output {}", path.display(), output.pin)))?;
        if !(measured.rise_f > 0.0 && measured.fall_f > 0.0) {
            return Err(Error::Check(format!(
                "{}: output {}'s capacitance {:e} F rising and {:e} F falling is not positive",
                path.display(),
                output.pin,
                measured.rise_f,
                measured.fall_f
            )));
        }
        own.push(OwnCapacitance { pin: output.pin.clone(), rise_f: measured.rise_f, fall_f: measured.fall_f });
    }
    Ok(own)
}

fn full_short(kit: &Kit, full: &str) -> String {
    full.strip_prefix(&kit.prefix).unwrap_or(full).to_string()
}

/// The kit's delay table of every arc and output edge, in seconds and farads.
fn kit_grids(cell: &str, arcs: &[Arc], kit_cell: &KitCell, library: &Library) -> Result<Vec<KitGrid>> {
    let time_s = library.units.time_s.ok_or_else(|| Error::Kit(format!("the kit's tables of {cell} have no time_unit")))?;
    let cap_f = library.units.capacitance_f;
    let mut grids = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        let timing = kit_cell
            .pins
            .iter()
            .filter(|pin| pin.name == arc.pin)
            .flat_map(|pin| pin.timings.iter())
            .find(|timing| {
                timing.related_pin == arc.related_pin
                    && timing.timing_type == arc.kind.timing_type()
                    && timing.when == arc.when
                    && timing.timing_sense.as_deref().is_none_or(|sense| sense == arc.sense.name())
            })
            .ok_or_else(|| Error::Kit(format!("{cell}: the kit's tables have no arc {}", arc.name())))?;
        for output in [Edge::Rise, Edge::Fall].into_iter().filter(|edge| !arc.candidates_for(*edge).is_empty()) {
            let name = format!("cell_{}", output.name());
            let table = timing
                .tables
                .iter()
                .find(|table| table.kind == name)
                .ok_or_else(|| Error::Kit(format!("{cell}: the kit's arc {} has no {name} table", arc.name())))?;
            if table.index_1.len() < 2 || table.index_2.len() < 2 {
                return Err(Error::Kit(format!(
                    "{cell}: the kit's {name} table of {} is not two-dimensional ({} by {})",
                    arc.name(),
                    table.index_1.len(),
                    table.index_2.len()
                )));
            }
            grids.push(KitGrid {
                arc: index,
                output,
                template: Some(table.template.clone()).filter(|name| name != "scalar"),
                index_1_s: table.index_1.iter().map(|value| value * time_s).collect(),
                index_2_f: table.index_2.iter().map(|value| value * cap_f).collect(),
            });
        }
    }
    Ok(grids)
}

// ===========================================================================
// Deck
// ===========================================================================

fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

fn source(pin: &str) -> String {
    format!("v_{}", pin.to_ascii_lowercase())
}

fn load(pin: &str) -> String {
    format!("c_load_{}", pin.to_ascii_lowercase())
}

/// What ngspice prints when a stop condition ends a tran, the first on stderr.
const STOPPED: [&str; 3] = ["condition met: stop", "doAnalyses: pause requested", "tran simulation interrupted"];

const HOLD_SWITCH: &str = "s_hold";
const HOLD_LEVEL: &str = "v_hold_level";
const HOLD_CONTROL: &str = "v_hold_control";
const MIDDLE_SOURCE: &str = "v_middle";
const MIDDLE_RESISTOR: &str = "r_middle";

pub fn render_deck(job: &Job, template: &str) -> Result<String> {
    let kit = &job.kit;
    let corner = &job.corner;
    let subckt = kit.subckt(&job.cell)?;

    let mut supplies = Vec::new();
    for supply in &kit.supplies {
        let level = kit.level(supply, corner)?;
        supplies.push(format!("{:<16} {:<8} 0  dc {level}", source(&supply.pin), node(&supply.pin)));
    }
    let inputs: Vec<String> =
        job.inputs.iter().map(|pin| format!("{:<16} {:<8} 0  pwl 0 0 1 0", source(pin), node(pin))).collect();
    let loads: Vec<String> =
        job.outputs.iter().map(|output| format!("{:<16} {:<8} 0  1e-15", load(&output.pin), node(&output.pin))).collect();

    let mut three_state = Vec::new();
    match job.outputs.iter().filter(|output| output.three_state.is_some()).collect::<Vec<_>>().as_slice() {
        [] => three_state.push("* none".to_string()),
        [output] => {
            let pin = node(&output.pin);
            three_state.extend([
                format!("{HOLD_LEVEL:<16} hold     0  dc 0"),
                format!("{HOLD_CONTROL:<16} hold_on  0  pwl 0 0 1 0"),
                format!("{HOLD_SWITCH:<16} {pin:<8} hold  hold_on  0  hold_switch"),
                format!(".model hold_switch sw (vt=0.5 vh=0 ron={SWITCH_ON_OHM:e} roff={SWITCH_OFF_OHM:e})"),
                format!("{MIDDLE_SOURCE:<16} middle   0  dc {}", corner.vdd / 2.0),
                format!("{MIDDLE_RESISTOR:<16} {pin:<8} middle  {SWITCH_OFF_OHM:e}"),
            ]);
        }
        several => {
            return Err(job.fail(format!("has {} three-state outputs, and the deck holds one hold switch", several.len())));
        }
    }

    for port in &subckt.ports {
        let known = kit.is_supply(port) || job.inputs.contains(port) || job.outputs.iter().any(|output| &output.pin == port);
        if !known {
            return Err(job.fail(format!("subckt port {port} is neither a supply, a driven input nor an output")));
        }
    }
    let ports: Vec<String> = subckt.ports.iter().map(|port| node(port)).collect();
    let instance = format!("xdut {} {}", ports.join(" "), subckt.name);

    let section = kit.section(corner)?;
    fill(
        template,
        &[
            ("kit", kit.name.clone()),
            ("corner", corner.name.clone()),
            ("cell", job.cell.clone()),
            ("models", kit.models.display().to_string()),
            ("section", section.to_string()),
            ("section_lines", section_lines(&kit.models, section)?.join("\n")),
            ("netlist", "cell.sp".to_string()),
            ("temp", format!("{}", corner.temp)),
            ("options", kit.options.clone()),
            ("supplies", supplies.join("\n")),
            ("inputs", inputs.join("\n")),
            ("loads", loads.join("\n")),
            ("three_state", three_state.join("\n")),
            ("instance", instance),
        ],
    )
}

// ===========================================================================
// One transient
// ===========================================================================

/// One grid point of one side state.
#[derive(Debug, Clone, Copy)]
pub struct Point {
    pub slew_s: f64,
    pub load_f: f64,
}

/// What a transient found, with the times that size the next one.
#[derive(Debug, Clone, Copy)]
struct Found {
    measured: Measured,
    /// from the input's threshold crossing to the output's 99 % crossing
    settle_s: f64,
    point:    Point,
}

struct Bench<'a> {
    job:         &'a Job,
    session:     Session,
    reltol:      f64,
    transients:  usize,
    /// last PWL text of every source, to skip an alter that changes nothing
    applied:     BTreeMap<String, String>,
}

impl Bench<'_> {
    fn command(&mut self, command: &str) -> Result<()> {
        self.session.command(command).map_err(|e| self.job.fail(format!("'{command}': {e}")))
    }

    fn vector(&self, name: &str) -> Result<Vec<f64>> {
        self.session.vector(name).map_err(|e| self.job.fail(format!("vector {name}: {e}")))
    }

    fn pwl(&mut self, name: &str, points: &[(f64, f64)]) -> Result<()> {
        let values: Vec<String> = points.iter().map(|(time, volts)| format!("{time:e} {volts}")).collect();
        let text = values.join(" ");
        if self.applied.get(name) == Some(&text) {
            return Ok(());
        }
        self.command(&format!("alter @{name}[pwl] = [ {text} ]"))?;
        self.applied.insert(name.to_string(), text);
        Ok(())
    }

    fn set(&mut self, name: &str, value: f64) -> Result<()> {
        let text = format!("{value:e}");
        if self.applied.get(name) == Some(&text) {
            return Ok(());
        }
        self.command(&format!("alter {name} = {text}"))?;
        self.applied.insert(name.to_string(), text);
        Ok(())
    }

    /// A tran that a stop condition ends prints that it was interrupted, which is
    /// its normal end here; every other troubled line still fails.
    fn tran(&mut self, stop_s: f64, max_step_s: f64) -> Result<()> {
        let command = format!("tran {TRAN_STEP_S:e} {stop_s:e} 0 {max_step_s:e}");
        self.session
            .command_allowing(&command, &STOPPED)
            .map_err(|e| self.job.fail(format!("'{command}': {e}")))
    }

    /// Runs one arc and side state at one point. The neighbour's results size the
    /// timestep and the time-out.
    fn run(&mut self, arc: &Arc, candidate: &Candidate, point: Point, neighbour: Option<Found>, finer: bool) -> Result<Found> {
        let job = self.job;
        let vdd = job.corner.vdd;
        let thresholds = job.thresholds;
        let level = |high: bool| if high { vdd } else { 0.0 };
        let place = point_name(arc, candidate, point);

        // inputs: side levels held, related pin ramped
        let (lower, upper) = match candidate.input {
            Edge::Rise => (thresholds.slew_lower_rise_pct, thresholds.slew_upper_rise_pct),
            Edge::Fall => (thresholds.slew_lower_fall_pct, thresholds.slew_upper_fall_pct),
        };
        // a stored value is written first, and the edge comes after it
        let start_s = match (candidate.stored, job.storage.as_ref().map(|storage| storage.latch)) {
            // A flip-flop's output moves to the stored value at the writing clock edge, so
            // the measured edge waits for it, from the neighbour's settle time scaled by load.
            (Some(_), Some(false)) => {
                let settle_s = neighbour.map_or(0.0, |found| {
                    found.settle_s * (point.load_f / found.point.load_f.max(1e-18)).max(1.0)
                });
                PRELUDE_EDGE_S.max(PRELUDE_OPEN_S + WRITE_SETTLES * settle_s).min(PRELUDE_LONGEST_S)
            }
            (Some(_), _) => PRELUDE_EDGE_S,
            (None, _) => EDGE_START_S,
        };
        let ramp = Ramp::from_slew(point.slew_s, lower, upper, thresholds.slew_derate, start_s, candidate.input);
        match candidate.stored {
            Some(stored) => {
                let storage = job.storage.as_ref().ok_or_else(|| job.fail(format!("{place}: a stored value on a cell without storage")))?;
                let phases = prelude(storage, &job.inputs, arc, candidate, stored).map_err(|e| job.fail(format!("{place}: {e}")))?;
                for pin in &job.inputs {
                    let mut points = steps(&phases, pin, vdd);
                    if *pin == arc.related_pin {
                        points.pop();
                        points.extend(ramp.points(vdd).into_iter().filter(|(time, _)| *time > 0.0));
                    }
                    self.pwl(&source(pin), &points)?;
                }
            }
            None => {
                for (pin, high) in &candidate.side {
                    let volts = level(*high);
                    self.pwl(&source(pin), &[(0.0, volts), (1.0, volts)])?;
                }
                self.pwl(&source(&arc.related_pin), &ramp.points(vdd))?;
            }
        }
        let input_pct = match candidate.input {
            Edge::Rise => thresholds.input_rise_pct,
            Edge::Fall => thresholds.input_fall_pct,
        };
        let input_s = ramp.crossing_s(input_pct);

        // loads and three-state network; a disable point has no load, which the
        // middle source shorts
        for output in &job.outputs {
            let external_f = if arc.kind == Kind::ThreeStateDisable {
                point.load_f
            } else {
                let own = job.own.iter().find(|own| own.pin == output.pin);
                external_load_f(point.load_f, own, candidate.output).map_err(|e| job.fail(format!("{place}: {e}")))?
            };
            self.set(&load(&output.pin), external_f)?;
        }
        let three_state = job.outputs.iter().any(|output| output.three_state.is_some());
        if three_state {
            let hold = arc.kind == Kind::ThreeStateEnable;
            let before = if hold { 1.0 } else { 0.0 };
            self.pwl(HOLD_CONTROL, &[(0.0, before), (EDGE_START_S, before), (EDGE_START_S + 1e-12, 0.0), (1.0, 0.0)])?;
            self.set(HOLD_LEVEL, level(candidate.output == Edge::Fall))?;
            let middle = if arc.kind == Kind::ThreeStateDisable { MIDDLE_ON_OHM } else { SWITCH_OFF_OHM };
            self.set(MIDDLE_RESISTOR, middle)?;
        }

        // timestep and time-out from the neighbouring point
        let faster = neighbour.map_or(ramp.full_s, |found| ramp.full_s.min(found.measured.transition_s.max(1e-15)));
        let mut max_step_s = (faster / STEPS_PER_EDGE).min(MAX_STEP_S);
        if finer {
            max_step_s /= 2.0;
        }
        // a neighbour with a smaller load or slew is scaled up, so that the time-out
        // never falls short of a slower point
        let expected_s = match neighbour {
            Some(found) => {
                let load = (point.load_f / found.point.load_f.max(1e-18)).max(1.0);
                let slew = (point.slew_s / found.point.slew_s.max(1e-15)).max(1.0);
                input_s + found.settle_s * load * slew
            }
            None => start_s + FIRST_END_S + FIRST_END_RAMPS * ramp.full_s,
        };
        let mut stop_s = END_MARGIN * expected_s.max(ramp.full_s + start_s);

        // A disable transient has no stop condition, so it runs to a window after the
        // ramp, four times the neighbour's delay and at least DISABLE_WINDOW_S.
        if arc.kind == Kind::ThreeStateDisable {
            let after = neighbour.map_or(DISABLE_WINDOW_S, |found| (END_MARGIN * found.settle_s).max(DISABLE_WINDOW_S));
            stop_s = EDGE_START_S + ramp.full_s + after;
        }

        let output_pin = node(&arc.pin);
        self.command("delete all")?;
        if arc.kind != Kind::ThreeStateDisable {
            // the output may move while a stored value is written, so the stop waits for the edge
            let condition = match candidate.output {
                Edge::Rise => format!("stop when v({output_pin}) > {:e} when time > {start_s:e}", 0.99 * vdd),
                Edge::Fall => format!("stop when v({output_pin}) < {:e} when time > {start_s:e}", 0.01 * vdd),
            };
            self.command(&condition)?;
        }
        if finer {
            self.command(&format!("option reltol={:e}", self.reltol * RELTOL_SHARE))?;
        }
        let ran = self.tran(stop_s, max_step_s);
        if finer {
            self.command(&format!("option reltol={:e}", self.reltol))?;
        }
        ran?;
        self.transients += 1;

        let time = self.vector("time")?;
        let found = if arc.kind == Kind::ThreeStateDisable {
            let current = self.vector(&format!("{MIDDLE_SOURCE}#branch"))?;
            disable_delay(&time, &current, EDGE_START_S, input_s).map(|(delay_s, fall_s)| Found {
                measured: Measured { delay_s, transition_s: fall_s },
                settle_s: delay_s,
                point,
            })
        } else {
            let volts = self.vector(&output_pin)?;
            // an enabled output starts at the hold switch's rail, which is the other one
            let start_rail = level(candidate.output == Edge::Fall);
            measure_edge(&time, &volts, vdd, start_rail, candidate.output, &thresholds, start_s, input_s, point)
        };
        self.command("destroy all")?;
        found.map_err(|message| job.fail(format!("{place}: {message}")))
    }
}

/// An arc, side state and grid point, as a failure names them.
pub fn point_name(arc: &Arc, candidate: &Candidate, point: Point) -> String {
    format!(
        "arc {} side state \"{}\" ({} input) at {:.4} ns and {:.5} pF",
        arc.name(),
        candidate.when(),
        candidate.input.name(),
        point.slew_s * 1e9,
        point.load_f * 1e12
    )
}

/// Phases that write a stored value: a latch is opened with its data at the value
/// and closed, a flip-flop clocked once with it. Then every input takes the side
/// state, the related pin at its level before the edge.
pub const PRELUDE_OPEN_S: f64 = 0.1e-9;
pub const PRELUDE_CLOSE_S: f64 = 0.6e-9;
pub const PRELUDE_SIDE_S: f64 = 0.8e-9;
/// The edge starts this long after the side state, as a constraint's reference
/// separation does.
pub const PRELUDE_EDGE_S: f64 = PRELUDE_SIDE_S + 2e-9;
/// A flip-flop's written output is given this many times the neighbour's settle
/// time before the edge, and the edge starts no later than PRELUDE_LONGEST_S.
pub const WRITE_SETTLES: f64 = 2.0;
pub const PRELUDE_LONGEST_S: f64 = 30e-9;
/// Rise and fall time of a prelude step.
pub const PRELUDE_STEP_S: f64 = 20e-12;

type Phase = (f64, BTreeMap<String, bool>);

fn eval_at(expr: &crate::logic::Expr, levels: &BTreeMap<String, bool>) -> std::result::Result<bool, String> {
    expr.eval(levels).map_err(|e| format!("{expr}: {e}"))
}

/// Levels of every input at each phase before the edge.
pub fn prelude(storage: &Storage, inputs: &[String], arc: &Arc, candidate: &Candidate, stored: bool) -> std::result::Result<Vec<Phase>, String> {
    let mut side: BTreeMap<String, bool> = candidate.side.iter().cloned().collect();
    side.insert(arc.related_pin.clone(), candidate.input == Edge::Fall);

    // the one pin of the clock or enable, and its active level
    let clock_pins: Vec<String> = storage.clock.vars().into_iter().collect();
    let [clock] = clock_pins.as_slice() else {
        return Err(format!("the clock expression {} names {} pins, and a prelude takes one", storage.clock, clock_pins.len()));
    };
    let mut probe = side.clone();
    probe.insert(clock.clone(), true);
    let active = eval_at(&storage.clock, &probe)?;

    // data pins set so that the data is the stored value
    let data_pins: Vec<String> = storage.data.vars().into_iter().filter(|pin| inputs.contains(pin) && pin != clock).collect();
    let mut write = None;
    for bits in 0..1usize << data_pins.len() {
        let mut levels = side.clone();
        for (index, pin) in data_pins.iter().enumerate() {
            levels.insert(pin.clone(), bits >> index & 1 == 1);
        }
        levels.insert(clock.clone(), !active);
        if eval_at(&storage.data, &levels)? == stored {
            write = Some(levels);
            break;
        }
    }
    let mut write = write.ok_or_else(|| format!("no level of {} writes {}", data_pins.join(", "), u8::from(stored)))?;

    let mut phases = Vec::new();
    if storage.latch {
        write.insert(clock.clone(), active);
        phases.push((0.0, write.clone()));
        write.insert(clock.clone(), !active);
        phases.push((PRELUDE_OPEN_S, write));
    } else {
        phases.push((0.0, write.clone()));
        write.insert(clock.clone(), active);
        phases.push((PRELUDE_OPEN_S, write.clone()));
        write.insert(clock.clone(), !active);
        phases.push((PRELUDE_CLOSE_S, write));
    }
    phases.push((PRELUDE_SIDE_S, side));
    Ok(phases)
}

/// PWL points of one pin through the phases, each change a step of PRELUDE_STEP_S,
/// and the last level held to the end.
fn steps(phases: &[Phase], pin: &str, vdd: f64) -> Vec<(f64, f64)> {
    let level = |high: bool| if high { vdd } else { 0.0 };
    let mut points: Vec<(f64, f64)> = Vec::new();
    let mut last: Option<bool> = None;
    for (time, levels) in phases {
        let high = levels.get(pin).copied().unwrap_or(false);
        match last {
            None => points.push((0.0, level(high))),
            Some(previous) if previous != high => {
                points.push((*time, level(previous)));
                points.push((time + PRELUDE_STEP_S, level(high)));
            }
            Some(_) => {}
        }
        last = Some(high);
    }
    points.push((1.0, level(last.unwrap_or(false))));
    points
}

/// Delay and transition of an output edge, and its settle time.
fn measure_edge(
    time: &[f64],
    volts: &[f64],
    vdd: f64,
    start_rail: f64,
    output: Edge,
    thresholds: &Thresholds,
    start_s: f64,
    input_s: f64,
    point: Point,
) -> std::result::Result<Found, String> {
    // the rail is read where the edge starts, after any stored value was written
    let from = time.iter().rposition(|t| *t <= start_s).unwrap_or(0);
    started_at_rail("output", &volts[from.min(volts.len().saturating_sub(1))..], start_rail, vdd).map_err(|e| e.to_string())?;
    let settle = settled("output", time, volts, output, vdd).map_err(|e| e.to_string())?;
    let (delay_pct, lower, upper) = match output {
        Edge::Rise => (thresholds.output_rise_pct, thresholds.slew_lower_rise_pct, thresholds.slew_upper_rise_pct),
        Edge::Fall => (thresholds.output_fall_pct, thresholds.slew_lower_fall_pct, thresholds.slew_upper_fall_pct),
    };
    let crossed = crossing(time, volts, vdd * delay_pct / 100.0, output, start_s).map_err(|e| e.to_string())?;
    let slew = transition(time, volts, vdd * lower / 100.0, vdd * upper / 100.0, output, start_s)
        .map_err(|e| e.to_string())?;
    Ok(Found {
        measured: Measured { delay_s: crossed - input_s, transition_s: slew / thresholds.slew_derate },
        settle_s: settle - input_s,
        point,
    })
}

/// Time from the enable pin's crossing until the driver's current into the middle
/// source falls to DISABLE_SHARE of its enabled value, and the current's fall time
/// from 90 % to 10 % of that value. The fall is searched from the start of the ramp,
/// because on a slow ramp the driver turns off before the pin's crossing, and the
/// delay is then negative.
pub fn disable_delay(time: &[f64], current: &[f64], start_s: f64, input_s: f64) -> std::result::Result<(f64, f64), String> {
    let enabled = current.first().map(|amps| amps.abs()).ok_or("no current sample")?;
    if enabled <= 0.0 || !enabled.is_finite() {
        return Err(format!("the enabled driver delivers {enabled:e} A into the middle source"));
    }
    let magnitude: Vec<f64> = current.iter().map(|amps| amps.abs()).collect();
    let never = |e: Error| format!("the driver's current never falls to {:.0} % of {enabled:e} A: {e}", DISABLE_SHARE * 100.0);
    let ends = crossing(time, &magnitude, DISABLE_SHARE * enabled, Edge::Fall, start_s).map_err(never)?;
    let fall = transition(time, &magnitude, DISABLE_SHARE * enabled, (1.0 - DISABLE_SHARE) * enabled, Edge::Fall, 0.0)
        .map_err(|e| format!("the driver's current does not fall from 90 % to 10 %: {e}"))?;
    Ok((ends - input_s, fall))
}

// ===========================================================================
// Tables
// ===========================================================================

type PointKey = (usize, u64, u64);

fn key(candidate: usize, point: Point) -> PointKey {
    (candidate, point.slew_s.to_bits(), point.load_f.to_bits())
}

/// Transients of one table pair, each cached by side state and point.
struct TableRun<'a, 'b> {
    bench:      &'a mut Bench<'b>,
    arc:        &'a Arc,
    candidates: Vec<Candidate>,
    found:      BTreeMap<PointKey, Found>,
}

impl TableRun<'_, '_> {
    fn at(&mut self, candidate: usize, point: Point) -> Result<Found> {
        // a disable delay does not depend on the load, which the middle source shorts
        let point = if self.arc.kind == Kind::ThreeStateDisable { Point { load_f: 0.0, ..point } } else { point };
        if let Some(found) = self.found.get(&key(candidate, point)) {
            return Ok(*found);
        }
        let neighbour = self.neighbour(candidate, point);
        let found = self.bench.run(self.arc, &self.candidates[candidate], point, neighbour, false)?;
        self.found.insert(key(candidate, point), found);
        Ok(found)
    }

    /// The nearest point of the same side state, by ratio on both axes, among those
    /// with no larger load where there are any. Its output transition sets the
    /// timestep, so a neighbour with a larger load, whose edge is slower, would
    /// leave a fast edge with too coarse a step.
    fn neighbour(&self, candidate: usize, point: Point) -> Option<Found> {
        let distance = |other: &Point| {
            (point.slew_s.max(1e-15) / other.slew_s.max(1e-15)).ln().abs()
                + (point.load_f.max(1e-18) / other.load_f.max(1e-18)).ln().abs()
        };
        let same: Vec<&Found> = self.found.iter().filter(|((index, _, _), _)| *index == candidate).map(|(_, found)| found).collect();
        let smaller: Vec<&&Found> = same.iter().filter(|found| found.point.load_f <= point.load_f).collect();
        let pool: Vec<&Found> = if smaller.is_empty() { same } else { smaller.into_iter().copied().collect() };
        pool.into_iter().min_by(|a, b| distance(&a.point).total_cmp(&distance(&b.point))).copied()
    }

    /// The slowest of the given side states at one point.
    fn slowest(&mut self, active: &[usize], point: Point) -> Result<(usize, Found)> {
        let mut best: Option<(usize, Found)> = None;
        for &candidate in active {
            let found = self.at(candidate, point)?;
            if best.is_none_or(|(_, kept)| found.measured.delay_s > kept.measured.delay_s) {
                best = Some((candidate, found));
            }
        }
        best.ok_or_else(|| Error::Check("no side state to simulate".into()))
    }
}

/// One output edge of one arc: side states chosen on the kit's grid, the grid
/// refined, and the middle point solved again with the finer step.
fn characterise_table(bench: &mut Bench, arc: &Arc, grid: &KitGrid) -> Result<(Vec<Table>, Vec<String>, usize)> {
    let context = format!("{} arc {} output {}", bench.job.context(), arc.name(), grid.output.name());
    let candidates: Vec<Candidate> = arc.candidates_for(grid.output).into_iter().cloned().collect();
    if candidates.is_empty() {
        return Err(Error::Check(format!("{context}: no side state gives this output edge")));
    }
    let mut run = TableRun { bench, arc, candidates, found: BTreeMap::new() };

    // side states on the kit's grid
    let (index_1, index_2) = (grid.index_1_s.clone(), grid.index_2_f.clone());
    let count = run.candidates.len();
    let chosen = {
        let mut simulate = |candidate: usize, i: usize, j: usize| -> Result<Measured> {
            run.at(candidate, Point { slew_s: index_1[i], load_f: index_2[j] }).map(|found| found.measured)
        };
        choose(&context, count, (index_1.len(), index_2.len()), &mut simulate)?
    };
    let active: Vec<usize> = match chosen.single {
        Some(candidate) => vec![candidate],
        None => (0..run.candidates.len()).collect(),
    };

    // grid refinement with the same side states
    let disable = arc.kind == Kind::ThreeStateDisable;
    let run_cell = RefCell::new(run);
    let refined = {
        let mut grid_values = |index_1: &[f64], index_2: &[f64]| -> Result<Vec<Vec<Vec<f64>>>> {
            let mut delay = vec![vec![0.0; index_2.len()]; index_1.len()];
            let mut slew = delay.clone();
            for (i, &slew_s) in index_1.iter().enumerate() {
                for (j, &load_f) in index_2.iter().enumerate() {
                    let (_, found) = run_cell.borrow_mut().slowest(&active, Point { slew_s, load_f })?;
                    delay[i][j] = found.measured.delay_s;
                    slew[i][j] = found.measured.transition_s;
                }
            }
            Ok(if disable { vec![delay] } else { vec![delay, slew] })
        };
        let mut centre = |slew_s: f64, load_f: f64| -> Result<Vec<f64>> {
            let (_, found) = run_cell.borrow_mut().slowest(&active, Point { slew_s, load_f })?;
            Ok(if disable { vec![found.measured.delay_s] } else { vec![found.measured.delay_s, found.measured.transition_s] })
        };
        let quantities = if disable { 1 } else { 2 };
        refine(&context, index_1.clone(), index_2.clone(), quantities, &mut grid_values, &mut centre)?
    };
    let mut run = run_cell.into_inner();

    // middle point again at half the step and a tenth of reltol
    let middle = Point { slew_s: refined.index_1[refined.index_1.len() / 2], load_f: refined.index_2[refined.index_2.len() / 2] };
    let (candidate, first) = run.slowest(&active, middle)?;
    let again = run.bench.run(arc, &run.candidates[candidate], middle, Some(first), true)?;
    let transition_pair = if arc.kind == Kind::ThreeStateDisable {
        (0.0, 0.0)
    } else {
        (first.measured.transition_s, again.measured.transition_s)
    };
    timestep_check(
        &format!("{context} middle point"),
        (first.measured.delay_s, again.measured.delay_s),
        transition_pair,
    )?;

    // tables, the transitions those of the side state that gave the delay
    let edge = grid.output.name();
    let mut written = vec![Table {
        name:      format!("cell_{edge}"),
        index_1_s: refined.index_1.clone(),
        index_2_f: refined.index_2.clone(),
        values_s:  refined.values[0].clone(),
    }];
    // A disable edge leaves the output at Z, so its transition tables hold the time in
    // which the driver's current falls from 90 % to 10 %, at the same points.
    let transitions = if disable {
        let mut values = Vec::new();
        for &slew_s in &refined.index_1 {
            let mut row = Vec::new();
            for &load_f in &refined.index_2 {
                let (_, found) = run.slowest(&active, Point { slew_s, load_f })?;
                row.push(found.measured.transition_s);
            }
            values.push(row);
        }
        values
    } else {
        refined.values[1].clone()
    };
    written.push(Table {
        name:      format!("{edge}_transition"),
        index_1_s: refined.index_1.clone(),
        index_2_f: refined.index_2.clone(),
        values_s:  transitions,
    });
    let sides: Vec<String> = active.iter().map(|&candidate| run.candidates[candidate].when()).collect();
    Ok((written, sides, chosen.transients))
}

// ===========================================================================
// Worker
// ===========================================================================

/// Name of an arc in a pending row, with no white space.
pub fn arc_key(arc: &Arc) -> String {
    let mut key = format!("{}-{}-{}-{}", arc.related_pin, arc.pin, arc.kind.timing_type(), arc.sense.name());
    if let Some(when) = &arc.when {
        let state: String = when.chars().filter(|c| !c.is_whitespace() && *c != '(' && *c != ')').collect();
        key.push_str(&format!("-when-{state}"));
    }
    key
}

/// CPU time of this process, user and system, from /proc/self/stat in clock ticks
/// of 1/100 s. An unreadable record fails, so that no cost is written as zero.
fn cpu_seconds() -> Result<f64> {
    let path = Path::new("/proc/self/stat");
    let text = fs::read_to_string(path).map_err(io(path))?;
    let bad = || Error::Check(format!("{}: no user and system times in '{}'", path.display(), text.trim()));
    let after = text.rsplit_once(')').map(|(_, rest)| rest).ok_or_else(bad)?;
    let fields: Vec<&str> = after.split_whitespace().collect();
    let ticks = |index: usize| fields.get(index).and_then(|field| field.parse::<f64>().ok()).ok_or_else(bad);
    Ok((ticks(11)? + ticks(12)?) / 100.0)
}

pub fn timing_path(root: &Path, kit: &str, corner: &str, cell: &str) -> PathBuf {
    root.join("build/run").join(kit).join(corner).join(cell).join("timing.json")
}

/// Characterises every arc of one cell at one corner, or takes the cached result
/// of the same key, and writes timing.json beside the cell's results.json.
pub fn run(root: &Path, kit_name: &str, corner_name: &str, cell: &str) -> Result<CellTiming> {
    let job = prepare(root, kit_name, corner_name, cell)?;
    let short = full_short(&job.kit, &job.cell);
    let output = timing_path(root, &job.kit.name, &job.corner.name, &short);
    fresh_run(&job.run_dir, &output)?;

    // rendered deck and netlist
    let subckt = job.kit.subckt(&job.cell)?;
    let (deck, deck_path) =
        write_deck(&job.run_dir, &job.kit.dir.join("timing.sp"), |template| render_deck(&job, template), &subckt.text)?;
    let spiceinit = job.kit.spiceinit_text()?;

    // session
    job.kit.apply_env();
    std::env::set_var("OMP_NUM_THREADS", "1");
    let mut session = Session::start(&job.run_dir, &spiceinit).map_err(|e| job.fail(format!("ngspice start: {e}")))?;
    let ngspice = session.version().to_string();

    // cache key
    let mut key = KeyBuilder::new();
    key.text("deck", &deck).text("options", &job.kit.options).text("timing option", TIMING_OPTION);
    for file in include_closure(&deck_path)? {
        key.file(&file)?;
    }
    key.simulator(&loaded_library("libngspice")?, &spiceinit)?;
    key.text("thresholds", &format!("{:?}", job.thresholds));
    for grid in &job.grids {
        key.text("grid", &format!("{grid:?}"));
    }
    for own in &job.own {
        key.text("own capacitance", &format!("{own:?}"));
    }
    for arc in &job.arcs {
        key.text("arc", &format!("{arc:?}"));
    }
    key.text("ngspice", &ngspice).text("build", &build_identity()?);
    let key = key.finish();
    let cache = Cache::new(root.join("build/cache/timing"));
    let arcs_expected = job.arcs.len();
    if let Some(hit) = cache.get::<CellTiming>(&key, |timing| timing.arcs.len() + timing.left_out.len() == arcs_expected) {
        write_timing(&output, &hit)?;
        return Ok(hit);
    }

    session.source(&deck_path).map_err(|e| job.fail(format!("deck load: {e}")))?;
    let reltol = crate::worker::characterise::option_value(&job.kit.options, "reltol")
        .map(|text| text.parse::<f64>().map_err(|_| job.fail(format!("reltol '{text}' of the kit's options is not a number"))))
        .transpose()?
        .unwrap_or(DEFAULT_RELTOL);
    let mut bench = Bench { job: &job, session, reltol, transients: 0, applied: BTreeMap::new() };
    bench.command(TIMING_OPTION)?;

    let cpu_before = cpu_seconds()?;
    let mut before_refinement = 0;
    let mut arcs = Vec::new();
    let mut left_out = Vec::new();
    'arcs: for (index, arc) in job.arcs.iter().enumerate() {
        let mut tables = Vec::new();
        let mut side_states = Vec::new();
        let mut template = None;
        for grid in job.grids.iter().filter(|grid| grid.arc == index) {
            // an arc whose table misses or whose point fails is left out and listed
            let (written, sides, base) = match characterise_table(&mut bench, arc, grid) {
                Ok(found) => found,
                Err(error) => {
                    let text = error.to_string();
                    let first = text.lines().next().unwrap_or_default();
                    let prefix = format!("{} arc {} ", job.context(), arc.name());
                    let reason = first.strip_prefix(&prefix).unwrap_or(first).to_string();
                    eprintln!("foldleak: {}: arc {} left out: {reason}", job.context(), arc.name());
                    left_out.push(tables::LeftOut { arc: arc_key(arc), reason });
                    continue 'arcs;
                }
            };
            before_refinement += base;
            tables.extend(written);
            for side in sides {
                if !side_states.contains(&side) {
                    side_states.push(side);
                }
            }
            template = template.or(grid.template.clone());
        }
        arcs.push(tables::Arc {
            pin: arc.pin.clone(),
            related_pin: arc.related_pin.clone(),
            timing_type: arc.kind.timing_type().to_string(),
            timing_sense: arc.sense.name().to_string(),
            when: arc.when.clone(),
            template,
            side_states,
            tables,
        });
    }
    let cpu_s = cpu_seconds()? - cpu_before;

    // output limits from the largest index values
    let mut outputs = Vec::new();
    for output in &job.outputs {
        let grids: Vec<&KitGrid> = job.grids.iter().filter(|grid| job.arcs[grid.arc].pin == output.pin).collect();
        let max_capacitance_f = grids.iter().flat_map(|grid| grid.index_2_f.iter().copied()).fold(0.0, f64::max);
        let max_transition_s = grids.iter().flat_map(|grid| grid.index_1_s.iter().copied()).fold(0.0, f64::max);
        outputs.push(OutputLimits { pin: output.pin.clone(), max_capacitance_f, max_transition_s });
    }

    let transients = bench.transients;
    let timing = CellTiming {
        key: key.clone(),
        kit: job.kit.name.clone(),
        corner: job.corner.name.clone(),
        cell: job.cell.clone(),
        ngspice,
        options: format!("{}; {TIMING_OPTION}", job.kit.options),
        thresholds: job.thresholds,
        arcs,
        left_out,
        outputs,
        cost: Cost {
            transients,
            transients_before_refinement: before_refinement,
            cpu_s,
            per_transient_s: if transients > 0 { cpu_s / transients as f64 } else { 0.0 },
        },
    };
    cache.put(&key, &timing)?;
    write_timing(&output, &timing)?;
    Ok(timing)
}

fn write_timing(path: &Path, timing: &CellTiming) -> Result<()> {
    let text = serde_json::to_string_pretty(timing).map_err(|e| Error::Check(format!("{}: {e}", path.display())))?;
    let folder = path.parent().expect("timing.json has a folder");
    fs::create_dir_all(folder).map_err(io(folder))?;
    write_atomic(path, &text)
}

// ===========================================================================
// Tests
// ===========================================================================

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::read::parse;
    use crate::timing::arcs::Sense;

    const HEADER: &str = "library (nokit) {
  time_unit : \"1ns\";
  leakage_power_unit : \"1nW\";
  capacitive_load_unit (1, pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
}
";

    fn thresholds_of(text: &str) -> Result<Thresholds> {
        let library = parse(text).expect("the header parses");
        thresholds(&library, Path::new("nokit.lib"))
    }

    #[test]
    fn a_header_without_slew_thresholds_fails() {
        let read = thresholds_of(HEADER).unwrap();
        assert_eq!((read.slew_lower_rise_pct, read.slew_upper_fall_pct, read.slew_derate), (20.0, 80.0, 1.0));

        let without: String = HEADER.lines().filter(|line| !line.contains("slew_")).map(|line| format!("{line}\n")).collect();
        let err = thresholds_of(&without).unwrap_err().to_string();
        for name in ["slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library"] {
            assert!(err.contains(name), "message {err} does not name {name}");
        }
    }

    #[test]
    fn thresholds_that_cannot_build_a_ramp_fail() {
        let swapped = HEADER.replace("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 85");
        assert!(thresholds_of(&swapped).is_err(), "a lower threshold above the upper one passed");
        let zero = HEADER.replace("slew_derate_from_library : 1", "slew_derate_from_library : 0");
        assert!(thresholds_of(&zero).is_err(), "a derate of 0 passed");
    }

    fn inverter_arc() -> (Arc, Candidate) {
        let candidate = Candidate { side: Vec::new(), input: Edge::Fall, output: Edge::Rise, sense: Sense::Negative, stored: None };
        let arc = Arc {
            pin:         "Y".into(),
            related_pin: "A".into(),
            kind:        Kind::Combinational,
            sense:       Sense::Negative,
            when:        None,
            candidates:  vec![candidate.clone()],
        };
        (arc, candidate)
    }

    const THRESHOLDS: Thresholds = crate::timing::tables::TEST_THRESHOLDS;

    #[test]
    fn a_point_that_never_settles_fails_with_its_arc_and_point() {
        let (arc, candidate) = inverter_arc();
        let point = Point { slew_s: 18.6e-12, load_f: 300e-15 };
        let time: Vec<f64> = (0..=100).map(|step| step as f64 * 10e-12).collect();

        // rises to 95 % of 1.2 V and stays there
        let stalled: Vec<f64> = time.iter().map(|t| 1.14 * (t / 1e-9).min(1.0)).collect();
        let message = measure_edge(&time, &stalled, 1.2, 0.0, Edge::Rise, &THRESHOLDS, 0.0, 60e-12, point)
            .map(|_| ())
            .map_err(|message| format!("{}: {message}", point_name(&arc, &candidate, point)))
            .unwrap_err();
        assert!(message.contains("does not settle"), "message: {message}");
        assert!(message.contains("A to Y combinational negative_unate"), "message: {message}");
        assert!(message.contains("0.0186 ns and 0.30000 pF"), "message: {message}");

        // the same ramp to the rail passes, with its 50 % crossing at 0.5 ns
        let full: Vec<f64> = time.iter().map(|t| 1.2 * (t / 1e-9).min(1.0)).collect();
        let found = measure_edge(&time, &full, 1.2, 0.0, Edge::Rise, &THRESHOLDS, 0.0, 60e-12, point).unwrap();
        assert!((found.measured.delay_s - 440e-12).abs() < 1e-15, "delay {:e} s, expected 4.4e-10 s", found.measured.delay_s);
        assert!((found.measured.transition_s - 600e-12).abs() < 1e-15, "transition {:e} s, expected 6e-10 s", found.measured.transition_s);
    }

    #[test]
    fn an_output_that_starts_off_its_rail_fails() {
        let point = Point { slew_s: 18.6e-12, load_f: 1e-15 };
        let time: Vec<f64> = (0..=100).map(|step| step as f64 * 10e-12).collect();
        let late: Vec<f64> = time.iter().map(|t| 0.6 + 0.6 * (t / 1e-9).min(1.0)).collect();
        assert!(measure_edge(&time, &late, 1.2, 0.0, Edge::Rise, &THRESHOLDS, 0.0, 60e-12, point).is_err(), "an output at half the supply passed");
    }

    #[test]
    fn disable_delay_by_hand() {
        // current falls linearly from 100 uA at 0.2 ns to 0 at 0.3 ns; 10 % at 0.29 ns
        let time = [0.0, 0.2e-9, 0.3e-9, 1e-9];
        let current = [-100e-6, -100e-6, 0.0, 0.0];
        let (delay_s, fall_s) = disable_delay(&time, &current, 0.05e-9, 0.1e-9).unwrap();
        assert!((delay_s - 0.19e-9).abs() < 1e-15, "delay {delay_s:e} s, expected 1.9e-10 s");
        assert!((fall_s - 0.08e-9).abs() < 1e-15, "fall {fall_s:e} s, expected 8e-11 s");

        // a slow ramp whose crossing comes after the driver is off gives a negative delay
        let (early_s, _) = disable_delay(&time, &current, 0.05e-9, 0.4e-9).unwrap();
        assert!((early_s + 0.11e-9).abs() < 1e-15, "delay {early_s:e} s, expected -1.1e-10 s");

        assert!(disable_delay(&time, &[0.0; 4], 0.05e-9, 0.1e-9).is_err(), "a driver that delivers no current passed");
        assert!(disable_delay(&time, &[-1e-4; 4], 0.05e-9, 0.1e-9).is_err(), "a current that never falls passed");
    }

    #[test]
    fn a_flip_flop_is_clocked_once_with_its_stored_value_before_the_edge() {
        let attributes: Vec<(String, String)> =
            [("next_state", "D"), ("clocked_on", "CLK"), ("clear", "!RESET_B")].iter().map(|(k, v)| (k.to_string(), v.to_string())).collect();
        let storage = Storage::parse("ff", &["IQ".to_string(), "IQN".to_string()], &attributes).unwrap();
        let candidate = Candidate {
            side:   vec![("D".into(), false), ("RESET_B".into(), true)],
            input:  Edge::Rise,
            output: Edge::Fall,
            sense:  Sense::Negative,
            stored: Some(true),
        };
        let arc = Arc {
            pin:         "Q".into(),
            related_pin: "CLK".into(),
            kind:        Kind::RisingEdge,
            sense:       Sense::Non,
            when:        None,
            candidates:  vec![candidate.clone()],
        };
        let inputs = ["CLK".to_string(), "D".to_string(), "RESET_B".to_string()];
        let phases = prelude(&storage, &inputs, &arc, &candidate, true).unwrap();

        // D at 1 while CLK pulses at 0.1 to 0.6 ns, then D at 0 from 0.8 ns
        let d = steps(&phases, "D", 1.2);
        assert_eq!(d, vec![(0.0, 1.2), (0.8e-9, 1.2), (0.8e-9 + PRELUDE_STEP_S, 0.0), (1.0, 0.0)], "D");
        let clock = steps(&phases, "CLK", 1.2);
        assert_eq!(clock, vec![(0.0, 0.0), (0.1e-9, 0.0), (0.1e-9 + PRELUDE_STEP_S, 1.2), (0.6e-9, 1.2), (0.6e-9 + PRELUDE_STEP_S, 0.0), (1.0, 0.0)], "CLK");
        assert_eq!(steps(&phases, "RESET_B", 1.2), vec![(0.0, 1.2), (1.0, 1.2)], "RESET_B");

        // a latch is opened at 0 s and closed at 0.1 ns instead
        let latch_attributes: Vec<(String, String)> = [("data_in", "D"), ("enable", "GATE")].iter().map(|(k, v)| (k.to_string(), v.to_string())).collect();
        let latch = Storage::parse("latch", &["IQ".to_string(), "IQN".to_string()], &latch_attributes).unwrap();
        let candidate = Candidate { side: vec![("D".into(), true)], stored: Some(false), output: Edge::Rise, ..candidate };
        let arc = Arc { related_pin: "GATE".into(), ..arc };
        let phases = prelude(&latch, &["D".to_string(), "GATE".to_string()], &arc, &candidate, false).unwrap();
        assert_eq!(steps(&phases, "GATE", 1.2), vec![(0.0, 1.2), (0.1e-9, 1.2), (0.1e-9 + PRELUDE_STEP_S, 0.0), (1.0, 0.0)], "GATE");
        assert_eq!(steps(&phases, "D", 1.2), vec![(0.0, 0.0), (0.8e-9, 0.0), (0.8e-9 + PRELUDE_STEP_S, 1.2), (1.0, 1.2)], "D of the latch");
    }

    #[test]
    fn a_load_index_holds_the_output_pins_own_capacitance() {
        let own = OwnCapacitance { pin: "Z".into(), rise_f: 4.4e-15, fall_f: 3.0e-15 };
        // the rising edge takes rise_capacitance and the falling edge fall_capacitance
        let rise = external_load_f(5.5e-15, Some(&own), Edge::Rise).unwrap();
        let fall = external_load_f(5.5e-15, Some(&own), Edge::Fall).unwrap();
        assert!((rise - 1.1e-15).abs() < 1e-21, "rising load {rise:e} F, expected 1.1e-15 F");
        assert!((fall - 2.5e-15).abs() < 1e-21, "falling load {fall:e} F, expected 2.5e-15 F");
        // with the two figures the other way round, the edges take the other figures
        let swapped = OwnCapacitance { rise_f: 3.0e-15, fall_f: 4.4e-15, ..own.clone() };
        assert!((external_load_f(5.5e-15, Some(&swapped), Edge::Rise).unwrap() - 2.5e-15).abs() < 1e-21);
        assert!((external_load_f(5.5e-15, Some(&swapped), Edge::Fall).unwrap() - 1.1e-15).abs() < 1e-21);
        // a pin without a written capacitance takes the index itself
        assert_eq!(external_load_f(5.5e-15, None, Edge::Rise).unwrap(), 5.5e-15);

        // just above the pin's own capacitance leaves a load; at it or below fails
        assert!(external_load_f(4.41e-15, Some(&own), Edge::Rise).is_ok());
        for index_f in [4.4e-15, 4.39e-15] {
            let err = external_load_f(index_f, Some(&own), Edge::Rise).unwrap_err();
            assert!(err.contains("rise_capacitance") && err.contains("pin Z"), "message: {err}");
        }
    }

    #[test]
    fn own_capacitance_comes_from_the_cells_record() {
        let dir = std::env::temp_dir().join(format!("foldleak-own-{}", std::process::id()));
        fs::create_dir_all(&dir).unwrap();
        let path = dir.join("results.json");
        let buffer = Output::parse("Z", "A", Some("TE_B")).unwrap();
        let plain = Output::parse("Y", "!A", None).unwrap();

        // a plain output needs no record
        assert_eq!(own_capacitance(&path, std::slice::from_ref(&plain)).unwrap(), Vec::new());
        // a three-state output with no record, or a garbled one, fails
        assert!(own_capacitance(&path, std::slice::from_ref(&buffer)).is_err(), "a missing record passed");
        fs::write(&path, "{ \"capacitance\": [").unwrap();
        assert!(own_capacitance(&path, std::slice::from_ref(&buffer)).is_err(), "a garbled record passed");

        let mut record: serde_json::Value = serde_json::json!({
            "generator": "foldleak", "kit": "nokit", "corner": "typ", "cell": "ebufn_2", "process": "tt",
            "vdd_v": 1.2, "temp_c": 25.0, "extrapolated": false, "key": "k", "ngspice": "ngspice-45",
            "options": [], "resolve": { "commands": [], "perturbed": "", "agreement": "" },
            "sources": [], "states": [],
            "capacitance": [
                { "pin": "A", "rise_f": 3.4e-15, "fall_f": 3.1e-15, "cap_f": 3.25e-15 },
                { "pin": "Z", "rise_f": 4.4e-15, "fall_f": 3.0e-15, "cap_f": 3.7e-15 }
            ]
        });
        fs::write(&path, record.to_string()).unwrap();
        let own = own_capacitance(&path, &[buffer.clone(), plain]).unwrap();
        assert_eq!(own, vec![OwnCapacitance { pin: "Z".into(), rise_f: 4.4e-15, fall_f: 3.0e-15 }]);

        // a record without the output's capacitance fails
        record["capacitance"] = serde_json::json!([{ "pin": "A", "rise_f": 3.4e-15, "fall_f": 3.1e-15, "cap_f": 3.25e-15 }]);
        fs::write(&path, record.to_string()).unwrap();
        let err = own_capacitance(&path, std::slice::from_ref(&buffer)).unwrap_err().to_string();
        assert!(err.contains("no capacitance of output Z"), "message: {err}");
        fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn arc_keys_carry_no_white_space() {
        let (mut arc, _) = inverter_arc();
        assert_eq!(arc_key(&arc), "A-Y-combinational-negative_unate");
        arc.when = Some("(!A2 * A3)".into());
        assert_eq!(arc_key(&arc), "A-Y-combinational-negative_unate-when-!A2*A3");
    }
}
