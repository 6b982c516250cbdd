// ---------------------------------------------------------------------------
// oracle_readback.rs : stored values read back from the batch op
// ---------------------------------------------------------------------------
//
// Expected figures, sg13g2 dlhq_1 at typ_1p20V_125C (1.2 V):
//
//   with the storage pair of cells.toml (qint, qint_b) every stored instance
//   reads its node, complement and Q within 0.12 V of the rails its state names
//
//   with the pair given the wrong way round, each nodeset stores the other value,
//   so Q of every stored instance lies at the rail opposite its state and fails,
//   while the two nodes still follow their nodesets

mod common;
use common::scratch;

use foldleak::check::oracle::{delivered_power, held_entries, own_states, render_stored, solve, HeldEntry, StatePower};
use foldleak::kit::kit::Kit;
use foldleak::liberty::read::read;
use foldleak::worker::cache::program_on_path;

fn read_back(reverse: bool) -> Vec<HeldEntry> {
    let scratch = scratch("readback");
    let kit = Kit::load(scratch.path(), "sg13g2_stdcell").unwrap();
    kit.apply_env();
    let corner = kit.corner("typ_1p20V_125C").unwrap();
    let library = read(&kit.liberty).unwrap();
    let cell = library.cell("sg13g2_dlhq_1").unwrap();
    let (states, storage) = own_states(&kit, cell).unwrap();
    let mut storage = storage.expect("dlhq_1 stores a value");
    if reverse {
        for (_, at_q) in storage.nodes.iter_mut() {
            *at_q = !*at_q;
        }
    }
    let deck = render_stored(&kit, corner, cell, &states, Some(&storage)).unwrap();
    let program = program_on_path("ngspice").unwrap();
    let folder = scratch.path().join(if reverse { "reversed" } else { "written" });
    let solved = solve(&kit, corner, &cell.name, &deck, &program, &folder).unwrap();
    let simulated: Vec<StatePower> = states
        .iter()
        .zip(deck.sources.iter().zip(&solved.currents))
        .zip(solved.levels)
        .map(|((state, (sources, currents)), levels)| StatePower { when: state.when(), power_w: delivered_power(sources, currents), levels })
        .collect();
    held_entries(&cell.name, &deck, &simulated, corner.vdd)
}

#[test]
fn written_pair_holds_every_stored_state() {
    let entries = read_back(false);
    assert_eq!(entries.len(), 12, "4 stored states of 3 levels each, found {entries:?}");
    let failed: Vec<&HeldEntry> = entries.iter().filter(|entry| !entry.pass).collect();
    assert!(failed.is_empty(), "read-back levels off their rails: {failed:?}");
}

#[test]
fn reversed_pair_fails_at_the_output() {
    let entries = read_back(true);
    for entry in &entries {
        let expected = entry.node != "Q";
        assert_eq!(entry.pass, expected, "{} {} at {} V", entry.when, entry.node, entry.volts);
    }
    assert_eq!(entries.iter().filter(|entry| !entry.pass).count(), 4, "{entries:?}");
}
