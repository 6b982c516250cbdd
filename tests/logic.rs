// ---------------------------------------------------------------------------
// tests/logic.rs : kit Liberty expressions through the logic module
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::path::PathBuf;
use std::sync::OnceLock;

use foldleak::logic::{combinational, parse, parse_when, Expr};

// ---- kit files ------------------------------------------------------------

const SKY130_LIB: &str = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const SG13G2_LIB: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

fn kit_text(relative: &str) -> String {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let path = PathBuf::from(root).join(relative);
    match std::fs::read_to_string(&path) {
        Ok(text) => text,
        Err(error) => panic!("cannot read {}: {error}", path.display()),
    }
}

// Each kit file is read and scanned once for all tests.
static SKY130: OnceLock<(String, Group)> = OnceLock::new();
static SG13G2: OnceLock<(String, Group)> = OnceLock::new();

fn kit(cache: &'static OnceLock<(String, Group)>, relative: &str) -> &'static (String, Group) {
    cache.get_or_init(|| {
        let text = kit_text(relative);
        let library = read_library(&text);
        (text, library)
    })
}

// ---- Liberty scanner ------------------------------------------------------

// Enough of Liberty to find cells, pins and storage groups. Anything it
// cannot read stops the test with the line number.

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Quoted(String),
    Punct(char),
}

fn tokenize(text: &str) -> Vec<(Token, usize)> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut index = 0;

    while index < chars.len() {
        let symbol = chars[index];
        if symbol == '\n' {
            line += 1;
            index += 1;
        } else if symbol.is_whitespace() || symbol == '\\' {
            index += 1;
        } else if symbol == '/' && chars.get(index + 1) == Some(&'*') {
            let start = line;
            index += 2;
            loop {
                match (chars.get(index), chars.get(index + 1)) {
                    (Some('*'), Some('/')) => break,
                    (Some(inner), _) => {
                        if *inner == '\n' {
                            line += 1;
                        }
                        index += 1;
                    }
                    (None, _) => panic!("comment opened on line {start} is never closed"),
                }
            }
            index += 2;
        } else if symbol == '"' {
            let start = line;
            let mut value = String::new();
            index += 1;
            loop {
                match chars.get(index) {
                    Some('"') => break,
                    Some(inner) => {
                        if *inner == '\n' {
                            line += 1;
                        }
                        value.push(*inner);
                        index += 1;
                    }
                    None => panic!("string opened on line {start} is never closed"),
                }
            }
            index += 1;
            tokens.push((Token::Quoted(value), start));
        } else if "(){}:;,".contains(symbol) {
            tokens.push((Token::Punct(symbol), line));
            index += 1;
        } else {
            let start = index;
            while index < chars.len() && !chars[index].is_whitespace() && !"(){}:;,\"\\".contains(chars[index]) {
                index += 1;
            }
            tokens.push((Token::Word(chars[start..index].iter().collect()), line));
        }
    }

    tokens
}

#[derive(Debug, Default)]
struct Group {
    kind: String,
    args: Vec<String>,
    attributes: Vec<(String, String, usize)>,
    groups: Vec<Group>,
}

impl Group {
    fn attribute(&self, name: &str) -> Option<&str> {
        self.attributes.iter().find(|(key, _, _)| key == name).map(|(_, value, _)| value.as_str())
    }

    fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }
}

struct Scanner {
    tokens: Vec<(Token, usize)>,
    next: usize,
}

impl Scanner {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.next).map(|(token, _)| token)
    }

    fn line(&self) -> usize {
        self.tokens.get(self.next).or(self.tokens.last()).map_or(0, |(_, line)| *line)
    }

    fn take(&mut self) -> Token {
        let Some((token, _)) = self.tokens.get(self.next).cloned() else {
            panic!("Liberty text ends inside a statement");
        };
        self.next += 1;
        token
    }

    fn text(&mut self) -> String {
        let line = self.line();
        match self.take() {
            Token::Word(word) | Token::Quoted(word) => word,
            Token::Punct(symbol) => panic!("line {line}: '{symbol}' where a value is expected"),
        }
    }

    fn skip(&mut self, symbol: char) -> bool {
        if self.peek() == Some(&Token::Punct(symbol)) {
            self.next += 1;
            true
        } else {
            false
        }
    }

    fn body(&mut self, group: &mut Group, closed: bool) {
        loop {
            match self.peek() {
                None if closed => panic!("group {} is never closed", group.kind),
                None => return,
                Some(Token::Punct('}')) if closed => {
                    self.next += 1;
                    return;
                }
                _ => {}
            }

            let line = self.line();
            let name = self.text();
            if self.skip(':') {
                let value = self.text();
                assert!(self.skip(';'), "line {line}: attribute {name} has no ';'");
                group.attributes.push((name, value, line));
            } else if self.skip('(') {
                let mut args = Vec::new();
                while !self.skip(')') {
                    if !self.skip(',') {
                        args.push(self.text());
                    }
                }
                if self.skip('{') {
                    let mut child = Group {
                        kind: name,
                        args,
                        ..Group::default()
                    };
                    self.body(&mut child, true);
                    group.groups.push(child);
                } else {
                    self.skip(';');
                }
            } else {
                panic!("line {line}: cannot read statement {name}");
            }
        }
    }
}

