// ---------------------------------------------------------------------------
// timing/mod.rs : NLDM timing of written cells
// ---------------------------------------------------------------------------

pub mod arcs;
pub mod grid;
pub mod measure;
pub mod sides;
pub mod tables;
