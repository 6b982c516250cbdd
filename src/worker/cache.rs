// ---------------------------------------------------------------------------
// worker/cache.rs : result cache keyed by deck, includes and options
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};

use serde::de::DeserializeOwned;
use serde::Serialize;
use sha2::{Digest, Sha256};

use crate::error::{io, Error, Result};
use crate::kit::kit::expand;

// ---- key ----

pub struct KeyBuilder {
    hasher: Sha256,
}

impl Default for KeyBuilder {
    fn default() -> Self {
        Self::new()
    }
}

impl KeyBuilder {
    pub fn new() -> KeyBuilder {
        KeyBuilder { hasher: Sha256::new() }
    }

    /// Labelled text; the length is hashed so that two fields cannot run together.
    pub fn text(&mut self, label: &str, text: &str) -> &mut Self {
        self.hasher.update(label.as_bytes());
        self.hasher.update((text.len() as u64).to_le_bytes());
        self.hasher.update(text.as_bytes());
        self
    }

    pub fn file(&mut self, path: &Path) -> Result<&mut Self> {
        let bytes = fs::read(path).map_err(io(path))?;
        self.hasher.update(path.to_string_lossy().as_bytes());
        self.hasher.update((bytes.len() as u64).to_le_bytes());
        self.hasher.update(&bytes);
        Ok(self)
    }

    pub fn finish(&self) -> String {
        let digest = self.hasher.clone().finalize();
        digest.iter().map(|b| format!("{b:02x}")).collect()
    }
}

// ---- simulator ----

/// A shared library mapped into this process, found by its file name's stem in
/// /proc/self/maps. libngspice is linked at run time, so the key hashes the file
/// that was actually loaded.
pub fn loaded_library(stem: &str) -> Result<PathBuf> {
    let maps = fs::read_to_string("/proc/self/maps").map_err(io("/proc/self/maps"))?;
    maps.lines()
        .filter_map(|line| line.split_whitespace().nth(5))
        .map(PathBuf::from)
        .find(|path| {
            path.file_name()
                .map(|name| name.to_string_lossy().starts_with(&format!("{stem}.so")))
                .unwrap_or(false)
        })
        .ok_or_else(|| Error::Cache(format!("no {stem}.so is mapped into this process")))
}

/// First executable file of that name on PATH.
pub fn program_on_path(name: &str) -> Result<PathBuf> {
    let path = std::env::var_os("PATH").ok_or_else(|| Error::Cache("PATH is not set".to_string()))?;
    std::env::split_paths(&path)
        .map(|dir| dir.join(name))
        .find(|candidate| {
            use std::os::unix::fs::PermissionsExt;
            fs::metadata(candidate).map(|m| m.is_file() && m.permissions().mode() & 0o111 != 0).unwrap_or(false)
        })
        .ok_or_else(|| Error::Cache(format!("no program {name} on PATH")))
}

/// ngspice's own start-up file for the install that holds `binary`:
/// $SPICE_LIB_DIR/scripts/spinit, else PREFIX/share/ngspice/scripts/spinit.
pub fn system_spinit(binary: &Path) -> Result<PathBuf> {
    let lib_dir = match std::env::var_os("SPICE_LIB_DIR") {
        Some(dir) => PathBuf::from(dir),
        None => {
            let prefix = binary.parent().and_then(Path::parent).ok_or_else(|| {
                Error::Cache(format!("{} lies in no install prefix", binary.display()))
            })?;
            prefix.join("share/ngspice")
        }
    };
    let spinit = lib_dir.join("scripts/spinit");
    if !spinit.is_file() {
        return Err(Error::Cache(format!("ngspice start-up file {} not found", spinit.display())));
    }
    Ok(spinit)
}

/// Code models and OSDI files that a start-up text loads, with whether each exists.
fn loaded_files(startup: &str) -> Result<Vec<(PathBuf, bool)>> {
    let mut files = Vec::new();
    for line in startup.lines() {
        let mut words = line.split_whitespace();
        let (Some(command), Some(path)) = (words.next(), words.next()) else { continue };
        if !(command.eq_ignore_ascii_case("codemodel") || command.eq_ignore_ascii_case("osdi")) {
            continue;
        }
        let path = PathBuf::from(expand(path.trim_matches(|c| c == '"' || c == '\''))?);
        let present = path.is_file();
        files.push((path, present));
    }
    Ok(files)
}

