// ---------------------------------------------------------------------------
// timing/library.rs : timed cells and their merge into the libraries
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};

use crate::error::{io, Error, Result};
use crate::kit::kit::Kit;
use crate::liberty::assemble::{header_text, library_path, read_verdict};
use crate::liberty::read::{self as reader, Library};
use crate::liberty::write::{self, Units};
use crate::worker::cache::write_atomic;

use super::tables::{Arc, CellTiming};
use super::worker::timing_path;
use super::write::{insert, pin_text, template, templates_of, thresholds};

/// Which written cells get timing: every one, or the sample of kit.toml's [timing].
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Scope {
    All,
    Sample,
}

impl Scope {
    pub fn parse(text: &str) -> Result<Scope> {
        match text {
            "all" => Ok(Scope::All),
            "sample" => Ok(Scope::Sample),
            other => Err(Error::Usage(format!("timing scope '{other}' is neither all nor sample"))),
        }
    }
}

/// A written cell that gets no timing in this release, with the reason.
#[derive(Debug, Clone, PartialEq)]
pub struct Untimed {
    pub corner: String,
    pub cell:   String,
    pub reason: String,
}

/// The timing plan of a kit: (corner, cell) of every timed cell, and the written
/// cells that are left without timing.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Plan {
    pub timed:   Vec<(String, String)>,
    pub untimed: Vec<Untimed>,
}

fn read_library(path: &Path) -> Result<Library> {
    reader::read(path).map_err(|e| Error::Kit(format!("{}: {e}", path.display())))
}

/// Cells that the leakage verdict writes, at the corners it writes them, in kit order.
pub fn plan(root: &Path, build: &Path, kit_name: &str, scope: Scope) -> Result<Plan> {
    let kit = Kit::load(root, kit_name)?;
    let verdict = read_verdict(build, &kit.name)?;
    let library = read_library(&kit.liberty)?;
    let mut plan = Plan::default();
    for corner in &verdict.corners {
        if corner.written.is_empty() || (scope == Scope::Sample && corner.name != kit.timing.corner) {
            continue;
        }
        for cell in &corner.written {
            if scope == Scope::Sample && !kit.timing.cells.contains(cell) {
                continue;
            }
            let full = kit.full_name(cell);
            let kit_cell = library.cell(&full).ok_or_else(|| Error::Kit(format!("{} has no cell {full}", kit.liberty.display())))?;
            match kit_cell.storage.iter().find(|group| group.kind == "statetable") {
                Some(table) => plan.untimed.push(Untimed {
                    corner: corner.name.clone(),
                    cell:   cell.clone(),
                    reason: format!("its {} group has no timing method", table.kind),
                }),
                None => plan.timed.push((corner.name.clone(), cell.clone())),
            }
        }
    }
    Ok(plan)
}

fn read_timing(path: &Path) -> Result<CellTiming> {
    let text = fs::read_to_string(path).map_err(io(path))?;
    serde_json::from_str(&text).map_err(|e| Error::Check(format!("{}: not a timing result: {e}", path.display())))
}

