// ---------------------------------------------------------------------------
// liberty/read.rs : Liberty reader for kit and foldleak libraries
// ---------------------------------------------------------------------------

use std::path::Path;

use super::error::LibertyError;

// ===========================================================================
// Library model
// ===========================================================================

#[derive(Debug, Clone)]
pub struct Library {
    pub name: String,
    pub units: Units,
    pub nom_voltage: Option<f64>,
    pub nom_temperature: Option<f64>,
    pub nom_process: Option<f64>,
    pub operating_conditions: Vec<OperatingConditions>,
    pub default_operating_conditions: Option<String>,
    pub voltage_map: Vec<(String, f64)>,
    pub comment: Option<String>,
    /// Delay and slew thresholds of the header, each absent unless written.
    pub thresholds: Thresholds,
    /// `lu_table_template` and `power_lut_template` groups in file order.
    pub templates: Vec<Template>,
    pub cells: Vec<Cell>,
    pub warnings: usize,
}

/// Header thresholds in percent of the swing. An absent one stays absent:
/// Liberty's defaults are not taken, the caller decides.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Thresholds {
    pub input_rise_pct: Option<f64>,
    pub input_fall_pct: Option<f64>,
    pub output_rise_pct: Option<f64>,
    pub output_fall_pct: Option<f64>,
    pub slew_lower_rise_pct: Option<f64>,
    pub slew_lower_fall_pct: Option<f64>,
    pub slew_upper_rise_pct: Option<f64>,
    pub slew_upper_fall_pct: Option<f64>,
    pub slew_derate: Option<f64>,
}

/// A table template, `kind` is `lu_table_template` or `power_lut_template`.
/// Index lists are empty where the template writes none.
#[derive(Debug, Clone, PartialEq)]
pub struct Template {
    pub kind: String,
    pub name: String,
    /// variable_1, variable_2, variable_3 in order
    pub variables: Vec<String>,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub index_3: Vec<f64>,
}

// SI value of one library unit
#[derive(Debug, Clone)]
pub struct Units {
    pub leakage_power_w: f64,
    pub capacitance_f: f64,
    pub voltage_v: Option<f64>,
    pub time_s: Option<f64>,
    pub current_a: Option<f64>,
}

#[derive(Debug, Clone)]
pub struct OperatingConditions {
    pub name: String,
    pub process: Option<f64>,
    pub voltage: Option<f64>,
    pub temperature: Option<f64>,
}

#[derive(Debug, Clone)]
pub struct Cell {
    pub name: String,
    pub area: Option<f64>,
    pub cell_leakage_power: Option<f64>,
    pub leakage: Vec<Leakage>,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<Pin>,
    pub storage: Vec<Storage>,
}

#[derive(Debug, Clone)]
pub struct Leakage {
    pub when: Option<String>,
    pub value: f64,
    pub related_pg_pin: Option<String>,
}

#[derive(Debug, Clone)]
pub struct PgPin {
    pub name: String,
    pub pg_type: Option<String>,
    pub voltage_name: Option<String>,
}

#[derive(Debug, Clone)]
pub struct Pin {
    pub name: String,
    pub direction: String,
    pub function: Option<String>,
    pub three_state: Option<String>,
    /// `clock : true`, the pin that opens a latch or clocks a flip-flop.
    pub clock: bool,
    pub capacitance: Option<f64>,
    pub related_power_pin: Option<String>,
    pub related_ground_pin: Option<String>,
    pub max_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    /// `timing()` groups: delay arcs on outputs, constraint arcs on the
    /// constrained input.
    pub timings: Vec<Timing>,
}

/// One `timing()` group, tables in library units (time_unit, capacitive_load_unit).
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    /// as written, several pins stay one string
    pub related_pin: String,
    /// `combinational` when the group names none
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    pub tables: Vec<Table>,
    /// line of the `timing` group
    pub line: usize,
}

/// One NLDM table of a timing group. `values[i][j]` is the entry at
/// `index_1[i]`, `index_2[j]`; a one-dimensional table is one row and a
/// `scalar` table one row of one value. Indices missing from the group are
/// the template's.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    /// cell_rise, cell_fall, rise_transition, fall_transition, rise_constraint, ...
    pub kind: String,
    /// template name, or `scalar`
    pub template: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone)]
pub struct Storage {
    pub kind: String,
    pub variables: Vec<String>,
    pub attributes: Vec<(String, String)>,
}

impl Library {
    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|cell| cell.name == name)
    }

    /// Template of this kind (`lu_table_template`, `power_lut_template`) and name.
    pub fn template(&self, kind: &str, name: &str) -> Option<&Template> {
        self.templates.iter().find(|template| template.kind == kind && template.name == name)
    }
}

impl Thresholds {
    /// Liberty names of the header attributes that the library leaves out.
    pub fn missing(&self) -> Vec<&'static str> {
        [
            (self.input_rise_pct, "input_threshold_pct_rise"),
            (self.input_fall_pct, "input_threshold_pct_fall"),
            (self.output_rise_pct, "output_threshold_pct_rise"),
            (self.output_fall_pct, "output_threshold_pct_fall"),
            (self.slew_lower_rise_pct, "slew_lower_threshold_pct_rise"),
            (self.slew_lower_fall_pct, "slew_lower_threshold_pct_fall"),
            (self.slew_upper_rise_pct, "slew_upper_threshold_pct_rise"),
            (self.slew_upper_fall_pct, "slew_upper_threshold_pct_fall"),
            (self.slew_derate, "slew_derate_from_library"),
        ]
        .into_iter()
        .filter(|(value, _)| value.is_none())
        .map(|(_, name)| name)
        .collect()
    }
}

impl Cell {
    /// Input pins in the library's pin order, which orders every state.
    pub fn input_pins(&self) -> Vec<String> {
        self.pins
            .iter()
            .filter(|pin| pin.direction.eq_ignore_ascii_case("input"))
            .map(|pin| pin.name.clone())
            .collect()
    }

    /// Every timing group with the pin that holds it, in pin order.
    pub fn timings(&self) -> Vec<(&Pin, &Timing)> {
        self.pins.iter().flat_map(|pin| pin.timings.iter().map(move |timing| (pin, timing))).collect()
    }
}

pub fn read(path: &Path) -> Result<Library, LibertyError> {
    let text = std::fs::read_to_string(path)
        .map_err(|source| LibertyError::Io { path: path.to_path_buf(), source })?;
    parse(&text).map_err(|error| LibertyError::InFile { path: path.to_path_buf(), source: Box::new(error) })
}

