// ---------------------------------------------------------------------------
// tests/layout.rs : import graph of src/, its circles and forbidden edges
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::fs;
use std::path::Path;

/// Files of src/ by path under src/, each with the files it names.
type Graph = BTreeMap<String, BTreeSet<String>>;

/// The worker sits below these folders and must not import them.
const ABOVE_WORKER: [&str; 2] = ["check/", "study/"];

// ===========================================================================
// Reading
// ===========================================================================

fn read_tree(root: &Path) -> Result<BTreeMap<String, String>, String> {
    let mut sources = BTreeMap::new();
    let mut folders = vec![root.to_path_buf()];
    while let Some(folder) = folders.pop() {
        for entry in fs::read_dir(&folder).map_err(|e| format!("{}: {e}", folder.display()))? {
            let path = entry.map_err(|e| format!("{}: {e}", folder.display()))?.path();
            if path.is_dir() {
                folders.push(path);
            } else if path.extension().is_some_and(|ext| ext == "rs") {
                let text = fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
                let relative = path.strip_prefix(root).expect("walked under the root");
                let name: Vec<String> = relative.components().map(|c| c.as_os_str().to_string_lossy().into_owned()).collect();
                sources.insert(name.join("/"), text);
            }
        }
    }
    if sources.is_empty() {
        return Err(format!("{} holds no .rs file", root.display()));
    }
    Ok(sources)
}

// ===========================================================================
// Tokens
// ===========================================================================

fn is_word(token: &str) -> bool {
    token.starts_with(|c: char| c.is_alphabetic() || c == '_')
}

/// Words, `::` and single marks, with comments, strings and characters left out.
fn tokens(file: &str, text: &str) -> Result<Vec<String>, String> {
    let chars: Vec<char> = text.chars().collect();
    let at = |i: usize| chars.get(i).copied();
    let mut found = Vec::new();
    let mut i = 0;
    while let Some(c) = at(i) {
        let next = at(i + 1);
        if c == '/' && next == Some('/') {
            while at(i).is_some_and(|c| c != '\n') {
                i += 1;
            }
        } else if c == '/' && next == Some('*') {
            // block comments nest
            let mut depth = 0;
            loop {
                match (at(i), at(i + 1)) {
                    (Some('/'), Some('*')) => {
                        depth += 1;
                        i += 2;
                    }
                    (Some('*'), Some('/')) => {
                        depth -= 1;
                        i += 2;
                        if depth == 0 {
                            break;
                        }
                    }
                    (Some(_), _) => i += 1,
                    (None, _) => return Err(format!("{file}: a block comment never closes")),
                }
            }
        } else if c == '"' {
            i = string_end(file, &chars, i + 1)?;
        } else if c == '\'' {
            // a character literal, or else the mark of a lifetime or label
            if next == Some('\\') {
                let close = (i + 2..chars.len()).find(|&j| chars[j] == '\'');
                i = close.ok_or_else(|| format!("{file}: a character literal never closes"))? + 1;
            } else if at(i + 2) == Some('\'') {
                i += 3;
            } else {
                i += 1;
            }
        } else if c.is_alphanumeric() || c == '_' {
            let start = i;
            while at(i).is_some_and(|c| c.is_alphanumeric() || c == '_') {
                i += 1;
            }
            let word: String = chars[start..i].iter().collect();
            let raw_word = at(i) == Some('#') && at(i + 1).is_some_and(|c| c.is_alphabetic() || c == '_');
            match (word.as_str(), at(i)) {
                ("r", Some('#')) if raw_word => i += 1,
                ("b" | "c", Some('"')) => i = string_end(file, &chars, i + 1)?,
                ("r" | "br" | "cr", Some('"' | '#')) => i = raw_string_end(file, &chars, i)?,
                _ => found.push(word),
            }
        } else if c == ':' && next == Some(':') {
            found.push("::".to_string());
            i += 2;
        } else {
            if !c.is_whitespace() {
                found.push(c.to_string());
            }
            i += 1;
        }
    }
    Ok(found)
}

fn string_end(file: &str, chars: &[char], mut i: usize) -> Result<usize, String> {
    while let Some(&c) = chars.get(i) {
        match c {
            '\\' => i += 2,
            '"' => return Ok(i + 1),
            _ => i += 1,
        }
    }
    Err(format!("{file}: a string never closes"))
}

