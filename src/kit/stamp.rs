// ---------------------------------------------------------------------------
// kit/stamp.rs : per-corner record and key that make depends on
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::error::{io, Result};
use crate::kit::kit::{Corner, Kit};
use crate::worker::cache::{loaded_library, osdi_files, program_on_path, section_closure, write_atomic, KeyBuilder};

pub fn path(root: &Path, kit: &str, corner: &str) -> PathBuf {
    root.join("build/stamp").join(kit).join(format!("{corner}.stamp"))
}

// ---- record ----

/// The corner as the locked limits and kit.toml give it, one aligned line per field.
pub fn record(kit: &Kit, corner: &Corner) -> Result<String> {
    let rows = [
        ("kit", kit.name.clone()),
        ("corner", corner.name.clone()),
        ("process", corner.process.clone()),
        ("vdd", format!("{}", corner.vdd)),
        ("temp", format!("{}", corner.temp)),
        ("qualified", format!("{} {}", kit.qualified[0], kit.qualified[1])),
        ("extrapolated", kit.extrapolated(corner).to_string()),
        ("models", kit.models.display().to_string()),
        ("section", kit.section(corner)?.to_string()),
        ("options", kit.options.clone()),
    ];
    let mut text = String::new();
    for (label, value) in rows {
        let _ = writeln!(text, "{label:<14}{value}");
    }
    Ok(text)
}

// ---- key ----

/// SHA-256 over the record and every file read before the cell: the model section's
/// closure, the start-up file and the OSDI files it loads. The kit's environment must
/// be applied first, because the start-up lines name $PDK.
pub fn key(kit: &Kit, corner: &Corner, record: &str, simulators: &[PathBuf]) -> Result<String> {
    let mut key = KeyBuilder::new();
    key.text("record", record);
    for file in section_closure(&kit.models, kit.section(corner)?)? {
        key.file(&file)?;
    }
    key.file(&kit.spiceinit)?;
    let startup = kit.spiceinit_text()?;
    for file in osdi_files(&startup)? {
        key.file(&file)?;
    }
    for binary in simulators {
        key.simulator(binary, &startup)?;
    }

    // the kit's own views that the worker and the comparison read
    let netlists: std::collections::BTreeSet<PathBuf> = kit.cells.iter().map(|cell| kit.netlist_for(&kit.full_name(cell))).collect();
    for file in netlists.iter().chain([&kit.liberty, &kit.lef]) {
        key.file(file)?;
    }
    if kit.is_reference(&corner.name) {
        key.file(&kit.table_for(&corner.name))?;
    }
    Ok(key.finish())
}

/// The worker's loaded libngspice and the oracle's `ngspice` program.
pub fn simulators() -> Result<Vec<PathBuf>> {
    Ok(vec![loaded_library("libngspice")?, program_on_path("ngspice")?])
}

// ---- stamp file ----

pub fn text(kit: &Kit, corner: &Corner, simulators: &[PathBuf]) -> Result<String> {
    let record = record(kit, corner)?;
    let key = key(kit, corner, &record, simulators)?;
    Ok(format!("{record}{:<14}{key}\n", "key"))
}

/// Writes the stamp of one corner unless it already holds the same text, so that its
/// modification time moves only on a change. Returns the path and whether it was written.
pub fn update(root: &Path, kit_name: &str, corner_name: &str, simulators: &[PathBuf]) -> Result<(PathBuf, bool)> {
    let kit = Kit::load(root, kit_name)?;
    let corner = kit.corner(corner_name)?;
    kit.apply_env();
    let text = text(&kit, corner, simulators)?;

    let path = path(root, &kit.name, &corner.name);
    if fs::read_to_string(&path).ok().as_deref() == Some(text.as_str()) {
        return Ok((path, false));
    }
    let parent = path.parent().expect("stamp has a folder");
    fs::create_dir_all(parent).map_err(io(parent))?;
    write_atomic(&path, &text)?;
    Ok((path, true))
}

#[cfg(test)]
mod tests {
    use super::*;

    const KIT: &str = "sg13g2_stdcell";

    /// Project root of one test with the kit's own kit.toml and a copy of its limits.
    fn scratch_root(name: &str) -> tempfile::TempDir {
        let source = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let folder = tempfile::Builder::new().prefix(&format!("foldleak-stamp-{name}-")).tempdir().unwrap();
        let root = folder.path();
        fs::create_dir_all(root.join("kits").join(KIT)).unwrap();
        fs::create_dir_all(root.join("spec")).unwrap();
        fs::copy(source.join("kits").join(KIT).join("kit.toml"), root.join("kits").join(KIT).join("kit.toml")).unwrap();
        let limits = format!("spec/{KIT}.limits.toml");
        fs::copy(source.join(&limits), root.join(&limits)).unwrap();
        folder
    }

