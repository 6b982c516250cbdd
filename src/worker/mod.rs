// ---------------------------------------------------------------------------
// worker/mod.rs : one cell at one corner, simulated and recorded
// ---------------------------------------------------------------------------

pub mod cache;
pub mod characterise;
pub mod extremes;
pub mod results;
pub mod start;
pub mod storage;
pub mod template;
pub mod tristate;
pub mod weight;