fn read_library(text: &str) -> Group {
    let mut scanner = Scanner { tokens: tokenize(text), next: 0 };
    let mut top = Group::default();
    scanner.body(&mut top, false);
    let mut libraries: Vec<Group> = top.groups.into_iter().filter(|group| group.kind == "library").collect();
    assert_eq!(libraries.len(), 1, "library groups: found {}, expected 1", libraries.len());
    libraries.remove(0)
}

// Lines of the raw file that set `name`, to hold the scanner's count to.
fn raw_count(text: &str, name: &str) -> usize {
    text.lines()
        .filter(|line| {
            let line = line.trim_start();
            line.strip_prefix(name).is_some_and(|rest| rest.trim_start().starts_with(':'))
        })
        .count()
}

// ---- cell contents --------------------------------------------------------

/// An expression string and where it sits.
struct Site {
    cell: String,
    attribute: String,
    text: String,
    line: usize,
}

/// Pin and storage variable names of one cell. Functions may name inputs
/// (inout counted as input), internal pins and ff or latch variables.
struct Scope {
    inputs: BTreeSet<String>,
    state: BTreeSet<String>,
    internal: BTreeSet<String>,
    pins: BTreeSet<String>,
}

fn scope_of(cell: &Group) -> Scope {
    let mut scope = Scope {
        inputs: BTreeSet::new(),
        state: BTreeSet::new(),
        internal: BTreeSet::new(),
        pins: BTreeSet::new(),
    };

    for pin in cell.children("pin") {
        assert_eq!(pin.args.len(), 1, "cell {}: pin group with arguments {:?}", cell.args.join(","), pin.args);
        let name = pin.args[0].clone();
        scope.pins.insert(name.clone());
        match pin.attribute("direction") {
            Some("input") | Some("inout") => {
                scope.inputs.insert(name);
            }
            Some("internal") => {
                scope.internal.insert(name);
            }
            Some("output") => {}
            other => panic!("cell {}: pin {name} has direction {other:?}", cell.args.join(",")),
        }
    }

    for storage in cell.children("ff").chain(cell.children("latch")) {
        scope.state.extend(storage.args.iter().cloned());
    }

    scope
}

fn sites(cell: &Group, name: &str, kinds: &[&str], attributes: &[&str]) -> Vec<Site> {
    let mut found = Vec::new();
    for group in cell.groups.iter().filter(|group| kinds.contains(&group.kind.as_str())) {
        for (key, value, line) in &group.attributes {
            if attributes.contains(&key.as_str()) {
                found.push(Site {
                    cell: name.to_string(),
                    attribute: format!("{}({}).{key}", group.kind, group.args.join(",")),
                    text: value.clone(),
                    line: *line,
                });
            }
        }
    }
    found
}

// A cell and its test_cell are scoped apart, because the test_cell has
// pins of its own.
fn cells(library: &Group) -> Vec<(String, &Group)> {
    let mut found = Vec::new();
    for cell in library.children("cell") {
        let name = cell.args.join(",");
        for test_cell in cell.children("test_cell") {
            found.push((format!("{name}/test_cell"), test_cell));
        }
        found.push((name, cell));
    }
    found
}

// every group below `group`, leaving out test_cell
fn descendants<'a>(group: &'a Group, found: &mut Vec<&'a Group>) {
    for child in group.groups.iter().filter(|child| child.kind != "test_cell") {
        found.push(child);
        descendants(child, found);
    }
}

