// ---------------------------------------------------------------------------
// kit/netlist.rs : reader of Yosys's structural Verilog
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::Path;

use crate::error::{io, Error, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
}

/// One cell instance, with the net of each named pin. A pin written as `.Q()`
/// has no net.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub pins: Vec<(String, Option<String>)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub module: String,
    pub ports: Vec<Port>,
    pub wires: BTreeSet<String>,
    pub instances: Vec<Instance>,
    /// `assign left = right;` pairs, in file order.
    pub assigns: Vec<(String, String)>,
}

impl Netlist {
    pub fn port(&self, name: &str) -> Option<&Port> {
        self.ports.iter().find(|port| port.name == name)
    }
}

pub fn read(path: &Path) -> Result<Netlist> {
    let text = fs::read_to_string(path).map_err(io(path))?;
    parse(&text).map_err(|e| Error::Check(format!("netlist {}: {e}", path.display())))
}

// ===========================================================================
// Tokens
// ===========================================================================

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Number(String),
    Symbol(char),
}

struct Located {
    token: Token,
    line: usize,
}

fn is_name_start(c: char) -> bool {
    c.is_ascii_alphabetic() || c == '_'
}

fn is_name_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || c == '_' || c == '$'
}

fn tokens(text: &str) -> std::result::Result<Vec<Located>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut out = Vec::new();
    let mut at = 0;
    let mut line = 1;
    while at < chars.len() {
        let c = chars[at];
        match c {
            '\n' => {
                line += 1;
                at += 1;
            }
            c if c.is_whitespace() => at += 1,
            '/' if chars.get(at + 1) == Some(&'/') => {
                while at < chars.len() && chars[at] != '\n' {
                    at += 1;
                }
            }
            '/' if chars.get(at + 1) == Some(&'*') => {
                let start = line;
                at += 2;
                loop {
                    match (chars.get(at), chars.get(at + 1)) {
                        (Some('*'), Some('/')) => {
                            at += 2;
                            break;
                        }
                        (Some('\n'), _) => {
                            line += 1;
                            at += 1;
                        }
                        (Some(_), _) => at += 1,
                        (None, _) => return Err(format!("line {start}: comment is never closed")),
                    }
                }
            }
            // escaped identifier, ended by white space
            '\\' => {
                let start = at + 1;
                at = start;
                while at < chars.len() && !chars[at].is_whitespace() {
                    at += 1;
                }
                if at == start {
                    return Err(format!("line {line}: empty escaped name"));
                }
                out.push(Located { token: Token::Name(chars[start..at].iter().collect()), line });
            }
            c if is_name_start(c) => {
                let start = at;
                while at < chars.len() && is_name_char(chars[at]) {
                    at += 1;
                }
                out.push(Located { token: Token::Name(chars[start..at].iter().collect()), line });
            }
            c if c.is_ascii_digit() => {
                let start = at;
                while at < chars.len() && (chars[at].is_ascii_alphanumeric() || chars[at] == '\'' || chars[at] == '_') {
                    at += 1;
                }
                out.push(Located { token: Token::Number(chars[start..at].iter().collect()), line });
            }
            '(' | ')' | ',' | ';' | '.' | '=' => {
                out.push(Located { token: Token::Symbol(c), line });
                at += 1;
            }
            other => return Err(format!("line {line}: unexpected '{other}'")),
        }
    }
    Ok(out)
}

// ===========================================================================
// Parser
// ===========================================================================

struct Parser {
    tokens: Vec<Located>,
    at: usize,
}

