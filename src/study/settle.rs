// ---------------------------------------------------------------------------
// study/settle.rs : settle time of stored states against the oracle's op
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::check::oracle;
use crate::error::{io, Error, Result};
use crate::spice::session::Session;
use crate::worker::cache::{program_on_path, write_atomic};
use crate::worker::characterise::{self, prepare, Bench};
use crate::worker::results::{RESOLVE_FLOOR_A, RESOLVE_REL};
use crate::worker::storage::{settled, slowest, METHOD};

/// Settle of one state against the oracle's `.nodeset` operating point.
#[derive(Debug, Clone)]
pub struct StateSettle {
    pub when: String,
    pub sequence: Vec<String>,
    pub op_w: f64,
    pub end_w: f64,
    /// Power at the worker's hold, the last sample at or before it.
    pub used_w: f64,
    pub settle_s: f64,
}

#[derive(Debug, Clone)]
pub struct Measured {
    pub kit: String,
    pub corner: String,
    pub cell: String,
    pub temp_c: f64,
    pub hold_s: f64,
    pub used_s: f64,
    pub ngspice: String,
    pub states: Vec<StateSettle>,
}

/// Writes every state with a hold of `hold_s`, and finds for each the time after
/// which the transient's power stays within the re-solve bound of the oracle's
/// `.nodeset` operating point of the same state.
pub fn measure(root: &Path, kit_name: &str, corner_name: &str, cell: &str, hold_s: f64) -> Result<Measured> {
    if !(hold_s.is_finite() && hold_s > 0.0) {
        return Err(Error::Usage(format!("hold {hold_s} s")));
    }
    let job = prepare(root, kit_name, corner_name, cell)?;
    let plan = job.storage.clone().ok_or_else(|| Error::Usage(format!("{} holds no stored value", job.cell)))?;
    let folder = root.join("build/settle").join(&job.kit.name).join(&job.corner.name).join(cell);
    if folder.exists() {
        fs::remove_dir_all(&folder).map_err(io(&folder))?;
    }
    let run = folder.join("worker");
    fs::create_dir_all(&run).map_err(io(&run))?;

    // the oracle's operating points
    job.kit.apply_env();
    std::env::set_var("OMP_NUM_THREADS", "1");
    let (oracle_states, storage) = oracle::own_states(&job.kit, &job.kit_cell)?;
    let deck = oracle::render_stored(&job.kit, &job.corner, &job.kit_cell, &oracle_states, storage.as_ref())?;
    let program = program_on_path("ngspice")?;
    let currents = oracle::simulate(&job.kit, &job.corner, &job.cell, &deck, &program, &folder.join("oracle"))?;
    let ops: Vec<(BTreeSet<(String, bool)>, f64)> = oracle_states
        .iter()
        .zip(deck.sources.iter().zip(&currents))
        .map(|(state, (sources, currents))| (state.literals.iter().cloned().collect(), oracle::delivered_power(sources, currents)))
        .collect();

    // the worker's transients
    let template_path = job.kit.dir.join("leakage.sp");
    let template = fs::read_to_string(&template_path).map_err(io(&template_path))?;
    let text = characterise::render_deck(&job, &template)?;
    fs::write(run.join("cell.sp"), characterise::cell_netlist(&job)?).map_err(io(run.join("cell.sp")))?;
    fs::write(run.join("leakage.sp"), &text).map_err(io(run.join("leakage.sp")))?;
    let spiceinit = job.kit.spiceinit_text()?;
    let session = Session::start(&run, &spiceinit).map_err(|e| job.fail(format!("ngspice start: {e}")))?;
    let ngspice = session.version().split_whitespace().find(|word| word.starts_with("ngspice-")).unwrap_or("ngspice").to_string();
    let sources = characterise::sources(&job)?;
    let mut bench = Bench { job: &job, plan: &plan, session, sources };
    bench.session.source(&run.join("leakage.sp")).map_err(|e| job.fail(format!("loading the deck: {e}")))?;
    bench.command(METHOD)?;

    let mut states = Vec::new();
    for (index, state) in job.states.iter().enumerate() {
        let literals: BTreeSet<(String, bool)> = state.literals.iter().cloned().collect();
        let op_w = ops
            .iter()
            .find(|(named, _)| *named == literals)
            .map(|(_, power)| *power)
            .ok_or_else(|| job.fail(format!("the oracle has no state {}", state.when())))?;
        let held = bench.hold(index, hold_s)?;
        let settle_s = settled(&held.time, &held.trace, held.start, op_w, job.corner.vdd)
            .map_err(|e| job.fail(format!("state {} against the oracle's op: {e}", state.when())))?;
        let used = held
            .time
            .iter()
            .rposition(|&t| t <= held.start + plan.nodes.settle_s)
            .ok_or_else(|| job.fail(format!("state {}: no sample at the worker's hold", state.when())))?;
        states.push(StateSettle {
            when: state.when(),
            sequence: plan.sequence_text(&plan.sequences[index]),
            op_w,
            end_w: held.power_w,
            used_w: held.trace[used],
            settle_s,
        });
    }
    Ok(Measured {
        kit: job.kit.name.clone(),
        corner: job.corner.name.clone(),
        cell: job.cell.clone(),
        temp_c: job.corner.temp,
        hold_s,
        used_s: plan.nodes.settle_s,
        ngspice,
        states,
    })
}

pub fn measured_text(measured: &Measured) -> String {
    let mut text = String::new();
    let (when, most) = slowest(&measured.states.iter().map(|s| (s.when.clone(), s.settle_s)).collect::<Vec<_>>())
        .unwrap_or_default();
    let _ = writeln!(text, "foldleak settle {} {} {} ({} C), {}", measured.kit, measured.corner, measured.cell, measured.temp_c, measured.ngspice);
    let _ = writeln!(
        text,
        "hold {:e} s; settled within {} % or {} fA times vdd of the oracle's .nodeset op; slowest {most:.3e} s in {when}; worker hold {:e} s",
        measured.hold_s,
        RESOLVE_REL * 100.0,
        RESOLVE_FLOOR_A * 1e15,
        measured.used_s
    );
    let width = measured.states.iter().map(|s| s.when.len()).max().unwrap_or(4).max(4);
    let _ = writeln!(
        text,
        "{:<width$}  {:>14}  {:>14}  {:>14}  {:>10}  {:>11}  sequence",
        "when", "op_w", "end_w", "at_hold_w", "at_hold_%", "settle_s"
    );
    for state in &measured.states {
        let _ = writeln!(
            text,
            "{:<width$}  {:>14.6e}  {:>14.6e}  {:>14.6e}  {:>10.4}  {:>11.3e}  {}",
            state.when,
            state.op_w,
            state.end_w,
            state.used_w,
            100.0 * (state.used_w - state.op_w) / state.op_w,
            state.settle_s,
            state.sequence.join(" > ")
        );
    }
    text
}

pub fn measured_path(root: &Path, kit: &str, corner: &str, cell: &str) -> PathBuf {
    root.join("build/reports").join(format!("settle_{kit}_{corner}_{cell}.txt"))
}

pub fn write_measured(root: &Path, measured: &Measured, cell: &str) -> Result<PathBuf> {
    let path = measured_path(root, &measured.kit, &measured.corner, cell);
    let parent = path.parent().expect("report has a folder");
    fs::create_dir_all(parent).map_err(io(parent))?;
    write_atomic(&path, &measured_text(measured))?;
    Ok(path)
}