pub fn parse(text: &str) -> Result<Library, LibertyError> {
    let root = Parser::new(text).file()?;
    Lower::default().library(&root)
}

// ===========================================================================
// Lexer
// ===========================================================================

#[derive(Debug, Clone, Copy, PartialEq)]
enum Kind {
    Word,
    Text,
    Open,
    Close,
    BraceOpen,
    BraceClose,
    Colon,
    Semicolon,
    Comma,
    End,
}

#[derive(Debug, Clone, Copy)]
struct Token<'a> {
    kind: Kind,
    text: &'a str,
    start: usize,
    end: usize,
    line: usize,
}

struct Lexer<'a> {
    text: &'a str,
    bytes: &'a [u8],
    position: usize,
    line: usize,
}

impl<'a> Lexer<'a> {
    fn new(text: &'a str) -> Self {
        Lexer { text, bytes: text.as_bytes(), position: 0, line: 1 }
    }

    fn syntax(&self, line: usize, message: String) -> LibertyError {
        LibertyError::Syntax { line, message }
    }

    // whitespace, comments and line continuations
    fn skip_blank(&mut self) -> Result<(), LibertyError> {
        while self.position < self.bytes.len() {
            match self.bytes[self.position] {
                b'\n' => {
                    self.line += 1;
                    self.position += 1;
                }
                b' ' | b'\t' | b'\r' | 0x0c => self.position += 1,
                b'\\' => {
                    let mut next = self.position + 1;
                    while next < self.bytes.len() && matches!(self.bytes[next], b' ' | b'\t' | b'\r') {
                        next += 1;
                    }
                    if next < self.bytes.len() && self.bytes[next] == b'\n' {
                        self.position = next;
                    } else {
                        return Ok(());
                    }
                }
                b'/' if self.bytes.get(self.position + 1) == Some(&b'*') => {
                    let line = self.line;
                    let body = self.position + 2;
                    let Some(length) = self.text[body..].find("*/") else {
                        return Err(self.syntax(line, "comment is never closed".into()));
                    };
                    // an opener inside a comment means a close went missing and cells were swallowed
                    if self.text[body..body + length].contains("/*") {
                        return Err(self.syntax(line, "comment holds another '/*', so a '*/' is missing".into()));
                    }
                    self.line += self.text[body..body + length].matches('\n').count();
                    self.position = body + length + 2;
                }
                b'/' if self.bytes.get(self.position + 1) == Some(&b'/') => {
                    while self.position < self.bytes.len() && self.bytes[self.position] != b'\n' {
                        self.position += 1;
                    }
                }
                _ => return Ok(()),
            }
        }
        Ok(())
    }

    fn next(&mut self) -> Result<Token<'a>, LibertyError> {
        self.skip_blank()?;
        let start = self.position;
        let line = self.line;
        let token = |kind, text, end| Token { kind, text, start, end, line };
        let Some(&byte) = self.bytes.get(start) else {
            return Ok(token(Kind::End, "", start));
        };

        // punctuation
        let single = match byte {
            b'(' => Some(Kind::Open),
            b')' => Some(Kind::Close),
            b'{' => Some(Kind::BraceOpen),
            b'}' => Some(Kind::BraceClose),
            b':' => Some(Kind::Colon),
            b';' => Some(Kind::Semicolon),
            b',' => Some(Kind::Comma),
            _ => None,
        };
        if let Some(kind) = single {
            self.position += 1;
            return Ok(token(kind, &self.text[start..start + 1], start + 1));
        }

        // quoted string, backslash escapes the next character
        if byte == b'"' {
            let mut position = start + 1;
            while position < self.bytes.len() {
                match self.bytes[position] {
                    b'"' => {
                        self.position = position + 1;
                        return Ok(token(Kind::Text, &self.text[start + 1..position], position + 1));
                    }
                    b'\\' if position + 1 < self.bytes.len() => {
                        if self.bytes[position + 1] == b'\n' {
                            self.line += 1;
                        }
                        position += 2;
                    }
                    b'\n' => {
                        self.line += 1;
                        position += 1;
                    }
                    _ => position += 1,
                }
            }
            return Err(self.syntax(line, "string is never closed".into()));
        }

        // bare word
        let mut position = start;
        while position < self.bytes.len() {
            let byte = self.bytes[position];
            if byte.is_ascii_whitespace() || b"(){}:;,\"".contains(&byte) {
                break;
            }
            if byte == b'/' && matches!(self.bytes.get(position + 1), Some(b'*') | Some(b'/')) {
                break;
            }
            position += 1;
        }
        self.position = position;
        Ok(token(Kind::Word, &self.text[start..position], position))
    }
}

// ===========================================================================
// Parser to a plain group tree
// ===========================================================================

const MAX_DEPTH: usize = 32;

#[derive(Debug)]
struct Group<'a> {
    kind: &'a str,
    args: Vec<&'a str>,
    line: usize,
    items: Vec<Item<'a>>,
}

#[derive(Debug)]
enum Item<'a> {
    Simple { name: &'a str, value: &'a str, line: usize },
    Complex { name: &'a str, args: Vec<&'a str>, line: usize },
    Group(Group<'a>),
}

struct Parser<'a> {
    lexer: Lexer<'a>,
    peeked: Option<Token<'a>>,
}

fn describe(token: &Token) -> String {
    match token.kind {
        Kind::End => "end of file".into(),
        Kind::Text => format!("string \"{}\"", token.text),
        _ => format!("'{}'", token.text),
    }
}

impl<'a> Parser<'a> {
    fn new(text: &'a str) -> Self {
        Parser { lexer: Lexer::new(text), peeked: None }
    }

