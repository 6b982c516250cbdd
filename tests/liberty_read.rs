// ---------------------------------------------------------------------------
// liberty_read.rs : Liberty reader tests on cases and kit files
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use foldleak::liberty::error::LibertyError;
use foldleak::liberty::read::{self, Library};

// ---- expected figures ----
// handmade.lib is written in 1 nW and 1 pF.
//   inv leakage "A"      0.75 nW  = 7.5e-10 W
//   inv cell leakage     0.5 nW   = 5e-10 W
//   inv pin A            0.002 pF = 2e-15 F
// With leakage_power_unit "10nW" the inv "!A" value 0.25 is 2.5e-9 W, and with
// capacitive_load_unit (1, ff) the same pin is 0.002 fF = 2e-18 F.
// Kit files, counted with a regular expression outside this reader:
//   sky130 tt_025C_1v80  428 cells  6244 leakage_power groups
//   sg13g2 typ_1p20V_25C  84 cells   637 leakage_power groups

const HANDMADE: &str = "handmade.lib";

// ===========================================================================
// Helpers
// ===========================================================================

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
}

fn kit_file(kit: &str, file: &str) -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let library = if kit == "sky130A" { "sky130_fd_sc_hd" } else { "sg13g2_stdcell" };
    Path::new(&root).join(kit).join("libs.ref").join(library).join("lib").join(file)
}

fn handmade() -> Library {
    read::read(&case(HANDMADE)).unwrap_or_else(|error| panic!("{error}"))
}

// handmade.lib with one edit, which must match exactly once
fn variant(from: &str, to: &str) -> Result<Library, LibertyError> {
    let text = std::fs::read_to_string(case(HANDMADE)).unwrap();
    let found = text.matches(from).count();
    assert_eq!(found, 1, "'{from}' occurs {found} times in {HANDMADE}, expected once");
    read::parse(&text.replacen(from, to, 1))
}

fn close(found: f64, expected: f64, what: &str) {
    let tolerance = 1e-12 * expected.abs().max(f64::MIN_POSITIVE);
    assert!((found - expected).abs() <= tolerance, "{what}: found {found:e}, expected {expected:e}");
}

fn fails(result: Result<Library, LibertyError>, what: &str) -> LibertyError {
    match result {
        Ok(library) => panic!("{what}: read {} cells, expected an error", library.cells.len()),
        Err(error) => error,
    }
}

fn syntax_message(error: &LibertyError) -> &str {
    match error {
        LibertyError::Syntax { message, .. } => message,
        LibertyError::InFile { source, .. } => syntax_message(source),
        other => panic!("found {other:?}, expected a syntax error"),
    }
}

// ===========================================================================
// Hand-written library
// ===========================================================================

#[test]
fn handmade_header() {
    let library = handmade();
    assert_eq!(library.name, "handmade_tt");
    assert_eq!(library.comment.as_deref(), Some("hand-written reader case, values are made up"));
    assert_eq!(library.units.leakage_power_w, 1e-9, "leakage_power_w");
    assert_eq!(library.units.capacitance_f, 1e-12, "capacitance_f");
    assert_eq!(library.units.voltage_v, Some(1.0), "voltage_v");
    assert_eq!(library.units.time_s, Some(1e-9), "time_s");
    assert_eq!(library.units.current_a, Some(1e-6), "current_a");
    assert_eq!(library.nom_process, Some(1.0));
    assert_eq!(library.nom_voltage, Some(1.8));
    assert_eq!(library.nom_temperature, Some(25.0));
    assert_eq!(library.default_operating_conditions.as_deref(), Some("typical"));
    assert_eq!(library.operating_conditions.len(), 1, "operating_conditions groups");
    let conditions = &library.operating_conditions[0];
    assert_eq!(conditions.name, "typical");
    assert_eq!((conditions.process, conditions.voltage, conditions.temperature), (Some(1.0), Some(1.8), Some(25.0)));
    assert_eq!(library.voltage_map, vec![("VPWR".to_string(), 1.8), ("VGND".to_string(), 0.0)]);
    let names: Vec<&str> = library.cells.iter().map(|cell| cell.name.as_str()).collect();
    assert_eq!(names, ["inv", "nand2", "ebuf", "dff", "dlat"]);
    assert_eq!(library.warnings, 0, "warnings");
}

#[test]
fn handmade_inverter() {
    let library = handmade();
    let inv = library.cell("inv").expect("cell inv");
    assert_eq!(inv.area, Some(3.75));
    assert_eq!(inv.cell_leakage_power, Some(0.5));
    let states: Vec<(Option<&str>, f64, Option<&str>)> = inv
        .leakage
        .iter()
        .map(|leakage| (leakage.when.as_deref(), leakage.value, leakage.related_pg_pin.as_deref()))
        .collect();
    assert_eq!(states, [(Some("!A"), 0.25, Some("VPWR")), (Some("A"), 0.75, Some("VPWR"))]);

    let pg: Vec<(&str, Option<&str>, Option<&str>)> = inv
        .pg_pins
        .iter()
        .map(|pin| (pin.name.as_str(), pin.pg_type.as_deref(), pin.voltage_name.as_deref()))
        .collect();
    assert_eq!(pg, [("VPWR", Some("primary_power"), Some("VPWR")), ("VGND", Some("primary_ground"), Some("VGND"))]);

    let a = &inv.pins[0];
    assert_eq!((a.name.as_str(), a.direction.as_str(), a.capacitance), ("A", "input", Some(0.002)));
    assert_eq!((a.related_power_pin.as_deref(), a.related_ground_pin.as_deref()), (Some("VPWR"), Some("VGND")));
    let y = &inv.pins[1];
    assert_eq!((y.name.as_str(), y.direction.as_str(), y.function.as_deref()), ("Y", "output", Some("!A")));
    assert_eq!((y.three_state.as_deref(), y.capacitance), (None, None));
    assert!(library.cell("nokit_inv").is_none(), "found a cell that is not in the file");
}

#[test]
fn handmade_values_in_si() {
    let library = handmade();
    let inv = library.cell("inv").unwrap();
    close(inv.leakage[1].value * library.units.leakage_power_w, 7.5e-10, "inv A leakage W");
    close(inv.cell_leakage_power.unwrap() * library.units.leakage_power_w, 5e-10, "inv cell leakage W");
    close(inv.pins[0].capacitance.unwrap() * library.units.capacitance_f, 2e-15, "inv A capacitance F");

    let scaled = variant("\"1nW\"", "\"10nW\"").unwrap();
    let inv = scaled.cell("inv").unwrap();
    close(inv.leakage[0].value * scaled.units.leakage_power_w, 2.5e-9, "inv !A leakage W under 10nW");

    let femto = variant("(1.0000000000, \"pf\")", "(1, ff)").unwrap();
    let inv = femto.cell("inv").unwrap();
    close(inv.pins[0].capacitance.unwrap() * femto.units.capacitance_f, 2e-18, "inv A capacitance F under ff");
}