fn parse_site(site: &Site) -> Expr {
    match parse(&site.text) {
        Ok(expr) => expr,
        Err(error) => panic!("{} {} (line {}): {error}", site.cell, site.attribute, site.line),
    }
}

/// Evaluates `expr` at every combination of its own variables, after
/// checking that each is in `names`.
fn check_eval(site: &Site, expr: &Expr, names: &BTreeSet<String>) {
    let vars: Vec<String> = expr.vars().into_iter().collect();
    let unknown: Vec<&String> = vars.iter().filter(|name| !names.contains(*name)).collect();
    assert!(
        unknown.is_empty(),
        "{} {} \"{}\" (line {}): names {unknown:?}, cell offers {names:?}",
        site.cell, site.attribute, site.text, site.line
    );

    for index in 0..1usize << vars.len() {
        let mut values: BTreeMap<String, bool> = names.iter().map(|name| (name.clone(), false)).collect();
        for (bit, name) in vars.iter().enumerate() {
            values.insert(name.clone(), index >> bit & 1 == 1);
        }
        if let Err(error) = expr.eval(&values) {
            panic!("{} {} (line {}): {error}", site.cell, site.attribute, site.line);
        }
    }
}

fn check_round_trip(site: &Site, expr: &Expr) {
    let written = expr.to_string();
    let again = match parse(&written) {
        Ok(again) => again,
        Err(error) => panic!("{} {} \"{}\" written as \"{written}\": {error}", site.cell, site.attribute, site.text),
    };
    assert_eq!(&again, expr, "{} {} \"{}\" written as \"{written}\"", site.cell, site.attribute, site.text);
}

// ---- per kit --------------------------------------------------------------

fn check_pin_functions(label: &str, text: &str, library: &Group) -> BTreeMap<&'static str, usize> {
    let mut counted = BTreeMap::from([("function", 0usize), ("three_state", 0usize)]);

    for (name, cell) in cells(library) {
        let scope = scope_of(cell);
        let mut names = scope.inputs.clone();
        names.extend(scope.state.iter().cloned());
        names.extend(scope.internal.iter().cloned());

        for site in sites(cell, &name, &["pin"], &["function", "three_state"]) {
            let expr = parse_site(&site);
            check_eval(&site, &expr, &names);
            check_round_trip(&site, &expr);
            let key = if site.attribute.ends_with(".function") { "function" } else { "three_state" };
            *counted.get_mut(key).unwrap() += 1;
        }
    }

    // every string in the file went through the checks
    for (attribute, found) in &counted {
        let expected = raw_count(text, attribute);
        assert_eq!(*found, expected, "{label}: {attribute} strings checked {found}, lines in file {expected}");
    }
    counted
}

fn check_storage_expressions(label: &str, text: &str, library: &Group) -> usize {
    let attributes = ["next_state", "clocked_on", "enable", "data_in", "clear", "preset"];
    let mut checked = 0;

    for (name, cell) in cells(library) {
        let scope = scope_of(cell);
        let mut names = scope.inputs.clone();
        names.extend(scope.state.iter().cloned());

        for site in sites(cell, &name, &["ff", "latch"], &attributes) {
            let expr = parse_site(&site);
            check_eval(&site, &expr, &names);
            check_round_trip(&site, &expr);
            checked += 1;
        }
    }

    let expected: usize = attributes.iter().map(|attribute| raw_count(text, attribute)).sum();
    assert_eq!(checked, expected, "{label}: storage strings checked {checked}, lines in file {expected}");
    checked
}

