// ---------------------------------------------------------------------------
// inline_section.rs : written-out model section against the .lib form
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use foldleak::kit::kit::Kit;
use foldleak::kit::models::section_lines;
use foldleak::liberty::read::read;
use foldleak::spice::trouble;

fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

struct Scratch(PathBuf);

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.0);
    }
}

// ---- deck ----

/// A deck of every cell of the kit, one instance each with its own sources and every
/// input high, held apart from its models block so that only that block can differ.
struct Deck {
    title: String,
    rest: String,
    sources: Vec<String>,
}

impl Deck {
    fn text(&self, models: &str) -> String {
        format!("{}\n\n* ---- models ----\n{models}\n{}", self.title, self.rest)
    }
}

fn deck(kit: &Kit, corner: &str) -> Deck {
    let corner = kit.corner(corner).unwrap();
    let library = read(&kit.liberty).unwrap_or_else(|e| panic!("{}: {e}", kit.liberty.display()));

    let mut netlists = Vec::new();
    let mut cells = String::new();
    let mut sources = Vec::new();
    for (index, short) in kit.cells.iter().enumerate() {
        let cell = kit.full_name(short);
        let netlist = kit.netlist_for(&cell);
        if !netlists.contains(&netlist) {
            netlists.push(netlist);
        }
        let subckt = kit.subckt(&cell).unwrap();
        let inputs = library.cell(&cell).unwrap().input_pins();

        let mut nodes = Vec::new();
        writeln!(cells, "* {cell}").unwrap();
        for port in &subckt.ports {
            let node = format!("c{index}_{}", port.to_ascii_lowercase());
            let supply = kit.supplies.iter().find(|s| s.pin.eq_ignore_ascii_case(port));
            let volts = match supply {
                Some(supply) => Some(kit.level(supply, corner).unwrap()),
                None => inputs.iter().any(|pin| pin.eq_ignore_ascii_case(port)).then_some(corner.vdd),
            };
            if let Some(volts) = volts {
                let name = format!("v{index}_{}", port.to_ascii_lowercase());
                writeln!(cells, "{name:<10} {node:<10} 0  dc {volts}").unwrap();
                sources.push(name);
            }
            nodes.push(node);
        }
        writeln!(cells, "x{index} {} {cell}\n", nodes.join(" ")).unwrap();
    }

    let mut text = String::new();
    for netlist in &netlists {
        writeln!(text, ".include {}", netlist.display()).unwrap();
    }
    writeln!(text, "\n* ---- corner ----\n.temp {}\n.options {}\n", corner.temp, kit.options).unwrap();
    writeln!(text, "* ---- cells ----\n{cells}* ---- solve ----\n.control\nset numdgt=15\nop").unwrap();
    for name in &sources {
        writeln!(text, "print {name}#branch").unwrap();
    }
    text.push_str(".endc\n\n.end\n");
    Deck { title: format!("foldleak inline check {} {}", kit.name, corner.name), rest: text, sources }
}

// ---- batch run ----

/// Runs the deck with `ngspice -b` in its own folder and returns every printed source current.
fn solve(kit: &Kit, folder: &Path, deck: &str, sources: &[String]) -> (BTreeMap<String, f64>, f64) {
    fs::create_dir_all(folder).unwrap();
    fs::write(folder.join("deck.sp"), deck).unwrap();
    fs::write(folder.join(".spiceinit"), kit.spiceinit_text().unwrap()).unwrap();

    let start = Instant::now();
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .env("HOME", folder)
        .envs(&kit.env)
        .output()
        .unwrap_or_else(|e| panic!("cannot start ngspice: {e}"));
    let seconds = start.elapsed().as_secs_f64();
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    let log = format!("{stdout}{stderr}");

    let marked = stdout.lines().map(|line| ("stdout", line)).chain(stderr.lines().map(|line| ("stderr", line)));
    for (stream, line) in marked {
        if let Some(reason) = trouble(&format!("{stream} {line}")) {
            panic!("{reason} on {stream}: '{}' in {}\n{log}", line.trim(), folder.display());
        }
    }
    assert!(output.status.success(), "ngspice -b ended with {} in {}\n{log}", output.status, folder.display());

    let mut currents = BTreeMap::new();
    for line in stdout.lines() {
        let Some((name, value)) = line.trim().split_once("#branch") else { continue };
        let value: f64 = value
            .trim_start()
            .strip_prefix('=')
            .and_then(|word| word.trim().parse().ok())
            .filter(|v: &f64| v.is_finite())
            .unwrap_or_else(|| panic!("unparsed line '{line}' in {}", folder.display()));
        assert!(currents.insert(name.to_ascii_lowercase(), value).is_none(), "{name}#branch printed twice");
    }
    let names: Vec<&String> = currents.keys().collect();
    let mut expected: Vec<&String> = sources.iter().collect();
    expected.sort();
    assert_eq!(names, expected, "printed currents differ from the deck's sources in {}", folder.display());
    (currents, seconds)
}

// ---- check ----

fn same_currents(kit_name: &str, corner: &str) {
    let kit = Kit::load(&repo(), kit_name).unwrap();
    let section = kit.section(kit.corner(corner).unwrap()).unwrap().to_string();
    let scratch = Scratch(std::env::temp_dir().join(format!("foldleak-inline-{kit_name}-{corner}-{}", std::process::id())));
    let _ = fs::remove_dir_all(&scratch.0);

    let library_form = format!(".lib {} {section}", kit.models.display());
    let inlined_form = section_lines(&kit.models, &section).unwrap().join("\n");
    assert!(!inlined_form.contains(&kit.models.display().to_string()), "the written-out form reads the library:\n{inlined_form}");
    let deck = deck(&kit, corner);
    let (library, library_s) = solve(&kit, &scratch.0.join("lib"), &deck.text(&library_form), &deck.sources);
    let (inlined, inlined_s) = solve(&kit, &scratch.0.join("inline"), &deck.text(&inlined_form), &deck.sources);

    let mut largest = 0.0_f64;
    let mut differing = Vec::new();
    for (name, a) in &library {
        let b = inlined[name];
        let relative = if a == &b { 0.0 } else { (a - b).abs() / a.abs().max(b.abs()) };
        largest = largest.max(relative);
        if a != &b {
            differing.push(format!("{name}: .lib {a:e} A, written out {b:e} A"));
        }
    }
    eprintln!(
        "{kit_name} {corner} section {section}: {} currents, largest relative difference {largest:e}, \
         ngspice -b {library_s:.2} s with .lib, {inlined_s:.2} s written out",
        library.len()
    );
    assert!(differing.is_empty(), "{} of {} currents differ:\n{}", differing.len(), library.len(), differing.join("\n"));
}

#[test]
fn sky130_section_written_out_gives_the_same_currents() {
    same_currents("sky130_fd_sc_hd", "tt_n40C_1v80");
}

#[test]
fn sg13g2_section_written_out_gives_the_same_currents() {
    same_currents("sg13g2_stdcell", "typ_1p20V_125C");
}
