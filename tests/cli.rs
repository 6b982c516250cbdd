// ---------------------------------------------------------------------------
// tests/cli.rs : command-line parsing cases
// ---------------------------------------------------------------------------

use std::process::{Command, Output};

fn foldleak(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_foldleak")).args(args).output().expect("foldleak runs")
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

#[test]
fn help_on_every_subcommand() {
    for (command, flags) in [
        ("characterise", &["--kit", "--corner", "--cell"][..]),
        ("header", &["--kit", "--corner"][..]),
        ("oracle", &["--kit", "--corner", "--cells", "--lib"][..]),
        ("stamp", &["--kit", "--corner"][..]),
        ("study-extracted", &["--jobs"][..]),
        ("compare", &["--kit"][..]),
        ("fit", &["--kit"][..]),
        ("corners", &["--kit", "--cells", "--temps"][..]),
        ("datasheet", &["--kit", "--cell", "--check", "--committed"][..]),
    ] {
        let output = foldleak(&[command, "--help"]);
        let found = text(&output);
        assert!(output.status.success(), "{command} --help exited {}: {found}", output.status);
        for flag in flags {
            assert!(found.contains(flag), "{command} --help names no {flag}: {found}");
        }
    }
    let output = foldleak(&["--help"]);
    assert!(output.status.success() && text(&output).contains("characterise"), "{}", text(&output));
}

#[test]
fn repeated_flag_fails() {
    let output = foldleak(&["characterise", "--kit", "nokit", "--kit", "sg13g2_stdcell", "--corner", "c", "--cell", "inv_1"]);
    let found = text(&output);
    assert!(!output.status.success(), "a repeated --kit passed: {found}");
    assert!(found.contains("--kit") && found.contains("multiple"), "found: {found}");
}

#[test]
fn unknown_flag_or_command_fails() {
    let output = foldleak(&["characterise", "--kit", "nokit", "--corner", "c", "--cell", "inv_1", "--cellz", "x"]);
    let found = text(&output);
    assert!(!output.status.success(), "an unknown flag passed: {found}");
    assert!(found.contains("--cellz"), "found: {found}");

    let output = foldleak(&["characterize", "--kit", "nokit"]);
    assert!(!output.status.success(), "an unknown command passed: {}", text(&output));
}

#[test]
fn missing_flag_fails() {
    let output = foldleak(&["header", "--kit", "nokit"]);
    let found = text(&output);
    assert!(!output.status.success() && found.contains("--corner"), "found: {found}");
}

#[test]
fn nokit_fails_with_a_clear_error() {
    let output = foldleak(&["characterise", "--kit", "nokit", "--corner", "c", "--cell", "inv_1"]);
    let found = text(&output);
    assert!(!output.status.success() && found.contains("unknown kit 'nokit'"), "found: {found}");

    let output = foldleak(&["compare", "--kit", "nokit"]);
    let found = text(&output);
    assert!(!output.status.success() && found.contains("unknown kit 'nokit'"), "found: {found}");

    let output = foldleak(&["fit", "--kit", "nokit"]);
    let found = text(&output);
    assert!(!output.status.success() && found.contains("unknown kit 'nokit'"), "found: {found}");
}

#[test]
fn temperature_list_may_start_with_a_minus() {
    let output = foldleak(&["corners", "--kit", "nokit", "--temps", "-40 25"]);
    let found = text(&output);
    assert!(!output.status.success() && found.contains("unknown kit 'nokit'"), "found: {found}");

    let output = foldleak(&["corners", "--kit", "nokit", "--temps", "-274"]);
    let found = text(&output);
    assert!(!output.status.success() && found.contains("-274 C is below -273 C"), "found: {found}");
}
