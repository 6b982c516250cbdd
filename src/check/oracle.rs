// ---------------------------------------------------------------------------
// check/oracle.rs : direct batch op check of written leakage
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use serde::{Deserialize, Serialize};

use crate::error::{io, Error, Result};
use crate::kit::kit::{Corner, Kit};
use crate::liberty::assemble::read_verdict;
use crate::liberty::read::{read, Cell};
use crate::logic::switch;
use crate::logic::{combinational, parse, parse_when, State, SAMPLE_SEED};
use crate::spice::trouble;
use crate::worker::cache::{build_identity, include_closure, program_on_path, write_atomic, Cache, KeyBuilder};
use crate::worker::tristate;

// ---- bounds ----

/// Relative bound on a written state against its instance.
pub const REL: f64 = 0.05;

/// Largest distance of a read-back node from the rail that its state names, as a
/// share of the supply.
pub const HELD_REL: f64 = 0.10;

/// Current floor of the bound, multiplied by the corner's supply. It sits at the
/// solver's resolution, because sky130 states at -40 and 25 C leak only femtoamperes
/// and a picoampere floor would pass a written zero there.
pub const FLOOR_A: f64 = 0.1e-15;


// ---- results ----

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StatePower {
    pub when: String,
    pub power_w: f64,
    /// Read-back levels, in the deck's order for the state.
    pub levels: Vec<f64>,
}

/// A read-back node against the rail that its state names.
#[derive(Debug, Clone, PartialEq)]
pub struct HeldEntry {
    pub cell: String,
    pub when: String,
    pub node: String,
    pub high: bool,
    pub volts: f64,
    pub pass: bool,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
struct Stored {
    kit: String,
    corner: String,
    cell: String,
    states: Vec<StatePower>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Judged {
    pub error: f64,
    pub bound_w: f64,
    pub pass: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub cell: String,
    pub when: String,
    pub written_w: f64,
    pub simulated_w: f64,
    pub error: f64,
    pub bound_w: f64,
    pub pass: bool,
}

#[derive(Debug, Clone)]
pub struct CellRun {
    pub cell: String,
    pub folder: PathBuf,
    pub key: String,
    pub cached: bool,
    pub seconds: f64,
}

#[derive(Debug, Clone)]
pub struct Report {
    pub kit: String,
    /// The kit's missing cells, in one sentence.
    pub missing: String,
    pub corner: String,
    pub vdd_v: f64,
    pub temp_c: f64,
    pub extrapolated: bool,
    pub library: PathBuf,
    pub ngspice: String,
    pub options: String,
    pub runs: Vec<CellRun>,
    pub entries: Vec<Entry>,
    pub held: Vec<HeldEntry>,
    pub max_error: f64,
    pub pass: bool,
}

// ---- judge ----

/// A written value passes within REL of the simulated one or FLOOR_A times vdd,
/// whichever is larger. The error is relative to the simulated value.
pub fn judge(written_w: f64, simulated_w: f64, vdd_v: f64) -> Judged {
    let bound_w = (REL * simulated_w.abs()).max(FLOOR_A * vdd_v);
    let difference = (written_w - simulated_w).abs();
    let error = if simulated_w != 0.0 {
        difference / simulated_w.abs()
    } else if difference == 0.0 {
        0.0
    } else {
        f64::INFINITY
    };
    let error = if error.is_nan() { f64::INFINITY } else { error };
    Judged { error, bound_w, pass: difference.is_finite() && difference <= bound_w }
}

/// Largest error and the pass flag over every entry. An empty list fails.
pub fn summarise(entries: &[Entry]) -> (f64, bool) {
    let max_error = entries.iter().map(|e| e.error).fold(0.0, f64::max);
    let pass = !entries.is_empty() && entries.iter().all(|e| e.pass);
    (max_error, pass)
}

/// A read-back level passes within HELD_REL of the supply from its rail.
pub fn judge_held(volts: f64, high: bool, vdd_v: f64) -> bool {
    let rail = if high { vdd_v } else { 0.0 };
    volts.is_finite() && (volts - rail).abs() <= HELD_REL * vdd_v
}

/// Every read-back level of one cell's states against its rail.
pub fn held_entries(cell: &str, deck: &Deck, simulated: &[StatePower], vdd_v: f64) -> Vec<HeldEntry> {
    let mut entries = Vec::new();
    for (held, state) in deck.held.iter().zip(simulated) {
        for (index, Held { node, high, .. }) in held.iter().enumerate() {
            let volts = state.levels.get(index).copied().unwrap_or(f64::NAN);
            entries.push(HeldEntry {
                cell: cell.to_string(),
                when: state.when.clone(),
                node: node.clone(),
                high: *high,
                volts,
                pass: judge_held(volts, *high, vdd_v),
            });
        }
    }
    entries
}

struct Place<'a> {
    kit: &'a str,
    corner: &'a str,
    cell: &'a str,
}

impl Place<'_> {
    fn fail(&self, state: &str, message: impl std::fmt::Display) -> Error {
        Error::Check(format!(
            "kit {} corner {} cell {} state {state}: {message}",
            self.kit, self.corner, self.cell
        ))
    }
}

/// Written value in watts of every enumerated state, in enumeration order.
/// Each `leakage_power` group must name exactly one state, and each state
/// must be written exactly once.
fn written_states(place: &Place, cell: &Cell, unit_w: f64, states: &[State]) -> Result<Vec<f64>> {
    if !(unit_w.is_finite() && unit_w > 0.0) {
        return Err(place.fail("(any)", format!("leakage_power_unit gives {unit_w} W")));
    }
    let pins: BTreeSet<&str> = states.iter().flat_map(|s| s.literals.iter().map(|(pin, _)| pin.as_str())).collect();
    let index: BTreeMap<Vec<(String, bool)>, usize> = states
        .iter()
        .enumerate()
        .map(|(i, s)| {
            let mut literals = s.literals.clone();
            literals.sort();
            (literals, i)
        })
        .collect();

    let mut written: Vec<Option<(f64, String)>> = vec![None; states.len()];
    for (group, leakage) in cell.leakage.iter().enumerate() {
        let Some(when) = leakage.when.as_deref() else {
            return Err(place.fail(&format!("(none, group {})", group + 1), "leakage_power group has no when"));
        };
        let mut literals = parse_when(when).map_err(|e| place.fail(when, e))?;
        if let Some((pin, _)) = literals.iter().find(|(pin, _)| !pins.contains(pin.as_str())) {
            return Err(place.fail(when, format!("names {pin}, which no state of the kit's cell names")));
        }
        literals.sort();
        let Some(&slot) = index.get(&literals) else {
            let left = states
                .iter()
                .filter(|s| literals.iter().all(|(pin, value)| s.value(pin) == Some(*value)))
                .count();
            if left > 1 {
                let named: Vec<&str> = literals.iter().map(|(pin, _)| pin.as_str()).collect();
                return Err(place.fail(when, format!("names only {}, so it matches {left} states", named.join(", "))));
            }
            return Err(place.fail(when, "matches no enumerated state"));
        };
        if let Some((_, first)) = &written[slot] {
            return Err(place.fail(
                &states[slot].when(),
                format!("written twice, as \"{first}\" and \"{when}\""),
            ));
        }
        if !leakage.value.is_finite() {
            return Err(place.fail(when, format!("value {} is not a number", leakage.value)));
        }
        written[slot] = Some((leakage.value * unit_w, when.to_string()));
    }

    written
        .into_iter()
        .zip(states)
        .map(|(value, state)| value.map(|(w, _)| w).ok_or_else(|| place.fail(&state.when(), "not written")))
        .collect()
}

/// Written `cell_leakage_power` in watts. A cell without one fails.
fn written_mean(place: &Place, cell: &Cell, unit_w: f64) -> Result<f64> {
    let value = cell.cell_leakage_power.ok_or_else(|| place.fail(MEAN, "not written"))?;
    if !value.is_finite() {
        return Err(place.fail(MEAN, format!("value {value} is not a number")));
    }
    Ok(value * unit_w)
}

/// Label of the mean in errors and in the report.
pub const MEAN: &str = "cell_leakage_power";

/// Mean leakage with every pin at probability 0.5: each state weighs the product of
/// its literals' probabilities, renormalised over the states given. Kept apart from
/// the writer's own weighting, so that an error in one shows against the other.
pub fn mean_at_half(states: &[State], powers_w: &[f64]) -> f64 {
    let mut weight_sum = 0.0;
    let mut power_sum = 0.0;
    for (state, power_w) in states.iter().zip(powers_w) {
        let weight = 0.5_f64.powi(state.literals.len() as i32);
        weight_sum += weight;
        power_sum += weight * power_w;
    }
    if states.len() != powers_w.len() || weight_sum <= 0.0 {
        return f64::NAN;
    }
    power_sum / weight_sum
}

fn mean_entry(cell: &str, states: &[State], written_w: f64, simulated: &[StatePower], vdd_v: f64) -> Entry {
    let powers: Vec<f64> = simulated.iter().map(|s| s.power_w).collect();
    let simulated_w = mean_at_half(states, &powers);
    let judged = judge(written_w, simulated_w, vdd_v);
    Entry {
        cell: cell.to_string(),
        when: MEAN.to_string(),
        written_w,
        simulated_w,
        error: judged.error,
        bound_w: judged.bound_w,
        pass: judged.pass,
    }
}

fn entries(cell: &str, states: &[State], written_w: &[f64], simulated: &[StatePower], vdd_v: f64) -> Vec<Entry> {
    states
        .iter()
        .zip(written_w)
        .zip(simulated)
        .map(|((state, &written_w), simulated)| {
            let judged = judge(written_w, simulated.power_w, vdd_v);
            Entry {
                cell: cell.to_string(),
                when: state.when(),
                written_w,
                simulated_w: simulated.power_w,
                error: judged.error,
                bound_w: judged.bound_w,
                pass: judged.pass,
            }
        })
        .collect()
}

// ---- deck ----

#[derive(Debug, Clone, PartialEq)]
pub struct Source {
    pub name: String,
    pub node: String,
    pub volts: f64,
    pub input: bool,
}

/// Rendered oracle deck and the sources of each instance, in state order.
#[derive(Debug, Clone)]
pub struct Deck {
    pub text: String,
    pub sources: Vec<Vec<Source>>,
    /// Levels read back after the op, per state: the storage node, its complement
    /// and the output that carries the stored value.
    pub held: Vec<Vec<Held>>,
}

/// A node whose level a state names.
#[derive(Debug, Clone, PartialEq)]
pub struct Held {
    /// Vector as ngspice prints it, such as `v(x3.qint)`.
    pub vector: String,
    /// Node name inside the cell, or the output pin.
    pub node: String,
    pub high: bool,
}

/// Input pins as the oracle drives them, in the subcircuit's port order: every port
/// must be a supply of the kit or a pin that the kit's Liberty calls an input or an
/// output. The worker takes its pin list from the Liberty instead, so that a pin
/// dropped on either side shows as a difference.
pub fn input_ports(kit: &Kit, cell: &Cell) -> Result<Vec<String>> {
    let subckt = kit.subckt(&cell.name)?;
    let mut inputs = Vec::new();
    for port in &subckt.ports {
        if kit.supplies.iter().any(|s| s.pin.eq_ignore_ascii_case(port)) {
            continue;
        }
        let direction = cell.pins.iter().find(|pin| pin.name.eq_ignore_ascii_case(port)).map(|pin| pin.direction.as_str());
        match direction {
            Some("input") => inputs.push(port.clone()),
            Some("output") => {}
            _ => {
                return Err(Error::Kit(format!(
                    "{}: subckt port {port} is neither a supply, an input nor an output of the kit's Liberty",
                    cell.name
                )))
            }
        }
    }
    if inputs.is_empty() {
        return Err(Error::Kit(format!("{} has no input port", cell.name)));
    }
    Ok(inputs)
}

