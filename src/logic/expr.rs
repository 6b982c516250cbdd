// ---------------------------------------------------------------------------
// logic/expr.rs : Liberty boolean expressions and when strings
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;

use super::error::LogicError;

// ---- expression tree ------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
}

impl Expr {
    /// Both operands of every operator are evaluated, so that a variable
    /// missing from `values` is reported even where a constant decides the
    /// result.
    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool, LogicError> {
        self.value(values).map_err(|name| LogicError::UnknownVariable {
            expression: self.to_string(),
            name: name.to_string(),
        })
    }

    fn value(&self, values: &BTreeMap<String, bool>) -> Result<bool, &str> {
        match self {
            Expr::Const(value) => Ok(*value),
            Expr::Var(name) => values.get(name).copied().ok_or(name.as_str()),
            Expr::Not(operand) => Ok(!operand.value(values)?),
            Expr::And(left, right) => {
                let (left, right) = (left.value(values)?, right.value(values)?);
                Ok(left && right)
            }
            Expr::Xor(left, right) => Ok(left.value(values)? ^ right.value(values)?),
            Expr::Or(left, right) => {
                let (left, right) = (left.value(values)?, right.value(values)?);
                Ok(left || right)
            }
        }
    }

    pub fn vars(&self) -> BTreeSet<String> {
        let mut names = BTreeSet::new();
        self.collect_vars(&mut names);
        names
    }

    fn collect_vars(&self, names: &mut BTreeSet<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Var(name) => {
                names.insert(name.clone());
            }
            Expr::Not(operand) => operand.collect_vars(names),
            Expr::And(left, right) | Expr::Xor(left, right) | Expr::Or(left, right) => {
                left.collect_vars(names);
                right.collect_vars(names);
            }
        }
    }

    fn precedence(&self) -> u8 {
        match self {
            Expr::Or(..) => 1,
            Expr::Xor(..) => 2,
            Expr::And(..) => 3,
            Expr::Const(_) | Expr::Var(_) | Expr::Not(_) => 4,
        }
    }
}

// ---- Liberty output -------------------------------------------------------

impl fmt::Display for Expr {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let (left, right, symbol) = match self {
            Expr::Const(value) => return write!(f, "{}", if *value { "1" } else { "0" }),
            Expr::Var(name) => return write!(f, "{name}"),
            Expr::Not(operand) if operand.precedence() < 4 => return write!(f, "!({operand})"),
            Expr::Not(operand) => return write!(f, "!{operand}"),
            Expr::And(left, right) => (left, right, '&'),
            Expr::Xor(left, right) => (left, right, '^'),
            Expr::Or(left, right) => (left, right, '|'),
        };

        // A right operand of equal precedence is bracketed so that the text
        // parses back to the same tree, not just the same function.
        let own = self.precedence();
        if left.precedence() < own {
            write!(f, "({left})")?;
        } else {
            write!(f, "{left}")?;
        }
        write!(f, "{symbol}")?;
        if right.precedence() <= own {
            write!(f, "({right})")
        } else {
            write!(f, "{right}")
        }
    }
}

// ---- tokens ---------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Eq)]
enum Token {
    Name(String),
    Const(bool),
    And(char),
    Xor,
    Or(char),
    Not,
    Prime,
    Open,
    Close,
}

impl Token {
    fn describe(&self) -> String {
        match self {
            Token::Name(name) => format!("name {name}"),
            Token::Const(value) => format!("constant {}", u8::from(*value)),
            Token::And(symbol) | Token::Or(symbol) => format!("operator '{symbol}'"),
            Token::Xor => "operator '^'".to_string(),
            Token::Not => "operator '!'".to_string(),
            Token::Prime => "operator '''".to_string(),
            Token::Open => "'('".to_string(),
            Token::Close => "')'".to_string(),
        }
    }

    fn starts_operand(&self) -> bool {
        matches!(self, Token::Name(_) | Token::Const(_) | Token::Not | Token::Open)
    }
}

