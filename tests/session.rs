// ---------------------------------------------------------------------------
// tests/session.rs : ngspice session and line classifier cases
// ---------------------------------------------------------------------------

use std::env;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use foldleak::spice::{trouble, Session, SpiceError};

// ---- resistor figures -----------------------------------------------------

// v1 drives r1 = 2.2 kohm. After `alter v1 dc=0.9` the op must give
// v(a) = 0.9 V and i(v1) = -0.9 / 2200 = -409.0909 uA, negative because
// the current leaves the + node into the resistor.
const RESISTOR_OHM: f64 = 2.2e3;
const ALTERED_V: f64 = 0.9;
const ALTERED_I: f64 = -ALTERED_V / RESISTOR_OHM;
const SECOND_V: f64 = 1.7;
const SECOND_I: f64 = -SECOND_V / RESISTOR_OHM;

// ---- one process per session ---------------------------------------------

const CASE: &str = "FOLDLEAK_SESSION_CASE";
const FOLDER: &str = "FOLDLEAK_SESSION_FOLDER";

// libngspice keeps global state, so each session case re-runs this binary
// with only that case selected and the case name in the environment.
fn isolated(case: &str, body: fn()) {
    if env::var(CASE).as_deref() == Ok(case) {
        body();
        return;
    }

    // the case's run folders go in a folder of its own, removed when it ends
    let folder = tempfile::Builder::new().prefix("foldleak-session-").tempdir().expect("temporary folder");
    let exe = env::current_exe().expect("path of the test binary");
    let output = Command::new(exe)
        .args([case, "--exact", "--nocapture", "--test-threads=1"])
        .env(CASE, case)
        .env(FOLDER, folder.path())
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("re-run of the test binary");
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);

    assert!(output.status.success(), "case {case} failed in its own process:\n{stdout}\n{stderr}");
    assert!(
        stdout.contains("test result: ok. 1 passed"),
        "case {case} did not run exactly one test in its process:\n{stdout}"
    );
}

fn run_dir(case: &str) -> PathBuf {
    let base = env::var(FOLDER).expect("run folders are made only inside an isolated case");
    Path::new(&base).join(case)
}

fn deck(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/session").join(name)
}

fn started(case: &str) -> Session {
    match Session::start(&run_dir(case), "") {
        Ok(session) => session,
        Err(error) => panic!("start of case {case}: {error}"),
    }
}

fn scalar(session: &Session, name: &str) -> f64 {
    let values = session.vector(name).unwrap_or_else(|error| panic!("read {name}: {error}"));
    assert_eq!(values.len(), 1, "length of {name}: found {}, expected 1", values.len());
    values[0]
}

fn assert_trouble(result: Result<(), SpiceError>, kind_expected: &str, text_expected: &str) {
    match result {
        Err(SpiceError::Trouble { kind, line, .. }) => {
            assert_eq!(kind, kind_expected, "trouble kind: found {kind:?} on {line:?}, expected {kind_expected:?}");
            assert!(line.contains(text_expected), "quoted line: found {line:?}, expected one holding {text_expected:?}");
        }
        other => panic!("found {other:?}, expected {kind_expected} quoting {text_expected:?}"),
    }
}

fn assert_close(found: f64, expected: f64, what: &str) {
    let error = (found - expected).abs() / expected.abs();
    assert!(error < 1e-9, "{what}: found {found:e}, expected {expected:e}, relative error {error:e}");
}

// ---- classifier ---------------------------------------------------------------

