// ---------------------------------------------------------------------------
// study/fit/deck.rs : gate sweeps and off stacks, run with ngspice -b
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::fs;
use std::path::Path;
use std::process::Command;

use crate::check::oracle::{self, check_lines, Deck, Source};
use crate::error::{io, Error, Result};
use crate::kit::kit::{Corner, Kit, ReferenceDevice};
use crate::kit::models::section_lines;
use crate::worker::template::fill;

use super::netlist::Transistor;
use super::sweep::{self, Point, STEP_V};

pub const DECK: &str = "device.sp";
pub const LOG: &str = "device.log";
pub const SWEEP: &str = "sweep.txt";

/// Model lines, length scale and options of one corner, shared by its decks.
pub struct Setting<'a> {
    pub kit: &'a Kit,
    pub corner: &'a Corner,
    pub section_lines: String,
    pub scale: f64,
}

impl<'a> Setting<'a> {
    pub fn new(kit: &'a Kit, corner: &'a Corner, scale: f64) -> Result<Setting<'a>> {
        let section_lines = section_lines(&kit.models, kit.section(corner)?)?.join("\n");
        Ok(Setting { kit, corner, section_lines, scale })
    }

    fn render(&self, title: &str, devices: &str, analysis: &str) -> Result<String> {
        let path = self.kit.dir.join(DECK);
        let template = fs::read_to_string(&path).map_err(io(&path))?;
        fill(
            &template,
            &[
                ("kit", self.kit.name.clone()),
                ("corner", self.corner.name.clone()),
                ("title", title.to_string()),
                ("section", self.kit.section(self.corner)?.to_string()),
                ("models", self.kit.models.display().to_string()),
                ("section_lines", self.section_lines.clone()),
                ("temp", format!("{}", self.corner.temp)),
                ("options", self.kit.options.clone()),
                ("devices", devices.trim_end().to_string()),
                ("analysis", analysis.trim_end().to_string()),
            ],
        )
        .map_err(|e| Error::Deck(format!("{}: {e}", path.display())))
    }

    /// A size in um as the netlist writes it: bare under a micron scale, with `u` at scale 1.
    fn size(&self, um: f64) -> Result<String> {
        if (self.scale - 1e-6).abs() < 1e-18 {
            Ok(format!("{um}"))
        } else if (self.scale - 1.0).abs() < 1e-12 {
            Ok(format!("{um}u"))
        } else {
            Err(Error::Kit(format!("kit {}: netlist scale {:e} is neither 1 nor 1e-6", self.kit.name, self.scale)))
        }
    }
}

// ---- gate sweep ----

/// +1 for an n-channel device, -1 for a p-channel one, whose gate and drain are
/// taken below its source so that one sweep serves both.
pub fn sign(device: &ReferenceDevice) -> Result<f64> {
    match device.channel.as_str() {
        "n" => Ok(1.0),
        "p" => Ok(-1.0),
        other => Err(Error::Kit(format!("device {} has channel '{other}', not n or p", device.kind))),
    }
}

/// Rows of the sweep from Vgs = 0 to the supply.
pub fn sweep_rows(vdd: f64) -> usize {
    (vdd / STEP_V).round() as usize + 1
}

/// One device with its source and body at ground, its drain at the supply and its
/// gate swept from 0 to the supply. The body has a source of its own, so that the
/// part of the drain current that leaves through it is read.
pub fn sweep_deck(setting: &Setting, device: &ReferenceDevice) -> Result<String> {
    let sign = sign(device)?;
    let vdd = sign * setting.corner.vdd;
    let mut devices = String::new();
    writeln!(devices, "v_drain   drain  0  {vdd}").unwrap();
    writeln!(devices, "v_gate    gate   0  0").unwrap();
    writeln!(devices, "v_body    body   0  0").unwrap();
    writeln!(
        devices,
        "x_device  drain gate 0 body  {} w={} l={}",
        device.kind,
        setting.size(device.w_um)?,
        setting.size(device.l_um)?
    )
    .unwrap();
    let analysis = format!("dc v_gate 0 {vdd} {}\nwrdata {SWEEP} i(v_drain) i(v_body)", sign * STEP_V);
    setting.render(&device.kind, &devices, &analysis)
}

/// Runs a device's sweep in `folder` and reads its points.
pub fn sweep(setting: &Setting, device: &ReferenceDevice, program: &Path, folder: &Path) -> Result<Vec<Point>> {
    let text = sweep_deck(setting, device)?;
    let context = format!("fit kit {} corner {} device {}", setting.kit.name, setting.corner.name, device.kind);
    let output = folder.join(SWEEP);
    if output.exists() {
        fs::remove_file(&output).map_err(io(&output))?;
    }
    run(setting, program, folder, &text, &context)?;
    let found = fs::read_to_string(&output)
        .map_err(|e| Error::Run { context: context.clone(), message: format!("no sweep output {}: {e}", output.display()) })?;
    sweep::parse(&found, sign(device)?, sweep_rows(setting.corner.vdd))
        .map_err(|message| Error::Run { context, message: format!("{message} ({})", output.display()) })
}

// ---- off stacks ----

