// ---------------------------------------------------------------------------
// worker/storage.rs : latch and flip-flop states, sequences and checks
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use crate::error::{Error, Result};
use crate::kit::kit::{Kit, StorageNodes};
use crate::liberty::read::Cell as KitCell;
use crate::logic::{parse, Expr, State};
use crate::worker::results::resolve_agrees;

// ===========================================================================
// Transient settings
// ===========================================================================

/// Integration method of every storage transient.
pub const METHOD: &str = "option method=gear";

/// Time each step of a sequence is held before the next move.
pub const STEP_S: f64 = 5e-9;
/// Length of one move of the inputs.
pub const EDGE_S: f64 = 100e-12;
/// First timestep of the transient, which is then free to grow to the end. At
/// 10 ps the first steps shrank to 50 fs in sky130 dlxtp_1's state !D&!GATE&!Q,
/// where the input's branch current could not meet abstol=1e-18 A, and the run
/// stopped on a timestep too small.
pub const TSTEP_S: f64 = 100e-12;

/// Largest timestep. ngspice drops a breakpoint that lies within 1e-10 times the
/// largest step of the current time, so a step free to grow to a 10 s hold
/// stepped over the 100 ps moves and flipped stored values. At 0.1 s only
/// breakpoints within 10 ps are dropped, a tenth of a move.
pub const TMAX_S: f64 = 0.1;

/// The end of the hold must lie this many times past the point where the power settled.
pub const SETTLE_MARGIN: f64 = 10.0;

/// A storage node must read back within this share of the supply from the rail its state names.
pub const READBACK_SHARE: f64 = 0.1;

/// Widest input list whose every combination is enumerated.
pub const MAX_INPUTS: usize = 10;

/// Input levels of one step, by pin.
pub type Levels = BTreeMap<String, bool>;

// ===========================================================================
// Logic of the ff or latch group
// ===========================================================================

#[derive(Debug, Clone, PartialEq)]
pub enum Group {
    Latch { enable: Expr, data_in: Expr },
    Flop { clocked_on: Expr, next_state: Expr },
}

/// The storage logic of one cell, read from its kit Liberty group.
#[derive(Debug, Clone, PartialEq)]
pub struct Logic {
    pub cell: String,
    pub group: Group,
    /// Output pin whose function is the group's variable (Q).
    pub carrier: String,
    pub inputs: Vec<String>,
    /// Inputs and the carrier in the kit Liberty's pin order, the order of every `when`.
    pub pins: Vec<String>,
    pub clear: Option<Expr>,
    pub preset: Option<Expr>,
    /// clear_preset_var1: the value stored while clear and preset are both active.
    pub clear_and_preset: Option<bool>,
}

/// The stored value that clear_preset_var1 or clear_preset_var2 names. Only L and H
/// give one value that a state can name.
pub fn clear_preset_value(name: &str, text: &str) -> std::result::Result<bool, String> {
    match text.trim().trim_matches('"') {
        "L" => Ok(false),
        "H" => Ok(true),
        "N" => Err(format!("{name} N keeps the value held before clear and preset met, which no state names by its inputs")),
        "T" => Err(format!("{name} T toggles the value held before clear and preset met, which no state names by its inputs")),
        "X" => Err(format!("{name} X leaves the value unknown, so no state can name it")),
        other => Err(format!("{name} {other} is none of L, H, N, T and X")),
    }
}

impl Logic {
    pub fn from_cell(cell: &KitCell) -> Result<Logic> {
        let fail = |message: String| Error::Kit(format!("{}: {message}", cell.name));
        let group = match cell.storage.as_slice() {
            [group] => group,
            [] => return Err(fail("no ff or latch group".to_string())),
            several => return Err(fail(format!("{} storage groups, where one is handled", several.len()))),
        };
        let attribute = |name: &str| -> Result<Expr> {
            let text = group
                .attributes
                .iter()
                .find(|(key, _)| key == name)
                .map(|(_, value)| value.as_str())
                .ok_or_else(|| fail(format!("its {} group has no {name}", group.kind)))?;
            parse(text).map_err(|e| fail(format!("{} {name}: {e}", group.kind)))
        };
        let (logic, known) = match group.kind.as_str() {
            "latch" => (Group::Latch { enable: attribute("enable")?, data_in: attribute("data_in")? }, ["enable", "data_in"]),
            "ff" => (
                Group::Flop { clocked_on: attribute("clocked_on")?, next_state: attribute("next_state")? },
                ["clocked_on", "next_state"],
            ),
            other => return Err(fail(format!("a {other} group cannot be written by a transient sequence"))),
        };
        let overrides = ["clear", "preset", "clear_preset_var1", "clear_preset_var2"];
        if let Some((name, _)) =
            group.attributes.iter().find(|(name, _)| !known.contains(&name.as_str()) && !overrides.contains(&name.as_str()))
        {
            return Err(fail(format!(
                "{} attribute {name} is not handled, because the stored value is written through {}, {}, clear and preset alone",
                group.kind, known[0], known[1]
            )));
        }

        // clear, preset and the value they store together
        let text = |name: &str| group.attributes.iter().find(|(key, _)| key == name).map(|(_, value)| value.as_str());
        let clear = text("clear").map(|_| attribute("clear")).transpose()?;
        let preset = text("preset").map(|_| attribute("preset")).transpose()?;
        let clear_and_preset = match (&clear, &preset, text("clear_preset_var1"), text("clear_preset_var2")) {
            (Some(_), Some(_), Some(first), second) => {
                let value = clear_preset_value("clear_preset_var1", first).map_err(&fail)?;
                if let Some(second) = second {
                    if clear_preset_value("clear_preset_var2", second).ok() != Some(!value) {
                        return Err(fail(format!(
                            "clear_preset_var2 {second} is not the complement of clear_preset_var1 {first}, which the storage pair holds"
                        )));
                    }
                }
                Some(value)
            }
            (Some(_), Some(_), None, _) => {
                return Err(fail(format!("{} group has clear and preset but no clear_preset_var1 to store while both are active", group.kind)))
            }
            (_, _, None, None) => None,
            _ => return Err(fail(format!("{} group has clear_preset_var1 or clear_preset_var2 without both clear and preset", group.kind))),
        };

        // inputs and the output that carries the stored value
        let inputs = cell.input_pins();
        if inputs.len() > MAX_INPUTS {
            return Err(fail(format!("{} inputs, past the {MAX_INPUTS} whose combinations are enumerated", inputs.len())));
        }
        let variable = Expr::Var(group.variables[0].clone());
        let mut carriers = Vec::new();
        for pin in cell.pins.iter().filter(|pin| pin.direction == "output") {
            if let Some(function) = pin.function.as_deref() {
                if parse(function).map_err(|e| fail(format!("function of {}: {e}", pin.name)))? == variable {
                    carriers.push(pin.name.clone());
                }
            }
        }
        let carrier = match carriers.as_slice() {
            [one] => one.clone(),
            [] => return Err(fail(format!("no output's function is {}", group.variables[0]))),
            several => return Err(fail(format!("outputs {} all carry {}", several.join(", "), group.variables[0]))),
        };
        let pins =
            cell.pins.iter().filter(|pin| inputs.contains(&pin.name) || pin.name == carrier).map(|pin| pin.name.clone()).collect();
        let logic = Logic { cell: cell.name.clone(), group: logic, carrier, inputs, pins, clear, preset, clear_and_preset };

        for expr in [Some(logic.control()), Some(logic.data()), logic.clear.as_ref(), logic.preset.as_ref()].into_iter().flatten() {
            if let Some(name) = expr.vars().iter().find(|name| !logic.inputs.contains(name)) {
                return Err(fail(format!("{} names {name}, which is not an input", expr)));
            }
        }
        Ok(logic)
    }