#[test]
fn one_pin_group_names_two_pins() {
    let library = handmade();
    let nand = library.cell("nand2").expect("cell nand2");
    let pins: Vec<(&str, &str, Option<f64>)> =
        nand.pins.iter().map(|pin| (pin.name.as_str(), pin.direction.as_str(), pin.capacitance)).collect();
    assert_eq!(pins, [("A", "input", Some(0.0015)), ("B", "input", Some(0.0015)), ("Y", "output", None)]);
    assert_eq!(nand.cell_leakage_power, Some(0.125));
    assert_eq!(nand.area, Some(5.0));
}

#[test]
fn three_state_output() {
    let library = handmade();
    let ebuf = library.cell("ebuf").expect("cell ebuf");
    let z = ebuf.pins.iter().find(|pin| pin.name == "Z").expect("pin Z");
    assert_eq!((z.function.as_deref(), z.three_state.as_deref(), z.capacitance), (Some("A"), Some("TE_B"), Some(0.003)));
    let whens: Vec<&str> = ebuf.leakage.iter().map(|leakage| leakage.when.as_deref().unwrap()).collect();
    assert_eq!(whens, ["A&!TE_B", "!A&!TE_B", "TE_B&Z", "TE_B&!Z"]);
}

#[test]
fn storage_groups() {
    let library = handmade();
    let dff = library.cell("dff").expect("cell dff");
    assert_eq!(dff.storage.len(), 1, "dff storage groups");
    let ff = &dff.storage[0];
    assert_eq!((ff.kind.as_str(), ff.variables.clone()), ("ff", vec!["IQ".to_string(), "IQN".to_string()]));
    let attributes: Vec<(&str, &str)> = ff.attributes.iter().map(|(name, value)| (name.as_str(), value.as_str())).collect();
    assert_eq!(attributes, [("next_state", "D"), ("clocked_on", "CLK"), ("clear", "!RESET_B")]);

    let dlat = library.cell("dlat").expect("cell dlat");
    let latch = &dlat.storage[0];
    assert_eq!((latch.kind.as_str(), latch.variables.clone()), ("latch", vec!["IQ".to_string(), "IQN".to_string()]));
    let attributes: Vec<(&str, &str)> = latch.attributes.iter().map(|(name, value)| (name.as_str(), value.as_str())).collect();
    assert_eq!(attributes, [("enable", "GATE"), ("data_in", "D")]);
    assert!(library.cell("inv").unwrap().storage.is_empty(), "inv has a storage group");
}

#[test]
fn clock_pins() {
    let gate = "    pin (GATE) {\n      direction : input;\n      capacitance : 0.0019;";
    for written in ["clock : true;", "clock : \"true\";"] {
        let library = variant(gate, &format!("{gate}\n      {written}")).unwrap();
        let dlat = library.cell("dlat").unwrap();
        let clocks: Vec<(&str, bool)> = dlat.pins.iter().map(|pin| (pin.name.as_str(), pin.clock)).collect();
        assert_eq!(clocks, [("D", false), ("GATE", true), ("Q", false)], "{written}");
        assert_eq!(library.warnings, 0, "warnings with {written}");
    }
    let error = fails(variant(gate, &format!("{gate}\n      clock : maybe;")), "clock : maybe");
    assert!(error.to_string().contains("is not true or false"), "found: {error}");

    // both kits mark the latch enable as a clock, sky130 in quotes
    for (kit, file, cell) in [
        ("sky130A", "sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__dlxtp_1"),
        ("ihp-sg13g2", "sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_dlhq_1"),
    ] {
        let library = read::read(&kit_file(kit, file)).unwrap();
        let found = library.cell(cell).unwrap();
        let clocks: Vec<&str> = found.pins.iter().filter(|pin| pin.clock).map(|pin| pin.name.as_str()).collect();
        assert_eq!(clocks, ["GATE"], "{cell}");
    }
}

// ===========================================================================
// Units
// ===========================================================================

#[test]
fn leakage_units() {
    let accepted = [
        ("1W", 1.0),
        ("100mW", 1e-1),
        ("1mW", 1e-3),
        ("1uW", 1e-6),
        ("10nW", 1e-8),
        ("1nW", 1e-9),
        ("100pW", 1e-10),
        ("1pW", 1e-12),
        ("1fW", 1e-15),
    ];
    for (text, scale) in accepted {
        let library = variant("\"1nW\"", &format!("\"{text}\"")).unwrap_or_else(|error| panic!("{text}: {error}"));
        close(library.units.leakage_power_w, scale, text);
        let inv = library.cell("inv").unwrap();
        close(inv.leakage[0].value * library.units.leakage_power_w, 0.25 * scale, &format!("0.25 under {text}"));
    }

    // just past the smallest and largest prefix, and no usable multiplier
    for text in ["1aW", "1kW", "0nW", "nW", "-1nW", "1nV", "1n"] {
        let error = fails(variant("\"1nW\"", &format!("\"{text}\"")), text);
        assert!(matches!(error, LibertyError::Value { line: 11, .. }), "{text}: found {error:?}, expected a value error on line 11");
    }
}

#[test]
fn capacitance_units() {
    let accepted = [("(1, pf)", 1e-12), ("(1,ff)", 1e-15), ("(1.0000000000, \"pf\")", 1e-12), ("(10, ff)", 1e-14), ("(1, PF)", 1e-12)];
    for (text, scale) in accepted {
        let library = variant("(1.0000000000, \"pf\")", text).unwrap_or_else(|error| panic!("{text}: {error}"));
        close(library.units.capacitance_f, scale, text);
    }
    for text in ["(1, nf)", "(0, pf)", "(1)", "(1, pf, 2)", "(pf, 1)"] {
        let error = fails(variant("(1.0000000000, \"pf\")", text), text);
        assert!(matches!(error, LibertyError::Value { line: 12, .. }), "{text}: found {error:?}, expected a value error on line 12");
    }
}

#[test]
fn voltage_time_and_current_units() {
    let library = variant("\"1V\"", "\"100mV\"").unwrap();
    close(library.units.voltage_v.unwrap(), 0.1, "100mV");
    let library = variant("\"1ns\"", "\"10ps\"").unwrap();
    close(library.units.time_s.unwrap(), 1e-11, "10ps");
    let library = variant("\"1uA\"", "\"1mA\"").unwrap();
    close(library.units.current_a.unwrap(), 1e-3, "1mA");

    // absent units are read as absent, never as Liberty's defaults
    let library = variant("  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n", "").unwrap();
    assert_eq!((library.units.voltage_v, library.units.time_s), (None, None), "absent voltage and time units");
    let library = variant("  current_unit : \"1uA\";\n", "").unwrap();
    assert_eq!(library.units.current_a, None, "current unit without current_unit");

    let error = fails(variant("\"1ns\"", "\"1nW\""), "time unit in watts");
    assert!(matches!(error, LibertyError::Value { line: 8, .. }), "found {error:?}, expected a value error on line 8");
}

