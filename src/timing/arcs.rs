// ---------------------------------------------------------------------------
// timing/arcs.rs : arcs of a cell from its function strings
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use crate::error::{Error, Result};
use crate::logic::{parse, parse_when, Expr};

use super::measure::Edge;

// ===========================================================================
// Arc model
// ===========================================================================

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Combinational,
    ThreeStateEnable,
    ThreeStateDisable,
    RisingEdge,
    FallingEdge,
    Clear,
    Preset,
}

impl Kind {
    pub fn timing_type(self) -> &'static str {
        match self {
            Kind::Combinational => "combinational",
            Kind::ThreeStateEnable => "three_state_enable",
            Kind::ThreeStateDisable => "three_state_disable",
            Kind::RisingEdge => "rising_edge",
            Kind::FallingEdge => "falling_edge",
            Kind::Clear => "clear",
            Kind::Preset => "preset",
        }
    }

    fn from_timing_type(text: &str) -> Option<Kind> {
        match text {
            "combinational" => Some(Kind::Combinational),
            "three_state_enable" => Some(Kind::ThreeStateEnable),
            "three_state_disable" => Some(Kind::ThreeStateDisable),
            "rising_edge" => Some(Kind::RisingEdge),
            "falling_edge" => Some(Kind::FallingEdge),
            "clear" => Some(Kind::Clear),
            "preset" => Some(Kind::Preset),
            _ => None,
        }
    }
}

/// Timing types of constraints, which the worker does not build yet.
pub const CONSTRAINTS: [&str; 13] = [
    "setup_rising",
    "setup_falling",
    "hold_rising",
    "hold_falling",
    "recovery_rising",
    "recovery_falling",
    "removal_rising",
    "removal_falling",
    "min_pulse_width",
    "minimum_period",
    "skew_rising",
    "skew_falling",
    "non_seq_setup_rising",
];

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Sense {
    Positive,
    Negative,
    Non,
}

impl Sense {
    pub fn name(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::Non => "non_unate",
        }
    }

    fn of(senses: &BTreeSet<Sense>) -> Option<Sense> {
        match (senses.contains(&Sense::Positive), senses.contains(&Sense::Negative)) {
            (true, false) => Some(Sense::Positive),
            (false, true) => Some(Sense::Negative),
            (true, true) => Some(Sense::Non),
            (false, false) => None,
        }
    }
}

/// One side state of an arc: the levels of every other input, the related pin's
/// edge and the output edge that it gives. For a disable arc the output edge is
/// Liberty's: rise from 0 to Z, fall from 1 to Z.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Candidate {
    pub side:   Vec<(String, bool)>,
    pub input:  Edge,
    pub output: Edge,
    /// the sense of the output to the related pin in this side state
    pub sense:  Sense,
    /// the stored value that a latch or flip-flop holds before the edge
    pub stored: Option<bool>,
}

impl Candidate {
    pub fn when(&self) -> String {
        let mut terms: Vec<String> =
            self.side.iter().map(|(pin, high)| if *high { pin.clone() } else { format!("!{pin}") }).collect();
        if let Some(stored) = self.stored {
            terms.push(format!("stored {}", u8::from(stored)));
        }
        terms.join("&")
    }

    /// Level of every input before the related pin's edge.
    pub fn before(&self, related: &str) -> BTreeMap<String, bool> {
        let mut levels: BTreeMap<String, bool> = self.side.iter().cloned().collect();
        levels.insert(related.to_string(), self.input == Edge::Fall);
        levels
    }
}

/// One `timing()` group to be characterised.
#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub pin:         String,
    pub related_pin: String,
    pub kind:        Kind,
    pub sense:       Sense,
    pub when:        Option<String>,
    pub candidates:  Vec<Candidate>,
}

impl Arc {
    pub fn name(&self) -> String {
        let when = self.when.as_deref().map(|w| format!(" when \"{w}\"")).unwrap_or_default();
        format!("{} to {} {} {}{when}", self.related_pin, self.pin, self.kind.timing_type(), self.sense.name())
    }

    pub fn candidates_for(&self, output: Edge) -> Vec<&Candidate> {
        self.candidates.iter().filter(|candidate| candidate.output == output).collect()
    }
}

