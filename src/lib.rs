// ---------------------------------------------------------------------------
// lib.rs : foldleak, state-dependent leakage characteriser
// ---------------------------------------------------------------------------

pub mod check;
pub mod datasheet;
pub mod error;
pub mod kit;
pub mod liberty;
pub mod logic;
pub mod spice;
pub mod study;
pub mod timing;
pub mod worker;