    fn set_temp(root: &Path, corner: &str, from: &str, to: &str) {
        let limits = root.join(format!("spec/{KIT}.limits.toml"));
        let text = fs::read_to_string(&limits).unwrap();
        let head = format!("name    = \"{corner}\"");
        let at = text.find(&head).expect("corner in the limits");
        let (before, after) = text.split_at(at);
        let old = format!("temp    = {from}\n");
        assert!(after.contains(&old), "no '{old}' after {corner}");
        fs::write(&limits, format!("{before}{}", after.replacen(&old, &format!("temp    = {to}\n"), 1))).unwrap();
    }

    /// The batch program only: libngspice is not mapped into this test binary.
    fn programs() -> Vec<PathBuf> {
        vec![program_on_path("ngspice").unwrap()]
    }

    fn modified(path: &Path) -> std::time::SystemTime {
        fs::metadata(path).unwrap().modified().unwrap()
    }

    #[test]
    fn stamp_holds_the_record_and_a_key() {
        let folder = scratch_root("record");
        let (path, written) = update(folder.path(), KIT, "typ_1p20V_150C", &programs()).unwrap();
        assert!(written);
        let text = fs::read_to_string(&path).unwrap();
        for line in ["temp          150\n", "qualified     -40 125\n", "extrapolated  true\n", "section       mos_tt\n"] {
            assert!(text.contains(line), "no '{}' in\n{text}", line.trim_end());
        }
        let key = text.lines().last().unwrap().strip_prefix("key").unwrap().trim();
        assert_eq!(key.len(), 64, "found key '{key}'");

        let (path, _) = update(folder.path(), KIT, "typ_1p20V_125C", &programs()).unwrap();
        assert!(fs::read_to_string(&path).unwrap().contains("extrapolated  false\n"));
    }

    #[test]
    fn only_the_changed_corner_is_rewritten() {
        let folder = scratch_root("rewrite");
        let root = folder.path();
        let (hot, _) = update(root, KIT, "typ_1p20V_150C", &programs()).unwrap();
        let (warm, _) = update(root, KIT, "typ_1p20V_125C", &programs()).unwrap();
        let hot_before = (fs::read_to_string(&hot).unwrap(), modified(&hot));
        let warm_before = (fs::read_to_string(&warm).unwrap(), modified(&warm));

        // unchanged limits leave both stamps alone
        assert!(!update(root, KIT, "typ_1p20V_150C", &programs()).unwrap().1);
        assert_eq!(modified(&hot), hot_before.1);

        set_temp(root, "typ_1p20V_150C", "150", "140");
        assert!(update(root, KIT, "typ_1p20V_150C", &programs()).unwrap().1);
        assert!(!update(root, KIT, "typ_1p20V_125C", &programs()).unwrap().1);
        let hot_after = fs::read_to_string(&hot).unwrap();
        assert!(hot_after.contains("temp          140\n"), "found\n{hot_after}");
        assert_ne!(hot_after.lines().last(), hot_before.0.lines().last(), "the key kept its value");
        assert_eq!((fs::read_to_string(&warm).unwrap(), modified(&warm)), warm_before);
    }

    #[test]
    fn changed_netlist_liberty_lef_or_table_changes_the_key() {
        let folder = scratch_root("views");
        let mut kit = Kit::load(folder.path(), KIT).unwrap();
        kit.apply_env();
        let corner = kit.corner("typ_1p20V_25C").unwrap().clone();
        let record = record(&kit, &corner).unwrap();

        // copies of the kit's views that the test then changes one by one
        let copy = |from: &Path, name: &str| {
            let to = folder.path().join(name);
            fs::copy(from, &to).unwrap();
            to
        };
        kit.netlist = copy(&kit.netlist_for("x"), "cells.spice").display().to_string();
        kit.liberty = copy(&kit.liberty.clone(), "typ.lib");
        kit.lef = copy(&kit.lef.clone(), "cells.lef");
        let table = copy(&kit.table_for(&corner.name), "table_typ_1p20V_25C.lib");
        kit.tables = folder.path().join("table_{corner}.lib").display().to_string();

        let mut keys = vec![key(&kit, &corner, &record, &programs()).unwrap()];
        for path in [PathBuf::from(&kit.netlist), kit.liberty.clone(), kit.lef.clone(), table] {
            let mut text = fs::read_to_string(&path).unwrap();
            text.push_str("\n* changed\n");
            fs::write(&path, text).unwrap();
            let next = key(&kit, &corner, &record, &programs()).unwrap();
            assert!(!keys.contains(&next), "a change to {} kept the key", path.display());
            keys.push(next);
        }
    }

    #[test]
    fn unknown_corner_writes_nothing() {
        let folder = scratch_root("unknown");
        assert!(update(folder.path(), KIT, "typ_1p20V_99C", &programs()).is_err());
        assert!(update(folder.path(), "nokit", "typ_1p20V_150C", &programs()).is_err());
        assert!(!folder.path().join("build").exists());
    }
}
