// ---------------------------------------------------------------------------
// main.rs : foldleak command line
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use foldleak::error::{io, Error, Result};
use foldleak::kit::Kit;
use foldleak::liberty::{read, write};
use foldleak::results::Results;
use foldleak::{characterise, oracle};

const USAGE: &str = "\
usage: foldleak COMMAND [--root DIR] OPTIONS

  characterise --kit KIT --corner CORNER --cell CELL
  header       --kit KIT --corner CORNER
  oracle       --kit KIT --corner CORNER [--cells A,B] [--lib FILE]
";

struct Args {
    command: String,
    options: BTreeMap<String, String>,
}

fn parse_args() -> Result<Args> {
    let mut words = std::env::args().skip(1);
    let command = words.next().ok_or_else(|| Error::Usage(USAGE.into()))?;
    let mut options = BTreeMap::new();
    while let Some(word) = words.next() {
        let name = word
            .strip_prefix("--")
            .ok_or_else(|| Error::Usage(format!("unexpected argument '{word}'\n{USAGE}")))?;
        let value = words.next().ok_or_else(|| Error::Usage(format!("--{name} needs a value")))?;
        options.insert(name.to_string(), value);
    }
    Ok(Args { command, options })
}

impl Args {
    fn get(&self, name: &str) -> Result<&str> {
        self.options
            .get(name)
            .map(String::as_str)
            .ok_or_else(|| Error::Usage(format!("{} needs --{name}\n{USAGE}", self.command)))
    }

    /// Absolute, because the worker changes into its run folder.
    fn root(&self) -> Result<PathBuf> {
        let root = self.options.get("root").map(String::as_str).unwrap_or(".");
        fs::canonicalize(root).map_err(io(root))
    }

    fn check_known(&self, known: &[&str]) -> Result<()> {
        for name in self.options.keys() {
            if name != "root" && !known.contains(&name.as_str()) {
                return Err(Error::Usage(format!("{} takes no --{name}\n{USAGE}", self.command)));
            }
        }
        Ok(())
    }
}

// ---- header ----

/// Writes build/lib/KIT/CORNER/header.lib from the kit and the cells' results.
fn header(root: &Path, kit_name: &str, corner_name: &str) -> Result<()> {
    let kit = Kit::load(root, kit_name)?;
    let corner = kit.corner(corner_name)?;
    let library = read::read(&kit.liberty).map_err(|e| Error::Kit(format!("{}: {e}", kit.liberty.display())))?;
    let units = write::Units::from_library(&library.units)?;

    // one ngspice version across the cells
    let mut versions = Vec::new();
    for cell in &kit.cells {
        let path = root.join("build/run").join(&kit.name).join(&corner.name).join(cell).join("results.json");
        let text = fs::read_to_string(&path).map_err(io(&path))?;
        let results: Results = serde_json::from_str(&text)
            .map_err(|e| Error::Check(format!("{}: {e}", path.display())))?;
        if !versions.contains(&results.ngspice) {
            versions.push(results.ngspice);
        }
    }
    if versions.len() != 1 {
        return Err(Error::Check(format!("cells of {kit_name} {corner_name} ran on ngspice {versions:?}")));
    }

    // the release name alone, because the full text runs over several lines
    let release = versions[0]
        .split_whitespace()
        .find(|word| word.starts_with("ngspice-"))
        .ok_or_else(|| Error::Check(format!("no ngspice release in '{}'", versions[0])))?;
    let text = write::header(&kit, corner, &units, release)?;
    let dir = root.join("build/lib").join(&kit.name).join(&corner.name);
    fs::create_dir_all(&dir).map_err(io(&dir))?;
    foldleak::cache::write_atomic(&dir.join("header.lib"), &text)?;
    foldleak::cache::write_atomic(&dir.join("footer.lib"), write::footer())
}

fn run() -> Result<()> {
    let args = parse_args()?;
    let root = args.root()?;
    match args.command.as_str() {
        "characterise" => {
            args.check_known(&["kit", "corner", "cell"])?;
            let results = characterise::run(&root, args.get("kit")?, args.get("corner")?, args.get("cell")?)?;
            let low = results.states.iter().map(|s| s.power_w).fold(f64::INFINITY, f64::min);
            let high = results.states.iter().map(|s| s.power_w).fold(0.0, f64::max);
            println!(
                "{} {} {}: {} states, {:.4e} to {:.4e} W",
                results.kit,
                results.corner,
                results.cell,
                results.states.len(),
                low,
                high
            );
            Ok(())
        }
        "header" => {
            args.check_known(&["kit", "corner"])?;
            header(&root, args.get("kit")?, args.get("corner")?)
        }
        "oracle" => {
            args.check_known(&["kit", "corner", "cells", "lib"])?;
            let cells: Vec<String> = match args.options.get("cells") {
                Some(list) => list.split(',').map(str::to_string).collect(),
                None => Vec::new(),
            };
            let lib = args.options.get("lib").map(PathBuf::from);
            let kit = args.get("kit")?;
            let corner = args.get("corner")?;
            let report = oracle::run(&root, kit, corner, &cells, lib.as_deref())?;
            let path = root.join("build/reports").join(format!("oracle_{kit}_{corner}.txt"));
            oracle::write_report(&report, &path)?;
            print!("{}", fs::read_to_string(&path).map_err(io(&path))?);
            if report.pass {
                Ok(())
            } else {
                Err(Error::Check(format!("oracle misses on {kit} {corner}, see {}", path.display())))
            }
        }
        "help" | "--help" | "-h" => {
            print!("{USAGE}");
            Ok(())
        }
        other => Err(Error::Usage(format!("unknown command '{other}'\n{USAGE}"))),
    }
}

fn main() -> ExitCode {
    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("foldleak: {error}");
            ExitCode::FAILURE
        }
    }
}