#[test]
fn second_unit_fails() {
    let error = fails(variant("  current_unit : \"1uA\";\n", "  leakage_power_unit : \"1pW\";\n"), "second leakage unit");
    assert!(matches!(error, LibertyError::Duplicate { .. }), "found {error:?}, expected a duplicate error");
    let error = fails(variant("  current_unit : \"1uA\";\n", "  capacitive_load_unit (1, ff);\n"), "second capacitance unit");
    assert!(matches!(error, LibertyError::Duplicate { .. }), "found {error:?}, expected a duplicate error");
}

#[test]
fn missing_units_fail() {
    for (file, what) in [("no_leakage_unit.lib", "leakage_power_unit"), ("no_capacitance_unit.lib", "capacitive_load_unit")] {
        let error = fails(read::read(&case(file)), file);
        let LibertyError::InFile { source, .. } = &error else { panic!("{file}: found {error:?}, expected an error in the file") };
        match source.as_ref() {
            LibertyError::Missing { what: found, .. } => assert_eq!(found, what, "{file}"),
            other => panic!("{file}: found {other:?}, expected no {what}"),
        }
    }
}

// ===========================================================================
// Numbers
// ===========================================================================

#[test]
fn number_limits() {
    let library = variant("area : 3.75;", "area : 1e308;").unwrap();
    assert_eq!(library.cell("inv").unwrap().area, Some(1e308));
    let library = variant("value : 0.25;", "value : -2.5e-1;").unwrap();
    assert_eq!(library.cell("inv").unwrap().leakage[0].value, -0.25);

    // just past the largest double, and words that parse to no finite number
    for text in ["1e309", "-1e309", "inf", "NaN", "0.25.1", "0x10", "3.75nW"] {
        let error = fails(variant("area : 3.75;", &format!("area : {text};")), text);
        match &error {
            LibertyError::Value { line, attribute, value, .. } => {
                assert_eq!((*line, attribute.as_str(), value.as_str()), (29, "area", text), "{text}")
            }
            other => panic!("{text}: found {other:?}, expected a value error"),
        }
    }
}

// ===========================================================================
// Garbled input
// ===========================================================================

#[test]
fn unbalanced_braces_fail() {
    let error = fails(read::read(&case("unbalanced_open.lib")), "unbalanced_open.lib");
    let message = syntax_message(&error);
    assert!(message.contains("end of file inside library group opened at line 5"), "found '{message}'");

    let error = fails(read::read(&case("unbalanced_close.lib")), "unbalanced_close.lib");
    let message = syntax_message(&error);
    assert!(message.contains("after the library group closed"), "found '{message}'");
    assert_eq!(error.line(), Some(18), "line of the stray text");
}

#[test]
fn bad_number_fails_naming_line_cell_and_state() {
    let path = case("bad_number.lib");
    let error = fails(read::read(&path), "bad_number.lib");
    assert_eq!(error.line(), Some(11), "line of the bad value");
    let text = error.to_string();
    for part in [path.display().to_string(), "cell inv".into(), "when \"A\"".into(), "'0.O5'".into()] {
        assert!(text.contains(&part), "message '{text}' does not name {part}");
    }
}

#[test]
fn truncated_file_fails() {
    let error = fails(read::read(&case("truncated.lib")), "truncated.lib");
    let message = syntax_message(&error);
    assert!(message.contains("end of file"), "found '{message}'");

    // cut the hand-written library at every line end
    let text = std::fs::read_to_string(case(HANDMADE)).unwrap();
    let ends: Vec<usize> = text.match_indices('\n').map(|(index, _)| index).collect();
    let last_brace = text.trim_end().len() - 1;
    for &end in ends.iter().filter(|&&end| end < last_brace) {
        if let Ok(library) = read::parse(&text[..end]) {
            panic!("cut at byte {end} read {} cells, expected an error", library.cells.len());
        }
    }
}

#[test]
fn missing_file_fails_naming_path() {
    let path = case("nokit_absent.lib");
    let error = fails(read::read(&path), "absent file");
    assert!(matches!(error, LibertyError::Io { .. }), "found {error:?}, expected an io error");
    assert!(error.to_string().contains(&path.display().to_string()), "message '{error}' does not name the path");
}

#[test]
fn syntax_faults_fail() {
    let faults = [
        ("area : 3.75;", "area : 3.75", "missing semicolon"),
        ("when : \"!A\";", "when : \"!A;", "string never closed"),
        ("/* ---- inverter ---- */", "/* ---- inverter ----", "comment closed by the next one"),
        ("/* ---- latch ---- */", "/* ---- latch ----", "comment never closed"),
        ("area : 3.75;", "area : ;", "empty value"),
        ("area : 3.75;", "area 3.75;", "missing colon"),
        ("area : 3.75;", "area : \"3.75\" 4;", "string then word"),
        ("pin (A, B)", "pin (A,, B)", "empty argument"),
        ("pin (A, B)", "pin (A, B", "argument list never closed"),
        ("cell (inv) {", "cell (inv) { {", "brace without a name"),
        ("library (handmade_tt) {", "library (handmade_tt) { ;", "stray semicolon"),
    ];
    for (from, to, what) in faults {
        let error = fails(variant(from, to), what);
        assert!(matches!(error, LibertyError::Syntax { .. }), "{what}: found {error:?}, expected a syntax error");
    }

    for (text, what) in [("", "empty text"), ("/* nothing */\n", "comment only"), ("cell (inv) { area : 1; }", "no library group")] {
        let error = fails(read::parse(text), what);
        assert!(matches!(error, LibertyError::Syntax { .. }), "{what}: found {error:?}, expected a syntax error");
    }
    let text = std::fs::read_to_string(case(HANDMADE)).unwrap();
    let error = fails(read::parse(&format!("{text}\n{text}")), "two libraries");
    assert!(syntax_message(&error).contains("after the library group closed"), "two libraries: found {error:?}");
}

#[test]
fn model_faults_fail() {
    let faults = [
        ("cell (\"nand2\")", "cell (inv)", "second cell inv"),
        ("when : \"A\";", "when : \"!A\";", "second leakage state !A"),
        ("pin (A, B)", "pin (A, A)", "second pin A"),
        ("      value : 0.25;\n", "", "leakage without value"),
        ("      direction : output;\n      function : \"!A\";", "      function : \"!A\";", "pin without direction"),
        ("direction : output;\n      function : \"!A\";", "direction : outptu;\n      function : \"!A\";", "bad direction"),
        ("ff (IQ, IQN)", "ff (IQ)", "ff with one variable"),
        ("cell (dlat)", "cell ()", "cell without a name"),
        ("library (handmade_tt)", "library (handmade_tt, nokit)", "library with two names"),
        ("voltage_map (VPWR, 1.8);", "voltage_map (VPWR);", "voltage_map without voltage"),
        ("voltage_map (VPWR, 1.8);", "voltage_map (VPWR, high);", "voltage_map with a word"),
        ("    process : 1;", "    process : typical;", "process with a word"),
    ];
    for (from, to, what) in faults {
        let error = fails(variant(from, to), what);
        assert!(
            matches!(error, LibertyError::Value { .. } | LibertyError::Missing { .. } | LibertyError::Duplicate { .. }),
            "{what}: found {error:?}, expected a value, missing or duplicate error"
        );
    }
}

