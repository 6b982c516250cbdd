// ---------------------------------------------------------------------------
// spice/error.rs : errors of the ngspice session
// ---------------------------------------------------------------------------

use std::fmt;
use std::io;
use std::path::PathBuf;

#[derive(Debug)]
pub enum SpiceError {
    SecondSession,
    RunDir { path: PathBuf, source: io::Error },
    Deck { path: PathBuf, source: io::Error },
    DeckLoaded { path: PathBuf },
    DeckPath { path: PathBuf },
    Nul { text: String },
    Call { call: String, code: i32 },
    NullPointer { call: &'static str },
    Exited { call: String, status: i32 },
    Trouble { command: String, kind: &'static str, line: String },
    Undrained { command: String },
    MissingVector { name: String, plot: String },
    EmptyVector { name: String, plot: String },
    ComplexVector { name: String, plot: String },
    NoVersion,
}

impl fmt::Display for SpiceError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SpiceError::SecondSession => {
                write!(f, "a second ngspice session was started in this process")
            }
            SpiceError::RunDir { path, source } => {
                write!(f, "run folder {}: {source}", path.display())
            }
            SpiceError::Deck { path, source } => write!(f, "deck {}: {source}", path.display()),
            SpiceError::DeckLoaded { path } => {
                write!(f, "deck {} not loaded, the session already holds one", path.display())
            }
            SpiceError::DeckPath { path } => {
                write!(f, "deck {} not loaded, ngspice's source splits paths at white space", path.display())
            }
            SpiceError::Nul { text } => write!(f, "text for ngspice contains a NUL byte: {text:?}"),
            SpiceError::Call { call, code } => write!(f, "{call} returned {code}"),
            SpiceError::NullPointer { call } => write!(f, "{call} returned a null pointer"),
            SpiceError::Exited { call, status } => {
                write!(f, "{call} failed, ngspice asked to be detached with status {status}")
            }
            SpiceError::Trouble { command, kind, line } => {
                write!(f, "'{command}' reported {kind}: {line}")
            }
            SpiceError::Undrained { command } => {
                write!(f, "output of '{command}' had not arrived when the call returned")
            }
            SpiceError::MissingVector { name, plot } => {
                write!(f, "vector {name} not found in plot {plot}")
            }
            SpiceError::EmptyVector { name, plot } => write!(f, "vector {name} in plot {plot} is empty"),
            SpiceError::ComplexVector { name, plot } => {
                write!(f, "vector {name} in plot {plot} holds no real data")
            }
            SpiceError::NoVersion => write!(f, "'version -f' printed no ngspice release"),
        }
    }
}

impl std::error::Error for SpiceError {
    fn source(&self) -> Option<&(dyn std::error::Error + 'static)> {
        match self {
            SpiceError::RunDir { source, .. } | SpiceError::Deck { source, .. } => Some(source),
            _ => None,
        }
    }
}