impl KeyBuilder {
    /// The simulator that runs a deck: its binary (libngspice or the ngspice program),
    /// ngspice's own start-up file, the kit's start-up text, and every code model or
    /// OSDI file that either loads. ngspice's own file names some files that an install
    /// leaves out, inside conditions that skip them, so those are keyed as absent; a
    /// file that the kit's start-up text names must exist.
    pub fn simulator(&mut self, binary: &Path, kit_startup: &str) -> Result<&mut Self> {
        let spinit = system_spinit(binary)?;
        let system = fs::read_to_string(&spinit).map_err(io(&spinit))?;
        self.file(binary)?;
        self.file(&spinit)?;
        self.text("kit start-up", kit_startup);
        for (path, present) in loaded_files(&system)? {
            if present {
                self.file(&path)?;
            } else {
                self.text("absent", &path.to_string_lossy());
            }
        }
        for (path, present) in loaded_files(kit_startup)? {
            if !present {
                return Err(Error::Deck(format!("the kit's start-up file loads {}, which is not found", path.display())));
            }
            self.file(&path)?;
        }
        Ok(self)
    }
}

/// Hash of the running characteriser, so that a new build misses every entry.
pub fn build_identity() -> Result<String> {
    let exe = std::env::current_exe().map_err(io("current executable"))?;
    let mut key = KeyBuilder::new();
    key.file(&exe)?;
    Ok(key.finish())
}

// ---- include closure ----

/// Every file that a deck reads, directly or through `.include`, `.inc` and `.lib`.
/// A `.lib FILE SECTION` line follows only the lines of that section.
pub fn include_closure(deck: &Path) -> Result<Vec<PathBuf>> {
    let mut seen: BTreeSet<(PathBuf, String)> = BTreeSet::new();
    let mut files: BTreeSet<PathBuf> = BTreeSet::new();
    walk(deck, None, &mut seen, &mut files)?;
    files.remove(deck);
    Ok(files.into_iter().collect())
}

/// Every file that `.lib MODELS SECTION` reads, the models file included.
pub fn section_closure(models: &Path, section: &str) -> Result<Vec<PathBuf>> {
    let text = fs::read_to_string(models).map_err(io(models))?;
    let opens = |line: &str| {
        let words: Vec<&str> = line.split_whitespace().collect();
        words.len() == 2 && words[0].eq_ignore_ascii_case(".lib") && words[1].eq_ignore_ascii_case(section)
    };
    if !text.lines().any(opens) {
        return Err(Error::Deck(format!("{} has no section {section}", models.display())));
    }
    let mut seen: BTreeSet<(PathBuf, String)> = BTreeSet::new();
    let mut files: BTreeSet<PathBuf> = BTreeSet::new();
    walk(models, Some(section), &mut seen, &mut files)?;
    Ok(files.into_iter().collect())
}

fn walk(
    path: &Path,
    section: Option<&str>,
    seen: &mut BTreeSet<(PathBuf, String)>,
    files: &mut BTreeSet<PathBuf>,
) -> Result<()> {
    let mark = (path.to_path_buf(), section.unwrap_or("").to_ascii_lowercase());
    if !seen.insert(mark) {
        return Ok(());
    }
    let text = fs::read_to_string(path).map_err(io(path))?;
    files.insert(path.to_path_buf());
    let base = path.parent().unwrap_or(Path::new("."));

    let mut inside = section.is_none();
    for raw in text.lines() {
        let words: Vec<&str> = raw.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let first = first.to_ascii_lowercase();

        // section bounds
        if let Some(wanted) = section {
            if (first == ".lib" && words.len() == 2) && words[1].eq_ignore_ascii_case(wanted) {
                inside = true;
                continue;
            }
            if first == ".endl" && inside {
                inside = false;
                continue;
            }
        }
        if !inside {
            continue;
        }

        match (first.as_str(), words.len()) {
            (".include" | ".inc", 2..) => {
                let target = resolve(base, words[1])?;
                walk(&target, None, seen, files)?;
            }
            (".lib", 3..) => {
                let target = resolve(base, words[1])?;
                walk(&target, Some(words[2]), seen, files)?;
            }
            _ => {}
        }
    }
    Ok(())
}

