use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use kelt::char::cell::{KIT_LIBERTY_FILES as KIT_LIBRARIES, KIT_LIBERTY_FOLDER as KIT_FOLDER};
use kelt::liberty::{parse, write, Document, Statement};

fn kit_file(name: &str) -> PathBuf {
    let root = std::env::var("PDK_ROOT")
        .expect("PDK_ROOT is not set, and the test reads the kit Liberty files under it");
    let path = Path::new(&root).join(KIT_FOLDER).join(name);
    assert!(
        path.is_file(),
        "kit file $PDK_ROOT/{KIT_FOLDER}/{name} is missing"
    );
    path
}

fn case_files() -> Vec<PathBuf> {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty");
    let mut files: Vec<PathBuf> = std::fs::read_dir(&folder)
        .unwrap_or_else(|error| panic!("cannot list tests/cases/liberty: {error}"))
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "lib"))
        .collect();
    files.sort();
    assert!(!files.is_empty(), "tests/cases/liberty holds no .lib file");
    files
}

// Tokenise apart from the parser so that an item the parser drops still shows up here.
fn pieces(text: &str) -> (Vec<String>, Vec<String>) {
    let characters: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut comments = Vec::new();
    let mut position = 0;
    let at = |position: usize| characters.get(position).copied().unwrap_or('\0');
    let opens_comment =
        |position: usize| at(position) == '/' && matches!(at(position + 1), '/' | '*');

    while position < characters.len() {
        let character = characters[position];
        let start = position;
        if character.is_whitespace() {
            position += 1;
        } else if character == '\\' {
            position += 1;
            while matches!(at(position), ' ' | '\t' | '\r') {
                position += 1;
            }
            assert_eq!(at(position), '\n', "backslash not followed by a newline");
            position += 1;
        } else if opens_comment(position) && at(position + 1) == '*' {
            position += 2;
            while position < characters.len() && !(at(position) == '*' && at(position + 1) == '/') {
                position += 1;
            }
            position += 2;
            comments.push(characters[start..position].iter().collect());
        } else if opens_comment(position) {
            while position < characters.len() && at(position) != '\n' {
                position += 1;
            }
            let comment: String = characters[start..position].iter().collect();
            comments.push(comment.trim_end_matches('\r').to_string());
        } else if character == '"' {
            position += 1;
            while position < characters.len() && at(position) != '"' {
                position += if at(position) == '\\' { 2 } else { 1 };
            }
            position += 1;
            tokens.push(characters[start..position].iter().collect());
        } else if "(){}:;,".contains(character) {
            position += 1;
            tokens.push(character.to_string());
        } else {
            while position < characters.len()
                && !at(position).is_whitespace()
                && !"(){}:;,\"\\".contains(at(position))
                && !opens_comment(position)
            {
                position += 1;
            }
            tokens.push(characters[start..position].iter().collect());
        }
    }
    (tokens, comments)
}

fn tree_comments(items: &[Statement], found: &mut Vec<String>) {
    for item in items {
        match item {
            Statement::Comment(comment) => found.push(comment.text.clone()),
            Statement::Group(group) => tree_comments(&group.body, found),
            _ => {}
        }
    }
}

fn same_sequence(label: &str, source: &[String], written: &[String]) {
    let first = source.iter().zip(written).position(|(a, b)| a != b);
    if let Some(index) = first {
        let context =
            |list: &[String]| list[index.saturating_sub(3)..(index + 4).min(list.len())].join(" ");
        panic!(
            "{label}: item {index} differs\n  source:  {}\n  written: {}",
            context(source),
            context(written)
        );
    }
    assert_eq!(
        source.len(),
        written.len(),
        "{label}: the source has {} items, the output {}",
        source.len(),
        written.len()
    );
}

fn round_trip(path: &Path) -> (Document, String) {
    let name = path.file_name().unwrap().to_string_lossy().to_string();
    let text =
        std::fs::read_to_string(path).unwrap_or_else(|error| panic!("cannot read {name}: {error}"));

    let start = Instant::now();
    let doc = parse(&text, &name).unwrap_or_else(|error| panic!("{error}"));
    let parse_time = start.elapsed();
    let start = Instant::now();
    let written = write(&doc);
    let write_time = start.elapsed();
    eprintln!(
        "{name}: parse {:.1} ms, write {:.1} ms",
        parse_time.as_secs_f64() * 1e3,
        write_time.as_secs_f64() * 1e3
    );

    let again =
        parse(&written, &format!("{name} as written")).unwrap_or_else(|error| panic!("{error}"));
    assert!(
        doc == again,
        "{name}: the tree differs after write and parse"
    );

    let (source_tokens, source_comments) = pieces(&text);
    let (written_tokens, written_comments) = pieces(&written);
    same_sequence(&format!("{name} tokens"), &source_tokens, &written_tokens);
    same_sequence(
        &format!("{name} comments"),
        &source_comments,
        &written_comments,
    );
    let mut kept = Vec::new();
    tree_comments(&doc.items, &mut kept);
    same_sequence(
        &format!("{name} comments in the tree"),
        &source_comments,
        &kept,
    );
    (doc, written)
}

