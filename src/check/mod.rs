// ---------------------------------------------------------------------------
// check/mod.rs : written libraries held to the oracle, kits and designs
// ---------------------------------------------------------------------------

pub mod compare;
pub mod design;
pub mod oracle;
pub mod power;
