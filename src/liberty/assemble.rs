// ---------------------------------------------------------------------------
// liberty/assemble.rs : corner libraries from the comparison's verdict
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::check::compare::verdict_path;
use crate::error::{io, Error, Result};
use crate::kit::kit::{Chosen, Corner, Kit};
use crate::liberty::{read, write};
use crate::worker::cache::write_atomic;
use crate::worker::results::Results;

// ---- verdict as read ----

#[derive(Debug, Clone, Deserialize, Serialize)]
pub struct CornerVerdict {
    pub name: String,
    pub written: Vec<String>,
    pub left_out: Option<String>,
    pub mapping: Option<Chosen>,
}

#[derive(Debug, Clone, Deserialize, Serialize)]
pub struct PendingRow {
    pub row: String,
    pub reason: String,
}

/// The part of the verdict that the libraries, checks and datasheets follow.
#[derive(Debug, Clone, Deserialize, Serialize)]
pub struct Verdict {
    pub kit: String,
    pub corners: Vec<CornerVerdict>,
    pub pending: Vec<PendingRow>,
}

/// The verdict as `foldleak assemble` left it: the kit comparison's, with every
/// corner that the gate left out. The checks and datasheets read this one.
pub fn read_verdict(build: &Path, kit: &str) -> Result<Verdict> {
    read_from(&final_verdict_path(build, kit), kit)
}

pub fn final_verdict_path(build: &Path, kit: &str) -> PathBuf {
    build.join("lib").join(kit).join("verdict.json")
}

fn read_from(path: &Path, kit: &str) -> Result<Verdict> {
    let text = fs::read_to_string(path)
        .map_err(|e| Error::Check(format!("{}: {e}; the kit comparison and assembly must run first (make)", path.display())))?;
    let verdict: Verdict =
        serde_json::from_str(&text).map_err(|e| Error::Check(format!("{}: not a verdict: {e}", path.display())))?;
    if verdict.kit != kit {
        return Err(Error::Check(format!("{} holds kit {}, expected {kit}", path.display(), verdict.kit)));
    }
    Ok(verdict)
}

pub fn library_path(build: &Path, kit: &str, corner: &str) -> PathBuf {
    build.join("lib").join(kit).join(format!("{}.lib", write::library_name(kit, corner)))
}

pub fn written_list_path(build: &Path, kit: &str) -> PathBuf {
    build.join("lib").join(kit).join("written.txt")
}

/// The mapping cells of a written corner, as synth/map.tcl and synth/leakdemo.tcl read them.
pub fn mapping_path(build: &Path, kit: &str, corner: &str) -> PathBuf {
    build.join("lib").join(kit).join(format!("mapping_{corner}.txt"))
}

/// One line a function with the chosen cell's full name (or `none`), then the
/// candidates that the corner does not take, which Yosys must not use.
pub fn mapping_text(kit: &Kit, chosen: &Chosen) -> String {
    let taken: Vec<&str> = chosen.roles().iter().filter_map(|(_, cell)| *cell).collect();
    let mut text = String::new();
    for (key, (_, cell)) in ["inverter", "buffer", "gate", "flip_flop"].iter().zip(chosen.roles()) {
        let name = cell.map(|cell| kit.full_name(cell)).unwrap_or_else(|| "none".to_string());
        text.push_str(&format!("{key:<10} {name}\n"));
    }
    let unused: Vec<String> =
        kit.mapping.candidates().iter().filter(|cell| !taken.contains(&cell.as_str())).map(|cell| kit.full_name(cell)).collect();
    text.push_str(&format!("{:<10} {}\n", "dont_use", unused.join(" ")).trim_end());
    text.push('\n');
    text
}

// ---- header ----