fn resolve(base: &Path, word: &str) -> Result<PathBuf> {
    let name = expand(word.trim_matches(|c| c == '"' || c == '\''))?;
    let path = PathBuf::from(&name);
    let path = if path.is_absolute() { path } else { base.join(path) };
    if !path.is_file() {
        return Err(Error::Deck(format!("include {} not found", path.display())));
    }
    Ok(path)
}

/// OSDI files that a start-up file loads with `osdi 'PATH'`.
pub fn osdi_files(spiceinit: &str) -> Result<Vec<PathBuf>> {
    let mut out = Vec::new();
    for line in spiceinit.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first().map(|w| w.eq_ignore_ascii_case("osdi")) == Some(true) && words.len() >= 2 {
            let path = PathBuf::from(expand(words[1].trim_matches(|c| c == '"' || c == '\''))?);
            if !path.is_file() {
                return Err(Error::Deck(format!("osdi file {} not found", path.display())));
            }
            out.push(path);
        }
    }
    Ok(out)
}

// ---- store ----

pub struct Cache {
    dir: PathBuf,
}

impl Cache {
    pub fn new(dir: impl Into<PathBuf>) -> Cache {
        Cache { dir: dir.into() }
    }

    fn path(&self, key: &str) -> PathBuf {
        self.dir.join(format!("{key}.json"))
    }

    /// A hit that does not parse or fails `complete` is a miss.
    pub fn get<T: DeserializeOwned>(&self, key: &str, complete: impl Fn(&T) -> bool) -> Option<T> {
        let text = fs::read_to_string(self.path(key)).ok()?;
        let value: T = serde_json::from_str(&text).ok()?;
        complete(&value).then_some(value)
    }

    /// Written under a temporary name and renamed, so a killed worker leaves no partial entry.
    pub fn put<T: Serialize>(&self, key: &str, value: &T) -> Result<()> {
        fs::create_dir_all(&self.dir).map_err(io(&self.dir))?;
        let text = serde_json::to_string_pretty(value)
            .map_err(|e| Error::Cache(format!("cannot encode entry {key}: {e}")))?;
        write_atomic(&self.path(key), &text)
    }
}

pub fn write_atomic(path: &Path, text: &str) -> Result<()> {
    let tmp = path.with_extension(format!("tmp{}", std::process::id()));
    fs::write(&tmp, text).map_err(io(&tmp))?;
    fs::rename(&tmp, path).map_err(io(path))
}

#[cfg(test)]
mod tests {
    use super::*;
    use serde::Deserialize;

    #[derive(Serialize, Deserialize, PartialEq, Debug)]
    struct Entry {
        states: Vec<f64>,
    }

    /// Folder of one test, removed when dropped.
    fn scratch(name: &str) -> tempfile::TempDir {
        tempfile::Builder::new().prefix(&format!("foldleak-cache-{name}-")).tempdir().unwrap()
    }

    fn deck_key(deck: &Path, options: &str) -> String {
        let mut key = KeyBuilder::new();
        key.file(deck).unwrap();
        for file in include_closure(deck).unwrap() {
            key.file(&file).unwrap();
        }
        key.text("options", options);
        key.finish()
    }

    #[test]
    fn changed_include_misses() {
        let folder = scratch("include");
        let dir = folder.path();
        fs::write(dir.join("deck.sp"), "t\n.lib models.lib tt\n.include cell.sp\n.end\n").unwrap();
        fs::write(dir.join("models.lib"), ".lib tt\n.include tt.mod\n.endl\n.lib ss\n.include ss.mod\n.endl\n").unwrap();
        fs::write(dir.join("tt.mod"), "* tt\n.include inner.mod\n").unwrap();
        fs::write(dir.join("inner.mod"), "* v1\n").unwrap();
        fs::write(dir.join("ss.mod"), "* ss\n").unwrap();
        fs::write(dir.join("cell.sp"), "* cell\n").unwrap();

        let files = include_closure(&dir.join("deck.sp")).unwrap();
        let names: Vec<String> =
            files.iter().map(|p| p.file_name().unwrap().to_string_lossy().into_owned()).collect();
        assert_eq!(names, vec!["cell.sp", "inner.mod", "models.lib", "tt.mod"], "found {names:?}");

        let before = deck_key(&dir.join("deck.sp"), "gmin=1e-18");
        fs::write(dir.join("inner.mod"), "* v2\n").unwrap();
        let after = deck_key(&dir.join("deck.sp"), "gmin=1e-18");
        assert_ne!(before, after, "a changed file two includes deep kept the key");

        // the unused section is not part of the key
        fs::write(dir.join("ss.mod"), "* ss changed\n").unwrap();
        assert_eq!(after, deck_key(&dir.join("deck.sp"), "gmin=1e-18"));
    }