    fn next(&mut self) -> Result<Token<'a>, LibertyError> {
        match self.peeked.take() {
            Some(token) => Ok(token),
            None => self.lexer.next(),
        }
    }

    fn peek(&mut self) -> Result<Token<'a>, LibertyError> {
        if self.peeked.is_none() {
            self.peeked = Some(self.lexer.next()?);
        }
        Ok(self.peeked.unwrap())
    }

    fn unexpected(token: &Token, wanted: &str) -> LibertyError {
        LibertyError::Syntax { line: token.line, message: format!("expected {wanted}, found {}", describe(token)) }
    }

    // exactly one library group and nothing after it
    fn file(&mut self) -> Result<Group<'a>, LibertyError> {
        let first = self.next()?;
        if first.kind != Kind::Word {
            return Err(Self::unexpected(&first, "a library group"));
        }
        let root = match self.statement(first, 1)? {
            Item::Group(group) if group.kind == "library" => group,
            _ => return Err(Self::unexpected(&first, "a library group")),
        };
        let last = self.next()?;
        if last.kind != Kind::End {
            return Err(LibertyError::Syntax {
                line: last.line,
                message: format!("{} after the library group closed", describe(&last)),
            });
        }
        Ok(root)
    }

    fn statement(&mut self, name: Token<'a>, depth: usize) -> Result<Item<'a>, LibertyError> {
        let after = self.next()?;
        match after.kind {
            Kind::Colon => self.simple(name),
            Kind::Open => {
                let args = self.args()?;
                match self.peek()?.kind {
                    Kind::BraceOpen => {
                        self.next()?;
                        if depth > MAX_DEPTH {
                            return Err(LibertyError::Syntax {
                                line: name.line,
                                message: format!("groups nested deeper than {MAX_DEPTH}"),
                            });
                        }
                        let items = self.body(name, depth)?;
                        Ok(Item::Group(Group { kind: name.text, args, line: name.line, items }))
                    }
                    Kind::Semicolon => {
                        self.next()?;
                        Ok(Item::Complex { name: name.text, args, line: name.line })
                    }
                    _ => Ok(Item::Complex { name: name.text, args, line: name.line }),
                }
            }
            _ => Err(Self::unexpected(&after, &format!("':' or '(' after '{}'", name.text))),
        }
    }

    // value runs to the semicolon, several bare words are kept as written
    fn simple(&mut self, name: Token<'a>) -> Result<Item<'a>, LibertyError> {
        let first = self.next()?;
        if !matches!(first.kind, Kind::Word | Kind::Text) {
            return Err(Self::unexpected(&first, &format!("a value for {}", name.text)));
        }
        let mut last = first;
        if first.kind == Kind::Word {
            while self.peek()?.kind == Kind::Word {
                last = self.next()?;
            }
        }
        let end = self.next()?;
        if end.kind != Kind::Semicolon {
            return Err(Self::unexpected(&end, &format!("';' after the {} value", name.text)));
        }
        let value = if first.kind == Kind::Text { first.text } else { &self.lexer.text[first.start..last.end] };
        Ok(Item::Simple { name: name.text, value, line: name.line })
    }

    fn args(&mut self) -> Result<Vec<&'a str>, LibertyError> {
        let mut args = Vec::new();
        let mut wants_value = true;
        loop {
            let token = self.next()?;
            match token.kind {
                Kind::Word | Kind::Text => {
                    args.push(token.text);
                    wants_value = false;
                }
                Kind::Comma if !wants_value => wants_value = true,
                Kind::Close if args.is_empty() || !wants_value => return Ok(args),
                _ => return Err(Self::unexpected(&token, "an argument or ')'")),
            }
        }
    }

    fn body(&mut self, open: Token<'a>, depth: usize) -> Result<Vec<Item<'a>>, LibertyError> {
        let mut items = Vec::new();
        loop {
            let token = self.next()?;
            match token.kind {
                Kind::BraceClose => return Ok(items),
                Kind::Word => items.push(self.statement(token, depth + 1)?),
                Kind::End => {
                    return Err(LibertyError::Syntax {
                        line: token.line,
                        message: format!("end of file inside {} group opened at line {}", open.text, open.line),
                    })
                }
                _ => return Err(Self::unexpected(&token, "an attribute, a group or '}'")),
            }
        }
    }
}

// ===========================================================================
// Group tree to library model
// ===========================================================================

// Standard Liberty names that hold timing, power tables, limits, test and
// tool hints are skipped without a warning. Anything else the model leaves
// out counts one warning.
const LIBRARY_SKIP: &[&str] = &[
    "bus_naming_style",               "date",
    "default_cell_leakage_power",     "default_fanout_load",
    "default_inout_pin_cap",          "default_input_pin_cap",
    "default_leakage_power_density",  "default_max_capacitance",
    "default_max_fanout",             "default_max_transition",
    "default_output_pin_cap",         "default_wire_load",
    "default_wire_load_area",         "default_wire_load_capacitance",
    "default_wire_load_mode",         "default_wire_load_resistance",
    "default_wire_load_selection",    "delay_model",
    "in_place_swap_mode",             "input_voltage",
    "library_features",               "normalized_driver_waveform",
    "output_voltage",                 "pulling_resistance_unit",
    "revision",                       "simulation",
    "technology",                     "wire_load",
    "wire_load_selection",
];

const CELL_SKIP: &[&str] = &[
    "always_on",            "cell_footprint",
    "clock_gating_integrated_cell",
    "dont_touch",           "dont_use",
    "driver_waveform_fall", "driver_waveform_rise",
    "input_voltage_range",  "output_voltage_range",
    "is_decap_cell",        "is_filler_cell",
    "is_isolation_cell",    "is_level_shifter",
    "level_shifter_type",   "test_cell",
];

const PIN_SKIP: &[&str] = &[
    "always_on",
    "ccsn_first_stage",          "ccsn_last_stage",
    "clock_gate_clock_pin",      "clock_gate_enable_pin",
    "clock_gate_out_pin",        "clock_gate_test_pin",
    "driver_type",               "input_signal_level",
    "fall_capacitance",          "rise_capacitance",
    "fall_capacitance_range",    "rise_capacitance_range",
    "internal_node",             "state_function",
    "internal_power",            "min_capacitance",
    "isolation_cell_data_pin",   "isolation_cell_enable_pin",
    "level_shifter_data_pin",    "nextstate_type",
    "power_down_function",
    "input_voltage",             "output_voltage",
];

// Attributes of a timing group that name no arc and hold no table, and the
// noise stages that a pin may carry as well. Other groups than the NLDM
// tables below (ccs current, receiver capacitance, ocv) count warnings.
const TIMING_SKIP: &[&str] = &[
    "related_output_pin",        "sdf_edges",
    "sdf_cond_start",            "sdf_cond_end",
    "ccsn_first_stage",          "ccsn_last_stage",
];

// NLDM tables of a timing group, all in one layout
const TABLE_KINDS: &[&str] = &[
    "cell_rise",                 "cell_fall",
    "rise_transition",           "fall_transition",
    "rise_constraint",           "fall_constraint",
    "rise_propagation",          "fall_propagation",
    "retaining_rise",            "retaining_fall",
    "retain_rise_slew",          "retain_fall_slew",
];

const TEMPLATE_KINDS: &[&str] = &["lu_table_template", "power_lut_template"];

const PG_PIN_SKIP: &[&str] = &["physical_connection", "related_bias_pin"];

const OPERATING_SKIP: &[&str] = &["tree_type"];

const DIRECTIONS: &[&str] = &["input", "output", "inout", "internal"];

#[derive(Default)]
struct Lower {
    warnings: usize,
    first_warning: Option<String>,
    defined: Vec<(String, String)>,
}

fn value_error(line: usize, place: &str, attribute: &str, value: &str, reason: &str) -> LibertyError {
    LibertyError::Value {
        line,
        place: place.to_string(),
        attribute: attribute.to_string(),
        value: value.to_string(),
        reason: reason.to_string(),
    }
}

fn number(value: &str, line: usize, place: &str, attribute: &str) -> Result<f64, LibertyError> {
    match value.trim().parse::<f64>() {
        Ok(number) if number.is_finite() => Ok(number),
        _ => Err(value_error(line, place, attribute, value, "is not a finite number")),
    }
}

// "10nW" style unit against its base symbol
fn unit_scale(value: &str, base: &str, line: usize, place: &str, attribute: &str) -> Result<f64, LibertyError> {
    let bad = |reason| value_error(line, place, attribute, value, reason);
    let text = value.trim();
    let split = text.find(|c: char| !(c.is_ascii_digit() || c == '.')).unwrap_or(text.len());
    let multiplier = match text[..split].parse::<f64>() {
        Ok(multiplier) if multiplier.is_finite() && multiplier > 0.0 => multiplier,
        _ => return Err(bad("has no positive multiplier")),
    };
    let symbol = text[split..].trim();
    let prefix = if symbol.eq_ignore_ascii_case(base) {
        1.0
    } else {
        let mut chars = symbol.chars();
        let prefix = match chars.next() {
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            _ => return Err(bad(&format!("is not a unit of {base}"))),
        };
        if !chars.as_str().eq_ignore_ascii_case(base) {
            return Err(bad(&format!("is not a unit of {base}")));
        }
        prefix
    };
    Ok(multiplier * prefix)
}

fn one_name<'a>(group: &Group<'a>, place: &str) -> Result<&'a str, LibertyError> {
    match group.args.as_slice() {
        [name] if !name.is_empty() => Ok(name),
        _ => Err(value_error(group.line, place, group.kind, &group.args.join(", "), "needs exactly one name")),
    }
}

