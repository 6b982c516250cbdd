// ---------------------------------------------------------------------------
// clear_preset.rs : states of storage cells with clear and preset
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fs;

mod common;
use common::{characterise, repo, scratch};

use foldleak::check::compare::match_cell;
use foldleak::check::oracle;
use foldleak::kit::kit::Kit;
use foldleak::liberty::read::{read, Cell};
use foldleak::liberty::write;
use foldleak::logic::State;
use foldleak::worker::results::StateResult;
use foldleak::worker::storage::Logic;

// Neither kit has a latch with both clear and preset, so none stands here.
const CELLS: [(&str, &str, usize); 6] = [
    ("sky130_fd_sc_hd", "dfrtp_1", 12),
    ("sky130_fd_sc_hd", "dfbbp_1", 20),
    ("sky130_fd_sc_hd", "dlrtp_1", 10),
    ("sg13g2_stdcell", "dfrbp_1", 12),
    ("sg13g2_stdcell", "dfrbpq_1", 12),
    ("sg13g2_stdcell", "dlhr_1", 10),
];

fn kit_cell(kit: &Kit, cell: &str) -> Cell {
    read(&kit.liberty).unwrap().cell(&kit.full_name(cell)).unwrap().clone()
}

fn named(states: &[State]) -> BTreeSet<Vec<(String, bool)>> {
    states
        .iter()
        .map(|state| {
            let mut literals = state.literals.clone();
            literals.sort();
            literals
        })
        .collect()
}

#[test]
fn worker_and_oracle_enumerate_the_kit_table_count() {
    for (name, cell, expected) in CELLS {
        let kit = Kit::load(&repo(), name).unwrap();
        let found = kit_cell(&kit, cell);
        let table = found.leakage.iter().filter(|group| group.when.is_some()).count();
        let worker = Logic::from_cell(&found).unwrap().states().unwrap();
        let (own, _) = oracle::own_enumeration(&kit, &found).unwrap();
        println!("{name} {cell}: worker {}, oracle {}, kit table {table}", worker.len(), own.len());
        assert_eq!(worker.len(), expected, "{name} {cell} worker states: found {}, expected {expected}", worker.len());
        assert_eq!(table, expected, "{name} {cell} kit table: found {table}, expected {expected}");
        assert_eq!(own.len(), worker.len(), "{name} {cell}: oracle {} states, worker {}", own.len(), worker.len());
        let (ours, theirs) = (named(&worker), named(&own));
        let apart: Vec<_> = ours.symmetric_difference(&theirs).collect();
        assert!(apart.is_empty(), "{name} {cell}: states named on one side only: {apart:?}");
    }
}

#[test]
fn every_kit_state_matches_one_of_ours_at_every_reference_corner() {
    for (name, cell, expected) in CELLS {
        let kit = Kit::load(&repo(), name).unwrap();
        let states = Logic::from_cell(&kit_cell(&kit, cell)).unwrap().states().unwrap();
        let ours: Vec<StateResult> = states
            .iter()
            .map(|state| StateResult {
                when: state.when(),
                literals: state.literals.clone(),
                power_w: 1e-12,
                power_resolve_w: 1e-12,
                ..StateResult::default()
            })
            .collect();
        for corner in &kit.reference {
            let library = read(&kit.table_for(corner)).unwrap();
            let table = library.cell(&kit.full_name(cell)).unwrap();
            let matched = match_cell(table, library.units.leakage_power_w, corner, &ours).unwrap();
            println!("{name} {corner} {cell}: {} kit states matched, {} of ours unmatched", matched.pairs.len(), matched.ours_unmatched);
            assert_eq!(matched.pairs.len(), expected, "{name} {corner} {cell}: found {} pairs, expected {expected}", matched.pairs.len());
            assert_eq!(matched.ours_unmatched, 0, "{name} {corner} {cell}: found {} of ours unmatched, expected 0", matched.ours_unmatched);
            assert_eq!((matched.summed, matched.without_when), (0, 0), "{name} {corner} {cell}");
        }
    }
}