/// An output pin with its function and, for a three-state output, the
/// expression under which it is off.
#[derive(Debug, Clone)]
pub struct Output {
    pub pin:         String,
    pub function:    Expr,
    pub three_state: Option<Expr>,
}

impl Output {
    pub fn parse(pin: &str, function: &str, three_state: Option<&str>) -> Result<Output> {
        let parsed = |what: &str, text: &str| {
            parse(text).map_err(|e| Error::Kit(format!("{what} \"{text}\" of output {pin}: {e}")))
        };
        Ok(Output {
            pin:         pin.to_string(),
            function:    parsed("function", function)?,
            three_state: three_state.map(|text| parsed("three_state", text)).transpose()?,
        })
    }
}

/// The stored value of a latch or flip-flop, from its `latch` or `ff` group.
#[derive(Debug, Clone)]
pub struct Storage {
    pub latch:      bool,
    pub variable:   String,
    pub complement: String,
    /// `enable` of a latch, `clocked_on` of a flip-flop
    pub clock:      Expr,
    /// `data_in` of a latch, `next_state` of a flip-flop
    pub data:       Expr,
    pub clear:      Option<Expr>,
    pub preset:     Option<Expr>,
}

impl Storage {
    /// Reads a `latch` or `ff` group: its two variables and its attributes.
    pub fn parse(kind: &str, variables: &[String], attributes: &[(String, String)]) -> Result<Storage> {
        let latch = match kind {
            "latch" => true,
            "ff" => false,
            other => return Err(Error::Kit(format!("a {other} group has no timing method"))),
        };
        let [variable, complement] = variables else {
            return Err(Error::Kit(format!("the {kind} group names {} variables, not two", variables.len())));
        };
        let attribute = |name: &str| attributes.iter().find(|(key, _)| key == name).map(|(_, value)| value.as_str());
        let parsed = |name: &str| -> Result<Option<Expr>> {
            attribute(name)
                .map(|text| parse(text).map_err(|e| Error::Kit(format!("{name} \"{text}\" of the {kind} group: {e}"))))
                .transpose()
        };
        let (clock, data) = if latch { ("enable", "data_in") } else { ("clocked_on", "next_state") };
        let needed = |name: &str| parsed(name)?.ok_or_else(|| Error::Kit(format!("the {kind} group has no {name}")));
        Ok(Storage {
            latch,
            variable: variable.clone(),
            complement: complement.clone(),
            clock: needed(clock)?,
            data: needed(data)?,
            clear: parsed("clear")?,
            preset: parsed("preset")?,
        })
    }

    /// True where neither clear nor preset acts.
    fn idle(&self, levels: &BTreeMap<String, bool>) -> Result<bool> {
        for expr in [&self.clear, &self.preset].into_iter().flatten() {
            if expr.eval(levels).map_err(|e| Error::Kit(format!("{expr}: {e}")))? {
                return Ok(false);
            }
        }
        Ok(true)
    }
}

/// A timing group of the kit's Liberty, as far as the arc list compares it.
#[derive(Debug, Clone, PartialEq)]
pub struct KitArc {
    pub pin:          String,
    pub related_pin:  String,
    pub timing_type:  String,
    pub timing_sense: Option<String>,
    pub when:         Option<String>,
}

impl KitArc {
    fn name(&self) -> String {
        let sense = self.timing_sense.as_deref().unwrap_or("no timing_sense");
        let when = self.when.as_deref().map(|w| format!(" when \"{w}\"")).unwrap_or_default();
        format!("{} to {} {} {sense}{when}", self.related_pin, self.pin, self.timing_type)
    }
}

// ===========================================================================
// Derivation
// ===========================================================================

/// Side states of every pin pair, from the Boolean difference of the function
/// (or of the three_state expression), one set per arc kind.
#[derive(Debug, Clone, Default)]
struct Pair {
    candidates: Vec<Candidate>,
}

fn every_side(others: &[String]) -> Vec<Vec<(String, bool)>> {
    (0..1usize << others.len())
        .map(|bits| {
            others
                .iter()
                .enumerate()
                .map(|(index, pin)| (pin.clone(), bits >> (others.len() - 1 - index) & 1 == 1))
                .collect()
        })
        .collect()
}