// "variable_2" is ("variable", 1), "index_3" is ("index", 2)
fn axis(name: &str) -> Option<(&'static str, usize)> {
    match name {
        "variable_1" => Some(("variable", 0)),
        "variable_2" => Some(("variable", 1)),
        "variable_3" => Some(("variable", 2)),
        "index_1" => Some(("index", 0)),
        "index_2" => Some(("index", 1)),
        "index_3" => Some(("index", 2)),
        _ => None,
    }
}

// Numbers of an index or of one values row: each argument a quoted list
// separated by commas, a backslash before a line end inside it is blank.
// The tables of a kit hold most of its bytes, so one pass reads plain
// decimals and leaves any other entry to str::parse.
fn numbers(args: &[&str], line: usize, place: &str, attribute: &str) -> Result<Vec<f64>, LibertyError> {
    let blank = |byte: u8| byte.is_ascii_whitespace() || byte == b'\\';
    let mut found = Vec::with_capacity(8);
    for arg in args {
        let bytes = arg.as_bytes();
        let mut at = 0;
        loop {
            while at < bytes.len() && blank(bytes[at]) {
                at += 1;
            }
            let start = at;
            let mut number = decimal(bytes, &mut at);
            let mut end = at;
            while at < bytes.len() && blank(bytes[at]) {
                at += 1;
            }
            if at < bytes.len() && bytes[at] != b',' {
                number = None;
                while at < bytes.len() && bytes[at] != b',' {
                    at += 1;
                }
                end = at;
                while end > start && blank(bytes[end - 1]) {
                    end -= 1;
                }
            }
            match number.or_else(|| arg[start..end].parse::<f64>().ok()) {
                Some(number) if number.is_finite() => found.push(number),
                _ => return Err(value_error(line, place, attribute, &arg[start..end], "is not a finite number")),
            }
            if at == bytes.len() {
                break;
            }
            at += 1;
        }
    }
    Ok(found)
}

// A plain decimal such as "-0.0123400" from `at`, which it leaves after the
// last sign, digit or point. Without an exponent, and with digits and scale
// exact in a double, one division rounds as str::parse does; otherwise None.
fn decimal(bytes: &[u8], at: &mut usize) -> Option<f64> {
    const SCALE: [f64; 23] = [
        1e0, 1e1, 1e2, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9, 1e10, 1e11, 1e12, 1e13, 1e14, 1e15, 1e16, 1e17, 1e18, 1e19,
        1e20, 1e21, 1e22,
    ];
    let mut position = *at;
    let negative = bytes.get(position) == Some(&b'-');
    if negative || bytes.get(position) == Some(&b'+') {
        position += 1;
    }
    // nineteen digits cannot overflow, more are left to str::parse
    let mut mantissa: u64 = 0;
    let mut digits = 0usize;
    let mut point = None;
    while position < bytes.len() {
        let byte = bytes[position];
        if byte.is_ascii_digit() {
            mantissa = mantissa.wrapping_mul(10).wrapping_add(u64::from(byte - b'0'));
            digits += 1;
        } else if byte == b'.' && point.is_none() {
            point = Some(digits);
        } else {
            break;
        }
        position += 1;
    }
    *at = position;
    let exact = digits <= 19;
    let places = digits - point.unwrap_or(digits);
    if !exact || digits == 0 || mantissa > 1 << 53 || places >= SCALE.len() {
        return None;
    }
    let value = mantissa as f64 / SCALE[places];
    Some(if negative { -value } else { value })
}

impl Lower {
    fn known(&self, scope: &str, list: &[&str], name: &str) -> bool {
        list.contains(&name) || self.defined.iter().any(|(group, attribute)| group == scope && attribute == name)
    }

    fn skip(&mut self, scope: &str, list: &[&str], item: &Item, place: &str) {
        let (name, line) = match item {
            Item::Simple { name, line, .. } | Item::Complex { name, line, .. } => (*name, *line),
            Item::Group(group) => (group.kind, group.line),
        };
        if !self.known(scope, list, name) {
            self.warn(line, name, place);
        }
    }