// Lines printed by libngspice 45 in this project's runs, with the trouble
// each must be named as.
const TROUBLED: &[(&str, &str)] = &[
    ("stderr Warning: singular matrix:  check node v1#branch", "a singular matrix"),
    ("stderr Note: Starting dynamic gmin stepping", "gmin stepping"),
    ("stderr Note: Dynamic gmin stepping completed", "gmin stepping"),
    ("stderr Warning: Dynamic gmin stepping failed", "gmin stepping"),
    ("stderr Note: Starting true gmin stepping", "gmin stepping"),
    ("stderr Warning: True gmin stepping failed", "gmin stepping"),
    ("stderr Note: Starting source stepping", "source stepping"),
    ("stderr Note: Source stepping completed", "source stepping"),
    ("stderr Warning: source stepping failed", "source stepping"),
    ("stderr Error: Transient op failed, timestep too small", "a timestep too small"),
    ("stderr doAnalyses: OP:  Timestep too small; cause unrecorded.", "a timestep too small"),
    ("stderr Error: Could not find include file absent_cell.spice", "a missing file"),
    ("stderr /tmp/absent.sp: No such file or directory", "a missing file"),
    ("stderr Error opening osdi lib \"/absent/psp103.osdi\": No such file or directory!", "a missing file"),
    ("stderr warning, can't find model 'nomodel' from line", "a missing model"),
    ("stderr could not find a valid modelname", "a missing model"),
    ("stderr Error: unknown subckt: x1 a 0 nosub", "a missing model"),
    ("stderr Error: The operating point could not be simulated successfully.", "convergence trouble"),
    ("stdout DC solution failed -", "convergence trouble"),
    ("stderr op simulation(s) aborted", "convergence trouble"),
    ("stderr Error: circuit not parsed.", "an error"),
    ("stderr Simulation interrupted due to error!", "an error"),
    ("stderr Error: ngspice.dll cannot recover and awaits to be reset or detached", "an error"),
    ("stderr foo_command: no such command available in ngspice", "an error"),
    ("stderr Any of the following steps may fail.!", "an error"),
    ("stderr Warning: vector a not or not yet available!", "a warning"),
    ("stderr Note: Transient op started", "a pseudo-transient operating point"),
    ("stdout Note: Transient op started", "a pseudo-transient operating point"),
    ("stdout Transient op finished successfully", "a pseudo-transient operating point"),
    ("stderr Note: Transient op finished successfully", "a pseudo-transient operating point"),
    ("Transient op finished successfully", "a pseudo-transient operating point"),
    ("stderr d1 a 0 nomodel", "a message on stderr"),
];

// Every line that sky130 (inv_1, tt) and sg13g2 (inv_1, mos_tt) printed on a
// clean start, load, op and `version -f`, less repeats.
const CLEAN: &[&str] = &[
    "stdout ******",
    "stdout ** ngspice-45 shared library",
    "stdout ** Creation Date: Thu Jan  1 00:00:01 UTC 1970",
    "stdout Note: No compatibility mode selected!",
    "stdout Note: Compatibility modes selected: hs a",
    "stdout Circuit: sky130 inverter probe",
    "stdout option SCALE: Scale is set to 1e-06 for instance and model parameters",
    "stdout Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
    "stdout Using SPARSE 1.3 as Direct Linear Solver",
    " Reference value :  0.00000e+00\r",
    "stdout No. of Data Rows : 1",
    "stdout ** ngspice-45 : Circuit level simulation program",
    "stdout ** Compiled with KLU Direct Linear Solver",
    "stdout ** Please file your bug-reports at http://ngspice.sourceforge.net/bugrep.html",
    "stdout ** OpenMP multithreading for BSIM3, BSIM4 enabled",
];

#[test]
fn troubled_lines_are_named() {
    for (line, expected) in TROUBLED {
        let found = trouble(line);
        assert_eq!(found, Some(*expected), "line {line:?}: found {found:?}, expected {expected:?}");
    }
}

#[test]
fn clean_lines_pass() {
    for line in CLEAN {
        let found = trouble(line);
        assert_eq!(found, None, "line {line:?}: found {found:?}, expected None");
    }
}

#[test]
fn title_echo_is_not_read() {
    let title = "stdout Circuit: gmin stepping that completes";
    assert_eq!(trouble(title), None, "line {title:?}: found {:?}, expected None", trouble(title));

    let moved = "stderr Circuit: gmin stepping that completes";
    let found = trouble(moved);
    assert_eq!(found, Some("gmin stepping"), "line {moved:?}: found {found:?}, expected gmin stepping");
}

#[test]
fn bare_and_garbled_lines() {
    let cases: &[(&str, Option<&str>)] = &[
        ("stderr ", Some("a message on stderr")),
        ("stderr", Some("a message on stderr")),
        ("Error: no stream prefix", Some("an error")),
        ("stdoutWarning: singular matrix", Some("a singular matrix")),
        ("", None),
        ("stdout ", None),
    ];
    for (line, expected) in cases {
        let found = trouble(line);
        assert_eq!(found, *expected, "line {line:?}: found {found:?}, expected {expected:?}");
    }
}