fn eval(expr: &Expr, side: &[(String, bool)], related: &str, level: bool) -> Result<bool> {
    let mut levels: BTreeMap<String, bool> = side.iter().cloned().collect();
    levels.insert(related.to_string(), level);
    expr.eval(&levels).map_err(|e| Error::Kit(format!("{expr}: {e}")))
}

fn edge_to(level: bool) -> Edge {
    if level {
        Edge::Rise
    } else {
        Edge::Fall
    }
}

/// Both input edges of a unate side state of a combinational arc.
fn push_combinational(
    found: &mut BTreeMap<(String, String, Kind), Pair>,
    pin: &str,
    related: &str,
    side: &[(String, bool)],
    sense: Sense,
) {
    let pair = found.entry((pin.to_string(), related.to_string(), Kind::Combinational)).or_default();
    for input in [Edge::Rise, Edge::Fall] {
        let output = if sense == Sense::Positive { input } else { input.opposite() };
        pair.candidates.push(Candidate { side: side.to_vec(), input, output, sense, stored: None });
    }
}

/// Every pin pair and kind that the function strings give, with its side states.
fn pairs(inputs: &[String], outputs: &[Output]) -> Result<BTreeMap<(String, String, Kind), Pair>> {
    let mut found: BTreeMap<(String, String, Kind), Pair> = BTreeMap::new();
    for output in outputs {
        for related in inputs {
            let others: Vec<String> = inputs.iter().filter(|pin| *pin != related).cloned().collect();
            for side in every_side(&others) {
                let off = |level| match &output.three_state {
                    Some(expr) => eval(expr, &side, related, level),
                    None => Ok(false),
                };
                let (off_low, off_high) = (off(false)?, off(true)?);

                // combinational: the output enabled on both sides of the edge
                if !off_low && !off_high {
                    let low = eval(&output.function, &side, related, false)?;
                    let high = eval(&output.function, &side, related, true)?;
                    if low != high {
                        let sense = if high { Sense::Positive } else { Sense::Negative };
                        push_combinational(&mut found, &output.pin, related, &side, sense);
                    }
                }

                // three-state: the related pin turns the driver on or off
                if off_low != off_high {
                    let enabling = edge_to(off_low);
                    let level = eval(&output.function, &side, related, off_low)?;
                    let enable_sense = if enabling == Edge::Rise { Sense::Positive } else { Sense::Negative };
                    let disable_sense = if enable_sense == Sense::Positive { Sense::Negative } else { Sense::Positive };
                    found.entry((output.pin.clone(), related.clone(), Kind::ThreeStateEnable)).or_default().candidates.push(
                        Candidate { side: side.clone(), input: enabling, output: edge_to(level), sense: enable_sense, stored: None },
                    );
                    found.entry((output.pin.clone(), related.clone(), Kind::ThreeStateDisable)).or_default().candidates.push(
                        Candidate { side: side.clone(), input: enabling.opposite(), output: edge_to(!level), sense: disable_sense, stored: None },
                    );
                }
            }
        }
    }
    Ok(found)
}

fn value(expr: &Expr, levels: &BTreeMap<String, bool>) -> Result<bool> {
    expr.eval(levels).map_err(|e| Error::Kit(format!("{expr}: {e}")))
}

/// The output's level when the stored variable holds `stored`.
fn output_level(output: &Output, storage: &Storage, side: &BTreeMap<String, bool>, stored: bool) -> Result<bool> {
    let mut levels = side.clone();
    levels.insert(storage.variable.clone(), stored);
    levels.insert(storage.complement.clone(), !stored);
    value(&output.function, &levels)
}

