// ---------------------------------------------------------------------------
// worker/characterise.rs : one worker, one kit, corner and cell
// ---------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use crate::error::{io, Error, Result};
use crate::kit::kit::{Corner, Kit, Subckt};
use crate::kit::models::section_lines;
use crate::liberty::read::{self as reader, Cell as KitCell};
use crate::liberty::write;
use crate::logic::{combinational, State, SAMPLE_SEED};
use crate::spice::session::Session;
use crate::spice::SpiceError;
use crate::worker::cache::{build_identity, include_closure, loaded_library, write_atomic, Cache, KeyBuilder};
use crate::worker::extremes::extremes;
use crate::worker::results::{
    resolve_agrees, PinCapacitance, Readback, Reading, Resolve, Results, Source, StateResult, RESOLVE_FLOOR_A, RESOLVE_REL,
};
use crate::worker::start::{expose, Start};
use crate::worker::storage::{
    hold_start, landed, readback_agrees, settle_agrees, settled, waveform, Levels, Plan, EDGE_S, METHOD, TMAX_S, TSTEP_S,
};
use crate::worker::template::{fill, fresh_run, write_deck};
use crate::worker::tristate::{self, Drive, Output};

// ---- solver settings ----

pub const GMIN: f64 = 1e-18;

/// Troubles of an op after which a state is solved again from its nets' levels.
pub const RESTARTED: [&str; 4] = ["gmin stepping", "source stepping", "a pseudo-transient operating point", "convergence trouble"];

// The re-solve raises gmin tenfold and adds a shunt of the same conductance from
// every node to ground. sg13g2's PSP models, loaded through OSDI, ignore gmin, so
// the shunt is what moves their solution.
pub const GMIN_CHECK: f64 = 1e-17;
pub const RSHUNT_CHECK_OHM: f64 = 1e17;

// ---- pin capacitance ramp ----

const RAMP_START: f64 = 0.1e-9;
pub(crate) const RAMP_EDGE: f64 = 100e-12;
pub(crate) const RAMP_HOLD: f64 = 1.1e-9;
/// Largest step of the ramp transient.
pub const RAMP_STEP_S: f64 = 5e-12;

/// The ramps move femtocoulombs, so abstol=1e-18 buys nothing there and stalls sky130's
/// first timestep on some pins.
pub const CAP_OPTION: &str = "option abstol=1e-15";

/// Everything one worker needs, resolved from the kit before ngspice starts.
pub struct Job {
    pub kit: Kit,
    pub corner: Corner,
    pub cell: String,
    pub kit_cell: KitCell,
    pub subckt: Subckt,
    pub inputs: Vec<String>,
    pub states: Vec<State>,
    pub output: Option<Output>,
    pub floating: Vec<State>,
    pub area_um2: f64,
    pub units: reader::Units,
    pub run_dir: PathBuf,
    /// Sequences and storage nodes of a latch or flip-flop.
    pub storage: Option<Plan>,
    /// Start networks of the cell's nets, none in a plain run.
    pub start: Start,
    /// Largest step of the pin-capacitance ramps, RAMP_STEP_S.
    pub ramp_step_s: f64,
}

impl Job {
    pub fn context(&self) -> String {
        format!("{} {} {}", self.kit.name, self.corner.name, self.cell)
    }

    pub(crate) fn fail(&self, message: impl Into<String>) -> Error {
        Error::Run { context: self.context(), message: message.into() }
    }

    fn unsolved(&self, message: impl Into<String>) -> Error {
        Error::Solve { context: self.context(), message: message.into() }
    }
}

/// How a worker starts its ops.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Method {
    /// every op from ngspice's own start
    Plain,
    /// start networks on the cell's nets, closed for an op that steps from ngspice's own start
    Started,
}

pub fn prepare(root: &Path, kit_name: &str, corner_name: &str, cell: &str) -> Result<Job> {
    prepare_with(root, kit_name, corner_name, cell, Method::Plain)
}

pub fn prepare_with(root: &Path, kit_name: &str, corner_name: &str, cell: &str, method: Method) -> Result<Job> {
    let kit = Kit::load(root, kit_name)?;
    let corner = kit.corner(corner_name)?.clone();
    let full = kit.full_name(cell);
    let library = reader::read(&kit.liberty).map_err(|e| Error::Kit(format!("{}: {e}", kit.liberty.display())))?;
    let kit_cell = library
        .cell(&full)
        .cloned()
        .ok_or_else(|| Error::Kit(format!("{} has no cell {full}", kit.liberty.display())))?;
    let subckt = kit.subckt(&full)?;
    let kind = kind(&kit_cell)?;

    // every subckt port is a supply or a Liberty pin
    for port in &subckt.ports {
        if !kit.is_supply(port) && !kit_cell.pins.iter().any(|p| &p.name == port) {
            return Err(Error::Kit(format!("{full}: subckt port {port} is neither a supply nor a Liberty pin")));
        }
    }
    let inputs = kit_cell.input_pins();
    if inputs.is_empty() {
        return Err(Error::Kit(format!("{full} has no input pin")));
    }
    let (states, floating, storage) = match &kind {
        Kind::Combinational => (combinational(&inputs, SAMPLE_SEED), Vec::new(), None),
        Kind::Storage => {
            let plan = Plan::new(&kit, &kit_cell)?;
            (plan.states.clone(), Vec::new(), Some(plan))
        }
        Kind::ThreeState(output) => {
            // when strings follow the kit Liberty's pin order, output included
            let order: Vec<String> = kit_cell
                .pins
                .iter()
                .filter(|pin| inputs.contains(&pin.name) || pin.name == output.pin)
                .map(|pin| pin.name.clone())
                .collect();
            (tristate::states(&order, output)?, tristate::floating(&order, output)?, None)
        }
    };
    let area_um2 = kit.area(&full)?;
    let run_dir = root.join("build/run").join(&kit.name).join(&corner.name).join(cell);
    let units = library.units.clone();
    let output = match kind {
        Kind::ThreeState(output) => Some(output),
        _ => None,
    };
    let start = match (&storage, method) {
        (Some(_), _) | (None, Method::Plain) => Start::none(),
        (None, Method::Started) => {
            let solved: Vec<&State> = states.iter().chain(&floating).collect();
            let own = output.as_ref().map(|output| output.pin.as_str());
            Start::plan(&kit, &corner, &subckt, &solved, own)?
        }
    };
    Ok(Job { kit, corner, cell: full, kit_cell, subckt, inputs, states, output, floating, area_um2, units, run_dir, storage, start, ramp_step_s: RAMP_STEP_S })
}

/// How the states of a cell are set.
#[derive(Debug, Clone, PartialEq)]
pub enum Kind {
    /// by the input sources alone
    Combinational,
    /// with a stored value of an `ff` or `latch` group, written by a transient
    Storage,
    /// with a three-state output held or left open
    ThreeState(Output),
}

/// A cell with a `statetable` group needs a method that is not built, so such a
/// cell fails here rather than being written as another kind.
pub fn kind(cell: &KitCell) -> Result<Kind> {
    if let Some(table) = cell.storage.iter().find(|group| group.kind == "statetable") {
        return Err(Error::Kit(format!(
            "{} holds a {} group: only ff and latch groups have a storage-state method",
            cell.name, table.kind
        )));
    }
    if !cell.storage.is_empty() {
        return Ok(Kind::Storage);
    }
    Ok(match Output::of(cell)? {
        Some(output) => Kind::ThreeState(output),
        None => Kind::Combinational,
    })
}

