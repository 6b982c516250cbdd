// ---------------------------------------------------------------------------
// liberty/error.rs : Liberty reader errors
// ---------------------------------------------------------------------------

use std::fmt;
use std::path::PathBuf;

#[derive(Debug)]
pub enum LibertyError {
    Io { path: PathBuf, source: std::io::Error },
    Syntax { line: usize, message: String },
    Value { line: usize, place: String, attribute: String, value: String, reason: String },
    Missing { line: usize, place: String, what: String },
    Duplicate { line: usize, place: String, what: String },
    InFile { path: PathBuf, source: Box<LibertyError> },
}

impl LibertyError {
    // line of the fault, if it has one
    pub fn line(&self) -> Option<usize> {
        match self {
            Self::Io { .. } => None,
            Self::Syntax { line, .. }
            | Self::Value { line, .. }
            | Self::Missing { line, .. }
            | Self::Duplicate { line, .. } => Some(*line),
            Self::InFile { source, .. } => source.line(),
        }
    }
}

impl fmt::Display for LibertyError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Self::Io { path, source } => write!(f, "cannot read {}: {source}", path.display()),
            Self::Syntax { line, message } => write!(f, "line {line}: {message}"),
            Self::Value { line, place, attribute, value, reason } => {
                write!(f, "line {line}: {place}: {attribute} value '{value}' {reason}")
            }
            Self::Missing { line, place, what } => write!(f, "line {line}: {place}: no {what}"),
            Self::Duplicate { line, place, what } => write!(f, "line {line}: {place}: second {what}"),
            Self::InFile { path, source } => write!(f, "{}: {source}", path.display()),
        }
    }
}

impl std::error::Error for LibertyError {
    fn source(&self) -> Option<&(dyn std::error::Error + 'static)> {
        match self {
            Self::Io { source, .. } => Some(source),
            Self::InFile { source, .. } => Some(source.as_ref()),
            _ => None,
        }
    }
}