/// Every `when` is an expression over the cell's pins and storage variables.
/// parse_when accepts it unless it holds an OR or XOR, and its literals name
/// distinct pins of the cell.
fn check_when_strings(label: &str, text: &str, library: &Group) -> (usize, Vec<String>) {
    let mut accepted = 0;
    let mut refused = Vec::new();

    for (name, cell) in cells(library) {
        let scope = scope_of(cell);
        let mut names = scope.pins.clone();
        names.extend(scope.state.iter().cloned());

        let mut groups = Vec::new();
        descendants(cell, &mut groups);

        for group in groups {
            let Some(when) = group.attribute("when") else { continue };
            let line = group.attributes.iter().find(|(key, _, _)| key == "when").unwrap().2;
            let site = Site {
                cell: name.clone(),
                attribute: format!("{}.when", group.kind),
                text: when.to_string(),
                line,
            };
            let expr = parse_site(&site);
            check_eval(&site, &expr, &names);

            let has_or = matches!(expr, Expr::Or(..) | Expr::Xor(..)) || when.contains(['|', '+', '^']);
            match parse_when(when) {
                Ok(literals) => {
                    assert!(!has_or, "{name} line {line}: parse_when accepted \"{when}\" as {literals:?}");
                    for (pin, _) in &literals {
                        assert!(names.contains(pin), "{name} line {line}: \"{when}\" names {pin}, not a pin of the cell");
                    }
                    accepted += 1;
                }
                Err(error) => {
                    assert!(has_or, "{name} line {line}: parse_when refused \"{when}\": {error}");
                    refused.push(format!("{name}: {when}"));
                }
            }
        }
    }

    let expected = raw_count(text, "when");
    let found = accepted + refused.len();
    assert_eq!(found, expected, "{label}: when strings checked {found}, lines in file {expected}");
    (accepted, refused)
}

// ---- tests ----------------------------------------------------------------

#[test]
fn sky130_pin_functions_parse_and_evaluate() {
    let (text, library) = kit(&SKY130, SKY130_LIB);
    let counted = check_pin_functions("sky130", text, library);
    println!("sky130 {counted:?}");
    assert!(counted["function"] > 0 && counted["three_state"] > 0, "strings checked: {counted:?}");
}

#[test]
fn sg13g2_pin_functions_parse_and_evaluate() {
    let (text, library) = kit(&SG13G2, SG13G2_LIB);
    let counted = check_pin_functions("sg13g2", text, library);
    println!("sg13g2 {counted:?}");
    assert!(counted["function"] > 0 && counted["three_state"] > 0, "strings checked: {counted:?}");
}

#[test]
fn sky130_storage_expressions_parse_and_evaluate() {
    let (text, library) = kit(&SKY130, SKY130_LIB);
    let checked = check_storage_expressions("sky130", text, library);
    println!("sky130 storage strings {checked}");
    assert!(checked > 0, "no storage strings checked");
}

#[test]
fn sg13g2_storage_expressions_parse_and_evaluate() {
    let (text, library) = kit(&SG13G2, SG13G2_LIB);
    let checked = check_storage_expressions("sg13g2", text, library);
    println!("sg13g2 storage strings {checked}");
    assert!(checked > 0, "no storage strings checked");
}

#[test]
fn sky130_when_strings() {
    let (text, library) = kit(&SKY130, SKY130_LIB);
    let (accepted, refused) = check_when_strings("sky130", text, library);
    println!("sky130 when strings accepted {accepted}, refused {refused:?}");
    assert!(accepted > 0, "no when strings accepted");
    assert!(refused.is_empty(), "refused: {refused:?}");
}

#[test]
fn sg13g2_when_strings() {
    let (text, library) = kit(&SG13G2, SG13G2_LIB);
    let (accepted, refused) = check_when_strings("sg13g2", text, library);
    println!("sg13g2 when strings accepted {accepted}, refused {refused:?}");
    assert!(accepted > 0, "no when strings accepted");
    assert!(!refused.is_empty(), "no when string with an OR was met");
}

// nand4_1 inputs in the kit's pin order, one state per combination, and Y
// low in the all-high state alone.
fn check_nand4(label: &str, library: &Group, cell_name: &str) {
    let Some(cell) = library.children("cell").find(|cell| cell.args == [cell_name]) else {
        panic!("{label}: no cell {cell_name}");
    };
    let inputs: Vec<String> = cell
        .children("pin")
        .filter(|pin| pin.attribute("direction") == Some("input"))
        .map(|pin| pin.args[0].clone())
        .collect();
    assert_eq!(inputs, ["A", "B", "C", "D"], "{label} {cell_name} input pins");

    let states = combinational(&inputs, 0);
    let found: Vec<String> = states.iter().map(|state| state.when()).collect();
    let expected = [
        "!A&!B&!C&!D", "!A&!B&!C&D", "!A&!B&C&!D", "!A&!B&C&D",
        "!A&B&!C&!D", "!A&B&!C&D", "!A&B&C&!D", "!A&B&C&D",
        "A&!B&!C&!D", "A&!B&!C&D", "A&!B&C&!D", "A&!B&C&D",
        "A&B&!C&!D", "A&B&!C&D", "A&B&C&!D", "A&B&C&D",
    ];
    assert_eq!(found, expected, "{label} {cell_name} states");

    let Some(function) = cell.children("pin").find(|pin| pin.args == ["Y"]).and_then(|pin| pin.attribute("function")) else {
        panic!("{label}: {cell_name} has no function on Y");
    };
    let expr = parse(function).unwrap();
    for (index, state) in states.iter().enumerate() {
        let values: BTreeMap<String, bool> = state.literals.iter().cloned().collect();
        let found = expr.eval(&values).unwrap();
        let expected = index != 15;
        assert_eq!(found, expected, "{label} {cell_name} Y = \"{function}\" in state {}", state.when());
    }
}