// ---- deck ----

/// Node name of a pin inside the deck.
fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

/// Source that drives a pin.
pub(crate) fn source(pin: &str) -> String {
    format!("v_{}", pin.to_ascii_lowercase())
}

/// The cell netlist as the worker simulates it.
pub fn prepare_netlist(subckt: &Subckt) -> String {
    subckt.text.clone()
}

pub fn render_deck(job: &Job, template: &str) -> Result<String> {
    let kit = &job.kit;
    let corner = &job.corner;

    let mut supplies = Vec::new();
    for supply in &kit.supplies {
        let level = kit.level(supply, corner)?;
        supplies.push(format!("{:<8} {:<8} 0  dc {level}", source(&supply.pin), node(&supply.pin)));
    }
    let mut inputs: Vec<String> = job
        .inputs
        .iter()
        .map(|pin| format!("{:<8} {:<8} 0  dc 0", source(pin), node(pin)))
        .collect();
    if let Some(output) = &job.output {
        inputs.push(String::new());
        inputs.push("* ---- three-state output, held or open ----".to_string());
        inputs.extend(tristate::network(&output.pin, &source(&output.pin), corner.vdd));
    }
    if !job.start.nets.is_empty() {
        inputs.push(String::new());
        inputs.push("* ---- start levels of the cell's nets ----".to_string());
        inputs.extend(job.start.network(corner.vdd));
    }
    for port in &job.subckt.ports {
        let output = job.kit_cell.pins.iter().any(|pin| &pin.name == port && pin.direction == "output");
        if !(kit.is_supply(port) || job.inputs.contains(port) || output) {
            return Err(job.fail(format!("subckt port {port} is neither a supply, a driven input nor an output")));
        }
    }
    let mut ports: Vec<String> = job.subckt.ports.iter().map(|p| node(p)).collect();
    ports.extend(job.start.exposed().iter().map(|net| net.node.clone()));
    let instance = format!("xdut {} {}", ports.join(" "), job.subckt.name);

    fill(
        template,
        &[
            ("kit", kit.name.clone()),
            ("corner", corner.name.clone()),
            ("cell", job.cell.clone()),
            ("models", kit.models.display().to_string()),
            ("section", kit.section(corner)?.to_string()),
            ("section_lines", section_lines(&kit.models, kit.section(corner)?)?.join("\n")),
            ("netlist", "cell.sp".to_string()),
            ("temp", format!("{}", corner.temp)),
            ("options", kit.options.clone()),
            ("supplies", supplies.join("\n")),
            ("inputs", inputs.join("\n")),
            ("instance", instance),
        ],
    )
}

/// The netlist written to the run folder, with the started internal nets as ports.
pub fn cell_netlist(job: &Job) -> Result<String> {
    expose(&prepare_netlist(&job.subckt), &job.start).map_err(|e| job.fail(e.to_string()))
}

// ---- measurement ----

/// Leakage power of one operating point: every source's V times the current it delivers.
/// ngspice's branch current flows into the + node, so a delivering source reads negative.
pub fn power(readings: &[Reading]) -> f64 {
    -readings.iter().map(|r| r.volts * r.current_a).sum::<f64>()
}

/// Value of one `name=value` word of an options line.
pub fn option_value<'a>(options: &'a str, name: &str) -> Option<&'a str> {
    options
        .split_whitespace()
        .filter_map(|word| word.split_once('='))
        .find(|(key, _)| key.eq_ignore_ascii_case(name))
        .map(|(_, value)| value)
}

/// Commands of the re-solve, sent after the pin-capacitance ramps: the kit's abstol
/// again, then the raised floor. ngspice cannot take a shunt away once it is set,
/// so the re-solve comes last in the session.
pub fn resolve_commands(kit_options: &str) -> Result<Vec<String>> {
    let abstol = option_value(kit_options, "abstol")
        .ok_or_else(|| Error::Kit(format!("kit options '{kit_options}' set no abstol")))?;
    Ok(vec![
        format!("option abstol={abstol}"),
        format!("option gmin={GMIN_CHECK:e}"),
        format!("option rshunt={RSHUNT_CHECK_OHM:e}"),
    ])
}

/// Tail of each ramp window over which the held pin's DC current is averaged; it
/// lies inside the hold after the edge.
pub const DC_TAIL_S: f64 = 0.5e-9;

/// Charge over swing of one ramp up and down, less the DC current held at the end of each window.
/// Returns (rise, fall) capacitance in farads.
pub fn charge_over_swing(time: &[f64], current: &[f64], edges: [f64; 3], swing: f64) -> Result<(f64, f64)> {
    if time.len() != current.len() || time.len() < 3 {
        return Err(Error::Check(format!(
            "ramp waveform has {} time points and {} current points",
            time.len(),
            current.len()
        )));
    }
    // linear current between samples, clipped to the window
    let integral = |from: f64, to: f64| -> f64 {
        let mut charge = 0.0;
        for k in 1..time.len() {
            let (t0, t1) = (time[k - 1].max(from), time[k].min(to));
            if t1 <= t0 {
                continue;
            }
            let slope = (current[k] - current[k - 1]) / (time[k] - time[k - 1]);
            let i0 = current[k - 1] + slope * (t0 - time[k - 1]);
            let i1 = current[k - 1] + slope * (t1 - time[k - 1]);
            charge += 0.5 * (i0 + i1) * (t1 - t0);
        }
        charge
    };
    // The trapezoidal rule leaves the held pin's current ringing from sample to
    // sample after an edge (0.2 uA either way on sg13g2 buf_4 A at a 5 ps step), so
    // the DC part is the mean over the window's last DC_TAIL_S, not its last sample.
    let window = |from: f64, to: f64| -> Result<f64> {
        // a transient ends within rounding of its stop time
        let slack = 1e-6 * (to - from);
        let covered = time.first().is_some_and(|&t| t <= from + slack) && time.last().is_some_and(|&t| t >= to - slack);
        if !(covered && to - from > DC_TAIL_S) {
            return Err(Error::Check(format!(
                "ramp window {from:e} to {to:e} s is not covered by the waveform or is not longer than its DC tail of {DC_TAIL_S:e} s"
            )));
        }
        let dc = integral(to - DC_TAIL_S, to) / DC_TAIL_S;
        Ok(integral(from, to) - dc * (to - from))
    };
    // the source delivers charge on the rise (negative branch current) and takes it back on the fall
    let rise = -window(edges[0], edges[1])? / swing;
    let fall = window(edges[1], edges[2])? / swing;
    if !(rise > 0.0 && fall > 0.0) {
        return Err(Error::Check(format!("pin charge has the wrong sign: rise {rise:.4e} F, fall {fall:.4e} F")));
    }
    Ok((rise, fall))
}

/// Largest move of a held input during another pin's ramp.
pub const HOLD_TOL_V: f64 = 1e-3;

pub fn held(trace: &[f64], level_v: f64) -> std::result::Result<(), String> {
    let moved = trace.iter().map(|v| (v - level_v).abs()).fold(0.0, f64::max);
    if trace.is_empty() || trace.iter().any(|v| !v.is_finite()) || !(moved <= HOLD_TOL_V) {
        return Err(format!("moved {moved:.3e} V from {level_v} V while held"));
    }
    Ok(())
}

// ---- worker ----

fn level(value: bool, vdd: f64) -> f64 {
    if value { vdd } else { 0.0 }
}

struct Solver<'a> {
    job: &'a Job,
    session: Session,
    sources: Vec<(Source, f64)>,
    ramped: bool,
}

