// ---------------------------------------------------------------------------
// tests/audit.rs : foldleak audit on both kits' own tables
// ---------------------------------------------------------------------------

use std::fs;
use std::path::Path;
use std::process::{Command, Output};

const KITS: [(&str, &str); 2] = [("sky130_fd_sc_hd", "sky130A"), ("sg13g2_stdcell", "ihp-sg13g2")];

fn foldleak(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_foldleak")).args(args).output().expect("foldleak runs")
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

/// A project root of its own, removed when dropped, holding one kit's kit.toml and limits.
fn scratch_root(kit: &str) -> tempfile::TempDir {
    let root = tempfile::Builder::new().prefix(&format!("foldleak-audit-{kit}-")).tempdir().unwrap();
    let project = Path::new(env!("CARGO_MANIFEST_DIR"));
    for relative in [format!("kits/{kit}/kit.toml"), format!("spec/{kit}.limits.toml")] {
        let target = root.path().join(&relative);
        fs::create_dir_all(target.parent().unwrap()).unwrap();
        fs::copy(project.join(&relative), &target).unwrap();
    }
    root
}

fn audit(kit: &str) -> (tempfile::TempDir, String) {
    let root = scratch_root(kit);
    let output = foldleak(&["audit", "--root", root.path().to_str().unwrap(), "--kit", kit]);
    let printed = String::from_utf8_lossy(&output.stdout).into_owned();
    assert!(output.status.success(), "audit of {kit} exited {}: {}", output.status, text(&output));
    let written = fs::read_to_string(root.path().join(format!("build/reports/audit_{kit}.txt"))).unwrap();
    assert_eq!(printed, written, "the printed report differs from the written one");
    (root, written)
}

#[test]
fn help_names_the_kit_flag() {
    let output = foldleak(&["audit", "--help"]);
    assert!(output.status.success() && text(&output).contains("--kit"), "{}", text(&output));
}

#[test]
fn nokit_fails_and_writes_nothing() {
    let root = scratch_root("sg13g2_stdcell");
    let output = foldleak(&["audit", "--root", root.path().to_str().unwrap(), "--kit", "nokit"]);
    let found = text(&output);
    assert!(!output.status.success(), "audit of nokit passed: {found}");
    assert!(found.contains("unknown kit 'nokit'"), "found: {found}");
    assert!(!root.path().join("build").exists(), "audit of nokit wrote into build/");
}

#[test]
fn report_names_every_table_of_the_kit_folder() {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set");
    for (kit, process_kit) in KITS {
        let (_root, report) = audit(kit);
        let folder = Path::new(&pdk).join(process_kit).join("libs.ref").join(kit).join("lib");
        let mut count = 0;
        for entry in fs::read_dir(&folder).unwrap() {
            let name = entry.unwrap().file_name().to_string_lossy().into_owned();
            if !name.ends_with(".lib") {
                continue;
            }
            count += 1;
            let expected = if name.ends_with("_ccsnoise.lib") { format!("{name} is skipped") } else { name.clone() };
            assert!(report.contains(&expected), "{kit}: report does not name {name}");
        }
        assert!(count > 0, "{kit}: {} holds no .lib file", folder.display());
        for title in ["1. Tables", "2. Slow and fast tables against typical", "3. Inverter family", "4. Files read"] {
            assert!(report.contains(title), "{kit}: no section '{title}'");
        }
        assert!(report.contains(&format!("foldleak {}", env!("CARGO_PKG_VERSION"))), "{kit}: no version");
    }
}

#[test]
fn sg13g2_tables_are_not_compared_across_temperatures() {
    let (_root, report) = audit("sg13g2_stdcell");
    assert!(
        report.contains("No slow or fast table is at the temperature of a typical table"),
        "the sg13g2 report compares tables: {report}"
    );
    assert!(!report.contains("2.1 "), "the sg13g2 report has a pair section: {report}");
}

#[test]
fn sky130_slow_and_fast_tables_meet_the_hot_typical_table() {
    let (_root, report) = audit("sky130_fd_sc_hd");
    assert!(report.contains("2.1 tt_100C_1v80"), "no tt_100C_1v80 section: {report}");
    assert!(!report.contains("\n2.2 "), "a second typical table was paired: {report}");
    let ratio_header = report
        .lines()
        .find(|line| line.starts_with("Cell ") && line.contains(" State "))
        .unwrap_or_else(|| panic!("no ratio table: {report}"));
    for table in ["tt_100C_1v80", "ss_100C_1v40", "ss_100C_1v60", "ff_100C_1v65", "ff_100C_1v95"] {
        assert!(ratio_header.contains(table), "{table} is not a column of '{ratio_header}'");
    }
    assert!(!ratio_header.contains("n40C"), "a -40 C table is a column of '{ratio_header}'");
    assert!(report.contains("No slow or fast table is at 25 C, the temperature of tt_025C_1v80"), "{report}");
}
