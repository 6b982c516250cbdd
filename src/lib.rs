// ---------------------------------------------------------------------------
// lib.rs : foldleak, state-dependent leakage characteriser
// ---------------------------------------------------------------------------

pub mod assemble;
pub mod audit;
pub mod cache;
pub mod characterise;
pub mod compare;
pub mod corners;
pub mod datasheet;
pub mod design;
pub mod error;
pub mod extremes;
pub mod fit;
pub mod kit;
pub mod liberty;
pub mod logic;
pub mod models;
pub mod netlist;
pub mod oracle;
pub mod power;
pub mod results;
pub mod spice;
pub mod stamp;
pub mod storage;
pub mod study;
pub mod template;
pub mod tristate;
pub mod weight;