impl Solver<'_> {
    fn command(&mut self, cmd: &str) -> Result<()> {
        self.session.command(cmd).map_err(|e| self.job.fail(format!("'{cmd}': {e}")))
    }

    fn vector(&self, name: &str) -> Result<Vec<f64>> {
        self.session.vector(name).map_err(|e| self.job.fail(format!("vector {name}: {e}")))
    }

    fn set_level(&mut self, pin: &str, volts: f64) -> Result<()> {
        // Once a ramp has given the sources a waveform, ngspice notes on stderr
        // every op whose DC level differs from the waveform at time 0, so the
        // waveform is held at the same level.
        if self.ramped {
            self.command(&format!("alter @{}[pwl] = [ 0 {volts} 1 {volts} ]", source(pin)))?;
        }
        self.command(&format!("alter {} dc={volts}", source(pin)))?;
        if let Some(entry) = self.sources.iter_mut().find(|(s, _)| s.pin == pin) {
            entry.1 = volts;
        }
        Ok(())
    }

    fn set_inputs(&mut self, state: &State) -> Result<()> {
        let vdd = self.job.corner.vdd;
        for (pin, value) in &state.literals {
            self.set_level(pin, level(*value, vdd))?;
        }
        Ok(())
    }

    /// Inputs, then a three-state output held, started at its level or left
    /// floating. Every start resistor of the cell's nets is opened.
    fn set_state(&mut self, state: &State) -> Result<()> {
        self.set_inputs(state)?;
        if let Some(output) = &self.job.output {
            let drive = output.drive(state).map_err(|e| self.job.fail(e.to_string()))?;
            let (hold_v, commands) = tristate::setting(&output.pin, drive, self.job.corner.vdd);
            if !matches!(drive, Drive::Held(_)) {
                self.set_level(&output.pin, hold_v)?;
            }
            for command in commands {
                self.command(&command)?;
            }
        }
        for command in self.job.start.open() {
            self.command(&command)?;
        }
        Ok(())
    }

    /// One op from ngspice's own start. Where it reports one of RESTARTED and the
    /// deck has start networks, the state is solved again from the switch-level
    /// levels of the cell's nets, and that op must be clean. Returns the power,
    /// the readings and whether the state was started.
    fn solve(&mut self, state: &State) -> Result<(f64, Vec<Reading>, bool)> {
        self.set_state(state)?;
        let started = match self.session.command("op") {
            Ok(()) => false,
            Err(SpiceError::Trouble { kind, .. }) if RESTARTED.contains(&kind) && !self.job.start.nets.is_empty() => {
                self.command("destroy all")?;
                for command in self.job.start.setting(state) {
                    self.command(&command)?;
                }
                self.command("op")
                    .map_err(|e| self.job.unsolved(format!("state {}, started from its nets' levels: {e}", state.when())))?;
                true
            }
            Err(e) => {
                let failed = self.job.fail(format!("'op': {e}"));
                let message = format!("state {}: {failed}", state.when());
                return Err(match e {
                    SpiceError::Trouble { kind, .. } if RESTARTED.contains(&kind) => self.job.unsolved(message),
                    _ => self.job.fail(message),
                });
            }
        };
        let mut readings = Vec::new();
        for (src, volts) in &self.sources {
            let values = self.vector(&format!("{}#branch", src.name))?;
            let current_a = values[0];
            if !current_a.is_finite() {
                return Err(self.job.fail(format!("state {}: {} current is {current_a}", state.when(), src.name)));
            }
            readings.push(Reading { source: src.name.clone(), volts: *volts, current_a });
        }
        self.command("destroy all")?;
        let power_w = power(&readings);
        if !(power_w > 0.0) {
            return Err(self.job.fail(format!("state {}: leakage power {power_w:e} W is not positive", state.when())));
        }
        Ok((power_w, readings, started))
    }

    fn solve_again(&mut self, state: &State, (power_w, readings, started): (f64, Vec<Reading>, bool)) -> Result<StateResult> {
        let (check_w, _, check_started) = self.solve(state)?;
        resolve_agrees(power_w, check_w, self.job.corner.vdd)
            .map_err(|e| self.job.unsolved(format!("state {}: {e}", state.when())))?;
        let solves = [(started, "solve"), (check_started, "re-solve")];
        Ok(StateResult {
            when: state.when(),
            literals: state.literals.clone(),
            power_w,
            power_resolve_w: check_w,
            readings,
            started: solves.iter().filter(|(was, _)| *was).map(|(_, name)| name.to_string()).collect(),
            ..StateResult::default()
        })
    }

    fn capacitance(&mut self, pin: &str, first: &State) -> Result<PinCapacitance> {
        let vdd = self.job.corner.vdd;
        self.set_state(first)?;
        let start_v = first.value(pin).map(|v| level(v, vdd)).unwrap_or(0.0);
        if start_v != 0.0 {
            return Err(self.job.fail(format!("pin {pin} is high in state {}", first.when())));
        }
        let t0 = RAMP_START;
        let t1 = t0 + RAMP_EDGE + RAMP_HOLD;
        let t2 = t1 + RAMP_EDGE + RAMP_HOLD;
        let name = source(pin);
        self.command(&format!(
            "alter @{name}[pwl] = [ 0 0 {t0:e} 0 {:e} {vdd} {t1:e} {vdd} {:e} 0 {t2:e} 0 ]",
            t0 + RAMP_EDGE,
            t1 + RAMP_EDGE
        ))?;
        let step_s = self.job.ramp_step_s;
        self.command(&format!("tran {step_s:e} {t2:e} 0 {step_s:e}"))?;
        let time = self.vector("time")?;
        let current = self.vector(&format!("{name}#branch"))?;

        // a ramp left on another source would move that pin too
        for (other, value) in &first.literals {
            if other != pin {
                let trace = self.vector(&node(other))?;
                held(&trace, level(*value, vdd)).map_err(|e| self.job.fail(format!("ramp of {pin}: pin {other} {e}")))?;
            }
        }
        self.command("destroy all")?;
        self.command(&format!("alter @{name}[pwl] = [ 0 0 1 0 ]"))?;
        self.ramped = true;
        let (rise_f, fall_f) = charge_over_swing(&time, &current, [t0, t1, t2], vdd)
            .map_err(|e| self.job.fail(format!("pin {pin}: {e}")))?;
        Ok(PinCapacitance { pin: pin.to_string(), rise_f, fall_f, cap_f: 0.5 * (rise_f + fall_f) })
    }
}

/// Characterises one cell at one corner, writing results.json and the Liberty fragment.
pub fn run(root: &Path, kit_name: &str, corner_name: &str, cell: &str) -> Result<Results> {
    run_with(root, kit_name, corner_name, cell, Method::Plain)
}

pub fn run_with(root: &Path, kit_name: &str, corner_name: &str, cell: &str, method: Method) -> Result<Results> {
    let job = prepare_with(root, kit_name, corner_name, cell, method)?;
    run_job(root, &job, cell)
}

