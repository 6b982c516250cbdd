// ---------------------------------------------------------------------------
// liberty/mod.rs : Liberty reader, writer and library assembly
// ---------------------------------------------------------------------------

pub mod assemble;
pub mod error;
pub mod read;
pub mod write;