fn tokenize(text: &str) -> Result<Vec<(Token, usize)>, LogicError> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut index = 0;

    while index < chars.len() {
        let column = index + 1;
        let symbol = chars[index];

        if symbol.is_whitespace() {
            index += 1;
            continue;
        }

        if symbol.is_ascii_alphanumeric() || symbol == '_' {
            let start = index;
            while index < chars.len() && (chars[index].is_ascii_alphanumeric() || chars[index] == '_') {
                index += 1;
            }
            let word: String = chars[start..index].iter().collect();
            let token = match word.as_str() {
                "0" => Token::Const(false),
                "1" => Token::Const(true),
                _ if symbol.is_ascii_digit() => {
                    return Err(syntax(text, column, &format!("{word} is neither a constant (0, 1) nor a pin name")));
                }
                _ => Token::Name(word),
            };
            tokens.push((token, column));
            continue;
        }

        let token = match symbol {
            '&' | '*' => Token::And(symbol),
            '|' | '+' => Token::Or(symbol),
            '^' => Token::Xor,
            '!' => Token::Not,
            '\'' => Token::Prime,
            '(' => Token::Open,
            ')' => Token::Close,
            _ => return Err(syntax(text, column, &format!("unknown character '{symbol}'"))),
        };
        tokens.push((token, column));
        index += 1;
    }

    Ok(tokens)
}

fn syntax(text: &str, column: usize, reason: &str) -> LogicError {
    LogicError::Syntax {
        text: text.to_string(),
        column,
        reason: reason.to_string(),
    }
}

// ---- parser ---------------------------------------------------------------