/// Characterises a prepared job of `cell` (the short name, as the fragment is named).
pub fn run_job(root: &Path, job: &Job, cell: &str) -> Result<Results> {
    let fragment = root.join("build/lib").join(&job.kit.name).join(&job.corner.name).join(format!("{cell}.lib"));

    // a failed run leaves no fragment behind
    fresh_run(&job.run_dir, &fragment)?;

    // rendered deck and netlist
    let (deck, deck_path) =
        write_deck(&job.run_dir, &job.kit.dir.join("leakage.sp"), |template| render_deck(job, template), &cell_netlist(job)?)?;
    let spiceinit = job.kit.spiceinit_text()?;

    // session, started in the run folder
    job.kit.apply_env();
    std::env::set_var("OMP_NUM_THREADS", "1");
    let session = Session::start(&job.run_dir, &spiceinit).map_err(|e| job.fail(format!("ngspice start: {e}")))?;
    let ngspice = session.version().to_string();

    let sources = sources(job)?;

    // cache key
    let resolve = resolve_commands(&job.kit.options)?;
    let library = loaded_library("libngspice")?;
    let key = worker_key(job, &deck, &deck_path, &spiceinit, &ngspice, &library, &resolve)?;
    let cache = Cache::new(root.join("build/cache/worker"));

    let measured = job.inputs.len() + usize::from(job.output.is_some());
    let read_back = |r: &Results| job.storage.is_none() || r.states.iter().all(|s| !s.readback.is_empty());
    let complete = |r: &Results| r.complete(job.states.len(), measured) && r.floating.len() == job.floating.len() && read_back(r);
    let results = match cache.get::<Results>(&key, complete) {
        Some(hit) => hit,
        None => {
            let results = simulate(job, session, sources, &key, &ngspice, &resolve)?;
            cache.put(&key, &results)?;
            results
        }
    };

    // results and fragment
    let mut results = results;
    let written: Vec<(String, f64)> = results.states.iter().map(|s| (s.when.clone(), s.power_w)).collect();
    results.extremes = Some(extremes(&written, job.corner.vdd).map_err(|e| job.fail(e.to_string()))?);
    let text = serde_json::to_string_pretty(&results).map_err(|e| job.fail(format!("results: {e}")))?;
    write_atomic(&job.run_dir.join("results.json"), &text)?;
    let units = write::Units::from_library(&job.units)?;
    let view = write::CellView {
        name: &job.cell,
        area_um2: job.area_um2,
        pins: &job.kit_cell.pins,
        supplies: &job.kit.supplies,
        storage: &job.kit_cell.storage,
    };
    let cell_text = write::cell(&results, &view, &units)?;
    let parent = fragment.parent().expect("fragment has a folder");
    fs::create_dir_all(parent).map_err(io(parent))?;
    write_atomic(&fragment, &cell_text)?;
    Ok(results)
}

/// Every source of the deck: supplies and wells at their levels, inputs at 0 V.
pub(crate) fn sources(job: &Job) -> Result<Vec<(Source, f64)>> {
    let mut sources = Vec::new();
    for supply in &job.kit.supplies {
        let role = if supply.pg_type.contains("well") { "well" } else { "supply" };
        let volts = job.kit.level(supply, &job.corner)?;
        sources.push((Source { name: source(&supply.pin), pin: supply.pin.clone(), role: role.into() }, volts));
    }
    for pin in &job.inputs {
        sources.push((Source { name: source(pin), pin: pin.clone(), role: "input".into() }, 0.0));
    }
    if let Some(output) = &job.output {
        sources.push((Source { name: source(&output.pin), pin: output.pin.clone(), role: "hold".into() }, 0.0));
    }
    Ok(sources)
}

/// Cache key of one worker: the deck and every file it includes, the simulator that
/// was loaded and its start-up files, the options and commands, the states, the
/// qualified temperature range (which sets the extrapolation flag), the ngspice
/// version and the characteriser's build.
pub fn worker_key(
    job: &Job,
    deck: &str,
    deck_path: &Path,
    spiceinit: &str,
    ngspice: &str,
    library: &Path,
    resolve: &[String],
) -> Result<String> {
    let mut key = KeyBuilder::new();
    key.text("deck", deck).text("options", &job.kit.options);
    for file in include_closure(deck_path)? {
        key.file(&file)?;
    }
    key.simulator(library, spiceinit)?;
    for command in resolve.iter().map(String::as_str).chain([CAP_OPTION]) {
        key.text("command", command);
    }
    key.text("ramp step", &format!("{:e}", job.ramp_step_s));
    for state in &job.states {
        key.text("state", &state.when());
    }
    for state in &job.floating {
        key.text("floating", &state.when());
    }
    for line in job.storage.iter().flat_map(Plan::key_lines) {
        key.text("storage", &line);
    }
    key.text("qualified", &format!("{:?}", job.kit.qualified));
    key.text("ngspice", ngspice).text("build", &build_identity()?);
    Ok(key.finish())
}

fn simulate(
    job: &Job,
    session: Session,
    sources: Vec<(Source, f64)>,
    key: &str,
    ngspice: &str,
    resolve: &[String],
) -> Result<Results> {
    if let Some(plan) = &job.storage {
        return simulate_storage(job, plan, session, sources, key, ngspice, resolve);
    }
    let mut solver = Solver { job, session, sources, ramped: false };
    solver
        .session
        .source(&job.run_dir.join("leakage.sp"))
        .map_err(|e| job.fail(format!("loading the deck: {e}")))?;

    // walk states
    let mut solved = Vec::new();
    for state in &job.states {
        solved.push(solver.solve(state)?);
    }
    let mut solved_floating = Vec::new();
    for state in &job.floating {
        solved_floating.push(solver.solve(state)?);
    }

    // pin capacitance
    solver.command(CAP_OPTION)?;
    let mut capacitance = Vec::new();
    for pin in &job.inputs {
        capacitance.push(solver.capacitance(pin, &job.states[0])?);
    }

    // a three-state output with its driver off, held low
    if let Some(output) = &job.output {
        let held_low = job
            .states
            .iter()
            .find(|state| state.value(&output.pin) == Some(false))
            .ok_or_else(|| job.fail(format!("no state holds {} low", output.pin)))?;
        capacitance.push(solver.capacitance(&output.pin, held_low)?);
    }

    // re-solve with the raised floor
    for command in resolve {
        solver.command(command)?;
    }
    let mut states = Vec::new();
    for (state, first) in job.states.iter().zip(solved) {
        states.push(solver.solve_again(state, first)?);
    }
    let mut floating = Vec::new();
    for (state, first) in job.floating.iter().zip(solved_floating) {
        floating.push(solver.solve_again(state, first)?);
    }

    let networks = match job.start.nets.len() {
        0 => Vec::new(),
        count => vec![format!(
            "start networks on {count} nets, closed at the nets' switch-level levels for an op that steps from ngspice's own start"
        )],
    };
    let method: Vec<&str> = networks.iter().map(String::as_str).collect();
    Ok(Results {
        sources: solver.sources.iter().map(|(s, _)| s.clone()).collect(),
        states,
        capacitance,
        floating,
        ..record(job, key, ngspice, resolve, &method, "")
    })
}

// ---- storage worker ----

/// One state held to the end of its transient.
pub(crate) struct Held {
    pub(crate) power_w: f64,
    readings: Vec<Reading>,
    readback: Vec<Readback>,
    settled_s: f64,
    pub(crate) time: Vec<f64>,
    pub(crate) trace: Vec<f64>,
    pub(crate) start: f64,
}

pub(crate) struct Bench<'a> {
    pub(crate) job: &'a Job,
    pub(crate) plan: &'a Plan,
    pub(crate) session: Session,
    pub(crate) sources: Vec<(Source, f64)>,
}

