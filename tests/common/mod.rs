// ---------------------------------------------------------------------------
// tests/common/mod.rs : scratch project roots and worker runs
// ---------------------------------------------------------------------------

// Each test crate uses only part of this module.
#![allow(dead_code)]

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

pub fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// A scratch project root that shares the kits and the locked limits, removed when dropped.
pub fn scratch(prefix: &str) -> tempfile::TempDir {
    let root = tempfile::Builder::new().prefix(&format!("foldleak-{prefix}-")).tempdir().unwrap();
    for dir in ["kits", "spec"] {
        std::os::unix::fs::symlink(repo().join(dir), root.path().join(dir)).unwrap();
    }
    root
}

/// One worker run of the foldleak under test in a scratch root.
pub fn worker(root: &Path, kit: &str, corner: &str, cell: &str) -> Output {
    Command::new(env!("CARGO_BIN_EXE_foldleak"))
        .args(["characterise", "--root"])
        .arg(root)
        .args(["--kit", kit, "--corner", corner, "--cell", cell])
        .env("OMP_NUM_THREADS", "1")
        .output()
        .unwrap()
}

/// A worker run that must pass, and the results.json it wrote.
pub fn characterise(root: &Path, kit: &str, corner: &str, cell: &str) -> serde_json::Value {
    let output = worker(root, kit, corner, cell);
    assert!(output.status.success(), "worker failed: {}", String::from_utf8_lossy(&output.stderr));
    let path = root.join("build/run").join(kit).join(corner).join(cell).join("results.json");
    serde_json::from_str(&fs::read_to_string(&path).unwrap()).unwrap()
}
