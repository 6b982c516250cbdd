// ---------------------------------------------------------------------------
// three_state.rs : ebufn_2 worker against the oracle and an open output
// ---------------------------------------------------------------------------
//
// Expected figures:
//
//   every written state of ebufn_2 agrees with the oracle's own batch op within
//   the oracle's bound (5 % or 0.1 fA times the supply)
//
//   every open-output figure of the worker (the enabled states, and the floating
//   disabled states kept for the kit comparison) agrees with a deck that has no
//   holding element at all (the oracle's renderer, Z left open) within the
//   re-solve's agreement (1 % or 1 fA times the supply)

use std::path::Path;

mod common;
use common::{characterise, scratch};

use foldleak::check::oracle::{delivered_power, judge, own_states, render, simulate};
use foldleak::kit::kit::Kit;
use foldleak::liberty::read::read;
use foldleak::logic::State;
use foldleak::worker::cache::program_on_path;
use foldleak::worker::results::resolve_agrees;

/// (when, literals, power) of every record under `field`.
fn records(results: &serde_json::Value, field: &str) -> Vec<(String, State, f64)> {
    results[field]
        .as_array()
        .unwrap_or_else(|| panic!("results hold no {field}"))
        .iter()
        .map(|record| {
            let literals = record["literals"]
                .as_array()
                .unwrap()
                .iter()
                .map(|pair| (pair[0].as_str().unwrap().to_string(), pair[1].as_bool().unwrap()))
                .collect();
            (record["when"].as_str().unwrap().to_string(), State { literals }, record["power_w"].as_f64().unwrap())
        })
        .collect()
}

/// Power of each state in a batch deck of the oracle's renderer.
fn batch(root: &Path, kit: &Kit, corner: &str, cell: &str, states: &[State], folder: &str) -> Vec<f64> {
    let corner = kit.corner(corner).unwrap();
    let library = read(&kit.liberty).unwrap();
    let kit_cell = library.cell(cell).unwrap();
    let deck = render(kit, corner, kit_cell, states).unwrap();
    let program = program_on_path("ngspice").unwrap();
    let currents = simulate(kit, corner, cell, &deck, &program, &root.join(folder)).unwrap();
    deck.sources.iter().zip(&currents).map(|(sources, currents)| delivered_power(sources, currents)).collect()
}

fn check(kit_name: &str, corner: &str) {
    let scratch = scratch(&format!("three-state-{kit_name}"));
    let root = scratch.path();
    let kit = Kit::load(root, kit_name).unwrap();
    kit.apply_env();
    let cell = kit.full_name("ebufn_2");
    let vdd = kit.corner(corner).unwrap().vdd;
    let results = characterise(root, kit_name, corner, "ebufn_2");
    let written = records(&results, "states");
    let floating = records(&results, "floating");
    assert_eq!((written.len(), floating.len()), (6, 2), "{kit_name} states and floating states");

    // written states against the oracle
    let library = read(&kit.liberty).unwrap();
    let (states, _) = own_states(&kit, library.cell(&cell).unwrap()).unwrap();
    let simulated = batch(root, &kit, corner, &cell, &states, "oracle");
    let mut misses = Vec::new();
    for (state, simulated_w) in states.iter().zip(&simulated) {
        let when = state.when();
        let mut literals = state.literals.clone();
        literals.sort();
        let (_, _, written_w) = written
            .iter()
            .find(|(_, own, _)| {
                let mut own = own.literals.clone();
                own.sort();
                own == literals
            })
            .unwrap_or_else(|| panic!("{kit_name}: the worker wrote no state {when}"));
        let judged = judge(*written_w, *simulated_w, vdd);
        println!("{kit_name} {corner} {when:<12} worker {written_w:.6e} W, oracle {simulated_w:.6e} W, error {:.4} %", judged.error * 100.0);
        if !judged.pass {
            misses.push(when);
        }
    }
    assert!(misses.is_empty(), "{kit_name}: states outside the oracle's bound: {misses:?}");

    // open outputs against a deck with no holding element
    let open: Vec<&(String, State, f64)> =
        written.iter().filter(|(_, state, _)| state.value("Z").is_none()).chain(&floating).collect();
    assert_eq!(open.len(), 4, "{kit_name}: 2 enabled and 2 floating states");
    let plain_states: Vec<State> = open.iter().map(|(_, state, _)| state.clone()).collect();
    let plain = batch(root, &kit, corner, &cell, &plain_states, "open");
    let mut apart = Vec::new();
    for ((when, _, worker_w), plain_w) in open.iter().zip(&plain) {
        let agreed = resolve_agrees(*worker_w, *plain_w, vdd);
        println!("{kit_name} {corner} {when:<12} open in the worker {worker_w:.9e} W, no holder {plain_w:.9e} W, shift {:+.3e} W", plain_w - worker_w);
        if let Err(message) = agreed {
            apart.push(format!("{when}: {message}"));
        }
    }
    assert!(apart.is_empty(), "{kit_name}: open outputs apart from the plain deck:\n{}", apart.join("\n"));

    // output capacitance with the driver off
    let z = results["capacitance"].as_array().unwrap().iter().find(|c| c["pin"] == "Z").expect("no capacitance of Z");
    let cap_f = z["cap_f"].as_f64().unwrap();
    println!("{kit_name} {corner} Z with the driver off: {cap_f:.4e} F");
    assert!(cap_f > 0.0, "Z capacitance found {cap_f:e} F");
}

#[test]
fn sg13g2_ebufn_2_at_typ_1p20v_25c() {
    check("sg13g2_stdcell", "typ_1p20V_25C");
}

#[test]
fn sky130_ebufn_2_at_tt_025c_1v80() {
    check("sky130_fd_sc_hd", "tt_025C_1v80");
}