// ---- session cases --------------------------------------------------------------

#[test]
fn resistor_current_against_ohms_law() {
    isolated("resistor_current_against_ohms_law", || {
        let mut session = started("resistor_current_against_ohms_law");
        session.source(&deck("resistor.sp")).expect("load resistor.sp");

        for (volts, amps) in [(ALTERED_V, ALTERED_I), (SECOND_V, SECOND_I)] {
            session.command(&format!("alter v1 dc={volts}")).expect("alter v1");
            session.command("op").expect("op");
            let plot = session.cur_plot().expect("current plot");
            assert!(plot.starts_with("op"), "plot after op: found {plot:?}, expected op<n>");

            let node_v = scalar(&session, "a");
            let branch_i = scalar(&session, "v1#branch");
            assert_close(node_v, volts, "v(a)");
            assert_close(branch_i, amps, "i(v1)");
            assert!(node_v * branch_i < 0.0, "V * I of v1: found {:e}, expected < 0", node_v * branch_i);

            session.destroy_all().expect("destroy all");
            let plot = session.cur_plot().expect("current plot");
            assert_eq!(plot, "const", "plot after destroy all: found {plot:?}, expected \"const\"");
        }

        match session.vector("v1#branch") {
            Err(SpiceError::MissingVector { name, .. }) => assert_eq!(name, "v1#branch"),
            other => panic!("read after destroy all: found {other:?}, expected a missing vector"),
        }
        session.command("op").expect("op after a missing vector");
    });
}

#[test]
fn missing_include_fails() {
    isolated("missing_include_fails", || {
        let mut session = started("missing_include_fails");
        let loaded = session.source(&deck("missing_include.sp"));
        assert_trouble(loaded, "a missing file", "Could not find include file absent_cell.spice");

        // ngspice asks to be detached after this error, so later calls fail
        match session.command("op") {
            Err(SpiceError::Exited { status, .. }) => assert_eq!(status, 1, "exit status: found {status}, expected 1"),
            other => panic!("op after the failed load: found {other:?}, expected an exit"),
        }
        match session.vector("a") {
            Err(SpiceError::Exited { .. }) => {}
            other => panic!("vector after the exit: found {other:?}, expected an exit"),
        }
    });
}

#[test]
fn failed_op_with_empty_vectors_fails() {
    isolated("failed_op_with_empty_vectors_fails", || {
        let mut session = started("failed_op_with_empty_vectors_fails");
        session.source(&deck("source_loop.sp")).expect("load source_loop.sp");

        // the first troubled line is quoted
        assert_trouble(session.command("op"), "a singular matrix", "Warning: singular matrix:  check node v1#branch");

        for name in ["a", "v1#branch"] {
            match session.vector(name) {
                Err(SpiceError::EmptyVector { name: found, plot }) => {
                    assert_eq!(found, name, "empty vector: found {found}, expected {name}");
                    assert!(plot.starts_with("op"), "plot of the empty vector: found {plot:?}, expected op<n>");
                }
                other => panic!("read of {name}: found {other:?}, expected an empty vector"),
            }
        }
    });
}

#[test]
fn floating_node_fails_though_solved() {
    isolated("floating_node_fails_though_solved", || {
        let mut session = started("floating_node_fails_though_solved");
        session.source(&deck("floating_node.sp")).expect("load floating_node.sp");

        // the fallback transient op fills the vectors, but the op still fails
        assert_trouble(session.command("op"), "a singular matrix", "singular matrix");
        let node_b = scalar(&session, "b");
        assert!(node_b.is_finite(), "v(b): found {node_b}, expected a number");
    });
}

#[test]
fn completed_gmin_stepping_fails() {
    isolated("completed_gmin_stepping_fails", || {
        let mut session = started("completed_gmin_stepping_fails");
        session.source(&deck("gmin_stepping.sp")).expect("load gmin_stepping.sp");
        assert_trouble(session.command("op"), "gmin stepping", "Starting dynamic gmin stepping");
        let completed = session.lines().iter().any(|line| line.contains("Dynamic gmin stepping completed"));
        assert!(completed, "lines: found no completed gmin stepping, expected one");
    });
}