impl Bench<'_> {
    pub(crate) fn command(&mut self, cmd: &str) -> Result<()> {
        self.session.command(cmd).map_err(|e| self.job_fail(format!("'{cmd}': {e}")))
    }

    fn job_fail(&self, message: impl Into<String>) -> Error {
        Error::Run { context: self.job.context(), message: message.into() }
    }

    fn vector(&self, name: &str) -> Result<Vec<f64>> {
        self.session.vector(name).map_err(|e| self.job_fail(format!("vector {name}: {e}")))
    }

    /// Every source starts at 0 V and rises to its level in the first EDGE_S, and
    /// every input then follows its pin through the steps. An operating point of a
    /// held loop can need gmin stepping (sky130 sdfxtp_1 at ff_n40C_1v95 with
    /// !CLK&!D&SCD&SCE), while the cell powered up from 0 V solves directly. Each
    /// DC level is the waveform's start, so that the operating point agrees.
    fn drive(&mut self, steps: &[Levels], ramp: Option<(&str, &[(f64, f64)])>) -> Result<()> {
        let vdd = self.job.corner.vdd;
        let supplies: Vec<(String, f64)> =
            self.sources.iter().filter(|(source, _)| source.role != "input").map(|(s, v)| (s.name.clone(), *v)).collect();
        for (name, volts) in supplies {
            self.command(&format!("alter @{name}[pwl] = [ 0 0 {EDGE_S:e} {volts} ]"))?;
            self.command(&format!("alter {name} dc=0"))?;
        }
        for pin in self.plan.logic.inputs.clone() {
            let mut points = waveform(steps, &pin, vdd);
            if let Some((ramped, extra)) = ramp {
                if ramped == pin {
                    points.extend_from_slice(extra);
                }
            }
            let values: Vec<String> = points.iter().map(|(t, v)| format!("{t:e} {v}")).collect();
            let name = source(&pin);
            self.command(&format!("alter @{name}[pwl] = [ {} ]", values.join(" ")))?;
            self.command(&format!("alter {name} dc={}", points[0].1))?;
            let last = level(steps[steps.len() - 1][&pin], vdd);
            if let Some(entry) = self.sources.iter_mut().find(|(source, _)| source.pin == pin) {
                entry.1 = last;
            }
        }
        Ok(())
    }

    fn readback(&self, state: &State, value: bool, at: Option<f64>, time: &[f64]) -> Result<Vec<Readback>> {
        let vdd = self.job.corner.vdd;
        let rail = |high: bool| -> Result<String> {
            let pg_type = if high { "primary_power" } else { "primary_ground" };
            self.job
                .kit
                .supplies
                .iter()
                .find(|s| s.pg_type == pg_type)
                .map(|s| s.pin.clone())
                .ok_or_else(|| self.job_fail(format!("no {pg_type} supply")))
        };
        let sample = match at {
            Some(t) => time.iter().rposition(|&s| s <= t).ok_or_else(|| self.job_fail(format!("no sample at {t:e} s")))?,
            None => time.len() - 1,
        };
        let mut found = Vec::new();
        if self.plan.logic.open_and_forced(state)? {
            let name = self.plan.logic.carrier.to_ascii_lowercase();
            let trace = self.vector(&name)?;
            let volts = *trace.get(sample).ok_or_else(|| self.job_fail(format!("{name} has {} samples", trace.len())))?;
            let rail_v = level(value, vdd);
            readback_agrees(volts, rail_v, vdd).map_err(|e| self.job_fail(format!("state {}: output {name} {e}", state.when())))?;
            found.push(Readback { node: name, volts, rail: rail(value)?, rail_v });
            return Ok(found);
        }
        for (node, high) in [(&self.plan.nodes.node, value), (&self.plan.nodes.complement, !value)] {
            let name = format!("xdut.{}", node.to_ascii_lowercase());
            let trace = self.vector(&name)?;
            let volts = *trace.get(sample).ok_or_else(|| self.job_fail(format!("{name} has {} samples", trace.len())))?;
            let rail_v = level(high, vdd);
            readback_agrees(volts, rail_v, vdd)
                .map_err(|e| self.job_fail(format!("state {}: storage node {name} {e}", state.when())))?;
            found.push(Readback { node: name, volts, rail: rail(high)?, rail_v });
        }
        Ok(found)
    }

    /// Writes one state by its sequence and holds it for `hold_s`.
    pub(crate) fn hold(&mut self, index: usize, hold_s: f64) -> Result<Held> {
        let state = &self.job.states[index];
        let steps = &self.plan.sequences[index];
        let vdd = self.job.corner.vdd;
        self.drive(steps, None)?;
        let start = hold_start(steps.len());
        let stop = start + hold_s;
        self.command(&format!("tran {TSTEP_S:e} {stop:e} 0 {:e}", stop.min(TMAX_S)))
            .map_err(|e| self.job_fail(format!("state {}: {e}", state.when())))?;

        let time = self.vector("time")?;
        // a move that the transient stepped over is the solver's trouble, like stepping
        landed(&time, steps.len()).map_err(|e| Error::Solve { context: self.job.context(), message: format!("state {}: {e}", state.when()) })?;
        let mut trace = vec![0.0; time.len()];
        let mut readings = Vec::new();
        for (source, volts) in &self.sources {
            let current = self.vector(&format!("{}#branch", source.name))?;
            if current.len() != time.len() {
                return Err(self.job_fail(format!("{} has {} samples against {} times", source.name, current.len(), time.len())));
            }
            for (sum, current_a) in trace.iter_mut().zip(&current) {
                *sum -= volts * current_a;
            }
            let current_a = current[current.len() - 1];
            if !current_a.is_finite() {
                return Err(self.job_fail(format!("state {}: {} current is {current_a}", state.when(), source.name)));
            }
            readings.push(Reading { source: source.name.clone(), volts: *volts, current_a });
        }
        let readback = self.readback(state, self.plan.stored[index], None, &time)?;
        self.command("destroy all")?;

        let power_w = power(&readings);
        if !(power_w > 0.0) {
            return Err(self.job_fail(format!("state {}: leakage power {power_w:e} W is not positive", state.when())));
        }
        let settled_s = settled(&time, &trace, start, power_w, vdd)
            .map_err(|e| self.job_fail(format!("state {}: {e}", state.when())))?;
        Ok(Held { power_w, readings, readback, settled_s, time, trace, start })
    }

    /// Charge over swing of one input, ramped once its ramp state has been written.
    /// The state must hold through the ramp, so it is read back before and after.
    fn capacitance(&mut self, pin: &str) -> Result<PinCapacitance> {
        let vdd = self.job.corner.vdd;
        let index = self.plan.logic.inputs.iter().position(|input| input == pin).map(|at| self.plan.ramps[at]);
        let index = index.ok_or_else(|| self.job_fail(format!("pin {pin} has no ramp state")))?;
        let state = self.job.states[index].clone();
        let steps = self.plan.sequences[index].clone();
        let last = &steps[steps.len() - 1];
        if last[pin] {
            return Err(self.job_fail(format!("pin {pin} is high in its ramp state {}", state.when())));
        }
        let t0 = hold_start(steps.len()) + RAMP_HOLD;
        let t1 = t0 + RAMP_EDGE + RAMP_HOLD;
        let t2 = t1 + RAMP_EDGE + RAMP_HOLD;
        let ramp = [(t0, 0.0), (t0 + RAMP_EDGE, vdd), (t1, vdd), (t1 + RAMP_EDGE, 0.0), (t2, 0.0)];
        self.drive(&steps, Some((pin, &ramp)))?;
        let step_s = self.job.ramp_step_s;
        self.command(&format!("tran {step_s:e} {t2:e} 0 {step_s:e}"))?;
        let time = self.vector("time")?;
        let name = source(pin);
        let current = self.vector(&format!("{name}#branch"))?;

        // the other inputs stay put through the ramp, and so does the stored value
        for other in self.plan.logic.inputs.clone() {
            if other != pin {
                let trace = self.vector(&other.to_ascii_lowercase())?;
                let window: Vec<f64> = trace.iter().zip(&time).filter(|(_, t)| **t >= t0).map(|(v, _)| *v).collect();
                held(&window, level(last[&other], vdd)).map_err(|e| self.job_fail(format!("ramp of {pin}: pin {other} {e}")))?;
            }
        }
        let value = self.plan.stored[index];
        self.readback(&state, value, Some(t0), &time)
            .and_then(|_| self.readback(&state, value, None, &time))
            .map_err(|e| self.job_fail(format!("ramp of {pin}: {e}")))?;
        self.command("destroy all")?;

        let (rise_f, fall_f) =
            charge_over_swing(&time, &current, [t0, t1, t2], vdd).map_err(|e| self.job_fail(format!("pin {pin}: {e}")))?;
        Ok(PinCapacitance { pin: pin.to_string(), rise_f, fall_f, cap_f: 0.5 * (rise_f + fall_f) })
    }
}

