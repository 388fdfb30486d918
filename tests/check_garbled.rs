use std::path::{Path, PathBuf};
use std::process::Command;

fn garbled(name: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/garbled")
        .join(name);
    assert!(path.is_file(), "tests/cases/garbled/{name} is missing");
    path
}

fn refused(path: &Path, line: usize, message: &str) {
    let output = Command::new(env!("CARGO_BIN_EXE_kelt"))
        .arg("check")
        .arg(path)
        .output()
        .expect("cannot run kelt");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(
        output.status.code(),
        Some(1),
        "{}: {stderr}",
        path.display()
    );
    let expected = format!("kelt check: {}:{line}: {message}", path.display());
    assert_eq!(stderr.trim_end(), expected);
    assert!(output.stdout.is_empty());
}

#[test]
fn unclosed_group() {
    refused(&garbled("unclosed_group.lib"), 5, "group pin is not closed");
}

#[test]
fn missing_semicolon() {
    refused(
        &garbled("missing_semicolon.lib"),
        4,
        "missing semicolon after area",
    );
}

#[test]
fn unterminated_string() {
    refused(
        &garbled("unterminated_string.lib"),
        5,
        "unterminated string",
    );
}

#[test]
fn stray_character() {
    refused(&garbled("stray_character.lib"), 6, "stray character '@'");
}

#[test]
fn empty_file() {
    refused(&garbled("empty.lib"), 1, "no library group");
}

#[test]
fn missing_file() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/garbled/absent.lib");
    assert!(!path.exists());
    let output = Command::new(env!("CARGO_BIN_EXE_kelt"))
        .arg("check")
        .arg(&path)
        .output()
        .expect("cannot run kelt");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1));
    assert!(
        stderr.starts_with(&format!(
            "kelt check: {}:0: cannot read file:",
            path.display()
        )),
        "{stderr}"
    );
}

// a timing group's condition that does not read as a function, refused by check and by subset
#[test]
fn garbled_when() {
    let path = garbled("garbled_when.lib");
    refused(
        &path,
        8,
        "when \"!A1&&(!A2\": misplaced operator in function !A1&&(!A2",
    );
    let output = Command::new(env!("CARGO_BIN_EXE_kelt"))
        .arg("subset")
        .arg(&path)
        .args(["--cells", "sg13g2_a221oi_1", "-o"])
        .arg(std::env::temp_dir().join(format!("kelt-garbled-when-{}.lib", std::process::id())))
        .output()
        .expect("cannot run kelt");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(
        stderr.contains(&format!("{}:8: when", path.display())),
        "{stderr}"
    );
}