    fn fail(&self, message: impl std::fmt::Display) -> Error {
        Error::Kit(format!("{}: {message}", self.cell))
    }

    /// enable of a latch, clocked_on of a flip-flop
    fn control(&self) -> &Expr {
        match &self.group {
            Group::Latch { enable, .. } => enable,
            Group::Flop { clocked_on, .. } => clocked_on,
        }
    }

    /// data_in of a latch, next_state of a flip-flop
    fn data(&self) -> &Expr {
        match &self.group {
            Group::Latch { data_in, .. } => data_in,
            Group::Flop { next_state, .. } => next_state,
        }
    }

    fn eval(&self, expr: &Expr, levels: &Levels) -> Result<bool> {
        expr.eval(levels).map_err(|e| self.fail(e))
    }

    /// Pins of clear and preset.
    fn overriding(&self) -> BTreeSet<String> {
        self.clear.iter().chain(&self.preset).flat_map(Expr::vars).collect()
    }

    /// Value that an active clear or preset forces at these levels, or None while
    /// neither is active.
    pub fn forced(&self, levels: &Levels) -> Result<Option<bool>> {
        let active = |expr: &Option<Expr>| -> Result<bool> {
            match expr {
                Some(expr) => self.eval(expr, levels),
                None => Ok(false),
            }
        };
        Ok(match (active(&self.clear)?, active(&self.preset)?) {
            (true, true) => {
                let value = self.clear_and_preset.ok_or_else(|| self.fail("clear and preset are both active, and no clear_preset_var1 says what they store"));
                Some(value?)
            }
            (true, false) => Some(false),
            (false, true) => Some(true),
            (false, false) => None,
        })
    }

    /// Whether a state holds an open latch under clear or preset. The loop then
    /// follows the data wherever the clear acts after it (sky130 dlrtp_1, sg13g2
    /// dlhr_1), so only the output shows the forced value.
    pub fn open_and_forced(&self, state: &State) -> Result<bool> {
        let levels = self.input_levels(state)?;
        match &self.group {
            Group::Latch { enable, .. } => Ok(self.forced(&levels)?.is_some() && self.eval(enable, &levels)?),
            _ => Ok(false),
        }
    }

    fn input_levels(&self, state: &State) -> Result<Levels> {
        let levels: Levels =
            state.literals.iter().filter(|(pin, _)| self.inputs.contains(pin)).cloned().collect();
        if levels.len() != self.inputs.len() {
            return Err(self.fail(format!("state {} does not name every input", state.when())));
        }
        Ok(levels)
    }

    /// Text of a step, inputs in pin order.
    pub fn text(&self, levels: &Levels) -> String {
        let literals = self.inputs.iter().map(|pin| (pin.clone(), levels.get(pin).copied().unwrap_or(false))).collect();
        State { literals }.when()
    }

    // ---- states ----

    /// Every combination of inputs and stored value that the cell can hold, in
    /// counting order over the pins with the first as the most significant bit.
    /// An active clear or preset holds only the value it forces, which its state
    /// names. A transparent latch holds only its data, so its state does not name Q.
    pub fn states(&self) -> Result<Vec<State>> {
        let width = self.pins.len();
        let mut states = Vec::new();
        for index in 0..1usize << width {
            let literals: Vec<(String, bool)> =
                self.pins.iter().enumerate().map(|(bit, pin)| (pin.clone(), index >> (width - 1 - bit) & 1 == 1)).collect();
            let levels: Levels = literals.iter().filter(|(pin, _)| *pin != self.carrier).cloned().collect();
            let stored = literals.iter().any(|(pin, value)| *pin == self.carrier && *value);
            if let Some(forced) = self.forced(&levels)? {
                if forced == stored {
                    states.push(State { literals });
                }
                continue;
            }
            match &self.group {
                Group::Latch { enable, data_in } if self.eval(enable, &levels)? => {
                    if self.eval(data_in, &levels)? == stored {
                        let inputs = literals.into_iter().filter(|(pin, _)| *pin != self.carrier).collect();
                        states.push(State { literals: inputs });
                    }
                }
                _ => states.push(State { literals }),
            }
        }
        Ok(states)
    }

    /// Value that a state holds: its Q, or the data of a transparent latch.
    pub fn stored(&self, state: &State) -> Result<bool> {
        if let Some(value) = state.value(&self.carrier) {
            return Ok(value);
        }
        let levels = self.input_levels(state)?;
        match &self.group {
            Group::Latch { enable, data_in } if self.forced(&levels)?.is_none() && self.eval(enable, &levels)? => {
                self.eval(data_in, &levels)
            }
            _ => Err(self.fail(format!("state {} does not name {}, which it holds", state.when(), self.carrier))),
        }
    }

    // ---- sequence ----

    /// Levels over `free` that satisfy `accept`, closest to `target` in the number of
    /// pins that differ, the first in counting order among equals. Other pins are
    /// taken from `base`.
    fn choose(&self, target: &Levels, free: &BTreeSet<String>, base: &Levels, accept: impl Fn(&Levels) -> Result<bool>) -> Result<Option<Levels>> {
        let free: Vec<&String> = self.inputs.iter().filter(|pin| free.contains(*pin)).collect();
        let mut best: Option<(usize, Levels)> = None;
        for index in 0..1usize << free.len() {
            let mut levels = base.clone();
            for (bit, pin) in free.iter().enumerate() {
                levels.insert((*pin).clone(), index >> (free.len() - 1 - bit) & 1 == 1);
            }
            if !accept(&levels)? {
                continue;
            }
            let distance = free.iter().filter(|pin| levels.get(**pin) != target.get(**pin)).count();
            if best.as_ref().is_none_or(|(least, _)| distance < *least) {
                best = Some((distance, levels));
            }
        }
        Ok(best.map(|(_, levels)| levels))
    }