/// The stored value of a latch or flip-flop: the output pin that names it in a
/// state, and the nodes inside the cell that hold it and its complement.
#[derive(Debug, Clone, PartialEq)]
pub struct Storage {
    pub carrier: String,
    /// Nodes at the stored value (true) and at its complement (false).
    pub nodes: Vec<(String, bool)>,
    /// Nodes of a flip-flop's master latch, and the clock that makes it hold the
    /// stored value. While the clock is low the master follows the data: a
    /// nodeset against the data sent sky130 sdfxtp_1 into gmin stepping, and none
    /// at all sent sg13g2 dfrbpq_1 there at typ_1p20V_25C.
    pub master: Vec<(String, bool)>,
    pub clock: Option<crate::logic::Expr>,
    /// The flip-flop's next state, which the open master follows, and the clear and
    /// preset under which it follows neither.
    pub next_state: Option<crate::logic::Expr>,
    pub forcing: Vec<crate::logic::Expr>,
    /// A latch's enable and data. An open latch under clear or preset keeps its loop
    /// at the data, where it is set, and only its output is read back.
    pub enable: Option<crate::logic::Expr>,
    pub data_in: Option<crate::logic::Expr>,
}

/// States as the oracle enumerates them, in its own pin order. A three-state output
/// is placed among the inputs where the subcircuit's ports place it. A cell with an
/// `ff` or `latch` group adds the stored value, named by the output whose function
/// is the group's variable: a flip-flop holds either value in every input state,
/// and a latch holds either only while its enable is false. A state with its clear
/// or preset active holds the one value that they force. The worker derives its
/// states apart from this, so that a state missed or added on one side shows as a
/// difference.
pub fn own_states(kit: &Kit, cell: &Cell) -> Result<(Vec<State>, Option<Storage>)> {
    let (states, stored) = own_enumeration(kit, cell)?;
    let Some((carrier, clock)) = stored else {
        return Ok((states, None));
    };
    let nodes = kit.storage_nodes(&cell.name)?;
    let master = match nodes.master {
        Some([node, complement]) => vec![(node, true), (complement, false)],
        None => Vec::new(),
    };
    let group = cell.storage.first().filter(|group| group.kind == "ff" || group.kind == "latch");
    let expression = |name: &str| -> Result<Option<crate::logic::Expr>> {
        let text = group.and_then(|group| group.attributes.iter().find(|(key, _)| key == name)).map(|(_, value)| value);
        text.map(|text| parse(text).map_err(|e| Error::Kit(format!("{}: {name}: {e}", cell.name)))).transpose()
    };
    let next_state = expression("next_state")?;
    let enable = expression("enable")?;
    let data_in = expression("data_in")?;
    let forcing: Vec<crate::logic::Expr> = [expression("clear")?, expression("preset")?].into_iter().flatten().collect();
    let storage =
        Storage { carrier, nodes: vec![(nodes.node, true), (nodes.complement, false)], master, clock, next_state, forcing, enable, data_in };
    Ok((states, Some(storage)))
}

/// The value that clear_preset_var1 stores while clear and preset are both active.
fn own_clear_and_preset(text: &str) -> std::result::Result<bool, String> {
    match text.trim().trim_matches('"') {
        "L" => Ok(false),
        "H" => Ok(true),
        "N" => Err("clear_preset_var1 N (no change) leaves the value to what came before, which no state names".to_string()),
        "T" => Err("clear_preset_var1 T (toggle) leaves the value to what came before, which no state names".to_string()),
        "X" => Err("clear_preset_var1 X (unknown) gives no value for a state to name".to_string()),
        other => Err(format!("clear_preset_var1 {other} is not a Liberty value (L, H, N, T or X)")),
    }
}

/// States as `own_states` enumerates them, without the storage nodes, and for a
/// latch or flip-flop the output that carries the stored value and the clock.
pub fn own_enumeration(kit: &Kit, cell: &Cell) -> Result<(Vec<State>, Option<(String, Option<crate::logic::Expr>)>)> {
    let inputs = input_ports(kit, cell)?;
    if let Some(output) = tristate::Output::of(cell)? {
        let subckt = kit.subckt(&cell.name)?;
        let order: Vec<String> = subckt
            .ports
            .iter()
            .filter(|port| inputs.contains(port) || port.eq_ignore_ascii_case(&output.pin))
            .map(|port| if port.eq_ignore_ascii_case(&output.pin) { output.pin.clone() } else { port.clone() })
            .collect();
        return Ok((tristate::states(&order, &output)?, None));
    }
    let plain = combinational(&inputs, SAMPLE_SEED);
    let Some(group) = cell.storage.first() else {
        return Ok((plain, None));
    };
    let fail = |message: String| Error::Kit(format!("{}: {message}", cell.name));
    if cell.storage.len() > 1 {
        return Err(fail(format!("{} storage groups", cell.storage.len())));
    }
    let asynchronous = ["clear", "preset", "clear_preset_var1", "clear_preset_var2"];
    let known: &[&str] = match group.kind.as_str() {
        "latch" => &["enable", "data_in"],
        "ff" => &["clocked_on", "next_state"],
        other => return Err(fail(format!("the oracle sets no state of a {other} group"))),
    };
    let unknown = |name: &str| !known.contains(&name) && !asynchronous.contains(&name);
    if let Some((name, _)) = group.attributes.iter().find(|(name, _)| unknown(name)) {
        return Err(fail(format!("the oracle sets no state of a {} with {name}", group.kind)));
    }
    let carrier = cell
        .pins
        .iter()
        .filter(|pin| pin.direction == "output")
        .find(|pin| pin.function.as_deref().and_then(|f| parse(f).ok()) == Some(crate::logic::Expr::Var(group.variables[0].clone())))
        .map(|pin| pin.name.clone())
        .ok_or_else(|| fail(format!("no output carries {}", group.variables[0])))?;
    let text = |name: &str| group.attributes.iter().find(|(key, _)| key == name).map(|(_, value)| value.as_str());
    let expression = |name: &str| -> Result<crate::logic::Expr> {
        parse(text(name).ok_or_else(|| fail(format!("{} group has no {name}", group.kind)))?)
            .map_err(|e| fail(format!("{} {name}: {e}", group.kind)))
    };
    let (enable, clock) = match group.kind.as_str() {
        "latch" => (Some(expression("enable")?), None),
        _ => (None, Some(expression("clocked_on")?)),
    };

    // clear, preset and what both store
    let clear = text("clear").map(|_| expression("clear")).transpose()?;
    let preset = text("preset").map(|_| expression("preset")).transpose()?;
    let together = match (clear.is_some() && preset.is_some(), text("clear_preset_var1"), text("clear_preset_var2")) {
        (true, Some(first), second) => {
            let value = own_clear_and_preset(first).map_err(&fail)?;
            let complement = if value { "L" } else { "H" };
            if let Some(second) = second.filter(|second| second.trim().trim_matches('"') != complement) {
                return Err(fail(format!("clear_preset_var2 {second} leaves Q_N other than the complement of Q at {first}")));
            }
            Some(value)
        }
        (true, None, _) => return Err(fail(format!("{} group with clear and preset has no clear_preset_var1", group.kind))),
        (false, None, None) => None,
        (false, _, _) => return Err(fail(format!("{} group names clear_preset_var1 or clear_preset_var2 without clear and preset", group.kind))),
    };
    let active = |expr: &Option<crate::logic::Expr>, values: &BTreeMap<String, bool>| -> Result<bool> {
        match expr {
            Some(expr) => expr.eval(values).map_err(|e| fail(e.to_string())),
            None => Ok(false),
        }
    };

    let mut states = Vec::new();
    for state in plain {
        let values: BTreeMap<String, bool> = state.literals.iter().cloned().collect();
        let forced = match (active(&clear, &values)?, active(&preset, &values)?) {
            (true, true) => together,
            (true, false) => Some(false),
            (false, true) => Some(true),
            (false, false) => None,
        };
        if let Some(value) = forced {
            let mut literals = state.literals.clone();
            literals.push((carrier.clone(), value));
            states.push(State { literals });
            continue;
        }
        let transparent = match &enable {
            Some(expr) => expr.eval(&values).map_err(|e| fail(e.to_string()))?,
            None => false,
        };
        if transparent {
            states.push(state);
            continue;
        }
        for stored in [false, true] {
            let mut literals = state.literals.clone();
            literals.push((carrier.clone(), stored));
            states.push(State { literals });
        }
    }
    Ok((states, Some((carrier, clock))))
}

/// One instance of the cell per state, each with its own supply, well and
/// input sources. Outputs are left open, except a three-state output that the
/// state names, which a source holds at its level. Any other port fails.
pub fn render(kit: &Kit, corner: &Corner, kit_cell: &Cell, states: &[State]) -> Result<Deck> {
    render_stored(kit, corner, kit_cell, states, None)
}