#[test]
fn nesting_limit() {
    // library and cell take two levels, so 30 more reach the limit of 32
    let nested = |levels: usize| {
        let open = "deep () { ".repeat(levels);
        let close = "} ".repeat(levels);
        variant("area : 3.75;", &format!("area : 3.75; {open}{close}"))
    };
    let library = nested(30).unwrap_or_else(|error| panic!("32 levels: {error}"));
    assert_eq!(library.warnings, 1, "warnings for one unknown group");
    let error = fails(nested(31), "33 levels");
    assert!(syntax_message(&error).contains("nested deeper than 32"), "33 levels: found {error:?}");
}

#[test]
fn line_numbers_count_continuations_and_strings() {
    // one extra line inside the comment string and one after a backslash
    let text = std::fs::read_to_string(case(HANDMADE))
        .unwrap()
        .replacen("reader case, values", "reader case,\\\nvalues", 1)
        .replacen("  cell (inv) {", "  cell (inv) \\\n  {", 1)
        .replacen("area : 3.75;", "area : 3.75x;", 1);
    let error = fails(read::parse(&text), "bad area after continuations");
    assert_eq!(error.line(), Some(31), "line of the bad area");
}

// ===========================================================================
// Warnings
// ===========================================================================

#[test]
fn unknown_attribute_counts_one_warning() {
    let library = read::read(&case("unknown_attribute.lib")).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(library.warnings, 1, "warnings");
    let inv = library.cell("inv").unwrap();
    assert_eq!((inv.area, inv.leakage.len(), inv.pins.len()), (Some(3.75), 1, 1), "inv area, leakage groups, pins");
}

#[test]
fn defined_attribute_is_no_warning() {
    let library = variant("area : 3.75;", "area : 3.75;\n    drive_note : \"weak\";").unwrap();
    assert_eq!(library.warnings, 1, "warnings without define");
    let text = std::fs::read_to_string(case(HANDMADE))
        .unwrap()
        .replacen("area : 3.75;", "area : 3.75;\n    drive_note : \"weak\";", 1)
        .replacen("  delay_model", "  define (drive_note, cell, string);\n  delay_model", 1);
    let library = read::parse(&text).unwrap();
    assert_eq!(library.warnings, 0, "warnings with define");
}

#[test]
fn skipped_groups_count_warnings_and_statetable_is_read() {
    let bus = "bus (DATA) {\n      bus_type : data2;\n      pin (DATA[0]) {\n        direction : input;\n      }\n    }\n    pin (A) {";
    let library = variant("pin (A) {\n      direction : input;\n      capacitance : 0.002;", &bus.replace("pin (A) {", "pin (A) {\n      direction : input;\n      capacitance : 0.002;")).unwrap();
    assert_eq!(library.warnings, 1, "warnings for one bus");
    assert_eq!(library.cell("inv").unwrap().pins.len(), 2, "inv pins beside the bus");

    let table = "statetable (\"CLK GATE\", \"M0\") {\n      table : \"L L : - : L\";\n    }\n    pin (D) {";
    let library = variant("pin (D) {\n      direction : input;\n      capacitance : 0.0016;", &table.replace("pin (D) {", "pin (D) {\n      direction : input;\n      capacitance : 0.0016;")).unwrap();
    assert_eq!(library.warnings, 0, "warnings for one statetable, which is read");
    let table = library.cells.iter().flat_map(|cell| &cell.storage).find(|s| s.kind == "statetable").expect("the statetable");
    assert_eq!(table.variables, ["CLK GATE", "M0"]);
}

// ===========================================================================
// Kit files
// ===========================================================================

#[test]
fn sky130_typical() {
    let path = kit_file("sky130A", "sky130_fd_sc_hd__tt_025C_1v80.lib");
    let library = read::read(&path).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(library.name, "sky130_fd_sc_hd__tt_025C_1v80");
    assert_eq!((library.units.leakage_power_w, library.units.capacitance_f), (1e-9, 1e-12), "1 nW and 1 pF");
    assert_eq!((library.units.voltage_v, library.units.time_s, library.units.current_a), (Some(1.0), Some(1e-9), Some(1e-3)));
    assert_eq!((library.nom_voltage, library.nom_temperature), (Some(1.8), Some(25.0)));
    assert_eq!(library.default_operating_conditions.as_deref(), Some("tt_025C_1v80"));
    assert_eq!(library.cells.len(), 428, "cells");
    let groups: usize = library.cells.iter().map(|cell| cell.leakage.len()).sum();
    assert_eq!(groups, 6244, "leakage_power groups");
    assert_eq!(library.warnings, 0, "warnings");
    let tables = library.cells.iter().flat_map(|cell| &cell.storage).filter(|storage| storage.kind == "statetable").count();
    assert_eq!(tables, 6, "statetable groups");

    let nand = library.cell("sky130_fd_sc_hd__nand4_1").expect("nand4_1");
    assert_eq!(nand.leakage.len(), 16, "nand4_1 leakage groups");
    assert_eq!(nand.leakage[0].when.as_deref(), Some("!A&!B&!C&D"));
    assert_eq!(nand.area, Some(6.256));
    let a = nand.pins.iter().find(|pin| pin.name == "A").expect("pin A");
    assert_eq!((a.direction.as_str(), a.capacitance), ("input", Some(0.002312)));
    let y = nand.pins.iter().find(|pin| pin.name == "Y").expect("pin Y");
    assert_eq!(y.function.as_deref(), Some("(!A) | (!B) | (!C) | (!D)"));
    let types: Vec<(&str, &str)> =
        nand.pg_pins.iter().map(|pin| (pin.name.as_str(), pin.pg_type.as_deref().unwrap_or(""))).collect();
    assert_eq!(types, [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]);

    let ebuf = library.cell("sky130_fd_sc_hd__ebufn_2").expect("ebufn_2");
    let z = ebuf.pins.iter().find(|pin| pin.name == "Z").expect("pin Z");
    assert_eq!(z.three_state.as_deref(), Some("(TE_B)"));
    let dff = library.cell("sky130_fd_sc_hd__dfrtp_1").expect("dfrtp_1");
    assert_eq!(dff.storage[0].variables, ["IQ", "IQ_N"]);
}