    /// Input levels, one set per step, that leave the cell in `state`. The first
    /// step is the transient's starting point. A latch is written transparent and
    /// then closed, a flip-flop is clocked, and the data inputs move to the
    /// state's levels last. Clear and preset stay released while the value is
    /// written, and a state that they hold asserts them after the write, so the
    /// loop that they do not reach holds the same value. Each move changes the
    /// enable or clock pins, clear and preset, or the others, never two of them,
    /// so no step races.
    pub fn sequence(&self, state: &State) -> Result<Vec<Levels>> {
        let target = self.input_levels(state)?;
        let value = self.stored(state)?;
        let control: BTreeSet<String> = self.control().vars();
        let data: BTreeSet<String> = self.data().vars();
        if let Some(pin) = control.intersection(&data).next() {
            return Err(self.fail(format!("{pin} both opens the cell and feeds its data")));
        }
        let both: BTreeSet<String> = control.union(&data).cloned().collect();
        let overriding = self.overriding();
        if let Some(pin) = overriding.intersection(&both).next() {
            return Err(self.fail(format!("{pin} both clears or presets the cell and opens or feeds it")));
        }
        let with_control_of = |levels: &Levels, from: &Levels| -> Levels {
            let mut moved = levels.clone();
            for pin in &control {
                moved.insert(pin.clone(), from[pin]);
            }
            moved
        };
        let none = |what: &str| self.fail(format!("no input levels {what} for state {}", state.when()));
        let forced = self.forced(&target)?;

        // clear and preset released for the write
        let released = match forced {
            None => target.clone(),
            Some(_) => self
                .choose(&target, &overriding, &target, |l| Ok(self.forced(l)?.is_none()))?
                .ok_or_else(|| none("that release clear and preset"))?,
        };

        let mut steps = match &self.group {
            Group::Latch { enable, data_in } => {
                if forced.is_none() && self.eval(enable, &target)? {
                    vec![target.clone()]
                } else {
                    let write = self
                        .choose(&target, &both, &released, |l| Ok(self.eval(enable, l)? && self.eval(data_in, l)? == value))?
                        .ok_or_else(|| none("open the latch with the stored value at its data"))?;
                    let close = with_control_of(&write, &target);
                    vec![write, close]
                }
            }
            Group::Flop { clocked_on, next_state } => {
                let before = self
                    .choose(&target, &both, &released, |l| Ok(!self.eval(clocked_on, l)? && self.eval(next_state, l)? == value))?
                    .ok_or_else(|| none("hold the clock low with the stored value at the next state"))?;
                let edge = self
                    .choose(&target, &control, &before, |l| self.eval(clocked_on, l))?
                    .ok_or_else(|| none("clock the flip-flop"))?;
                let close = with_control_of(&edge, &target);
                vec![before, edge, close]
            }
        };

        // clear or preset asserted, then the data moved
        let mut asserted = steps[steps.len() - 1].clone();
        for pin in &overriding {
            asserted.insert(pin.clone(), target[pin]);
        }
        steps.push(asserted);
        steps.push(target.clone());
        steps.dedup();

        // moves and the value they leave
        for pair in steps.windows(2) {
            let moved: BTreeSet<&String> = self.inputs.iter().filter(|pin| pair[0][*pin] != pair[1][*pin]).collect();
            let within = |class: &BTreeSet<String>| {
                let inside = moved.iter().filter(|pin| class.contains(**pin)).count();
                inside == 0 || inside == moved.len()
            };
            let (from, to) = (self.text(&pair[0]), self.text(&pair[1]));
            if !within(&control) {
                return Err(self.fail(format!("a move from {from} to {to} changes the clock and data at once")));
            }
            if !within(&overriding) {
                return Err(self.fail(format!("a move from {from} to {to} changes clear or preset with other inputs at once")));
            }
        }
        let text = || steps.iter().map(|s| self.text(s)).collect::<Vec<_>>().join(" > ");
        if forced.is_some() {
            let mut written = steps.len();
            for (index, levels) in steps.iter().enumerate() {
                if self.forced(levels)?.is_some() {
                    written = index;
                    break;
                }
            }
            let found = self.replay(&steps[..written])?;
            if found != Some(value) {
                return Err(self.fail(format!(
                    "the sequence {} stores {found:?} before clear or preset, where state {} holds {value}",
                    text(),
                    state.when()
                )));
            }
        }
        match self.replay(&steps)? {
            Some(found) if found == value => Ok(steps),
            found => Err(self.fail(format!("the sequence {} leaves {found:?}, where state {} holds {value}", text(), state.when()))),
        }
    }

    /// Stored value after a sequence, from the group's logic alone. None when the
    /// sequence never writes it.
    pub fn replay(&self, steps: &[Levels]) -> Result<Option<bool>> {
        let mut stored = None;
        let mut previous: Option<&Levels> = None;
        for levels in steps {
            if let Some(forced) = self.forced(levels)? {
                stored = Some(forced);
                previous = Some(levels);
                continue;
            }
            match &self.group {
                Group::Latch { enable, data_in } => {
                    if self.eval(enable, levels)? {
                        stored = Some(self.eval(data_in, levels)?);
                    }
                }
                Group::Flop { clocked_on, next_state } => {
                    if let Some(before) = previous {
                        if !self.eval(clocked_on, before)? && self.eval(clocked_on, levels)? {
                            stored = Some(self.eval(next_state, before)?);
                        }
                    }
                }
            }
            previous = Some(levels);
        }
        Ok(stored)
    }
}

// ===========================================================================
// Plan of one cell
// ===========================================================================

/// States, sequences and storage nodes of one cell, fixed before ngspice starts.
#[derive(Debug, Clone)]
pub struct Plan {
    pub logic: Logic,
    pub nodes: StorageNodes,
    pub states: Vec<State>,
    pub sequences: Vec<Vec<Levels>>,
    pub stored: Vec<bool>,
    /// State that each input's capacitance ramp starts from, by index, in input order.
    pub ramps: Vec<usize>,
}

impl Plan {
    pub fn new(kit: &Kit, cell: &KitCell) -> Result<Plan> {
        let logic = Logic::from_cell(cell)?;
        let nodes = kit.storage_nodes(&cell.name)?;
        let states = logic.states()?;
        let mut sequences = Vec::new();
        let mut stored = Vec::new();
        for state in &states {
            sequences.push(logic.sequence(state)?);
            stored.push(logic.stored(state)?);
        }
        let mut ramps = Vec::new();
        for pin in &logic.inputs {
            ramps.push(ramp_state(&logic, pin, &sequences, &stored)?);
        }
        Ok(Plan { logic, nodes, states, sequences, stored, ramps })
    }

