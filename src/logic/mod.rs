// ---------------------------------------------------------------------------
// logic/mod.rs : Liberty expressions, states and switch-level levels
// ---------------------------------------------------------------------------

mod error;
mod expr;
mod states;
pub mod switch;

pub use error::LogicError;
pub use expr::{parse, parse_when, Expr};
pub use states::{combinational, State, MAX_STATES, SAMPLE_SEED};