/// Delay arcs of a latch or flip-flop: data to output through an open latch, the
/// clock's or enable's active edge to the output, and clear and preset. Each edge
/// arc has one side state for each stored value that the edge changes.
fn storage_pairs(inputs: &[String], outputs: &[Output], storage: &Storage) -> Result<BTreeMap<(String, String, Kind), Pair>> {
    let mut found: BTreeMap<(String, String, Kind), Pair> = BTreeMap::new();
    for output in outputs {
        for related in inputs {
            let others: Vec<String> = inputs.iter().filter(|pin| *pin != related).cloned().collect();
            for side in every_side(&others) {
                let at = |level: bool| -> BTreeMap<String, bool> {
                    let mut levels: BTreeMap<String, bool> = side.iter().cloned().collect();
                    levels.insert(related.clone(), level);
                    levels
                };
                let (low, high) = (at(false), at(true));
                if !storage.idle(&low)? || !storage.idle(&high)? {
                    // clear and preset edges
                    for (expr, kind, stored) in [(&storage.clear, Kind::Clear, true), (&storage.preset, Kind::Preset, false)] {
                        let Some(expr) = expr else { continue };
                        let (before, after) = (value(expr, &low)?, value(expr, &high)?);
                        if before == after {
                            continue;
                        }
                        // the edge that turns it on, with the other one and the clock idle
                        let (from, to) = if after { (&low, &high) } else { (&high, &low) };
                        let other = if kind == Kind::Clear { &storage.preset } else { &storage.clear };
                        if let Some(other) = other {
                            if value(other, from)? || value(other, to)? {
                                continue;
                            }
                        }
                        // with the clock active, the data must hold the stored value, or the
                        // clock level would write another one before the edge
                        if (value(&storage.clock, from)? || value(&storage.clock, to)?) && value(&storage.data, from)? != stored {
                            continue;
                        }
                        let input = if after { Edge::Rise } else { Edge::Fall };
                        let (old, new) = (output_level(output, storage, from, stored)?, output_level(output, storage, to, !stored)?);
                        if old == new {
                            continue;
                        }
                        let output_edge = edge_to(new);
                        let sense = if output_edge == input { Sense::Positive } else { Sense::Negative };
                        found.entry((output.pin.clone(), related.clone(), kind)).or_default().candidates.push(Candidate {
                            side: side.clone(),
                            input,
                            output: output_edge,
                            sense,
                            stored: Some(stored),
                        });
                    }
                    continue;
                }

                // data through an open latch
                let (open_low, open_high) = (value(&storage.clock, &low)?, value(&storage.clock, &high)?);
                if storage.latch && open_low && open_high {
                    let (data_low, data_high) = (value(&storage.data, &low)?, value(&storage.data, &high)?);
                    if data_low != data_high {
                        let (old, new) = (output_level(output, storage, &low, data_low)?, output_level(output, storage, &high, data_high)?);
                        if old != new {
                            let sense = if new { Sense::Positive } else { Sense::Negative };
                            push_combinational(&mut found, &output.pin, related, &side, sense);
                        }
                    }
                }

                // the edge that opens the latch or clocks the flip-flop
                if open_low != open_high {
                    let input = if open_high { Edge::Rise } else { Edge::Fall };
                    let kind = if input == Edge::Rise { Kind::RisingEdge } else { Kind::FallingEdge };
                    let opened = if open_high { &high } else { &low };
                    let next = value(&storage.data, opened)?;
                    let stored = !next;
                    let (old, new) = (output_level(output, storage, opened, stored)?, output_level(output, storage, opened, next)?);
                    if old != new {
                        let output_edge = edge_to(new);
                        let sense = if output_edge == input { Sense::Positive } else { Sense::Negative };
                        found.entry((output.pin.clone(), related.clone(), kind)).or_default().candidates.push(Candidate {
                            side: side.clone(),
                            input,
                            output: output_edge,
                            sense,
                            stored: Some(stored),
                        });
                    }
                }
            }
        }
    }
    Ok(found)
}