    /// Every setting that changes a stored state's figures, for the cache key.
    pub fn key_lines(&self) -> Vec<String> {
        let mut lines = vec![
            METHOD.to_string(),
            format!("step {STEP_S:e} edge {EDGE_S:e} tstep {TSTEP_S:e} tmax {TMAX_S:e}"),
            format!("settle {:e} margin {SETTLE_MARGIN} readback {READBACK_SHARE}", self.nodes.settle_s),
            format!("nodes {} {} master {:?}", self.nodes.node, self.nodes.complement, self.nodes.master),
        ];
        for (state, steps) in self.states.iter().zip(&self.sequences) {
            lines.push(format!("{}: {}", state.when(), self.sequence_text(steps).join(" > ")));
        }
        for (pin, index) in self.logic.inputs.iter().zip(&self.ramps) {
            lines.push(format!("ramp {pin} from {}", self.states[*index].when()));
        }
        lines
    }

    pub fn sequence_text(&self, steps: &[Levels]) -> Vec<String> {
        steps.iter().map(|levels| self.logic.text(levels)).collect()
    }
}

/// The first state whose last step holds `pin` low and whose stored value
/// outlasts the pin's rise and fall. A clear released or a preset asserted by
/// the ramp would move the stored value and its charge into the pin's.
fn ramp_state(logic: &Logic, pin: &str, sequences: &[Vec<Levels>], stored: &[bool]) -> Result<usize> {
    for (index, steps) in sequences.iter().enumerate() {
        let last = &steps[steps.len() - 1];
        if last[pin] {
            continue;
        }
        let mut raised = last.clone();
        raised.insert(pin.to_string(), true);
        let mut ramped = steps.clone();
        ramped.push(raised);
        let high = logic.replay(&ramped)?;
        ramped.push(last.clone());
        if high == Some(stored[index]) && logic.replay(&ramped)? == Some(stored[index]) {
            return Ok(index);
        }
    }
    Err(logic.fail(format!("no state holds its value through a ramp of {pin}")))
}

/// Start of the final hold, at the end of the last move or of the power-up.
pub fn hold_start(steps: usize) -> f64 {
    if steps <= 1 {
        EDGE_S
    } else {
        (steps - 1) as f64 * STEP_S + EDGE_S
    }
}

fn level(value: bool, vdd: f64) -> f64 {
    if value { vdd } else { 0.0 }
}

/// Piecewise-linear waveform of one pin through a sequence, from the power-up.
pub fn waveform(steps: &[Levels], pin: &str, vdd: f64) -> Vec<(f64, f64)> {
    let mut points = vec![(0.0, 0.0), (EDGE_S, level(steps[0][pin], vdd))];
    for (index, pair) in steps.windows(2).enumerate() {
        let at = (index + 1) as f64 * STEP_S;
        points.push((at, level(pair[0][pin], vdd)));
        points.push((at + EDGE_S, level(pair[1][pin], vdd)));
    }
    points
}

// ===========================================================================
// Checks on the simulated figures
// ===========================================================================

/// Every move of a sequence of `steps` must start and end on a timepoint, or the
/// transient stepped over it.
pub fn landed(time: &[f64], steps: usize) -> std::result::Result<(), String> {
    for index in 1..steps {
        for at in [index as f64 * STEP_S, index as f64 * STEP_S + EDGE_S] {
            if !time.iter().any(|t| (t - at).abs() <= 1e-3 * EDGE_S) {
                return Err(format!("no timepoint at {at:e} s, so the move there was stepped over"));
            }
        }
    }
    Ok(())
}

/// A node reads back within READBACK_SHARE of the supply from its rail.
pub fn readback_agrees(volts: f64, rail_v: f64, vdd: f64) -> std::result::Result<(), String> {
    let apart = (volts - rail_v).abs();
    if volts.is_finite() && apart <= READBACK_SHARE * vdd {
        Ok(())
    } else {
        Err(format!("reads {volts:.4} V, {apart:.4} V from its rail at {rail_v} V, bound {:.4} V", READBACK_SHARE * vdd))
    }
}

/// Time after `start` from which every sample of `power` lies within the re-solve
/// bound of `reference`. A trace whose last sample lies outside has not settled.
pub fn settled(time: &[f64], power: &[f64], start: f64, reference: f64, vdd: f64) -> std::result::Result<f64, String> {
    if time.len() != power.len() {
        return Err(format!("{} time points against {} power points", time.len(), power.len()));
    }
    let held: Vec<(f64, f64)> = time.iter().copied().zip(power.iter().copied()).filter(|(t, _)| *t >= start).collect();
    if held.is_empty() {
        return Err(format!("no sample after {start:e} s"));
    }
    if let Some((t, p)) = held.iter().chain([(0.0, reference)].iter()).find(|(t, p)| !(t.is_finite() && p.is_finite())) {
        return Err(format!("sample {p:e} W at {t:e} s is not a number"));
    }
    let outside = |p: f64| resolve_agrees(reference, p, vdd).is_err();
    let (end_t, end_p) = held[held.len() - 1];
    if outside(end_p) {
        return Err(format!("{end_p:.6e} W at {end_t:e} s still lies outside the bound of {reference:.6e} W"));
    }
    let from = match held.iter().rposition(|(_, p)| outside(*p)) {
        Some(last) => held[last + 1].0,
        None => held[0].0,
    };
    Ok(from - start)
}

/// Greatest settle time over the states, with the first state that needs it.
pub fn slowest(settles: &[(String, f64)]) -> Option<(String, f64)> {
    let mut slowest: Option<(String, f64)> = None;
    for (when, seconds) in settles {
        if slowest.as_ref().is_none_or(|(_, most)| seconds > most) {
            slowest = Some((when.clone(), *seconds));
        }
    }
    slowest
}

/// The settle bound of the worker: the power must have settled within a tenth of the hold.
pub fn settle_agrees(settled_s: f64, hold_s: f64) -> std::result::Result<(), String> {
    if settled_s.is_finite() && settled_s * SETTLE_MARGIN <= hold_s {
        Ok(())
    } else {
        Err(format!("settled only {settled_s:.3e} s into a hold of {hold_s:e} s, past a {SETTLE_MARGIN}th of it"))
    }
}

// ===========================================================================
// Tests
// ===========================================================================

#[cfg(test)]
mod tests {
    use std::path::PathBuf;

    use super::*;
    use crate::liberty::read::{parse as parse_liberty, read};

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn kit_cell(kit: &str, cell: &str) -> KitCell {
        let kit = Kit::load(&root(), kit).unwrap();
        read(&kit.liberty).unwrap().cell(&kit.full_name(cell)).unwrap().clone()
    }

    /// A cell of a made-up library with pins in the given order and one storage group.
    fn made_up(pins: &str, group: &str) -> KitCell {
        let text = format!(
            "library (t) {{\n  leakage_power_unit : \"1nW\";\n  capacitive_load_unit (1, pf);\n  cell (x) {{\n{pins}\n{group}\n  }}\n}}\n"
        );
        parse_liberty(&text).unwrap().cells[0].clone()
    }

    fn whens(states: &[State]) -> Vec<String> {
        states.iter().map(State::when).collect()
    }