#[test]
fn sg13g2_typical() {
    let path = kit_file("ihp-sg13g2", "sg13g2_stdcell_typ_1p20V_25C.lib");
    let library = read::read(&path).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(library.name, "sg13g2_stdcell_typ_1p20V_25C");
    assert_eq!((library.units.leakage_power_w, library.units.capacitance_f), (1e-12, 1e-12), "1 pW and 1 pF");
    assert_eq!((library.units.voltage_v, library.units.time_s, library.units.current_a), (Some(1.0), Some(1e-9), Some(1e-6)));
    assert_eq!((library.nom_voltage, library.nom_temperature), (Some(1.2), Some(25.0)));
    assert_eq!(library.cells.len(), 84, "cells");
    let groups: usize = library.cells.iter().map(|cell| cell.leakage.len()).sum();
    assert_eq!(groups, 637, "leakage_power groups");
    assert_eq!(library.warnings, 0, "warnings");
    let tables = library.cells.iter().flat_map(|cell| &cell.storage).filter(|storage| storage.kind == "statetable").count();
    assert_eq!(tables, 2, "statetable groups");

    let nand = library.cell("sg13g2_nand4_1").expect("nand4_1");
    assert_eq!(nand.leakage.len(), 16, "nand4_1 leakage groups");
    assert_eq!(nand.leakage[15].when.as_deref(), Some("A&B&C&D&!Y"));
    assert_eq!(nand.area, Some(10.8864));
    let a = nand.pins.iter().find(|pin| pin.name == "A").expect("pin A");
    assert_eq!((a.direction.as_str(), a.capacitance), ("input", Some(0.00287103)));
    let y = nand.pins.iter().find(|pin| pin.name == "Y").expect("pin Y");
    assert_eq!(y.function.as_deref(), Some("!(A*B*C*D)"));
    assert!(nand.pg_pins.is_empty(), "sg13g2 cells carry no pg_pin groups");

    let dff = library.cell("sg13g2_dfrbp_1").expect("dfrbp_1");
    let attributes: Vec<(&str, &str)> =
        dff.storage[0].attributes.iter().map(|(name, value)| (name.as_str(), value.as_str())).collect();
    assert_eq!(attributes, [("clear", "!RESET_B"), ("clocked_on", "CLK"), ("next_state", "D")]);
}

// ===========================================================================
// Timing groups, templates and thresholds
// ===========================================================================

// A small timing library, values made up. `{header}` and `{arcs}` are
// replaced by the cases below; the default arcs exercise every table form.
const TIMING: &str = r#"library (timing_case) {
  time_unit : "1ns";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 45;
  output_threshold_pct_fall : 55;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 80;
{header}
  lu_table_template ("del_2_3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (con_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.05, 0.5");
  }
  power_lut_template (pow_2) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.1");
  }
  cell (buf) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
      max_transition : 1.5;
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (con_2) {
          values ("0.031, 0.032");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.2;
{arcs}
    }
  }
}
"#;

const ARCS: &str = r#"      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise ("del_2_3") {
          values ("0.11, 0.12, 0.13", \
                  "0.21, 0.22, 0.23");
        }
        cell_fall (del_2_3) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02, \
                    0.2");
          values ("1e-1, +0.5, 7", "-0.0, 12.5E-2, .25");
        }
        rise_transition (scalar) {
          values ("0.0");
        }
        fall_transition ("del_2_3") {
          index_1 ("0.5, 1, 2");
          index_2 ("0.4");
          values ("0.41", "0.42", "0.43");
        }
        sdf_edges : both_edges;
        output_current_rise () {
          vector (ccs) {
            reference_time : 0.1;
          }
        }
      }
      timing () {
        related_pin : "A CLK";
        timing_type : three_state_disable;
        when : "!CLK";
        sdf_cond : "CLK == 1'b0";
        cell_rise (con_2) {
          values ("0.5, 0.6");
        }
      }"#;

fn timing_text(header: &str, arcs: &str) -> String {
    TIMING.replace("{header}", header).replace("{arcs}", arcs)
}

fn timing_case(header: &str, arcs: &str) -> Result<Library, LibertyError> {
    read::parse(&timing_text(header, arcs))
}

// line in the timing case of the first line holding `text`
fn timing_line(header: &str, arcs: &str, text: &str) -> usize {
    let whole = timing_text(header, arcs);
    whole
        .lines()
        .position(|line| line.contains(text))
        .map(|at| at + 1)
        .unwrap_or_else(|| panic!("'{text}' not in the case"))
}

const DERATE: &str = "  slew_derate_from_library : 0.5;";

#[test]
fn timing_thresholds_and_templates() {
    let library = timing_case(DERATE, ARCS).unwrap_or_else(|error| panic!("{error}"));
    let t = &library.thresholds;
    assert_eq!(
        (t.input_rise_pct, t.input_fall_pct, t.output_rise_pct, t.output_fall_pct),
        (Some(50.0), Some(50.0), Some(45.0), Some(55.0))
    );
    assert_eq!((t.slew_lower_rise_pct, t.slew_lower_fall_pct), (Some(10.0), Some(20.0)));
    assert_eq!((t.slew_upper_rise_pct, t.slew_upper_fall_pct, t.slew_derate), (Some(90.0), Some(80.0), Some(0.5)));
    assert!(t.missing().is_empty(), "missing {:?}", t.missing());

    let kinds: Vec<(&str, &str)> = library.templates.iter().map(|t| (t.kind.as_str(), t.name.as_str())).collect();
    assert_eq!(
        kinds,
        [("lu_table_template", "del_2_3"), ("lu_table_template", "con_2"), ("power_lut_template", "pow_2")]
    );
    let del = library.template("lu_table_template", "del_2_3").expect("del_2_3");
    assert_eq!(del.variables, ["input_net_transition", "total_output_net_capacitance"]);
    assert_eq!(
        (del.index_1.as_slice(), del.index_2.as_slice(), del.index_3.as_slice()),
        (&[0.01, 0.1][..], &[0.001, 0.01, 0.1][..], &[][..])
    );
    let con = library.template("lu_table_template", "con_2").expect("con_2");
    assert_eq!((con.variables.clone(), con.index_2.is_empty()), (vec!["constrained_pin_transition".to_string()], true));
    assert!(library.template("lu_table_template", "pow_2").is_none(), "pow_2 is a power template");
    assert_eq!(library.warnings, 1, "warnings: output_current_rise only");
}