#[test]
fn completed_source_stepping_fails() {
    isolated("completed_source_stepping_fails", || {
        let mut session = started("completed_source_stepping_fails");
        session.source(&deck("source_stepping.sp")).expect("load source_stepping.sp");
        assert_trouble(session.command("op"), "source stepping", "Starting source stepping");
        let completed = session.lines().iter().any(|line| line.contains("Source stepping completed"));
        assert!(completed, "lines: found no completed source stepping, expected one");
    });
}

#[test]
fn second_start_fails() {
    isolated("second_start_fails", || {
        let mut session = started("second_start_fails");
        match Session::start(&run_dir("second_start_fails_again"), "") {
            Err(SpiceError::SecondSession) => {}
            Ok(_) => panic!("second start: found a session, expected an error"),
            Err(other) => panic!("second start: found {other}, expected a second-session error"),
        }

        // the first session is still usable, and takes one deck only
        session.source(&deck("resistor.sp")).expect("load resistor.sp");
        session.command("op").expect("op");
        match session.source(&deck("resistor.sp")) {
            Err(SpiceError::DeckLoaded { .. }) => {}
            other => panic!("second deck: found {other:?}, expected an error"),
        }
    });
}

#[test]
fn failed_start_blocks_a_second() {
    isolated("failed_start_blocks_a_second", || {
        let spiceinit = "osdi /absent/psp103.osdi\n";
        match Session::start(&run_dir("failed_start_blocks_a_second"), spiceinit) {
            Err(SpiceError::Trouble { kind, line, .. }) => {
                assert_eq!(kind, "a missing file", "start: found {kind:?} on {line:?}, expected a missing file");
            }
            Ok(_) => panic!("start with an absent OSDI file: found a session, expected an error"),
            Err(other) => panic!("start with an absent OSDI file: found {other}, expected a missing file"),
        }
        match Session::start(&run_dir("failed_start_blocks_a_second_again"), "") {
            Err(SpiceError::SecondSession) => {}
            Ok(_) => panic!("start after a failed start: found a session, expected an error"),
            Err(other) => panic!("start after a failed start: found {other}, expected a second-session error"),
        }
    });
}

#[test]
fn spiceinit_read_from_run_folder() {
    isolated("spiceinit_read_from_run_folder", || {
        let dir = run_dir("spiceinit_read_from_run_folder");
        let mut session = Session::start(&dir, "set ngbehavior=hsa\n").expect("start");
        let written = fs::read_to_string(dir.join(".spiceinit")).expect("read back .spiceinit");
        assert_eq!(written, "set ngbehavior=hsa\n", ".spiceinit: found {written:?}, expected the given text");

        session.source(&deck("resistor.sp")).expect("load resistor.sp");
        let expected = "stdout Note: Compatibility modes selected: hs a";
        let lines = session.lines();
        assert!(lines.iter().any(|line| line == expected), "lines: found {lines:?}, expected {expected:?}");
    });
}

#[test]
fn version_names_the_release() {
    isolated("version_names_the_release", || {
        let session = started("version_names_the_release");
        let version = session.version();
        assert!(version.contains("ngspice-45"), "version: found {version:?}, expected ngspice-45");
    });
}

#[test]
fn bad_deck_paths_fail() {
    isolated("bad_deck_paths_fail", || {
        let mut session = started("bad_deck_paths_fail");
        match session.source(&deck("absent.sp")) {
            Err(SpiceError::Deck { .. }) => {}
            other => panic!("absent deck: found {other:?}, expected a deck error"),
        }

        let spaced = run_dir("bad deck paths").join("resistor.sp");
        fs::create_dir_all(spaced.parent().unwrap()).expect("folder with a space");
        fs::copy(deck("resistor.sp"), &spaced).expect("copy resistor.sp");
        match session.source(&spaced) {
            Err(SpiceError::DeckPath { .. }) => {}
            other => panic!("deck path with a space: found {other:?}, expected a path error"),
        }
    });
}