    fn levels(spec: &[(&str, bool)]) -> Levels {
        spec.iter().map(|(pin, value)| (pin.to_string(), *value)).collect()
    }

    fn state(when: &str) -> State {
        State { literals: crate::logic::parse_when(when).unwrap() }
    }

    // ---- states ----

    #[test]
    fn dlxtp_1_has_6_states_and_its_transparent_ones_name_no_q() {
        let logic = Logic::from_cell(&kit_cell("sky130_fd_sc_hd", "dlxtp_1")).unwrap();
        assert_eq!(logic.carrier, "Q");
        let found = whens(&logic.states().unwrap());
        assert_eq!(found, ["!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE", "D&!GATE&!Q", "D&!GATE&Q", "D&GATE"], "found {found:?}");
    }

    #[test]
    fn dlhq_1_has_6_states_in_its_pin_order() {
        // sg13g2 lists Q ahead of D and GATE
        let logic = Logic::from_cell(&kit_cell("sg13g2_stdcell", "dlhq_1")).unwrap();
        let found = whens(&logic.states().unwrap());
        assert_eq!(found, ["!Q&!D&!GATE", "!D&GATE", "!Q&D&!GATE", "Q&!D&!GATE", "Q&D&!GATE", "D&GATE"], "found {found:?}");
    }

    #[test]
    fn sdfxtp_1_has_32_states_with_q_at_either_clock_level() {
        let logic = Logic::from_cell(&kit_cell("sky130_fd_sc_hd", "sdfxtp_1")).unwrap();
        let states = logic.states().unwrap();
        assert_eq!(states.len(), 32, "sdfxtp_1 state count: found {}, expected 32", states.len());
        let found = whens(&states);
        assert_eq!(found[0], "!CLK&!D&!Q&!SCD&!SCE");
        assert_eq!(found[31], "CLK&D&Q&SCD&SCE");
        let distinct: BTreeSet<&String> = found.iter().collect();
        assert_eq!(distinct.len(), 32, "a state is named twice in {found:?}");
        assert!(states.iter().all(|s| s.literals.len() == 5), "a state names fewer than five pins");
    }

    #[test]
    fn active_low_enable_comes_from_the_group_not_the_name() {
        let cell = made_up(
            "    pin (D) { direction : input; }\n    pin (GN) { direction : input; }\n    pin (Q) { direction : output; function : \"IQ\"; }",
            "    latch (IQ, IQN) { enable : \"!GN\"; data_in : \"D\"; }",
        );
        let logic = Logic::from_cell(&cell).unwrap();
        let found = whens(&logic.states().unwrap());
        assert_eq!(found, ["!D&!GN", "!D&GN&!Q", "!D&GN&Q", "D&!GN", "D&GN&!Q", "D&GN&Q"], "found {found:?}");

        // written open low, closed high, data moved last
        let steps = logic.sequence(&state("!D&GN&Q")).unwrap();
        let texts: Vec<String> = steps.iter().map(|s| logic.text(s)).collect();
        assert_eq!(texts, ["D&!GN", "D&GN", "!D&GN"], "found {texts:?}");
    }

    /// Leakage groups with a when in the kit's own table of the cell.
    fn kit_count(kit: &str, cell: &str) -> usize {
        kit_cell(kit, cell).leakage.iter().filter(|group| group.when.is_some()).count()
    }

    #[test]
    fn dfrtp_1_reset_states_name_q_low_once() {
        let logic = Logic::from_cell(&kit_cell("sky130_fd_sc_hd", "dfrtp_1")).unwrap();
        let found = whens(&logic.states().unwrap());
        let expected = [
            "!CLK&!D&!Q&!RESET_B", "!CLK&!D&!Q&RESET_B", "!CLK&!D&Q&RESET_B",
            "!CLK&D&!Q&!RESET_B", "!CLK&D&!Q&RESET_B", "!CLK&D&Q&RESET_B",
            "CLK&!D&!Q&!RESET_B", "CLK&!D&!Q&RESET_B", "CLK&!D&Q&RESET_B",
            "CLK&D&!Q&!RESET_B", "CLK&D&!Q&RESET_B", "CLK&D&Q&RESET_B",
        ];
        assert_eq!(found, expected, "found {found:?}");
    }

    #[test]
    fn clear_and_preset_state_counts_match_the_kit_tables() {
        // Neither kit has a latch with both clear and preset, so none is counted here.
        for (kit, cell, expected) in [
            ("sky130_fd_sc_hd", "dfrtp_1", 12),
            ("sky130_fd_sc_hd", "dfbbp_1", 20),
            ("sky130_fd_sc_hd", "dlrtp_1", 10),
            ("sg13g2_stdcell", "dfrbp_1", 12),
            ("sg13g2_stdcell", "dfrbpq_1", 12),
            ("sg13g2_stdcell", "dlhr_1", 10),
        ] {
            let states = Logic::from_cell(&kit_cell(kit, cell)).unwrap().states().unwrap();
            let table = kit_count(kit, cell);
            assert_eq!(states.len(), expected, "{kit} {cell} states: found {}, expected {expected}", states.len());
            assert_eq!(states.len(), table, "{kit} {cell} states: found {}, the kit's table holds {table}", states.len());
        }
    }

    #[test]
    fn dfbbp_1_stores_high_under_clear_and_preset() {
        let logic = Logic::from_cell(&kit_cell("sky130_fd_sc_hd", "dfbbp_1")).unwrap();
        assert_eq!(logic.clear_and_preset, Some(true));
        let found = whens(&logic.states().unwrap());
        for (prefix, value) in [("&!RESET_B&!SET_B", "Q"), ("&!RESET_B&SET_B", "!Q"), ("&RESET_B&!SET_B", "Q")] {
            let held: Vec<&String> = found.iter().filter(|when| when.ends_with(prefix)).collect();
            assert_eq!(held.len(), 4, "{prefix}: found {held:?}, expected one state per CLK and D");
            for when in held {
                assert!(when.contains(&format!("&{value}&")), "{when} names other than {value}");
            }
        }
        assert_eq!(found.iter().filter(|when| when.ends_with("&RESET_B&SET_B")).count(), 8, "found {found:?}");
    }

    #[test]
    fn dlrtp_1_transparent_only_while_reset_is_released() {
        let logic = Logic::from_cell(&kit_cell("sky130_fd_sc_hd", "dlrtp_1")).unwrap();
        let found = whens(&logic.states().unwrap());
        let expected = [
            "!D&!GATE&!Q&!RESET_B", "!D&!GATE&!Q&RESET_B", "!D&!GATE&Q&RESET_B",
            "!D&GATE&!Q&!RESET_B", "!D&GATE&RESET_B",
            "D&!GATE&!Q&!RESET_B", "D&!GATE&!Q&RESET_B", "D&!GATE&Q&RESET_B",
            "D&GATE&!Q&!RESET_B", "D&GATE&RESET_B",
        ];
        assert_eq!(found, expected, "found {found:?}");
    }