struct Parser<'a> {
    text: &'a str,
    tokens: Vec<(Token, usize)>,
    next: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.next).map(|(token, _)| token)
    }

    fn column(&self) -> usize {
        match self.tokens.get(self.next) {
            Some((_, column)) => *column,
            None => self.text.chars().count() + 1,
        }
    }

    fn fail<T>(&self, reason: &str) -> Result<T, LogicError> {
        Err(syntax(self.text, self.column(), reason))
    }

    fn or(&mut self) -> Result<Expr, LogicError> {
        let mut left = self.xor()?;
        while let Some(Token::Or(_)) = self.peek() {
            self.next += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr, LogicError> {
        let mut left = self.and()?;
        while let Some(Token::Xor) = self.peek() {
            self.next += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    // juxtaposed operands (A B) are an AND
    fn and(&mut self) -> Result<Expr, LogicError> {
        let mut left = self.unary()?;
        loop {
            match self.peek() {
                Some(Token::And(_)) => self.next += 1,
                Some(token) if token.starts_operand() => {}
                _ => return Ok(left),
            }
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
    }

    fn unary(&mut self) -> Result<Expr, LogicError> {
        if let Some(Token::Not) = self.peek() {
            self.next += 1;
            return Ok(Expr::Not(Box::new(self.unary()?)));
        }

        let mut operand = self.primary()?;
        while let Some(Token::Prime) = self.peek() {
            self.next += 1;
            operand = Expr::Not(Box::new(operand));
        }
        Ok(operand)
    }

    fn primary(&mut self) -> Result<Expr, LogicError> {
        let Some(token) = self.peek().cloned() else {
            return self.fail("expression ends where an operand is expected");
        };

        match token {
            Token::Name(name) => {
                self.next += 1;
                Ok(Expr::Var(name))
            }
            Token::Const(value) => {
                self.next += 1;
                Ok(Expr::Const(value))
            }
            Token::Open => {
                let open_column = self.column();
                self.next += 1;
                let inner = self.or()?;
                match self.peek() {
                    Some(Token::Close) => {
                        self.next += 1;
                        Ok(inner)
                    }
                    Some(other) => {
                        let reason = format!("{} where ')' is expected", other.describe());
                        self.fail(&reason)
                    }
                    None => Err(syntax(self.text, open_column, "'(' is never closed")),
                }
            }
            other => self.fail(&format!("{} where an operand is expected", other.describe())),
        }
    }
}

pub fn parse(text: &str) -> Result<Expr, LogicError> {
    let tokens = tokenize(text)?;
    if tokens.is_empty() {
        return Err(syntax(text, 1, "empty expression"));
    }

    let mut parser = Parser { text, tokens, next: 0 };
    let expr = parser.or()?;
    match parser.peek() {
        None => Ok(expr),
        Some(Token::Close) => parser.fail("')' has no matching '('"),
        Some(other) => {
            let reason = format!("unexpected {}", other.describe());
            parser.fail(&reason)
        }
    }
}

// ---- when strings ---------------------------------------------------------

/// Literals are returned in the order written. `!!A` and `A''` are refused
/// along with every other term that is not a pin or its single negation.
pub fn parse_when(text: &str) -> Result<Vec<(String, bool)>, LogicError> {
    let expr = parse(text)?;
    let mut terms = Vec::new();
    flatten_and(&expr, &mut terms);

    let refuse = |reason: &str| LogicError::NotConjunction {
        text: text.to_string(),
        reason: reason.to_string(),
    };

    let mut literals: Vec<(String, bool)> = Vec::new();
    for term in terms {
        let (name, value) = match term {
            Expr::Var(name) => (name, true),
            Expr::Not(operand) => match operand.as_ref() {
                Expr::Var(name) => (name, false),
                other => return Err(refuse(&format!("term !{} negates more than a pin", bracket(other)))),
            },
            Expr::Const(_) => return Err(refuse(&format!("term {term} is a constant"))),
            Expr::Or(..) => return Err(refuse(&format!("term {} is an OR", bracket(term)))),
            Expr::Xor(..) => return Err(refuse(&format!("term {} is an XOR", bracket(term)))),
            Expr::And(..) => unreachable!("flatten_and splits every AND"),
        };

        if literals.iter().any(|(seen, _)| seen == name) {
            return Err(LogicError::RepeatedPin {
                text: text.to_string(),
                pin: name.clone(),
            });
        }
        literals.push((name.clone(), value));
    }

    Ok(literals)
}

fn flatten_and<'a>(expr: &'a Expr, terms: &mut Vec<&'a Expr>) {
    match expr {
        Expr::And(left, right) => {
            flatten_and(left, terms);
            flatten_and(right, terms);
        }
        other => terms.push(other),
    }
}

fn bracket(expr: &Expr) -> String {
    if expr.precedence() < 4 {
        format!("({expr})")
    } else {
        expr.to_string()
    }
}

// ---- tests ----------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn var(name: &str) -> Expr {
        Expr::Var(name.to_string())
    }

    fn not(operand: Expr) -> Expr {
        Expr::Not(Box::new(operand))
    }

    fn and(left: Expr, right: Expr) -> Expr {
        Expr::And(Box::new(left), Box::new(right))
    }

    fn xor(left: Expr, right: Expr) -> Expr {
        Expr::Xor(Box::new(left), Box::new(right))
    }

    fn or(left: Expr, right: Expr) -> Expr {
        Expr::Or(Box::new(left), Box::new(right))
    }

    fn parsed(text: &str) -> Expr {
        match parse(text) {
            Ok(expr) => expr,
            Err(error) => panic!("parse(\"{text}\") failed: {error}"),
        }
    }

    // Truth table of `text` over A, B, C (A most significant) against `model`.
    fn check_table(text: &str, model: fn(bool, bool, bool) -> bool) {
        let expr = parsed(text);
        for index in 0..8u32 {
            let (a, b, c) = (index & 4 != 0, index & 2 != 0, index & 1 != 0);
            let values = BTreeMap::from([("A".to_string(), a), ("B".to_string(), b), ("C".to_string(), c)]);
            let found = expr.eval(&values).unwrap();
            let expected = model(a, b, c);
            assert_eq!(found, expected, "\"{text}\" at A={a} B={b} C={c}: found {found}, expected {expected}");
        }
    }

    fn syntax_column(text: &str) -> usize {
        match parse(text) {
            Err(LogicError::Syntax { text: quoted, column, .. }) => {
                assert_eq!(quoted, text, "error quotes \"{quoted}\", expected \"{text}\"");
                column
            }
            other => panic!("parse(\"{text}\") gave {other:?}, expected a syntax error"),
        }
    }

    // ---- operators ----

    #[test]
    fn each_operator_builds_its_node() {
        let cases = [
            ("A&B", and(var("A"), var("B"))),
            ("A*B", and(var("A"), var("B"))),
            ("A B", and(var("A"), var("B"))),
            ("A|B", or(var("A"), var("B"))),
            ("A+B", or(var("A"), var("B"))),
            ("A^B", xor(var("A"), var("B"))),
            ("!A", not(var("A"))),
            ("A'", not(var("A"))),
            ("(A)", var("A")),
            ("0", Expr::Const(false)),
            ("1", Expr::Const(true)),
            ("A_1", var("A_1")),
            ("  A \t", var("A")),
        ];
        for (text, expected) in cases {
            assert_eq!(parsed(text), expected, "parse(\"{text}\")");
        }
    }

    #[test]
    fn each_operator_truth_table() {
        check_table("A&B", |a, b, _| a && b);
        check_table("A*B", |a, b, _| a && b);
        check_table("A B", |a, b, _| a && b);
        check_table("A|B", |a, b, _| a || b);
        check_table("A+B", |a, b, _| a || b);
        check_table("A^B", |a, b, _| a ^ b);
        check_table("!A", |a, _, _| !a);
        check_table("A'", |a, _, _| !a);
        check_table("(A)", |a, _, _| a);
        check_table("0", |_, _, _| false);
        check_table("1", |_, _, _| true);
    }

    #[test]
    fn juxtaposition_next_to_other_tokens() {
        check_table("!A B", |a, b, _| !a && b);
        check_table("A !B", |a, b, _| a && !b);
        check_table("A' B", |a, b, _| !a && b);
        check_table("(A|B) C", |a, b, c| (a || b) && c);
        check_table("(A)(B)", |a, b, _| a && b);
        check_table("A B C", |a, b, c| a && b && c);
    }

    // ---- precedence ----

    #[test]
    fn precedence() {
        check_table("A|B&C", |a, b, c| a || (b && c));
        check_table("A&B|C", |a, b, c| (a && b) || c);
        check_table("A+B*C", |a, b, c| a || (b && c));
        check_table("A^B&C", |a, b, c| a ^ (b && c));
        check_table("A&B^C", |a, b, c| (a && b) ^ c);
        check_table("A|B^C", |a, b, c| a || (b ^ c));
        check_table("A^B|C", |a, b, c| (a ^ b) || c);
        check_table("A B|C", |a, b, c| (a && b) || c);
        check_table("A B^C", |a, b, c| (a && b) ^ c);
        check_table("A^B C", |a, b, c| a ^ (b && c));
        check_table("!A&B", |a, b, _| !a && b);
        check_table("!A|B", |a, b, _| !a || b);
        check_table("A&B'", |a, b, _| a && !b);
        check_table("A'|B", |a, b, _| !a || b);
        check_table("!A'", |a, _, _| a);
        check_table("A''", |a, _, _| a);
        check_table("!(A|B)", |a, b, _| !(a || b));
        check_table("(A&B)'", |a, b, _| !(a && b));
        check_table("(A|B)&C", |a, b, c| (a || b) && c);
        check_table("A^(B|C)", |a, b, c| a ^ (b || c));
        check_table("A^B^C", |a, b, c| a ^ b ^ c);
        check_table("!A&!B|C^A", |a, b, c| (!a && !b) || (c ^ a));
    }

    #[test]
    fn binary_operators_group_left() {
        assert_eq!(parsed("A&B&C"), and(and(var("A"), var("B")), var("C")));
        assert_eq!(parsed("A|B+C"), or(or(var("A"), var("B")), var("C")));
        assert_eq!(parsed("A^B^C"), xor(xor(var("A"), var("B")), var("C")));
    }

    // ---- garbled text ----

    #[test]
    fn garbled_text_fails_with_column() {
        let cases = [
            ("", 1),
            ("   ", 1),
            ("(A&B", 1),
            ("A&(B|C", 3),
            ("A&B)", 4),
            ("(A))", 4),
            ("()", 2),
            ("A&", 3),
            ("&A", 1),
            ("A||B", 3),
            ("A^", 3),
            ("!", 2),
            ("A!", 3),
            ("'A", 1),
            ("A#B", 2),
            ("A[0]", 2),
            ("A-B", 2),
            ("\"A\"", 1),
            ("2", 1),
            ("A&10", 3),
            ("1A", 1),
            ("(A)B)", 5),
        ];
        for (text, expected) in cases {
            let found = syntax_column(text);
            assert_eq!(found, expected, "column of the error in \"{text}\": found {found}, expected {expected}");
        }
    }

    #[test]
    fn error_message_quotes_text() {
        let message = parse("A&(B").unwrap_err().to_string();
        assert!(message.contains("\"A&(B\""), "message {message:?} does not quote \"A&(B\"");
    }

    // ---- evaluation and names ----

    #[test]
    fn unknown_variable_fails() {
        let expr = parsed("A&B");
        let values = BTreeMap::from([("A".to_string(), true)]);
        assert_eq!(
            expr.eval(&values),
            Err(LogicError::UnknownVariable {
                expression: "A&B".to_string(),
                name: "B".to_string(),
            })
        );
    }

    #[test]
    fn unknown_variable_fails_behind_constant() {
        let values = BTreeMap::new();
        for text in ["0&X", "1|X", "X&0", "X|1"] {
            let found = parsed(text).eval(&values);
            assert!(
                matches!(&found, Err(LogicError::UnknownVariable { name, .. }) if name == "X"),
                "\"{text}\" with no values gave {found:?}, expected an unknown variable X"
            );
        }
    }

    #[test]
    fn vars_lists_each_name_once() {
        let found: Vec<String> = parsed("(B&!A)|B^C'|1").vars().into_iter().collect();
        assert_eq!(found, ["A", "B", "C"]);
        assert!(parsed("0|1").vars().is_empty());
    }

    // ---- Liberty output ----

    #[test]
    fn display_writes_minimal_brackets() {
        let cases = [
            ("A*B+C", "A&B|C"),
            ("A*(B+C)", "A&(B|C)"),
            ("A B", "A&B"),
            ("A'", "!A"),
            ("(A&B)'", "!(A&B)"),
            ("!(A)", "!A"),
            ("A^B&C", "A^B&C"),
            ("(A^B)&C", "(A^B)&C"),
            ("A&(B&C)", "A&(B&C)"),
            ("A&B&C", "A&B&C"),
            ("A|(B^C)", "A|B^C"),
            ("!!A", "!!A"),
            ("!0 + 1", "!0|1"),
        ];
        for (text, expected) in cases {
            let found = parsed(text).to_string();
            assert_eq!(found, expected, "Display of \"{text}\"");
        }
    }

    #[test]
    fn display_parses_back_to_same_tree() {
        let cases = [
            "A",
            "!A",
            "A&B|C",
            "A|B&C",
            "(A|B)&C",
            "A^(B^C)",
            "(A^B)^C",
            "!(A&B)|!(A^C)",
            "A&(B&C)",
            "(A|B)|(C|A)",
            "!((A1*A2)+B1)",
            "(A0*(!S0*!S1))+(A1*(S0*!S1))+(A2*(!S0*S1))+(A3*(S0*S1))",
            "!(A^B)",
            "(TE')",
            "1",
        ];
        for text in cases {
            let expr = parsed(text);
            let written = expr.to_string();
            assert_eq!(parsed(&written), expr, "\"{text}\" written as \"{written}\"");
        }
    }

    // ---- when strings ----

    fn literals(pairs: &[(&str, bool)]) -> Vec<(String, bool)> {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn when_forms() {
        let cases = [
            ("A&!B", literals(&[("A", true), ("B", false)])),
            ("!B&A", literals(&[("B", false), ("A", true)])),
            ("A*!B", literals(&[("A", true), ("B", false)])),
            ("!A B", literals(&[("A", false), ("B", true)])),
            ("(A&!B)", literals(&[("A", true), ("B", false)])),
            ("(!A1 * A2)", literals(&[("A1", false), ("A2", true)])),
            ("A'", literals(&[("A", false)])),
            ("A", literals(&[("A", true)])),
            ("A&(B&!C)", literals(&[("A", true), ("B", true), ("C", false)])),
            ("!(A)&B'", literals(&[("A", false), ("B", false)])),
        ];
        for (text, expected) in cases {
            let found = parse_when(text);
            assert_eq!(found, Ok(expected), "parse_when(\"{text}\")");
        }
    }

    #[test]
    fn when_reversed_order_is_same_assignment() {
        let forward: BTreeMap<_, _> = parse_when("A&!B&C").unwrap().into_iter().collect();
        let reversed: BTreeMap<_, _> = parse_when("C*!B*A").unwrap().into_iter().collect();
        assert_eq!(reversed, forward);
    }

    #[test]
    fn when_repeated_pin_fails() {
        for (text, pin) in [("A&!A", "A"), ("A&B&A", "A"), ("!B&A&B'", "B")] {
            let found = parse_when(text);
            let expected = Err(LogicError::RepeatedPin {
                text: text.to_string(),
                pin: pin.to_string(),
            });
            assert_eq!(found, expected, "parse_when(\"{text}\")");
        }
    }

    #[test]
    fn when_other_than_conjunction_fails() {
        for text in ["A|B", "A&B+C", "(B * !C) + (!B)", "A^B", "!(A&B)", "!!A", "A''", "A&1", "0"] {
            let found = parse_when(text);
            assert!(
                matches!(&found, Err(LogicError::NotConjunction { text: quoted, .. }) if quoted == text),
                "parse_when(\"{text}\") gave {found:?}, expected a refusal quoting the text"
            );
        }
    }

    #[test]
    fn when_garbled_fails_as_syntax() {
        for text in ["", "A&", "A&!B)", "A,B"] {
            let found = parse_when(text);
            assert!(
                matches!(&found, Err(LogicError::Syntax { text: quoted, .. }) if quoted == text),
                "parse_when(\"{text}\") gave {found:?}, expected a syntax error"
            );
        }
    }
}