#[test]
fn kit_libraries_round_trip() {
    let start = Instant::now();
    for name in KIT_LIBRARIES {
        let (doc, _) = round_trip(&kit_file(name));
        assert_eq!(doc.library().unwrap().name, "library");
    }
    eprintln!(
        "six kit files: {:.1} ms for read, parse, write, parse and both comparisons",
        start.elapsed().as_secs_f64() * 1e3
    );
}

#[test]
fn case_files_round_trip() {
    for path in case_files() {
        round_trip(&path);
    }
}

#[test]
fn repeated_attributes_survive() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/attributes.lib");
    let (doc, written) = round_trip(&path);
    let library = doc.library().unwrap();
    let maps: Vec<&Vec<String>> = library
        .body
        .iter()
        .filter_map(|item| match item {
            Statement::Complex(complex) if complex.name == "voltage_map" => Some(&complex.args),
            _ => None,
        })
        .collect();
    assert_eq!(
        maps,
        [
            &vec!["VDD".to_string(), "1.2".to_string()],
            &vec!["VSS".to_string(), "0.0".to_string()]
        ]
    );
    assert!(written.contains("  voltage_map (VDD, 1.2);\n  voltage_map (VSS, 0.0);\n"));
    assert!(written.contains("  define (drive_strength, cell, integer);\n"));

    let pin = library
        .groups("cell")
        .next()
        .unwrap()
        .groups("pin")
        .next()
        .unwrap();
    assert_eq!(pin.simple("function").unwrap().value, "!(A & B)");
    let timing = pin.groups("timing").next().unwrap();
    assert_eq!(timing.simple("when").unwrap().value, "A&!B|B'");
    assert_eq!(timing.simple("sdf_cond").unwrap().value, "A == 1'b1");
}

#[test]
fn continued_strings_keep_their_text() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/continuation.lib");
    let (doc, written) = round_trip(&path);
    let comment = &doc.library().unwrap().simple("comment").unwrap().value;
    assert_eq!(
        comment,
        "\"a quoted string that \\\ncontinues on a second line and holds an escaped \\\" quote\""
    );
    assert!(written.contains(comment.as_str()));
    assert_eq!(
        kelt::liberty::unquote(comment),
        "a quoted string that continues on a second line and holds an escaped \\\" quote"
    );
}

fn opening_lines(text: &str, name: &str) -> usize {
    text.lines()
        .map(str::trim_start)
        .filter(|line| {
            line.strip_prefix(name)
                .is_some_and(|rest| rest.trim_start().starts_with('('))
        })
        .count()
}

fn check(path: &Path) -> String {
    let output = Command::new(env!("CARGO_BIN_EXE_kelt"))
        .arg("check")
        .arg(path)
        .output()
        .expect("cannot run kelt");
    assert_eq!(
        output.status.code(),
        Some(0),
        "kelt check failed on {}: {}",
        path.display(),
        String::from_utf8_lossy(&output.stderr)
    );
    String::from_utf8_lossy(&output.stdout).to_string()
}

#[test]
fn check_counts_kit_libraries() {
    for name in KIT_LIBRARIES {
        let counts = check(&kit_file(name));
        eprintln!("{name}: {}", counts.trim_end().replace('\n', ", "));
        let cells = counts
            .lines()
            .next()
            .and_then(|line| line.strip_prefix("cells "))
            .and_then(|count| count.parse::<usize>().ok())
            .unwrap_or_else(|| panic!("{name}: no cell count in {counts:?}"));
        assert!(cells > 0, "{name}: no cells counted");
    }
}

// a second count, by the opening lines of the text, at one file
#[test]
fn check_counts_match_opening_lines() {
    let path = kit_file(KIT_LIBRARIES[0]);
    let stdout = check(&path);
    let text = std::fs::read_to_string(&path).unwrap();
    let expected = format!(
        "cells {}\npins {}\ntiming {}\ntables {}\n",
        opening_lines(&text, "cell"),
        opening_lines(&text, "pin"),
        opening_lines(&text, "timing"),
        opening_lines(&text, "values"),
    );
    assert_eq!(stdout, expected);
    assert!(opening_lines(&text, "cell") > 0);
}
