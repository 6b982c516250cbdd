// ---------------------------------------------------------------------------
// cache.rs : result cache keyed by deck, includes and options
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};

use serde::de::DeserializeOwned;
use serde::Serialize;
use sha2::{Digest, Sha256};

use crate::error::{io, Error, Result};
use crate::kit::expand;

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

    struct Scratch(PathBuf);

    impl std::ops::Deref for Scratch {
        type Target = PathBuf;

        fn deref(&self) -> &PathBuf {
            &self.0
        }
    }

    impl Drop for Scratch {
        fn drop(&mut self) {
            let _ = fs::remove_dir_all(&self.0);
        }
    }

    fn scratch(name: &str) -> Scratch {
        let dir = std::env::temp_dir().join(format!("foldleak-cache-{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(&dir).unwrap();
        Scratch(dir)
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
        let dir = scratch("include");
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
    fn changed_include_of_a_written_out_section_misses() {
        let dir = scratch("section");
        fs::create_dir_all(dir.join("models")).unwrap();
        fs::write(dir.join("models/models.lib"), ".lib tt\n.param corner=1\n.include tt.mod\n.endl\n.lib ss\n.include ss.mod\n.endl\n").unwrap();
        fs::write(dir.join("models/tt.mod"), "* tt\n.include inner.mod\n").unwrap();
        fs::write(dir.join("models/inner.mod"), "* v1\n").unwrap();
        fs::write(dir.join("models/ss.mod"), "* ss\n").unwrap();
        fs::write(dir.join("cell.sp"), "* cell\n").unwrap();
        let render = || {
            let lines = crate::models::section_lines(&dir.join("models/models.lib"), "tt").unwrap();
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
        let dir = scratch("option");
        fs::write(dir.join("deck.sp"), "t\n.end\n").unwrap();
        let a = deck_key(&dir.join("deck.sp"), "gmin=1e-18");
        let b = deck_key(&dir.join("deck.sp"), "gmin=1e-17");
        assert_ne!(a, b);
    }

    #[test]
    fn missing_include_fails() {
        let dir = scratch("missing");
        fs::write(dir.join("deck.sp"), "t\n.include gone.sp\n.end\n").unwrap();
        assert!(include_closure(&dir.join("deck.sp")).is_err());
    }

    #[test]
    fn truncated_or_incomplete_entry_misses() {
        let dir = scratch("entry");
        let cache = Cache::new(dir.as_path());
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
