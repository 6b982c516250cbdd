// ---------------------------------------------------------------------------
// second_simulation.rs : worker figures against a second deck and by hand
// ---------------------------------------------------------------------------
//
// Expected figures, worked by hand:
//
//   state A high of inv_1, from the hand-written decks in tests/cases/second:
//     P = -(V(supply) I(supply) + V(well) I(well) + V(A) I(A)), summed over the
//     sources at a nonzero level, to agree with the worker within 2 %
//
//   input capacitance of inv_1, Cox W L summed over the two gates on A:
//     sky130  nfet_01v8 toxe 4.148 nm: Cox 8.33 fF/um2, 0.65 x 0.15 um -> 0.812 fF
//             pfet_01v8_hvt toxe 4.23 nm: Cox 8.16 fF/um2, 1.00 x 0.15 um -> 1.224 fF
//             hand figure 2.04 fF
//     sg13g2  sg13_lv toxo 2.2404 nm: Cox 15.41 fF/um2, (0.74 + 1.12) x 0.13 um
//             hand figure 3.73 fF
//   to agree within 25 %, which a factor of 2 or a lost gate breaks
//
//   the re-solve (gmin and a shunt from every node raised to 1e-17 S) must move at
//   least one state of each kit; its shifts are printed

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

mod common;
use common::{characterise, repo, scratch};

const EPS0: f64 = 8.854e-12;

/// Runs a hand-written deck in batch and returns each printed `name = value`.
fn second_deck(root: &Path, kit: &str, spiceinit: &Path, env: &[(&str, &str)]) -> Vec<(String, f64)> {
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for this test");
    let template = fs::read_to_string(repo().join(format!("tests/cases/second/{kit}_inv_1.sp"))).unwrap();
    let folder = root.join("second");
    fs::create_dir_all(&folder).unwrap();
    fs::write(folder.join("deck.sp"), template.replace("{PDK_ROOT}", &pdk_root)).unwrap();
    fs::copy(spiceinit, folder.join(".spiceinit")).unwrap();
    let mut command = Command::new("ngspice");
    command.current_dir(&folder).args(["-b", "deck.sp"]).env("OMP_NUM_THREADS", "1");
    for (key, value) in env {
        command.env(key, value);
    }
    let output = command.output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "ngspice failed:\n{text}");
    for line in text.lines() {
        let lower = line.to_ascii_lowercase();
        assert!(!lower.contains("stepping") && !lower.contains("error"), "trouble in the second deck: {line}");
    }
    text.lines()
        .filter_map(|line| {
            let (name, value) = line.split_once('=')?;
            let name = name.trim();
            name.ends_with("#branch").then(|| (name.to_string(), value.trim().parse::<f64>().unwrap()))
        })
        .collect()
}

fn state_power(results: &serde_json::Value, when: &str) -> f64 {
    results["states"]
        .as_array()
        .unwrap()
        .iter()
        .find(|s| s["when"] == when)
        .unwrap_or_else(|| panic!("no state {when}"))["power_w"]
        .as_f64()
        .unwrap()
}

fn capacitance(results: &serde_json::Value, pin: &str) -> f64 {
    results["capacitance"].as_array().unwrap().iter().find(|c| c["pin"] == pin).unwrap()["cap_f"]
        .as_f64()
        .unwrap()
}

/// Every state's re-solve shift, printed; at least one state must move, or the
/// re-solve does not reach the kit's models.
fn resolve_moves(results: &serde_json::Value, label: &str) {
    println!("{label} re-solve: {}", results["resolve"]["perturbed"]);
    let mut moved = 0;
    for state in results["states"].as_array().unwrap() {
        let (solve, resolve) = (state["power_w"].as_f64().unwrap(), state["power_resolve_w"].as_f64().unwrap());
        println!("{label} {:<6} {solve:.15e} W, re-solve {resolve:.15e} W, shift {:+.3e} W", state["when"].as_str().unwrap(), resolve - solve);
        if resolve != solve {
            moved += 1;
        }
    }
    assert!(moved > 0, "{label}: no state moved under the re-solve");
}

fn cox(tox_m: f64) -> f64 {
    3.9 * EPS0 / tox_m
}

#[test]
fn sky130_inv_1_against_a_second_deck_and_gate_area() {
    let scratch = scratch("second-sky130");
    let root = scratch.path();
    let results = characterise(root, "sky130_fd_sc_hd", "tt_n40C_1v80", "inv_1");
    resolve_moves(&results, "sky130_fd_sc_hd tt_n40C_1v80 inv_1");
    let spiceinit = PathBuf::from(std::env::var("PDK_ROOT").unwrap()).join("sky130A/libs.tech/combined/spinit");
    let currents = second_deck(root, "sky130_fd_sc_hd", &spiceinit, &[]);

    // every source at 1.8 V: supply, n-well and the input
    assert_eq!(currents.len(), 3, "found {currents:?}");
    let second: f64 = -currents.iter().map(|(_, i)| 1.8 * i).sum::<f64>();
    let worker = state_power(&results, "A");
    assert!((worker - second).abs() <= 0.02 * second, "worker {worker:e} W, second deck {second:e} W");

    let hand = cox(4.148e-9) * 0.65e-6 * 0.15e-6 + cox(4.23e-9) * 1.0e-6 * 0.15e-6;
    let found = capacitance(&results, "A");
    assert!((found - hand).abs() <= 0.25 * hand, "found {found:e} F, hand figure {hand:e} F");
}

#[test]
fn sg13g2_inv_1_against_a_second_deck_and_gate_area() {
    let scratch = scratch("second-sg13g2");
    let root = scratch.path();
    let results = characterise(root, "sg13g2_stdcell", "typ_1p20V_125C", "inv_1");
    resolve_moves(&results, "sg13g2_stdcell typ_1p20V_125C inv_1");
    let spiceinit = PathBuf::from(std::env::var("PDK_ROOT").unwrap()).join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
    let currents = second_deck(root, "sg13g2_stdcell", &spiceinit, &[("PDK", "ihp-sg13g2")]);

    // supply and input at 1.2 V
    assert_eq!(currents.len(), 2, "found {currents:?}");
    let second: f64 = -currents.iter().map(|(_, i)| 1.2 * i).sum::<f64>();
    let worker = state_power(&results, "A");
    assert!((worker - second).abs() <= 0.02 * second, "worker {worker:e} W, second deck {second:e} W");

    let hand = cox(2.2404e-9) * (0.74e-6 + 1.12e-6) * 0.13e-6;
    let found = capacitance(&results, "A");
    assert!((found - hand).abs() <= 0.25 * hand, "found {found:e} F, hand figure {hand:e} F");
}
