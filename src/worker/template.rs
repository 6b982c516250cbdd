// ---------------------------------------------------------------------------
// worker/template.rs : deck templates with named fields
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};

use crate::error::{io, Error, Result};

/// Replaces every `{name}` of a template. An unknown or unused name fails.
pub fn fill(template: &str, values: &[(&str, String)]) -> Result<String> {
    let mut out = String::with_capacity(template.len());
    let mut used = BTreeSet::new();
    let mut rest = template;
    while let Some(open) = rest.find('{') {
        out.push_str(&rest[..open]);
        let close = rest[open..]
            .find('}')
            .ok_or_else(|| Error::Deck(format!("template has an unclosed '{{' in '{}'", &rest[open..].lines().next().unwrap_or(""))))?;
        let name = &rest[open + 1..open + close];
        let (_, value) = values
            .iter()
            .find(|(key, _)| *key == name)
            .ok_or_else(|| Error::Deck(format!("template names unknown field {{{name}}}")))?;
        out.push_str(value);
        used.insert(name);
        rest = &rest[open + close + 1..];
    }
    out.push_str(rest);
    if let Some((name, _)) = values.iter().find(|(key, _)| !used.contains(key)) {
        return Err(Error::Deck(format!("template has no field {{{name}}}")));
    }
    Ok(out)
}

/// Empties a worker's run folder and removes its output, so that a failed run
/// leaves neither behind.
pub fn fresh_run(run_dir: &Path, output: &Path) -> Result<()> {
    if output.exists() {
        fs::remove_file(output).map_err(io(output))?;
    }
    if run_dir.exists() {
        fs::remove_dir_all(run_dir).map_err(io(run_dir))?;
    }
    fs::create_dir_all(run_dir).map_err(io(run_dir))
}

/// Renders a kit's deck template into the run folder beside the cell netlist, and
/// returns the deck's text and path.
pub fn write_deck(
    run_dir: &Path,
    template_path: &Path,
    render: impl FnOnce(&str) -> Result<String>,
    netlist: &str,
) -> Result<(String, PathBuf)> {
    let template = fs::read_to_string(template_path).map_err(io(template_path))?;
    let deck = render(&template)?;
    let name = template_path.file_name().ok_or_else(|| Error::Deck(format!("{} names no file", template_path.display())))?;
    let deck_path = run_dir.join(name);
    fs::write(run_dir.join("cell.sp"), netlist).map_err(io(run_dir.join("cell.sp")))?;
    fs::write(&deck_path, &deck).map_err(io(&deck_path))?;
    Ok((deck, deck_path))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_field_filled_once() {
        assert_eq!(fill("a {x} b {x}", &[("x", "1".into())]).unwrap(), "a 1 b 1");
        assert!(fill("a {x} {y}", &[("x", "1".into())]).is_err(), "an unknown field passed");
        assert!(fill("a {x}", &[("x", "1".into()), ("y", "2".into())]).is_err(), "an unused value passed");
        assert!(fill("a {x", &[("x", "1".into())]).is_err(), "an unclosed field passed");
    }
}
