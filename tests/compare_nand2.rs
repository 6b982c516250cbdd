// ---------------------------------------------------------------------------
// compare_nand2.rs : sg13g2 nand2_1 against the kit's typical table
// ---------------------------------------------------------------------------

use std::fs;
use std::path::PathBuf;
use std::process::Command;

use foldleak::compare::{match_cell, median, BOUND};
use foldleak::kit::Kit;
use foldleak::liberty::read::read;
use foldleak::results::Results;

const KIT: &str = "sg13g2_stdcell";
const CORNER: &str = "typ_1p20V_25C";

fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

#[test]
fn sg13g2_nand2_1_against_the_kit_at_typ_1p20v_25c() {
    // project root of this test, sharing the kits and the locked limits
    let scratch = tempfile::Builder::new().prefix("foldleak-compare-nand2-").tempdir().unwrap();
    let root = scratch.path();
    for dir in ["kits", "spec"] {
        std::os::unix::fs::symlink(repo().join(dir), root.join(dir)).unwrap();
    }

    // our states
    let output = Command::new(env!("CARGO_BIN_EXE_foldleak"))
        .args(["characterise", "--root"])
        .arg(root)
        .args(["--kit", KIT, "--corner", CORNER, "--cell", "nand2_1"])
        .env("OMP_NUM_THREADS", "1")
        .output()
        .unwrap();
    assert!(output.status.success(), "worker failed: {}", String::from_utf8_lossy(&output.stderr));
    let path = root.join("build/run").join(KIT).join(CORNER).join("nand2_1/results.json");
    let results: Results = serde_json::from_str(&fs::read_to_string(&path).unwrap()).unwrap();

    // the kit's table
    let kit = Kit::load(root, KIT).unwrap();
    let library = read(&kit.table_for(CORNER)).unwrap();
    let cell = library.cell("sg13g2_nand2_1").unwrap();
    let found = match_cell(cell, library.units.leakage_power_w, CORNER, &results.states).unwrap();

    assert_eq!(found.pairs.len(), 4, "kit states matched: {:?}", found.pairs);
    for pair in &found.pairs {
        println!(
            "{KIT} {CORNER} nand2_1 {:<6} kit \"{}\": ours {:.4e} W, ratio {:.4}, error {:.2} %",
            pair.ours_when,
            pair.kit_when,
            pair.ours_w,
            pair.ratio,
            pair.error * 100.0
        );
    }
    let found_median = median(&found.errors()).unwrap();
    println!("{KIT} {CORNER} nand2_1 median error {:.2} %", found_median * 100.0);
    assert!(found_median < BOUND, "median error found {:.2} %, expected under 50 %", found_median * 100.0);
}
