mod common;

use std::path::{Path, PathBuf};

use common::{kelt, kit_cell, pdk_root, root, scratch};
use kelt::char::arcs::{arcs, Kind};
use kelt::char::corner;
use kelt::char::engine::{policy_step, policy_stop};
use kelt::char::measure::Edge;
use kelt::liberty::interp::lookup;
use kelt::liberty::view::{Library, Table};
use kelt::liberty::{unquote, Statement};
use kelt::sigma::csv::read_local;
use kelt::sigma::mc::{run_nominal, run_samples, Change, SamplePoint, Setup};
use kelt::sigma::stats::{correlation, spread};
use kelt::spice::Simulator;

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
// comment of kelt sigma, a missing or garbled local file and a point that is not in it.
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
    let local =
        std::fs::read_to_string(root().join("samples/kelt_mos_tt_buf_8_lvf.local.csv")).unwrap();
    std::fs::write(
        folder.join("kelt_mos_tt_buf_8_lvf.local.csv"),
        local.replacen(",rise,", ",up,", 1),
    )
    .unwrap();
    run(
        args(&lvf, "0.2517", "1001"),
        "kelt_mos_tt_buf_8_lvf.local.csv:2: edge 'up' is not rise or fall",
    );
    std::fs::write(folder.join("kelt_mos_tt_buf_8_lvf.local.csv"), &local).unwrap();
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

// The global playback refuses before it simulates: seeds inside those the table's sigmas were
// checked on, a sample count out of range, a missing or garbled global file and a point that
// is not in it. --samples belongs to the global playback.
#[test]
fn global_playback_refusals() {
    let _ = pdk_root();
    let folder = scratch("global-playback-refused");
    let lvf = folder.join("kelt_mos_tt_inv_1_lvf.lib");
    std::fs::copy(root().join("samples/kelt_mos_tt_inv_1_lvf.lib"), &lvf).unwrap();
    let global_file = folder.join("kelt_mos_tt_inv_1_lvf.global.csv");
    let report = folder.join("report.txt");
    let args = |slew: &str, seed: &str, samples: &str, global: bool| -> Vec<String> {
        let mut words: Vec<String> = [
            "playback",
            &lvf.display().to_string(),
            "--cell",
            "sg13g2_inv_1",
            "--related-pin",
            "A",
            "--edge",
            "fall",
            "--slew",
            slew,
            "--load",
            "0.0648",
            "--seed",
            seed,
            "--samples",
            samples,
            "-o",
            &report.display().to_string(),
            "--build",
            &folder.join("build").display().to_string(),
        ]
        .iter()
        .map(|word| word.to_string())
        .collect();
        if global {
            words.push("--global".to_string());
        }
        words
    };
    let run = |words: Vec<String>, code: i32, message: &str| {
        let words: Vec<&str> = words.iter().map(String::as_str).collect();
        refused(&words, code, message, &report);
    };

    run(
        args("0.9519", "151", "50", true),
        1,
        "seeds 151 to 200 overlap the table's 1 to 200",
    );
    run(
        args("0.9519", "1001", "49", true),
        1,
        "the global playback takes from 50 to 200",
    );
    run(
        args("0.9519", "1001", "50", true),
        1,
        "kelt_mos_tt_inv_1_lvf.global.csv: No such file",
    );
    let text =
        std::fs::read_to_string(root().join("samples/kelt_mos_tt_inv_1_lvf.global.csv")).unwrap();
    std::fs::write(&global_file, text.replacen(",fall,", ",down,", 1)).unwrap();
    run(
        args("0.9519", "1001", "50", true),
        1,
        "kelt_mos_tt_inv_1_lvf.global.csv:134: ",
    );
    std::fs::write(&global_file, &text).unwrap();
    run(
        args("0.9518", "1001", "50", true),
        1,
        "no row for sg13g2_inv_1 from A combinational fall",
    );
    run(
        args("0.9519", "1001", "50", false),
        2,
        "--samples is for --global",
    );
}

// Keeps the first two entries of each index and row, so that the sigma grid, its centre and the
// gate's one-third point all lie in the first interval of the committed tables.
fn first_two(group: &mut kelt::liberty::Group) {
    let cut = |raw: &str| {
        let text = unquote(raw);
        let kept: Vec<&str> = text.split(',').map(str::trim).take(2).collect();
        format!("\"{}\"", kept.join(", "))
    };
    for statement in &mut group.body {
        if let Statement::Complex(complex) = statement {
            match complex.name.as_str() {
                "index_1" | "index_2" => complex.args = vec![cut(&complex.args[0])],
                "values" => {
                    complex.args = complex.args.iter().take(2).map(|row| cut(row)).collect()
                }
                _ => {}
            }
        }
    }
}