    fn warn(&mut self, line: usize, name: &str, place: &str) {
        self.warnings += 1;
        self.first_warning.get_or_insert_with(|| format!("line {line}, {name} in {place}"));
    }

    fn library(mut self, root: &Group) -> Result<Library, LibertyError> {
        let name = one_name(root, "library")?.to_string();
        let place = format!("library {name}");

        // user attributes declared by define()
        for item in &root.items {
            if let Item::Complex { name: "define", args, line } = item {
                match args.as_slice() {
                    [attribute, group, _] => self.defined.push((group.to_string(), attribute.to_string())),
                    _ => return Err(value_error(*line, &place, "define", &args.join(", "), "needs three arguments")),
                }
            }
        }

        let mut leakage_power_w = None;
        let mut capacitance_f = None;
        let mut voltage_v = None;
        let mut time_s = None;
        let mut current_a = None;
        let mut library = Library {
            name,
            units: Units { leakage_power_w: 0.0, capacitance_f: 0.0, voltage_v: None, time_s: None, current_a: None },
            nom_voltage: None,
            nom_temperature: None,
            nom_process: None,
            operating_conditions: Vec::new(),
            default_operating_conditions: None,
            voltage_map: Vec::new(),
            comment: None,
            thresholds: Thresholds::default(),
            templates: Vec::new(),
            cells: Vec::new(),
            warnings: 0,
        };

        // templates first, so that a table finds its template wherever the header puts it
        for item in &root.items {
            if let Item::Group(group) = item {
                if TEMPLATE_KINDS.contains(&group.kind) {
                    let template = self.template(group, &place)?;
                    if library.template(&template.kind, &template.name).is_some() {
                        return Err(LibertyError::Duplicate {
                            line: group.line,
                            place: place.clone(),
                            what: format!("{} {}", template.kind, template.name),
                        });
                    }
                    library.templates.push(template);
                }
            }
        }

        for item in &root.items {
            match item {
                Item::Simple { name, value, line } => {
                    let line = *line;
                    let unit = |slot: &mut Option<f64>, base| -> Result<(), LibertyError> {
                        if slot.is_some() {
                            return Err(LibertyError::Duplicate { line, place: place.clone(), what: name.to_string() });
                        }
                        *slot = Some(unit_scale(value, base, line, &place, name)?);
                        Ok(())
                    };
                    match *name {
                        "leakage_power_unit" => unit(&mut leakage_power_w, "W")?,
                        "voltage_unit" => unit(&mut voltage_v, "V")?,
                        "time_unit" => unit(&mut time_s, "s")?,
                        "current_unit" => unit(&mut current_a, "A")?,
                        "nom_voltage" => library.nom_voltage = Some(number(value, line, &place, name)?),
                        "nom_temperature" => library.nom_temperature = Some(number(value, line, &place, name)?),
                        "nom_process" => library.nom_process = Some(number(value, line, &place, name)?),
                        "default_operating_conditions" => library.default_operating_conditions = Some(value.to_string()),
                        "comment" => library.comment = Some(value.to_string()),
                        "input_threshold_pct_rise" => library.thresholds.input_rise_pct = Some(number(value, line, &place, name)?),
                        "input_threshold_pct_fall" => library.thresholds.input_fall_pct = Some(number(value, line, &place, name)?),
                        "output_threshold_pct_rise" => library.thresholds.output_rise_pct = Some(number(value, line, &place, name)?),
                        "output_threshold_pct_fall" => library.thresholds.output_fall_pct = Some(number(value, line, &place, name)?),
                        "slew_lower_threshold_pct_rise" => {
                            library.thresholds.slew_lower_rise_pct = Some(number(value, line, &place, name)?)
                        }
                        "slew_lower_threshold_pct_fall" => {
                            library.thresholds.slew_lower_fall_pct = Some(number(value, line, &place, name)?)
                        }
                        "slew_upper_threshold_pct_rise" => {
                            library.thresholds.slew_upper_rise_pct = Some(number(value, line, &place, name)?)
                        }
                        "slew_upper_threshold_pct_fall" => {
                            library.thresholds.slew_upper_fall_pct = Some(number(value, line, &place, name)?)
                        }
                        "slew_derate_from_library" => library.thresholds.slew_derate = Some(number(value, line, &place, name)?),
                        _ => self.skip("library", LIBRARY_SKIP, item, &place),
                    }
                }
                Item::Complex { name: "capacitive_load_unit", args, line } => {
                    if capacitance_f.is_some() {
                        return Err(LibertyError::Duplicate {
                            line: *line,
                            place: place.clone(),
                            what: "capacitive_load_unit".into(),
                        });
                    }
                    let bad = |reason| value_error(*line, &place, "capacitive_load_unit", &args.join(", "), reason);
                    let [multiplier, symbol] = args.as_slice() else {
                        return Err(bad("needs a number and ff or pf"));
                    };
                    let multiplier = match multiplier.trim().parse::<f64>() {
                        Ok(multiplier) if multiplier.is_finite() && multiplier > 0.0 => multiplier,
                        _ => return Err(bad("has no positive multiplier")),
                    };
                    let prefix = match symbol.to_ascii_lowercase().as_str() {
                        "pf" => 1e-12,
                        "ff" => 1e-15,
                        _ => return Err(bad("is not in ff or pf")),
                    };
                    capacitance_f = Some(multiplier * prefix);
                }
                Item::Complex { name: "voltage_map", args, line } => match args.as_slice() {
                    [supply, voltage] => {
                        let voltage = number(voltage, *line, &place, "voltage_map")?;
                        library.voltage_map.push((supply.to_string(), voltage));
                    }
                    _ => return Err(value_error(*line, &place, "voltage_map", &args.join(", "), "needs a name and a voltage")),
                },
                Item::Complex { name: "define", .. } => {}
                Item::Group(group) if TEMPLATE_KINDS.contains(&group.kind) => {}
                Item::Group(group) if group.kind == "operating_conditions" => {
                    let conditions = self.operating_conditions(group, &place)?;
                    library.operating_conditions.push(conditions);
                }
                Item::Group(group) if group.kind == "cell" => {
                    let cell = self.cell(group, &place, &library.templates)?;
                    if library.cell(&cell.name).is_some() {
                        return Err(LibertyError::Duplicate {
                            line: group.line,
                            place: place.clone(),
                            what: format!("cell {}", cell.name),
                        });
                    }
                    library.cells.push(cell);
                }
                _ => self.skip("library", LIBRARY_SKIP, item, &place),
            }
        }

        // a library without power or capacitance units cannot be judged
        let missing = |what: &str| LibertyError::Missing { line: root.line, place: place.clone(), what: what.into() };
        library.units = Units {
            leakage_power_w: leakage_power_w.ok_or_else(|| missing("leakage_power_unit"))?,
            capacitance_f: capacitance_f.ok_or_else(|| missing("capacitive_load_unit"))?,
            // absent units stay absent, so that a writer cannot take a default for them
            voltage_v,
            time_s,
            current_a,
        };

        // One line per library keeps a per-cell worker log short.
        if let Some(first) = &self.first_warning {
            eprintln!("warning: {} attributes or groups skipped, the first at {first}", self.warnings);
        }
        library.warnings = self.warnings;
        Ok(library)
    }