    #[test]
    fn dlhr_1_follows_the_sg13g2_pin_order() {
        let logic = Logic::from_cell(&kit_cell("sg13g2_stdcell", "dlhr_1")).unwrap();
        assert_eq!(logic.pins, ["Q", "D", "GATE", "RESET_B"]);
        let found = whens(&logic.states().unwrap());
        assert_eq!(found[0], "!Q&!D&!GATE&!RESET_B");
        assert_eq!(found[found.len() - 1], "D&GATE&RESET_B");
        assert!(found.contains(&"!Q&D&GATE&!RESET_B".to_string()) && found.contains(&"D&GATE&RESET_B".to_string()), "found {found:?}");
    }

    // ---- sequences ----

    #[test]
    fn reset_states_store_the_value_then_assert_the_reset() {
        let logic = Logic::from_cell(&kit_cell("sky130_fd_sc_hd", "dfrtp_1")).unwrap();
        let cases = [
            // clock high: the master holds the cleared value too
            ("CLK&D&!Q&!RESET_B", &["!CLK&!D&RESET_B", "CLK&!D&RESET_B", "CLK&!D&!RESET_B", "CLK&D&!RESET_B"][..]),
            ("!CLK&!D&!Q&!RESET_B", &["!CLK&!D&RESET_B", "CLK&!D&RESET_B", "!CLK&!D&RESET_B", "!CLK&!D&!RESET_B"][..]),
            // released: written as without a clear
            ("CLK&!D&Q&RESET_B", &["!CLK&D&RESET_B", "CLK&D&RESET_B", "CLK&!D&RESET_B"][..]),
        ];
        for (when, expected) in cases {
            let steps = logic.sequence(&state(when)).unwrap();
            let texts: Vec<String> = steps.iter().map(|s| logic.text(s)).collect();
            assert_eq!(texts, expected, "sequence of {when}");
        }

        let latch = Logic::from_cell(&kit_cell("sky130_fd_sc_hd", "dlrtp_1")).unwrap();
        let steps = latch.sequence(&state("D&GATE&!Q&!RESET_B")).unwrap();
        let texts: Vec<String> = steps.iter().map(|s| latch.text(s)).collect();
        assert_eq!(texts, ["!D&GATE&RESET_B", "!D&GATE&!RESET_B", "D&GATE&!RESET_B"], "found {texts:?}");
    }

    #[test]
    fn every_clear_and_preset_sequence_replays_to_its_state() {
        for (kit, cell) in [
            ("sky130_fd_sc_hd", "dfrtp_1"),
            ("sky130_fd_sc_hd", "dfbbp_1"),
            ("sky130_fd_sc_hd", "dlrtp_1"),
            ("sg13g2_stdcell", "dfrbp_1"),
            ("sg13g2_stdcell", "dlhr_1"),
        ] {
            let logic = Logic::from_cell(&kit_cell(kit, cell)).unwrap();
            for state in logic.states().unwrap() {
                let steps = logic.sequence(&state).unwrap();
                let value = logic.stored(&state).unwrap();
                assert_eq!(logic.replay(&steps).unwrap(), Some(value), "{kit} {cell} {}", state.when());
                assert_eq!(steps.last().unwrap(), &logic.input_levels(&state).unwrap(), "{kit} {cell} {} ends elsewhere", state.when());
                assert_eq!(logic.forced(&steps[0]).unwrap(), None, "{kit} {cell} {} starts under clear or preset", state.when());
            }
        }
    }

    #[test]
    fn both_active_stores_clear_preset_var1() {
        let pins = "    pin (CLK) { direction : input; }\n    pin (D) { direction : input; }\n    pin (Q) { direction : output; function : \"IQ\"; }\n    pin (R) { direction : input; }\n    pin (S) { direction : input; }";
        for (first, second, value) in [("L", "H", "!Q"), ("H", "L", "Q")] {
            let group = format!(
                "    ff (IQ, IQN) {{ clocked_on : \"CLK\"; next_state : \"D\"; clear : \"R\"; preset : \"S\"; clear_preset_var1 : \"{first}\"; clear_preset_var2 : \"{second}\"; }}"
            );
            let logic = Logic::from_cell(&made_up(pins, &group)).unwrap();
            let found = whens(&logic.states().unwrap());
            let both: Vec<&String> = found.iter().filter(|when| when.ends_with("&R&S")).collect();
            assert_eq!(both.len(), 4, "{first}: found {both:?}");
            assert!(both.iter().all(|when| when.contains(&format!("&{value}&"))), "{first}: found {both:?}, expected {value}");
            assert_eq!(found.len(), 20, "{first}: found {} states, expected 20", found.len());
        }
    }

    #[test]
    fn ramps_start_where_the_stored_value_outlasts_them() {
        let ramps = |kit: &str, cell: &str| -> Vec<(String, String)> {
            let logic = Logic::from_cell(&kit_cell(kit, cell)).unwrap();
            let states = logic.states().unwrap();
            let sequences: Vec<Vec<Levels>> = states.iter().map(|s| logic.sequence(s).unwrap()).collect();
            let stored: Vec<bool> = states.iter().map(|s| logic.stored(s).unwrap()).collect();
            logic.inputs.iter().map(|pin| (pin.clone(), states[ramp_state(&logic, pin, &sequences, &stored).unwrap()].when())).collect()
        };
        let first_state = [
            ("sky130_fd_sc_hd", "dlxtp_1"),
            ("sky130_fd_sc_hd", "sdfxtp_1"),
            ("sky130_fd_sc_hd", "dfrtp_1"),
            ("sg13g2_stdcell", "dlhq_1"),
            ("sg13g2_stdcell", "dfrbp_1"),
        ];
        for (kit, cell) in first_state {
            let first = Logic::from_cell(&kit_cell(kit, cell)).unwrap().states().unwrap()[0].when();
            for (pin, when) in ramps(kit, cell) {
                assert_eq!(when, first, "{kit} {cell} ramp of {pin}");
            }
        }

        // raising SET_B from the first state releases a preset over a clear
        let found = ramps("sky130_fd_sc_hd", "dfbbp_1");
        let expected = [
            ("CLK", "!CLK&!D&!Q&!RESET_B&SET_B"),
            ("D", "!CLK&!D&!Q&!RESET_B&SET_B"),
            ("RESET_B", "!CLK&!D&!Q&!RESET_B&SET_B"),
            ("SET_B", "!CLK&!D&Q&RESET_B&!SET_B"),
        ];
        let expected: Vec<(String, String)> = expected.iter().map(|(p, w)| (p.to_string(), w.to_string())).collect();
        assert_eq!(found, expected);
    }

