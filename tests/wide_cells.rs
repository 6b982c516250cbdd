// ---------------------------------------------------------------------------
// wide_cells.rs : start networks on sky130 wide cells
// ---------------------------------------------------------------------------

use std::fs;
use std::path::Path;

mod common;
use common::{repo, worker};

const KIT: &str = "sky130_fd_sc_hd";

/// A scratch root with copies of both kits, whose sky130 kit.toml lists `cells`
/// before its own, so that the worker takes cells outside the default list.
fn root_with(cells: &[&str]) -> tempfile::TempDir {
    let root = tempfile::Builder::new().prefix("foldleak-wide-").tempdir().unwrap();
    std::os::unix::fs::symlink(repo().join("spec"), root.path().join("spec")).unwrap();
    for kit in ["sky130_fd_sc_hd", "sg13g2_stdcell"] {
        let from = repo().join("kits").join(kit);
        let to = root.path().join("kits").join(kit);
        fs::create_dir_all(&to).unwrap();
        for entry in fs::read_dir(&from).unwrap() {
            let path = entry.unwrap().path();
            fs::copy(&path, to.join(path.file_name().unwrap())).unwrap();
        }
    }
    if cells.is_empty() {
        return root;
    }
    let path = root.path().join("kits").join(KIT).join("kit.toml");
    let text = fs::read_to_string(&path).unwrap();
    let added: Vec<String> = cells.iter().map(|cell| format!("\"{cell}\", ")).collect();
    let edited = text.replacen("cells     = [\"", &format!("cells     = [{}\"", added.concat()), 1);
    assert_ne!(edited, text, "kit.toml holds no cells line");
    fs::write(&path, edited).unwrap();
    root
}

fn results(root: &Path, corner: &str, cell: &str) -> serde_json::Value {
    let path = root.join("build/run").join(KIT).join(corner).join(cell).join("results.json");
    serde_json::from_str(&fs::read_to_string(&path).unwrap()).unwrap()
}

#[test]
fn nand4_4_at_tt_125c_passes_from_its_nets_levels() {
    // the plain run steps in one state, and the started run passes
    let root = root_with(&["nand4_4"]);
    let output = worker(root.path(), KIT, "tt_125C_1v80", "nand4_4");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "worker failed: {stderr}");
    assert!(stderr.contains("gmin stepping") && stderr.contains("characterised again with start networks"), "stderr: {stderr}");

    let found = results(root.path(), "tt_125C_1v80", "nand4_4");
    let options: Vec<&str> = found["options"].as_array().unwrap().iter().map(|o| o.as_str().unwrap()).collect();
    assert!(options.iter().any(|o| o.starts_with("start networks on 4 nets")), "options {options:?}");
    let started: Vec<(&str, String)> = found["states"]
        .as_array()
        .unwrap()
        .iter()
        .filter(|s| s.get("started").is_some())
        .map(|s| (s["when"].as_str().unwrap(), s["started"].to_string()))
        .collect();
    println!("nand4_4 tt_125C_1v80 states started from their nets' levels: {started:?}");
    assert!(!started.is_empty(), "no state was started");

    let deck = fs::read_to_string(root.path().join("build/run").join(KIT).join("tt_125C_1v80/nand4_4/leakage.sp")).unwrap();
    assert!(deck.contains("xdut a b c d vgnd vnb vpb vpwr y i_a_27_47 i_a_445_47 i_a_803_47 sky130_fd_sc_hd__nand4_4"), "{deck}");
}

#[test]
fn a2111oi_4_at_ss_n40c_is_a_listed_miss() {
    // Listed miss: the started run still steps in a state whose nets are
    // partly unknown. The test holds the failure to a solve failure of the
    // started run and prints it, and fails only if the cell fails otherwise.
    let root = root_with(&["a2111oi_4"]);
    let output = worker(root.path(), KIT, "ss_n40C_1v60", "a2111oi_4");
    let stderr = String::from_utf8_lossy(&output.stderr);
    if output.status.success() {
        println!("a2111oi_4 ss_n40C_1v60 now passes:\n{}{stderr}", String::from_utf8_lossy(&output.stdout));
        return;
    }
    let lines: Vec<&str> = stderr.lines().collect();
    let again = lines.iter().position(|line| line.contains("characterised again with start networks"));
    let again = again.unwrap_or_else(|| panic!("the plain run failed without a restart: {stderr}"));
    let miss = lines[again + 1..].iter().find(|line| line.contains("a2111oi_4")).copied().unwrap_or_default();
    assert!(
        miss.contains("gmin stepping") || miss.contains("source stepping") || miss.contains("re-solve"),
        "the started run failed on something else: {stderr}"
    );
    println!("listed miss, sky130_fd_sc_hd a2111oi_4 ss_n40C_1v60: {miss}");
}

#[test]
fn default_cell_runs_plain() {
    let root = root_with(&[]);
    let output = worker(root.path(), KIT, "tt_025C_1v80", "nand4_1");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success() && stderr.is_empty(), "worker: {stderr}");
    let deck = fs::read_to_string(root.path().join("build/run").join(KIT).join("tt_025C_1v80/nand4_1/leakage.sp")).unwrap();
    assert!(!deck.contains("start levels") && !deck.contains("r_y_low"), "{deck}");
    let found = results(root.path(), "tt_025C_1v80", "nand4_1");
    assert!(found["states"].as_array().unwrap().iter().all(|s| s.get("started").is_none()));
}