#[test]
fn sky130_nand4_states() {
    let (_, library) = kit(&SKY130, SKY130_LIB);
    check_nand4("sky130", library, "sky130_fd_sc_hd__nand4_1");
}

#[test]
fn sg13g2_nand4_states() {
    let (_, library) = kit(&SG13G2, SG13G2_LIB);
    check_nand4("sg13g2", library, "sg13g2_nand4_1");
}

// ---- checks on broken input ----

const SMALL_LIBRARY: &str = r#"library (nokit) {
  cell (nand2) {
    leakage_power () {
      when : "A&!B";
      value : 1;
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "FUNCTION";
    }
  }
}"#;

fn small_library(function: &str) -> (String, Group) {
    let text = SMALL_LIBRARY.replace("FUNCTION", function);
    let library = read_library(&text);
    (text, library)
}

// panic text of a check that must fail
fn failure<T>(check: impl FnOnce() -> T + std::panic::UnwindSafe) -> String {
    match std::panic::catch_unwind(check) {
        Ok(_) => "no failure".to_string(),
        Err(payload) => payload
            .downcast_ref::<String>()
            .cloned()
            .or_else(|| payload.downcast_ref::<&str>().map(|text| text.to_string()))
            .unwrap_or_default(),
    }
}

#[test]
fn small_library_passes() {
    let (text, library) = small_library("!(A&B)");
    let counted = check_pin_functions("small", &text, &library);
    assert_eq!(counted["function"], 1, "function strings checked: {counted:?}");
    let (accepted, refused) = check_when_strings("small", &text, &library);
    assert_eq!((accepted, refused.len()), (1, 0), "when strings accepted and refused");
}

#[test]
fn garbled_function_in_library_fails() {
    for function in ["!(A&B", "A&", "A#B", ""] {
        let (text, library) = small_library(function);
        let found = failure(|| check_pin_functions("small", &text, &library));
        let expected = format!("expression \"{function}\"");
        assert!(found.contains(&expected), "function \"{function}\": found {found:?}, expected {expected:?}");
    }
}

#[test]
fn function_naming_output_or_unknown_pin_fails() {
    for (function, pin) in [("A&Y", "Y"), ("A&C", "C")] {
        let (text, library) = small_library(function);
        let found = failure(|| check_pin_functions("small", &text, &library));
        let expected = format!("names [\"{pin}\"]");
        assert!(found.contains(&expected), "function \"{function}\": found {found:?}, expected {expected:?}");
    }
}

#[test]
fn when_with_unknown_pin_fails() {
    let text = SMALL_LIBRARY.replace("FUNCTION", "!(A&B)").replace("A&!B", "A&!C");
    let library = read_library(&text);
    let found = failure(|| check_when_strings("small", &text, &library));
    assert!(found.contains("names [\"C\"]"), "when \"A&!C\": found {found:?}, expected names [\"C\"]");
}

#[test]
fn missing_kit_file_fails() {
    let found = failure(|| kit_text("nokit/libs.ref/nokit/lib/nokit.lib"));
    assert!(found.starts_with("cannot read"), "found {found:?}, expected cannot read");
}

#[test]
fn scanner_stops_on_unreadable_statement() {
    let cases = [
        ("library (x) { cell (a) { area 3; } }", "cannot read statement area"),
        ("library (x) { cell (a) {", "group cell is never closed"),
        ("library (x) { a : \"b ; }", "string opened on line 1 is never closed"),
        ("library (x) { a : b }", "attribute a has no ';'"),
    ];
    for (text, expected) in cases {
        let found = failure(|| read_library(text));
        assert!(found.contains(expected), "{text:?}: found {found:?}, expected {expected:?}");
    }
}
