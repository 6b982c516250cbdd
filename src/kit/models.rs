// ---------------------------------------------------------------------------
// kit/models.rs : model library section written out as deck lines
// ---------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use crate::error::{io, Error, Result};
use crate::kit::kit::expand;

/// One statement of a library file, continuation lines joined.
struct Statement {
    line: usize,
    text: String,
}

impl Statement {
    fn words(&self) -> Vec<&str> {
        self.text.split_whitespace().collect()
    }

    fn command(&self) -> String {
        self.words().first().map(|w| w.to_ascii_lowercase()).unwrap_or_default()
    }
}

// ---- reading ----

fn statements(text: &str) -> Vec<Statement> {
    let mut out: Vec<Statement> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.text.push(' ');
                last.text.push_str(rest.trim());
                continue;
            }
        }
        out.push(Statement { line: index + 1, text: line.to_string() });
    }
    out
}

/// The statements between `.lib SECTION` and its `.endl`.
fn section_of(library: &Path, section: &str) -> Result<Vec<Statement>> {
    let text = fs::read_to_string(library).map_err(io(library))?;
    let fail = |message: String| Error::Kit(format!("{} section {section}: {message}", library.display()));

    let mut found = None;
    let mut open: Option<(String, usize)> = None;
    let mut body = Vec::new();
    for statement in statements(&text) {
        let words = statement.words();
        match (statement.command().as_str(), words.len()) {
            (".lib", 2) => {
                if let Some((name, line)) = &open {
                    return Err(fail(format!(
                        "section {name} opened at line {line} is not closed before line {}",
                        statement.line
                    )));
                }
                if words[1].eq_ignore_ascii_case(section) {
                    if found.is_some() {
                        return Err(fail(format!("defined a second time at line {}", statement.line)));
                    }
                    found = Some(statement.line);
                }
                open = Some((words[1].to_string(), statement.line));
            }
            (".endl", _) => {
                if open.take().is_none() {
                    return Err(fail(format!(".endl at line {} closes no section", statement.line)));
                }
            }
            _ => {
                let inside = open.as_ref().is_some_and(|(name, _)| name.eq_ignore_ascii_case(section));
                if inside {
                    body.push(statement);
                }
            }
        }
    }
    if let Some((name, line)) = open {
        if name.eq_ignore_ascii_case(section) {
            return Err(fail(format!("opened at line {line} and never closed by .endl")));
        }
        return Err(fail(format!("section {name} opened at line {line} is never closed by .endl")));
    }
    if found.is_none() {
        return Err(fail("no such section".to_string()));
    }
    Ok(body)
}

/// Absolute path of a file named in `library`, relative to the library's folder.
fn locate(library: &Path, section: &str, line: usize, word: &str) -> Result<PathBuf> {
    let fail = |message: String| Error::Kit(format!("{} section {section} line {line}: {message}", library.display()));
    let name = expand(word.trim_matches(|c| c == '"' || c == '\'')).map_err(|e| fail(e.to_string()))?;
    let path = PathBuf::from(&name);
    let path = if path.is_absolute() { path } else { library.parent().unwrap_or(Path::new(".")).join(path) };
    if !path.is_file() {
        return Err(fail(format!("included file {} not found", path.display())));
    }
    let text = path.to_string_lossy().into_owned();
    if text.contains(char::is_whitespace) {
        return Err(fail(format!("path '{text}' holds white space")));
    }
    Ok(path)
}

// ---- section ----

