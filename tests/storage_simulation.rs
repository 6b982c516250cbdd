// ---------------------------------------------------------------------------
// storage_simulation.rs : latch and flip-flop workers against the oracle's nodeset op
// ---------------------------------------------------------------------------

use std::fs;

mod common;
use common::{repo, scratch, worker};

use foldleak::check::oracle;
use foldleak::kit::kit::Kit;
use foldleak::liberty::{read, write};

const KIT: &str = "sg13g2_stdcell";
const CORNER: &str = "typ_1p20V_25C";

#[test]
fn dlhq_1_worker_agrees_with_the_oracle() {
    let scratch = scratch("storage-dlhq");
    let root = scratch.path();
    let output = worker(root, KIT, CORNER, "dlhq_1");
    assert!(output.status.success(), "worker failed: {}", String::from_utf8_lossy(&output.stderr));

    // every state written, held and read back
    let path = root.join("build/run").join(KIT).join(CORNER).join("dlhq_1/results.json");
    let results: serde_json::Value = serde_json::from_str(&fs::read_to_string(&path).unwrap()).unwrap();
    let states = results["states"].as_array().unwrap();
    let whens: Vec<&str> = states.iter().map(|s| s["when"].as_str().unwrap()).collect();
    assert_eq!(whens, ["!Q&!D&!GATE", "!D&GATE", "!Q&D&!GATE", "Q&!D&!GATE", "Q&D&!GATE", "D&GATE"]);
    assert_eq!(results["settle_s"].as_f64(), Some(1e-2));
    for state in states {
        let readback = state["readback"].as_array().unwrap();
        assert_eq!(readback.len(), 2, "{}: readback {readback:?}", state["when"]);
        for node in readback {
            let (volts, rail) = (node["volts"].as_f64().unwrap(), node["rail_v"].as_f64().unwrap());
            println!("{:<12} {:<10} {volts:.4} V (rail {rail} V)", state["when"].as_str().unwrap(), node["node"].as_str().unwrap());
        }
        println!("{:<12} settled {:.3e} s, {:?}", state["when"].as_str().unwrap(), state["settled_s"].as_f64().unwrap(), state["sequence"]);
    }

    // the fragment under the kit's header, held to the oracle
    let kit = Kit::load(root, KIT).unwrap();
    let corner = kit.corner(CORNER).unwrap();
    let units = write::Units::from_library(&read::read(&kit.liberty).unwrap().units).unwrap();
    let fragment = fs::read_to_string(root.join("build/lib").join(KIT).join(CORNER).join("dlhq_1.lib")).unwrap();
    let library = root.join("dlhq_1.lib");
    let text = format!("{}{fragment}{}", write::header(&kit, corner, &units, "ngspice-45", 1).unwrap(), write::footer());
    fs::write(&library, text).unwrap();
    let report = oracle::run(root, &root.join("build"), KIT, CORNER, &["dlhq_1".to_string()], Some(&library)).unwrap();
    print!("{}", oracle::report_text(&report));
    assert_eq!(report.entries.len(), 7, "entries found {}, expected 6 states and the mean", report.entries.len());
    assert!(report.pass, "the oracle misses, largest error {:.3e} %", report.max_error * 100.0);
}

