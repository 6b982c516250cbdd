// ---------------------------------------------------------------------------
// kit/corners.rs : corners and cells from make's CELLS and TEMPS
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::error::{io, Error, Result};
use crate::kit::kit::{extra_path, Corner, Kit};
use crate::worker::cache::write_atomic;

/// Coldest temperature that TEMPS takes, in C.
pub const COLDEST_C: f64 = -273.0;

// ---- lists ----

/// Reads TEMPS: whole degrees C, each once, none below -273 C.
pub fn parse_temps(text: &str) -> Result<Vec<i64>> {
    let mut temps: Vec<i64> = Vec::new();
    for word in text.split_whitespace() {
        let bad = |why: &str| Error::Usage(format!("TEMPS='{}': {why}", text.trim()));
        let value: f64 = match word.parse::<f64>() {
            Ok(value) if value.is_finite() => value,
            _ => return Err(bad(&format!("'{word}' is not a temperature in C"))),
        };
        if value < COLDEST_C {
            return Err(bad(&format!("{word} C is below {COLDEST_C} C")));
        }
        if value.fract() != 0.0 || value.abs() > 1e6 {
            return Err(bad(&format!("{word} is not a whole number of degrees, which a corner name needs")));
        }
        let temp = value as i64;
        if temps.contains(&temp) {
            return Err(bad(&format!("{temp} C is given twice")));
        }
        temps.push(temp);
    }
    Ok(temps)
}

/// Reads CELLS: short names, each once, each a cell of at least one kit. An empty
/// list stands for every cell of each kit.
pub fn parse_cells(text: &str, kits: &[Kit]) -> Result<Vec<String>> {
    let mut cells: Vec<String> = Vec::new();
    for word in text.split_whitespace() {
        if cells.iter().any(|cell| cell == word) {
            return Err(Error::Usage(format!("CELLS='{}': {word} is given twice", text.trim())));
        }
        if !kits.iter().any(|kit| kit.cells.iter().any(|cell| cell == word)) {
            let known: Vec<String> = kits.iter().map(|kit| format!("{}: {}", kit.name, kit.cells.join(" "))).collect();
            return Err(Error::Usage(format!(
                "CELLS='{}': {word} is a cell of no kit.toml ({})",
                text.trim(),
                known.join("; ")
            )));
        }
        cells.push(word.to_string());
    }
    Ok(cells)
}

// ---- plan ----

/// What one kit characterises beyond its locked corners.
#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub kit: String,
    /// Cells of CELLS that the kit lists, in kit.toml order.
    pub cells: Vec<String>,
    /// Corners at TEMPS that the locked limits do not hold.
    pub extra: Vec<Corner>,
}

/// A temperature equal to a locked corner's at the typical process is that corner.
/// Every other one becomes a corner at the typical process and nominal supply, unless
/// CELLS names no cell of the kit.
pub fn plan(kit: &Kit, cells: &[String], temps: &[i64]) -> Result<Plan> {
    let chosen: Vec<String> = if cells.is_empty() {
        kit.cells.clone()
    } else {
        kit.cells.iter().filter(|cell| cells.contains(cell)).cloned().collect()
    };
    let locked: Vec<&Corner> = kit.corners.iter().filter(|corner| !corner.extra).collect();
    let vdd = kit.nominal_vdd()?;
    let mut extra = Vec::new();
    for &temp in temps.iter().filter(|_| !chosen.is_empty()) {
        let typical = locked.iter().any(|corner| corner.process == kit.typical.process && corner.temp == temp as f64);
        if typical {
            continue;
        }
        let name = kit.typical.corner_name(temp);
        if let Some(other) = locked.iter().find(|corner| corner.name == name) {
            return Err(Error::Usage(format!(
                "TEMPS: {temp} C would be named {name}, which the locked corner at {} C already is",
                other.temp
            )));
        }
        extra.push(Corner { name, process: kit.typical.process.clone(), vdd, temp: temp as f64, extra: true });
    }
    Ok(Plan { kit: kit.name.clone(), cells: chosen, extra })
}

// ---- files ----

pub fn make_fragment_path(root: &Path) -> PathBuf {
    root.join("build/corners/corners.mk")
}

pub fn extra_text(plan: &Plan) -> String {
    let quoted: Vec<String> = plan.cells.iter().map(|cell| format!("\"{cell}\"")).collect();
    let mut text = String::new();
    let _ = writeln!(text, "# {}.toml : corners and cells from TEMPS and CELLS, written by foldleak corners", plan.kit);
    let _ = writeln!(text);
    let _ = writeln!(text, "kit   = \"{}\"", plan.kit);
    let _ = writeln!(text, "cells = [{}]", quoted.join(", "));
    for corner in &plan.extra {
        let _ = writeln!(text);
        let _ = writeln!(text, "[[corner]]");
        let _ = writeln!(text, "name    = \"{}\"", corner.name);
        let _ = writeln!(text, "process = \"{}\"", corner.process);
        let _ = writeln!(text, "vdd     = {:?}", corner.vdd);
        let _ = writeln!(text, "temp    = {:?}", corner.temp);
    }
    text
}