fn raw_string_end(file: &str, chars: &[char], mut i: usize) -> Result<usize, String> {
    let hashes = chars[i..].iter().take_while(|&&c| c == '#').count();
    i += hashes;
    if chars.get(i) != Some(&'"') {
        return Err(format!("{file}: a raw string has no opening quote"));
    }
    let close: Vec<char> = std::iter::once('"').chain(std::iter::repeat_n('#', hashes)).collect();
    (i + 1..chars.len())
        .find(|&j| chars[j..].starts_with(&close))
        .map(|j| j + close.len())
        .ok_or_else(|| format!("{file}: a raw string never closes"))
}

// ===========================================================================
// Paths
// ===========================================================================

/// Module path of a file: `worker/results.rs` is worker::results, `kit/mod.rs` is kit.
fn module_of(file: &str) -> Vec<String> {
    let mut parts: Vec<String> = file.trim_end_matches(".rs").split('/').map(str::to_string).collect();
    let root = parts.len() == 1 && matches!(parts[0].as_str(), "lib" | "main");
    if root || parts.last().is_some_and(|last| last == "mod") {
        parts.pop();
    }
    parts
}

fn shown(path: &[String]) -> String {
    std::iter::once("crate").chain(path.iter().map(String::as_str)).collect::<Vec<_>>().join("::")
}

/// The file that holds a module path: the longest leading part that is a file, since
/// the rest names items or inline modules of that file.
fn file_of(path: &[String], files: &BTreeSet<String>) -> Option<String> {
    (1..=path.len()).rev().find_map(|length| {
        let stem = path[..length].join("/");
        [format!("{stem}.rs"), format!("{stem}/mod.rs")].into_iter().find(|name| files.contains(name))
    })
}

/// Reads one use tree or expression path at `at` under `prefix`, and returns the
/// index past it.
fn tree(file: &str, tokens: &[String], at: usize, prefix: &[String], paths: &mut Vec<Vec<String>>) -> Result<usize, String> {
    let named = |at: usize| tokens.get(at).map_or("the end of the file".to_string(), |t| format!("`{t}`"));
    let past_alias = |at: usize| if tokens.get(at).is_some_and(|t| t == "as") { at + 2 } else { at };
    match tokens.get(at).map(String::as_str) {
        Some("*") => {
            paths.push(prefix.to_vec());
            Ok(at + 1)
        }
        Some("self") => {
            paths.push(prefix.to_vec());
            Ok(past_alias(at + 1))
        }
        Some("{") => {
            let mut at = at + 1;
            if tokens.get(at).is_some_and(|t| t == "}") {
                return Err(format!("{file}: an empty use group under `{}` names no module", shown(prefix)));
            }
            loop {
                at = tree(file, tokens, at, prefix, paths)?;
                match tokens.get(at).map(String::as_str) {
                    Some(",") if tokens.get(at + 1).is_some_and(|t| t == "}") => return Ok(at + 2),
                    Some(",") => at += 1,
                    Some("}") => return Ok(at + 1),
                    _ => return Err(format!("{file}: a use group under `{}` never closes", shown(prefix))),
                }
            }
        }
        Some(word) if is_word(word) => {
            let mut path = prefix.to_vec();
            path.push(word.to_string());
            let deeper = tokens.get(at + 1).is_some_and(|t| t == "::") && tokens.get(at + 2).is_some_and(|t| t != "<");
            if deeper {
                tree(file, tokens, at + 2, &path, paths)
            } else {
                paths.push(path);
                Ok(past_alias(at + 1))
            }
        }
        _ => Err(format!("{file}: `{}::` is followed by {} and names no module", shown(prefix), named(at))),
    }
}

/// Files named by the `crate::`, `super::` and `self::` paths of one file.
fn imports(file: &str, text: &str, files: &BTreeSet<String>) -> Result<BTreeSet<String>, String> {
    let tokens = tokens(file, text)?;
    let own = module_of(file);
    let mut inline: Vec<(String, usize)> = Vec::new();
    let mut depth = 0usize;
    let mut found = BTreeSet::new();
    let mut i = 0;
    while i < tokens.len() {
        let token = tokens[i].as_str();
        let starts_path = matches!(token, "crate" | "super" | "self")
            && tokens.get(i + 1).is_some_and(|t| t == "::")
            && (i == 0 || !matches!(tokens[i - 1].as_str(), "::" | "$"));

        if token == "mod" && tokens.get(i + 2).is_some_and(|t| t == "{") {
            inline.push((tokens[i + 1].clone(), depth));
            i += 2;
        } else if token == "{" {
            depth += 1;
            i += 1;
        } else if token == "}" {
            depth = depth.checked_sub(1).ok_or_else(|| format!("{file}: a brace closes that never opened"))?;
            if inline.last().is_some_and(|(_, opened)| *opened == depth) {
                inline.pop();
            }
            i += 1;
        } else if starts_path {
            let mut module: Vec<String> = own.iter().cloned().chain(inline.iter().map(|(name, _)| name.clone())).collect();
            let mut at = i + 2;
            if token == "crate" {
                module.clear();
            } else if token == "super" {
                at = i;
                while tokens.get(at).is_some_and(|t| t == "super") && tokens.get(at + 1).is_some_and(|t| t == "::") {
                    module.pop().ok_or_else(|| format!("{file}: super:: reaches above the crate root"))?;
                    at += 2;
                }
            }
            let mut paths = Vec::new();
            i = tree(file, &tokens, at, &module, &mut paths)?;
            for path in paths {
                let target = file_of(&path, files).ok_or_else(|| format!("{file}: `{}` names no module", shown(&path)))?;
                if target != file {
                    found.insert(target);
                }
            }
        } else {
            i += 1;
        }
    }
    if depth != 0 {
        return Err(format!("{file}: {depth} brace(s) never close"));
    }
    Ok(found)
}

