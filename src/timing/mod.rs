// ---------------------------------------------------------------------------
// timing/mod.rs : NLDM timing of written cells
// ---------------------------------------------------------------------------

pub mod arcs;
pub mod grid;
pub mod library;
pub mod measure;
pub mod sides;
pub mod tables;
pub mod worker;
pub mod write;
