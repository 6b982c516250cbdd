// ---------------------------------------------------------------------------
// characterise.rs : one worker, one kit, corner and cell
// ---------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use crate::cache::{build_identity, include_closure, osdi_files, write_atomic, Cache, KeyBuilder};
use crate::error::{io, Error, Result};
use crate::kit::{Corner, Kit, Subckt};
use crate::liberty::read::{self as reader, Cell as KitCell};
use crate::liberty::write;
use crate::logic::{combinational, State};
use crate::models::section_lines;
use crate::results::{PinCapacitance, Reading, Results, Source, StateResult};
use crate::spice::session::Session;
use crate::template::fill;

// ---- solver settings ----

pub const GMIN: f64 = 1e-18;
pub const GMIN_CHECK: f64 = 1e-17;
pub const GMIN_REL: f64 = 0.01;
/// 0.43 fA was the largest shift seen on any state of the first libraries.
pub const GMIN_FLOOR_A: f64 = 1e-15;
pub const SAMPLE_SEED: u64 = 0x5eed_f01d;

// ---- pin capacitance ramp ----

const RAMP_START: f64 = 0.1e-9;
const RAMP_EDGE: f64 = 100e-12;
const RAMP_HOLD: f64 = 1.1e-9;
const TRAN_STEP: f64 = 5e-12;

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
    pub area_um2: f64,
    pub units: reader::Units,
    pub run_dir: PathBuf,
}

impl Job {
    pub fn context(&self) -> String {
        format!("{} {} {}", self.kit.name, self.corner.name, self.cell)
    }

    fn fail(&self, message: impl Into<String>) -> Error {
        Error::Run { context: self.context(), message: message.into() }
    }
}

pub fn prepare(root: &Path, kit_name: &str, corner_name: &str, cell: &str) -> Result<Job> {
    let kit = Kit::load(root, kit_name)?;
    let corner = kit.corner(corner_name)?.clone();
    let full = kit.full_name(cell);
    let library = reader::read(&kit.liberty).map_err(|e| Error::Kit(format!("{}: {e}", kit.liberty.display())))?;
    let kit_cell = library
        .cell(&full)
        .cloned()
        .ok_or_else(|| Error::Kit(format!("{} has no cell {full}", kit.liberty.display())))?;
    let subckt = kit.subckt(&full)?;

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
    let states = combinational(&inputs, SAMPLE_SEED);
    let area_um2 = kit.area(&full)?;
    let run_dir = root.join("build/run").join(&kit.name).join(&corner.name).join(cell);
    let units = library.units.clone();
    Ok(Job { kit, corner, cell: full, kit_cell, subckt, inputs, states, area_um2, units, run_dir })
}

// ---- deck ----

/// Node name of a pin inside the deck.
fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

