// ---------------------------------------------------------------------------
// ramp_step.rs : pin capacitance converged in the ramp transient's step
// ---------------------------------------------------------------------------
//
// Expected figures, worked out before the run:
//
//   sg13g2 buf_4 A at typ_1p20V_25C, ramped to the supply in 100 ps and back with
//   the other inputs low (Method, section 1.2). Between two settled states the charge
//   that the pin takes on its rise equals the charge that it gives back on its fall,
//   so rise_capacitance and fall_capacitance must agree within 0.5 %. The worker's
//   figures at its ramp step and at half of it must agree within 0.5 % on each edge.
//   A separate deck at a 1 ps step gives about 4.52 fF on both edges.

mod common;
use common::scratch;

use std::process::Command;

use foldleak::worker::characterise::{prepare, run_job, RAMP_STEP_S};

const KIT: &str = "sg13g2_stdcell";
const CORNER: &str = "typ_1p20V_25C";
const CELL: &str = "buf_4";
const PIN: &str = "A";
const BOUND: f64 = 0.005;

fn relative(a: f64, b: f64) -> f64 {
    (a - b).abs() / a.abs().min(b.abs())
}

/// ngspice runs once a process, so each step is run by this test in a process of its
/// own: with RAMP_STEP_CHILD_S set it runs the worker at that step and prints its figures.
const CHILD: &str = "RAMP_STEP_CHILD_S";
const TEST: &str = "buf_4_input_capacitance_is_converged_in_the_ramp_step";

fn child(step_s: f64) {
    let scratch = scratch("ramp-step");
    let root = scratch.path();
    let mut job = prepare(root, KIT, CORNER, CELL).unwrap();
    job.ramp_step_s = step_s;
    let results = run_job(root, &job, CELL).unwrap();
    let pin = results.capacitance.iter().find(|capacitance| capacitance.pin == PIN).expect("pin A is measured");
    println!("figures {:e} {:e}", pin.rise_f, pin.fall_f);
}

/// The rise and fall capacitance of the worker at one step, from a child process.
fn at_step(step_s: f64) -> (f64, f64) {
    let output = Command::new(std::env::current_exe().unwrap())
        .args([TEST, "--exact", "--nocapture", "--test-threads=1"])
        .env(CHILD, format!("{step_s:e}"))
        .env("OMP_NUM_THREADS", "1")
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "the run at {step_s:e} s failed:\n{text}{}", String::from_utf8_lossy(&output.stderr));
    let line = text.lines().find_map(|line| line.split_once("figures ").map(|(_, rest)| rest)).unwrap_or_else(|| panic!("no figures printed:\n{text}"));
    let values: Vec<f64> = line.split_whitespace().map(|value| value.parse().unwrap()).collect();
    (values[0], values[1])
}

#[test]
fn buf_4_input_capacitance_is_converged_in_the_ramp_step() {
    if let Ok(step) = std::env::var(CHILD) {
        child(step.parse().unwrap());
        return;
    }
    let step_s = RAMP_STEP_S;
    let mut figures = Vec::new();
    for (name, step) in [("written step", step_s), ("half step", step_s / 2.0)] {
        let (rise_f, fall_f) = at_step(step);
        println!("{name} {step:e} s: rise {:.4} fF, fall {:.4} fF", rise_f * 1e15, fall_f * 1e15);
        figures.push((name, rise_f, fall_f));
    }

    let mut misses = Vec::new();
    for (name, rise_f, fall_f) in &figures {
        let apart = relative(*rise_f, *fall_f);
        if apart > BOUND {
            misses.push(format!("{name}: rise {:.4} fF and fall {:.4} fF are {:.2} % apart", rise_f * 1e15, fall_f * 1e15, apart * 100.0));
        }
    }
    let ((_, rise_a, fall_a), (_, rise_b, fall_b)) = (figures[0], figures[1]);
    for (edge, a, b) in [("rise", rise_a, rise_b), ("fall", fall_a, fall_b)] {
        let apart = relative(a, b);
        if apart > BOUND {
            misses.push(format!("{edge}: {:.4} fF at the written step and {:.4} fF at half of it are {:.2} % apart", a * 1e15, b * 1e15, apart * 100.0));
        }
    }
    assert!(misses.is_empty(), "buf_4 A at {CORNER}, bound {} %:\n  {}", BOUND * 100.0, misses.join("\n  "));
}
