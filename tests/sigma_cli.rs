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

fn sigma_args<'a>(
    library: &'a str,
    method: &'a str,
    samples: &'a str,
    out: &'a str,
) -> Vec<&'a str> {
    vec![
        "sigma",
        library,
        "--method",
        method,
        "--samples",
        samples,
        "--seed",
        "1",
        "-o",
        out,
    ]
}

#[test]
fn sample_counts_outside_the_range_are_refused() {
    let folder = scratch("sigma-count");
    let out = folder.join("lvf.lib");
    let out_text = out.display().to_string();
    let library = sample();
    for method in ["mc", "sensitivity"] {
        for count in ["49", "201"] {
            refused(
                &sigma_args(&library, method, count, &out_text),
                1,
                "the count must lie from 50 to 200",
                &out,
            );
        }
    }
}

#[test]
fn unknown_methods_and_options_are_refused() {
    let folder = scratch("sigma-method");
    let out = folder.join("lvf.lib");
    let out_text = out.display().to_string();
    let library = sample();
    refused(
        &sigma_args(&library, "guess", "200", &out_text),
        1,
        "unknown method guess",
        &out,
    );
    let mut screen = sigma_args(&library, "mc", "200", &out_text);
    screen.push("--screen-only");
    refused(
        &screen,
        1,
        "--screen-only screens the sensitivity method's parameters",
        &out,
    );
    let mut pin = sigma_args(&library, "sensitivity", "200", &out_text);
    pin.extend(["--related-pin", "Q"]);
    refused(&pin, 1, "no timing group from pin Q", &out);
    let mut named = sigma_args(&library, "sensitivity", "200", &out_text);
    named.extend([
        "--related-pin",
        "sg13g2_inv_1/A",
        "--related-pin",
        "sg13g2_inv_1/B",
    ]);
    refused(&named, 1, "no timing group from pin sg13g2_inv_1/B", &out);
}

#[test]
fn bad_libraries_are_refused() {
    let folder = scratch("sigma-library");
    let out = folder.join("lvf.lib");
    let out_text = out.display().to_string();
    let missing = folder.join("nofile.lib").display().to_string();
    let garbled = root()
        .join("tests/cases/garbled/missing_semicolon.lib")
        .display()
        .to_string();
    let kit = pdk_root()
        .join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
        .display()
        .to_string();
    for method in ["mc", "sensitivity"] {
        refused(
            &sigma_args(&missing, method, "50", &out_text),
            1,
            "cannot read file",
            &out,
        );
        refused(
            &sigma_args(&garbled, method, "50", &out_text),
            1,
            "missing_semicolon.lib:4: missing semicolon after area",
            &out,
        );
        refused(
            &sigma_args(&kit, method, "50", &out_text),
            1,
            "not a library written by kelt char",
            &out,
        );
        let library = sample();
        let mut no_count = sigma_args(&library, method, "50", &out_text);
        no_count.drain(4..6);
        refused(&no_count, 2, "--samples <SAMPLES>", &out);
    }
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