/// The arcs of a cell from its function strings, split as the kit's Liberty
/// splits them. Every kit arc's sense is derived again from our side states
/// under its `when`, and a pin pair or kind that one list has and the other
/// lacks fails with the arc named.
pub fn derive(cell: &str, inputs: &[String], outputs: &[Output], storage: Option<&Storage>, kit: &[KitArc]) -> Result<Vec<Arc>> {
    let fail = |message: String| Error::Kit(format!("{cell}: {message}"));
    let derived = match storage {
        Some(storage) => storage_pairs(inputs, outputs, storage)?,
        None => pairs(inputs, outputs)?,
    };
    let mut arcs = Vec::new();

    // each kit arc against our side states; constraints are not built yet
    let mut covered: BTreeMap<(String, String, Kind), BTreeSet<Candidate>> = BTreeMap::new();
    for kit_arc in kit.iter().filter(|arc| !CONSTRAINTS.contains(&arc.timing_type.as_str())) {
        let Some(kind) = Kind::from_timing_type(&kit_arc.timing_type) else {
            return Err(fail(format!("the kit's arc {} has a timing_type that this worker does not build", kit_arc.name())));
        };
        let key = (kit_arc.pin.clone(), kit_arc.related_pin.clone(), kind);
        let Some(pair) = derived.get(&key) else {
            return Err(fail(format!("the kit has the arc {}, which the function strings do not give", kit_arc.name())));
        };

        // side states that its when allows
        let mut chosen: Vec<Candidate> = pair.candidates.clone();
        if let Some(when) = &kit_arc.when {
            let literals = parse_when(when).map_err(|e| fail(format!("when of the kit's arc {}: {e}", kit_arc.name())))?;
            if literals.iter().any(|(pin, _)| *pin == kit_arc.related_pin) {
                return Err(fail(format!("the kit's arc {} holds its related pin in its when", kit_arc.name())));
            }
            chosen.retain(|candidate| {
                literals.iter().all(|(pin, level)| candidate.side.iter().any(|(name, high)| name == pin && high == level))
            });
        }

        // a unate kit arc without a when takes the side states of its own sense
        let stated = kit_arc.timing_sense.as_deref();
        if kit_arc.when.is_none() && kind == Kind::Combinational {
            match stated {
                Some("positive_unate") => chosen.retain(|candidate| candidate.sense == Sense::Positive),
                Some("negative_unate") => chosen.retain(|candidate| candidate.sense == Sense::Negative),
                _ => {}
            }
        }
        let senses: BTreeSet<Sense> = chosen.iter().map(|candidate| candidate.sense).collect();
        let Some(sense) = Sense::of(&senses) else {
            return Err(fail(format!("no side state moves {} under the kit's arc {}", kit_arc.pin, kit_arc.name())));
        };
        if let Some(stated) = stated {
            if stated != sense.name() {
                return Err(fail(format!("the kit's arc {} is {sense} by the function strings", kit_arc.name(), sense = sense.name())));
            }
        }
        covered.entry(key).or_default().extend(chosen.iter().cloned());
        arcs.push(Arc {
            pin: kit_arc.pin.clone(),
            related_pin: kit_arc.related_pin.clone(),
            kind,
            sense,
            when: kit_arc.when.clone(),
            candidates: chosen,
        });
    }

    // every derived side state lies under some kit arc
    for (key, pair) in &derived {
        let (pin, related, kind) = key;
        let under = covered.get(key);
        let missing: Vec<&Candidate> =
            pair.candidates.iter().filter(|candidate| !under.is_some_and(|set| set.contains(candidate))).collect();
        if under.is_none() {
            let senses: BTreeSet<Sense> = pair.candidates.iter().map(|candidate| candidate.sense).collect();
            let sense = Sense::of(&senses).map(Sense::name).unwrap_or("no sense");
            return Err(fail(format!(
                "the function strings give the arc {related} to {pin} {} {sense}, which the kit lacks",
                kind.timing_type()
            )));
        }
        if let Some(first) = missing.first() {
            return Err(fail(format!(
                "the kit's {} arcs of {related} to {pin} leave out the side state {} ({} input)",
                kind.timing_type(),
                first.when(),
                first.input.name()
            )));
        }
    }
    Ok(arcs)
}

