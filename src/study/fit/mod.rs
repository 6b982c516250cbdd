// ---------------------------------------------------------------------------
// study/fit/mod.rs : static power model fit of every cell and corner
// ---------------------------------------------------------------------------

pub mod deck;
pub mod model;
pub mod netlist;
pub mod report;
pub mod sweep;

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;


use crate::error::{io, Error, Result};
use crate::kit::kit::{Circuit, Kit, MissingDevice, ReferenceDevice};
use crate::liberty::assemble::read_verdict;
use crate::liberty::write::cell_leakage_w;
use crate::study::audit::netlist_scale;
use crate::worker::cache::program_on_path;
use crate::worker::results::Results;

use netlist::Transistor;

/// The cell whose n-channel devices size the off stacks, and whose all-low state
/// is set against one of them.
pub const STACK_CELL: &str = "nand4_1";
pub const STACK_DEPTH: usize = 4;

/// Threshold flavours for which every kit gives a device or says it has none.
pub const FLAVOURS: [&str; 2] = ["lvt", "hvt"];

/// A figure, or the reason it is open.
pub type Figure<T> = std::result::Result<T, String>;

// ---- results ----

#[derive(Debug, Clone)]
pub struct DeviceRun {
    pub device: ReferenceDevice,
    pub corner: String,
    pub figures: Figure<sweep::Figures>,
}

#[derive(Debug, Clone)]
pub struct CellInfo {
    pub cell: String,
    pub circuit: Circuit,
    pub table_value: f64,
    pub lines: usize,
    pub transistors: f64,
    pub devices: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct CellRow {
    pub cell: String,
    pub corner: String,
    /// Why the cell's Liberty is not written at the corner, if it is not.
    pub not_written: Option<String>,
    pub mean_a: f64,
    pub leak_a: Figure<f64>,
    pub k_design: Figure<f64>,
}

#[derive(Debug, Clone)]
pub struct StackRow {
    pub corner: String,
    /// Supply current of 1 to STACK_DEPTH off devices in series.
    pub chains_a: Figure<Vec<f64>>,
    /// STACK_CELL with every input low: state power over the supply, and the
    /// current into its primary ground pin.
    pub cell_a: f64,
    pub ground_a: f64,
    pub ground_pin: String,
}

#[derive(Debug, Clone)]
pub struct StackDevice {
    pub kind: String,
    pub w_um: f64,
    pub l_um: f64,
}

#[derive(Debug, Clone)]
pub struct CornerInfo {
    pub name: String,
    pub vdd: f64,
    pub temp_c: f64,
    pub extrapolated: bool,
    pub section: String,
}

#[derive(Debug, Clone)]
pub struct Fit {
    pub kit: String,
    pub run: String,
    pub models: String,
    pub options: String,
    pub missing_cells: String,
    pub devices: Vec<ReferenceDevice>,
    pub missing_devices: Vec<MissingDevice>,
    pub corners: Vec<CornerInfo>,
    pub cells: Vec<CellInfo>,
    pub device_runs: Vec<DeviceRun>,
    pub cell_rows: Vec<CellRow>,
    pub stack: StackDevice,
    pub stack_rows: Vec<StackRow>,
    /// Item (a device type or `stack`) of every open figure and its pending row's reason.
    pub open: BTreeMap<String, String>,
}

impl Fit {
    pub fn corner(&self, name: &str) -> &CornerInfo {
        self.corners.iter().find(|c| c.name == name).expect("every row names a corner of the fit")
    }