/// Rewrites every written library with the timing of its timed cells, and lists
/// them in timed.txt. A library is rewritten only when its text changes.
pub fn merge(root: &Path, build: &Path, kit_name: &str, scope: Scope) -> Result<Vec<PathBuf>> {
    let kit = Kit::load(root, kit_name)?;
    let verdict = read_verdict(build, &kit.name)?;
    let plan = plan(root, build, kit_name, scope)?;
    let library = read_library(&kit.liberty)?;
    let units = Units::from_library(&library.units)?;

    let mut written = Vec::new();
    let mut listed = String::new();
    let mut rows: Vec<(String, String)> = Vec::new();
    for corner in verdict.corners.iter().filter(|corner| !corner.written.is_empty()) {
        let timed: Vec<&String> =
            plan.timed.iter().filter(|(name, _)| *name == corner.name).map(|(_, cell)| cell).collect();
        let kit_corner = kit.corner(&corner.name)?;
        let mut text = header_text(build, &kit, kit_corner, &corner.written)?;

        // timing results of the corner's timed cells
        let mut timings = Vec::new();
        for cell in &timed {
            let path = timing_path(root, &kit.name, &corner.name, cell);
            let timing = read_timing(&path)?;
            if timing.kit != kit.name || timing.corner != corner.name || timing.cell != kit.full_name(cell) {
                return Err(Error::Check(format!(
                    "{} holds {} {} {}, expected {} {} {}",
                    path.display(),
                    timing.kit,
                    timing.corner,
                    timing.cell,
                    kit.name,
                    corner.name,
                    kit.full_name(cell)
                )));
            }
            timings.push((cell.to_string(), timing));
        }

        // thresholds and the templates that the tables name
        if let Some((_, first)) = timings.first() {
            if let Some((cell, other)) = timings.iter().find(|(_, timing)| timing.thresholds != first.thresholds) {
                return Err(Error::Check(format!("{cell} at {} was timed with thresholds {:?}", corner.name, other.thresholds)));
            }
            text.push_str(&thresholds(&first.thresholds));
            let arcs: Vec<&Arc> = timings.iter().flat_map(|(_, timing)| timing.arcs.iter()).collect();
            for declared in templates_of(&arcs, &library.templates, &units)? {
                text.push_str(&template(&declared));
            }
        }

        // cells, the timed ones with their timing groups
        let fragments = build.join("lib").join(&kit.name).join(&corner.name);
        for cell in &corner.written {
            let path = fragments.join(format!("{cell}.lib"));
            let mut fragment = fs::read_to_string(&path).map_err(io(&path))?;
            if let Some((_, timing)) = timings.iter().find(|(name, _)| name == cell) {
                for left in &timing.left_out {
                    let release = timing.ngspice.split_whitespace().find(|word| word.starts_with("ngspice-")).unwrap_or("ngspice");
                    rows.push((
                        row_key(&timing.cell, &corner.name, &left.arc),
                        format!("left out: {} (foldleak {} time, {release})", left.reason, env!("CARGO_PKG_VERSION")),
                    ));
                }
                let pins: BTreeSet<&str> = timing.arcs.iter().map(|arc| arc.pin.as_str()).collect();
                for pin in pins {
                    fragment = insert(&fragment, pin, &pin_text(timing, pin, &units, &library.templates)?)
                        .map_err(|e| Error::Check(format!("{}: {e}", path.display())))?;
                }
                listed.push_str(&format!("{} {cell}\n", corner.name));
            }
            text.push_str(&fragment);
        }
        text.push_str(write::footer());

        let path = library_path(build, &kit.name, &corner.name);
        if fs::read_to_string(&path).ok().as_deref() != Some(text.as_str()) {
            write_atomic(&path, &text)?;
        }
        written.push(path);
    }
    agree(root, &kit, scope, &plan, &rows)?;
    write_atomic(&build.join("lib").join(&kit.name).join("timed.txt"), &listed)?;
    Ok(written)
}

/// Pending key of an arc left out of one cell at one corner.
pub fn row_key(cell: &str, corner: &str, arc: &str) -> String {
    format!("foldleak:timing:{cell}/{corner}/{arc}")
}

/// The committed pending list holds exactly the arcs that the timed cells leave
/// out. A sample run judges only the rows of its own cells and corner.
fn agree(root: &Path, kit: &Kit, scope: Scope, plan: &Plan, rows: &[(String, String)]) -> Result<()> {
    let pending_path = root.join("signoff/pending");
    let pending = fs::read_to_string(&pending_path).map_err(io(&pending_path))?;
    let judged = |key: &str| -> bool {
        plan.timed.iter().any(|(corner, cell)| key.starts_with(&format!("foldleak:timing:{}/{corner}/", kit.full_name(cell))))
    };
    let mut listed: Vec<(String, String)> = Vec::new();
    for line in pending.lines().filter(|line| !line.trim_start().starts_with('#')) {
        let Some(key) = line.split_whitespace().next() else { continue };
        let ours = kit.cells.iter().any(|cell| key.starts_with(&format!("foldleak:timing:{}/", kit.full_name(cell))));
        if key.starts_with("foldleak:timing:") && ours && (scope == Scope::All || judged(key)) {
            let reason = line[line.find(key).unwrap_or(0) + key.len()..].trim().to_string();
            listed.push((key.to_string(), reason));
        }
    }
    let mut problems = Vec::new();
    for (row, reason) in rows {
        match listed.iter().find(|(key, _)| key == row) {
            None => problems.push(format!("signoff/pending lacks the row: {row}   {reason}")),
            Some((_, found)) if found != reason => {
                problems.push(format!("signoff/pending gives {row} another reason; the measured one is: {row}   {reason}"))
            }
            Some(_) => {}
        }
    }
    for (key, _) in listed.iter().filter(|(key, _)| !rows.iter().any(|(row, _)| row == key)) {
        problems.push(format!("signoff/pending holds {key}, which the timing writes"));
    }
    if problems.is_empty() || kit.chosen {
        Ok(())
    } else {
        Err(Error::Check(format!("kit {}: the timing and signoff/pending differ:\n  {}", kit.name, problems.join("\n  "))))
    }
}
