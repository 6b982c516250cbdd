// ---------------------------------------------------------------------------
// lib.rs : foldleak, state-dependent leakage characteriser
// ---------------------------------------------------------------------------

pub mod liberty;
pub mod logic;
pub mod spice;
