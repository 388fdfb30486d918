mod common;

use std::fs;
use std::path::Path;

fn char_in(folder: &Path, cells: &str, corner: &str) -> std::process::Command {
    let mut command = common::kelt();
    command
        .args(["char", "--cells", cells, "--corner", corner, "-o"])
        .arg(folder.join("out.lib"))
        .arg("--build")
        .arg(folder.join("build"));
    command
}

fn assert_refused(folder: &Path, output: std::process::Output, words: &[&str]) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "stderr: {stderr}");
    for word in words {
        assert!(stderr.contains(word), "stderr lacks {word:?}: {stderr}");
    }
    let left: Vec<_> = fs::read_dir(folder)
        .unwrap()
        .map(|entry| entry.unwrap().file_name())
        .collect();
    assert!(
        left.iter()
            .all(|name| name != "out.lib" && !name.to_string_lossy().ends_with(".partial")),
        "files left behind: {left:?}"
    );
}

#[test]
fn unknown_corner_names_the_known_ones() {
    let folder = common::scratch("unknown-corner");
    let output = char_in(&folder, "sg13g2_buf_8", "nokit").output().unwrap();
    assert_refused(&folder, output, &["unknown corner 'nokit'", "mos_tt"]);
}

#[test]
fn unknown_cell_is_named() {
    let folder = common::scratch("unknown-cell");
    let output = char_in(&folder, "sg13g2_buf_8,nokit", "mos_tt")
        .output()
        .unwrap();
    assert_refused(&folder, output, &["unknown cell 'nokit'"]);
}

#[test]
fn max_load_at_the_first_template_load_is_refused() {
    let folder = common::scratch("max-load");
    let output = char_in(&folder, "sg13g2_inv_1", "mos_tt")
        .args(["--max-load", "0.001"])
        .output()
        .unwrap();
    assert_refused(
        &folder,
        output,
        &["--max-load 0.001 is not above the first load of the kit's delay template (0.001)"],
    );
    let output = char_in(&folder, "sg13g2_inv_1", "mos_tt")
        .args(["--max-load", "pF"])
        .output()
        .unwrap();
    assert_eq!(output.status.code(), Some(2));
}

#[test]
fn missing_pdk_root_is_named() {
    let folder = common::scratch("no-pdk-root");
    let output = char_in(&folder, "sg13g2_buf_8", "mos_tt")
        .env_remove("PDK_ROOT")
        .output()
        .unwrap();
    assert_refused(&folder, output, &["PDK_ROOT is not set"]);
}

#[test]
fn pdk_root_without_the_kit_is_named() {
    let folder = common::scratch("wrong-kit");
    let wrong = folder.join("nokit");
    fs::create_dir_all(&wrong).unwrap();
    let output = char_in(&folder, "sg13g2_buf_8", "mos_tt")
        .env("PDK_ROOT", &wrong)
        .output()
        .unwrap();
    assert_refused(&folder, output, &["nokit", "ihp-sg13g2"]);
}

#[test]
fn missing_ngspice_is_named() {
    let folder = common::scratch("no-ngspice");
    let empty = folder.join("empty-path");
    fs::create_dir_all(&empty).unwrap();
    let output = char_in(&folder, "sg13g2_buf_8", "mos_tt")
        .env("PATH", &empty)
        .output()
        .unwrap();
    assert_refused(&folder, output, &["ngspice cannot be started"]);
}