pub fn make_text(plans: &[Plan]) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "# corners.mk : corners and cells from TEMPS and CELLS, written by foldleak corners");
    for plan in plans {
        let corners: Vec<&str> = plan.extra.iter().map(|corner| corner.name.as_str()).collect();
        for (name, value) in [("EXTRA", corners.join(" ")), ("SELECTED", plan.cells.join(" "))] {
            let line = format!("{:<32} := {value}", format!("{name}_{}", plan.kit));
            let _ = writeln!(text, "{}", line.trim_end());
        }
    }
    text
}

/// Writes a file only when its text changes, so that make sees a change only then.
fn update(path: &Path, text: &str) -> Result<bool> {
    if fs::read_to_string(path).ok().as_deref() == Some(text) {
        return Ok(false);
    }
    let parent = path.parent().expect("corner list has a folder");
    fs::create_dir_all(parent).map_err(io(parent))?;
    write_atomic(path, text)?;
    Ok(true)
}

/// Checks both lists against every kit before writing anything, then writes each
/// kit's corner file and make's fragment. Returns the plans and the files written.
pub fn run(root: &Path, kit_names: &[String], cells: &str, temps: &str) -> Result<(Vec<Plan>, Vec<PathBuf>)> {
    if kit_names.is_empty() {
        return Err(Error::Usage("corners needs at least one --kit".to_string()));
    }
    let temps = parse_temps(temps)?;
    let kits = kit_names.iter().map(|name| Kit::load_locked(root, name)).collect::<Result<Vec<Kit>>>()?;
    let cells = parse_cells(cells, &kits)?;
    let plans = kits.iter().map(|kit| plan(kit, &cells, &temps)).collect::<Result<Vec<Plan>>>()?;

    let mut written = Vec::new();
    for plan in &plans {
        let path = extra_path(root, &plan.kit);
        if update(&path, &extra_text(plan))? {
            written.push(path);
        }
    }
    let fragment = make_fragment_path(root);
    if update(&fragment, &make_text(&plans))? {
        written.push(fragment);
    }
    Ok((plans, written))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn kits() -> Vec<Kit> {
        ["sky130_fd_sc_hd", "sg13g2_stdcell"].iter().map(|name| Kit::load_locked(&root(), name).unwrap()).collect()
    }

    #[test]
    fn temperatures_are_whole_degrees_each_once_above_the_limit() {
        assert_eq!(parse_temps("-40 25 85 125 150").unwrap(), [-40, 25, 85, 125, 150]);
        assert_eq!(parse_temps("-273").unwrap(), [-273]);
        assert!(parse_temps("  ").unwrap().is_empty());
        for (text, expected) in [
            ("25 hot", "'hot' is not a temperature in C"),
            ("25 85C", "'85C' is not a temperature in C"),
            ("nan", "'nan' is not a temperature in C"),
            ("inf", "'inf' is not a temperature in C"),
            ("-273.5", "-273.5 C is below -273 C"),
            ("-274 25", "-274 C is below -273 C"),
            ("85.5", "85.5 is not a whole number of degrees"),
            ("85 25 85", "85 C is given twice"),
            ("85 85.0", "85 C is given twice"),
        ] {
            let err = parse_temps(text).unwrap_err().to_string();
            assert!(err.contains(expected) && err.contains(&format!("TEMPS='{text}'")), "for '{text}' found: {err}");
        }
    }

    #[test]
    fn cells_are_each_a_cell_of_a_kit_and_given_once() {
        let kits = kits();
        assert_eq!(parse_cells("nand4_1 dlhq_1", &kits).unwrap(), ["nand4_1", "dlhq_1"]);
        assert!(parse_cells("", &kits).unwrap().is_empty());
        let err = parse_cells("nand4_1 nand5_1", &kits).unwrap_err().to_string();
        assert!(err.contains("nand5_1 is a cell of no kit.toml") && err.contains("sg13g2_stdcell: nand4_1"), "found: {err}");
        let err = parse_cells("sg13g2_nand4_1", &kits).unwrap_err().to_string();
        assert!(err.contains("sg13g2_nand4_1 is a cell of no kit.toml"), "found: {err}");
        let err = parse_cells("buf_8 inv_1 buf_8", &kits).unwrap_err().to_string();
        assert!(err.contains("buf_8 is given twice"), "found: {err}");
    }

    #[test]
    fn a_locked_temperature_is_that_corner_and_others_are_added() {
        let kits = kits();
        let sky130 = plan(&kits[0], &[], &[-40, 25, 85, 125, 150, -5]).unwrap();
        let names: Vec<&str> = sky130.extra.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["tt_085C_1v80", "tt_n05C_1v80"]);
        assert_eq!((sky130.extra[0].process.as_str(), sky130.extra[0].vdd, sky130.extra[0].temp), ("tt", 1.8, 85.0));
        assert_eq!(sky130.cells, kits[0].cells);

        let sg13g2 = plan(&kits[1], &["dlxtp_1".to_string(), "nand4_1".to_string()], &[85, 100]).unwrap();
        let names: Vec<&str> = sg13g2.extra.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["typ_1p20V_85C", "typ_1p20V_100C"]);
        assert_eq!(sg13g2.cells, ["nand4_1"]);
        assert_eq!(sg13g2.extra[1].vdd, 1.2);

        // sky130's tt_100C_1v80 is locked, so 100 C adds nothing there
        assert!(plan(&kits[0], &[], &[100]).unwrap().extra.is_empty());

        // no cell of the kit, no corner
        let none = plan(&kits[1], &["dlxtp_1".to_string()], &[85]).unwrap();
        assert!(none.cells.is_empty() && none.extra.is_empty());
    }

    #[test]
    fn name_of_a_locked_corner_at_another_temperature_fails() {
        let mut kit = Kit::load_locked(&root(), "sg13g2_stdcell").unwrap();
        kit.corners.iter_mut().find(|c| c.name == "typ_1p20V_150C").unwrap().temp = 140.0;
        let err = plan(&kit, &[], &[150]).unwrap_err().to_string();
        assert!(err.contains("150 C would be named typ_1p20V_150C, which the locked corner at 140 C already is"), "found: {err}");
        assert!(plan(&kit, &[], &[140]).unwrap().extra.is_empty());
    }

    /// A project root with both kits' kit.toml and locked limits.
    fn project() -> tempfile::TempDir {
        let folder = tempfile::Builder::new().prefix("foldleak-corners-").tempdir().unwrap();
        fs::create_dir_all(folder.path().join("spec")).unwrap();
        for kit in ["sky130_fd_sc_hd", "sg13g2_stdcell"] {
            fs::create_dir_all(folder.path().join("kits").join(kit)).unwrap();
            let (toml, limits) = (format!("kits/{kit}/kit.toml"), format!("spec/{kit}.limits.toml"));
            fs::copy(root().join(&toml), folder.path().join(&toml)).unwrap();
            fs::copy(root().join(&limits), folder.path().join(&limits)).unwrap();
        }
        folder
    }

    #[test]
    fn files_are_written_on_a_change_and_read_by_the_kit() {
        let folder = project();
        let root = folder.path();
        let kits = ["sky130_fd_sc_hd".to_string(), "sg13g2_stdcell".to_string()];

        let (_, written) = run(root, &kits, "nand4_1 inv_1", "25 85").unwrap();
        assert_eq!(written.len(), 3, "written: {written:?}");
        let fragment = fs::read_to_string(make_fragment_path(root)).unwrap();
        assert!(fragment.contains("EXTRA_sg13g2_stdcell             := typ_1p20V_85C\n"), "found:\n{fragment}");
        assert!(fragment.contains("SELECTED_sky130_fd_sc_hd         := nand4_1 inv_1\n"), "found:\n{fragment}");
        assert!(fragment.contains("EXTRA_sky130_fd_sc_hd            := tt_085C_1v80\n"), "found:\n{fragment}");

        let kit = Kit::load(root, "sg13g2_stdcell").unwrap();
        let added = kit.corner("typ_1p20V_85C").unwrap();
        assert!(added.extra && !kit.corner("typ_1p20V_25C").unwrap().extra);
        assert_eq!(kit.cells_at(added), ["nand4_1", "inv_1"]);
        assert_eq!(kit.cells_at(kit.corner("typ_1p20V_25C").unwrap()), kit.cells.as_slice());

        // the same lists write nothing; a malformed list writes nothing and fails
        assert!(run(root, &kits, "nand4_1 inv_1", "25 85").unwrap().1.is_empty());
        let before = fs::read_to_string(make_fragment_path(root)).unwrap();
        for (cells, temps) in [("nand4_1", "85 hot"), ("nand4_1", "85 85"), ("nand4_1", "-300"), ("nand5_1", "85")] {
            assert!(run(root, &kits, cells, temps).is_err(), "CELLS='{cells}' TEMPS='{temps}' passed");
        }
        assert_eq!(fs::read_to_string(make_fragment_path(root)).unwrap(), before);

        // the locked corners alone again
        assert_eq!(run(root, &kits, "", "").unwrap().1.len(), 3);
        let kit = Kit::load(root, "sg13g2_stdcell").unwrap();
        assert!(kit.corners.iter().all(|c| !c.extra) && kit.selected == kit.cells);
        assert!(run(root, &["nokit".to_string()], "", "85").is_err());
    }
}