/// One worker run in a scratch root, its fragment under the kit's header held to
/// `foldleak oracle --lib`. Returns the oracle's report.
fn held_to_the_oracle(cell: &str, count: usize) -> String {
    const KIT: &str = "sky130_fd_sc_hd";
    const CORNER: &str = "tt_025C_1v80";
    let scratch = scratch("clear-preset");
    let root = scratch.path();
    let results = characterise(root, KIT, CORNER, cell);

    // every state written, held and read back
    let states = results["states"].as_array().unwrap();
    assert_eq!(states.len(), count, "{cell} states found {}, expected {count}", states.len());
    for state in states {
        let when = state["when"].as_str().unwrap();
        let readback = state["readback"].as_array().unwrap();
        assert_eq!(readback.len(), 2, "{cell} {when}: readback {readback:?}");
        for node in readback {
            let (volts, rail) = (node["volts"].as_f64().unwrap(), node["rail_v"].as_f64().unwrap());
            println!("{when:<26} {:<18} {volts:.4} V (rail {rail} V)", node["node"].as_str().unwrap());
        }
        println!("{when:<26} settled {:.3e} s, {:?}", state["settled_s"].as_f64().unwrap(), state["sequence"]);
    }

    // the fragment under the kit's header, held to the oracle
    let kit = Kit::load(root, KIT).unwrap();
    let corner = kit.corner(CORNER).unwrap();
    let units = write::Units::from_library(&read(&kit.liberty).unwrap().units).unwrap();
    let fragment = fs::read_to_string(root.join("build/lib").join(KIT).join(CORNER).join(format!("{cell}.lib"))).unwrap();
    let library = root.join(format!("{cell}.lib"));
    let text = format!("{}{fragment}{}", write::header(&kit, corner, &units, "ngspice-45", 1).unwrap(), write::footer());
    fs::write(&library, text).unwrap();
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_foldleak"))
        .arg("--root")
        .arg(root)
        .args(["oracle", "--kit", KIT, "--corner", CORNER, "--cells", cell, "--lib"])
        .arg(&library)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .unwrap();
    let report = oracle::report_path(&root.join("build"), KIT, CORNER, Some(&library));
    let text = fs::read_to_string(&report).unwrap_or_default();
    print!("{text}");
    assert!(output.status.success(), "oracle failed on {cell}: {}", String::from_utf8_lossy(&output.stderr));

    // every state and the mean, and node, complement and Q of every state
    let prefix = format!("{}{cell} ", kit.prefix);
    let judged: Vec<&str> = text.lines().filter(|line| line.starts_with(&prefix) && !line.contains(" ngspice ")).collect();
    let passed = judged.iter().filter(|line| line.ends_with("  pass")).count();
    let expected = count + 1 + 3 * count;
    assert_eq!(judged.len(), expected, "{cell} report lines found {}, expected {expected}", judged.len());
    assert_eq!(passed, judged.len(), "{cell}: {} of {} lines pass", passed, judged.len());
    assert!(text.contains("result     pass"), "the oracle misses on {cell}");
    text
}

#[test]
fn dfrtp_1_worker_agrees_with_the_oracle() {
    held_to_the_oracle("dfrtp_1", 12);
}

#[test]
fn dfbbp_1_worker_agrees_with_the_oracle() {
    let report = held_to_the_oracle("dfbbp_1", 20);

    // clear and preset both active hold Q high
    let both: Vec<&str> = report.lines().filter(|line| line.contains("&!RESET_B&!SET_B&Q ") && line.contains(" Q ")).collect();
    assert_eq!(both.len(), 4, "found {both:?}");
    assert!(both.iter().all(|line| line.contains(" vdd ")), "found {both:?}");
}

#[test]
fn open_latch_under_clear_reads_back_its_output() {
    // sky130 dlrtp_1 with D and GATE high and RESET_B low: the clear acts after the
    // loop, whose storage node follows D at the supply, and Q reads 0 V
    let scratch = common::scratch("clear-open-latch");
    let root = scratch.path();
    let output = common::worker(root, "sky130_fd_sc_hd", "tt_025C_1v80", "dlrtp_1");
    assert!(output.status.success(), "worker failed: {}", String::from_utf8_lossy(&output.stderr));
    let path = root.join("build/run/sky130_fd_sc_hd/tt_025C_1v80/dlrtp_1/results.json");
    let results: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
    let state = results["states"].as_array().unwrap().iter().find(|s| s["when"] == "D&GATE&!Q&!RESET_B").expect("no open cleared state");
    let readback = state["readback"].as_array().unwrap();
    assert_eq!(readback.len(), 1, "found {readback:?}");
    assert_eq!(readback[0]["node"], "q");
    let volts = readback[0]["volts"].as_f64().unwrap();
    assert!(volts.abs() < 0.18, "Q reads {volts} V, expected within 0.18 V of 0 V");

    // a closed state still reads the storage pair
    let closed = results["states"].as_array().unwrap().iter().find(|s| s["when"] == "D&!GATE&Q&RESET_B").expect("no closed state");
    assert_eq!(closed["readback"].as_array().unwrap().len(), 2);
}
