// ---------------------------------------------------------------------------
// spice/session.rs : safe session over the shared libngspice
// ---------------------------------------------------------------------------

use std::cell::Cell;
use std::ffi::{CStr, CString};
use std::fs;
use std::marker::PhantomData;
use std::os::raw::{c_char, c_int, c_void};
use std::path::{Path, PathBuf};
use std::ptr;
use std::sync::atomic::{AtomicBool, AtomicU64, Ordering};
use std::sync::{Mutex, MutexGuard};

use super::error::SpiceError;
use super::ffi;

// A libngspice built without low_latency passes printed lines to SendChar
// from a thread of its own, after the call has returned. The library here
// calls SendChar during the call, but each command is still followed by an
// echo of a numbered marker, and a marker missing when the echo returns is an
// error, so that output handed over later is never read as a clean command.

// ---- process-wide record --------------------------------------------------

struct Record {
    lines: Vec<String>,
    exit:  Option<i32>,
}

static RECORD: Mutex<Record> = Mutex::new(Record { lines: Vec::new(), exit: None });
static STARTED: AtomicBool = AtomicBool::new(false);
static MARKER: AtomicU64 = AtomicU64::new(0);

fn record() -> MutexGuard<'static, Record> {
    RECORD.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

// ---- callbacks ------------------------------------------------------------

unsafe extern "C" fn on_char(text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    if !text.is_null() {
        let line = CStr::from_ptr(text).to_string_lossy().into_owned();
        record().lines.push(line);
    }
    0
}