/// Deck lines that stand in for `.lib LIBRARY SECTION`: the section's `.param`, `.include`
/// and nested `.lib FILE NAME` statements in order, with every file path made absolute.
/// Any other statement fails, because nothing shows that it would load the same way.
pub fn section_lines(library: &Path, section: &str) -> Result<Vec<String>> {
    let library = std::path::absolute(library).map_err(io(library))?;
    let fail = |line: usize, message: String| {
        Error::Kit(format!("{} section {section} line {line}: {message}", library.display()))
    };

    let mut lines = Vec::new();
    for statement in section_of(&library, section)? {
        let words = statement.words();
        match (statement.command().as_str(), words.len()) {
            (".param", 2..) => lines.push(statement.text.clone()),
            (".include" | ".inc", 2) => {
                let path = locate(&library, section, statement.line, words[1])?;
                lines.push(format!(".include {}", path.display()));
            }
            (".lib", 3) => {
                let path = locate(&library, section, statement.line, words[1])?;
                section_of(&path, words[2])?;
                lines.push(format!(".lib {} {}", path.display(), words[2]));
            }
            _ => {
                return Err(fail(statement.line, format!("'{}' cannot be written out", statement.text)));
            }
        }
    }
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    struct Scratch(PathBuf);

    impl Scratch {
        fn new(name: &str) -> Scratch {
            let dir = std::env::temp_dir().join(format!("foldleak-models-{name}-{}", std::process::id()));
            let _ = fs::remove_dir_all(&dir);
            fs::create_dir_all(dir.join("inner")).unwrap();
            Scratch(dir)
        }

        fn write(&self, name: &str, text: &str) -> PathBuf {
            let path = self.0.join(name);
            fs::write(&path, text).unwrap();
            path
        }
    }

    impl Drop for Scratch {
        fn drop(&mut self) {
            let _ = fs::remove_dir_all(&self.0);
        }
    }

    const LIBRARY: &str = "\
* made-up model library
.param outside=1

.LIB tt
  .param corner=1
  .param vth_shift
  + = 0.01
* a comment inside
  .include inner/tt.mod
  .lib nested.lib fast
.ENDL tt

.lib ss
.param corner=2
.include inner/ss.mod
.endl ss
";

    fn library(scratch: &Scratch) -> PathBuf {
        scratch.write("inner/tt.mod", "* tt\n");
        scratch.write("inner/ss.mod", "* ss\n");
        scratch.write("nested.lib", ".lib fast\n.param speed=2\n.endl\n");
        scratch.write("models.lib", LIBRARY)
    }

    #[test]
    fn right_section_only() {
        let scratch = Scratch::new("section");
        let path = library(&scratch);
        let lines = section_lines(&path, "tt").unwrap();
        let dir = scratch.0.display();
        let expected = [
            ".param corner=1".to_string(),
            ".param vth_shift = 0.01".to_string(),
            format!(".include {dir}/inner/tt.mod"),
            format!(".lib {dir}/nested.lib fast"),
        ];
        assert_eq!(lines, expected);

        let lines = section_lines(&path, "SS").unwrap();
        assert_eq!(lines, [".param corner=2".to_string(), format!(".include {dir}/inner/ss.mod")]);
    }

    #[test]
    fn relative_library_gives_absolute_paths() {
        let scratch = Scratch::new("relative");
        library(&scratch);

        // up to the root from the working folder, then down to the scratch folder
        let cwd = std::env::current_dir().unwrap();
        let up = cwd.iter().skip(1).fold(PathBuf::new(), |path, _| path.join(".."));
        let relative = up.join(scratch.0.strip_prefix("/").unwrap());
        assert!(relative.is_relative());
        let lines = section_lines(&relative.join("models.lib"), "ss").unwrap();
        let include = lines[1].strip_prefix(".include ").unwrap();
        assert!(Path::new(include).is_absolute(), "found {include}");
        assert!(Path::new(include).is_file(), "found {include}");
    }

    #[test]
    fn missing_section_fails() {
        let scratch = Scratch::new("missing");
        let path = library(&scratch);
        let err = section_lines(&path, "ff").unwrap_err().to_string();
        assert!(err.contains("models.lib") && err.contains("section ff") && err.contains("no such section"), "found: {err}");
    }

    #[test]
    fn unclosed_section_fails() {
        let scratch = Scratch::new("unclosed");
        scratch.write("inner/tt.mod", "* tt\n");
        let path = scratch.write("models.lib", ".lib tt\n.include inner/tt.mod\n");
        let err = section_lines(&path, "tt").unwrap_err().to_string();
        assert!(err.contains("models.lib") && err.contains("section tt") && err.contains("never closed"), "found: {err}");

        // a section left open runs into the next one
        let path = scratch.write("models.lib", ".lib tt\n.include inner/tt.mod\n.lib ss\n.endl\n");
        let err = section_lines(&path, "tt").unwrap_err().to_string();
        assert!(err.contains("not closed before line 3"), "found: {err}");
    }

    #[test]
    fn missing_include_fails() {
        let scratch = Scratch::new("include");
        let path = scratch.write("models.lib", ".lib tt\n.param a=1\n.include inner/gone.mod\n.endl\n");
        let err = section_lines(&path, "tt").unwrap_err().to_string();
        assert!(err.contains("models.lib") && err.contains("section tt") && err.contains("gone.mod"), "found: {err}");

        // a nested library that lacks its section
        scratch.write("nested.lib", ".lib slow\n.endl\n");
        let path = scratch.write("models.lib", ".lib tt\n.lib nested.lib fast\n.endl\n");
        let err = section_lines(&path, "tt").unwrap_err().to_string();
        assert!(err.contains("nested.lib") && err.contains("section fast"), "found: {err}");
    }

    #[test]
    fn other_statement_fails() {
        let scratch = Scratch::new("other");
        let path = scratch.write("models.lib", ".lib tt\n.model n1 nmos level=1\n.endl\n");
        let err = section_lines(&path, "tt").unwrap_err().to_string();
        assert!(err.contains("line 2") && err.contains(".model n1"), "found: {err}");
    }
}