#[test]
fn timing_tables_in_every_form() {
    let library = timing_case(DERATE, ARCS).unwrap_or_else(|error| panic!("{error}"));
    let cell = library.cell("buf").unwrap();
    let a = cell.pins.iter().find(|pin| pin.name == "A").unwrap();
    let y = cell.pins.iter().find(|pin| pin.name == "Y").unwrap();
    assert_eq!((a.max_transition, a.max_capacitance), (Some(1.5), None));
    assert_eq!((y.max_transition, y.max_capacitance), (None, Some(0.2)));
    assert_eq!(y.timings.len(), 2);

    let arc = &y.timings[0];
    assert_eq!(
        (arc.related_pin.as_str(), arc.timing_type.as_str(), arc.timing_sense.as_deref()),
        ("A", "combinational", Some("positive_unate"))
    );
    assert_eq!((arc.when.as_deref(), arc.sdf_cond.as_deref()), (None, None));
    assert_eq!(arc.line, timing_line(DERATE, ARCS, "related_pin : \"A\";") - 1, "line of the timing group");
    let kinds: Vec<(&str, &str)> = arc.tables.iter().map(|t| (t.kind.as_str(), t.template.as_str())).collect();
    assert_eq!(
        kinds,
        [
            ("cell_rise", "del_2_3"),
            ("cell_fall", "del_2_3"),
            ("rise_transition", "scalar"),
            ("fall_transition", "del_2_3")
        ]
    );

    // no index of its own: the template's, rows over index_1
    let rise = &arc.tables[0];
    assert_eq!((rise.index_1.as_slice(), rise.index_2.as_slice()), (&[0.01, 0.1][..], &[0.001, 0.01, 0.1][..]));
    assert_eq!(rise.values, [vec![0.11, 0.12, 0.13], vec![0.21, 0.22, 0.23]]);
    // own indices, a continuation inside a string, numbers in every spelling
    let fall = &arc.tables[1];
    assert_eq!((fall.index_1.as_slice(), fall.index_2.as_slice()), (&[0.02, 0.2][..], &[0.002, 0.02, 0.2][..]));
    assert_eq!(fall.values, [vec![0.1, 0.5, 7.0], vec![-0.0, 0.125, 0.25]]);
    assert!(fall.values[1][0].is_sign_negative(), "-0.0 keeps its sign");
    // scalar: one row of one value, no index
    let scalar = &arc.tables[2];
    assert_eq!(
        (scalar.index_1.is_empty(), scalar.index_2.is_empty(), scalar.values.clone()),
        (true, true, vec![vec![0.0]])
    );
    // a 3 by 1 table against a 2 by 3 template
    let tall = &arc.tables[3];
    assert_eq!((tall.index_1.as_slice(), tall.index_2.as_slice()), (&[0.5, 1.0, 2.0][..], &[0.4][..]));
    assert_eq!(tall.values, [vec![0.41], vec![0.42], vec![0.43]]);

    // several related pins kept whole, a one-dimensional table is one row
    let arc = &y.timings[1];
    assert_eq!(
        (arc.related_pin.as_str(), arc.timing_type.as_str(), arc.timing_sense.as_deref()),
        ("A CLK", "three_state_disable", None)
    );
    assert_eq!((arc.when.as_deref(), arc.sdf_cond.as_deref()), (Some("!CLK"), Some("CLK == 1'b0")));
    assert_eq!(
        (arc.tables[0].index_1.as_slice(), arc.tables[0].values.clone()),
        (&[0.05, 0.5][..], vec![vec![0.5, 0.6]])
    );

    // constraint arcs sit on the constrained input
    let listed: Vec<(&str, &str, &str)> = cell
        .timings()
        .into_iter()
        .map(|(pin, t)| (pin.name.as_str(), t.related_pin.as_str(), t.timing_type.as_str()))
        .collect();
    assert_eq!(
        listed,
        [("A", "CLK", "setup_rising"), ("Y", "A", "combinational"), ("Y", "A CLK", "three_state_disable")]
    );
    let setup = &a.timings[0].tables[0];
    assert_eq!(
        (setup.kind.as_str(), setup.index_1.as_slice(), setup.values.clone()),
        ("rise_constraint", &[0.05, 0.5][..], vec![vec![0.031, 0.032]])
    );
    assert!(cell.pins.iter().find(|pin| pin.name == "CLK").unwrap().timings.is_empty());
}

#[test]
fn timing_header_without_derate_names_it() {
    let library = timing_case("", ARCS).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(library.thresholds.slew_derate, None, "no default is taken");
    assert_eq!(library.thresholds.missing(), ["slew_derate_from_library"]);
    assert_eq!(library.cell("buf").unwrap().timings().len(), 3, "the tables are read all the same");
    let bare = TIMING
        .replace("  output_threshold_pct_fall : 55;\n", "")
        .replace("  slew_lower_threshold_pct_rise : 10;\n", "");
    let bare = read::parse(&bare.replace("{header}", DERATE).replace("{arcs}", "")).unwrap();
    assert_eq!(bare.thresholds.missing(), ["output_threshold_pct_fall", "slew_lower_threshold_pct_rise"]);
}

#[test]
fn timing_values_count_must_match() {
    // edit, table as the message names it, rows found, text on the line of its values
    let faults = [
        ("\"0.21, 0.22, 0.23\");", "\"0.21, 0.22\");", "cell_rise (del_2_3)", "2 rows of [3, 2]", "values (\"0.11"),
        (
            "          values (\"0.11, 0.12, 0.13\", \\\n                  \"0.21, 0.22, 0.23\");",
            "          values (\"0.11, 0.12, 0.13\");",
            "cell_rise (del_2_3)",
            "1 row of 3",
            "values (\"0.11",
        ),
        ("values (\"0.0\");", "values (\"0.0, 0.1\");", "rise_transition (scalar)", "1 row of 2", "values (\"0.0, 0.1"),
        (
            "values (\"0.41\", \"0.42\", \"0.43\");",
            "values (\"0.41, 0.42, 0.43\");",
            "fall_transition (del_2_3)",
            "1 row of 3",
            "values (\"0.41",
        ),
        ("values (\"0.5, 0.6\");", "values (\"0.5\", \"0.6\");", "cell_rise (con_2)", "2 rows of 1", "values (\"0.5\""),
        ("values (\"0.5, 0.6\");", "values ();", "cell_rise (con_2)", "no rows", "values ();"),
    ];
    for (from, to, table, found, marker) in faults {
        assert_eq!(ARCS.matches(from).count(), 1, "'{from}'");
        let arcs = ARCS.replacen(from, to, 1);
        let error = fails(timing_case(DERATE, &arcs), table);
        let LibertyError::Value { line, attribute, value, .. } = &error else {
            panic!("{table}: found {error:?}, expected a value error")
        };
        assert_eq!((attribute.as_str(), value.as_str()), ("values", found), "{table}");
        assert_eq!(*line, timing_line(DERATE, &arcs, marker), "{table}: line of the values");
        let text = error.to_string();
        for part in ["cell buf", "pin Y", "related_pin \"A", table] {
            assert!(text.contains(part), "message '{text}' does not name {part}");
        }
    }
}