// ===========================================================================
// Tests
// ===========================================================================

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn kit_arc(pin: &str, related: &str, timing_type: &str, sense: &str, when: Option<&str>) -> KitArc {
        KitArc {
            pin:          pin.into(),
            related_pin:  related.into(),
            timing_type:  timing_type.into(),
            timing_sense: Some(sense.into()),
            when:         when.map(Into::into),
        }
    }

    #[test]
    fn nand2_is_negative_unate_with_one_side_state_each() {
        let outputs = [Output::parse("Y", "!(A&B)", None).unwrap()];
        let kit = [
            kit_arc("Y", "A", "combinational", "negative_unate", None),
            kit_arc("Y", "B", "combinational", "negative_unate", None),
        ];
        let arcs = derive("nand2", &names(&["A", "B"]), &outputs, None, &kit).unwrap();
        assert_eq!(arcs.len(), 2, "arcs {arcs:?}");
        let rise = arcs[0].candidates_for(Edge::Rise);
        assert_eq!(rise.len(), 1, "output rise candidates {rise:?}");
        assert_eq!((rise[0].when(), rise[0].input), ("B".to_string(), Edge::Fall));
    }

    #[test]
    fn a_wrong_sense_or_a_missing_arc_fails_with_the_arc_named() {
        let outputs = [Output::parse("Y", "!(A&B)", None).unwrap()];
        let wrong = [
            kit_arc("Y", "A", "combinational", "positive_unate", None),
            kit_arc("Y", "B", "combinational", "negative_unate", None),
        ];
        let err = derive("nand2", &names(&["A", "B"]), &outputs, None, &wrong).unwrap_err().to_string();
        assert!(err.contains("A to Y combinational positive_unate"), "message: {err}");

        let short = [kit_arc("Y", "A", "combinational", "negative_unate", None)];
        let err = derive("nand2", &names(&["A", "B"]), &outputs, None, &short).unwrap_err().to_string();
        assert!(err.contains("B to Y combinational negative_unate") && err.contains("kit lacks"), "message: {err}");

        let extra = [
            kit_arc("Y", "A", "combinational", "negative_unate", None),
            kit_arc("Y", "B", "combinational", "negative_unate", None),
            kit_arc("Y", "C", "combinational", "negative_unate", None),
        ];
        let err = derive("nand2", &names(&["A", "B"]), &outputs, None, &extra).unwrap_err().to_string();
        assert!(err.contains("C to Y"), "message: {err}");
    }

    #[test]
    fn mux_select_split_by_sense_or_by_when() {
        let outputs = [Output::parse("X", "(A0&!S)|(A1&S)", None).unwrap()];
        let inputs = names(&["A0", "A1", "S"]);

        // a positive and a negative arc without when
        let split = [
            kit_arc("X", "A0", "combinational", "positive_unate", None),
            kit_arc("X", "A1", "combinational", "positive_unate", None),
            kit_arc("X", "S", "combinational", "positive_unate", None),
            kit_arc("X", "S", "combinational", "negative_unate", None),
        ];
        let arcs = derive("mux2", &inputs, &outputs, None, &split).unwrap();
        let positive = &arcs[2];
        assert_eq!(positive.candidates.len(), 2, "candidates {:?}", positive.candidates);
        assert!(positive.candidates.iter().all(|c| c.side == vec![("A0".into(), false), ("A1".into(), true)]));

        // conditional arcs and a non-unate default
        let conditional = [
            kit_arc("X", "A0", "combinational", "positive_unate", None),
            kit_arc("X", "A1", "combinational", "positive_unate", None),
            kit_arc("X", "S", "combinational", "positive_unate", Some("!A0&A1")),
            kit_arc("X", "S", "combinational", "non_unate", None),
        ];
        let arcs = derive("mux2", &inputs, &outputs, None, &conditional).unwrap();
        assert_eq!(arcs[3].candidates.len(), 4, "default arc candidates {:?}", arcs[3].candidates);

        // a when whose sense the function contradicts
        let contradicted = [
            kit_arc("X", "A0", "combinational", "positive_unate", None),
            kit_arc("X", "A1", "combinational", "positive_unate", None),
            kit_arc("X", "S", "combinational", "positive_unate", Some("A0&!A1")),
            kit_arc("X", "S", "combinational", "non_unate", None),
        ];
        let err = derive("mux2", &inputs, &outputs, None, &contradicted).unwrap_err().to_string();
        assert!(err.contains("negative_unate by the function"), "message: {err}");
    }

    #[test]
    fn three_state_enable_and_disable_of_an_active_low_enable() {
        let outputs = [Output::parse("Z", "A", Some("TE_B")).unwrap()];
        let kit = [
            kit_arc("Z", "A", "combinational", "positive_unate", None),
            kit_arc("Z", "TE_B", "three_state_disable", "positive_unate", None),
            kit_arc("Z", "TE_B", "three_state_enable", "negative_unate", None),
        ];
        let arcs = derive("ebufn", &names(&["A", "TE_B"]), &outputs, None, &kit).unwrap();
        let data = &arcs[0];
        assert!(data.candidates.iter().all(|c| c.side == vec![("TE_B".into(), false)]), "{:?}", data.candidates);

        let enable = &arcs[2];
        let rise = enable.candidates_for(Edge::Rise);
        assert_eq!((rise.len(), rise[0].input, rise[0].when()), (1, Edge::Fall, "A".to_string()));

        // disable: rise is 0 to Z, so A is low
        let disable = &arcs[1];
        let rise = disable.candidates_for(Edge::Rise);
        assert_eq!((rise.len(), rise[0].input, rise[0].when()), (1, Edge::Rise, "!A".to_string()));
    }

    fn storage(kind: &str, attributes: &[(&str, &str)]) -> Storage {
        let attributes: Vec<(String, String)> = attributes.iter().map(|(k, v)| (k.to_string(), v.to_string())).collect();
        Storage::parse(kind, &names(&["IQ", "IQN"]), &attributes).unwrap()
    }

    #[test]
    fn latch_data_and_enable_arcs() {
        let latch = storage("latch", &[("data_in", "D"), ("enable", "GATE")]);
        let outputs = [Output::parse("Q", "IQ", None).unwrap()];
        let kit = [
            kit_arc("Q", "D", "combinational", "positive_unate", None),
            kit_arc("Q", "GATE", "rising_edge", "non_unate", None),
            kit_arc("D", "GATE", "setup_falling", "positive_unate", None),
        ];
        let arcs = derive("dlhq", &names(&["D", "GATE"]), &outputs, Some(&latch), &kit).unwrap();
        assert_eq!(arcs.len(), 2, "arcs {arcs:?}");
        assert!(arcs[0].candidates.iter().all(|c| c.side == vec![("GATE".into(), true)] && c.stored.is_none()), "{:?}", arcs[0].candidates);

        // Q rises from a stored 0 with D high, and falls from a stored 1 with D low
        let enable = &arcs[1];
        let rise = enable.candidates_for(Edge::Rise);
        let fall = enable.candidates_for(Edge::Fall);
        assert_eq!((rise.len(), rise[0].stored, rise[0].when()), (1, Some(false), "D&stored 0".to_string()));
        assert_eq!((fall.len(), fall[0].stored, fall[0].input), (1, Some(true), Edge::Rise));
    }

    #[test]
    fn flip_flop_clock_and_clear_arcs() {
        let flop = storage("ff", &[("next_state", "D"), ("clocked_on", "CLK"), ("clear", "!RESET_B")]);
        let outputs = [Output::parse("Q", "IQ", None).unwrap()];
        let kit = [
            kit_arc("Q", "CLK", "rising_edge", "non_unate", None),
            kit_arc("Q", "RESET_B", "clear", "positive_unate", None),
            kit_arc("D", "CLK", "hold_rising", "positive_unate", None),
        ];
        let arcs = derive("dfrbpq", &names(&["CLK", "D", "RESET_B"]), &outputs, Some(&flop), &kit).unwrap();
        let clock = &arcs[0];
        assert!(clock.candidates.iter().all(|c| c.side.contains(&("RESET_B".into(), true))), "{:?}", clock.candidates);
        assert_eq!(clock.candidates.len(), 2, "{:?}", clock.candidates);

        // clear: RESET_B falls from a stored 1, so Q falls alone, with CLK low at either
        // D, and with CLK high only where D holds the 1
        let clear = &arcs[1];
        assert!(clear.candidates_for(Edge::Rise).is_empty(), "{:?}", clear.candidates);
        let fall = clear.candidates_for(Edge::Fall);
        assert!(fall.iter().all(|c| c.stored == Some(true) && c.input == Edge::Fall), "{fall:?}");
        let states: Vec<String> = fall.iter().map(|c| c.when()).collect();
        assert_eq!(states, ["!CLK&!D&stored 1", "!CLK&D&stored 1", "CLK&D&stored 1"], "clear side states");

        // a kit without the clear arc lacks one that the ff group gives
        let err = derive("dfrbpq", &names(&["CLK", "D", "RESET_B"]), &outputs, Some(&flop), &kit[..1]).unwrap_err().to_string();
        assert!(err.contains("RESET_B to Q clear"), "message: {err}");
    }

    #[test]
    fn an_unknown_timing_type_fails() {
        let outputs = [Output::parse("Y", "!A", None).unwrap()];
        let kit = [kit_arc("Y", "A", "rising_edge", "non_unate", None)];
        let err = derive("inv", &names(&["A"]), &outputs, None, &kit).unwrap_err().to_string();
        assert!(err.contains("rising_edge"), "message: {err}");
    }
}
