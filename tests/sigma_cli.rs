mod common;

use std::path::Path;

use common::{kelt, pdk_root, root, scratch};

fn refused(args: &[&str], code: i32, message: &str, out: &Path) {
    let output = kelt().args(args).output().expect("cannot run kelt");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(code), "{stderr}");
    assert!(
        stderr.contains(message),
        "expected {message:?} in:\n{stderr}"
    );
    assert!(!out.exists(), "{} was written", out.display());
}

fn sample() -> String {
    root().join("samples/kelt_mos_tt.lib").display().to_string()
}

#[test]
fn sample_counts_outside_the_range_are_refused() {
    let folder = scratch("sigma-count");
    let out = folder.join("lvf.lib");
    let out_text = out.display().to_string();
    for count in ["49", "201"] {
        refused(
            &[
                "sigma",
                &sample(),
                "--method",
                "mc",
                "--samples",
                count,
                "--seed",
                "1",
                "-o",
                &out_text,
            ],
            1,
            "the count must lie from 50 to 200",
            &out,
        );
    }
}

#[test]
fn sensitivity_is_not_built_yet() {
    let folder = scratch("sigma-method");
    let out = folder.join("lvf.lib");
    let out_text = out.display().to_string();
    refused(
        &[
            "sigma",
            &sample(),
            "--method",
            "sensitivity",
            "--samples",
            "200",
            "--seed",
            "1",
            "-o",
            &out_text,
        ],
        1,
        "--method sensitivity is not built yet",
        &out,
    );
    refused(
        &[
            "sigma",
            &sample(),
            "--method",
            "guess",
            "--samples",
            "200",
            "--seed",
            "1",
            "-o",
            &out_text,
        ],
        1,
        "unknown method guess",
        &out,
    );
}

#[test]
fn bad_libraries_are_refused() {
    let folder = scratch("sigma-library");
    let out = folder.join("lvf.lib");
    let out_text = out.display().to_string();
    let missing = folder.join("nofile.lib").display().to_string();
    refused(
        &[
            "sigma",
            &missing,
            "--method",
            "mc",
            "--samples",
            "50",
            "--seed",
            "1",
            "-o",
            &out_text,
        ],
        1,
        "cannot read file",
        &out,
    );
    let garbled = root()
        .join("tests/cases/garbled/missing_semicolon.lib")
        .display()
        .to_string();
    refused(
        &[
            "sigma",
            &garbled,
            "--method",
            "mc",
            "--samples",
            "50",
            "--seed",
            "1",
            "-o",
            &out_text,
        ],
        1,
        "missing_semicolon.lib:4: missing semicolon after area",
        &out,
    );
    let kit = pdk_root()
        .join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
        .display()
        .to_string();
    refused(
        &[
            "sigma",
            &kit,
            "--method",
            "mc",
            "--samples",
            "50",
            "--seed",
            "1",
            "-o",
            &out_text,
        ],
        1,
        "not a library written by kelt char",
        &out,
    );
    refused(
        &[
            "sigma",
            &sample(),
            "--method",
            "mc",
            "--seed",
            "1",
            "-o",
            &out_text,
        ],
        2,
        "--samples <SAMPLES>",
        &out,
    );
}

// Playback refuses before it simulates: seeds inside the table's, a library without the
// comment of kelt sigma, a missing local file and a point that is not in it.
#[test]
fn playback_refusals() {
    let _ = pdk_root();
    let folder = scratch("playback-refused");
    let lvf = folder.join("kelt_mos_tt_buf_8_lvf.lib");
    std::fs::copy(root().join("samples/kelt_mos_tt_buf_8_lvf.lib"), &lvf).unwrap();
    let report = folder.join("report.txt");
    let args = |library: &Path, slew: &str, seed: &str| -> Vec<String> {
        [
            "playback",
            &library.display().to_string(),
            "--cell",
            "sg13g2_buf_8",
            "--related-pin",
            "A",
            "--edge",
            "rise",
            "--slew",
            slew,
            "--load",
            "0.5184",
            "--seed",
            seed,
            "-o",
            &report.display().to_string(),
            "--build",
            &folder.join("build").display().to_string(),
        ]
        .iter()
        .map(|word| word.to_string())
        .collect()
    };
    let run = |words: Vec<String>, message: &str| {
        let words: Vec<&str> = words.iter().map(String::as_str).collect();
        refused(&words, 1, message, &report);
    };

    run(args(&lvf, "0.2517", "200"), "overlap the table's 1 to 200");
    run(
        args(&lvf, "0.2517", "1001"),
        "kelt_mos_tt_buf_8_lvf.local.csv: No such file",
    );
    std::fs::copy(
        root().join("samples/kelt_mos_tt_buf_8_lvf.local.csv"),
        folder.join("kelt_mos_tt_buf_8_lvf.local.csv"),
    )
    .unwrap();
    run(
        args(&lvf, "0.2516", "1001"),
        "no row for sg13g2_buf_8 from A combinational rise",
    );
    run(
        args(Path::new(&sample()), "0.2517", "1001"),
        "no comment from kelt sigma names its seeds",
    );
    let output = kelt()
        .args([
            "playback",
            "x.lib",
            "--cell",
            "c",
            "--related-pin",
            "A",
            "--edge",
            "up",
        ])
        .args(["--slew", "1", "--load", "1", "--seed", "1"])
        .output()
        .unwrap();
    assert_eq!(output.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&output.stderr).contains("edge 'up' is not rise or fall"));
}