#[test]
fn storage_pair_swapped_in_cells_toml_fails_the_run() {
    // a copy of the kit whose cells.toml swaps node and complement, which the pair
    // found in the netlist refuses before the worker simulates
    let scratch = tempfile::Builder::new().prefix("foldleak-storage-swapped-").tempdir().unwrap();
    let root = scratch.path();
    std::os::unix::fs::symlink(repo().join("spec"), root.join("spec")).unwrap();
    let folder = root.join("kits").join(KIT);
    fs::create_dir_all(&folder).unwrap();
    for entry in fs::read_dir(repo().join("kits").join(KIT)).unwrap() {
        let entry = entry.unwrap();
        fs::copy(entry.path(), folder.join(entry.file_name())).unwrap();
    }
    let cells = fs::read_to_string(folder.join("cells.toml")).unwrap();
    let swapped = cells.replace("node       = \"qint\"", "node       = \"qint_b\"").replace("complement = \"qint_b\"", "complement = \"qint\"");
    assert_ne!(swapped, cells, "cells.toml holds no qint entry");
    fs::write(folder.join("cells.toml"), swapped).unwrap();

    let output = worker(root, KIT, CORNER, "dlhq_1");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "a worker with a swapped pair passed");
    let expected = "cells.toml: dlhq_1 names node, complement (qint_b, qint), but its subckt holds (qint, qint_b)";
    assert!(stderr.contains(expected), "found: {stderr}");
    assert!(!root.join("build/lib").join(KIT).join(CORNER).join("dlhq_1.lib").exists(), "a failed run left a fragment");

    // make's --record keeps this a failure on the default list: only a solve is recorded
    let recorded = std::process::Command::new(env!("CARGO_BIN_EXE_foldleak"))
        .args(["characterise", "--root"])
        .arg(root)
        .args(["--kit", KIT, "--corner", CORNER, "--cell", "dlhq_1", "--record"])
        .env("OMP_NUM_THREADS", "1")
        .output()
        .unwrap();
    assert!(!recorded.status.success(), "--record passed a swapped pair on the default list");
    assert!(!root.join("build/run").join(KIT).join(CORNER).join("dlhq_1/failed.txt").exists(), "the swapped pair was recorded as a failure");
    assert!(!root.join("build/lib").join(KIT).join(CORNER).join("dlhq_1.lib").exists(), "--record left a fragment");
}

#[test]
fn dfxtp_1_without_an_entry_holds_its_found_nodes_and_agrees_with_the_oracle() {
    let (kit_name, corner_name) = ("sky130_fd_sc_hd", "tt_025C_1v80");
    let scratch = scratch("storage-dfxtp");
    let root = scratch.path();
    let output = worker(root, kit_name, corner_name, "dfxtp_1");
    assert!(output.status.success(), "worker failed: {}", String::from_utf8_lossy(&output.stderr));

    // found pair read back, settled within a tenth of the default hold
    let path = root.join("build/run").join(kit_name).join(corner_name).join("dfxtp_1/results.json");
    let results: serde_json::Value = serde_json::from_str(&fs::read_to_string(&path).unwrap()).unwrap();
    assert_eq!(results["settle_s"].as_f64(), Some(0.1));
    let states = results["states"].as_array().unwrap();
    assert_eq!(states.len(), 8, "states found {}, expected 8", states.len());
    for state in states {
        let nodes: Vec<&str> = state["readback"].as_array().unwrap().iter().map(|node| node["node"].as_str().unwrap()).collect();
        assert_eq!(nodes, ["xdut.a_891_413#", "xdut.a_1059_315#"], "{}: read back {nodes:?}", state["when"]);
        let settled = state["settled_s"].as_f64().unwrap();
        assert!(settled <= 0.01, "{}: settled at {settled:e} s, past a tenth of the hold", state["when"]);
    }

    // the fragment under the kit's header, held to the oracle's nodeset op
    let kit = Kit::load(root, kit_name).unwrap();
    let corner = kit.corner(corner_name).unwrap();
    let units = write::Units::from_library(&read::read(&kit.liberty).unwrap().units).unwrap();
    let fragment = fs::read_to_string(root.join("build/lib").join(kit_name).join(corner_name).join("dfxtp_1.lib")).unwrap();
    let library = root.join("dfxtp_1.lib");
    let text = format!("{}{fragment}{}", write::header(&kit, corner, &units, "ngspice-45", 1).unwrap(), write::footer());
    fs::write(&library, text).unwrap();
    let report = oracle::run(root, &root.join("build"), kit_name, corner_name, &["dfxtp_1".to_string()], Some(&library)).unwrap();
    print!("{}", oracle::report_text(&report));
    assert_eq!(report.entries.len(), 9, "entries found {}, expected 8 states and the mean", report.entries.len());
    assert!(report.pass, "the oracle misses, largest error {:.3e} %", report.max_error * 100.0);
}