/// Library header of a corner for the given cells. Every cell's results must come
/// from one ngspice release, which the header names.
pub fn header_text(build: &Path, kit: &Kit, corner: &Corner, cells: &[String]) -> Result<String> {
    let library = read::read(&kit.liberty).map_err(|e| Error::Kit(format!("{}: {e}", kit.liberty.display())))?;
    let units = write::Units::from_library(&library.units)?;

    let mut versions: Vec<String> = Vec::new();
    for cell in cells {
        let path = build.join("run").join(&kit.name).join(&corner.name).join(cell).join("results.json");
        let text = fs::read_to_string(&path).map_err(io(&path))?;
        let results: Results =
            serde_json::from_str(&text).map_err(|e| Error::Check(format!("{}: {e}", path.display())))?;
        if !versions.contains(&results.ngspice) {
            versions.push(results.ngspice);
        }
    }
    if versions.len() != 1 {
        return Err(Error::Check(format!("cells of {} {} ran on ngspice {versions:?}", kit.name, corner.name)));
    }

    // the release name alone, because the full text runs over several lines
    let release = versions[0]
        .split_whitespace()
        .find(|word| word.starts_with("ngspice-"))
        .ok_or_else(|| Error::Check(format!("no ngspice release in '{}'", versions[0])))?;
    write::header(kit, corner, &units, release, cells.len())
}

// ---- libraries ----

/// A check that a corner's written library must pass before it is published. It
/// gives the reason when the corner is to be left out.
pub type Gate<'a> = &'a dyn Fn(&Kit, &Corner, &Path) -> Result<Option<String>>;

/// Writes the library of every corner that the verdict writes cells at and the gate
/// passes, removes the library of every other corner, and lists the written corners in
/// written.txt. The signoff configuration and the pending list must agree with the
/// gated verdict, which is written for the checks and datasheets.
pub fn run(root: &Path, build: &Path, kit_name: &str, gate: Gate) -> Result<Vec<PathBuf>> {
    let kit = Kit::load(root, kit_name)?;
    let verdict_path = verdict_path(build, &kit.name);
    let mut verdict = read_from(&verdict_path, &kit.name)?;

    let mut written = Vec::new();
    let mut corners = String::new();
    let mut gated = Vec::new();
    for corner in &kit.corners {
        let judged = verdict
            .corners
            .iter_mut()
            .find(|c| c.name == corner.name)
            .ok_or_else(|| Error::Check(format!("{} has no corner {}", verdict_path.display(), corner.name)))?;
        let path = library_path(build, &kit.name, &corner.name);
        let mapping = mapping_path(build, &kit.name, &corner.name);
        for stale in [&path, &mapping] {
            if stale.exists() {
                fs::remove_file(stale).map_err(io(stale))?;
            }
        }
        if judged.written.is_empty() {
            continue;
        }
        for cell in &judged.written {
            if !kit.cells.contains(cell) {
                return Err(Error::Check(format!("verdict writes {cell}, which kit {} does not list", kit.name)));
            }
        }

        let fragments = build.join("lib").join(&kit.name).join(&corner.name);
        let mut text = header_text(build, &kit, corner, &judged.written)?;
        for cell in &judged.written {
            let fragment = fragments.join(format!("{cell}.lib"));
            text.push_str(&fs::read_to_string(&fragment).map_err(io(&fragment))?);
        }
        text.push_str(write::footer());
        fs::create_dir_all(path.parent().expect("library has a folder")).map_err(io(&path))?;
        write_atomic(&path, &text)?;
        let chosen = judged
            .mapping
            .as_ref()
            .ok_or_else(|| Error::Check(format!("{} writes corner {} with no mapping cells", verdict_path.display(), corner.name)))?;
        write_atomic(&mapping, &mapping_text(&kit, chosen))?;

        // the gate leaves out a corner whose written library misses it
        if let Some(reason) = gate(&kit, corner, &path)? {
            fs::remove_file(&path).map_err(io(&path))?;
            fs::remove_file(&mapping).map_err(io(&mapping))?;
            judged.written.clear();
            judged.mapping = None;
            judged.left_out = Some(reason.clone());
            gated.push(PendingRow { row: format!("{}:liberty:{}/present", kit.name, corner.name), reason });
            continue;
        }
        written.push(path);
        corners.push_str(&format!("{}\n", corner.name));
    }
    // the gated corner's row stands beside the rows of the cells that the kit
    // comparison left out there, so that their figures stay held to the pending list
    verdict.pending.extend(gated);

    // Corners added from TEMPS are written or left out by the same verdict, but only
    // the locked corners are held to the signoff configuration and pending list.
    let added: BTreeSet<&str> = kit.corners.iter().filter(|c| c.extra).map(|c| c.name.as_str()).collect();
    let locked: Vec<PathBuf> = kit
        .corners
        .iter()
        .filter(|c| !c.extra)
        .map(|c| library_path(build, &kit.name, &c.name))
        .filter(|path| written.contains(path))
        .collect();
    let mut rows = Vec::new();
    for row in &verdict.pending {
        let corner = row_corner(&kit.name, &row.row)
            .ok_or_else(|| Error::Check(format!("{} holds the pending row '{}', which names no corner", verdict_path.display(), row.row)))?;
        if !added.contains(corner) {
            rows.push((row.row.clone(), row.reason.clone()));
        }
    }
    // A cell list of CELLS is not the signed-off one, so its rows and libraries are
    // not held to the committed lists.
    if !kit.chosen {
        agree(root, &kit.name, &locked, &rows)?;
    }

    let text = serde_json::to_string_pretty(&verdict).map_err(|e| Error::Check(format!("verdict of {}: {e}", kit.name)))?;
    write_atomic(&final_verdict_path(build, &kit.name), &text)?;
    write_atomic(&written_list_path(build, &kit.name), &corners)?;
    Ok(written)
}