#[test]
fn timing_table_without_template_fails() {
    let arcs = ARCS.replacen("cell_rise (\"del_2_3\")", "cell_rise (\"del_9_9\")", 1);
    let error = fails(timing_case(DERATE, &arcs), "undefined template");
    assert!(matches!(error, LibertyError::Missing { .. }), "found {error:?}, expected a missing error");
    assert_eq!(error.line(), Some(timing_line(DERATE, &arcs, "del_9_9")));
    assert!(error.to_string().contains("del_9_9"), "message '{error}' does not name the template");

    // with indices of its own the template is not needed
    let arcs = ARCS.replacen("cell_fall (del_2_3)", "cell_fall (del_9_9)", 1);
    let library = timing_case(DERATE, &arcs).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(library.cell("buf").unwrap().pins[2].timings[0].tables[1].template, "del_9_9");
}

#[test]
fn timing_garbled_number_fails() {
    for (from, to, bad) in [
        ("0.21, 0.22, 0.23", "0.21, 0.2x2, 0.23", "0.2x2"),
        ("0.21, 0.22, 0.23", "0.21, 0.22 0.23, 0.24", "0.22 0.23"),
        ("0.21, 0.22, 0.23", "0.21, , 0.23", ""),
        ("0.21, 0.22, 0.23", "0.21, 0.22, inf", "inf"),
        ("0.21, 0.22, 0.23", "0.21, 0.22, 1e999", "1e999"),
        ("index_1 (\"0.02, 0.2\")", "index_1 (\"0.02, 0.2.1\")", "0.2.1"),
    ] {
        let arcs = ARCS.replacen(from, to, 1);
        let error = fails(timing_case(DERATE, &arcs), to);
        let LibertyError::Value { line, value, .. } = &error else {
            panic!("{to}: found {error:?}, expected a value error")
        };
        assert_eq!(value, bad, "{to}");
        let first = if to.starts_with("index") { "index_1 (\"0.02" } else { "values (\"0.11" };
        assert_eq!(*line, timing_line(DERATE, &arcs, first), "{to}: line");
        assert!(error.to_string().contains("pin Y"), "{to}: {error}");
    }
    let text = timing_text(DERATE, ARCS).replacen("index_1 (\"0.01, 0.1\");", "index_1 (\"0.01, O.1\");", 1);
    let error = fails(read::parse(&text), "template index");
    assert!(matches!(&error, LibertyError::Value { value, .. } if value == "O.1"), "found {error:?}");
    assert!(error.to_string().contains("lu_table_template del_2_3"), "found {error}");
    let error = fails(timing_case(DERATE.replace("0.5", "half").as_str(), ARCS), "derate");
    assert!(matches!(error, LibertyError::Value { .. }), "found {error:?}");
}

#[test]
fn timing_faults_fail() {
    let faults = [
        ("        related_pin : \"A\";\n", "", "timing without related_pin"),
        ("        rise_transition (scalar) {", "        cell_rise (scalar) {", "second cell_rise"),
        (
            "          index_2 (\"0.4\");",
            "          index_2 (\"0.4\");\n          index_2 (\"0.4\");",
            "second index_2",
        ),
        (
            "        rise_transition (scalar) {\n          values (\"0.0\");",
            "        rise_transition (scalar) {",
            "table without values",
        ),
        ("        rise_transition (scalar) {", "        rise_transition () {", "table without template"),
    ];
    for (from, to, what) in faults {
        assert_eq!(ARCS.matches(from).count(), 1, "{what}");
        let error = fails(timing_case(DERATE, &ARCS.replacen(from, to, 1)), what);
        assert!(
            matches!(error, LibertyError::Value { .. } | LibertyError::Missing { .. } | LibertyError::Duplicate { .. }),
            "{what}: found {error:?}"
        );
    }
    let second = TIMING
        .replace("  lu_table_template (con_2)", "  lu_table_template (del_2_3) {\n  }\n  lu_table_template (con_2)");
    let error = fails(read::parse(&second.replace("{header}", DERATE).replace("{arcs}", ARCS)), "second template");
    assert!(matches!(error, LibertyError::Duplicate { .. }), "found {error:?}");
}

#[test]
fn timing_skips_count_warnings() {
    // ocv and current groups count, sdf_edges and a defined attribute do not
    let extra = "        sim_opt : \"fast\";\n        ocv_sigma_cell_rise (del_2_3) {\n          values (\"1\");\n        }";
    let edges = "        sdf_edges : both_edges;";
    let arcs = ARCS.replacen(edges, &format!("{edges}\n{extra}"), 1);
    let library = timing_case(&format!("{DERATE}\n  define (sim_opt, timing, string);"), &arcs).unwrap();
    assert_eq!(library.warnings, 2, "output_current_rise and ocv_sigma_cell_rise");
    let library = timing_case(DERATE, &arcs).unwrap();
    assert_eq!(library.warnings, 3, "and sim_opt without define");

    // a table over three indices is left out with a warning
    let cube =
        ARCS.replacen("          index_2 (\"0.4\");", "          index_2 (\"0.4\");\n          index_3 (\"1, 2\");", 1);
    let library = timing_case(DERATE, &cube).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(library.warnings, 2, "output_current_rise and the cube");
    let kinds: Vec<&str> =
        library.cell("buf").unwrap().pins[2].timings[0].tables.iter().map(|t| t.kind.as_str()).collect();
    assert_eq!(kinds, ["cell_rise", "cell_fall", "rise_transition"]);
}

// ---- kit files ----

fn increasing(index: &[f64]) -> bool {
    index.windows(2).all(|pair| pair[0] < pair[1])
}

