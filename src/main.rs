// ---------------------------------------------------------------------------
// main.rs : foldleak command line
// ---------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use foldleak::error::{io, Error, Result};
use foldleak::kit::Kit;
use foldleak::liberty::{read, write};
use foldleak::results::Results;
use foldleak::{characterise, compare, oracle, stamp};

#[derive(Debug, Parser)]
#[command(name = "foldleak", version, about = "State-dependent leakage characteriser")]
struct Cli {
    /// Project root holding kits/ and spec/
    #[arg(long, global = true, default_value = ".")]
    root: PathBuf,

    #[command(subcommand)]
    command: Command,
}

#[derive(Debug, Subcommand)]
enum Command {
    /// Characterise one cell at one corner: results.json and the Liberty fragment
    Characterise {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
    },
    /// Write the library header and footer of one corner
    Header {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        corner: String,
    },
    /// Hold a written library to a batch op of the kit's netlists
    Oracle {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        corner: String,
        /// Cells to check, comma separated (default: the kit's cell list)
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// Library to check (default: the corner's written library); the report
        /// then takes the library's file name
        #[arg(long)]
        lib: Option<PathBuf>,
    },
    /// Judge every cell at the kit's reference corners against the kit's own tables
    Compare {
        #[arg(long)]
        kit: String,
    },
    /// Write build/stamp/KIT/CORNER.stamp when the corner's record or key has changed
    Stamp {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        corner: String,
    },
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
    let cli = Cli::parse();

    // absolute, because the worker changes into its run folder
    let root = fs::canonicalize(&cli.root).map_err(io(&cli.root))?;
    let build = root.join("build");
    match cli.command {
        Command::Characterise { kit, corner, cell } => {
            let results = characterise::run(&root, &kit, &corner, &cell)?;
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
        Command::Header { kit, corner } => header(&root, &kit, &corner),
        Command::Oracle { kit, corner, cells, lib } => {
            let report = oracle::run(&root, &build, &kit, &corner, &cells, lib.as_deref())?;
            let path = oracle::report_path(&build, &kit, &corner, lib.as_deref());
            oracle::write_report(&report, &path)?;
            print!("{}", fs::read_to_string(&path).map_err(io(&path))?);
            if report.pass {
                Ok(())
            } else {
                Err(Error::Check(format!("oracle misses on {kit} {corner}, see {}", path.display())))
            }
        }
        Command::Compare { kit } => {
            let comparison = compare::run(&root, &kit)?;
            let (_, report) = compare::write(&build, &comparison)?;
            print!("{}", compare::report_text(&comparison));
            if comparison.verdict.pass {
                Ok(())
            } else {
                Err(Error::Check(format!("kit {kit} misses the per-kit median bound, see {}", report.display())))
            }
        }
        Command::Stamp { kit, corner } => {
            let (path, written) = stamp::update(&root, &kit, &corner, &stamp::simulators()?)?;
            if written {
                println!("{} written", path.strip_prefix(&root).unwrap_or(&path).display());
            }
            Ok(())
        }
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
