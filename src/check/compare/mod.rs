// ---------------------------------------------------------------------------
// check/compare/mod.rs : our states against the kits' own tables
// ---------------------------------------------------------------------------

pub mod assign;
pub mod matching;
pub mod run;
pub mod stats;
pub mod verdict;

pub use assign::{assignment, Assignment};
pub use matching::{compared_states, match_cell, CellMatch, Pair};
pub use run::{report_path, report_text, results_path, run, verdict_path, write, Comparison};
pub use stats::{bin_of, error, histogram, median, passes, Histogram, BOUND};
pub use verdict::{verdict, CellMedian, CornerInfo, CornerVerdict, Errors, Inputs, PendingRow, Verdict};