#[test]
fn sg13g2_timing() {
    let library = read::read(&kit_file("ihp-sg13g2", "sg13g2_stdcell_typ_1p20V_25C.lib")).unwrap();
    let t = &library.thresholds;
    let read = [
        t.input_rise_pct,
        t.input_fall_pct,
        t.output_rise_pct,
        t.output_fall_pct,
        t.slew_lower_rise_pct,
        t.slew_lower_fall_pct,
        t.slew_upper_rise_pct,
        t.slew_upper_fall_pct,
        t.slew_derate,
    ];
    let expected = [50.0, 50.0, 50.0, 50.0, 20.0, 20.0, 80.0, 80.0, 1.0].map(Some);
    assert_eq!(read, expected, "thresholds");
    assert!(t.missing().is_empty());

    // bare template name
    let delay = library.template("lu_table_template", "TIMING_DELAY_7x7ds1").expect("TIMING_DELAY_7x7ds1");
    assert_eq!(delay.variables, ["input_net_transition", "total_output_net_capacitance"]);
    assert_eq!((delay.index_1.len(), delay.index_2.len(), delay.index_3.len()), (7, 7, 0));
    assert_eq!((delay.index_1[0], delay.index_1[6], delay.index_2[0], delay.index_2[6]), (0.0186, 2.5074, 0.001, 0.3));
    assert!(increasing(&delay.index_1) && increasing(&delay.index_2), "indices increase");
    assert!(library.template("power_lut_template", "POWER_7x7ds1").is_some(), "power template kept");

    let inv = library.cell("sg13g2_inv_1").unwrap();
    let y = inv.pins.iter().find(|pin| pin.name == "Y").unwrap();
    let a = inv.pins.iter().find(|pin| pin.name == "A").unwrap();
    assert_eq!((y.max_capacitance, a.max_transition), (Some(0.3), Some(2.5074)));
    assert_eq!(y.timings.len(), 1, "inv_1 Y timing groups");
    let arc = &y.timings[0];
    assert_eq!(
        (arc.related_pin.as_str(), arc.timing_sense.as_deref(), arc.timing_type.as_str()),
        ("A", Some("negative_unate"), "combinational")
    );
    let mut kinds: Vec<&str> = arc.tables.iter().map(|table| table.kind.as_str()).collect();
    kinds.sort();
    assert_eq!(kinds, ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]);
    for table in &arc.tables {
        assert_eq!(
            (table.template.as_str(), &table.index_1, &table.index_2),
            ("TIMING_DELAY_7x7ds1", &delay.index_1, &delay.index_2),
            "{}",
            table.kind
        );
        assert_eq!(table.values.len(), 7, "{} rows", table.kind);
        assert!(
            table.values.iter().all(|row| row.len() == 7 && row.iter().all(|&v| v > 0.0)),
            "{} is 7 by 7 and positive",
            table.kind
        );
        // delay and slew grow with the load along every row
        assert!(table.values.iter().all(|row| increasing(row)), "{} grows with load", table.kind);
    }

    // conditional arcs of the mux select, each `when` with its sdf_cond
    let mux = library.cell("sg13g2_mux4_1").unwrap();
    let s0: Vec<&read::Timing> =
        mux.timings().into_iter().filter(|(_, t)| t.related_pin == "S0").map(|(_, t)| t).collect();
    assert!(s0.len() >= 3, "S0 arcs: {}", s0.len());
    assert!(s0.iter().all(|t| t.when.is_some() == t.sdf_cond.is_some()), "when and sdf_cond come together");
    let conditional = s0.iter().filter(|t| t.when.is_some()).count();
    assert!(conditional >= 2 && conditional < s0.len(), "S0 has {conditional} conditional arcs of {}", s0.len());
    let arc = s0.iter().find(|t| t.when.as_deref() == Some("(!A0 * A1 * !S1)")).expect("S0 arc when (!A0 * A1 * !S1)");
    assert_eq!(arc.sdf_cond.as_deref(), Some("A0 == 1'b0 && A1 == 1'b1 && S1 == 1'b0"));
    assert_eq!(arc.timing_sense.as_deref(), Some("positive_unate"));
    assert_eq!(arc.tables.len(), 4);

    // latch constraints sit on D and GATE
    let latch = library.cell("sg13g2_dlhq_1").unwrap();
    let constraints: Vec<(&str, &str, &str)> = latch
        .timings()
        .into_iter()
        .filter(|(pin, _)| pin.direction == "input")
        .map(|(pin, t)| (pin.name.as_str(), t.related_pin.as_str(), t.timing_type.as_str()))
        .collect();
    assert_eq!(
        constraints,
        [("D", "GATE", "hold_falling"), ("D", "GATE", "setup_falling"), ("GATE", "GATE", "min_pulse_width")]
    );
    for (pin, arc) in latch.timings().into_iter().filter(|(pin, _)| pin.direction == "input") {
        for table in &arc.tables {
            let (rows, columns) = (table.values.len(), table.values[0].len());
            if arc.timing_type == "min_pulse_width" {
                assert_eq!(
                    (table.template.as_str(), table.index_1.len(), table.index_2.len(), rows, columns),
                    ("mpw_CONSTRAINT_4x4", 4, 0, 1, 4),
                    "{} {}",
                    pin.name,
                    table.kind
                );
            } else {
                assert_eq!(
                    (table.template.as_str(), rows, columns),
                    ("CONSTRAINT_4x4", 4, 4),
                    "{} {} {}",
                    pin.name,
                    arc.timing_type,
                    table.kind
                );
            }
        }
    }
    assert_eq!(library.warnings, 0, "warnings");
}

#[test]
fn sky130_timing() {
    let library = read::read(&kit_file("sky130A", "sky130_fd_sc_hd__tt_025C_1v80.lib")).unwrap();
    let t = &library.thresholds;
    assert_eq!(
        (t.input_rise_pct, t.input_fall_pct, t.output_rise_pct, t.output_fall_pct),
        (Some(50.0), Some(50.0), Some(50.0), Some(50.0))
    );
    assert_eq!(
        (t.slew_lower_rise_pct, t.slew_lower_fall_pct, t.slew_upper_rise_pct, t.slew_upper_fall_pct),
        (Some(20.0), Some(20.0), Some(80.0), Some(80.0))
    );
    assert_eq!(t.slew_derate, Some(1.0));

    // quoted template name, placeholder indices
    let delay = library.template("lu_table_template", "del_1_7_7").expect("del_1_7_7");
    assert_eq!(delay.variables, ["input_net_transition", "total_output_net_capacitance"]);
    assert_eq!((delay.index_1.len(), delay.index_2.len()), (7, 7));
    assert!(increasing(&delay.index_1) && increasing(&delay.index_2));

    let ebuf = library.cell("sky130_fd_sc_hd__ebufn_2").unwrap();
    let z = ebuf.pins.iter().find(|pin| pin.name == "Z").unwrap();
    assert!(z.max_capacitance.is_some_and(|cap| cap > 0.0) && z.max_transition.is_some(), "Z limits");
    let disable = z.timings.iter().find(|t| t.timing_type == "three_state_disable").expect("three_state_disable arc");
    assert_eq!(disable.related_pin, "TE_B");
    let rise = disable.tables.iter().find(|table| table.kind == "rise_transition").unwrap();
    assert_eq!(
        (rise.template.as_str(), rise.index_1.len(), rise.index_2.len(), rise.values.len(), rise.values[0].len()),
        ("scalar", 0, 0, 1, 1)
    );
    let cell_rise = disable.tables.iter().find(|table| table.kind == "cell_rise").unwrap();
    assert_eq!((cell_rise.template.as_str(), cell_rise.values.len(), cell_rise.values[0].len()), ("del_1_7_7", 7, 7));
    let types: Vec<&str> = z.timings.iter().map(|t| t.timing_type.as_str()).collect();
    assert_eq!(types, ["combinational", "three_state_enable", "three_state_disable"]);

    // the mux select drives both ways
    let mux = library.cell("sky130_fd_sc_hd__mux4_1").unwrap();
    let senses: Vec<&str> = mux
        .timings()
        .into_iter()
        .filter(|(_, t)| t.related_pin == "S0")
        .filter_map(|(_, t)| t.timing_sense.as_deref())
        .collect();
    assert_eq!(senses, ["positive_unate", "negative_unate"]);

    let timings: usize = library.cells.iter().map(|cell| cell.timings().len()).sum();
    assert!(timings > 1000, "{timings} timing groups");
    assert_eq!(library.warnings, 0, "warnings");
}