    #[test]
    fn latch_sequences_write_close_and_move() {
        let logic = Logic::from_cell(&kit_cell("sky130_fd_sc_hd", "dlxtp_1")).unwrap();
        let cases = [
            ("!D&!GATE&Q", &["D&GATE", "D&!GATE", "!D&!GATE"][..]),
            ("D&!GATE&Q", &["D&GATE", "D&!GATE"][..]),
            ("D&!GATE&!Q", &["!D&GATE", "!D&!GATE", "D&!GATE"][..]),
            ("D&GATE", &["D&GATE"][..]),
        ];
        for (when, expected) in cases {
            let steps = logic.sequence(&state(when)).unwrap();
            let texts: Vec<String> = steps.iter().map(|s| logic.text(s)).collect();
            assert_eq!(texts, expected, "sequence of {when}");
        }
    }

    #[test]
    fn flop_sequences_clock_the_value_in_at_either_clock_level() {
        let logic = Logic::from_cell(&kit_cell("sky130_fd_sc_hd", "sdfxtp_1")).unwrap();
        let cases = [
            // clock low: captured on a rise, closed on the fall, scan enable moved last
            ("!CLK&D&Q&!SCD&SCE", &["!CLK&D&!SCD&!SCE", "CLK&D&!SCD&!SCE", "!CLK&D&!SCD&!SCE", "!CLK&D&!SCD&SCE"][..]),
            // clock high: the data moves behind the closed master
            ("CLK&!D&Q&!SCD&!SCE", &["!CLK&D&!SCD&!SCE", "CLK&D&!SCD&!SCE", "CLK&!D&!SCD&!SCE"][..]),
            ("CLK&D&Q&SCD&SCE", &["!CLK&D&SCD&SCE", "CLK&D&SCD&SCE"][..]),
        ];
        for (when, expected) in cases {
            let steps = logic.sequence(&state(when)).unwrap();
            let texts: Vec<String> = steps.iter().map(|s| logic.text(s)).collect();
            assert_eq!(texts, expected, "sequence of {when}");
        }
        for state in logic.states().unwrap() {
            let steps = logic.sequence(&state).unwrap();
            assert_eq!(logic.replay(&steps).unwrap(), Some(state.value("Q").unwrap()), "{}", state.when());
            assert_eq!(steps.last().unwrap(), &logic.input_levels(&state).unwrap(), "{} ends elsewhere", state.when());
        }
    }

    #[test]
    fn closest_levels_are_chosen_wherever_they_fall_in_counting_order() {
        let cell = made_up(
            "    pin (A) { direction : input; }\n    pin (B) { direction : input; }\n    pin (D) { direction : input; }\n    pin (Q) { direction : output; function : \"IQ\"; }",
            "    latch (IQ, IQN) { enable : \"A|B\"; data_in : \"D\"; }",
        );
        let logic = Logic::from_cell(&cell).unwrap();
        let free: BTreeSet<String> = ["A", "B"].iter().map(|pin| pin.to_string()).collect();
        let opens = |l: &Levels| Ok(l["A"] || l["B"]);
        let chosen = |a: bool, b: bool| {
            let target = levels(&[("A", a), ("B", b), ("D", false)]);
            let found = logic.choose(&target, &free, &target, opens).unwrap().unwrap();
            (found["A"], found["B"])
        };
        // the closest is the last candidate in counting order, then the first
        assert_eq!(chosen(true, true), (true, true));
        assert_eq!(chosen(false, true), (false, true));
        assert_eq!(chosen(true, false), (true, false));
        // two at one move: the first in counting order
        assert_eq!(chosen(false, false), (false, true));
        let never = logic.choose(&levels(&[("A", false), ("B", false), ("D", false)]), &free, &levels(&[("D", false)]), |_| Ok(false));
        assert_eq!(never.unwrap(), None);
    }

    #[test]
    fn replay_without_a_write_leaves_nothing() {
        let latch = Logic::from_cell(&kit_cell("sky130_fd_sc_hd", "dlxtp_1")).unwrap();
        let closed = [levels(&[("D", true), ("GATE", false)]), levels(&[("D", false), ("GATE", false)])];
        assert_eq!(latch.replay(&closed).unwrap(), None);

        // a flip-flop that starts with the clock high has seen no rising edge
        let flop = Logic::from_cell(&kit_cell("sky130_fd_sc_hd", "sdfxtp_1")).unwrap();
        let high = levels(&[("CLK", true), ("D", true), ("SCD", false), ("SCE", false)]);
        let low = levels(&[("CLK", false), ("D", true), ("SCD", false), ("SCE", false)]);
        assert_eq!(flop.replay(&[high.clone(), low.clone()]).unwrap(), None);
        assert_eq!(flop.replay(&[high, low.clone(), levels(&[("CLK", true), ("D", false), ("SCD", false), ("SCE", false)])]).unwrap(), Some(true));
    }

    #[test]
    fn unhandled_groups_fail() {
        let pins = "    pin (D) { direction : input; }\n    pin (G) { direction : input; }\n    pin (Q) { direction : output; function : \"IQ\"; }";
        let cases = [
            ("    latch (IQ, IQN) { enable : \"G\"; data_in : \"D\"; clear : \"D\"; }", "D both clears or presets the cell and opens or feeds it"),
            ("    latch (IQ, IQN) { enable : \"G\"; }", "no data_in"),
            ("    latch (IQ, IQN) { enable : \"G\"; data_in : \"G&D\"; }", "both opens the cell and feeds its data"),
            ("    latch (IQ, IQN) { enable : \"G\"; data_in : \"(D\"; }", "data_in"),
            ("    latch (IQ, IQN) { enable : \"G\"; data_in : \"E\"; }", "E, which is not an input"),
            ("    latch (P, PN) { enable : \"G\"; data_in : \"D\"; }", "no output's function is P"),
            ("    statetable (\"D G\", \"M\") { table : \"H H : - : H\"; }", "statetable"),
            ("    latch (IQ, IQN) { enable : \"G\"; data_in : \"D\"; clear : \"!(D\"; }", "latch clear"),
            ("    latch (IQ, IQN) { enable : \"G\"; data_in : \"D\"; clear : \"!R\"; }", "!R names R, which is not an input"),
            ("    latch (IQ, IQN) { enable : \"G\"; data_in : \"D\"; clear : \"G\"; }", "G both clears or presets the cell"),
            ("    latch (IQ, IQN) { enable : \"G\"; data_in : \"D\"; clear_preset_var1 : L; }", "without both clear and preset"),
            ("    latch (IQ, IQN) { enable : \"G\"; data_in : \"D\"; scan_in : \"D\"; }", "scan_in is not handled"),
        ];
        for (group, expected) in cases {
            let cell = made_up(pins, group);
            let err = Logic::from_cell(&cell).and_then(|logic| logic.sequence(&state("!D&!G&Q"))).unwrap_err().to_string();
            assert!(err.contains(expected), "found '{err}', expected '{expected}'");
        }
    }

