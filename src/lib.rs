// ---------------------------------------------------------------------------
// lib.rs : foldleak, state-dependent leakage characteriser
// ---------------------------------------------------------------------------

pub mod cache;
pub mod error;
pub mod kit;
pub mod liberty;
pub mod logic;
pub mod spice;
