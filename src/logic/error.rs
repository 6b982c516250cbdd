// ---------------------------------------------------------------------------
// logic/error.rs : errors of expression parsing and evaluation
// ---------------------------------------------------------------------------

use std::fmt;

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum LogicError {
    /// The text is not a Liberty boolean expression. `column` counts
    /// characters from 1.
    Syntax {
        text: String,
        column: usize,
        reason: String,
    },
    UnknownVariable {
        expression: String,
        name: String,
    },
    NotConjunction {
        text: String,
        reason: String,
    },
    RepeatedPin {
        text: String,
        pin: String,
    },
}

impl fmt::Display for LogicError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            LogicError::Syntax { text, column, reason } => {
                write!(f, "expression \"{text}\": {reason} at column {column}")
            }
            LogicError::UnknownVariable { expression, name } => {
                write!(f, "expression \"{expression}\": no value given for {name}")
            }
            LogicError::NotConjunction { text, reason } => {
                write!(f, "when \"{text}\" is not a conjunction of literals: {reason}")
            }
            LogicError::RepeatedPin { text, pin } => {
                write!(f, "when \"{text}\" names pin {pin} more than once")
            }
        }
    }
}

impl std::error::Error for LogicError {}