/// Source that drives a pin.
fn source(pin: &str) -> String {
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
    let inputs: Vec<String> = job
        .inputs
        .iter()
        .map(|pin| format!("{:<8} {:<8} 0  dc 0", source(pin), node(pin)))
        .collect();
    let ports: Vec<String> = job.subckt.ports.iter().map(|p| node(p)).collect();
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

// ---- measurement ----

/// Leakage power of one operating point: every source's V times the current it delivers.
/// ngspice's branch current flows into the + node, so a delivering source reads negative.
pub fn power(readings: &[Reading]) -> f64 {
    -readings.iter().map(|r| r.volts * r.current_a).sum::<f64>()
}

/// The re-solve at ten times gmin must agree within 1% (of the smaller) or 1 fA,
/// whichever is larger.
pub fn gmin_agrees(power_w: f64, check_w: f64, vdd: f64) -> std::result::Result<(), String> {
    let diff_a = (power_w - check_w).abs() / vdd;
    let bound_a = (GMIN_REL * power_w.abs().min(check_w.abs()) / vdd).max(GMIN_FLOOR_A);
    if diff_a <= bound_a {
        Ok(())
    } else {
        Err(format!(
            "gmin {GMIN:e} gives {power_w:.6e} W and {GMIN_CHECK:e} gives {check_w:.6e} W: {diff_a:.3e} A apart, bound {bound_a:.3e} A"
        ))
    }
}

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
    let window = |from: f64, to: f64| -> Result<f64> {
        let end = time.iter().rposition(|&t| t <= to).ok_or_else(|| Error::Check("empty ramp window".into()))?;
        let dc = current[end];
        let mut charge = 0.0;
        for k in 1..time.len() {
            let (t0, t1) = (time[k - 1].max(from), time[k].min(to));
            if t1 <= t0 {
                continue;
            }
            // linear current between samples, clipped to the window
            let slope = (current[k] - current[k - 1]) / (time[k] - time[k - 1]);
            let i0 = current[k - 1] + slope * (t0 - time[k - 1]);
            let i1 = current[k - 1] + slope * (t1 - time[k - 1]);
            charge += 0.5 * (i0 + i1 - 2.0 * dc) * (t1 - t0);
        }
        Ok(charge)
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
}

impl Solver<'_> {
    fn command(&mut self, cmd: &str) -> Result<()> {
        self.session.command(cmd).map_err(|e| self.job.fail(format!("'{cmd}': {e}")))
    }

    fn vector(&self, name: &str) -> Result<Vec<f64>> {
        self.session.vector(name).map_err(|e| self.job.fail(format!("vector {name}: {e}")))
    }

    fn set_inputs(&mut self, state: &State) -> Result<()> {
        let vdd = self.job.corner.vdd;
        for (pin, value) in &state.literals {
            let volts = level(*value, vdd);
            self.command(&format!("alter {} dc={volts}", source(pin)))?;
            if let Some(entry) = self.sources.iter_mut().find(|(s, _)| &s.pin == pin) {
                entry.1 = volts;
            }
        }
        Ok(())
    }

    fn solve(&mut self, state: &State) -> Result<(f64, Vec<Reading>)> {
        self.set_inputs(state)?;
        self.command("op").map_err(|e| self.job.fail(format!("state {}: {e}", state.when())))?;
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
        Ok((power_w, readings))
    }

    fn capacitance(&mut self, pin: &str) -> Result<PinCapacitance> {
        let vdd = self.job.corner.vdd;
        let first = self.job.states[0].clone();
        self.set_inputs(&first)?;
        let start_v = first.value(pin).map(|v| level(v, vdd)).unwrap_or(0.0);
        if start_v != 0.0 {
            return Err(self.job.fail(format!("pin {pin} is high in the first state")));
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
        self.command(&format!("tran {TRAN_STEP:e} {t2:e} 0 {TRAN_STEP:e}"))?;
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
        let (rise_f, fall_f) = charge_over_swing(&time, &current, [t0, t1, t2], vdd)
            .map_err(|e| self.job.fail(format!("pin {pin}: {e}")))?;
        Ok(PinCapacitance { pin: pin.to_string(), rise_f, fall_f, cap_f: 0.5 * (rise_f + fall_f) })
    }
}

/// Characterises one cell at one corner, writing results.json and the Liberty fragment.
pub fn run(root: &Path, kit_name: &str, corner_name: &str, cell: &str) -> Result<Results> {
    let job = prepare(root, kit_name, corner_name, cell)?;
    let fragment = root.join("build/lib").join(&job.kit.name).join(&job.corner.name).join(format!("{cell}.lib"));

    // a failed run leaves no fragment behind
    if fragment.exists() {
        fs::remove_file(&fragment).map_err(io(&fragment))?;
    }
    if job.run_dir.exists() {
        fs::remove_dir_all(&job.run_dir).map_err(io(&job.run_dir))?;
    }
    fs::create_dir_all(&job.run_dir).map_err(io(&job.run_dir))?;

    // rendered deck and netlist
    let template_path = job.kit.dir.join("leakage.sp");
    let template = fs::read_to_string(&template_path).map_err(io(&template_path))?;
    let deck = render_deck(&job, &template)?;
    let deck_path = job.run_dir.join("leakage.sp");
    fs::write(job.run_dir.join("cell.sp"), prepare_netlist(&job.subckt)).map_err(io(job.run_dir.join("cell.sp")))?;
    fs::write(&deck_path, &deck).map_err(io(&deck_path))?;
    let spiceinit = job.kit.spiceinit_text()?;

    // session, started in the run folder
    job.kit.apply_env();
    std::env::set_var("OMP_NUM_THREADS", "1");
    let session = Session::start(&job.run_dir, &spiceinit).map_err(|e| job.fail(format!("ngspice start: {e}")))?;
    let ngspice = session.version().to_string();

    let mut sources: Vec<(Source, f64)> = Vec::new();
    for supply in &job.kit.supplies {
        let role = if supply.pg_type.contains("well") { "well" } else { "supply" };
        let volts = job.kit.level(supply, &job.corner)?;
        sources.push((Source { name: source(&supply.pin), pin: supply.pin.clone(), role: role.into() }, volts));
    }
    for pin in &job.inputs {
        sources.push((Source { name: source(pin), pin: pin.clone(), role: "input".into() }, 0.0));
    }

    // cache key
    let gmin_commands = [format!("option gmin={GMIN_CHECK:e}"), format!("option gmin={GMIN:e}")];
    let mut key = KeyBuilder::new();
    key.text("deck", &deck).text("spiceinit", &spiceinit).text("options", &job.kit.options);
    for file in include_closure(&deck_path)? {
        key.file(&file)?;
    }
    for file in osdi_files(&spiceinit)? {
        key.file(&file)?;
    }
    for command in gmin_commands.iter().map(String::as_str).chain([CAP_OPTION]) {
        key.text("command", command);
    }
    for state in &job.states {
        key.text("state", &state.when());
    }
    key.text("ngspice", &ngspice).text("build", &build_identity()?);
    let key = key.finish();
    let cache = Cache::new(root.join("build/cache/worker"));

    let results = match cache.get::<Results>(&key, |r| r.complete(job.states.len(), job.inputs.len())) {
        Some(hit) => hit,
        None => {
            let results = simulate(&job, session, sources, &key, &ngspice, &gmin_commands)?;
            cache.put(&key, &results)?;
            results
        }
    };

    // results and fragment
    let text = serde_json::to_string_pretty(&results).map_err(|e| job.fail(format!("results: {e}")))?;
    write_atomic(&job.run_dir.join("results.json"), &text)?;
    let units = write::Units::from_library(&job.units)?;
    let view = write::CellView {
        name: &job.cell,
        area_um2: job.area_um2,
        pins: &job.kit_cell.pins,
        supplies: &job.kit.supplies,
    };
    let cell_text = write::cell(&results, &view, &units)?;
    let parent = fragment.parent().expect("fragment has a folder");
    fs::create_dir_all(parent).map_err(io(parent))?;
    write_atomic(&fragment, &cell_text)?;
    Ok(results)
}

fn simulate(
    job: &Job,
    session: Session,
    sources: Vec<(Source, f64)>,
    key: &str,
    ngspice: &str,
    gmin_commands: &[String; 2],
) -> Result<Results> {
    let mut solver = Solver { job, session, sources };
    solver
        .session
        .source(&job.run_dir.join("leakage.sp"))
        .map_err(|e| job.fail(format!("loading the deck: {e}")))?;

    // walk states
    let mut solved = Vec::new();
    for state in &job.states {
        solved.push(solver.solve(state)?);
    }

    // re-solve at ten times gmin
    solver.command(&gmin_commands[0])?;
    let mut states = Vec::new();
    for (state, (power_w, readings)) in job.states.iter().zip(solved) {
        let (check_w, _) = solver.solve(state)?;
        gmin_agrees(power_w, check_w, job.corner.vdd)
            .map_err(|e| job.fail(format!("state {}: {e}", state.when())))?;
        states.push(StateResult {
            when: state.when(),
            literals: state.literals.clone(),
            power_w,
            power_gmin10_w: check_w,
            readings,
        });
    }
    solver.command(&gmin_commands[1])?;

    // pin capacitance
    solver.command(CAP_OPTION)?;
    let mut capacitance = Vec::new();
    for pin in &job.inputs {
        capacitance.push(solver.capacitance(pin)?);
    }

    Ok(Results {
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
        options: vec![format!(".options {}", job.kit.options), gmin_commands[0].clone(), gmin_commands[1].clone(), CAP_OPTION.to_string()],
        sources: solver.sources.iter().map(|(s, _)| s.clone()).collect(),
        states,
        capacitance,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn reading(source: &str, volts: f64, current_a: f64) -> Reading {
        Reading { source: source.into(), volts, current_a }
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
    fn gmin_agreement_bounds() {
        let vdd = 1.0;
        // 1% of 100 pA is 1 pA
        assert!(gmin_agrees(100e-12, 100.99e-12, vdd).is_ok());
        assert!(gmin_agrees(100e-12, 101.01e-12, vdd).is_err());
        assert!(gmin_agrees(101.01e-12, 100e-12, vdd).is_err());
        // floor of 1 fA for small states
        assert!(gmin_agrees(10e-15, 10.99e-15, vdd).is_ok());
        assert!(gmin_agrees(10e-15, 11.01e-15, vdd).is_err());
        assert!(gmin_agrees(11.01e-15, 10e-15, vdd).is_err());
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
    fn charge_with_the_wrong_sign_fails() {
        // current into the source while the pin rises
        let time = [0.0, 1e-10, 2e-10, 3e-10, 4e-10];
        let current = [0.0, 1e-5, 0.0, 0.0, 0.0];
        assert!(charge_over_swing(&time, &current, [0.0, 2.5e-10, 4e-10], 1.0).is_err());
        assert!(charge_over_swing(&time, &current[..2], [0.0, 2.5e-10, 4e-10], 1.0).is_err());
    }
}