fn graph(sources: &BTreeMap<String, String>) -> Result<Graph, String> {
    let files: BTreeSet<String> = sources.keys().cloned().collect();
    sources.iter().map(|(file, text)| Ok((file.clone(), imports(file, text, &files)?))).collect()
}

// ===========================================================================
// Circles and forbidden edges
// ===========================================================================

/// Tarjan's walk for strongly connected groups.
struct Walk<'a> {
    graph: &'a Graph,
    index: BTreeMap<&'a str, usize>,
    low: BTreeMap<&'a str, usize>,
    stack: Vec<&'a str>,
    on_stack: BTreeSet<&'a str>,
    groups: Vec<BTreeSet<&'a str>>,
}

impl<'a> Walk<'a> {
    fn visit(&mut self, node: &'a str) {
        let number = self.index.len();
        self.index.insert(node, number);
        self.low.insert(node, number);
        self.stack.push(node);
        self.on_stack.insert(node);

        for next in self.graph.get(node).into_iter().flatten().map(String::as_str) {
            if !self.index.contains_key(next) {
                self.visit(next);
                let low = self.low[node].min(self.low[next]);
                self.low.insert(node, low);
            } else if self.on_stack.contains(next) {
                let low = self.low[node].min(self.index[next]);
                self.low.insert(node, low);
            }
        }

        if self.low[node] == self.index[node] {
            let mut group = BTreeSet::new();
            while let Some(member) = self.stack.pop() {
                self.on_stack.remove(member);
                group.insert(member);
                if member == node {
                    break;
                }
            }
            if group.len() > 1 {
                self.groups.push(group);
            }
        }
    }
}

/// Shortest way round a circle, from its first file back to it.
fn way_round(graph: &Graph, files: &[String]) -> Vec<String> {
    let group: BTreeSet<&str> = files.iter().map(String::as_str).collect();
    let first = *group.first().expect("a circle has files");
    let mut previous: BTreeMap<&str, &str> = BTreeMap::new();
    let mut queue = VecDeque::from([first]);
    while let Some(node) = queue.pop_front() {
        for next in graph.get(node).into_iter().flatten().map(String::as_str).filter(|n| group.contains(n)) {
            if next == first {
                let mut way = vec![node];
                while let Some(&before) = previous.get(way[way.len() - 1]) {
                    way.push(before);
                }
                way.reverse();
                way.push(first);
                return way.into_iter().map(str::to_string).collect();
            }
            if !previous.contains_key(next) {
                previous.insert(next, node);
                queue.push_back(next);
            }
        }
    }
    unreachable!("a strongly connected group leads back to its first file")
}

/// The files of every circle, walking from the files in `starts` first. Circles that
/// share a file are one group.
fn circles_from(graph: &Graph, starts: &[&str]) -> Vec<Vec<String>> {
    let mut walk = Walk {
        graph,
        index: BTreeMap::new(),
        low: BTreeMap::new(),
        stack: Vec::new(),
        on_stack: BTreeSet::new(),
        groups: Vec::new(),
    };
    for node in starts.iter().copied().chain(graph.keys().map(String::as_str)) {
        if !walk.index.contains_key(node) {
            walk.visit(node);
        }
    }
    let mut found: Vec<Vec<String>> =
        walk.groups.iter().map(|group| group.iter().map(|file| file.to_string()).collect()).collect();
    found.sort();
    found
}

fn circles(graph: &Graph) -> Vec<Vec<String>> {
    circles_from(graph, &[])
}