// ---- configuration and pending list ----

/// The corner of a `KIT:liberty:CORNER/present` or `KIT:liberty:FULLCELL/CORNER/present` row.
pub fn row_corner<'a>(kit: &str, row: &'a str) -> Option<&'a str> {
    let inner = row.strip_prefix(kit)?.strip_prefix(":liberty:")?.strip_suffix("/present")?;
    inner.rsplit('/').next().filter(|corner| !corner.is_empty())
}

/// Paths after `build/`, as the signoff configuration names them.
fn from_build(path: &Path) -> Option<String> {
    let text = path.to_string_lossy();
    text.find("build/lib/").map(|at| text[at..].to_string())
}

/// The libraries that signoff/KIT.toml names must be exactly the written ones, and
/// signoff/pending must hold exactly the verdict's rows, reasons and measured figures
/// included, among the kit's `liberty:...present` rows. A mismatch fails with the
/// lines to change.
pub fn agree(root: &Path, kit: &str, written: &[PathBuf], rows: &[(String, String)]) -> Result<()> {
    let config_path = root.join("signoff").join(format!("{kit}.toml"));
    let text = fs::read_to_string(&config_path).map_err(io(&config_path))?;
    let config: toml::Value =
        toml::from_str(&text).map_err(|e| Error::Check(format!("{}: {e}", config_path.display())))?;
    let named: BTreeSet<String> = config
        .get("corner")
        .and_then(|c| c.as_array())
        .into_iter()
        .flatten()
        .filter_map(|corner| corner.get("lib").and_then(|l| l.as_array()))
        .flatten()
        .filter_map(|lib| lib.as_str().map(str::to_string))
        .collect();
    let built: BTreeSet<String> = written.iter().filter_map(|p| from_build(p)).collect();

    let pending_path = root.join("signoff/pending");
    let pending = fs::read_to_string(&pending_path).map_err(io(&pending_path))?;
    let prefix = format!("{kit}:liberty:");
    // key and reason of every corner or cell row of the kit
    let listed: BTreeMap<String, String> = pending
        .lines()
        .filter(|line| !line.trim_start().starts_with('#'))
        .filter_map(|line| {
            let key = line.split_whitespace().next()?;
            let reason = line[line.find(key)? + key.len()..].trim();
            (key.starts_with(&prefix) && key.ends_with("/present")).then(|| (key.to_string(), reason.to_string()))
        })
        .collect();
    let expected: BTreeSet<String> = rows.iter().map(|(row, _)| row.clone()).collect();

    let mut problems = Vec::new();
    for lib in built.difference(&named) {
        problems.push(format!("{} names no written library {lib}", config_path.display()));
    }
    for lib in named.difference(&built) {
        problems.push(format!("{} names {lib}, which the verdict does not write", config_path.display()));
    }
    for (row, reason) in rows {
        match listed.get(row) {
            None => problems.push(format!("signoff/pending lacks the row: {row}   {reason}")),
            Some(found) if found != reason => {
                problems.push(format!("signoff/pending gives {row} another reason; the measured one is: {row}   {reason}"))
            }
            Some(_) => {}
        }
    }
    for row in listed.keys().filter(|row| !expected.contains(*row)) {
        problems.push(format!("signoff/pending holds {row}, which the verdict writes"));
    }
    if problems.is_empty() {
        Ok(())
    } else {
        Err(Error::Check(format!("kit {kit}: the verdict and the committed lists differ:\n  {}", problems.join("\n  "))))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn project(config: &str, pending: &str) -> tempfile::TempDir {
        let folder = tempfile::Builder::new().prefix("foldleak-assemble-").tempdir().unwrap();
        fs::create_dir_all(folder.path().join("signoff")).unwrap();
        fs::write(folder.path().join("signoff/k.toml"), config).unwrap();
        fs::write(folder.path().join("signoff/pending"), pending).unwrap();
        folder
    }

    const CONFIG: &str = "[[corner]]\nname = \"a\"\nlib = [\"build/lib/k/foldleak_k__a.lib\"]\n\n[[corner]]\nname = \"b\"\n";
    const PENDING: &str = "# rows\nk:liberty:b/present   left out\nk:liberty:k_inv/a/present   left out\nother:liberty:c/present  x\n";

    #[test]
    fn stale_reason_is_named() {
        let folder = project(CONFIG, PENDING);
        let written = [PathBuf::from("/x/build/lib/k/foldleak_k__a.lib")];
        let rows = vec![
            ("k:liberty:b/present".to_string(), "left out".to_string()),
            ("k:liberty:k_inv/a/present".to_string(), "left out: median error 60 %".to_string()),
        ];
        let err = agree(folder.path(), "k", &written, &rows).unwrap_err().to_string();
        assert!(err.contains("gives k:liberty:k_inv/a/present another reason"), "found: {err}");
    }

    fn rows(keys: &[&str]) -> Vec<(String, String)> {
        keys.iter().map(|k| (k.to_string(), "left out".to_string())).collect()
    }

    #[test]
    fn lists_that_agree_pass() {
        let folder = project(CONFIG, PENDING);
        let written = [PathBuf::from("/x/build/lib/k/foldleak_k__a.lib")];
        agree(folder.path(), "k", &written, &rows(&["k:liberty:b/present", "k:liberty:k_inv/a/present"])).unwrap();
    }

    #[test]
    fn every_disagreement_is_named() {
        let folder = project(CONFIG, PENDING);
        let written = [PathBuf::from("/x/build/lib/k/foldleak_k__b.lib")];
        let err = agree(folder.path(), "k", &written, &rows(&["k:liberty:a/present", "k:liberty:k_inv/a/present"]))
            .unwrap_err()
            .to_string();
        for word in [
            "names no written library build/lib/k/foldleak_k__b.lib",
            "names build/lib/k/foldleak_k__a.lib, which the verdict does not write",
            "lacks the row: k:liberty:a/present",
            "holds k:liberty:b/present, which the verdict writes",
        ] {
            assert!(err.contains(word), "no '{word}' in: {err}");
        }
    }

    #[test]
    fn row_corner_of_a_corner_or_cell_row() {
        assert_eq!(row_corner("k", "k:liberty:typ_1p20V_85C/present"), Some("typ_1p20V_85C"));
        assert_eq!(row_corner("k", "k:liberty:k_inv/tt_085C_1v80/present"), Some("tt_085C_1v80"));
        assert_eq!(row_corner("k", "other:liberty:c/present"), None);
        assert_eq!(row_corner("k", "k:liberty:c/absent"), None);
        assert_eq!(row_corner("k", "k:liberty:/present"), None);
    }

    #[test]
    fn missing_configuration_fails() {
        let folder = project(CONFIG, PENDING);
        assert!(agree(folder.path(), "nokit", &[], &[]).is_err());
    }
}