    fn operating_conditions(&mut self, group: &Group, outer: &str) -> Result<OperatingConditions, LibertyError> {
        let name = one_name(group, outer)?;
        let place = format!("{outer}, operating_conditions {name}");
        let mut conditions = OperatingConditions { name: name.to_string(), process: None, voltage: None, temperature: None };
        for item in &group.items {
            match item {
                Item::Simple { name: "process", value, line } => conditions.process = Some(number(value, *line, &place, "process")?),
                Item::Simple { name: "voltage", value, line } => conditions.voltage = Some(number(value, *line, &place, "voltage")?),
                Item::Simple { name: "temperature", value, line } => {
                    conditions.temperature = Some(number(value, *line, &place, "temperature")?)
                }
                _ => self.skip("operating_conditions", OPERATING_SKIP, item, &place),
            }
        }
        Ok(conditions)
    }

    fn cell(&mut self, group: &Group, outer: &str, templates: &[Template]) -> Result<Cell, LibertyError> {
        let name = one_name(group, outer)?;
        let place = format!("{outer}, cell {name}");
        let mut cell = Cell {
            name: name.to_string(),
            area: None,
            cell_leakage_power: None,
            leakage: Vec::new(),
            pg_pins: Vec::new(),
            pins: Vec::new(),
            storage: Vec::new(),
        };
        for item in &group.items {
            match item {
                Item::Simple { name: "area", value, line } => cell.area = Some(number(value, *line, &place, "area")?),
                Item::Simple { name: "cell_leakage_power", value, line } => {
                    cell.cell_leakage_power = Some(number(value, *line, &place, "cell_leakage_power")?)
                }
                Item::Group(inner) => match inner.kind {
                    "leakage_power" => {
                        let leakage = self.leakage(inner, &place)?;
                        let twin = cell
                            .leakage
                            .iter()
                            .any(|other| other.when == leakage.when && other.related_pg_pin == leakage.related_pg_pin);
                        if twin {
                            let state = leakage.when.as_deref().unwrap_or("(no when)");
                            return Err(LibertyError::Duplicate {
                                line: inner.line,
                                place: place.clone(),
                                what: format!("leakage_power when \"{state}\""),
                            });
                        }
                        cell.leakage.push(leakage);
                    }
                    "pg_pin" => cell.pg_pins.push(self.pg_pin(inner, &place)?),
                    "pin" => {
                        for pin in self.pins(inner, &place, templates)? {
                            if cell.pins.iter().any(|other| other.name == pin.name) {
                                return Err(LibertyError::Duplicate {
                                    line: inner.line,
                                    place: place.clone(),
                                    what: format!("pin {}", pin.name),
                                });
                            }
                            cell.pins.push(pin);
                        }
                    }
                    "ff" | "latch" | "statetable" => cell.storage.push(self.storage(inner, &place)?),
                    _ => self.skip("cell", CELL_SKIP, item, &place),
                },
                _ => self.skip("cell", CELL_SKIP, item, &place),
            }
        }
        Ok(cell)
    }

    fn leakage(&mut self, group: &Group, outer: &str) -> Result<Leakage, LibertyError> {
        let mut when = None;
        let mut related_pg_pin = None;
        let mut value = None;
        for item in &group.items {
            if let Item::Simple { name: "when", value, .. } = item {
                when = Some(value.to_string());
            }
        }
        let place = match &when {
            Some(state) => format!("{outer}, leakage_power when \"{state}\""),
            None => format!("{outer}, leakage_power"),
        };
        for item in &group.items {
            match item {
                Item::Simple { name: "when", .. } => {}
                Item::Simple { name: "value", value: text, line } => value = Some(number(text, *line, &place, "value")?),
                Item::Simple { name: "related_pg_pin", value, .. } => related_pg_pin = Some(value.to_string()),
                _ => self.skip("leakage_power", &[], item, &place),
            }
        }
        let Some(value) = value else {
            return Err(LibertyError::Missing { line: group.line, place, what: "value".into() });
        };
        Ok(Leakage { when, value, related_pg_pin })
    }

    fn pg_pin(&mut self, group: &Group, outer: &str) -> Result<PgPin, LibertyError> {
        let name = one_name(group, outer)?;
        let place = format!("{outer}, pg_pin {name}");
        let mut pin = PgPin { name: name.to_string(), pg_type: None, voltage_name: None };
        for item in &group.items {
            match item {
                Item::Simple { name: "pg_type", value, .. } => pin.pg_type = Some(value.to_string()),
                Item::Simple { name: "voltage_name", value, .. } => pin.voltage_name = Some(value.to_string()),
                _ => self.skip("pg_pin", PG_PIN_SKIP, item, &place),
            }
        }
        Ok(pin)
    }