unsafe extern "C" fn on_stat(_status: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

// ngspice calls this instead of exit(). The process carries on, and every
// later call fails on the recorded status.
unsafe extern "C" fn on_exit(status: c_int, _immediate: bool, _quit: bool, _id: c_int, _user: *mut c_void) -> c_int {
    record().exit = Some(status);
    0
}

unsafe extern "C" fn on_background(_running: bool, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

// ---- line classification --------------------------------------------------

/// Names the trouble that one printed line reports, or None for a clean line.
/// The `stdout ` or `stderr ` prefix that SendChar adds is read as well.
pub fn trouble(line: &str) -> Option<&'static str> {
    let (stream, text) = match line.split_once(' ').unwrap_or((line, "")) {
        (stream @ ("stdout" | "stderr"), text) => (stream, text.trim()),
        _ => ("", line.trim()),
    };

    // The title echo is the deck's own text, so its words report nothing.
    if stream == "stdout" && text.starts_with("Circuit: ") {
        return None;
    }

    let lower = text.to_ascii_lowercase();
    let has = |words: &[&str]| words.iter().any(|word| lower.contains(word));

    if has(&["singular matrix"]) {
        return Some("a singular matrix");
    }

    // ngspice 45 falls back on a pseudo-transient operating point when every
    // stepping method fails, and reports success on a state that has not settled
    if has(&["transient op"]) && !has(&["timestep too small", "time step too small"]) {
        return Some("a pseudo-transient operating point");
    }
    if has(&["gmin"]) {
        return Some("gmin stepping");
    }
    if has(&["source step", "supplies reduced"]) {
        return Some("source stepping");
    }
    if has(&["timestep too small", "time step too small"]) {
        return Some("a timestep too small");
    }
    if has(&["include file", "library file", "no such file", "error opening", "cannot open", "can't open", "unable to open"]) {
        return Some("a missing file");
    }
    if has(&["model", "subckt"])
        && has(&["unknown", "can't find", "cannot find", "could not find", "unable to find", "not found"])
    {
        return Some("a missing model");
    }
    if has(&["converge", "iteration limit", "too many iterations", "operating point", "solution failed", "simulation(s) aborted"]) {
        return Some("convergence trouble");
    }
    if has(&["error", "fatal", "fail", "abort", "interrupted", "cannot", "can't", "could not", "unable", "not found", "no such"]) {
        return Some("an error");
    }
    if has(&["warning"]) {
        return Some("a warning");
    }

    // Neither kit prints anything on stderr in a clean load and op.
    if stream == "stderr" {
        return Some("a message on stderr");
    }
    None
}

// ---- raw calls ---------------------------------------------------------------

fn exited(call: impl Into<String>) -> Result<(), SpiceError> {
    match record().exit {
        Some(status) => Err(SpiceError::Exited { call: call.into(), status }),
        None => Ok(()),
    }
}

fn c_text(text: &str) -> Result<Vec<u8>, SpiceError> {
    CString::new(text)
        .map(CString::into_bytes_with_nul)
        .map_err(|_| SpiceError::Nul { text: text.to_string() })
}

fn send(command: &str) -> Result<(), SpiceError> {
    let call = format!("ngSpice_Command({command:?})");
    exited(call.as_str())?;

    // ngspice takes a mutable pointer, so the text goes in a buffer of ours
    let mut buffer = c_text(command)?;
    let code = unsafe { ffi::ngSpice_Command(buffer.as_mut_ptr().cast()) };

    exited(call.as_str())?;
    if code != 0 {
        return Err(SpiceError::Call { call, code });
    }
    Ok(())
}

fn drain(command: &str) -> Result<(), SpiceError> {
    let marker = format!("foldleak-drain-{}", MARKER.fetch_add(1, Ordering::Relaxed));
    send(&format!("echo {marker}"))?;

    // SendChar runs inside the call, so the marker is already recorded
    let expected = format!("stdout {marker}");
    let mut record = record();
    if let Some(at) = record.lines.iter().rposition(|line| *line == expected) {
        record.lines.remove(at);
        return Ok(());
    }
    if let Some(status) = record.exit {
        return Err(SpiceError::Exited { call: format!("ngSpice_Command({command:?})"), status });
    }
    Err(SpiceError::Undrained { command: command.to_string() })
}

fn first_trouble(command: &str, from: usize, allowed: &[&str]) -> Result<(), SpiceError> {
    let record = record();
    for line in record.lines.iter().skip(from) {
        if allowed.iter().any(|text| line.contains(text)) {
            continue;
        }
        if let Some(kind) = trouble(line) {
            return Err(SpiceError::Trouble { command: command.to_string(), kind, line: line.clone() });
        }
    }
    Ok(())
}

// Runs a call, waits for its output and fails on the first troubled line. A
// troubled line is reported ahead of an exit, because it names the cause.
fn checked(label: &str, call: impl FnOnce() -> Result<(), SpiceError>) -> Result<(), SpiceError> {
    checked_allowing(label, &[], call)
}

fn checked_allowing(label: &str, allowed: &[&str], call: impl FnOnce() -> Result<(), SpiceError>) -> Result<(), SpiceError> {
    let from = record().lines.len();
    let outcome = call().and_then(|()| drain(label));
    first_trouble(label, from, allowed)?;
    outcome
}

// ---- session -----------------------------------------------------------------

/// The one libngspice instance of this process.
pub struct Session {
    version:   String,
    deck:      Option<PathBuf>,
    _not_sync: PhantomData<Cell<()>>,
}

impl Session {
    /// Writes `.spiceinit` into `run_dir`, changes into it and calls
    /// ngSpice_Init. A process holds at most one session, even after a
    /// failed start.
    pub fn start(run_dir: &Path, spiceinit: &str) -> Result<Session, SpiceError> {
        if STARTED.swap(true, Ordering::SeqCst) {
            return Err(SpiceError::SecondSession);
        }
        let folder_error = |source| SpiceError::RunDir { path: run_dir.to_path_buf(), source };

        // start-up file
        fs::create_dir_all(run_dir).map_err(folder_error)?;
        fs::write(run_dir.join(".spiceinit"), spiceinit).map_err(folder_error)?;

        // libngspice 45 reads .spiceinit from the current folder, and
        // otherwise from the password file's home whatever HOME says
        std::env::set_current_dir(run_dir).map_err(folder_error)?;

        checked("ngSpice_Init", || {
            let code = unsafe {
                ffi::ngSpice_Init(
                    Some(on_char),
                    Some(on_stat),
                    Some(on_exit),
                    None,
                    None,
                    Some(on_background),
                    ptr::null_mut(),
                )
            };
            exited("ngSpice_Init")?;
            match code {
                0 => Ok(()),
                _ => Err(SpiceError::Call { call: "ngSpice_Init".to_string(), code }),
            }
        })?;

        let from = record().lines.len();
        checked("version -f", || send("version -f"))?;
        let version = version_text(&record().lines[from..]).ok_or(SpiceError::NoVersion)?;

        Ok(Session { version, deck: None, _not_sync: PhantomData })
    }

    /// Loads the rendered deck. A session takes one deck, and a deck passed
    /// to ngspice counts as its one even when the load fails.
    pub fn source(&mut self, deck: &Path) -> Result<(), SpiceError> {
        if self.deck.is_some() {
            return Err(SpiceError::DeckLoaded { path: deck.to_path_buf() });
        }
        let path = fs::canonicalize(deck).map_err(|source| SpiceError::Deck { path: deck.to_path_buf(), source })?;

        // source joins its words into a scratch file name, and quotes are
        // kept, so a path with white space cannot be loaded
        if path.to_string_lossy().chars().any(char::is_whitespace) {
            return Err(SpiceError::DeckPath { path });
        }
        self.deck = Some(path.clone());
        self.command(&format!("source {}", path.display()))
    }

    /// Sends one command and fails on any troubled line that it printed.
    pub fn command(&mut self, command: &str) -> Result<(), SpiceError> {
        checked(command, || send(command))
    }

    /// Sends one command and fails on any troubled line that it printed, except
    /// lines that hold one of the allowed texts.
    pub fn command_allowing(&mut self, command: &str, allowed: &[&str]) -> Result<(), SpiceError> {
        checked_allowing(command, allowed, || send(command))
    }

    /// Real vector of the current plot. A failed op leaves empty vectors,
    /// so an empty one is an error as well as a missing one.
    pub fn vector(&self, name: &str) -> Result<Vec<f64>, SpiceError> {
        exited(format!("ngGet_Vec_Info({name:?})"))?;
        let plot = self.cur_plot()?;
        let mut buffer = c_text(name)?;
        let info = unsafe { ffi::ngGet_Vec_Info(buffer.as_mut_ptr().cast()) };

        // the library prints its own complaint, which is drained here so that
        // it is not read as the next command's output
        if info.is_null() {
            drain(&format!("ngGet_Vec_Info({name:?})"))?;
            return Err(SpiceError::MissingVector { name: name.to_string(), plot });
        }

        let info = unsafe { &*info };
        if info.length <= 0 {
            return Err(SpiceError::EmptyVector { name: name.to_string(), plot });
        }
        if info.real_data.is_null() {
            return Err(SpiceError::ComplexVector { name: name.to_string(), plot });
        }
        let values = unsafe { std::slice::from_raw_parts(info.real_data, info.length as usize) };
        Ok(values.to_vec())
    }

    /// Drops every plot. Plots accumulate and slow every later solve.
    pub fn destroy_all(&mut self) -> Result<(), SpiceError> {
        self.command("destroy all")
    }

    pub fn cur_plot(&self) -> Result<String, SpiceError> {
        exited("ngSpice_CurPlot")?;
        let name = unsafe { ffi::ngSpice_CurPlot() };
        if name.is_null() {
            return Err(SpiceError::NullPointer { call: "ngSpice_CurPlot" });
        }
        Ok(unsafe { CStr::from_ptr(name) }.to_string_lossy().into_owned())
    }

    /// Every line printed since ngSpice_Init, as SendChar delivered it.
    pub fn lines(&self) -> Vec<String> {
        record().lines.clone()
    }

    /// Text of `version -f`: release, solver, build date and build options.
    pub fn version(&self) -> &str {
        &self.version
    }
}

// ---- version -----------------------------------------------------------------

// Keeps the text of `version -f` without its rules and star margins.
fn version_text(lines: &[String]) -> Option<String> {
    let text: Vec<&str> = lines
        .iter()
        .filter_map(|line| line.strip_prefix("stdout "))
        .map(|line| line.trim_start_matches('*').trim())
        .filter(|line| !line.is_empty())
        .collect();
    text.iter().any(|line| line.starts_with("ngspice-")).then(|| text.join("\n"))
}
