// ---------------------------------------------------------------------------
// design_flat.rs : flattened deck of one inverter against its written states
// ---------------------------------------------------------------------------
//
// Expected figures, read by hand from the committed sample
// liberty/foldleak_sg13g2_stdcell__typ_1p20V_125C.lib (leakage_power_unit 1pW):
//
//   sg13g2_inv_1  !A  1.345193e3 pW
//   sg13g2_inv_1  A   3.514973e3 pW
//
// The library sum of a one-inverter design is that value, and one op of the
// flattened deck (a second simulation of the same netlist) lands within 0.1 %
// of it, which a factor of two or a swapped state misses by far.

use std::path::PathBuf;

use foldleak::check::design::{self, written_state, Design};
use foldleak::kit::kit::Kit;
use foldleak::kit::netlist;
use foldleak::liberty::read::read;

fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

const ONE: &str = "module one(a, y);\n  input a;\n  output y;\n  sg13g2_inv_1 u0 (.A(a), .Y(y));\nendmodule\n";

#[test]
fn one_inverter_against_the_written_sample() {
    let kit = Kit::load(&repo(), "sg13g2_stdcell").unwrap();
    let corner = kit.corner("typ_1p20V_125C").unwrap().clone();
    let sample = repo().join("liberty/foldleak_sg13g2_stdcell__typ_1p20V_125C.lib");
    let library = read(&sample).unwrap();
    let netlist = netlist::parse(ONE).unwrap();
    let design = Design::new(&netlist, &design::models(&library, &netlist).unwrap(), "sample").unwrap();
    let scratch = tempfile::Builder::new().prefix("foldleak-design-flat-").tempdir().unwrap();

    for (level, when, by_hand_w, input_v) in [(false, "!A", 1.345193e-9, 0.0), (true, "A", 3.514973e-9, 1.2)] {
        let evaluation = design.evaluate(&[level]).unwrap();
        let cell = library.cell("sg13g2_inv_1").unwrap();
        let (found, written_w) = written_state(cell, &evaluation.pins[0], library.units.leakage_power_w).unwrap();
        assert_eq!(found, when, "input {level}");
        assert!((written_w - by_hand_w).abs() < 1e-18, "{when}: library sum {written_w:e} W, expected {by_hand_w:e} W");

        // deck by hand: supplies, the input source at its level, the instance in port order
        let flat = design::render(&kit, &corner, &design, &evaluation, when).unwrap();
        for line in ["vs_vdd  vdd  0  1.2", "vs_vss  vss  0  0", &format!("vi_a    a    0  {input_v}"), "xu0  y a vdd vss  sg13g2_inv_1", ".temp 125"] {
            assert!(flat.text.contains(line), "{when}: deck lacks '{line}':\n{}", flat.text);
        }
        assert_eq!(flat.sources.len(), 3, "{when}: sources {:?}", flat.sources);

        let op_w = design::simulate(&kit, &flat, &scratch.path().join(if level { "high" } else { "low" }), "inverter").unwrap();
        let error = (op_w - written_w).abs() / written_w;
        println!("{when}: written {written_w:e} W, op {op_w:e} W, error {:.3e} %", error * 100.0);
        assert!(error < 1e-3, "{when}: op {op_w:e} W against written {written_w:e} W, error {:.3e} %", error * 100.0);
    }
}
