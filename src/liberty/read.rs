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
    pub cells: Vec<Cell>,
    pub warnings: usize,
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
    "in_place_swap_mode",             "input_threshold_pct_fall",
    "input_threshold_pct_rise",       "input_voltage",
    "library_features",               "lu_table_template",
    "normalized_driver_waveform",     "output_threshold_pct_fall",
    "output_threshold_pct_rise",      "output_voltage",
    "power_lut_template",             "pulling_resistance_unit",
    "revision",                       "simulation",
    "slew_derate_from_library",       "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",  "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",  "technology",
    "wire_load",                      "wire_load_selection",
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
    "internal_power",            "timing",
    "isolation_cell_data_pin",   "isolation_cell_enable_pin",
    "level_shifter_data_pin",    "nextstate_type",
    "max_capacitance",           "min_capacitance",
    "max_transition",            "power_down_function",
    "input_voltage",             "output_voltage",
];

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
            self.warnings += 1;
            self.first_warning.get_or_insert_with(|| format!("line {line}, {name} in {place}"));
        }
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
            cells: Vec::new(),
            warnings: 0,
        };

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
                Item::Group(group) if group.kind == "operating_conditions" => {
                    let conditions = self.operating_conditions(group, &place)?;
                    library.operating_conditions.push(conditions);
                }
                Item::Group(group) if group.kind == "cell" => {
                    let cell = self.cell(group, &place)?;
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

    fn cell(&mut self, group: &Group, outer: &str) -> Result<Cell, LibertyError> {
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
                        for pin in self.pins(inner, &place)? {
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
    fn pins(&mut self, group: &Group, outer: &str) -> Result<Vec<Pin>, LibertyError> {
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
                _ => self.skip("pin", PIN_SKIP, item, &place),
            }
        }
        let Some(direction) = direction else {
            return Err(LibertyError::Missing { line: group.line, place, what: "direction".into() });
        };
        Ok(group
            .args
            .iter()
            .map(|name| Pin {
                name: name.to_string(),
                direction: direction.clone(),
                function: function.clone(),
                three_state: three_state.clone(),
                clock,
                capacitance,
                related_power_pin: related_power_pin.clone(),
                related_ground_pin: related_ground_pin.clone(),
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
}