/// As `render`, with each state that names a stored value set by `.nodeset` on the
/// storage node and its complement of its own instance.
pub fn render_stored(kit: &Kit, corner: &Corner, kit_cell: &Cell, states: &[State], storage: Option<&Storage>) -> Result<Deck> {
    let cell = kit_cell.name.as_str();
    let template_path = kit.dir.join("oracle.sp");
    let template = fs::read_to_string(&template_path).map_err(io(&template_path))?;
    let subckt = kit.subckt(cell)?;
    let fail = |message: String| Error::Deck(format!("kit {} corner {} cell {cell}: {message}", kit.name, corner.name));

    // ports
    let nodes: BTreeSet<String> = subckt.ports.iter().map(|p| p.to_ascii_lowercase()).collect();
    if nodes.len() != subckt.ports.len() {
        return Err(fail(format!("ports {:?} repeat a name", subckt.ports)));
    }
    let has_port = |pin: &str| subckt.ports.iter().any(|p| p.eq_ignore_ascii_case(pin));
    for supply in &kit.supplies {
        if !has_port(&supply.pin) {
            return Err(fail(format!("subckt has no supply port {}", supply.pin)));
        }
    }
    for state in states {
        for (pin, _) in &state.literals {
            if !has_port(pin) {
                return Err(fail(format!("subckt has no port for input {pin}")));
            }
        }
    }

    // sg13g2 ebufn_2 enabled with A low at fast_1p32V_m40C falls into gmin
    // stepping from the default start, so an open three-state output that is
    // driven starts at its logic level by a nodeset
    let three_state = tristate::Output::of(kit_cell)?;

    // Every net that the switch-level levels of a state set starts there, as in
    // the worker. Latches and flip-flops keep their storage nodesets alone.
    let started = match (storage, kit_cell.storage.is_empty()) {
        (None, true) => Some(switch::devices(&subckt.text).map_err(&fail)?),
        _ => None,
    };
    let mut rails = BTreeMap::new();
    for supply in &kit.supplies {
        let volts = kit.level(supply, corner)?;
        if volts != 0.0 && volts != corner.vdd {
            return Err(fail(format!("supply {} at {volts} V is neither rail", supply.pin)));
        }
        rails.insert(supply.pin.clone(), volts == corner.vdd);
    }

    // lines per state
    let mut sources: Vec<Vec<Source>> = Vec::new();
    let mut held: Vec<Vec<Held>> = Vec::new();
    let mut blocks: Vec<(String, String)> = Vec::new();
    for (index, state) in states.iter().enumerate() {
        let mut state_sources = Vec::new();
        let mut state_held = Vec::new();
        let mut connections = Vec::new();
        for port in &subckt.ports {
            let node = format!("s{index}_{}", port.to_ascii_lowercase());
            let supply = kit.supplies.iter().find(|s| s.pin.eq_ignore_ascii_case(port));
            let carrier = |pin: &String| storage.is_some_and(|s| s.carrier.eq_ignore_ascii_case(pin));
            let input = state.literals.iter().find(|(pin, _)| pin.eq_ignore_ascii_case(port) && !carrier(pin));
            let output = kit_cell
                .pins
                .iter()
                .any(|pin| pin.name.eq_ignore_ascii_case(port) && pin.direction == "output");
            let driven = match (supply, input) {
                (Some(_), Some(_)) => return Err(fail(format!("pin {port} is both a supply and an input"))),
                (Some(supply), None) => Some((kit.level(supply, corner)?, false)),
                (None, Some((_, high))) => Some((if *high { corner.vdd } else { 0.0 }, true)),
                (None, None) if output => None,
                (None, None) => {
                    return Err(fail(format!("subckt port {port} is neither a supply, a driven input nor an output")))
                }
            };
            if let Some((volts, input)) = driven {
                let name = format!("v{index}_{}", port.to_ascii_lowercase());
                state_sources.push(Source { name, node: node.clone(), volts, input });
            }
            connections.push(node);
        }
        sources.push(state_sources);
        let when = state.when();
        let label = if when.is_empty() { format!("* state {index}") } else { format!("* state {index}  {when}") };
        let mut instance = format!("x{index}  {}  {cell}", connections.join(" "));
        if let Some(output) = &three_state {
            if let tristate::Drive::Open(high) = output.drive(state)? {
                let volts = if high { corner.vdd } else { 0.0 };
                write!(instance, "\n.nodeset v(s{index}_{})={volts}", output.pin.to_ascii_lowercase()).unwrap();
            }
        }
        if let Some(devices) = &started {
            let mut fixed = rails.clone();
            fixed.extend(state.literals.iter().cloned());
            let own = three_state.as_ref().map(|output| output.pin.as_str());
            let mut terms = Vec::new();
            for (net, high) in switch::levels(devices, &fixed) {
                if own == Some(net.as_str()) {
                    continue;
                }
                let node = if subckt.ports.contains(&net) {
                    format!("s{index}_{}", net.to_ascii_lowercase())
                } else {
                    format!("x{index}.{}", net.to_ascii_lowercase())
                };
                terms.push(format!("v({node})={}", if high { corner.vdd } else { 0.0 }));
            }
            if !terms.is_empty() {
                write!(instance, "\n.nodeset {}", terms.join(" ")).unwrap();
            }
        }
        if let Some(storage) = storage {
            if let Some(stored) = state.value(&storage.carrier) {
                let values: BTreeMap<String, bool> = state.literals.iter().cloned().collect();
                let holds = match &storage.clock {
                    Some(clock) => clock.eval(&values).map_err(|e| fail(e.to_string()))?,
                    None => false,
                };
                let mut forced = false;
                for expression in &storage.forcing {
                    forced |= expression.eval(&values).map_err(|e| fail(e.to_string()))?;
                }
                let master_value = match (&storage.next_state, holds) {
                    (_, true) => Some(stored),
                    (Some(next), false) if !forced => Some(next.eval(&values).map_err(|e| fail(e.to_string()))?),
                    _ => None,
                };
                let open = match &storage.enable {
                    Some(enable) => enable.eval(&values).map_err(|e| fail(e.to_string()))?,
                    None => false,
                };
                if open && forced {
                    if let Some(data_in) = &storage.data_in {
                        let data = data_in.eval(&values).map_err(|e| fail(e.to_string()))?;
                        write!(instance, "\n.nodeset").unwrap();
                        for (net, at_q) in &storage.nodes {
                            let volts = if data == *at_q { corner.vdd } else { 0.0 };
                            write!(instance, " v(x{index}.{})={volts}", net.to_ascii_lowercase()).unwrap();
                        }
                    }
                    let output = storage.carrier.to_ascii_lowercase();
                    state_held.push(Held { vector: format!("v(s{index}_{output})"), node: storage.carrier.clone(), high: stored });
                    held.push(state_held);
                    blocks.push((label, instance));
                    continue;
                }
                write!(instance, "\n.nodeset").unwrap();
                let levels = storage.nodes.iter().map(|(net, at_q)| (net, stored == *at_q));
                let master_levels = storage.master.iter().filter_map(|(net, at_q)| master_value.map(|value| (net, value == *at_q)));
                for (net, high) in levels.chain(master_levels) {
                    let volts = if high { corner.vdd } else { 0.0 };
                    write!(instance, " v(x{index}.{})={volts}", net.to_ascii_lowercase()).unwrap();
                }

                // A nodeset can leave the loop at the other value, so the nodes and
                // the output are read back.
                for (net, at_q) in &storage.nodes {
                    let net = net.to_ascii_lowercase();
                    state_held.push(Held { vector: format!("v(x{index}.{net})"), node: net, high: stored == *at_q });
                }
                let output = storage.carrier.to_ascii_lowercase();
                state_held.push(Held { vector: format!("v(s{index}_{output})"), node: storage.carrier.clone(), high: stored });
            }
        }
        held.push(state_held);
        blocks.push((label, instance));
    }

    // aligned columns
    let name_width = sources.iter().flatten().map(|s| s.name.len()).max().unwrap_or(1);
    let node_width = sources.iter().flatten().map(|s| s.node.len()).max().unwrap_or(1);
    let mut text = String::new();
    let mut prints = String::new();
    for (((label, instance), state_sources), state_held) in blocks.iter().zip(&sources).zip(&held) {
        if !text.is_empty() {
            text.push('\n');
        }
        writeln!(text, "{label}").unwrap();
        for Source { name, node, volts, .. } in state_sources {
            writeln!(text, "{name:<name_width$}  {node:<node_width$}  0  {volts}").unwrap();
            writeln!(prints, "print {name}#branch").unwrap();
        }
        for Held { vector, .. } in state_held {
            writeln!(prints, "print {vector}").unwrap();
        }
        writeln!(text, "{instance}").unwrap();
    }

    let section = kit.section(corner)?;
    let deck = crate::worker::template::fill(
        &template,
        &[
            ("kit", kit.name.clone()),
            ("corner", corner.name.clone()),
            ("cell", cell.to_string()),
            ("models", kit.models.display().to_string()),
            ("section", section.to_string()),
            ("netlist", kit.netlist_for(cell).display().to_string()),
            ("temp", format!("{}", corner.temp)),
            ("options", kit.options.clone()),
            ("states", text.trim_end().to_string()),
            ("prints", prints.trim_end().to_string()),
        ],
    )
    .map_err(|e| fail(format!("{}: {e}", template_path.display())))?;
    Ok(Deck { text: deck, sources, held })
}

// ---- batch output ----

/// Branch current of every source of every state, in the deck's order.
pub fn parse_currents(output: &str, deck: &Deck, temp_c: f64) -> Result<Vec<Vec<f64>>> {
    let mut currents: BTreeMap<String, f64> = BTreeMap::new();
    let mut temps = 0;
    for line in output.lines() {
        let text = line.trim();
        if let Some(rest) = text.strip_prefix("Doing analysis at TEMP = ") {
            let value: f64 = rest
                .split_whitespace()
                .next()
                .and_then(|word| word.parse().ok())
                .ok_or_else(|| Error::Deck(format!("unparsed line '{text}'")))?;
            if (value - temp_c).abs() > 1e-6 {
                return Err(Error::Deck(format!("solved at {value} C, expected {temp_c} C")));
            }
            temps += 1;
            continue;
        }
        let Some((name, value)) = text.split_once("#branch") else { continue };
        let value = value
            .trim_start()
            .strip_prefix('=')
            .map(str::trim)
            .and_then(|word| word.parse::<f64>().ok())
            .filter(|v| v.is_finite())
            .ok_or_else(|| Error::Deck(format!("unparsed line '{text}'")))?;
        if currents.insert(name.to_ascii_lowercase(), value).is_some() {
            return Err(Error::Deck(format!("{name}#branch printed twice")));
        }
    }
    if temps == 0 {
        return Err(Error::Deck("output holds no 'Doing analysis at TEMP' line".to_string()));
    }

    let mut states = Vec::with_capacity(deck.sources.len());
    for sources in &deck.sources {
        let mut state = Vec::with_capacity(sources.len());
        for source in sources {
            let current_a = currents
                .remove(&source.name)
                .ok_or_else(|| Error::Deck(format!("output has no current for {}", source.name)))?;
            state.push(current_a);
        }
        states.push(state);
    }
    if let Some(name) = currents.keys().next() {
        return Err(Error::Deck(format!("output names {name}#branch, which the deck does not hold")));
    }
    Ok(states)
}

/// Level of every read-back node of every state, in the deck's order.
pub fn parse_levels(output: &str, deck: &Deck) -> Result<Vec<Vec<f64>>> {
    let mut levels: BTreeMap<String, f64> = BTreeMap::new();
    for line in output.lines() {
        let text = line.trim();
        let Some((name, value)) = text.split_once(" = ") else { continue };
        let name = name.trim().to_ascii_lowercase();
        if !name.starts_with("v(") {
            continue;
        }
        let value = value
            .trim()
            .parse::<f64>()
            .ok()
            .filter(|v| v.is_finite())
            .ok_or_else(|| Error::Deck(format!("unparsed line '{text}'")))?;
        if levels.insert(name.clone(), value).is_some() {
            return Err(Error::Deck(format!("{name} printed twice")));
        }
    }
    let mut states = Vec::with_capacity(deck.held.len());
    for held in &deck.held {
        let mut state = Vec::with_capacity(held.len());
        for Held { vector, .. } in held {
            let volts = levels
                .remove(vector)
                .ok_or_else(|| Error::Deck(format!("output has no level for {vector}")))?;
            state.push(volts);
        }
        states.push(state);
    }
    if let Some(name) = levels.keys().next() {
        return Err(Error::Deck(format!("output names {name}, which the deck does not read back")));
    }
    Ok(states)
}

/// Power that a state's sources deliver: supplies, wells and inputs alike.
/// ngspice's branch current flows into the + node, so a source delivers -V*I.
pub fn delivered_power(sources: &[Source], currents: &[f64]) -> f64 {
    sources.iter().zip(currents).map(|(source, current_a)| -source.volts * current_a).sum()
}

/// Power of every state from the printed branch currents.
pub fn parse_output(output: &str, deck: &Deck, temp_c: f64) -> Result<Vec<f64>> {
    let currents = parse_currents(output, deck, temp_c)?;
    Ok(deck.sources.iter().zip(&currents).map(|(sources, currents)| delivered_power(sources, currents)).collect())
}

// ---- batch run ----

/// Every output line goes through the session's classifier, marked with its
/// stream as SendChar marks it, so that any stderr line fails.
pub fn check_lines(stdout: &str, stderr: &str) -> std::result::Result<(), String> {
    let marked = stdout.lines().map(|line| ("stdout", line)).chain(stderr.lines().map(|line| ("stderr", line)));
    for (stream, line) in marked {
        if let Some(reason) = trouble(&format!("{stream} {line}")) {
            return Err(format!("{reason} on {stream}: '{}'", line.trim()));
        }
    }
    Ok(())
}

pub fn ngspice_version(program: &Path) -> Result<String> {
    let output = Command::new(program)
        .arg("--version")
        .output()
        .map_err(|e| Error::Run { context: "ngspice --version".to_string(), message: e.to_string() })?;
    if !output.status.success() {
        return Err(Error::Run {
            context: "ngspice --version".to_string(),
            message: format!("exit status {}", output.status),
        });
    }
    let text = String::from_utf8_lossy(&output.stdout).into_owned();
    if !text.contains("ngspice") {
        return Err(Error::Run { context: "ngspice --version".to_string(), message: format!("unexpected output '{}'", text.trim()) });
    }
    Ok(text)
}