/// Characterises a latch or flip-flop: every state written by its sequence,
/// held and read back, the pin ramps, and every state again under the raised floor.
fn simulate_storage(
    job: &Job,
    plan: &Plan,
    session: Session,
    sources: Vec<(Source, f64)>,
    key: &str,
    ngspice: &str,
    resolve: &[String],
) -> Result<Results> {
    let mut bench = Bench { job, plan, session, sources };
    bench
        .session
        .source(&job.run_dir.join("leakage.sp"))
        .map_err(|e| job.fail(format!("loading the deck: {e}")))?;
    bench.command(METHOD)?;
    let hold_s = plan.nodes.settle_s;

    // write and hold every state
    let mut solved = Vec::new();
    for index in 0..job.states.len() {
        let held = bench.hold(index, hold_s)?;
        settle_agrees(held.settled_s, hold_s)
            .map_err(|e| job.fail(format!("state {}: {e}", job.states[index].when())))?;
        solved.push(held);
    }

    // pin capacitance
    bench.command(CAP_OPTION)?;
    let mut capacitance = Vec::new();
    for pin in &job.inputs {
        capacitance.push(bench.capacitance(pin)?);
    }

    // re-solve with the raised floor, each state written again
    for command in resolve {
        bench.command(command)?;
    }
    let mut states = Vec::new();
    for (index, held) in solved.into_iter().enumerate() {
        let state = &job.states[index];
        let check = bench.hold(index, hold_s)?;
        resolve_agrees(held.power_w, check.power_w, job.corner.vdd)
            .map_err(|e| job.fail(format!("state {}: {e}", state.when())))?;
        states.push(StateResult {
            when: state.when(),
            literals: state.literals.clone(),
            power_w: held.power_w,
            power_resolve_w: check.power_w,
            readings: held.readings,
            sequence: plan.sequence_text(&plan.sequences[index]),
            readback: held.readback,
            settled_s: Some(held.settled_s),
            started: Vec::new(),
        });
    }

    Ok(Results {
        sources: bench.sources.iter().map(|(s, _)| s.clone()).collect(),
        states,
        capacitance,
        settle_s: Some(hold_s),
        ..record(job, key, ngspice, resolve, &[METHOD], ", every state written again by its sequence")
    })
}

