// ---------------------------------------------------------------------------
// spice/mod.rs : libngspice shared API and session
// ---------------------------------------------------------------------------

//! Currents read from a session follow ngspice: `vname#branch` is positive
//! when current flows into the source's + node and through the source to its
//! - node. A source that delivers power therefore has V * I < 0.

pub mod error;
mod ffi;
pub mod session;

pub use error::SpiceError;
pub use session::{trouble, Session};