/// Source currents and read-back levels of every state of one batch run.
#[derive(Debug, Clone)]
pub struct Solved {
    pub currents: Vec<Vec<f64>>,
    pub levels: Vec<Vec<f64>>,
}

/// Writes the deck and the kit's start-up file into `folder` and runs
/// `ngspice -b` there. Returns the current of every source of every state.
pub fn simulate(kit: &Kit, corner: &Corner, cell: &str, deck: &Deck, program: &Path, folder: &Path) -> Result<Vec<Vec<f64>>> {
    Ok(solve(kit, corner, cell, deck, program, folder)?.currents)
}

/// As `simulate`, with the levels that the deck reads back.
pub fn solve(kit: &Kit, corner: &Corner, cell: &str, deck: &Deck, program: &Path, folder: &Path) -> Result<Solved> {
    let context = format!("oracle kit {} corner {} cell {cell}", kit.name, corner.name);
    fs::create_dir_all(folder).map_err(io(folder))?;
    let deck_path = folder.join("oracle.sp");
    fs::write(&deck_path, &deck.text).map_err(io(&deck_path))?;
    let spiceinit = folder.join(".spiceinit");
    fs::write(&spiceinit, kit.spiceinit_text()?).map_err(io(&spiceinit))?;

    // ngspice reads the home folder's start-up file only when the current
    // folder has none. HOME is pointed at the run folder all the same.
    let output = Command::new(program)
        .arg("-b")
        .arg("oracle.sp")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .env("HOME", folder)
        .envs(&kit.env)
        .output()
        .map_err(|e| Error::Run { context: context.clone(), message: format!("cannot start ngspice: {e}") })?;
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    let log = folder.join("oracle.log");
    fs::write(&log, format!("{stdout}{stderr}")).map_err(io(&log))?;

    check_lines(&stdout, &stderr)
        .map_err(|message| Error::Run { context: context.clone(), message: format!("{message} (log {})", log.display()) })?;
    if !output.status.success() {
        return Err(Error::Run { context, message: format!("ngspice -b ended with {} (log {})", output.status, log.display()) });
    }
    let parsed = parse_currents(&stdout, deck, corner.temp).and_then(|currents| Ok((currents, parse_levels(&stdout, deck)?)));
    let (currents, levels) = parsed.map_err(|e| Error::Run { context, message: format!("{e} (log {})", log.display()) })?;
    Ok(Solved { currents, levels })
}

/// A cache hit must hold every state, in order, with a finite value and every
/// read-back level of the deck.
fn complete(stored: &Stored, whens: &[String], deck: &Deck) -> bool {
    stored.states.len() == whens.len()
        && stored.states.iter().zip(whens).zip(&deck.held).all(|((state, when), held)| {
            &state.when == when && state.power_w.is_finite() && state.levels.len() == held.len()
        })
}

fn cache_key(deck: &Deck, deck_path: &Path, program: &Path, spiceinit: &str, version: &str) -> Result<String> {
    let mut key = KeyBuilder::new();
    key.text("oracle deck", &deck.text);
    for file in include_closure(deck_path)? {
        key.file(&file)?;
    }
    key.simulator(program, spiceinit)?;
    key.text("ngspice version", version);
    key.text("build", &build_identity()?);
    Ok(key.finish())
}

// ---- check ----

/// Cells that the kit comparison's verdict writes at a corner, in kit.toml order.
fn written_at(build: &Path, kit: &Kit, corner: &str) -> Result<Vec<String>> {
    let verdict = read_verdict(build, &kit.name)?;
    let judged = verdict
        .corners
        .iter()
        .find(|judged| judged.name == corner)
        .ok_or_else(|| Error::Check(format!("the verdict of kit {} has no corner {corner}", kit.name)))?;
    if judged.written.is_empty() {
        return Err(Error::Check(format!("the verdict of kit {} writes no cell at {corner}", kit.name)));
    }
    Ok(judged.written.clone())
}

/// Checks every selected cell's written states in `lib` (by default
/// `BUILD/lib/KIT/foldleak_KIT__CORNER.lib`) against a batch op of the kit's
/// own netlist. Run folders and the cache go under `build`. An empty cell list
/// selects the kit's cells.
pub fn run(root: &Path, build: &Path, kit: &str, corner: &str, cells: &[String], lib: Option<&Path>) -> Result<Report> {
    let kit = Kit::load(root, kit)?;
    let corner = kit.corner(corner)?.clone();
    kit.apply_env();
    let cells: Vec<String> = if cells.is_empty() { written_at(build, &kit, &corner.name)? } else { cells.to_vec() };
    let distinct: BTreeSet<String> = cells.iter().map(|cell| kit.full_name(cell)).collect();
    if distinct.len() != cells.len() {
        return Err(Error::Usage(format!("cell list {} names a cell twice", cells.join(","))));
    }
    let library_path = match lib {
        Some(path) => path.to_path_buf(),
        None => build
            .join("lib")
            .join(&kit.name)
            .join(format!("foldleak_{}__{}.lib", kit.name, corner.name)),
    };

    // libraries
    let library = read(&library_path).map_err(|e| {
        Error::Check(format!("kit {} corner {}: library {}: {e}", kit.name, corner.name, library_path.display()))
    })?;
    let kit_library = read(&kit.liberty).map_err(|e| {
        Error::Kit(format!("kit {} Liberty {}: {e}", kit.name, kit.liberty.display()))
    })?;
    let unit_w = library.units.leakage_power_w;

    // states and written values before any simulation
    let mut plans = Vec::new();
    for cell in &cells {
        let full = kit.full_name(cell);
        let place = Place { kit: &kit.name, corner: &corner.name, cell: &full };
        let kit_cell = kit_library
            .cell(&full)
            .ok_or_else(|| Error::Kit(format!("kit {} Liberty {} has no cell {full}", kit.name, kit.liberty.display())))?;
        let (states, storage) = own_states(&kit, kit_cell)?;
        let written_cell = library
            .cell(&full)
            .ok_or_else(|| place.fail("(any)", format!("library {} has no such cell", library_path.display())))?;
        let written = written_states(&place, written_cell, unit_w, &states)?;
        let written_mean = written_mean(&place, written_cell, unit_w)?;
        plans.push((full, kit_cell, states, storage, written, written_mean));
    }

    // simulate or reuse
    let program = program_on_path("ngspice")?;
    let version = ngspice_version(&program)?;
    let spiceinit = kit.spiceinit_text()?;
    let cache = Cache::new(build.join("cache/oracle"));
    let mut runs = Vec::new();
    let mut all = Vec::new();
    let mut held = Vec::new();
    for (cell, kit_cell, states, storage, written, written_mean) in &plans {
        let short = cell.strip_prefix(&kit.prefix).unwrap_or(cell);
        let folder = build.join("oracle").join(&kit.name).join(&corner.name).join(short);
        let deck = render_stored(&kit, &corner, kit_cell, states, storage.as_ref())?;
        fs::create_dir_all(&folder).map_err(io(&folder))?;
        let deck_path = folder.join("oracle.sp");
        fs::write(&deck_path, &deck.text).map_err(io(&deck_path))?;
        let key = cache_key(&deck, &deck_path, &program, &spiceinit, &version)?;

        let whens: Vec<String> = states.iter().map(State::when).collect();
        let start = Instant::now();
        let (simulated, cached) = match cache.get::<Stored>(&key, |stored| complete(stored, &whens, &deck)) {
            Some(stored) => (stored.states, true),
            None => {
                let solved = solve(&kit, &corner, cell, &deck, &program, &folder)?;
                let simulated: Vec<StatePower> = whens
                    .iter()
                    .zip(deck.sources.iter().zip(&solved.currents))
                    .zip(solved.levels)
                    .map(|((when, (sources, currents)), levels)| StatePower {
                        when: when.clone(),
                        power_w: delivered_power(sources, currents),
                        levels,
                    })
                    .collect();
                let stored = Stored {
                    kit: kit.name.clone(),
                    corner: corner.name.clone(),
                    cell: cell.clone(),
                    states: simulated.clone(),
                };
                cache.put(&key, &stored)?;
                (simulated, false)
            }
        };
        runs.push(CellRun { cell: cell.clone(), folder, key, cached, seconds: start.elapsed().as_secs_f64() });
        all.extend(entries(cell, states, written, &simulated, corner.vdd));
        all.push(mean_entry(cell, states, *written_mean, &simulated, corner.vdd));
        held.extend(held_entries(cell, &deck, &simulated, corner.vdd));
    }

    let (max_error, pass) = summarise(&all);
    let pass = pass && held.iter().all(|entry| entry.pass);
    let ngspice = version
        .split_whitespace()
        .find(|word| word.starts_with("ngspice-"))
        .unwrap_or("ngspice, version not named")
        .to_string();
    Ok(Report {
        missing: kit.missing_text(),
        kit: kit.name.clone(),
        corner: corner.name.clone(),
        vdd_v: corner.vdd,
        temp_c: corner.temp,
        extrapolated: kit.extrapolated(&corner),
        library: library_path,
        ngspice,
        options: kit.options.clone(),
        runs,
        entries: all,
        held,
        max_error,
        pass,
    })
}

// ---- report ----

pub fn report_text(report: &Report) -> String {
    let mut text = String::new();
    let verdict = if report.pass { "pass" } else { "FAIL" };
    writeln!(text, "foldleak oracle report").unwrap();
    writeln!(text).unwrap();
    writeln!(text, "kit        {}", report.kit).unwrap();
    writeln!(text, "missing    {}", report.missing).unwrap();
    writeln!(text, "corner     {} ({} V, {} C)", report.corner, report.vdd_v, report.temp_c).unwrap();
    if report.extrapolated {
        writeln!(
            text,
            "models     {} C lies outside the qualified range, so the values are an extrapolation of the models",
            report.temp_c
        )
        .unwrap();
    }
    writeln!(text, "library    {}", report.library.display()).unwrap();
    writeln!(text, "simulator  {}, ngspice -b, options {}", report.ngspice, report.options).unwrap();
    writeln!(text, "bound      {} % or {} fA times vdd, whichever is larger", REL * 100.0, FLOOR_A * 1e15).unwrap();
    writeln!(text, "result     {verdict}, largest error {:.3e} %", report.max_error * 100.0).unwrap();

    writeln!(text).unwrap();
    writeln!(text, "{:<28} {:<10} {:>8}  key", "cell", "source", "seconds").unwrap();
    for run in &report.runs {
        let source = if run.cached { "cache" } else { "ngspice" };
        writeln!(text, "{:<28} {:<10} {:>8.2}  {}", run.cell, source, run.seconds, run.key).unwrap();
    }

    let when_width = report.entries.iter().map(|e| e.when.len()).max().unwrap_or(4).max(4);
    writeln!(text).unwrap();
    writeln!(
        text,
        "{:<28} {:<when_width$} {:>14} {:>14} {:>10}  result",
        "cell", "when", "written_w", "simulated_w", "error_%"
    )
    .unwrap();
    for entry in &report.entries {
        writeln!(
            text,
            "{:<28} {:<when_width$} {:>14.6e} {:>14.6e} {:>10.3e}  {}",
            entry.cell,
            entry.when,
            entry.written_w,
            entry.simulated_w,
            entry.error * 100.0,
            if entry.pass { "pass" } else { "FAIL" }
        )
        .unwrap();
    }

    if !report.held.is_empty() {
        let when_width = report.held.iter().map(|e| e.when.len()).max().unwrap_or(4).max(4);
        let node_width = report.held.iter().map(|e| e.node.len()).max().unwrap_or(4).max(4);
        writeln!(text).unwrap();
        writeln!(text, "stored values read back, bound {} % of vdd from the named rail", HELD_REL * 100.0).unwrap();
        writeln!(text, "{:<28} {:<when_width$} {:<node_width$} {:>5} {:>12}  result", "cell", "when", "node", "rail", "volts").unwrap();
        for entry in &report.held {
            writeln!(
                text,
                "{:<28} {:<when_width$} {:<node_width$} {:>5} {:>12.6}  {}",
                entry.cell,
                entry.when,
                entry.node,
                if entry.high { "vdd" } else { "0" },
                entry.volts,
                if entry.pass { "pass" } else { "FAIL" }
            )
            .unwrap();
        }
    }
    text
}