    #[test]
    fn section_closure_follows_one_section() {
        let folder = scratch("section");
        let dir = folder.path();
        fs::write(dir.join("models.lib"), ".lib tt\n.include tt.mod\n.endl\n.lib ss\n.include ss.mod\n.endl\n").unwrap();
        fs::write(dir.join("tt.mod"), "* tt\n.include inner.mod\n").unwrap();
        fs::write(dir.join("inner.mod"), "* inner\n").unwrap();
        fs::write(dir.join("ss.mod"), "* ss\n").unwrap();

        let files = section_closure(&dir.join("models.lib"), "TT").unwrap();
        let names: Vec<String> =
            files.iter().map(|p| p.file_name().unwrap().to_string_lossy().into_owned()).collect();
        assert_eq!(names, vec!["inner.mod", "models.lib", "tt.mod"], "found {names:?}");

        let err = section_closure(&dir.join("models.lib"), "ff").unwrap_err().to_string();
        assert!(err.contains("no section ff"), "found: {err}");
    }

    #[test]
    fn changed_include_of_a_written_out_section_misses() {
        let folder = scratch("written-out");
        let dir = folder.path();
        fs::create_dir_all(dir.join("models")).unwrap();
        fs::write(dir.join("models/models.lib"), ".lib tt\n.param corner=1\n.include tt.mod\n.endl\n.lib ss\n.include ss.mod\n.endl\n").unwrap();
        fs::write(dir.join("models/tt.mod"), "* tt\n.include inner.mod\n").unwrap();
        fs::write(dir.join("models/inner.mod"), "* v1\n").unwrap();
        fs::write(dir.join("models/ss.mod"), "* ss\n").unwrap();
        fs::write(dir.join("cell.sp"), "* cell\n").unwrap();
        let render = || {
            let lines = crate::kit::models::section_lines(&dir.join("models/models.lib"), "tt").unwrap();
            fs::write(dir.join("deck.sp"), format!("t\n{}\n.include cell.sp\n.end\n", lines.join("\n"))).unwrap();
            deck_key(&dir.join("deck.sp"), "gmin=1e-18")
        };

        let before = render();
        let files = include_closure(&dir.join("deck.sp")).unwrap();
        let names: Vec<String> =
            files.iter().map(|p| p.file_name().unwrap().to_string_lossy().into_owned()).collect();
        assert_eq!(names, vec!["cell.sp", "inner.mod", "tt.mod"], "found {names:?}");

        // a file two includes deep
        fs::write(dir.join("models/inner.mod"), "* v2\n").unwrap();
        let after = render();
        assert_ne!(before, after, "a changed file under the written-out section kept the key");

        // the section's own lines
        fs::write(dir.join("models/models.lib"), ".lib tt\n.param corner=2\n.include tt.mod\n.endl\n.lib ss\n.include ss.mod\n.endl\n").unwrap();
        let edited = render();
        assert_ne!(after, edited, "a changed .param of the section kept the key");

        // the unused section is not part of the key
        fs::write(dir.join("models/ss.mod"), "* ss changed\n").unwrap();
        assert_eq!(edited, render());
    }

    #[test]
    fn changed_option_misses() {
        let folder = scratch("option");
        let dir = folder.path();
        fs::write(dir.join("deck.sp"), "t\n.end\n").unwrap();
        let a = deck_key(&dir.join("deck.sp"), "gmin=1e-18");
        let b = deck_key(&dir.join("deck.sp"), "gmin=1e-17");
        assert_ne!(a, b);
    }