    pub fn device_run(&self, kind: &str, corner: &str) -> Option<&DeviceRun> {
        self.device_runs.iter().find(|run| run.device.kind == kind && run.corner == corner)
    }
}

// ---- kit description ----

/// The fit's part of kit.toml must name each device once, with a channel of n or
/// p, a positive size and one standard flavour per channel; say for each channel
/// and flavour of FLAVOURS whether the kit has it; and give every cell a circuit type.
pub fn check_kit(kit: &Kit) -> Result<()> {
    let fail = |message: String| Error::Kit(format!("{}/kit.toml: {message}", kit.dir.display()));
    if kit.devices.is_empty() {
        return Err(fail("no [[device]] for the static power fit".to_string()));
    }
    let mut seen = BTreeSet::new();
    for device in &kit.devices {
        if !seen.insert(device.kind.to_ascii_lowercase()) {
            return Err(fail(format!("device {} is given twice", device.kind)));
        }
        deck::sign(device)?;
        if !(device.w_um > 0.0 && device.l_um > 0.0 && device.aspect().is_finite()) {
            return Err(fail(format!("device {} has w_um {} and l_um {}", device.kind, device.w_um, device.l_um)));
        }
    }
    for channel in ["n", "p"] {
        let standard = kit.devices.iter().filter(|d| d.channel == channel && d.flavour == "standard").count();
        if standard != 1 {
            return Err(fail(format!("{standard} standard {channel}-channel devices, expected one")));
        }
        for flavour in FLAVOURS {
            let present = kit.devices.iter().any(|d| d.channel == channel && d.flavour == flavour);
            let missing = kit.missing_devices.iter().any(|m| m.channel == channel && m.flavour == flavour);
            if present == missing {
                return Err(fail(format!(
                    "the {channel}-channel {flavour} flavour must be either a [[device]] or a [[missing_device]], and is {}",
                    if present { "both" } else { "neither" }
                )));
            }
        }
    }
    for cell in &kit.cells {
        let circuit = kit.circuits.get(cell).ok_or_else(|| fail(format!("cell {cell} has no [circuit] type")))?;
        model::table_value(circuit).map_err(|e| fail(format!("cell {cell}: {e}")))?;
    }
    if let Some(cell) = kit.circuits.keys().find(|cell| !kit.defaults.contains(cell)) {
        return Err(fail(format!("[circuit] names {cell}, which is not in cells")));
    }
    Ok(())
}

/// The n-channel devices of STACK_CELL, which must share one type and size and have
/// one finger each.
pub fn stack_transistor(cell: &str, transistors: &[Transistor], devices: &[ReferenceDevice]) -> Result<Transistor> {
    let n_channel: Vec<&Transistor> = transistors
        .iter()
        .filter(|t| devices.iter().any(|d| d.channel == "n" && d.kind.eq_ignore_ascii_case(&t.kind)))
        .collect();
    let first = *n_channel.first().ok_or_else(|| Error::Kit(format!("{cell} has no n-channel device")))?;
    for other in &n_channel {
        if (other.kind.as_str(), other.w.as_str(), other.l.as_str()) != (first.kind.as_str(), first.w.as_str(), first.l.as_str())
            || other.fingers * other.multiplier != 1.0
        {
            return Err(Error::Kit(format!(
                "{cell}: n-channel devices {} and {} differ in type, size or fingers, so no one stack device stands for them",
                first.name, other.name
            )));
        }
    }
    Ok(first.clone())
}

/// Circuit type, N and reference devices of every cell, and the transistor that the
/// off stacks are made of. A cell that uses a device type with no reference device fails.
pub fn cells_of(kit: &Kit) -> Result<(Vec<CellInfo>, BTreeMap<String, Vec<ReferenceDevice>>, Transistor)> {
    let mut cells = Vec::new();
    let mut used: BTreeMap<String, Vec<ReferenceDevice>> = BTreeMap::new();
    let mut stack_cell: Option<Transistor> = None;
    for cell in &kit.cells {
        let full = kit.full_name(cell);
        let transistors = netlist::transistors(&full, &kit.subckt(&full)?.text)?;
        let devices = netlist::devices_used(&full, &transistors, &kit.devices)?;
        if cell == STACK_CELL {
            stack_cell = Some(stack_transistor(&full, &transistors, &kit.devices)?);
        }
        let circuit = kit
            .circuits
            .get(cell)
            .cloned()
            .ok_or_else(|| Error::Kit(format!("kit {}: cell {cell} has no [circuit] type", kit.name)))?;
        cells.push(CellInfo {
            cell: cell.clone(),
            table_value: model::table_value(&circuit).map_err(Error::Kit)?,
            circuit,
            lines: transistors.len(),
            transistors: netlist::transistor_count(&transistors),
            devices: devices.iter().map(|d| d.kind.clone()).collect(),
        });
        used.insert(cell.clone(), devices.into_iter().cloned().collect());
    }
    let stack = stack_cell.ok_or_else(|| Error::Kit(format!("kit {} has no {STACK_CELL}", kit.name)))?;
    Ok((cells, used, stack))
}

// ---- pending rows ----

pub fn pending_prefix(kit: &str) -> String {
    format!("foldleak:fit:{kit}/")
}

/// Item and reason of every `foldleak:fit:KIT/ITEM` row of the pending list.
pub fn pending_items(pending: &str, kit: &str) -> BTreeMap<String, String> {
    let prefix = pending_prefix(kit);
    pending
        .lines()
        .filter(|line| !line.trim_start().starts_with('#'))
        .filter_map(|line| {
            let key = line.split_whitespace().next()?;
            let item = key.strip_prefix(&prefix)?;
            let reason = line[line.find(key)? + key.len()..].trim();
            Some((item.to_string(), reason.to_string()))
        })
        .collect()
}

/// Every item with an open figure must stand on the pending list, and every listed
/// item must have one. Returns the listed reasons of the open items.
pub fn agree_open(kit: &str, open: &BTreeMap<String, Vec<String>>, listed: &BTreeMap<String, String>) -> Result<BTreeMap<String, String>> {
    let mut problems = Vec::new();
    for (item, reasons) in open {
        if !listed.contains_key(item) {
            problems.push(format!("{item} has open figures and no row {}{item} in signoff/pending: {}", pending_prefix(kit), reasons.join("; ")));
        }
    }
    for item in listed.keys().filter(|item| !open.contains_key(*item)) {
        problems.push(format!("signoff/pending holds {}{item}, whose figures are all made", pending_prefix(kit)));
    }
    if !problems.is_empty() {
        return Err(Error::Check(format!("kit {kit}: open figures and signoff/pending differ:\n  {}", problems.join("\n  "))));
    }
    Ok(open.keys().map(|item| (item.clone(), listed[item].clone())).collect())
}

// ---- kit comparison's verdict ----

fn written_cells(build: &Path, kit: &str) -> Result<BTreeMap<String, Vec<String>>> {
    let verdict = read_verdict(build, kit)?;
    Ok(verdict.corners.into_iter().map(|c| (c.name, c.written)).collect())
}

fn release(version: &str) -> Result<String> {
    version
        .split_whitespace()
        .find(|word| word.starts_with("ngspice-"))
        .map(str::to_string)
        .ok_or_else(|| Error::Check(format!("no ngspice release in '{}'", version.lines().next().unwrap_or(""))))
}

fn results(build: &Path, kit: &Kit, corner: &str, cell: &str, ngspice: &str) -> Result<Results> {
    let path: PathBuf = build.join("run").join(&kit.name).join(corner).join(cell).join("results.json");
    let text = fs::read_to_string(&path).map_err(io(&path))?;
    let found: Results = serde_json::from_str(&text).map_err(|e| Error::Check(format!("{}: {e}", path.display())))?;
    let full = kit.full_name(cell);
    if (found.kit.as_str(), found.corner.as_str(), found.cell.as_str()) != (kit.name.as_str(), corner, full.as_str()) {
        return Err(Error::Check(format!("{} holds {} {} {}", path.display(), found.kit, found.corner, found.cell)));
    }
    if release(&found.ngspice)? != ngspice {
        return Err(Error::Check(format!("{} ran on {}, and the fit runs {ngspice}", path.display(), release(&found.ngspice)?)));
    }
    Ok(found)
}

/// The cell's `cell_leakage_power` over its supply.
pub fn mean_current(results: &Results) -> Result<f64> {
    Ok(cell_leakage_w(results)? / results.vdd_v)
}

/// STACK_CELL with every input low: its power over the supply, and the current
/// into the primary ground pin.
fn all_low(kit: &Kit, results: &Results) -> Result<(f64, f64, String)> {
    let fail = |message: String| Error::Check(format!("{} {}: {message}", results.cell, results.corner));
    let state = results
        .states
        .iter()
        .find(|s| !s.literals.is_empty() && s.literals.iter().all(|(_, high)| !high))
        .ok_or_else(|| fail("no state with every input low".to_string()))?;
    let pin = kit
        .supplies
        .iter()
        .find(|s| s.pg_type == "primary_ground")
        .map(|s| s.pin.clone())
        .ok_or_else(|| fail("the kit has no primary ground".to_string()))?;
    let source = results.sources.iter().find(|s| s.pin == pin).ok_or_else(|| fail(format!("no source on {pin}")))?;
    let reading = state
        .readings
        .iter()
        .find(|r| r.source == source.name)
        .ok_or_else(|| fail(format!("state {} has no reading of {}", state.when, source.name)))?;
    Ok((state.power_w / results.vdd_v, reading.current_a, pin))
}

// ---- run ----

/// Simulates every reference device and the off stacks at every corner of the kit,
/// and sets every cell's results against them. Run folders go under `build/fit/`.
pub fn run(root: &Path, build: &Path, kit_name: &str) -> Result<Fit> {
    let kit = Kit::load(root, kit_name)?;
    kit.apply_env();
    check_kit(&kit)?;
    let program = program_on_path("ngspice")?;
    let ngspice = release(&crate::check::oracle::ngspice_version(&program)?)?;

    let (cells, used, stack_transistor) = cells_of(&kit)?;
    let written = written_cells(build, &kit.name)?;

    let mut corners = Vec::new();
    let mut device_runs = Vec::new();
    let mut cell_rows = Vec::new();
    let mut stack_rows = Vec::new();
    let mut stack_size = None;
    let mut open: BTreeMap<String, Vec<String>> = BTreeMap::new();

    // Run messages name their logs by absolute path, and the report must not depend on
    // where the project lies.
    let prefix = format!("{}/", root.display());
    let tidy = |message: String| message.replace(&prefix, "");

    for corner in &kit.corners {
        let start = Instant::now();
        let section = kit.section(corner)?.to_string();
        let scale = netlist_scale(&kit.models, &section)?.value;
        let setting = deck::Setting::new(&kit, corner, scale)?;
        let folder = build.join("fit").join(&kit.name).join(&corner.name);
        corners.push(CornerInfo {
            name: corner.name.clone(),
            vdd: corner.vdd,
            temp_c: corner.temp,
            extrapolated: kit.extrapolated(corner),
            section: section.clone(),
        });

        // reference devices
        for device in &kit.devices {
            let figures = match deck::sweep(&setting, device, &program, &folder.join(&device.kind)) {
                Ok(points) => sweep::figures(&points, device.aspect()),
                Err(Error::Run { message, .. }) => Err(tidy(message)),
                Err(other) => return Err(other),
            };
            if let Err(reason) = &figures {
                open.entry(device.kind.clone()).or_default().push(format!("{}: {reason}", corner.name));
            }
            device_runs.push(DeviceRun { device: device.clone(), corner: corner.name.clone(), figures });
        }

        // off stacks against STACK_CELL all low
        let chains_a = match deck::stacks(&setting, &stack_transistor, STACK_DEPTH, &program, &folder.join("stack")) {
            Ok(currents) => Ok(currents),
            Err(Error::Run { message, .. }) => Err(tidy(message)),
            Err(other) => return Err(other),
        };
        if let Err(reason) = &chains_a {
            open.entry("stack".to_string()).or_default().push(format!("{}: {reason}", corner.name));
        }
        let (w_m, l_m) = stack_transistor.size_m(scale)?;
        stack_size.get_or_insert(StackDevice { kind: stack_transistor.kind.clone(), w_um: w_m * 1e6, l_um: l_m * 1e6 });
        let (cell_a, ground_a, ground_pin) = all_low(&kit, &results(build, &kit, &corner.name, STACK_CELL, &ngspice)?)?;
        for (what, current_a) in [("current", cell_a), (ground_pin.as_str(), ground_a)] {
            if model::resolved(current_a).is_ok_and(|current_a| current_a <= 0.0) {
                return Err(Error::Check(format!("{STACK_CELL} {} all low: {what} of {current_a:e} A runs the wrong way", corner.name)));
            }
        }
        stack_rows.push(StackRow { corner: corner.name.clone(), chains_a, cell_a, ground_a, ground_pin });

        // cells
        let written_here = written
            .get(&corner.name)
            .ok_or_else(|| Error::Check(format!("the kit comparison's verdict of {} has no corner {}", kit.name, corner.name)))?;
        for info in &cells {
            let found = results(build, &kit, &corner.name, &info.cell, &ngspice)?;
            if (found.vdd_v - corner.vdd).abs() > 1e-12 {
                return Err(Error::Check(format!("{} {}: results at {} V, corner at {} V", info.cell, corner.name, found.vdd_v, corner.vdd)));
            }
            let mean_a = mean_current(&found)?;
            let leaks: Figure<Vec<f64>> = used[&info.cell]
                .iter()
                .map(|device| {
                    let run = device_runs.iter().find(|r| r.device.kind == device.kind && r.corner == corner.name);
                    match run.map(|r| &r.figures) {
                        Some(Ok(figures)) => Ok(figures.leak_a),
                        _ => Err(format!("I_leak of {} is open", device.kind)),
                    }
                })
                .collect();
            let leak_a = leaks.and_then(|values| model::mean_leak(&values));
            let k_design = match &leak_a {
                Ok(leak) => Ok(model::k_design(mean_a, info.transistors, *leak)
                    .map_err(|e| Error::Check(format!("{} {}: {e}", info.cell, corner.name)))?),
                Err(reason) => Err(reason.clone()),
            };
            let not_written = if written_here.is_empty() {
                Some("corner left out by the kit comparison".to_string())
            } else if !written_here.contains(&info.cell) {
                Some("cell left out at this corner by the kit comparison".to_string())
            } else {
                None
            };
            cell_rows.push(CellRow { cell: info.cell.clone(), corner: corner.name.clone(), not_written, mean_a, leak_a, k_design });
        }
        println!("{} {}: {:.1} s", kit.name, corner.name, start.elapsed().as_secs_f64());
    }

    let pending_path = root.join("signoff/pending");
    let pending = fs::read_to_string(&pending_path).map_err(io(&pending_path))?;
    let open = agree_open(&kit.name, &open, &pending_items(&pending, &kit.name))?;

    Ok(Fit {
        kit: kit.name.clone(),
        run: format!("foldleak {} fit, {ngspice}", env!("CARGO_PKG_VERSION")),
        models: kit.models.display().to_string(),
        options: kit.options.clone(),
        missing_cells: kit.missing_text(),
        devices: kit.devices.clone(),
        missing_devices: kit.missing_devices.clone(),
        corners,
        cells,
        device_runs,
        cell_rows,
        stack: stack_size.ok_or_else(|| Error::Kit(format!("kit {} has no corner", kit.name)))?,
        stack_rows,
        open,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    #[test]
    fn both_kits_describe_their_devices() {
        for name in ["sky130_fd_sc_hd", "sg13g2_stdcell"] {
            check_kit(&Kit::load(&root(), name).unwrap()).unwrap();
        }
    }

    #[test]
    fn incomplete_kit_description_fails() {
        let kit = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        let mut twice = kit.clone();
        twice.devices.push(kit.devices[0].clone());
        let mut both = kit.clone();
        both.devices.push(ReferenceDevice { flavour: "hvt".into(), kind: "sky130_fd_pr__nfet_01v8_x".into(), ..kit.devices[0].clone() });
        let mut neither = kit.clone();
        neither.missing_devices.clear();
        let mut untyped = kit.clone();
        untyped.circuits.remove("mux4_1");
        let mut sideways = kit.clone();
        sideways.devices[0].channel = "x".into();
        let cases = [
            (twice, "given twice"),
            (both, "is both"),
            (neither, "is neither"),
            (untyped, "mux4_1 has no [circuit]"),
            (sideways, "not n or p"),
        ];
        for (kit, expected) in cases {
            let err = check_kit(&kit).unwrap_err().to_string();
            assert!(err.contains(expected), "found '{err}', expected '{expected}'");
        }
    }

    #[test]
    fn stack_device_is_nand4_1_n_channel_on_both_kits() {
        for (name, kind, w, l) in [
            ("sky130_fd_sc_hd", "sky130_fd_pr__nfet_01v8", 0.65, 0.15),
            ("sg13g2_stdcell", "sg13_lv_nmos", 0.74, 0.13),
        ] {
            let kit = Kit::load(&root(), name).unwrap();
            let full = kit.full_name(STACK_CELL);
            let transistors = netlist::transistors(&full, &kit.subckt(&full).unwrap().text).unwrap();
            let found = stack_transistor(&full, &transistors, &kit.devices).unwrap();
            let section = kit.section(kit.corner(&kit.reference[0]).unwrap()).unwrap().to_string();
            let (w_m, l_m) = found.size_m(netlist_scale(&kit.models, &section).unwrap().value).unwrap();
            assert_eq!(found.kind, kind);
            assert!((w_m - w * 1e-6).abs() < 1e-15 && (l_m - l * 1e-6).abs() < 1e-15, "{name}: found {w_m:e} by {l_m:e}");
        }
    }

    #[test]
    fn cell_with_a_device_type_without_reference_device_fails() {
        let mut kit = Kit::load(&root(), "sky130_fd_sc_hd").unwrap();
        let (cells, _, _) = cells_of(&kit).unwrap();
        let buf_8 = cells.iter().find(|c| c.cell == "buf_8").unwrap();
        assert_eq!((buf_8.lines, buf_8.transistors), (22, 22.0));

        kit.devices.retain(|d| d.kind != "sky130_fd_pr__special_nfet_01v8");
        let err = cells_of(&kit).unwrap_err().to_string();
        assert!(
            err.contains("sky130_fd_sc_hd__dlxtp_1 uses device type sky130_fd_pr__special_nfet_01v8") && err.contains("no reference device"),
            "found: {err}"
        );
    }

    #[test]
    fn sg13g2_buf_8_gives_n_of_22() {
        let kit = Kit::load(&root(), "sg13g2_stdcell").unwrap();
        let (cells, _, _) = cells_of(&kit).unwrap();
        let buf_8 = cells.iter().find(|c| c.cell == "buf_8").unwrap();
        assert_eq!((buf_8.lines, buf_8.transistors), (4, 22.0));
    }

    // ---- cell results ----

    fn state(literals: &[(&str, bool)], power_w: f64, ground_a: f64) -> crate::worker::results::StateResult {
        crate::worker::results::StateResult {
            when: String::new(),
            literals: literals.iter().map(|(pin, high)| (pin.to_string(), *high)).collect(),
            power_w,
            power_resolve_w: power_w,
            readings: vec![
                crate::worker::results::Reading { source: "v_vdd".into(), volts: 1.2, current_a: -power_w / 1.2 },
                crate::worker::results::Reading { source: "v_vss".into(), volts: 0.0, current_a: ground_a },
            ],
            ..Default::default()
        }
    }

    fn record(corner: &str, states: Vec<crate::worker::results::StateResult>) -> Results {
        let source = |name: &str, pin: &str| crate::worker::results::Source { name: name.into(), pin: pin.into(), role: "supply".into() };
        Results {
            generator: "test".into(),
            kit: "sg13g2_stdcell".into(),
            corner: corner.into(),
            cell: "sg13g2_nand2_1".into(),
            process: "tt".into(),
            vdd_v: 1.2,
            temp_c: 25.0,
            extrapolated: false,
            key: String::new(),
            ngspice: "ngspice-45 : Circuit level simulation program".into(),
            options: Vec::new(),
            resolve: crate::worker::results::Resolve { commands: Vec::new(), perturbed: String::new(), agreement: String::new() },
            sources: vec![source("v_vdd", "VDD"), source("v_vss", "VSS")],
            states,
            capacitance: Vec::new(),
            extremes: None,
            floating: Vec::new(),
            settle_s: None,
        }
    }

    #[test]
    fn mean_current_and_all_low_currents_by_hand() {
        // states of 0.6, 1.2, 1.8 and 2.4 pW at 1.2 V: a mean of 1.5 pW is 1.25 pA
        let states = vec![
            state(&[("A", false), ("B", false)], 0.6e-12, 0.02e-12),
            state(&[("A", false), ("B", true)], 1.2e-12, 0.0),
            state(&[("A", true), ("B", false)], 1.8e-12, 0.0),
            state(&[("A", true), ("B", true)], 2.4e-12, 0.0),
        ];
        let found = record("typ_1p20V_25C", states);
        let mean_a = mean_current(&found).unwrap();
        assert!((mean_a - 1.25e-12).abs() < 1e-24, "found {mean_a:e}");

        // the all-low state: 0.6 pW over 1.2 V is 0.5 pA, and 20 fA into VSS
        let kit = Kit::load(&root(), "sg13g2_stdcell").unwrap();
        let (cell_a, ground_a, pin) = all_low(&kit, &found).unwrap();
        assert!((cell_a - 0.5e-12).abs() < 1e-24 && (ground_a - 0.02e-12).abs() < 1e-27 && pin == "VSS", "found {cell_a:e} {ground_a:e} {pin}");

        let without = record("typ_1p20V_25C", vec![state(&[("A", true), ("B", false)], 1.8e-12, 0.0)]);
        assert!(all_low(&kit, &without).unwrap_err().to_string().contains("no state with every input low"));
    }

    #[test]
    fn missing_garbled_or_foreign_results_fail() {
        let kit = Kit::load(&root(), "sg13g2_stdcell").unwrap();
        let build = tempfile::Builder::new().prefix("foldleak-fit-").tempdir().unwrap();
        let folder = build.path().join("run/sg13g2_stdcell/typ_1p20V_25C/nand2_1");
        fs::create_dir_all(&folder).unwrap();
        let path = folder.join("results.json");
        let states = vec![state(&[("A", false), ("B", false)], 0.6e-12, 0.0)];

        assert!(results(build.path(), &kit, "typ_1p20V_25C", "nand2_1", "ngspice-45").is_err(), "a missing record passed");
        fs::write(&path, "{ \"kit\": ").unwrap();
        assert!(results(build.path(), &kit, "typ_1p20V_25C", "nand2_1", "ngspice-45").is_err(), "a garbled record passed");
        fs::write(&path, serde_json::to_string(&record("typ_1p20V_125C", states.clone())).unwrap()).unwrap();
        let err = results(build.path(), &kit, "typ_1p20V_25C", "nand2_1", "ngspice-45").unwrap_err().to_string();
        assert!(err.contains("typ_1p20V_125C"), "found: {err}");
        fs::write(&path, serde_json::to_string(&record("typ_1p20V_25C", states)).unwrap()).unwrap();
        results(build.path(), &kit, "typ_1p20V_25C", "nand2_1", "ngspice-45").unwrap();
        let err = results(build.path(), &kit, "typ_1p20V_25C", "nand2_1", "ngspice-44").unwrap_err().to_string();
        assert!(err.contains("ran on ngspice-45"), "found: {err}");

        // the comparison's verdict
        assert!(written_cells(build.path(), "sg13g2_stdcell").is_err(), "a missing verdict passed");
        fs::create_dir_all(build.path().join("compare")).unwrap();
        fs::write(build.path().join("compare/sg13g2_stdcell.json"), "{ \"kit\": \"sg13g2_stdcell\", \"corners\": [").unwrap();
        assert!(written_cells(build.path(), "sg13g2_stdcell").is_err(), "a garbled verdict passed");
    }

    #[test]
    fn unequal_stack_devices_fail() {
        let text = ".subckt c A B Y VDD VSS\nXN0 Y A n1 VSS nmos w=1u l=0.13u\nXN1 n1 B VSS VSS nmos w=2u l=0.13u\n.ends\n";
        let transistors = netlist::transistors("c", text).unwrap();
        let devices = [ReferenceDevice { kind: "nmos".into(), channel: "n".into(), flavour: "standard".into(), w_um: 1.0, l_um: 0.13 }];
        assert!(stack_transistor("c", &transistors, &devices).unwrap_err().to_string().contains("differ"));
    }

    #[test]
    fn open_figures_and_pending_rows_must_agree() {
        let pending = "# rows\nfoldleak:fit:k/dev_a   no model at this length\nfoldleak:fit:other/dev_b  x\nfoldleak:part:y  z\n";
        let listed = pending_items(pending, "k");
        assert_eq!(listed.len(), 1);
        let open: BTreeMap<String, Vec<String>> = [("dev_a".to_string(), vec!["c1: no model".to_string()])].into();
        let found = agree_open("k", &open, &listed).unwrap();
        assert_eq!(found["dev_a"], "no model at this length");

        // an open figure without a row, and a row without an open figure
        let unlisted: BTreeMap<String, Vec<String>> = [("stack".to_string(), vec!["c1: failed".to_string()])].into();
        let err = agree_open("k", &unlisted, &listed).unwrap_err().to_string();
        assert!(err.contains("stack has open figures and no row foldleak:fit:k/stack"), "found: {err}");
        assert!(err.contains("holds foldleak:fit:k/dev_a, whose figures are all made"), "found: {err}");
    }
}