    // one pin group can name several pins
    fn pins(&mut self, group: &Group, outer: &str, templates: &[Template]) -> Result<Vec<Pin>, LibertyError> {
        if group.args.is_empty() || group.args.iter().any(|name| name.is_empty()) {
            return Err(value_error(group.line, outer, "pin", &group.args.join(", "), "needs a name"));
        }
        let place = format!("{outer}, pin {}", group.args.join(" "));
        let mut direction = None;
        let mut function = None;
        let mut three_state = None;
        let mut clock = false;
        let mut capacitance = None;
        let mut related_power_pin = None;
        let mut related_ground_pin = None;
        let mut max_capacitance = None;
        let mut max_transition = None;
        let mut timings = Vec::new();
        for item in &group.items {
            match item {
                Item::Simple { name: "direction", value, line } => {
                    if !DIRECTIONS.contains(value) {
                        return Err(value_error(*line, &place, "direction", value, "is not input, output, inout or internal"));
                    }
                    direction = Some(value.to_string());
                }
                Item::Simple { name: "function", value, .. } => function = Some(value.to_string()),
                Item::Simple { name: "three_state", value, .. } => three_state = Some(value.to_string()),
                Item::Simple { name: "clock", value, line } => {
                    clock = match *value {
                        "true" => true,
                        "false" => false,
                        _ => return Err(value_error(*line, &place, "clock", value, "is not true or false")),
                    }
                }
                Item::Simple { name: "capacitance", value, line } => {
                    capacitance = Some(number(value, *line, &place, "capacitance")?)
                }
                Item::Simple { name: "related_power_pin", value, .. } => related_power_pin = Some(value.to_string()),
                Item::Simple { name: "related_ground_pin", value, .. } => related_ground_pin = Some(value.to_string()),
                Item::Simple { name: "max_capacitance", value, line } => {
                    max_capacitance = Some(number(value, *line, &place, "max_capacitance")?)
                }
                Item::Simple { name: "max_transition", value, line } => {
                    max_transition = Some(number(value, *line, &place, "max_transition")?)
                }
                Item::Group(inner) if inner.kind == "timing" => timings.push(self.timing(inner, &place, templates)?),
                _ => self.skip("pin", PIN_SKIP, item, &place),
            }
        }
        let Some(direction) = direction else {
            return Err(LibertyError::Missing { line: group.line, place, what: "direction".into() });
        };
        // the tables are cloned only for a group of several pins
        let mut timings = Some(timings);
        let last = group.args.len() - 1;
        Ok(group
            .args
            .iter()
            .enumerate()
            .map(|(at, name)| Pin {
                name: name.to_string(),
                direction: direction.clone(),
                function: function.clone(),
                three_state: three_state.clone(),
                clock,
                capacitance,
                related_power_pin: related_power_pin.clone(),
                related_ground_pin: related_ground_pin.clone(),
                max_capacitance,
                max_transition,
                timings: if at == last { timings.take().unwrap_or_default() } else { timings.clone().unwrap_or_default() },
            })
            .collect())
    }

    fn storage(&mut self, group: &Group, outer: &str) -> Result<Storage, LibertyError> {
        let place = format!("{outer}, {} ({})", group.kind, group.args.join(", "));
        if group.args.len() != 2 || group.args.iter().any(|name| name.is_empty()) {
            return Err(value_error(group.line, outer, group.kind, &group.args.join(", "), "needs two variable names"));
        }
        let mut storage = Storage {
            kind: group.kind.to_string(),
            variables: group.args.iter().map(|name| name.to_string()).collect(),
            attributes: Vec::new(),
        };
        for item in &group.items {
            match item {
                Item::Simple { name, value, .. } => storage.attributes.push((name.to_string(), value.to_string())),
                _ => self.skip(group.kind, &[], item, &place),
            }
        }
        Ok(storage)
    }

    fn template(&mut self, group: &Group, outer: &str) -> Result<Template, LibertyError> {
        let name = one_name(group, outer)?;
        let place = format!("{outer}, {} {name}", group.kind);
        let mut variables: [Option<String>; 3] = Default::default();
        let mut indices: [Option<Vec<f64>>; 3] = Default::default();
        for item in &group.items {
            let slot = match item {
                Item::Simple { name, .. } | Item::Complex { name, .. } => axis(name),
                Item::Group(_) => None,
            };
            match (item, slot) {
                (Item::Simple { name, value, line }, Some(("variable", at))) => {
                    if variables[at].is_some() {
                        return Err(LibertyError::Duplicate { line: *line, place, what: name.to_string() });
                    }
                    variables[at] = Some(value.to_string());
                }
                (Item::Complex { name, args, line }, Some(("index", at))) => {
                    if indices[at].is_some() {
                        return Err(LibertyError::Duplicate { line: *line, place, what: name.to_string() });
                    }
                    indices[at] = Some(numbers(args, *line, &place, name)?);
                }
                _ => self.skip(group.kind, &[], item, &place),
            }
        }
        // variable_2 without variable_1 would shift every later axis
        let count = variables.iter().rposition(Option::is_some).map_or(0, |last| last + 1);
        if let Some(gap) = variables[..count].iter().position(Option::is_none) {
            return Err(LibertyError::Missing { line: group.line, place, what: format!("variable_{}", gap + 1) });
        }
        let [index_1, index_2, index_3] = indices.map(Option::unwrap_or_default);
        Ok(Template {
            kind: group.kind.to_string(),
            name: name.to_string(),
            variables: variables.into_iter().flatten().collect(),
            index_1,
            index_2,
            index_3,
        })
    }

    fn timing(&mut self, group: &Group, outer: &str, templates: &[Template]) -> Result<Timing, LibertyError> {
        let mut timing = Timing {
            related_pin: String::new(),
            timing_type: String::new(),
            timing_sense: None,
            when: None,
            sdf_cond: None,
            tables: Vec::new(),
            line: group.line,
        };
        let mut related_pin = None;
        let mut timing_type = None;
        for item in &group.items {
            match item {
                Item::Simple { name: "related_pin", value, .. } => related_pin = Some(value.to_string()),
                Item::Simple { name: "timing_type", value, .. } => timing_type = Some(value.to_string()),
                Item::Simple { name: "timing_sense", value, .. } => timing.timing_sense = Some(value.to_string()),
                Item::Simple { name: "when", value, .. } => timing.when = Some(value.to_string()),
                Item::Simple { name: "sdf_cond", value, .. } => timing.sdf_cond = Some(value.to_string()),
                _ => {}
            }
        }
        let Some(related_pin) = related_pin.filter(|pin| !pin.trim().is_empty()) else {
            return Err(LibertyError::Missing { line: group.line, place: format!("{outer}, timing"), what: "related_pin".into() });
        };
        let mut place = format!("{outer}, timing related_pin \"{related_pin}\"");
        if let Some(when) = &timing.when {
            place.push_str(&format!(" when \"{when}\""));
        }
        timing.related_pin = related_pin;
        timing.timing_type = timing_type.unwrap_or_else(|| "combinational".to_string());

        for item in &group.items {
            match item {
                Item::Simple { name: "related_pin" | "timing_type" | "timing_sense" | "when" | "sdf_cond", .. } => {}
                Item::Group(inner) if TABLE_KINDS.contains(&inner.kind) => {
                    let Some(table) = self.table(inner, &place, templates)? else { continue };
                    if timing.tables.iter().any(|other| other.kind == table.kind) {
                        return Err(LibertyError::Duplicate { line: inner.line, place, what: table.kind });
                    }
                    timing.tables.push(table);
                }
                _ => self.skip("timing", TIMING_SKIP, item, &place),
            }
        }
        Ok(timing)
    }

