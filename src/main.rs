// ---------------------------------------------------------------------------
// main.rs : foldleak command line
// ---------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use foldleak::check::{compare, design, oracle, power};
use foldleak::datasheet;
use foldleak::error::{io, Error, Result};
use foldleak::kit::kit::Kit;
use foldleak::worker::results::failure_path;
use foldleak::kit::{corners, netlist, stamp};
use foldleak::liberty::{assemble, write};
use foldleak::study::{fit, settle, study};
use foldleak::timing::library;
use foldleak::worker::characterise::{self, Method};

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
        /// Start networks on the cell's nets (taken on its own after a plain run steps)
        #[arg(long)]
        start_nets: bool,
        /// On a failure, leave its reason in the run folder and a fragment that holds
        /// only a comment, and exit 0, so that the verdict leaves the cell out
        #[arg(long)]
        record: bool,
    },
    /// Characterise the timing arcs of one written cell at one corner: timing.json
    Time {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
    },
    /// Write the make list of the timing workers of one kit (build/lib/KIT/timing_SCOPE.mk)
    TimingPlan {
        #[arg(long)]
        kit: String,
        /// all written cells, or the sample of kit.toml's [timing]
        #[arg(long, default_value = "all")]
        scope: String,
    },
    /// Merge the timing of the timed cells into every written library of one kit
    TimingLib {
        #[arg(long)]
        kit: String,
        #[arg(long, default_value = "all")]
        scope: String,
    },
    /// Print one entry of a written timing table with its index values, in library units
    Lookup {
        #[arg(long)]
        lib: PathBuf,
        #[arg(long)]
        cell: String,
        #[arg(long)]
        pin: String,
        #[arg(long)]
        related: String,
        /// cell_rise, cell_fall, rise_transition or fall_transition
        #[arg(long)]
        table: String,
        /// row, from 0
        #[arg(long)]
        row: usize,
        /// column, from 0
        #[arg(long)]
        column: usize,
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
    /// Write every corner library that the comparison's verdict writes
    Assemble {
        #[arg(long)]
        kit: String,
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
    /// Hold the kit's own leakage tables against each other (build/reports/audit_KIT.txt)
    Audit {
        #[arg(long)]
        kit: String,
    },
    /// Settle time of a latch or flip-flop's stored states against the oracle's op
    Settle {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
        /// Hold after the last move of each sequence, in seconds
        #[arg(long, default_value_t = 1.0)]
        hold: f64,
    },
    /// Static power model fit of every cell and corner (build/reports/fit_KIT.md and .csv)
    Fit {
        #[arg(long)]
        kit: String,
    },
    /// Check CELLS and TEMPS and write the corners they add (build/corners/)
    Corners {
        #[arg(long = "kit", required = true)]
        kits: Vec<String>,
        /// Cells to characterise at every corner, space separated, or all (default:
        /// the cells of each kit.toml and its mapping candidates)
        #[arg(long, default_value = "", allow_hyphen_values = true)]
        cells: String,
        /// Temperatures in C at the typical process and nominal supply, space separated
        #[arg(long, default_value = "", allow_hyphen_values = true)]
        temps: String,
    },
    /// Draw one cell's leakage against temperature (build/datasheets/KIT/CELL.svg and .csv)
    Datasheet {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        cell: String,
        /// Hold the rebuilt sheet to its records on the plotted values, in place of drawing
        #[arg(long)]
        check: bool,
        /// With --check, also hold this committed sheet to the rebuilt one
        #[arg(long, requires = "check")]
        committed: Option<PathBuf>,
    },
    /// Map designs/leakdemo.v onto every written library of the kit with Yosys
    MapDesign {
        #[arg(long)]
        kit: String,
    },
    /// Hold each written library's state sum of the mapped design to a flattened op
    Design {
        #[arg(long)]
        kit: String,
        /// Check this library on the corner's mapped netlist instead, and print
        /// the report without writing it
        #[arg(long, requires = "corner")]
        lib: Option<PathBuf>,
        #[arg(long, requires = "lib")]
        corner: Option<String>,
    },
    /// Probability of every net of a mapped netlist from one set of input probabilities
    Probabilities {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        netlist: PathBuf,
        /// Table of probability sets (designs/leakdemo.probabilities)
        #[arg(long)]
        inputs: PathBuf,
        #[arg(long)]
        set: String,
        #[arg(long)]
        out: PathBuf,
    },
    /// Leakage of a mapped netlist from results.json; with --lib, held to OpenSTA within 1%
    Power {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        corner: String,
        #[arg(long)]
        netlist: PathBuf,
        #[arg(long)]
        probabilities: PathBuf,
        /// Library that OpenSTA reads
        #[arg(long)]
        lib: Option<PathBuf>,
        /// Folder of OpenSTA's report and log (default build/power/KIT/CORNER/adhoc)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// OpenSTA check of every written library of the kit at each probability set
    PowerCheck {
        #[arg(long)]
        kit: String,
    },
    /// Study of the sky130 cells on signoff's extracted netlists beside the plain ones
    StudyExtracted {
        /// ngspice runs at once
        #[arg(long, default_value_t = 1)]
        jobs: usize,
    },
}

// ---- worker ----

/// The same worker with `--start-nets`, in a process of its own, because a
/// process holds one ngspice session. The root goes absolute, since the first
/// worker changed into its run folder.
fn started_again(root: &Path, kit: &str, corner: &str, cell: &str, record: bool) -> Result<()> {
    let program = std::env::current_exe().map_err(|e| Error::Usage(format!("own program: {e}")))?;
    let status = std::process::Command::new(&program)
        .arg("characterise")
        .arg("--root")
        .arg(root)
        .args(["--kit", kit, "--corner", corner, "--cell", cell, "--start-nets"])
        .args(record.then_some("--record"))
        .status()
        .map_err(io(&program))?;
    if !status.success() {
        return Err(Error::Run { context: "characterise --start-nets".to_string(), message: format!("ended with {status}") });
    }
    Ok(())
}

/// One worker run. With `record`, a stale failure record is removed on success.
fn characterise_cell(root: &Path, kit: &str, corner: &str, cell: &str, start_nets: bool, record: bool) -> Result<()> {
    let method = if start_nets { Method::Started } else { Method::Plain };
    let results = match characterise::run_with(root, kit, corner, cell, method) {
        Err(Error::Solve { context, message }) if method == Method::Plain => {
            eprintln!("foldleak: {context}: {message}");
            eprintln!("foldleak: {context}: characterised again with start networks on its nets");
            return started_again(root, kit, corner, cell, record);
        }
        other => other?,
    };
    let stale = failure_path(root, kit, corner, cell);
    if record && stale.exists() {
        fs::remove_file(&stale).map_err(io(&stale))?;
    }
    let low = results.states.iter().map(|s| s.power_w).fold(f64::INFINITY, f64::min);
    let high = results.states.iter().map(|s| s.power_w).fold(0.0, f64::max);
    println!("{} {} {}: {} states, {:.4e} to {:.4e} W", results.kit, results.corner, results.cell, results.states.len(), low, high);
    Ok(())
}

fn chosen_list(root: &Path, kit: &str) -> bool {
    Kit::load(root, kit).is_ok_and(|loaded| loaded.chosen)
}

/// Leaves a failed worker's reason in its run folder, its results removed, and a
/// fragment that holds only a comment, which no library takes because the
/// verdict leaves the cell out.
fn record_failure(root: &Path, kit: &str, corner: &str, cell: &str, error: &Error) -> Result<()> {
    let reason = error.to_string().lines().next().unwrap_or("no reason given").trim().to_string();
    eprintln!("foldleak: {kit} {corner} {cell} not characterised: {reason}");
    let path = failure_path(root, kit, corner, cell);
    let folder = path.parent().expect("run folder");
    fs::create_dir_all(folder).map_err(io(folder))?;
    let results = folder.join("results.json");
    if results.exists() {
        fs::remove_file(&results).map_err(io(&results))?;
    }
    foldleak::worker::cache::write_atomic(&path, &format!("{reason}\n"))?;
    let fragment = root.join("build/lib").join(kit).join(corner).join(format!("{cell}.lib"));
    fs::create_dir_all(fragment.parent().expect("fragment folder")).map_err(io(&fragment))?;
    let comment = reason.replace("*/", "* /");
    foldleak::worker::cache::write_atomic(&fragment, &format!("  /* {cell} not characterised at {corner}: {comment} */\n"))
}

// ---- header ----

/// Writes build/lib/KIT/CORNER/header.lib for every cell of the kit, and the footer.
fn header(root: &Path, build: &Path, kit_name: &str, corner_name: &str) -> Result<()> {
    let kit = Kit::load(root, kit_name)?;
    let corner = kit.corner(corner_name)?;
    let characterised: Vec<String> =
        kit.cells_at(corner).iter().filter(|cell| !failure_path(root, &kit.name, &corner.name, cell).exists()).cloned().collect();
    let text = assemble::header_text(build, &kit, corner, &characterised)?;
    let dir = build.join("lib").join(&kit.name).join(&corner.name);
    fs::create_dir_all(&dir).map_err(io(&dir))?;
    foldleak::worker::cache::write_atomic(&dir.join("header.lib"), &text)?;
    foldleak::worker::cache::write_atomic(&dir.join("footer.lib"), write::footer())
}

fn run() -> Result<()> {
    let cli = Cli::parse();

    // absolute, because the worker changes into its run folder
    let root = fs::canonicalize(&cli.root).map_err(io(&cli.root))?;
    let build = root.join("build");
    match cli.command {
        Command::Characterise { kit, corner, cell, start_nets, record } => match characterise_cell(&root, &kit, &corner, &cell, start_nets, record) {
            // On the signed-off list only a solve that still fails after the started run
            // is recorded, and a kit, deck, file or read-back error fails the worker. A
            // list that CELLS chose records any error, because that run is never signed off.
            Err(error) if record && (matches!(error, Error::Solve { .. }) || chosen_list(&root, &kit)) => {
                record_failure(&root, &kit, &corner, &cell, &error)
            }
            other => other,
        },
        Command::Time { kit, corner, cell } => {
            let timing = foldleak::timing::worker::run(&root, &kit, &corner, &cell)?;
            println!(
                "{} {} {}: {} arcs, {} transients ({} on the kit's grid), {:.1} s CPU",
                timing.kit,
                timing.corner,
                timing.cell,
                timing.arcs.len(),
                timing.cost.transients,
                timing.cost.transients_before_refinement,
                timing.cost.cpu_s
            );
            Ok(())
        }
        Command::TimingPlan { kit, scope } => {
            let scope_text = scope.clone();
            let plan = library::plan(&root, &build, &kit, library::Scope::parse(&scope)?)?;
            let mut text = format!("# generated by foldleak timing-plan: timed cells of {kit}, scope {scope_text}\n");
            for untimed in &plan.untimed {
                text.push_str(&format!("# {} {} untimed: {}\n", untimed.corner, untimed.cell, untimed.reason));
            }
            let files: Vec<String> = plan
                .timed
                .iter()
                .map(|(corner, cell)| format!("build/run/{kit}/{corner}/{cell}/timing.json"))
                .collect();
            text.push_str(&format!("TIMINGS_{kit} := {}\n", files.join(" ")));
            let path = build.join("lib").join(&kit).join(format!("timing_{scope_text}.mk"));
            foldleak::worker::cache::write_atomic(&path, &text)
        }
        Command::TimingLib { kit, scope } => {
            for path in library::merge(&root, &build, &kit, library::Scope::parse(&scope)?)? {
                println!("{}", path.display());
            }
            Ok(())
        }
        Command::Lookup { lib, cell, pin, related, table, row, column } => {
            let library = foldleak::liberty::read::read(&lib).map_err(|e| Error::Check(format!("{}: {e}", lib.display())))?;
            let found = library
                .cell(&cell)
                .and_then(|c| c.pins.iter().find(|p| p.name == pin))
                .and_then(|p| p.timings.iter().find(|t| t.related_pin == related && t.timing_type == "combinational"))
                .and_then(|t| t.tables.iter().find(|t| t.kind == table))
                .ok_or_else(|| Error::Check(format!("{}: no {table} table of {cell} {related} to {pin}", lib.display())))?;
            let value = found
                .values
                .get(row)
                .and_then(|values| values.get(column))
                .ok_or_else(|| Error::Check(format!("{table} of {cell} has no entry ({row}, {column})")))?;
            println!("{} {} {value}", found.index_1[row], found.index_2[column]);
            Ok(())
        }
        Command::Header { kit, corner } => header(&root, &build, &kit, &corner),
        Command::Assemble { kit } => {
            let gate = |kit: &Kit, corner: &foldleak::kit::kit::Corner, library: &Path| design::gate(&root, &build, kit, corner, library);
            for path in assemble::run(&root, &build, &kit, &gate)? {
                println!("{}", path.display());
            }
            let loaded = Kit::load(&root, &kit)?;
            println!("{}", loaded.missing_text());
            if loaded.chosen {
                println!("CELLS chose the cells of {}, so its libraries and rows are not held to the signoff lists", loaded.name);
            }
            Ok(())
        }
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
        Command::Audit { kit } => {
            let path = foldleak::study::audit::write(&root, &kit)?;
            print!("{}", fs::read_to_string(&path).map_err(io(&path))?);
            Ok(())
        }
        Command::Settle { kit, corner, cell, hold } => {
            let measured = settle::measure(&root, &kit, &corner, &cell, hold)?;
            let path = settle::write_measured(&root, &measured, &cell)?;
            print!("{}", fs::read_to_string(&path).map_err(io(&path))?);
            Ok(())
        }
        Command::Fit { kit } => {
            let found = fit::run(&root, &build, &kit)?;
            let (markdown, csv) = fit::report::write(&build, &found)?;
            println!("{} and {} written", markdown.display(), csv.display());
            Ok(())
        }
        Command::Corners { kits, cells, temps } => {
            let (plans, written) = corners::run(&root, &kits, &cells, &temps)?;
            for path in &written {
                println!("{} written", path.strip_prefix(&root).unwrap_or(path).display());
            }
            for plan in plans.iter().filter(|_| !written.is_empty()) {
                if !plan.extra.is_empty() {
                    let names: Vec<&str> = plan.extra.iter().map(|corner| corner.name.as_str()).collect();
                    println!("  {} adds {}", plan.kit, names.join(", "));
                }
                if plan.chosen {
                    println!("  {} characterises {} cells chosen by CELLS and its mapping candidates", plan.kit, plan.cells.len());
                }
                if !plan.missing.is_empty() {
                    println!("  {} lacks {}", plan.kit, plan.missing.join(" "));
                }
                if !plan.refused.is_empty() {
                    println!("  {} refuses {} cells (build/corners/{}.toml)", plan.kit, plan.refused.len(), plan.kit);
                }
            }
            Ok(())
        }
        Command::Datasheet { kit, cell, check, committed } => {
            if check {
                println!("{}", datasheet::check(&root, &kit, &cell, committed.as_deref())?);
                return Ok(());
            }
            // A cell whose worker failed at every typical corner has nothing to draw.
            let loaded = Kit::load(&root, &kit)?;
            let typical: Vec<&str> =
                loaded.corners.iter().filter(|corner| corner.process == loaded.typical.process).map(|corner| corner.name.as_str()).collect();
            if !typical.is_empty() && typical.iter().all(|corner| failure_path(&root, &kit, corner, &cell).exists()) {
                println!("{kit} {cell}: its worker failed at every typical corner ({}), so no datasheet is drawn", typical.join(" "));
                return Ok(());
            }
            let (sheet, svg, _) = datasheet::run(&root, &kit, &cell)?;
            let extremes = &sheet.extremes;
            println!(
                "{} {} ({}): worst {}, least {} at {}",
                svg.strip_prefix(&root).unwrap_or(&svg).display(),
                sheet.kind(),
                sheet.corners.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(" "),
                extremes.worst,
                extremes.least,
                sheet.hottest().name
            );
            Ok(())
        }
        Command::MapDesign { kit } => {
            let path = design::map_kit(&root, &build, &kit)?;
            print!("{}", fs::read_to_string(&path).map_err(io(&path))?);
            Ok(())
        }
        Command::Design { kit, lib: None, .. } => {
            let report = design::run(&root, &build, &kit)?;
            let path = design::write_report(&build, &report)?;
            print!("{}", design::report_text(&report));
            if report.pass() {
                Ok(())
            } else {
                Err(Error::Check(format!("design check misses on {kit}, see {}", path.display())))
            }
        }
        Command::Design { kit, lib: Some(lib), corner } => {
            let corner = corner.expect("clap requires --corner with --lib");
            let report = design::run_library(&root, &build, &kit, &corner, &lib)?;
            print!("{}", design::report_text(&report));
            if report.pass() {
                Ok(())
            } else {
                Err(Error::Check(format!("design check misses on {kit} {corner} with {}", lib.display())))
            }
        }
        Command::Probabilities { kit, netlist, inputs, set, out } => {
            let kit = Kit::load(&root, &kit)?;
            let parsed = netlist::read(&netlist)?;
            let table = design::read_table(&inputs)?;
            for note in power::write_set(&kit, &parsed, &table, &set, &out)? {
                println!("note: {note}");
            }
            println!("{} written", out.display());
            Ok(())
        }
        Command::Power { kit, corner, netlist, probabilities, lib, out } => {
            let kit = Kit::load(&root, &kit)?;
            kit.corner(&corner)?;
            let parsed = netlist::read(&netlist)?;
            let given = power::read_probabilities(&probabilities)?;
            let expected = power::expected(&build, &kit, &corner, &parsed, &given)?;
            let Some(lib) = lib else {
                for instance in &expected.instances {
                    println!("{:<10} {:<28} {:>14.6e}  covered {:.6}", instance.instance, instance.cell, instance.power_w, instance.covered);
                }
                println!("{:<10} {:<28} {:>14.6e}", "total", "", expected.total_w);
                return Ok(());
            };
            let folder = out.unwrap_or_else(|| build.join("power").join(&kit.name).join(&corner).join("adhoc"));
            let opensta = power::run_opensta(&root, &lib, &netlist, &parsed.module, &probabilities, &folder)?;
            let compared = power::compare(&expected, &opensta)?;
            print!("{}", power::compared_text(&compared));
            if compared.pass() {
                Ok(())
            } else {
                Err(Error::Check(format!("OpenSTA differs from foldleak power by more than {} % on {}", power::BOUND * 100.0, lib.display())))
            }
        }
        Command::PowerCheck { kit } => {
            let report = power::run(&root, &build, &kit)?;
            let path = power::write_report(&build, &report)?;
            print!("{}", power::report_text(&report));
            if report.pass() {
                Ok(())
            } else {
                Err(Error::Check(format!("OpenSTA check misses on {kit}, see {}", path.display())))
            }
        }
        Command::StudyExtracted { jobs } => {
            let found = study::run(&root, jobs)?;
            let (json, report) = study::write(&root, &found)?;
            print!("{}", fs::read_to_string(&report).map_err(io(&report))?);
            println!("{} and {} written", json.display(), report.display());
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
