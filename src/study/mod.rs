// ---------------------------------------------------------------------------
// study/mod.rs : audits, studies and fits beside the libraries
// ---------------------------------------------------------------------------

pub mod audit;
pub mod fit;
pub mod settle;
pub mod study;