    #[test]
    fn clear_and_preset_values_other_than_l_and_h_fail() {
        let pins = "    pin (D) { direction : input; }\n    pin (G) { direction : input; }\n    pin (Q) { direction : output; function : \"IQ\"; }\n    pin (R) { direction : input; }\n    pin (S) { direction : input; }";
        let group = |first: &str, second: &str| {
            format!("    ff (IQ, IQN) {{ clocked_on : \"G\"; next_state : \"D\"; clear : \"R\"; preset : \"S\"; {first}{second} }}")
        };
        let cases = [
            ("clear_preset_var1 : N;", "", "clear_preset_var1 N keeps the value"),
            ("clear_preset_var1 : T;", "", "clear_preset_var1 T toggles"),
            ("clear_preset_var1 : X;", "", "clear_preset_var1 X leaves the value unknown"),
            ("clear_preset_var1 : Z;", "", "clear_preset_var1 Z is none of L, H, N, T and X"),
            ("clear_preset_var1 : H;", " clear_preset_var2 : H;", "clear_preset_var2 H is not the complement"),
            ("", "", "clear and preset but no clear_preset_var1"),
        ];
        for (first, second, expected) in cases {
            let err = Logic::from_cell(&made_up(pins, &group(first, second))).unwrap_err().to_string();
            assert!(err.starts_with("kit: x: ") && err.contains(expected), "found '{err}', expected the cell and '{expected}'");
        }

        // the same values through the parser alone
        assert_eq!(clear_preset_value("clear_preset_var1", "L"), Ok(false));
        assert_eq!(clear_preset_value("clear_preset_var1", "\"H\""), Ok(true));
        assert!(clear_preset_value("clear_preset_var1", "").is_err());
    }

    // ---- waveforms ----

    #[test]
    fn waveform_by_hand() {
        let steps = [levels(&[("D", true)]), levels(&[("D", false)])];
        let found = waveform(&steps, "D", 1.2);
        let expected = [(0.0, 0.0), (EDGE_S, 1.2), (STEP_S, 1.2), (STEP_S + EDGE_S, 0.0)];
        assert_eq!(found, expected);
        assert_eq!(hold_start(2), STEP_S + EDGE_S);
        assert_eq!(hold_start(1), EDGE_S);
    }

    #[test]
    fn a_move_stepped_over_fails() {
        let time = [0.0, EDGE_S, STEP_S, STEP_S + EDGE_S, 2.0 * STEP_S, 2.0 * STEP_S + EDGE_S, 1.0];
        assert!(landed(&time, 3).is_ok());
        let skipped = [0.0, EDGE_S, STEP_S, 2.0 * STEP_S, 1.0];
        let err = landed(&skipped, 2).unwrap_err();
        assert!(err.contains("stepped over"), "found {err}");
    }

    // ---- checks ----

    #[test]
    fn storage_node_reading_back_wrong_fails() {
        // made-up figures at 1.8 V: the bound is 0.18 V from the rail
        assert!(readback_agrees(1.63, 1.8, 1.8).is_ok());
        assert!(readback_agrees(1.61, 1.8, 1.8).is_err());
        assert!(readback_agrees(0.17, 0.0, 1.8).is_ok());
        assert!(readback_agrees(0.19, 0.0, 1.8).is_err());
        assert!(readback_agrees(1.8, 0.0, 1.8).is_err(), "a node at the other rail passed");
        assert!(readback_agrees(f64::NAN, 0.0, 1.8).is_err());
    }

    #[test]
    fn settle_bounds() {
        // 100 pW at 1 V settles to within 1 % at 3e-3 s; the hold starts at 1e-3 s
        let time = [0.0, 1e-3, 2e-3, 3e-3, 4e-3, 5e-3];
        let power = [5e-10, 3e-10, 1.02e-10, 1.0099e-10, 1.001e-10, 1e-10];
        let found = settled(&time, &power, 1e-3, 1e-10, 1.0).unwrap();
        assert!((found - 2e-3).abs() < 1e-12, "found {found:e} s, expected 2e-3 s");

        // just past the bound at the end
        let err = settled(&time, &[5e-10, 3e-10, 1e-10, 1e-10, 1e-10, 1.0102e-10], 1e-3, 1e-10, 1.0).unwrap_err();
        assert!(err.contains("still lies outside"), "found {err}");

        // missing or garbled input
        assert!(settled(&time, &power[..5], 1e-3, 1e-10, 1.0).is_err());
        assert!(settled(&time, &power, 6e-3, 1e-10, 1.0).is_err());
        assert!(settled(&time, &[5e-10, 3e-10, f64::NAN, 1e-10, 1e-10, 1e-10], 1e-3, 1e-10, 1.0).is_err());
        assert!(settled(&time, &power, 1e-3, f64::NAN, 1.0).is_err());

        // a hold must be ten times the settle
        assert!(settle_agrees(0.99e-2, 0.1).is_ok());
        assert!(settle_agrees(1.01e-2, 0.1).is_err());
        assert!(settle_agrees(f64::NAN, 0.1).is_err());
    }

    #[test]
    fn slowest_state_in_both_orders() {
        let forward = [("A".to_string(), 1e-5), ("B".to_string(), 3e-3), ("C".to_string(), 2e-4)];
        let reverse: Vec<(String, f64)> = forward.iter().rev().cloned().collect();
        assert_eq!(slowest(&forward), Some(("B".to_string(), 3e-3)));
        assert_eq!(slowest(&reverse), Some(("B".to_string(), 3e-3)));
        assert_eq!(slowest(&[]), None);
    }

    #[test]
    fn plan_reads_nodes_and_keys_its_sequences() {
        let kit = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        let plan = Plan::new(&kit, &kit_cell("sky130_fd_sc_hd", "sdfxtp_1")).unwrap();
        assert_eq!(plan.nodes.node, "a_1349_413#");
        assert_eq!(plan.states.len(), 32);
        let lines = plan.key_lines();
        assert!(lines.iter().any(|l| l.starts_with("CLK&D&Q&SCD&SCE: !CLK&D&SCD&SCE > CLK&D&SCD&SCE")), "found {lines:?}");

        let mut other = plan.clone();
        other.nodes.settle_s *= 2.0;
        assert_ne!(other.key_lines(), lines, "a changed hold kept the key lines");
        let mut other = plan.clone();
        other.nodes.complement = "a_1092_183#".to_string();
        assert_ne!(other.key_lines(), lines, "a changed node kept the key lines");
        assert!(lines.iter().any(|l| l == "ramp SCE from !CLK&!D&!Q&!SCD&!SCE"), "found {lines:?}");
        let mut other = plan.clone();
        other.ramps[0] = 1;
        assert_ne!(other.key_lines(), lines, "a changed ramp state kept the key lines");
    }
}