// The sg13g2_mux2_2 subset of the committed library, with the tables of X from A0 cut to their
// first two slews and loads and the groups of one side state from A0 left out. Over the whole group a 50-sample run takes more than ten minutes on
// three workers and misses the gate through its sampling error, so it writes no table to compare.
fn mux2_first_interval(folder: &Path) -> PathBuf {
    let subset = folder.join("mux2_2.lib");
    let output = kelt()
        .args(["subset", &sample(), "--cells", "sg13g2_mux2_2", "-o"])
        .arg(&subset)
        .output()
        .unwrap();
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let mut doc = kelt::liberty::read(&subset).unwrap();
    let mut cut = 0;
    let mut stack: Vec<&mut kelt::liberty::Group> = doc
        .items
        .iter_mut()
        .filter_map(|statement| match statement {
            Statement::Group(group) => Some(group),
            _ => None,
        })
        .collect();
    let from = |group: &kelt::liberty::Group| {
        group.name == "timing"
            && group
                .simple("related_pin")
                .is_some_and(|pin| unquote(&pin.value) == "A0")
    };
    while let Some(group) = stack.pop() {
        // the groups of one side state from A0 go, so that only the group without when is cut
        group.body.retain(|statement| match statement {
            Statement::Group(child) => !(from(child) && child.simple("when").is_some()),
            _ => true,
        });
        let from_a0 = from(group);
        for statement in &mut group.body {
            if let Statement::Group(child) = statement {
                if from_a0 {
                    first_two(child);
                    cut += 1;
                } else {
                    stack.push(child);
                }
            }
        }
    }
    assert_eq!(cut, 4, "the group from A0 has four tables");
    std::fs::write(&subset, kelt::liberty::write(&doc)).unwrap();
    subset
}

// a table of X from A0 at one point, nominal where the side is none
fn a0_value(library: &Library, kind: &str, side: Option<&str>, slew: f64, load: f64) -> f64 {
    let timing = library
        .cell("sg13g2_mux2_2")
        .unwrap()
        .pin("X")
        .unwrap()
        .timings
        .iter()
        .find(|timing| unquote(&timing.related_pin) == "A0")
        .unwrap();
    let table: &Table = timing
        .tables
        .iter()
        .find(|table| table.kind == kind && table.sigma_type.as_deref() == side)
        .unwrap_or_else(|| panic!("no {kind} {side:?}"));
    lookup(&table.index_1, &table.index_2, &table.values, slew, load)
}

// Written values have six significant digits.
fn close(written: f64, direct: f64) -> bool {
    (written - direct).abs() <= 2e-5 * direct.abs()
}