    // None for a three-dimensional table, which the model cannot hold and counts a warning
    fn table(&mut self, group: &Group, outer: &str, templates: &[Template]) -> Result<Option<Table>, LibertyError> {
        let template = one_name(group, outer)?;
        let place = format!("{outer}, {} ({template})", group.kind);
        let mut indices: [Option<Vec<f64>>; 3] = Default::default();
        let mut values = None;
        for item in &group.items {
            match item {
                Item::Complex { name, args, line } if axis(name).is_some_and(|(what, _)| what == "index") => {
                    let at = axis(name).map_or(0, |(_, at)| at);
                    if indices[at].is_some() {
                        return Err(LibertyError::Duplicate { line: *line, place, what: name.to_string() });
                    }
                    indices[at] = Some(numbers(args, *line, &place, name)?);
                }
                Item::Complex { name: "values", args, line } => {
                    if values.is_some() {
                        return Err(LibertyError::Duplicate { line: *line, place, what: "values".into() });
                    }
                    let rows = args.iter().map(|row| numbers(&[row], *line, &place, "values")).collect::<Result<Vec<_>, _>>()?;
                    values = Some((rows, *line));
                }
                _ => self.skip(group.kind, &[], item, &place),
            }
        }

        // an index the table leaves out is its template's
        if template != "scalar" && indices.iter().any(Option::is_none) {
            match templates.iter().find(|found| found.kind == "lu_table_template" && found.name == template) {
                Some(found) => {
                    let from = [&found.index_1, &found.index_2, &found.index_3];
                    for (index, from) in indices.iter_mut().zip(from) {
                        index.get_or_insert_with(|| from.clone());
                    }
                }
                None if indices[0].is_none() => {
                    return Err(LibertyError::Missing {
                        line: group.line,
                        place,
                        what: format!("lu_table_template \"{template}\" for a table without index_1"),
                    })
                }
                None => {}
            }
        }
        let [index_1, index_2, index_3] = indices.map(Option::unwrap_or_default);
        if !index_3.is_empty() {
            self.warn(group.line, group.kind, &format!("{place}, which has three indices"));
            return Ok(None);
        }
        let Some((values, line)) = values else {
            return Err(LibertyError::Missing { line: group.line, place, what: "values".into() });
        };
        let (rows, columns) = match (index_1.len(), index_2.len()) {
            (0, 0) => (1, 1),
            (0, _) => return Err(LibertyError::Missing { line: group.line, place, what: "index_1 beside index_2".into() }),
            (length, 0) => (1, length),
            (rows, columns) => (rows, columns),
        };
        if values.len() != rows || values.iter().any(|row| row.len() != columns) {
            let found = match values.iter().map(Vec::len).collect::<Vec<_>>().as_slice() {
                [] => "no rows".to_string(),
                [one] => format!("1 row of {one}"),
                lengths if lengths.iter().all(|&length| length == lengths[0]) => format!("{} rows of {}", lengths.len(), lengths[0]),
                lengths => format!("{} rows of {lengths:?}", lengths.len()),
            };
            let reason = match (index_1.len(), index_2.len()) {
                (0, 0) => "does not hold the one value of a scalar table".to_string(),
                (length, 0) => format!("does not match the {length} entries of index_1 as one row"),
                (first, second) => format!("does not match index_1 of {first} by index_2 of {second}"),
            };
            return Err(value_error(line, &place, "values", &found, &reason));
        }
        Ok(Some(Table { kind: group.kind.to_string(), template: template.to_string(), index_1, index_2, values }))
    }
}

#[cfg(test)]
mod tests {
    use super::numbers;

    fn read_one(text: &str) -> Option<f64> {
        numbers(&[text], 1, "test", "values").ok().map(|found| {
            assert_eq!(found.len(), 1, "'{text}' read as {found:?}");
            found[0]
        })
    }

    // the hand scan gives the very bits of str::parse
    #[test]
    fn numbers_match_str_parse() {
        let mut spellings: Vec<String> = Vec::new();
        let mut seed: u64 = 0x9e37_79b9_7f4a_7c15;
        for round in 0..200_000u64 {
            seed ^= seed << 13;
            seed ^= seed >> 7;
            seed ^= seed << 17;
            let digits = (seed % 10_u64.pow(1 + (round % 19) as u32)).to_string();
            let point = (seed >> 40) as usize % (digits.len() + 1);
            let zeros = "0".repeat((seed >> 50) as usize % 4);
            let sign = ["", "-", "+"][(seed >> 60) as usize % 3];
            spellings.push(format!("{sign}{zeros}{}.{}", &digits[..point], &digits[point..]));
            spellings.push(format!("{sign}{digits}"));
        }
        for fixed in [
            "0", "-0", "-0.0", ".5", "5.", "0.0100000000", "1.5000000000", "9007199254740993", "9007199254740992.5",
            "0.0000000000000000000000123", "12345678901234567890.5", "1e-3", "2.5E+2", "99999999999999999999",
            "0.30000000000000004", "1234567890123456789", "0.1234567890123456789",
        ] {
            spellings.push(fixed.to_string());
        }
        for text in &spellings {
            let expected = text.parse::<f64>().unwrap_or_else(|_| panic!("'{text}'"));
            let found = read_one(text).unwrap_or_else(|| panic!("'{text}' not read"));
            assert_eq!(found.to_bits(), expected.to_bits(), "'{text}': {found:e} against {expected:e}");
        }
    }

    #[test]
    fn numbers_split_and_refuse() {
        assert_eq!(numbers(&[" 1, 2 ,3", "\\\n 4,\\\n5 "], 1, "t", "v").unwrap(), [1.0, 2.0, 3.0, 4.0, 5.0]);
        for bad in ["", " ", "1,", ",1", "1 2", "1,,2", "-", ".", "+-1", "1.2.3", "1e", "0x10", "inf", "NaN", "1e400", "1;"] {
            assert!(numbers(&[bad], 1, "t", "v").is_err(), "'{bad}' was read");
        }
    }
}