/// Edges from a worker file up into check/ or study/.
fn forbidden(graph: &Graph) -> Vec<String> {
    let mut found = Vec::new();
    for (file, targets) in graph.iter().filter(|(file, _)| file.starts_with("worker/")) {
        for target in targets.iter().filter(|t| ABOVE_WORKER.iter().any(|above| t.starts_with(above))) {
            found.push(format!("{file} -> {target}"));
        }
    }
    found
}

// ===========================================================================
// The source tree
// ===========================================================================

fn source_graph() -> Graph {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    let sources = read_tree(&root).unwrap_or_else(|e| panic!("{e}"));
    let graph = graph(&sources).unwrap_or_else(|e| panic!("{e}"));

    // a reader that found no path at all would pass every check below
    let known = graph.get("worker/characterise.rs").is_some_and(|t| t.contains("worker/results.rs"));
    assert!(known, "worker/characterise.rs -> worker/results.rs not found; the reader has lost its paths");
    graph
}

#[test]
fn no_circle_of_imports_in_src() {
    let graph = source_graph();
    let found = circles(&graph);
    let lines: Vec<String> = found
        .iter()
        .map(|files| format!("{}\n    one way round: {}", files.join(", "), way_round(&graph, files).join(" -> ")))
        .collect();
    assert!(found.is_empty(), "{} circle(s) of imports:\n{}", found.len(), lines.join("\n"));
}

#[test]
fn no_worker_file_imports_check_or_study() {
    let found = forbidden(&source_graph());
    assert!(found.is_empty(), "worker files that import check/ or study/:\n{}", found.join("\n"));
}

// ===========================================================================
// Cases of the reader and the walk
// ===========================================================================

fn made_up(edges: &[(&str, &str)]) -> Graph {
    let mut graph = Graph::new();
    for (from, to) in edges {
        graph.entry(from.to_string()).or_default().insert(to.to_string());
        graph.entry(to.to_string()).or_default();
    }
    graph
}

fn sources(files: &[(&str, &str)]) -> BTreeMap<String, String> {
    files.iter().map(|(name, text)| (name.to_string(), text.to_string())).collect()
}

fn targets<'a>(graph: &'a Graph, file: &str) -> Vec<&'a str> {
    graph[file].iter().map(String::as_str).collect()
}

#[test]
fn a_circle_is_found_from_every_start() {
    let pair = made_up(&[("a.rs", "b.rs"), ("b.rs", "a.rs")]);
    for starts in [["a.rs", "b.rs"], ["b.rs", "a.rs"]] {
        assert_eq!(circles_from(&pair, &starts), [["a.rs", "b.rs"]], "walk from {starts:?}");
    }

    // d only leads into the circle, so a walk from d meets it second-hand
    let three = made_up(&[("a.rs", "b.rs"), ("b.rs", "c.rs"), ("c.rs", "a.rs"), ("d.rs", "a.rs"), ("c.rs", "e.rs")]);
    let expected = [["a.rs", "b.rs", "c.rs"]];
    let nodes: Vec<&str> = three.keys().map(String::as_str).collect();
    for first in &nodes {
        let forward: Vec<&str> = std::iter::once(*first).chain(nodes.iter().copied()).collect();
        let backward: Vec<&str> = std::iter::once(*first).chain(nodes.iter().rev().copied()).collect();
        assert_eq!(circles_from(&three, &forward), expected, "walk from {forward:?}");
        assert_eq!(circles_from(&three, &backward), expected, "walk from {backward:?}");
    }
}

#[test]
fn circles_apart_are_named_apart_and_circles_that_meet_are_one() {
    let apart = made_up(&[("a.rs", "b.rs"), ("b.rs", "a.rs"), ("b.rs", "c.rs"), ("c.rs", "d.rs"), ("d.rs", "c.rs")]);
    assert_eq!(circles(&apart), [["a.rs", "b.rs"], ["c.rs", "d.rs"]]);

    let meeting = made_up(&[("a.rs", "b.rs"), ("b.rs", "a.rs"), ("b.rs", "c.rs"), ("c.rs", "a.rs")]);
    let found = circles(&meeting);
    assert_eq!(found, [["a.rs", "b.rs", "c.rs"]]);
    assert_eq!(way_round(&meeting, &found[0]), ["a.rs", "b.rs", "a.rs"]);
}

#[test]
fn a_diamond_is_no_circle() {
    let graph = made_up(&[("a.rs", "b.rs"), ("a.rs", "c.rs"), ("b.rs", "d.rs"), ("c.rs", "d.rs"), ("d.rs", "e.rs")]);
    assert!(circles(&graph).is_empty(), "found {:?}", circles(&graph));
}