/// Chains of 1 to `depth` copies of `transistor` in series, every gate and body at
/// ground, the bottom source at ground and the top drain at the supply. The sizes
/// are the netlist's own text.
pub fn stack_deck(setting: &Setting, transistor: &Transistor, depth: usize) -> Result<Deck> {
    let mut devices = String::new();
    let mut sources = Vec::new();
    let mut prints = String::from("op\n");
    for count in 1..=depth {
        let top = format!("top{count}");
        let name = format!("v_stack{count}");
        if count > 1 {
            devices.push('\n');
        }
        writeln!(devices, "* {count} in series").unwrap();
        writeln!(devices, "{name}  {top}  0  {}", setting.corner.vdd).unwrap();
        for position in 1..=count {
            let drain = if position == 1 { top.clone() } else { format!("s{count}_{}", position - 1) };
            let source = if position == count { "0".to_string() } else { format!("s{count}_{position}") };
            writeln!(
                devices,
                "x{count}_{position}  {drain} 0 {source} 0  {} w={} l={}",
                transistor.kind, transistor.w, transistor.l
            )
            .unwrap();
        }
        writeln!(prints, "print {name}#branch").unwrap();
        sources.push(vec![Source { name, node: top, volts: setting.corner.vdd, input: false }]);
    }
    let text = setting.render("off stacks", &devices, &prints)?;
    let held = vec![Vec::new(); sources.len()];
    Ok(Deck { text, sources, held })
}

/// Current that the supply delivers into each chain, from one device up.
pub fn stacks(setting: &Setting, transistor: &Transistor, depth: usize, program: &Path, folder: &Path) -> Result<Vec<f64>> {
    let deck = stack_deck(setting, transistor, depth)?;
    let context = format!("fit kit {} corner {} off stacks", setting.kit.name, setting.corner.name);
    let stdout = run(setting, program, folder, &deck.text, &context)?;
    let currents = oracle::parse_currents(&stdout, &deck, setting.corner.temp)
        .map_err(|e| Error::Run { context: context.clone(), message: e.to_string() })?;
    let delivered: Vec<f64> = currents.iter().map(|chain| -chain[0]).collect();
    if let Some((index, current_a)) = delivered.iter().enumerate().find(|(_, current_a)| **current_a <= 0.0) {
        return Err(Error::Run { context, message: format!("the supply of {} in series delivers {current_a:e} A", index + 1) });
    }
    Ok(delivered)
}

// ---- batch run ----

/// Writes the deck and the kit's start-up file into `folder` and runs `ngspice -b`
/// there. Any line that the session's classifier rejects fails the run.
pub fn run(setting: &Setting, program: &Path, folder: &Path, text: &str, context: &str) -> Result<String> {
    let kit = setting.kit;
    fs::create_dir_all(folder).map_err(io(folder))?;
    let deck = folder.join(DECK);
    fs::write(&deck, text).map_err(io(&deck))?;
    let spiceinit = folder.join(".spiceinit");
    fs::write(&spiceinit, kit.spiceinit_text()?).map_err(io(&spiceinit))?;

    let output = Command::new(program)
        .arg("-b")
        .arg(DECK)
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .env("HOME", folder)
        .envs(&kit.env)
        .output()
        .map_err(|e| Error::Run { context: context.to_string(), message: format!("cannot start ngspice: {e}") })?;
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr);
    let log = folder.join(LOG);
    fs::write(&log, format!("{stdout}{stderr}")).map_err(io(&log))?;

    let fail = |message: String| Error::Run { context: context.to_string(), message: format!("{message} (log {})", log.display()) };
    check_lines(&stdout, &stderr).map_err(fail)?;
    if !output.status.success() {
        return Err(fail(format!("ngspice -b ended with {}", output.status)));
    }
    solved_at(&stdout, setting.corner.temp).map_err(fail)?;
    Ok(stdout)
}

/// Every analysis must report the corner's temperature, and at least one must run.
pub fn solved_at(stdout: &str, temp_c: f64) -> std::result::Result<(), String> {
    let mut count = 0;
    for line in stdout.lines() {
        let Some(rest) = line.trim().strip_prefix("Doing analysis at TEMP = ") else { continue };
        let value: f64 = rest
            .split_whitespace()
            .next()
            .and_then(|word| word.parse().ok())
            .ok_or_else(|| format!("unparsed line '{}'", line.trim()))?;
        if (value - temp_c).abs() > 1e-6 {
            return Err(format!("solved at {value} C, expected {temp_c} C"));
        }
        count += 1;
    }
    if count == 0 {
        return Err("output holds no 'Doing analysis at TEMP' line".to_string());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sweep_rows_include_both_ends() {
        assert_eq!(sweep_rows(1.8), 361);
        assert_eq!(sweep_rows(1.2), 241);
        assert_eq!(sweep_rows(1.95), 391);
        assert_eq!(sweep_rows(1.08), 217);
    }

    #[test]
    fn temperature_line_is_required_and_checked() {
        assert!(solved_at("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n", 25.0).is_ok());
        assert!(solved_at("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n", 125.0).unwrap_err().contains("expected 125 C"));
        assert!(solved_at("No. of Data Rows : 361\n", 25.0).unwrap_err().contains("no 'Doing analysis"));
        assert!(solved_at("Doing analysis at TEMP = hot\n", 25.0).unwrap_err().contains("unparsed"));
    }
}
