// ---------------------------------------------------------------------------
// error.rs : characteriser error type
// ---------------------------------------------------------------------------

use std::fmt;
use std::path::PathBuf;

#[derive(Debug)]
pub enum Error {
    Io { path: PathBuf, source: std::io::Error },
    Kit(String),
    Deck(String),
    Run { context: String, message: String },
    /// An op that stepped, or a re-solve that missed its agreement.
    Solve { context: String, message: String },
    Cache(String),
    Check(String),
    Usage(String),
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Io { path, source } => write!(f, "{}: {}", path.display(), source),
            Error::Kit(message) => write!(f, "kit: {message}"),
            Error::Deck(message) => write!(f, "deck: {message}"),
            Error::Run { context, message } | Error::Solve { context, message } => write!(f, "{context}: {message}"),
            Error::Cache(message) => write!(f, "cache: {message}"),
            Error::Check(message) => write!(f, "check: {message}"),
            Error::Usage(message) => write!(f, "usage: {message}"),
        }
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

pub fn io(path: impl Into<PathBuf>) -> impl FnOnce(std::io::Error) -> Error {
    let path = path.into();
    move |source| Error::Io { path, source }
}