// sg13g2_mux2_2 A0 falling at 0.0186 ns and 0.001 pF is slowest with A1 high and has its slowest
// transition with A1 low. Each sigma table of the written library must equal a direct run of 50
// samples from seed 1 in the state of its own nominal table, and the transition table must not
// be the run of the delay's state.
#[test]
fn each_sigma_table_takes_its_own_side_state() {
    let _ = pdk_root();
    let folder = scratch("sigma-states");
    let library_path = mux2_first_interval(&folder);
    let out = folder.join("mux2_2_lvf.lib");
    // an earlier sensitivity run's global file
    let stale = folder.join("mux2_2_lvf.global.csv");
    std::fs::write(&stale, "cell\n").unwrap();
    let output = kelt()
        .arg("sigma")
        .arg(&library_path)
        .args(["--method", "mc", "--samples", "50", "--seed", "1"])
        .args(["--related-pin", "A0", "--jobs", "2", "-o"])
        .arg(&out)
        .arg("--build")
        .arg(folder.join("build"))
        .env("PDK", "ihp-sg13g2")
        .output()
        .unwrap();
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    // Monte Carlo writes no global file and says so
    assert!(!stale.exists());
    let report = std::fs::read_to_string(folder.join("mux2_2_lvf.sigma.txt")).unwrap();
    assert!(
        report.contains("global file    none, written by the sensitivity method"),
        "{report}"
    );

    // both states at the point
    let library =
        kelt::liberty::library(&kelt::liberty::read(&library_path).unwrap(), "mux2_2").unwrap();
    let (cell, _) = kit_cell("sg13g2_mux2_2");
    let arc = arcs("X", &cell.outputs[0].function, None)
        .into_iter()
        .find(|arc| arc.input == "A0" && arc.kind == Kind::Combinational)
        .unwrap();
    let states = arc.states(Edge::Fall).to_vec();
    let a1_high: Vec<bool> = states
        .iter()
        .map(|state| state.contains(&("A1".to_string(), true)))
        .collect();
    assert_eq!(a1_high, [false, true]);
    let (slew, load) = (0.0186e-9, 0.001e-12);
    let delay = a0_value(&library, "cell_fall", None, slew, load);
    let transition = a0_value(&library, "fall_transition", None, slew, load);
    let points: Vec<SamplePoint> = states
        .iter()
        .map(|state| SamplePoint {
            kind: Kind::Combinational,
            input: "A0".to_string(),
            output: "X".to_string(),
            state: state.clone(),
            input_edge: Edge::Fall,
            output_edge: Edge::Fall,
            slew,
            load,
            step: policy_step(transition),
            stop: policy_stop(&library.thresholds, Edge::Fall, slew, delay, transition),
            change: Change::default(),
        })
        .collect();
    let simulator = Simulator::new(&folder.join("direct")).unwrap();
    let corner = corner::find("mos_tt").unwrap();
    let setup = Setup::new(&simulator, corner, library.thresholds.clone(), 2);
    let nominal = run_nominal(&setup, &cell, &points).unwrap();
    assert!(nominal[1].delay > nominal[0].delay);
    assert!(nominal[0].transition > nominal[1].transition);
    let runs = run_samples(&setup, &cell, &points, 50, 1).unwrap();
    let delays = |state: usize| -> Vec<f64> { runs[state].iter().map(|t| t.delay).collect() };
    let transitions =
        |state: usize| -> Vec<f64> { runs[state].iter().map(|t| t.transition).collect() };
    let high_delay = spread(&delays(1)).unwrap();
    let low_transition = spread(&transitions(0)).unwrap();
    let high_transition = spread(&transitions(1)).unwrap();

    let written = kelt::liberty::library(&kelt::liberty::read(&out).unwrap(), "lvf").unwrap();
    let sigma = |kind: &str, side: &str| a0_value(&written, kind, Some(side), slew, load);
    eprintln!(
        "nominal delay {:.3} and {:.3} ps, transition {:.3} and {:.3} ps with A1 low and high",
        nominal[0].delay * 1e12,
        nominal[1].delay * 1e12,
        nominal[0].transition * 1e12,
        nominal[1].transition * 1e12,
    );
    for (side, low, high) in [
        ("early", low_transition.early, high_transition.early),
        ("late", low_transition.late, high_transition.late),
    ] {
        let value = sigma("ocv_sigma_fall_transition", side);
        eprintln!(
            "fall transition {side}: written {:.4} ps, A1 low {:.4} ps, A1 high {:.4} ps",
            value * 1e12,
            low * 1e12,
            high * 1e12
        );
        assert!(close(value, low), "{side} {value:e} against {low:e}");
        assert!(
            (value - high).abs() > 0.05 * high,
            "{side} {value:e} is the A1 high run's {high:e}"
        );
    }
    for (side, high) in [("early", high_delay.early), ("late", high_delay.late)] {
        let value = sigma("ocv_sigma_cell_fall", side);
        eprintln!(
            "fall delay {side}: written {:.4} ps, A1 high {:.4} ps",
            value * 1e12,
            high * 1e12
        );
        assert!(close(value, high), "{side} {value:e} against {high:e}");
    }

    // the local file pairs the A1 high delays with the A1 low transitions
    let local = std::fs::read_to_string(folder.join("mux2_2_lvf.local.csv")).unwrap();
    let rows = read_local(&local, "local").unwrap();
    let row = rows
        .iter()
        .find(|row| row.edge == Edge::Fall && close(row.slew, slew) && close(row.load, load))
        .unwrap();
    let paired = correlation(&delays(1), &transitions(0)).unwrap();
    assert!(
        (row.correlation - paired).abs() < 1e-6,
        "{} against {paired}",
        row.correlation
    );
    assert!((row.transition_sigma - low_transition.sigma).abs() < 1e-18);

    let report = std::fs::read_to_string(folder.join("mux2_2_lvf.sigma.txt")).unwrap();
    let line = report
        .lines()
        .find(|line| line.starts_with("sg13g2_mux2_2/X from A0: sigma grid"))
        .unwrap();
    eprintln!("{line}");
    assert!(!line.contains("differ at 0 of"), "{line}");
    let _ = std::fs::remove_dir_all(&folder);
}