impl Parser {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map_or(0, |t| t.line)
    }

    fn fail<T>(&self, message: impl std::fmt::Display) -> std::result::Result<T, String> {
        Err(format!("line {}: {message}", self.line()))
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at).map(|t| &t.token)
    }

    fn next(&mut self) -> std::result::Result<Token, String> {
        let token = self.tokens.get(self.at).map(|t| t.token.clone());
        match token {
            Some(token) => {
                self.at += 1;
                Ok(token)
            }
            None => self.fail("unexpected end of file"),
        }
    }

    fn name(&mut self) -> std::result::Result<String, String> {
        match self.next()? {
            Token::Name(name) => Ok(name),
            other => {
                self.at -= 1;
                self.fail(format!("expected a name, found {other:?}"))
            }
        }
    }

    fn symbol(&mut self, expected: char) -> std::result::Result<(), String> {
        match self.next()? {
            Token::Symbol(c) if c == expected => Ok(()),
            other => {
                self.at -= 1;
                self.fail(format!("expected '{expected}', found {other:?}"))
            }
        }
    }

    fn at_symbol(&self, expected: char) -> bool {
        self.peek() == Some(&Token::Symbol(expected))
    }

    /// A net or a one-bit constant (`1'h0`, `1'b1`), which is named `1'b0` or `1'b1`.
    fn net(&mut self) -> std::result::Result<String, String> {
        match self.next()? {
            Token::Name(name) => Ok(name),
            Token::Number(text) => match constant(&text) {
                Some(value) => Ok(constant_net(value).to_string()),
                None => {
                    self.at -= 1;
                    self.fail(format!("constant {text} is not one bit"))
                }
            },
            other => {
                self.at -= 1;
                self.fail(format!("expected a net, found {other:?}"))
            }
        }
    }

    fn names_until_semicolon(&mut self) -> std::result::Result<Vec<String>, String> {
        let mut names = vec![self.name()?];
        while self.at_symbol(',') {
            self.symbol(',')?;
            names.push(self.name()?);
        }
        self.symbol(';')?;
        Ok(names)
    }

    fn module(&mut self) -> std::result::Result<Netlist, String> {
        match self.next()? {
            Token::Name(word) if word == "module" => {}
            other => {
                self.at -= 1;
                return self.fail(format!("expected 'module', found {other:?}"));
            }
        }
        let module = self.name()?;
        let mut header = Vec::new();
        if self.at_symbol('(') {
            self.symbol('(')?;
            if !self.at_symbol(')') {
                header.push(self.name()?);
                while self.at_symbol(',') {
                    self.symbol(',')?;
                    header.push(self.name()?);
                }
            }
            self.symbol(')')?;
        }
        self.symbol(';')?;

        let mut directions: BTreeMap<String, Direction> = BTreeMap::new();
        let mut wires = BTreeSet::new();
        let mut instances: Vec<Instance> = Vec::new();
        let mut assigns = Vec::new();
        loop {
            let word = self.name()?;
            match word.as_str() {
                "endmodule" => break,
                "input" | "output" | "inout" => {
                    let direction = match word.as_str() {
                        "input" => Direction::Input,
                        "output" => Direction::Output,
                        _ => Direction::Inout,
                    };
                    if self.peek() == Some(&Token::Name("wire".to_string())) {
                        self.next()?;
                    }
                    for name in self.names_until_semicolon()? {
                        if directions.insert(name.clone(), direction).is_some() {
                            return self.fail(format!("port {name} is declared twice"));
                        }
                    }
                }
                "wire" => {
                    wires.extend(self.names_until_semicolon()?);
                }
                "assign" => {
                    let left = self.name()?;
                    self.symbol('=')?;
                    let right = self.net()?;
                    self.symbol(';')?;
                    assigns.push((left, right));
                }
                "reg" | "always" | "initial" | "parameter" | "localparam" | "generate" | "function" | "task" => {
                    return self.fail(format!("'{word}' has no place in a mapped netlist"));
                }
                _ => {
                    let cell = word;
                    let name = self.name()?;
                    self.symbol('(')?;
                    let mut pins: Vec<(String, Option<String>)> = Vec::new();
                    if !self.at_symbol(')') {
                        loop {
                            self.symbol('.')?;
                            let pin = self.name()?;
                            self.symbol('(')?;
                            let net = if self.at_symbol(')') { None } else { Some(self.net()?) };
                            self.symbol(')')?;
                            if pins.iter().any(|(name, _)| *name == pin) {
                                return self.fail(format!("instance {name} names pin {pin} twice"));
                            }
                            pins.push((pin, net));
                            if self.at_symbol(',') {
                                self.symbol(',')?;
                            } else {
                                break;
                            }
                        }
                    }
                    self.symbol(')')?;
                    self.symbol(';')?;
                    if instances.iter().any(|instance| instance.name == name) {
                        return self.fail(format!("instance {name} is declared twice"));
                    }
                    instances.push(Instance { name, cell, pins });
                }
            }
        }
        if let Some(token) = self.peek() {
            return self.fail(format!("{token:?} after endmodule"));
        }

        // every header name declared, every declared port in the header
        let mut ports = Vec::new();
        for name in &header {
            let direction = directions.get(name).copied();
            match direction {
                Some(direction) => ports.push(Port { name: name.clone(), direction }),
                None => return Err(format!("port {name} of module {module} has no direction")),
            }
        }
        if let Some(name) = directions.keys().find(|name| !header.contains(name)) {
            return Err(format!("{name} is declared as a port but is not in the header of module {module}"));
        }
        Ok(Netlist { module, ports, wires, instances, assigns })
    }
}

