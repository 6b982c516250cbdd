// ---------------------------------------------------------------------------
// kit/mod.rs : kit description, netlists, models and corners
// ---------------------------------------------------------------------------

pub mod corners;
pub mod kit;
pub mod loops;
pub mod models;
pub mod netlist;
pub mod stamp;
