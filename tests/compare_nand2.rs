// ---------------------------------------------------------------------------
// compare_nand2.rs : sg13g2 nand2_1 against the kit's typical table
// ---------------------------------------------------------------------------


mod common;
use common::{characterise, scratch};

use foldleak::check::compare::{match_cell, median, BOUND};
use foldleak::kit::kit::Kit;
use foldleak::liberty::read::read;
use foldleak::worker::results::Results;

const KIT: &str = "sg13g2_stdcell";
const CORNER: &str = "typ_1p20V_25C";

#[test]
fn sg13g2_nand2_1_against_the_kit_at_typ_1p20v_25c() {
    // our states, in a project root of this test
    let scratch = scratch("compare-nand2");
    let root = scratch.path();
    let results: Results = serde_json::from_value(characterise(root, KIT, CORNER, "nand2_1")).unwrap();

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