#[test]
fn a_circle_through_super_and_inline_paths_is_found() {
    let tree = sources(&[
        ("worker/a.rs", "use crate::worker::b::Thing;\n"),
        ("worker/b.rs", "use super::c::Other;\n"),
        ("worker/c.rs", "fn go() { crate::worker::a::start(); }\n"),
    ]);
    let graph = graph(&tree).unwrap();
    let found = circles(&graph);
    assert_eq!(found, [["worker/a.rs", "worker/b.rs", "worker/c.rs"]]);
    assert_eq!(way_round(&graph, &found[0]), ["worker/a.rs", "worker/b.rs", "worker/c.rs", "worker/a.rs"]);
}

#[test]
fn a_worker_file_importing_check_or_study_is_named() {
    let tree = sources(&[
        ("worker/run.rs", "use crate::check::oracle::Deck;\nuse crate::worker::cache;\n"),
        ("worker/weight.rs", "fn mean() -> f64 { crate::study::fit::scale() }\n"),
        ("worker/cache.rs", ""),
        ("check/oracle.rs", "use crate::worker::cache::Cache;\n"),
        ("study/fit.rs", "use crate::check::oracle;\n"),
    ]);
    let graph = graph(&tree).unwrap();
    assert_eq!(forbidden(&graph), ["worker/run.rs -> check/oracle.rs", "worker/weight.rs -> study/fit.rs"]);
    assert!(circles(&graph).is_empty());
}

#[test]
fn paths_in_comments_and_strings_are_not_imports() {
    let readback = "// use crate::check::oracle;\n\
        /* crate::study::fit /* nested */ crate::study::fit */\n\
        const NOTE: &str = \"crate::study::fit \\\" crate::check::oracle\";\n\
        const RAW: &str = r#\"use crate::study::fit; \"quoted\"\"#;\n\
        fn pick<'a>(text: &'a str) -> char { if text.is_empty() { '\\'' } else { '{' } }\n\
        #[cfg(test)]\n\
        mod tests {\n\
            use super::super::{draw, Sheet as Page};\n\
            use super::*;\n\
            fn parse() { let _ = crate::worker::results::parse::<f64>(); }\n\
        }\n";
    let tree = sources(&[
        ("datasheet/mod.rs", ""),
        ("datasheet/draw.rs", "use super::Sheet;\n"),
        ("datasheet/readback.rs", readback),
        ("check/oracle.rs", ""),
        ("study/fit.rs", ""),
        ("worker/results.rs", ""),
    ]);
    let graph = graph(&tree).unwrap();
    assert_eq!(targets(&graph, "datasheet/readback.rs"), ["datasheet/draw.rs", "datasheet/mod.rs", "worker/results.rs"]);
    assert_eq!(targets(&graph, "datasheet/draw.rs"), ["datasheet/mod.rs"]);
    assert!(targets(&graph, "check/oracle.rs").is_empty());
}

#[test]
fn garbled_sources_fail() {
    let cases = [
        ("use crate::;\n", "names no module"),
        ("use crate::nowhere::Thing;\n", "`crate::nowhere::Thing` names no module"),
        ("use crate::kit::{};\n", "empty use group"),
        ("use crate::kit::{kit, models;\n", "never closes"),
        ("fn f() { let text = \"crate::kit; }\n", "string never closes"),
        ("/* use crate::kit::kit;\n", "block comment never closes"),
        ("fn f() { }}\n", "closes that never opened"),
        ("fn f() {\n", "never close"),
    ];
    for (text, expected) in cases {
        let tree = sources(&[("kit/kit.rs", ""), ("kit/models.rs", text)]);
        let err = graph(&tree).expect_err(&format!("{text:?} was read"));
        assert!(err.starts_with("kit/models.rs: ") && err.contains(expected), "{text:?} gave: {err}");
    }

    let above = sources(&[("lib.rs", "use super::kit;\n"), ("kit.rs", "")]);
    let err = graph(&above).unwrap_err();
    assert!(err.contains("lib.rs") && err.contains("above the crate root"), "found: {err}");
}

#[test]
fn unreadable_or_empty_trees_fail() {
    let folder = tempfile::Builder::new().prefix("foldleak-layout-").tempdir().unwrap();
    let err = read_tree(folder.path()).unwrap_err();
    assert!(err.contains("no .rs file"), "found: {err}");

    fs::create_dir_all(folder.path().join("worker")).unwrap();
    fs::write(folder.path().join("worker/results.rs"), [0x75, 0x73, 0x65, 0x20, 0xff, 0xfe]).unwrap();
    let err = read_tree(folder.path()).unwrap_err();
    assert!(err.contains("worker/results.rs"), "found: {err}");
}
