// ---------------------------------------------------------------------------
// worker/template.rs : deck templates with named fields
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;

use crate::error::{Error, Result};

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
