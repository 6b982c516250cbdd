// ---------------------------------------------------------------------------
// kit/corners.rs : corners and cells from make's CELLS and TEMPS
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::error::{io, Error, Result};
use crate::kit::kit::{extra_path, Corner, Kit};
use crate::liberty::read::{read, Cell, Library};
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

/// The cell list that CELLS asks for.
#[derive(Debug, Clone, PartialEq)]
pub enum Choice {
    /// The cells of kit.toml and the mapping candidates.
    Default,
    /// Every cell of each kit's Liberty that can be characterised.
    All,
    Named(Vec<String>),
}

/// Reads CELLS: empty, `all`, or short names, each once.
pub fn parse_cells(text: &str) -> Result<Choice> {
    let words: Vec<&str> = text.split_whitespace().collect();
    if words.is_empty() {
        return Ok(Choice::Default);
    }
    if words.contains(&"all") {
        if words.len() > 1 {
            return Err(Error::Usage(format!("CELLS='{}': all stands alone", text.trim())));
        }
        return Ok(Choice::All);
    }
    let mut cells: Vec<String> = Vec::new();
    for word in words {
        if cells.iter().any(|cell| cell == word) {
            return Err(Error::Usage(format!("CELLS='{}': {word} is given twice", text.trim())));
        }
        cells.push(word.to_string());
    }
    Ok(Choice::Named(cells))
}

/// Why a cell of a kit's Liberty is not characterised, or None where it can be.
pub fn refusal(cell: &Cell) -> Option<String> {
    if let Some(pin) = cell.pins.iter().find(|pin| pin.direction == "inout") {
        return Some(format!("pin {} is inout", pin.name));
    }
    if cell.storage.iter().any(|group| group.kind == "statetable") {
        return Some("it has a statetable, and the clock-gate cells come with the timing release".to_string());
    }
    let logic = cell.pins.iter().any(|pin| pin.direction == "output" && pin.function.is_some()) || !cell.storage.is_empty();
    if !logic {
        return Some("it has no function (a fill, decap, tap or diode cell)".to_string());
    }
    None
}

// ---- plan ----

/// What one kit characterises.
#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub kit: String,
    /// Cells characterised at every corner: the cells of CELLS that the kit has,
    /// or all of its cells, then the mapping candidates; by default those of kit.toml.
    pub cells: Vec<String>,
    /// Whether CELLS chose the list, so that the run is not held to the signoff lists.
    pub chosen: bool,
    /// Cells of CELLS that the kit lacks.
    pub missing: Vec<String>,
    /// Cells of the kit's Liberty that CELLS=all passes over, with the reason.
    pub refused: Vec<(String, String)>,
    /// Corners at TEMPS that the locked limits do not hold.
    pub extra: Vec<Corner>,
}

/// The short names of a kit's Liberty cells, in the Liberty's order.
fn library_cells<'a>(kit: &Kit, library: &'a Library) -> Vec<(String, &'a Cell)> {
    library
        .cells
        .iter()
        .filter_map(|cell| cell.name.strip_prefix(&kit.prefix).map(|short| (short.to_string(), cell)))
        .collect()
}

/// The cells of one kit for a choice. A named cell that the kit has but cannot
/// characterise fails with the reason, before any worker starts.
pub fn cells_of(kit: &Kit, library: &Library, choice: &Choice) -> Result<(Vec<String>, Vec<String>, Vec<(String, String)>)> {
    let known = library_cells(kit, library);
    let mut cells = Vec::new();
    let mut missing = Vec::new();
    let mut refused = Vec::new();
    match choice {
        Choice::Default => return Ok((kit.cells.clone(), missing, refused)),
        Choice::All => {
            for (short, cell) in &known {
                match refusal(cell) {
                    Some(reason) => refused.push((short.clone(), reason)),
                    None => cells.push(short.clone()),
                }
            }
        }
        Choice::Named(names) => {
            for name in names {
                match known.iter().find(|(short, _)| short == name) {
                    None => missing.push(name.clone()),
                    Some((_, cell)) => {
                        if let Some(reason) = refusal(cell) {
                            return Err(Error::Usage(format!("CELLS: {} is refused, because {reason}", kit.full_name(name))));
                        }
                        cells.push(name.clone());
                    }
                }
            }
        }
    }
    for candidate in kit.mapping.candidates() {
        if !cells.contains(&candidate) {
            cells.push(candidate);
        }
    }
    Ok((cells, missing, refused))
}