pub fn write_report(report: &Report, path: &Path) -> Result<()> {
    if let Some(parent) = path.parent() {
        fs::create_dir_all(parent).map_err(io(parent))?;
    }
    write_atomic(path, &report_text(report))
}

/// `BUILD/reports/oracle_KIT_CORNER.txt` for the corner's own library. A library
/// named on the command line gets a report of its own name, so that the corner's
/// report is never overwritten by a check of another file.
pub fn report_path(build: &Path, kit: &str, corner: &str, lib: Option<&Path>) -> PathBuf {
    let name = match lib.and_then(Path::file_stem) {
        Some(stem) => format!("oracle_{kit}_{corner}__{}.txt", stem.to_string_lossy()),
        None => format!("oracle_{kit}_{corner}.txt"),
    };
    build.join("reports").join(name)
}

// ---- tests ----

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn case(name: &str) -> PathBuf {
        root().join("tests/cases/oracle").join(name)
    }

    /// Build folder of one test, removed when dropped.
    fn scratch() -> tempfile::TempDir {
        tempfile::Builder::new().prefix("foldleak-oracle-").tempdir().unwrap()
    }

    fn pins(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    fn entry(error: f64, pass: bool) -> Entry {
        Entry {
            cell: "c".to_string(),
            when: "A".to_string(),
            written_w: 0.0,
            simulated_w: 0.0,
            error,
            bound_w: 0.0,
            pass,
        }
    }

    const PLACE: Place = Place { kit: "sg13g2_stdcell", corner: "typ_1p20V_25C", cell: "x" };

    fn when_case(cell: &str) -> Result<Vec<f64>> {
        let library = read(&case("when_cases.lib")).unwrap();
        let found = library.cell(cell).unwrap();
        let place = Place { cell, ..PLACE };
        written_states(&place, found, library.units.leakage_power_w, &combinational(&pins(&["A", "B"]), SAMPLE_SEED))
    }

    // ---- judge ----

    #[test]
    fn relative_bound_just_inside_and_past() {
        // 1 nW at 1.2 V: 5 % is 50 pW, above the 0.12 fW floor
        for (written_w, expected) in [(1.0499e-9, true), (1.0501e-9, false), (0.9501e-9, true), (0.9499e-9, false)] {
            let found = judge(written_w, 1e-9, 1.2);
            assert_eq!(found.pass, expected, "written {written_w:e} W against 1e-9 W: found {found:?}, expected pass {expected}");
            assert!((found.bound_w - 5e-11).abs() < 1e-24, "bound found {:e}, expected 5e-11", found.bound_w);
        }
    }

    #[test]
    fn floor_just_inside_and_past() {
        // 1 aW at 1.2 V: the floor of 0.12 fW is above 5 %
        for (written_w, expected) in [(0.1209e-15, true), (0.1211e-15, false)] {
            let found = judge(written_w, 1e-18, 1.2);
            assert_eq!(found.pass, expected, "written {written_w:e} W against 1e-18 W: found {found:?}, expected pass {expected}");
            assert!((found.bound_w - 0.12e-15).abs() < 1e-27, "bound found {:e}, expected 1.2e-16", found.bound_w);
        }
        let found = judge(0.0, 0.121e-15, 1.2);
        assert!(!found.pass, "written 0 W against 0.121 fW: found {found:?}, expected a fail");
        let found = judge(0.0, 0.119e-15, 1.2);
        assert!(found.pass, "written 0 W against 0.119 fW: found {found:?}, expected a pass");
        // sky130 nand4_1 all low at 25 C leaks 0.055 pW: a written zero fails
        assert!(!judge(0.0, 0.055e-12, 1.8).pass, "a written zero passed against 0.055 pW");
    }

    #[test]
    fn bound_takes_the_larger_term() {
        // floor larger, then relative term larger
        let found = judge(0.0, 1e-18, 1.8).bound_w;
        assert!((found - 0.18e-15).abs() < 1e-27, "found {found:e}, expected 1.8e-16");
        let found = judge(0.0, 1e-9, 0.5).bound_w;
        assert!((found - 50e-12).abs() < 1e-24, "found {found:e}, expected 50e-12");
    }

    #[test]
    fn error_is_relative_to_simulated() {
        let found = judge(1.1e-9, 1e-9, 1.2).error;
        assert!((found - 0.1).abs() < 1e-12, "found {found}, expected 0.1");
        let found = judge(1e-12, 0.0, 1.2);
        assert_eq!(found.error, f64::INFINITY, "found {found:?}, expected an infinite error");
        let found = judge(f64::NAN, 1e-9, 1.2);
        assert!(!found.pass, "a NaN written value passed: {found:?}");
    }

    #[test]
    fn summary_takes_the_largest_error_in_either_order() {
        let small = entry(0.01, true);
        let large = entry(0.04, true);
        for entries in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            let (found, pass) = summarise(&entries);
            assert_eq!(found, 0.04, "found {found}, expected 0.04");
            assert!(pass);
        }
        let (_, pass) = summarise(&[small, entry(0.06, false)]);
        assert!(!pass, "a failed entry left the summary passing");
        let (_, pass) = summarise(&[]);
        assert!(!pass, "an empty check passed");
    }

    // ---- written states ----

    #[test]
    fn every_state_once_in_any_order() {
        let found = when_case("good").unwrap();
        let expected = [10e-12, 20e-12, 30e-12, 40e-12];
        for (found, expected) in found.iter().zip(expected) {
            assert!((found - expected).abs() < 1e-24, "found {found:e} W, expected {expected:e} W");
        }
    }

    fn fails_with(cell: &str, words: &[&str]) {
        let err = when_case(cell).unwrap_err().to_string();
        for word in ["sg13g2_stdcell", "typ_1p20V_25C", cell].iter().chain(words) {
            assert!(err.contains(word), "error for {cell} lacks '{word}': {err}");
        }
    }

    #[test]
    fn missing_when_fails() {
        fails_with("no_when", &["no when", "group 3"]);
    }

    #[test]
    fn doubly_matched_state_fails() {
        fails_with("twice", &["state A&B", "written twice"]);
    }

    #[test]
    fn partial_when_matching_two_states_fails() {
        fails_with("partial", &["state A:", "matches 2 states"]);
    }

    #[test]
    fn unknown_pin_fails() {
        fails_with("unknown_pin", &["state A&C", "names C"]);
    }

    #[test]
    fn missing_state_fails() {
        fails_with("missing_state", &["state A&B", "not written"]);
    }

    #[test]
    fn garbled_when_fails() {
        fails_with("garbled_when", &["state A&|B"]);
    }

    // ---- three-state cells ----

    fn ebufn_2() -> (Kit, Cell) {
        let kit = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        let cell = kit_cell(&kit, "sky130_fd_sc_hd__ebufn_2");
        (kit, cell)
    }

    fn ebufn_case(cell: &str) -> Result<Vec<f64>> {
        let (kit, kit_cell) = ebufn_2();
        let library = read(&case("ebufn_cases.lib")).unwrap();
        let place = Place { cell, ..PLACE };
        let (states, _) = own_states(&kit, &kit_cell).unwrap();
        written_states(&place, library.cell(cell).unwrap(), library.units.leakage_power_w, &states)
    }

    #[test]
    fn three_state_states_come_from_the_subckt_order() {
        let (kit, cell) = ebufn_2();
        let found: Vec<String> = own_states(&kit, &cell).unwrap().0.iter().map(State::when).collect();
        assert_eq!(found, ["!A&!TE_B", "!A&TE_B&!Z", "!A&TE_B&Z", "A&!TE_B", "A&TE_B&!Z", "A&TE_B&Z"]);
    }

    #[test]
    fn written_three_state_groups_name_z_where_disabled() {
        let found = ebufn_case("good").unwrap();
        let expected = [10e-12, 1e-12, 2e-12, 20e-12, 3e-12, 4e-12];
        for (found, expected) in found.iter().zip(expected) {
            assert!((found - expected).abs() < 1e-24, "found {found:e} W, expected {expected:e} W");
        }
        let err = ebufn_case("open_when").unwrap_err().to_string();
        assert!(err.contains("state !A&TE_B: names only A, TE_B, so it matches 2 states"), "found: {err}");
        let err = ebufn_case("enabled_with_z").unwrap_err().to_string();
        assert!(err.contains("state !A&!TE_B&Z: matches no enumerated state"), "found: {err}");
    }

    #[test]
    fn disabled_three_state_states_weigh_half_at_half() {
        // made-up ebufn: enabled 10 and 20 pW, disabled 1, 2, 3 and 4 pW, weighed
        // 1/4 and 1/8 at 0.5: 0.25 (10 + 20) + 0.125 (1 + 2 + 3 + 4) = 8.75 pW,
        // where equal weights would give 40 / 6 = 6.667 pW
        let (kit, cell) = ebufn_2();
        let (states, _) = own_states(&kit, &cell).unwrap();
        let powers = [10e-12, 1e-12, 2e-12, 20e-12, 3e-12, 4e-12];
        let found = mean_at_half(&states, &powers);
        assert!((found - 8.75e-12).abs() < 1e-24, "found {found:e} W, expected 8.75e-12 W");
        let reversed_states: Vec<State> = states.iter().rev().cloned().collect();
        let reversed_powers: Vec<f64> = powers.iter().rev().copied().collect();
        let found = mean_at_half(&reversed_states, &reversed_powers);
        assert!((found - 8.75e-12).abs() < 1e-24, "found {found:e} W in the other order, expected 8.75e-12 W");

        // a mean written with equal weights misses the bound
        let simulated: Vec<StatePower> =
            states.iter().zip(powers).map(|(state, power_w)| StatePower { when: state.when(), power_w, levels: Vec::new() }).collect();
        let equal = mean_entry(&cell.name, &states, 40e-12 / 6.0, &simulated, 1.8);
        assert!(!equal.pass, "an equal-weight mean passed: {equal:?}");
        let weighted = mean_entry(&cell.name, &states, 8.75e-12, &simulated, 1.8);
        assert!(weighted.pass, "the weighted mean failed: {weighted:?}");
    }

    #[test]
    fn three_state_deck_holds_z_where_disabled_and_starts_it_where_enabled() {
        let (kit, cell) = ebufn_2();
        let corner = kit.corner("tt_025C_1v80").unwrap();
        let (states, _) = own_states(&kit, &cell).unwrap();
        let deck = render(&kit, corner, &cell, &states).unwrap();
        let lines: Vec<&str> = deck.text.lines().collect();
        for (index, state) in states.iter().enumerate() {
            let held = lines.iter().find(|line| line.starts_with(&format!("v{index}_z ")));
            let nodeset = lines.iter().find(|line| line.starts_with(&format!(".nodeset v(s{index}_z)=")));
            match (state.value("Z"), state.value("A")) {
                (Some(z), _) => {
                    let volts = if z { "1.8" } else { "0" };
                    assert_eq!(held.map(|line| line.split_whitespace().last().unwrap()), Some(volts), "state {}", state.when());
                    assert!(nodeset.is_none(), "held state {} has a nodeset", state.when());
                }
                (None, Some(a)) => {
                    let expected = format!(".nodeset v(s{index}_z)={}", if a { "1.8" } else { "0" });
                    assert!(held.is_none(), "enabled state {} holds Z", state.when());
                    assert_eq!(nodeset.copied(), Some(expected.as_str()), "state {}", state.when());
                }
                (None, None) => panic!("state {} names no A", state.when()),
            }
        }
        assert_eq!(deck.sources.iter().map(Vec::len).sum::<usize>(), 2 * 6 + 4 * 7, "sources of 2 enabled and 4 held states");
    }

    #[test]
    fn combinational_instances_start_at_their_nets_levels() {
        let kit = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        let corner = kit.corner("ss_n40C_1v60").unwrap();
        let cell = kit_cell(&kit, "sky130_fd_sc_hd__nand4_1");
        let state = |levels: [bool; 4]| State { literals: pins(&["A", "B", "C", "D"]).into_iter().zip(levels).collect() };
        let states = [state([false; 4]), state([true, true, true, false]), state([false, false, false, true])];
        let deck = render(&kit, corner, &cell, &states).unwrap();
        let nodesets: Vec<&str> = deck.text.lines().filter(|line| line.starts_with(".nodeset")).collect();
        assert_eq!(
            nodesets,
            [
                ".nodeset v(s0_y)=1.6",
                ".nodeset v(s1_y)=1.6 v(x1.a_109_47#)=1.6 v(x1.a_193_47#)=1.6 v(x1.a_277_47#)=1.6",
                ".nodeset v(s2_y)=1.6 v(x2.a_109_47#)=0",
            ]
        );
    }

    /// Made-up simulated figures of an inverter's two states, 40 and 80 pW.
    fn inverter_of_40_and_80_pw() -> ([StatePower; 2], Vec<State>) {
        let simulated = [
            StatePower { when: "!A".to_string(), power_w: 40e-12, levels: Vec::new() },
            StatePower { when: "A".to_string(), power_w: 80e-12, levels: Vec::new() },
        ];
        (simulated, combinational(&pins(&["A"]), SAMPLE_SEED))
    }

    #[test]
    fn nw_values_under_uw_unit_fail() {
        let (simulated, states) = inverter_of_40_and_80_pw();
        let judged = |name: &str| {
            let library = read(&case(name)).unwrap();
            let cell = library.cell("sg13g2_inv_1").unwrap();
            let place = Place { cell: "sg13g2_inv_1", ..PLACE };
            let written = written_states(&place, cell, library.units.leakage_power_w, &states).unwrap();
            summarise(&entries("sg13g2_inv_1", &states, &written, &simulated, 1.2))
        };

        let (error, pass) = judged("inv_1_nw_under_uw.lib");
        assert!(!pass, "nW values under a uW unit passed with error {error}");
        assert!((error - 999.0).abs() < 1e-6, "error found {error}, expected 999");

        let (error, pass) = judged("inv_1_nw.lib");
        assert!(pass && error < 1e-9, "the same values under a nW unit: found pass {pass} error {error}, expected a pass at 0");
    }

    // ---- run ----

    #[test]
    fn missing_library_fails() {
        let gone = case("no_such.lib");
        let err = run(&root(), scratch().path(), "sg13g2_stdcell", "typ_1p20V_25C", &pins(&["inv_1"]), Some(&gone)).unwrap_err().to_string();
        for word in ["sg13g2_stdcell", "typ_1p20V_25C", "no_such.lib"] {
            assert!(err.contains(word), "error lacks '{word}': {err}");
        }
    }

    #[test]
    fn missing_cell_fails() {
        let lib = case("inv_1_nw.lib");
        let err = run(&root(), scratch().path(), "sg13g2_stdcell", "typ_1p20V_25C", &pins(&["nand2_1"]), Some(&lib)).unwrap_err().to_string();
        for word in ["sg13g2_stdcell", "typ_1p20V_25C", "sg13g2_nand2_1", "has no such cell"] {
            assert!(err.contains(word), "error lacks '{word}': {err}");
        }
    }

    #[test]
    fn nokit_fails() {
        let lib = case("inv_1_nw.lib");
        let err = run(&root(), scratch().path(), "nokit", "typ_1p20V_25C", &[], Some(&lib)).unwrap_err().to_string();
        assert!(err.contains("unknown kit 'nokit'"), "found: {err}");
    }

    #[test]
    fn stored_entry_with_wrong_states_misses() {
        let whens = pins(&["!A", "A"]);
        let stored = |states: &[(&str, f64)]| Stored {
            kit: "sg13g2_stdcell".to_string(),
            corner: "typ_1p20V_25C".to_string(),
            cell: "sg13g2_inv_1".to_string(),
            states: states.iter().map(|(when, power_w)| StatePower { when: when.to_string(), power_w: *power_w, levels: Vec::new() }).collect(),
        };
        let deck = Deck { text: String::new(), sources: vec![Vec::new(); 2], held: vec![Vec::new(); 2] };
        assert!(complete(&stored(&[("!A", 1e-11), ("A", 2e-11)]), &whens, &deck));
        assert!(!complete(&stored(&[("!A", 1e-11)]), &whens, &deck), "one state of two was a hit");
        assert!(!complete(&stored(&[("!A", 1e-11), ("A", 2e-11), ("A", 2e-11)]), &whens, &deck), "three states of two was a hit");
        assert!(!complete(&stored(&[("A", 2e-11), ("!A", 1e-11)]), &whens, &deck), "states out of order was a hit");
        assert!(!complete(&stored(&[("!A", 1e-11), ("A", f64::NAN)]), &whens, &deck), "a NaN state was a hit");

        // an entry without the levels that the deck reads back is a miss
        let held = Held { vector: "v(x1.q)".to_string(), node: "q".to_string(), high: true };
        let reading = Deck { held: vec![Vec::new(), vec![held]], ..deck };
        assert!(!complete(&stored(&[("!A", 1e-11), ("A", 2e-11)]), &whens, &reading), "an entry without levels was a hit");
    }

    #[test]
    fn held_level_just_inside_and_past_its_rail() {
        // 10 % of 1.2 V is 0.12 V from either rail
        for (volts, high, expected) in [
            (1.0801, true, true),
            (1.0799, true, false),
            (0.1199, false, true),
            (0.1201, false, false),
            (0.0, true, false),
            (1.2, false, false),
            (f64::NAN, true, false),
        ] {
            assert_eq!(judge_held(volts, high, 1.2), expected, "{volts} V against the {} rail", if high { "high" } else { "low" });
        }
    }

    #[test]
    fn held_levels_parsed_and_judged() {
        let held = |vector: &str, node: &str, high: bool| Held { vector: vector.to_string(), node: node.to_string(), high };
        let deck = Deck {
            text: String::new(),
            sources: vec![Vec::new(); 2],
            held: vec![
                vec![held("v(x0.qint)", "qint", false), held("v(x0.qint_b)", "qint_b", true)],
                vec![held("v(x1.qint)", "qint", true), held("v(x1.qint_b)", "qint_b", false)],
            ],
        };
        // the latch of state 1 fell back to the other value
        let output = "v(x0.qint) = 1.0e-05\nv(x0.qint_b) = 1.19\nv(X1.QINT) = 2.0e-05\nv(x1.qint_b) = 1.2\n";
        let levels = parse_levels(output, &deck).unwrap();
        assert_eq!(levels, [vec![1.0e-5, 1.19], vec![2.0e-5, 1.2]]);
        let simulated: Vec<StatePower> = ["!Q", "Q"]
            .iter()
            .zip(levels)
            .map(|(when, levels)| StatePower { when: when.to_string(), power_w: 1e-9, levels })
            .collect();
        let entries = held_entries("sg13g2_dlhq_1", &deck, &simulated, 1.2);
        let verdicts: Vec<bool> = entries.iter().map(|entry| entry.pass).collect();
        assert_eq!(verdicts, [true, true, false, false], "entries {entries:?}");

        // missing, garbled, doubled and foreign levels fail
        let cases = [
            ("v(x0.qint) = 0\nv(x0.qint_b) = 1.2\nv(x1.qint) = 1.2\n", "no level for v(x1.qint_b)"),
            ("v(x0.qint) = 0\nv(x0.qint_b) = 1.2x\nv(x1.qint) = 1.2\nv(x1.qint_b) = 0\n", "unparsed line"),
            ("v(x0.qint) = 0\nv(x0.qint) = 0\nv(x0.qint_b) = 1.2\nv(x1.qint) = 1.2\nv(x1.qint_b) = 0\n", "printed twice"),
            ("v(x0.qint) = 0\nv(x0.qint_b) = 1.2\nv(x1.qint) = 1.2\nv(x1.qint_b) = 0\nv(x2.qint) = 0\n", "does not read back"),
        ];
        for (output, expected) in cases {
            let err = parse_levels(output, &deck).unwrap_err().to_string();
            assert!(err.contains(expected), "found '{err}', expected '{expected}'");
        }

        // a level missing from a cached entry fails its node
        let short = vec![StatePower { when: "!Q".to_string(), power_w: 1e-9, levels: vec![0.0] }];
        let entries = held_entries("sg13g2_dlhq_1", &deck, &short, 1.2);
        assert!(!entries[1].pass, "a missing level passed: {entries:?}");
    }

    // ---- deck ----

    fn kit_cell(kit: &Kit, name: &str) -> Cell {
        read(&kit.liberty).unwrap().cell(name).unwrap().clone()
    }

    fn nand2_deck() -> Deck {
        let kit = Kit::load(&root(), "sg13g2_stdcell").unwrap();
        let corner = kit.corner("typ_1p20V_25C").unwrap();
        let states = combinational(&pins(&["A", "B"]), SAMPLE_SEED);
        render(&kit, corner, &kit_cell(&kit, "sg13g2_nand2_1"), &states).unwrap()
    }

    #[test]
    fn own_pin_list_comes_from_the_subckt_ports() {
        let kit = Kit::load(&root(), "sg13g2_stdcell").unwrap();
        let found = input_ports(&kit, &kit_cell(&kit, "sg13g2_nand4_1")).unwrap();
        assert_eq!(found, ["A", "B", "C", "D"], "found {found:?}");

        // a port that the Liberty does not name as an input or output fails
        let mut cell = kit_cell(&kit, "sg13g2_nand4_1");
        cell.pins.retain(|pin| pin.name != "C");
        let err = input_ports(&kit, &cell).unwrap_err().to_string();
        assert!(err.contains("port C"), "found: {err}");
    }

    #[test]
    fn deck_with_an_undriven_port_fails() {
        let kit = Kit::load(&root(), "sg13g2_stdcell").unwrap();
        let corner = kit.corner("typ_1p20V_25C").unwrap();
        let cell = kit_cell(&kit, "sg13g2_nand4_1");

        // a pin list that misses D
        let states = combinational(&pins(&["A", "B", "C"]), SAMPLE_SEED);
        let err = render(&kit, corner, &cell, &states).unwrap_err().to_string();
        assert!(err.contains("port D") && err.contains("neither a supply, a driven input nor an output"), "found: {err}");
    }

    #[test]
    fn nand2_deck_holds_four_instances_with_own_sources() {
        let deck = nand2_deck();
        let lines: Vec<&str> = deck.text.lines().collect();
        assert_eq!(lines[0], "foldleak oracle sg13g2_stdcell typ_1p20V_25C sg13g2_nand2_1");
        assert!(deck.text.contains("\n.temp 25\n"), "no .temp 25 in\n{}", deck.text);
        let options = "\n.options gmin=1e-18 abstol=1e-16 vntol=1e-9 itl1=1000\n";
        assert!(deck.text.contains(options), "no '{}' in\n{}", options.trim(), deck.text);
        assert!(deck.text.contains("/cornerMOSlv.lib mos_tt\n"), "no model section in\n{}", deck.text);
        assert!(deck.text.contains(".include /") && deck.text.contains("/sg13g2_stdcell.spice\n"), "no netlist in\n{}", deck.text);

        // ports Y A B VDD VSS; states in counting order
        let expected = [
            "x0  s0_y s0_a s0_b s0_vdd s0_vss  sg13g2_nand2_1",
            "x1  s1_y s1_a s1_b s1_vdd s1_vss  sg13g2_nand2_1",
            "x2  s2_y s2_a s2_b s2_vdd s2_vss  sg13g2_nand2_1",
            "x3  s3_y s3_a s3_b s3_vdd s3_vss  sg13g2_nand2_1",
        ];
        let instances: Vec<&str> = lines.iter().copied().filter(|l| l.starts_with('x')).collect();
        assert_eq!(instances, expected);

        let levels = [("0", "0"), ("0", "1.2"), ("1.2", "0"), ("1.2", "1.2")];
        for (index, (a, b)) in levels.iter().enumerate() {
            for (pin, volts) in [("vdd", "1.2"), ("vss", "0"), ("a", a), ("b", b)] {
                let words = [format!("v{index}_{pin}"), format!("s{index}_{pin}"), "0".to_string(), volts.to_string()];
                let found = lines.iter().any(|l| l.split_whitespace().eq(words.iter().map(String::as_str)));
                assert!(found, "no source line {words:?} in\n{}", deck.text);
                assert!(deck.text.contains(&format!("\nprint v{index}_{pin}#branch\n")), "no print of v{index}_{pin}");
            }
        }
        let sources = lines.iter().filter(|l| l.starts_with('v')).count();
        assert_eq!(sources, 16, "source lines found {sources}, expected 16");
        assert_eq!(deck.sources.len(), 4, "source groups found {}, expected 4", deck.sources.len());
        assert!(!deck.text.contains('{'), "unfilled field in\n{}", deck.text);
    }

    // ---- storage ----

    #[test]
    fn own_storage_states_of_the_latch_and_the_flip_flop() {
        let kit = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        let (states, storage) = own_states(&kit, &kit_cell(&kit, "sky130_fd_sc_hd__dlxtp_1")).unwrap();
        let found: Vec<String> = states.iter().map(State::when).collect();
        assert_eq!(found, ["!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE", "D&!GATE&!Q", "D&!GATE&Q", "D&GATE"], "found {found:?}");
        let storage = storage.unwrap();
        assert_eq!(storage.carrier, "Q");
        assert!(storage.master.is_empty() && storage.clock.is_none());

        let (states, storage) = states_of(&kit, "sky130_fd_sc_hd__sdfxtp_1");
        assert_eq!(states.len(), 32, "sdfxtp_1 states found {}, expected 32", states.len());
        assert_eq!(storage.unwrap().master.len(), 2);

        let kit = Kit::load(&root(), "sg13g2_stdcell").unwrap();
        let (states, _) = own_states(&kit, &kit_cell(&kit, "sg13g2_dlhq_1")).unwrap();
        assert_eq!(states.len(), 6, "dlhq_1 states found {}, expected 6", states.len());
    }

    #[test]
    fn own_reset_states_hold_q_low_once() {
        let kit = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        let (states, stored) = own_enumeration(&kit, &kit_cell(&kit, "sky130_fd_sc_hd__dfrtp_1")).unwrap();
        let found: Vec<String> = states.iter().map(State::when).collect();
        assert_eq!(found.len(), 12, "found {found:?}");
        assert_eq!(&found[..3], ["!CLK&!D&!RESET_B&!Q", "!CLK&!D&RESET_B&!Q", "!CLK&!D&RESET_B&Q"], "found {found:?}");
        assert_eq!(found.iter().filter(|when| when.contains("!RESET_B")).count(), 4, "found {found:?}");
        assert!(found.iter().filter(|when| when.contains("!RESET_B")).all(|when| when.ends_with("&!Q")), "found {found:?}");
        assert_eq!(stored.map(|(carrier, _)| carrier), Some("Q".to_string()));

        // clear and preset both active store H, and a released latch with its gate high names no Q
        let (states, _) = own_enumeration(&kit, &kit_cell(&kit, "sky130_fd_sc_hd__dfbbp_1")).unwrap();
        let both: Vec<String> = states.iter().map(State::when).filter(|when| when.contains("!RESET_B&!SET_B")).collect();
        assert_eq!(both.len(), 4, "found {both:?}");
        assert!(both.iter().all(|when| when.ends_with("&Q")), "found {both:?}");
        let (states, _) = own_enumeration(&kit, &kit_cell(&kit, "sky130_fd_sc_hd__dlrtp_1")).unwrap();
        let found: Vec<String> = states.iter().map(State::when).collect();
        assert!(found.contains(&"D&GATE&RESET_B".to_string()) && found.contains(&"D&GATE&!RESET_B&!Q".to_string()), "found {found:?}");
    }

    #[test]
    fn reset_states_set_the_master_only_while_the_clock_holds() {
        let kit = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        let corner = kit.corner("tt_025C_1v80").unwrap();
        let cell = kit_cell(&kit, "sky130_fd_sc_hd__dfrtp_1");
        let (states, storage) = states_of(&kit, "sky130_fd_sc_hd__dfrtp_1");
        let deck = render_stored(&kit, corner, &cell, &states, storage.as_ref()).unwrap();
        let nodeset = |when: &str| -> String {
            let index = states.iter().position(|s| s.when() == when).unwrap_or_else(|| panic!("no state {when}"));
            let prefix = format!(".nodeset v(x{index}.");
            deck.text.lines().find(|l| l.starts_with(&prefix)).unwrap_or_else(|| panic!("no nodeset for {when}")).to_string()
        };
        let high = nodeset("CLK&D&!RESET_B&!Q");
        assert!(high.contains(".a_1108_47#)=0") && high.contains(".a_1283_21#)=1.8"), "found {high}");
        assert!(high.contains(".a_761_289#)=0") && high.contains(".a_543_47#)=1.8"), "found {high}");
        let low = nodeset("!CLK&D&!RESET_B&!Q");
        assert!(low.contains(".a_1108_47#)=0") && !low.contains("a_761_289#"), "found {low}");
        assert_eq!(deck.held.iter().filter(|held| held.len() == 3).count(), 12, "every state reads node, complement and Q back");
    }

    #[test]
    fn own_enumeration_refuses_unset_values_and_garbled_clears() {
        let kit = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        let cell = kit_cell(&kit, "sky130_fd_sc_hd__dfbbp_1");
        let with = |name: &str, value: &str| {
            let mut cell = cell.clone();
            let attribute = cell.storage[0].attributes.iter_mut().find(|(key, _)| key == name).unwrap();
            attribute.1 = value.to_string();
            cell
        };
        let cases = [
            ("clear_preset_var1", "N", "clear_preset_var1 N (no change)"),
            ("clear_preset_var1", "T", "clear_preset_var1 T (toggle)"),
            ("clear_preset_var1", "X", "clear_preset_var1 X (unknown)"),
            ("clear_preset_var1", "W", "clear_preset_var1 W is not a Liberty value"),
            ("clear_preset_var2", "H", "clear_preset_var2 H leaves Q_N"),
            ("clear", "!(RESET_B", "ff clear"),
            ("preset", "!SET_B&", "ff preset"),
            ("clear", "!RESET", "RESET"),
        ];
        for (name, value, expected) in cases {
            let err = own_enumeration(&kit, &with(name, value)).unwrap_err().to_string();
            assert!(err.contains("sky130_fd_sc_hd__dfbbp_1: ") && err.contains(expected), "{name} {value}: found '{err}', expected '{expected}'");
        }
        own_enumeration(&kit, &with("clear_preset_var1", "H")).expect("the kit's own value");

        // a clear without a preset leaves clear_preset_var1 nothing to say
        let mut lone = cell.clone();
        lone.storage[0].attributes.retain(|(key, _)| key != "preset");
        let err = own_enumeration(&kit, &lone).unwrap_err().to_string();
        assert!(err.contains("without clear and preset"), "found '{err}'");
        lone.storage[0].attributes.retain(|(key, _)| !key.starts_with("clear_preset"));
        // SET_B stays an input: 8 cleared states and 16 released ones
        let count = own_enumeration(&kit, &lone).unwrap().0.len();
        assert_eq!(count, 24, "a flip-flop with a clear alone: found {count} states, expected 24");
    }

    fn states_of(kit: &Kit, cell: &str) -> (Vec<State>, Option<Storage>) {
        own_states(kit, &kit_cell(kit, cell)).unwrap()
    }

    #[test]
    fn storage_deck_drives_no_output_and_sets_the_master_at_what_it_holds_or_follows() {
        let kit = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        let corner = kit.corner("tt_025C_1v80").unwrap();
        let cell = kit_cell(&kit, "sky130_fd_sc_hd__sdfxtp_1");
        let (states, storage) = states_of(&kit, "sky130_fd_sc_hd__sdfxtp_1");
        let deck = render_stored(&kit, corner, &cell, &states, storage.as_ref()).unwrap();
        assert!(deck.sources.iter().flatten().all(|s| !s.name.ends_with("_q")), "an output is driven");

        let nodeset = |when: &str| -> String {
            let index = states.iter().position(|s| s.when() == when).unwrap();
            let prefix = format!(".nodeset v(x{index}.");
            deck.text.lines().find(|l| l.starts_with(&prefix)).unwrap_or_else(|| panic!("no nodeset for {when}")).to_string()
        };
        // clock low: the slave at Q high, the open master at its next state, D low
        let low = nodeset("!CLK&!D&!SCD&!SCE&Q");
        assert!(low.contains(".a_1349_413#)=1.8") && low.contains(".a_1520_315#)=0"), "found {low}");
        assert!(low.contains(".a_1092_183#)=0") && low.contains(".a_933_413#)=1.8"), "the master is not at D low: {low}");
        // the scan input is the next state while SCE is high, in both orders of D and SCD
        let scan = nodeset("!CLK&!D&SCD&SCE&!Q");
        assert!(scan.contains(".a_1092_183#)=1.8") && scan.contains(".a_1349_413#)=0"), "the master is not at SCD high: {scan}");
        let scan = nodeset("!CLK&D&!SCD&SCE&Q");
        assert!(scan.contains(".a_1092_183#)=0") && scan.contains(".a_1349_413#)=1.8"), "the master is not at SCD low: {scan}");
        // clock high: the master as well, at Q low
        let high = nodeset("CLK&!D&!SCD&!SCE&!Q");
        assert!(high.contains(".a_1092_183#)=0") && high.contains(".a_933_413#)=1.8"), "found {high}");

        // a transparent latch state holds no stored value to set
        let latch = kit_cell(&kit, "sky130_fd_sc_hd__dlxtp_1");
        let (states, storage) = states_of(&kit, "sky130_fd_sc_hd__dlxtp_1");
        let deck = render_stored(&kit, corner, &latch, &states, storage.as_ref()).unwrap();
        assert_eq!(deck.text.lines().filter(|l| l.starts_with(".nodeset")).count(), 4, "in\n{}", deck.text);
    }

    #[test]
    fn storage_cell_without_an_entry_sets_the_found_nodes() {
        let kit = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        let (states, storage) = states_of(&kit, "sky130_fd_sc_hd__dfxtp_1");
        assert_eq!(states.len(), 8, "dfxtp_1 states found {}, expected 8", states.len());
        let storage = storage.unwrap();
        let pairs = |nodes: &[(String, bool)]| nodes.iter().map(|(net, at_q)| format!("{net}={at_q}")).collect::<Vec<_>>();
        assert_eq!(pairs(&storage.nodes), ["a_891_413#=true", "a_1059_315#=false"], "found {:?}", storage.nodes);
        assert_eq!(pairs(&storage.master), ["a_634_159#=true", "a_466_413#=false"], "found {:?}", storage.master);
    }

    #[test]
    fn storage_when_strings_are_matched_with_and_without_q() {
        let kit = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        let (states, _) = states_of(&kit, "sky130_fd_sc_hd__dlxtp_1");
        let library = |whens: &[&str]| {
            let groups: String = whens
                .iter()
                .enumerate()
                .map(|(i, when)| format!("    leakage_power () {{ when : \"{when}\"; value : {}; }}\n", i + 1))
                .collect();
            let text = format!("library (t) {{\n  leakage_power_unit : \"1pW\";\n  capacitive_load_unit (1, pf);\n  cell (l) {{\n{groups}  }}\n}}\n");
            crate::liberty::read::parse(&text).unwrap().cells[0].clone()
        };
        let place = Place { cell: "l", ..PLACE };
        let ours = ["!Q&!D&!GATE", "!D&!GATE&Q", "!D&GATE", "D&!GATE&!Q", "D&!GATE&Q", "GATE&D"];
        let found = written_states(&place, &library(&ours), 1e-12, &states).unwrap();
        assert_eq!(found.len(), 6);
        assert!((found[2] - 3e-12).abs() < 1e-24, "!D&GATE found {:e} W", found[2]);

        // two strings of one state
        let mut twice = ours;
        twice[0] = "!D&!GATE&!Q";
        twice[1] = "!Q&!D&!GATE";
        let err = written_states(&place, &library(&twice), 1e-12, &states).unwrap_err().to_string();
        assert!(err.contains("written twice"), "found: {err}");

        // a transparent state with Q against D, and a latch state without Q
        for (bad, expected) in [("D&GATE&!Q", "matches no enumerated state"), ("D&!GATE", "so it matches 2 states")] {
            let mut whens = ours;
            whens[5] = bad;
            let err = written_states(&place, &library(&whens), 1e-12, &states).unwrap_err().to_string();
            assert!(err.contains(expected), "{bad}: found {err}");
        }
    }

    // ---- batch output ----

    fn two_sources() -> Deck {
        Deck {
            text: String::new(),
            sources: vec![vec![
                Source { name: "v0_vdd".to_string(), node: "s0_vdd".to_string(), volts: 1.2, input: false },
                Source { name: "v0_a".to_string(), node: "s0_a".to_string(), volts: 1.2, input: true },
            ]],
            held: vec![Vec::new()],
        }
    }

    const TEMP_LINE: &str = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n";

    #[test]
    fn power_is_minus_v_times_i() {
        let output = format!("{TEMP_LINE}v0_vdd#branch = -3.0e-11\nv0_a#branch = -1.0e-11\n");
        let found = parse_output(&output, &two_sources(), 25.0).unwrap();
        assert!((found[0] - 4.8e-11).abs() < 1e-24, "found {:e} W, expected 4.8e-11 W", found[0]);
    }

    #[test]
    fn missing_or_garbled_current_fails() {
        let cases = [
            (format!("{TEMP_LINE}v0_vdd#branch = -3.0e-11\n"), "no current for v0_a"),
            (format!("{TEMP_LINE}v0_vdd#branch = -3.0e-11\nv0_a#branch = -1.0e-1x\n"), "unparsed line"),
            (format!("{TEMP_LINE}v0_vdd#branch = -3.0e-11\nv0_a#branch = nan\n"), "unparsed line"),
            (format!("{TEMP_LINE}v0_vdd#branch = -3.0e-11\nv0_a#branch = 1e-11\nv0_a#branch = 1e-11\n"), "printed twice"),
            (format!("{TEMP_LINE}v0_vdd#branch = 1\nv0_a#branch = 1\nv9_a#branch = 1\n"), "does not hold"),
            ("v0_vdd#branch = 1\nv0_a#branch = 1\n".to_string(), "no 'Doing analysis"),
            (format!("{}v0_vdd#branch = 1\nv0_a#branch = 1\n", TEMP_LINE.replace("25.0", "125.0")), "solved at 125"),
        ];
        for (output, expected) in cases {
            let err = parse_output(&output, &two_sources(), 25.0).unwrap_err().to_string();
            assert!(err.contains(expected), "found '{err}', expected '{expected}' for\n{output}");
        }
    }

    #[test]
    fn trouble_line_fails() {
        let err = check_lines("Circuit: x\n", "Error: unknown subckt: x0 s0_a sg13g2_nand9_1\n").unwrap_err();
        assert!(err.contains("sg13g2_nand9_1") && err.contains("stderr"), "found '{err}'");
        let err = check_lines("Circuit: x\nWarning: Dynamic gmin stepping completed\n", "").unwrap_err();
        assert!(err.contains("gmin"), "found '{err}'");

        // the pseudo-transient operating point alone, with no stepping line before it
        let err = check_lines("Circuit: x\nTransient op finished successfully\n", "").unwrap_err();
        assert!(err.contains("pseudo-transient"), "found '{err}'");
        assert!(check_lines("Circuit: x\nNo. of Data Rows : 1\n", "").is_ok());
    }

    // ---- ngspice ----

    #[test]
    fn inv_1_batch_run() {
        let kit = Kit::load(&root(), "sg13g2_stdcell").unwrap();
        let corner = kit.corner("typ_1p20V_25C").unwrap();
        kit.apply_env();
        let states = combinational(&pins(&["A"]), SAMPLE_SEED);
        let deck = render(&kit, corner, &kit_cell(&kit, "sg13g2_inv_1"), &states).unwrap();
        let folder = scratch();
        let program = program_on_path("ngspice").unwrap();
        let currents = simulate(&kit, corner, "sg13g2_inv_1", &deck, &program, folder.path()).unwrap();
        let powers: Vec<f64> = deck.sources.iter().zip(&currents).map(|(s, c)| delivered_power(s, c)).collect();

        assert_eq!(powers.len(), 2, "states found {}, expected 2", powers.len());
        let (low, high) = (powers[0], powers[1]);
        eprintln!("sg13g2_inv_1 typ_1p20V_25C: !A {low:e} W, A {high:e} W");
        assert!(low > 0.0 && high > 0.0, "state power found !A {low:e} W and A {high:e} W, expected both positive");
        assert!(high > low, "found A {high:e} W against !A {low:e} W, expected A high to draw more");
    }

    #[test]
    fn power_without_the_input_terms_fails_where_an_input_carries_current() {
        // sg13g2's PSP models carry gate current, so a state with inputs high draws
        // part of its leakage through the input sources
        let kit = Kit::load(&root(), "sg13g2_stdcell").unwrap();
        let corner = kit.corner("typ_1p20V_25C").unwrap();
        kit.apply_env();
        let cell = kit_cell(&kit, "sg13g2_nand4_1");
        let states = combinational(&input_ports(&kit, &cell).unwrap(), SAMPLE_SEED);
        let deck = render(&kit, corner, &cell, &states).unwrap();
        let folder = scratch();
        let program = program_on_path("ngspice").unwrap();
        let currents = simulate(&kit, corner, &cell.name, &deck, &program, folder.path()).unwrap();

        let mut caught = Vec::new();
        for ((state, sources), currents) in states.iter().zip(&deck.sources).zip(&currents) {
            let whole = delivered_power(sources, currents);
            let supplies: Vec<(Source, f64)> =
                sources.iter().cloned().zip(currents.iter().copied()).filter(|(s, _)| !s.input).collect();
            let (kept, kept_currents): (Vec<Source>, Vec<f64>) = supplies.into_iter().unzip();
            let without_inputs = delivered_power(&kept, &kept_currents);
            let judged = judge(without_inputs, whole, corner.vdd);
            eprintln!("{} {}: all sources {whole:.6e} W, supplies only {without_inputs:.6e} W, error {:.2} %", cell.name, state.when(), judged.error * 100.0);
            if !judged.pass {
                caught.push(state.when());
            }
        }
        assert!(!caught.is_empty(), "no state of sg13g2_nand4_1 at typ_1p20V_25C caught a sum without input terms");
        assert!(caught.contains(&"A&B&C&D".to_string()), "all inputs high not caught; caught {caught:?}");
    }

    #[test]
    fn mean_at_half_by_hand() {
        // two-input cell: plain mean of 10, 20, 30 and 40 pW is 25 pW
        let states = combinational(&pins(&["A", "B"]), SAMPLE_SEED);
        let found = mean_at_half(&states, &[10e-12, 20e-12, 30e-12, 40e-12]);
        assert!((found - 25e-12).abs() < 1e-24, "found {found:e} W, expected 2.5e-11 W");
        let reversed = mean_at_half(&states, &[40e-12, 30e-12, 20e-12, 10e-12]);
        assert!((reversed - 25e-12).abs() < 1e-24, "found {reversed:e} W in the other order, expected 2.5e-11 W");
        assert!(mean_at_half(&states, &[10e-12]).is_nan(), "a short list gave a mean");
    }

    #[test]
    fn written_mean_off_by_6_percent_fails() {
        // their mean is 60 pW
        let (simulated, states) = inverter_of_40_and_80_pw();
        let judged = |name: &str| {
            let library = read(&case(name)).unwrap();
            let cell = library.cell("sg13g2_inv_1").unwrap();
            let place = Place { cell: "sg13g2_inv_1", ..PLACE };
            let written = written_mean(&place, cell, library.units.leakage_power_w).unwrap();
            mean_entry("sg13g2_inv_1", &states, written, &simulated, 1.2)
        };
        let off = judged("inv_1_mean_off.lib");
        assert!(!off.pass, "a mean 6 % off passed: {off:?}");
        assert!((off.error - 0.06).abs() < 1e-9, "error found {}, expected 0.06", off.error);
        let good = judged("inv_1_nw.lib");
        assert!(good.pass && good.error < 1e-9, "the right mean: {good:?}");

        // just inside the bound
        let inside = mean_entry("sg13g2_inv_1", &states, 62.9e-12, &simulated, 1.2);
        assert!(inside.pass, "a mean 4.8 % off failed: {inside:?}");

        // a cell without cell_leakage_power fails
        let library = read(&case("when_cases.lib")).unwrap();
        let place = Place { cell: "good", ..PLACE };
        let err = written_mean(&place, library.cell("good").unwrap(), 1e-12).unwrap_err().to_string();
        assert!(err.contains("cell_leakage_power") && err.contains("not written"), "found: {err}");
    }

    #[test]
    fn nw_under_uw_library_fails_the_run() {
        let lib = case("inv_1_nw_under_uw.lib");
        let build = scratch();
        let report = run(&root(), build.path(), "sg13g2_stdcell", "typ_1p20V_25C", &pins(&["inv_1"]), Some(&lib)).unwrap();
        assert!(!report.pass, "the run passed with largest error {}", report.max_error);
        assert_eq!(report.entries.len(), 3, "entries found {}, expected 2 states and the mean", report.entries.len());
        assert!(report.max_error > 900.0, "largest error found {}, expected above 900", report.max_error);

        let path = report_path(build.path(), "sg13g2_stdcell", "typ_1p20V_25C", Some(&lib));
        assert!(path.ends_with("reports/oracle_sg13g2_stdcell_typ_1p20V_25C__inv_1_nw_under_uw.txt"), "report path {}", path.display());
        write_report(&report, &path).unwrap();
        let text = fs::read_to_string(&path).unwrap();
        for word in ["sg13g2_stdcell", "typ_1p20V_25C", "inv_1_nw_under_uw.lib", "ngspice-", "FAIL"] {
            assert!(text.contains(word), "report lacks '{word}':\n{text}");
        }
    }
}