fn constant(text: &str) -> Option<bool> {
    let (width, value) = text.split_once('\'')?;
    if width != "1" || value.len() < 2 {
        return None;
    }
    let (base, digits) = value.split_at(1);
    if !matches!(base, "b" | "h" | "d" | "o") {
        return None;
    }
    match digits {
        "0" => Some(false),
        "1" => Some(true),
        _ => None,
    }
}

/// Name that stands for a tied-off net.
pub fn constant_net(value: bool) -> &'static str {
    if value {
        "1'b1"
    } else {
        "1'b0"
    }
}

/// Value of a tied-off net's name.
pub fn constant_value(net: &str) -> Option<bool> {
    match net {
        "1'b0" => Some(false),
        "1'b1" => Some(true),
        _ => None,
    }
}

/// One module of structural Verilog. Anything else (a bus, a behavioural
/// statement, a second module) fails with its line.
pub fn parse(text: &str) -> std::result::Result<Netlist, String> {
    let tokens = tokens(text)?;
    if tokens.is_empty() {
        return Err("no module".to_string());
    }
    let mut parser = Parser { tokens, at: 0 };
    parser.module()
}

// ===========================================================================
// Tests
// ===========================================================================

#[cfg(test)]
mod tests {
    use super::*;

    const MAPPED: &str = "/* Generated by Yosys */\n\
        module top(a, b, y, q);\n\
          input a;\n  wire a;\n  input b;\n  wire b;\n  output y;\n  wire y;\n  output q;\n  wire q;\n  wire \\u.n ;\n\
          sg13g2_nand2_1 u0 (\n    .A(a),\n    .B(b),\n    .Y(\\u.n )\n  );\n\
          sg13g2_inv_1 u1 (.A(\\u.n ), .Y(y));\n\
          sg13g2_dlhq_1 u2 (.D(1'h0), .GATE(a), .Q());\n\
          assign q = \\u.n ;\n\
        endmodule\n";

    #[test]
    fn yosys_netlist_reads() {
        let netlist = parse(MAPPED).unwrap();
        assert_eq!(netlist.module, "top");
        let directions: Vec<(&str, Direction)> = netlist.ports.iter().map(|p| (p.name.as_str(), p.direction)).collect();
        assert_eq!(directions, [("a", Direction::Input), ("b", Direction::Input), ("y", Direction::Output), ("q", Direction::Output)]);
        assert_eq!(netlist.instances.len(), 3);
        assert_eq!(netlist.instances[0].pins[2], ("Y".to_string(), Some("u.n".to_string())));
        assert_eq!(netlist.instances[2].pins[0], ("D".to_string(), Some("1'b0".to_string())));
        assert_eq!(netlist.instances[2].pins[2], ("Q".to_string(), None));
        assert_eq!(netlist.assigns, [("q".to_string(), "u.n".to_string())]);
        assert!(netlist.wires.contains("u.n"));
    }

    #[test]
    fn garbled_netlists_fail_with_their_line() {
        let cases = [
            ("module top(a); input [3:0] a; endmodule", "line 1: unexpected '['"),
            ("module top(a);\n input a;\n inv u0 (.A(a), .Y(y))\nendmodule", "line 4: expected ';'"),
            ("module top(a); input a; always @(a) ; endmodule", "unexpected '@'"),
            ("module top(a); input a; reg r; endmodule", "'reg' has no place"),
            ("module top(a); input a; inv u0 (.A(a), .A(a)); endmodule", "names pin A twice"),
            ("module top(a); input a; inv u0 (.A(a)); inv u0 (.A(a)); endmodule", "instance u0 is declared twice"),
            ("module top(a, b); input a; endmodule", "port b of module top has no direction"),
            ("module top(a); input a; input c; endmodule", "c is declared as a port but is not in the header"),
            ("module top(a); input a; assign a = 2'b01; endmodule", "constant 2'b01 is not one bit"),
            ("module top(a); input a; endmodule module two; endmodule", "after endmodule"),
            ("module top(a); input a;", "unexpected end of file"),
            ("module top(a); /* open", "comment is never closed"),
            ("", "no module"),
        ];
        for (text, expected) in cases {
            let err = parse(text).unwrap_err();
            assert!(err.contains(expected), "'{text}' gave '{err}', expected '{expected}'");
        }
    }

    #[test]
    fn constants_of_one_bit() {
        assert_eq!(constant("1'h0"), Some(false));
        assert_eq!(constant("1'b1"), Some(true));
        assert_eq!(constant("1'hx"), None);
        assert_eq!(constant("4'h1"), None);
        assert_eq!(constant_value(constant_net(true)), Some(true));
    }
}
