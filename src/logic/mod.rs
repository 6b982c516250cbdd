// ---------------------------------------------------------------------------
// logic/mod.rs : Liberty expressions and state enumeration
// ---------------------------------------------------------------------------

mod error;
mod expr;
mod states;

pub use error::LogicError;
pub use expr::{parse, parse_when, Expr};
pub use states::{combinational, State, MAX_STATES, SAMPLE_SEED};