/// The part of a worker's record that every kind of cell shares. `method` names the
/// commands beside the kit's options and the ramps', and `resolve_also` what the
/// re-solve does beyond raising the floor.
pub(crate) fn record(job: &Job, key: &str, ngspice: &str, resolve: &[String], method: &[&str], resolve_also: &str) -> Results {
    let mut options = vec![format!(".options {}", job.kit.options)];
    options.extend(method.iter().map(|m| m.to_string()));
    options.push(CAP_OPTION.to_string());
    Results {
        generator: format!("foldleak {} characterise", env!("CARGO_PKG_VERSION")),
        kit: job.kit.name.clone(),
        corner: job.corner.name.clone(),
        cell: job.cell.clone(),
        process: job.corner.process.clone(),
        vdd_v: job.corner.vdd,
        temp_c: job.corner.temp,
        extrapolated: job.kit.extrapolated(&job.corner),
        key: key.to_string(),
        ngspice: ngspice.to_string(),
        options,
        resolve: Resolve {
            commands: resolve.to_vec(),
            perturbed: format!(
                "gmin raised from {GMIN:e} to {GMIN_CHECK:e} S, and a shunt of {RSHUNT_CHECK_OHM:e} ohm ({:e} S) added from every node to ground{resolve_also}",
                1.0 / RSHUNT_CHECK_OHM
            ),
            agreement: format!("{} % or {:e} A, whichever is larger", RESOLVE_REL * 100.0, RESOLVE_FLOOR_A),
        },
        sources: Vec::new(),
        states: Vec::new(),
        capacitance: Vec::new(),
        extremes: None,
        floating: Vec::new(),
        settle_s: None,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn reading(source: &str, volts: f64, current_a: f64) -> Reading {
        Reading { source: source.into(), volts, current_a }
    }

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    #[test]
    fn cells_are_prepared_by_their_kind() {
        // statetables stay refused
        let err = match prepare(&root(), "sky130_fd_sc_hd", "tt_n40C_1v80", "dlclkp_1") {
            Ok(_) => panic!("sky130_fd_sc_hd dlclkp_1 was prepared for characterisation"),
            Err(err) => err.to_string(),
        };
        for word in ["sky130_fd_sc_hd__dlclkp_1", "statetable group"] {
            assert!(err.contains(word), "error for dlclkp_1 lacks '{word}': {err}");
        }

        // a flip-flop that cells.toml does not describe, by its found nodes
        let job = prepare(&root(), "sky130_fd_sc_hd", "tt_n40C_1v80", "dfxtp_1").unwrap();
        let nodes = &job.storage.as_ref().unwrap().nodes;
        let found = (nodes.node.as_str(), nodes.complement.as_str(), nodes.settle_s);
        assert_eq!(found, ("a_891_413#", "a_1059_315#", 0.1), "dfxtp_1 found {found:?}");

        for (kit, cell, count, stored) in [
            ("sky130_fd_sc_hd", "nand4_1", 16, false),
            ("sky130_fd_sc_hd", "dlxtp_1", 6, true),
            ("sky130_fd_sc_hd", "sdfxtp_1", 32, true),
            ("sg13g2_stdcell", "dlhq_1", 6, true),
            ("sky130_fd_sc_hd", "dfxtp_1", 8, true),
        ] {
            let corner = if kit == "sg13g2_stdcell" { "typ_1p20V_25C" } else { "tt_n40C_1v80" };
            let job = prepare(&root(), kit, corner, cell).unwrap();
            assert_eq!(job.states.len(), count, "{cell} states found {}, expected {count}", job.states.len());
            assert_eq!(job.storage.is_some(), stored, "{cell} storage plan");
            assert_eq!(job.inputs.iter().filter(|pin| *pin == "Q").count(), 0, "{cell} drives its output");
            assert!(job.output.is_none() && job.floating.is_empty(), "{cell} has no three-state output");
        }
    }

    #[test]
    fn kind_refuses_a_statetable_before_a_three_state_pin() {
        let text = "library (made_up) {\n  leakage_power_unit : \"1pW\";\n  capacitive_load_unit (1, ff);\n\
             cell (plain) { pin (A) { direction : input; } pin (Y) { direction : output; function : \"!A\"; } }\n\
             cell (tri) { pin (A) { direction : input; } pin (E) { direction : input; }\n\
               pin (Y) { direction : output; function : \"A\"; three_state : \"!E\"; } }\n\
             cell (table) { statetable (\"D\", \"IQ\") { table : \"L : - : L, H : - : H\"; }\n\
               pin (D) { direction : input; } pin (Y) { direction : output; function : \"IQ\"; three_state : \"D\"; } }\n\
             }\n";
        let library = reader::parse(text).unwrap();
        let found = |name: &str| kind(library.cell(name).unwrap()).unwrap();
        assert_eq!(found("plain"), Kind::Combinational);
        assert!(matches!(found("tri"), Kind::ThreeState(Output { ref pin, .. }) if pin == "Y"), "found {:?}", found("tri"));
        let err = kind(library.cell("table").unwrap()).unwrap_err().to_string();
        assert!(err.contains("statetable group"), "a statetable cell with a three-state output gave: {err}");
    }

    #[test]
    fn ebufn_2_states_follow_each_kit_pin_order() {
        for (kit, corner, states, floating) in [
            (
                "sky130_fd_sc_hd",
                "tt_n40C_1v80",
                ["!A&!TE_B", "!A&TE_B&!Z", "!A&TE_B&Z", "A&!TE_B", "A&TE_B&!Z", "A&TE_B&Z"],
                ["!A&TE_B", "A&TE_B"],
            ),
            (
                "sg13g2_stdcell",
                "typ_1p20V_25C",
                ["!A&!TE_B", "!Z&!A&TE_B", "Z&!A&TE_B", "A&!TE_B", "!Z&A&TE_B", "Z&A&TE_B"],
                ["!A&TE_B", "A&TE_B"],
            ),
        ] {
            let job = prepare(&root(), kit, corner, "ebufn_2").unwrap();
            let found: Vec<String> = job.states.iter().map(State::when).collect();
            assert_eq!(found, states, "{kit} ebufn_2 states");
            let found: Vec<String> = job.floating.iter().map(State::when).collect();
            assert_eq!(found, floating, "{kit} ebufn_2 floating states");
            assert_eq!(job.inputs, ["A", "TE_B"], "{kit} ebufn_2 inputs");
            assert_eq!(job.output.as_ref().map(|output| output.pin.as_str()), Some("Z"));
        }
    }

    #[test]
    fn ebufn_2_deck_carries_the_holding_network() {
        let template = fs::read_to_string(root().join("kits/sky130_fd_sc_hd/leakage.sp")).unwrap();
        let job = prepare(&root(), "sky130_fd_sc_hd", "ff_n40C_1v95", "ebufn_2").unwrap();
        let deck = render_deck(&job, &template).unwrap();
        for line in [
            "v_z      z_hold   0  dc 0",
            "r_z      z_hold   z  1e30",
            "r_z_low  z_low    z  1e30",
            "r_z_high z_high   z  1e30",
            ".nodeset v(z_low)=0 v(z_high)=1.95",
            "xdut a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_2",
        ] {
            assert!(deck.lines().any(|found| found == line), "no line '{line}' in\n{deck}");
        }
    }

    #[test]
    fn started_deck_exposes_the_nets_that_plain_leaves_inside() {
        let template = fs::read_to_string(root().join("kits/sky130_fd_sc_hd/leakage.sp")).unwrap();
        let plain = prepare(&root(), "sky130_fd_sc_hd", "ss_n40C_1v60", "nand4_1").unwrap();
        assert!(plain.start.nets.is_empty());
        assert_eq!(cell_netlist(&plain).unwrap(), plain.subckt.text);
        assert!(!render_deck(&plain, &template).unwrap().contains("start levels"));

        let started = prepare_with(&root(), "sky130_fd_sc_hd", "ss_n40C_1v60", "nand4_1", Method::Started).unwrap();
        let deck = render_deck(&started, &template).unwrap();
        for line in [
            "xdut a b c d vgnd vnb vpb vpwr y i_a_109_47 i_a_193_47 i_a_277_47 sky130_fd_sc_hd__nand4_1",
            "r_y_high y_high y  1e30",
            ".nodeset v(i_a_277_47_low)=0 v(i_a_277_47_high)=1.6",
        ] {
            assert!(deck.lines().any(|found| found == line), "no line '{line}' in\n{deck}");
        }
        let head = cell_netlist(&started).unwrap().lines().next().unwrap().to_string();
        assert!(head.ends_with("VPWR Y a_109_47# a_193_47# a_277_47#"), "{head}");

        // latches keep the plain deck either way
        let latch = prepare_with(&root(), "sky130_fd_sc_hd", "ss_n40C_1v60", "dlxtp_1", Method::Started).unwrap();
        assert!(latch.start.nets.is_empty());
    }

    /// A sg13g2 worker's rendered deck and a made-up ngspice install in a folder of
    /// its own, for cache-key cases.
    struct KeySetup {
        folder: tempfile::TempDir,
        deck: String,
        spiceinit: String,
        resolve: Vec<String>,
        library: PathBuf,
    }

    impl KeySetup {
        fn new(corner: &str, cell: &str) -> (KeySetup, Job) {
            let folder = tempfile::Builder::new().prefix("foldleak-worker-key-").tempdir().unwrap();
            let job = prepare(&root(), "sg13g2_stdcell", corner, cell).unwrap();
            let template = fs::read_to_string(root().join("kits/sg13g2_stdcell/leakage.sp")).unwrap();
            let deck = render_deck(&job, &template).unwrap();
            fs::write(folder.path().join("leakage.sp"), &deck).unwrap();
            fs::write(folder.path().join("cell.sp"), cell_netlist(&job).unwrap()).unwrap();
            job.kit.apply_env();
            let spiceinit = job.kit.spiceinit_text().unwrap();
            let resolve = resolve_commands(&job.kit.options).unwrap();
            let library = folder.path().join("lib/libngspice.so");
            fs::create_dir_all(library.parent().unwrap()).unwrap();
            fs::write(&library, "library 1").unwrap();
            let scripts = folder.path().join("share/ngspice/scripts");
            fs::create_dir_all(&scripts).unwrap();
            fs::write(scripts.join("spinit"), "alias exit quit\n").unwrap();
            (KeySetup { folder, deck, spiceinit, resolve, library }, job)
        }

        fn key(&self, job: &Job, library: &Path) -> String {
            let deck_path = self.folder.path().join("leakage.sp");
            worker_key(job, &self.deck, &deck_path, &self.spiceinit, "ngspice-45", library, &self.resolve).unwrap()
        }
    }

    #[test]
    fn changed_storage_plan_misses() {
        let (setup, mut job) = KeySetup::new("typ_1p20V_25C", "dlhq_1");
        let key = |job: &Job| setup.key(job, &setup.library);
        let base = key(&job);
        job.storage.as_mut().unwrap().nodes.settle_s *= 10.0;
        assert_ne!(base, key(&job), "a longer hold kept the key");
        job.storage.as_mut().unwrap().nodes.settle_s /= 10.0;
        assert_eq!(base, key(&job));
        job.storage.as_mut().unwrap().sequences[0].reverse();
        assert_ne!(base, key(&job), "a changed sequence kept the key");
    }

    #[test]
    fn changed_library_or_qualified_range_misses() {
        // a made-up install whose library is then rebuilt
        let (setup, mut job) = KeySetup::new("typ_1p20V_125C", "nand2_1");
        let library = setup.library.clone();
        let key = |job: &Job, library: &Path| setup.key(job, library);
        let base = key(&job, &library);
        assert_eq!(base, key(&job, &library), "one worker gave two keys");

        let mut bytes = fs::read(&library).unwrap();
        bytes.push(0);
        fs::write(&library, bytes).unwrap();
        let rebuilt = key(&job, &library);
        assert_ne!(base, rebuilt, "a rebuilt libngspice kept the key");

        job.kit.qualified = [-40.0, 150.0];
        assert_ne!(rebuilt, key(&job, &library), "a changed qualified range kept the key");
    }

    #[test]
    fn deck_with_an_undriven_port_fails() {
        let template = fs::read_to_string(root().join("kits/sg13g2_stdcell/leakage.sp")).unwrap();
        let mut job = prepare(&root(), "sg13g2_stdcell", "typ_1p20V_125C", "nand4_1").unwrap();
        render_deck(&job, &template).expect("the whole pin list renders");

        // a pin list that skips D leaves that port undriven
        job.inputs.retain(|pin| pin != "D");
        let err = render_deck(&job, &template).unwrap_err().to_string();
        assert!(err.contains("port D") && err.contains("neither a supply, a driven input nor an output"), "found: {err}");
    }

    #[test]
    fn power_sums_every_source_by_hand() {
        // supply delivers 10 pA at 1.8 V, an input at 1.8 V delivers 2 pA, ground returns 12 pA
        let readings = [reading("v_vpwr", 1.8, -10e-12), reading("v_a", 1.8, -2e-12), reading("v_vgnd", 0.0, 12e-12)];
        let p = power(&readings);
        assert!((p - 21.6e-12).abs() < 1e-24, "found {p:e} W, expected 2.16e-11 W");
    }

    #[test]
    fn held_input_bounds() {
        assert!(held(&[0.0, 0.0009, -0.0009], 0.0).is_ok());
        assert!(held(&[0.0, 0.0011], 0.0).is_err());
        assert!(held(&[1.8, 1.7989], 1.8).is_err());
        assert!(held(&[], 0.0).is_err());
        assert!(held(&[f64::NAN], 0.0).is_err());
    }

    #[test]
    fn power_of_a_two_source_case_by_hand() {
        // 1.2 V supply delivering 30 pA and ground taking it back: 36 pW
        let readings = [reading("v_vdd", 1.2, -30e-12), reading("v_vss", 0.0, 30e-12)];
        let p = power(&readings);
        assert!((p - 36e-12).abs() < 1e-24, "found {p:e} W, expected 3.6e-11 W");
    }

    #[test]
    fn resolve_restores_the_kit_abstol_then_raises_the_floor() {
        let found = resolve_commands("gmin=1e-18 abstol=1e-16 vntol=1e-9 itl1=1000").unwrap();
        assert_eq!(found, ["option abstol=1e-16", "option gmin=1e-17", "option rshunt=1e17"], "found {found:?}");
        assert!(resolve_commands("gmin=1e-18 vntol=1e-9").is_err(), "options without abstol passed");
    }

    #[test]
    fn charge_over_swing_of_an_ideal_capacitor() {
        // 2 fF driven 0 -> 1.5 V in 100 ps and back, with 1 pA of DC current on top
        let c = 2e-15;
        let vdd = 1.5;
        let edges = [0.1e-9, 1.3e-9, 2.5e-9];
        let mut time = Vec::new();
        let mut current = Vec::new();
        let mut t = 0.0;
        while t <= 2.5e-9 + 1e-15 {
            let ramp_up = t >= 0.1e-9 && t < 0.2e-9;
            let ramp_down = t >= 1.3e-9 && t < 1.4e-9;
            let i = if ramp_up { -c * vdd / 100e-12 } else if ramp_down { c * vdd / 100e-12 } else { 0.0 };
            time.push(t);
            current.push(i - 1e-12);
            t += 1e-12;
        }
        let (rise, fall) = charge_over_swing(&time, &current, edges, vdd).unwrap();
        assert!((rise - c).abs() / c < 0.02, "rise {rise:e} F, expected {c:e} F");
        assert!((fall - c).abs() / c < 0.02, "fall {fall:e} F, expected {c:e} F");
    }

    #[test]
    fn dc_part_is_the_mean_of_a_ringing_tail() {
        // 2 fF driven 0 -> 1.2 V in 100 ps and back at a 5 ps step, with 1 pA of DC
        // current and, after each edge, a ringing of 0.2 uA that changes sign at every
        // sample, as the trapezoidal rule leaves it on a held source
        let c = 2e-15;
        let vdd = 1.2;
        let edges = [0.1e-9, 1.3e-9, 2.5e-9];
        let mut time = Vec::new();
        let mut current = Vec::new();
        for step in 0..=500 {
            let t = step as f64 * 5e-12;
            let ramp_up = t > 0.1e-9 && t <= 0.2e-9;
            let ramp_down = t > 1.3e-9 && t <= 1.4e-9;
            let held = (t > 0.2e-9 && t <= 1.3e-9) || t > 1.4e-9;
            let edge = if ramp_up { -c * vdd / 100e-12 } else if ramp_down { c * vdd / 100e-12 } else { 0.0 };
            let ringing = if held { 0.2e-6 * if step % 2 == 0 { 1.0 } else { -1.0 } } else { 0.0 };
            time.push(t);
            current.push(edge + ringing - 1e-12);
        }
        let (rise, fall) = charge_over_swing(&time, &current, edges, vdd).unwrap();
        assert!((rise - c).abs() / c < 0.005, "rise {rise:e} F, expected {c:e} F");
        assert!((fall - c).abs() / c < 0.005, "fall {fall:e} F, expected {c:e} F");

        // the last sample alone would have taken 0.2 uA for the DC part, 0.2 fF per
        // 1.2 ns at 1.2 V on each edge
        let last = current[time.iter().rposition(|&t| t <= edges[1]).unwrap()] - (-1e-12);
        assert!(last.abs() > 0.19e-6, "the ringing at the window's end is {last:e} A");
    }

    #[test]
    fn a_window_no_longer_than_its_dc_tail_fails() {
        let time: Vec<f64> = (0..=440).map(|step| step as f64 * 5e-12).collect();
        let current = vec![0.0; time.len()];
        // windows of 0.5 ns, the tail itself, and just over it
        let err = charge_over_swing(&time, &current, [0.5e-9, 1.0e-9, 2.0e-9], 1.2).unwrap_err().to_string();
        assert!(err.contains("DC tail"), "message: {err}");
        let over = charge_over_swing(&time, &current, [0.49e-9, 1.0e-9, 2.0e-9], 1.2).unwrap_err().to_string();
        assert!(over.contains("wrong sign"), "a window just over its tail was refused: {over}");
        // a window that runs past the waveform
        let err = charge_over_swing(&time, &current, [0.0, 1.0e-9, 2.5e-9], 1.2).unwrap_err().to_string();
        assert!(err.contains("not covered"), "message: {err}");
    }

    #[test]
    fn charge_with_the_wrong_sign_fails() {
        // current into the source while the pin rises
        let time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9];
        let current = [0.0, 1e-5, 0.0, 0.0, 0.0];
        let err = charge_over_swing(&time, &current, [0.0, 2.5e-9, 4e-9], 1.0).unwrap_err().to_string();
        assert!(err.contains("wrong sign"), "message: {err}");
        assert!(charge_over_swing(&time, &current[..2], [0.0, 2.5e-9, 4e-9], 1.0).is_err());
    }
}