/// A temperature equal to a locked corner's at the typical process is that corner.
/// Every other one becomes a corner at the typical process and nominal supply.
pub fn plan(kit: &Kit, library: &Library, choice: &Choice, temps: &[i64]) -> Result<Plan> {
    let (cells, missing, refused) = cells_of(kit, library, choice)?;
    let locked: Vec<&Corner> = kit.corners.iter().filter(|corner| !corner.extra).collect();
    let vdd = kit.nominal_vdd()?;
    let mut extra = Vec::new();
    for &temp in temps {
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
    Ok(Plan { kit: kit.name.clone(), cells, chosen: *choice != Choice::Default, missing, refused, extra })
}

// ---- files ----

pub fn make_fragment_path(root: &Path) -> PathBuf {
    root.join("build/corners/corners.mk")
}

pub fn extra_text(plan: &Plan) -> String {
    let quoted = |cells: &[String]| -> String { cells.iter().map(|cell| format!("\"{cell}\"")).collect::<Vec<String>>().join(", ") };
    let mut text = String::new();
    let _ = writeln!(text, "# {}.toml : corners and cells from TEMPS and CELLS, written by foldleak corners", plan.kit);
    let _ = writeln!(text);
    let _ = writeln!(text, "kit     = \"{}\"", plan.kit);
    let _ = writeln!(text, "chosen  = {}", plan.chosen);
    let _ = writeln!(text, "cells   = [{}]", quoted(&plan.cells));
    let _ = writeln!(text, "missing = [{}]", quoted(&plan.missing));
    for (cell, reason) in &plan.refused {
        let _ = writeln!(text);
        let _ = writeln!(text, "[[refused]]");
        let _ = writeln!(text, "cell   = \"{cell}\"");
        let _ = writeln!(text, "reason = \"{reason}\"");
    }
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
    let choice = parse_cells(cells)?;
    let kits = kit_names.iter().map(|name| Kit::load_locked(root, name)).collect::<Result<Vec<Kit>>>()?;
    let mut plans = Vec::new();
    for kit in &kits {
        let library = read(&kit.liberty).map_err(|e| Error::Kit(format!("{}: {e}", kit.liberty.display())))?;
        plans.push(plan(kit, &library, &choice, &temps)?);
    }
    if let Choice::Named(names) = &choice {
        if let Some(name) = names.iter().find(|name| plans.iter().all(|plan| plan.missing.contains(name))) {
            return Err(Error::Usage(format!("CELLS: {name} is a cell of no kit ({})", kit_names.join(", "))));
        }
    }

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

    fn library(kit: &Kit) -> Library {
        read(&kit.liberty).unwrap()
    }

    #[test]
    fn cell_lists_are_empty_all_or_names_each_once() {
        assert_eq!(parse_cells("  ").unwrap(), Choice::Default);
        assert_eq!(parse_cells(" all ").unwrap(), Choice::All);
        assert_eq!(parse_cells("nand4_1 dlhq_1").unwrap(), Choice::Named(vec!["nand4_1".to_string(), "dlhq_1".to_string()]));
        let err = parse_cells("buf_8 inv_1 buf_8").unwrap_err().to_string();
        assert!(err.contains("buf_8 is given twice"), "found: {err}");
        let err = parse_cells("all inv_1").unwrap_err().to_string();
        assert!(err.contains("all stands alone"), "found: {err}");
    }

    #[test]
    fn refused_cells_of_each_kind() {
        let kits = kits();
        let (sky130, sg13g2) = (library(&kits[0]), library(&kits[1]));
        let reason = |library: &Library, name: &str| refusal(library.cell(name).unwrap());
        for name in ["sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__diode_2"] {
            assert!(reason(&sky130, name).is_some_and(|r| r.contains("no function")), "{name}: {:?}", reason(&sky130, name));
        }
        assert!(reason(&sg13g2, "sg13g2_fill_1").is_some_and(|r| r.contains("no function")));
        assert!(reason(&sg13g2, "sg13g2_sighold").is_some_and(|r| r.contains("is inout")), "{:?}", reason(&sg13g2, "sg13g2_sighold"));
        assert!(reason(&sky130, "sky130_fd_sc_hd__dlclkp_1").is_some_and(|r| r.contains("statetable")));
        for name in ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__ebufn_2"] {
            assert_eq!(reason(&sky130, name), None, "{name}");
        }

        // a named cell that a kit refuses fails with the reason, before any worker
        let err = cells_of(&kits[1], &sg13g2, &Choice::Named(vec!["sighold".to_string()])).unwrap_err().to_string();
        assert!(err.contains("sg13g2_sighold is refused, because pin") && err.contains("inout"), "found: {err}");
        let err = cells_of(&kits[0], &sky130, &Choice::Named(vec!["dlclkp_1".to_string()])).unwrap_err().to_string();
        assert!(err.contains("sky130_fd_sc_hd__dlclkp_1 is refused") && err.contains("statetable"), "found: {err}");

        // all passes them over with the reason
        let (cells, _, refused) = cells_of(&kits[1], &sg13g2, &Choice::All).unwrap();
        assert!(cells.contains(&"a21oi_1".to_string()) && !cells.contains(&"fill_1".to_string()));
        let names: Vec<&str> = refused.iter().map(|(cell, _)| cell.as_str()).collect();
        for name in ["antennanp", "decap_4", "fill_1", "sighold", "lgcp_1"] {
            assert!(names.contains(&name), "{name} not refused: {names:?}");
        }
    }

    #[test]
    fn named_cells_with_the_candidates_and_a_cell_one_kit_lacks() {
        let kits = kits();
        let named = Choice::Named(vec!["sdfxtp_1".to_string(), "a21oi_1".to_string()]);
        let (cells, missing, refused) = cells_of(&kits[1], &library(&kits[1]), &named).unwrap();
        assert_eq!(missing, ["sdfxtp_1"]);
        assert!(refused.is_empty());
        assert_eq!(cells[0], "a21oi_1");
        assert_eq!(&cells[1..], kits[1].mapping.candidates().as_slice(), "the candidates follow the named cells");
        let (cells, missing, _) = cells_of(&kits[0], &library(&kits[0]), &named).unwrap();
        assert!(missing.is_empty() && cells[..2] == ["sdfxtp_1", "a21oi_1"]);
        let (cells, _, _) = cells_of(&kits[0], &library(&kits[0]), &Choice::Default).unwrap();
        assert_eq!(cells, kits[0].cells);
    }

    #[test]
    fn a_locked_temperature_is_that_corner_and_others_are_added() {
        let kits = kits();
        let sky130 = plan(&kits[0], &library(&kits[0]), &Choice::Default, &[-40, 25, 85, 125, 150, -5]).unwrap();
        let names: Vec<&str> = sky130.extra.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["tt_085C_1v80", "tt_n05C_1v80"]);
        assert_eq!((sky130.extra[0].process.as_str(), sky130.extra[0].vdd, sky130.extra[0].temp), ("tt", 1.8, 85.0));
        assert_eq!(sky130.cells, kits[0].cells);
        assert!(!sky130.chosen);

        let named = Choice::Named(vec!["nand4_1".to_string()]);
        let sg13g2 = plan(&kits[1], &library(&kits[1]), &named, &[85, 100]).unwrap();
        let names: Vec<&str> = sg13g2.extra.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["typ_1p20V_85C", "typ_1p20V_100C"]);
        assert_eq!(sg13g2.cells[0], "nand4_1");
        assert!(sg13g2.chosen);
        assert_eq!(sg13g2.extra[1].vdd, 1.2);

        // sky130's tt_100C_1v80 is locked, so 100 C adds nothing there
        assert!(plan(&kits[0], &library(&kits[0]), &Choice::Default, &[100]).unwrap().extra.is_empty());
    }

    #[test]
    fn name_of_a_locked_corner_at_another_temperature_fails() {
        let mut kit = Kit::load_locked(&root(), "sg13g2_stdcell").unwrap();
        kit.corners.iter_mut().find(|c| c.name == "typ_1p20V_150C").unwrap().temp = 140.0;
        let library = library(&kit);
        let err = plan(&kit, &library, &Choice::Default, &[150]).unwrap_err().to_string();
        assert!(err.contains("150 C would be named typ_1p20V_150C, which the locked corner at 140 C already is"), "found: {err}");
        assert!(plan(&kit, &library, &Choice::Default, &[140]).unwrap().extra.is_empty());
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

        let (_, written) = run(root, &kits, "a21oi_1 sdfxtp_1", "25 85").unwrap();
        assert_eq!(written.len(), 3, "written: {written:?}");
        let fragment = fs::read_to_string(make_fragment_path(root)).unwrap();
        assert!(fragment.contains("EXTRA_sg13g2_stdcell             := typ_1p20V_85C\n"), "found:\n{fragment}");
        assert!(fragment.contains("SELECTED_sky130_fd_sc_hd         := a21oi_1 sdfxtp_1 inv_1 inv_2"), "found:\n{fragment}");
        assert!(fragment.contains("SELECTED_sg13g2_stdcell          := a21oi_1 inv_1 inv_2"), "found:\n{fragment}");
        assert!(fragment.contains("EXTRA_sky130_fd_sc_hd            := tt_085C_1v80\n"), "found:\n{fragment}");

        let kit = Kit::load(root, "sg13g2_stdcell").unwrap();
        let added = kit.corner("typ_1p20V_85C").unwrap();
        assert!(added.extra && !kit.corner("typ_1p20V_25C").unwrap().extra);
        assert_eq!(kit.cells_at(added)[0], "a21oi_1");
        assert_eq!(kit.cells_at(kit.corner("typ_1p20V_25C").unwrap()), kit.cells.as_slice());
        assert!(kit.chosen && kit.lacking == ["sdfxtp_1"]);

        // the same lists write nothing; a malformed list, a cell of no kit or a refused
        // cell writes nothing and fails
        assert!(run(root, &kits, "a21oi_1 sdfxtp_1", "25 85").unwrap().1.is_empty());
        let before = fs::read_to_string(make_fragment_path(root)).unwrap();
        for (cells, temps) in [("nand4_1", "85 hot"), ("nand4_1", "85 85"), ("nand4_1", "-300"), ("nand5_1", "85"), ("fill_1", ""), ("sighold inv_1", "")] {
            assert!(run(root, &kits, cells, temps).is_err(), "CELLS='{cells}' TEMPS='{temps}' passed");
        }
        let err = run(root, &kits, "nand4_1 nand5_1", "").unwrap_err().to_string();
        assert!(err.contains("nand5_1 is a cell of no kit"), "found: {err}");
        assert_eq!(fs::read_to_string(make_fragment_path(root)).unwrap(), before);

        // the defaults again
        assert_eq!(run(root, &kits, "", "").unwrap().1.len(), 3);
        let kit = Kit::load(root, "sg13g2_stdcell").unwrap();
        assert!(kit.corners.iter().all(|c| !c.extra) && kit.selected == kit.cells && !kit.chosen);
        assert!(run(root, &["nokit".to_string()], "", "85").is_err());
    }
}