    #[test]
    fn missing_include_fails() {
        let folder = scratch("missing");
        let dir = folder.path();
        fs::write(dir.join("deck.sp"), "t\n.include gone.sp\n.end\n").unwrap();
        assert!(include_closure(&dir.join("deck.sp")).is_err());
    }

    /// A made-up ngspice install: PREFIX/lib/libngspice.so, its start-up file and one code model.
    fn install(dir: &Path) -> (PathBuf, PathBuf, PathBuf) {
        let library = dir.join("lib/libngspice.so");
        let spinit = dir.join("share/ngspice/scripts/spinit");
        let model = dir.join("lib/ngspice/analog.cm");
        for path in [&library, &spinit, &model] {
            fs::create_dir_all(path.parent().unwrap()).unwrap();
        }
        fs::write(&library, "library 1").unwrap();
        fs::write(&model, "model 1").unwrap();
        let text = format!("if $?xspice_enabled\n codemodel {}\n codemodel {}/absent.cm\nend\n", model.display(), dir.display());
        fs::write(&spinit, text).unwrap();
        (library, spinit, model)
    }

    fn simulator_key(binary: &Path, startup: &str) -> String {
        let mut key = KeyBuilder::new();
        key.simulator(binary, startup).unwrap();
        key.finish()
    }

    #[test]
    fn changed_simulator_misses() {
        let folder = scratch("simulator");
        let (library, spinit, model) = install(folder.path());
        let kit_startup = "set ngbehavior=hsa\n";
        let base = simulator_key(&library, kit_startup);
        assert_eq!(base, simulator_key(&library, kit_startup), "the same simulator gave two keys");

        fs::write(&library, "library 2").unwrap();
        let rebuilt = simulator_key(&library, kit_startup);
        assert_ne!(base, rebuilt, "a rebuilt library kept the key");

        fs::write(&model, "model 2").unwrap();
        let remodelled = simulator_key(&library, kit_startup);
        assert_ne!(rebuilt, remodelled, "a changed code model kept the key");

        fs::write(folder.path().join("absent.cm"), "new").unwrap();
        let added = simulator_key(&library, kit_startup);
        assert_ne!(remodelled, added, "a code model that appeared kept the key");

        let text = fs::read_to_string(&spinit).unwrap();
        fs::write(&spinit, format!("{text}set x11lineararcs\n")).unwrap();
        let restarted = simulator_key(&library, kit_startup);
        assert_ne!(added, restarted, "a changed ngspice start-up file kept the key");

        assert_ne!(restarted, simulator_key(&library, "set ngbehavior=hs\n"), "a changed kit start-up file kept the key");
    }

    #[test]
    fn kit_startup_naming_an_absent_file_fails() {
        let folder = scratch("startup");
        let (library, _, _) = install(folder.path());
        let startup = format!("osdi '{}/gone.osdi'\n", folder.path().display());
        let mut key = KeyBuilder::new();
        let err = key.simulator(&library, &startup).err().expect("an absent OSDI file passed").to_string();
        assert!(err.contains("gone.osdi"), "found: {err}");
    }

    #[test]
    fn loaded_library_and_program_are_found() {
        // this test binary maps libc, and PATH holds sh
        let libc = loaded_library("libc").unwrap();
        assert!(libc.is_file(), "found {}", libc.display());
        assert!(loaded_library("libnolibrary").is_err());
        assert!(program_on_path("sh").unwrap().is_file());
        assert!(program_on_path("no-such-program-here").is_err());
    }

    #[test]
    fn truncated_or_incomplete_entry_misses() {
        let folder = scratch("entry");
        let dir = folder.path();
        let cache = Cache::new(dir);
        let entry = Entry { states: vec![1.0, 2.0] };
        cache.put("k", &entry).unwrap();
        assert_eq!(cache.get::<Entry>("k", |e| e.states.len() == 2), Some(entry));

        // truncated
        let text = fs::read_to_string(dir.join("k.json")).unwrap();
        fs::write(dir.join("k.json"), &text[..text.len() / 2]).unwrap();
        assert!(cache.get::<Entry>("k", |_| true).is_none());

        // wrong state count
        cache.put("k", &Entry { states: vec![1.0] }).unwrap();
        assert!(cache.get::<Entry>("k", |e| e.states.len() == 2).is_none());
    }
}
