mod common;

use std::path::{Path, PathBuf};

use common::{kelt, root, scratch};

fn run(args: &[&str]) -> String {
    let output = kelt().args(args).output().expect("cannot run kelt");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "kelt {args:?} failed:\n{stderr}");
    String::from_utf8_lossy(&output.stdout).to_string()
}

fn refused(args: &[&str], message: &str) {
    let output = kelt().args(args).output().expect("cannot run kelt");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(
        stderr.contains(message),
        "expected {message:?} in:\n{stderr}"
    );
    assert!(output.stdout.is_empty(), "a report was printed");
}

// the number after a label of the report
fn figure(text: &str, label: &str) -> f64 {
    let line = text
        .lines()
        .find(|line| line.starts_with(label))
        .unwrap_or_else(|| panic!("no line {label} in:\n{text}"));
    line[label.len()..]
        .split_whitespace()
        .next()
        .and_then(|word| word.trim_end_matches('%').parse().ok())
        .unwrap_or_else(|| panic!("no number on: {line}"))
}

fn plain(stages: &str, rho: &str, mean: &str, sigma: &str) -> String {
    run(&[
        "pathsigma",
        "--stages",
        stages,
        "--rho",
        rho,
        "--mean",
        mean,
        "--sigma",
        sigma,
    ])
}

#[test]
fn tutorial_five_and_ten_stages() {
    let correlated = plain("5", "1", "100", "5");
    assert_eq!(figure(&correlated, "path mean"), 500.0);
    assert_eq!(figure(&correlated, "path sigma"), 25.0);
    assert_eq!(figure(&correlated, "sigma over mean"), 5.0);
    let independent = plain("5", "0", "100", "5");
    assert_eq!(figure(&independent, "path sigma"), 11.1803);
    assert_eq!(figure(&independent, "sigma over mean"), 2.2361);
    let ten = plain("10", "0", "100", "5");
    let factor = figure(&ten, "sigma over mean") / 5.0;
    assert!((factor - 0.316).abs() < 5e-4, "{factor}");
}

#[test]
fn tutorial_mixed_case_printed_beside_the_variance_sum() {
    let text = plain(
        "5",
        &(16.0f64 / 17.0).to_string(),
        "100",
        &17f64.sqrt().to_string(),
    );
    assert_eq!(figure(&text, "path sigma"), 20.1246);
    assert_eq!(figure(&text, "linear sum"), 22.2361);
}

#[test]
fn rho_half_between_two_stages() {
    let text = plain("2", "0.5", "100", "5");
    let sigma = figure(&text, "path sigma");
    assert!(
        (sigma - 8.6603).abs() < 1e-4,
        "path sigma of two stages at rho 0.5 is not 8.6603 but {sigma}"
    );
}

#[test]
fn plain_numbers_past_their_limits_fail() {
    let refused_plain = |stages: &str, rho: &str, sigma: &str, message: &str| {
        let rho = format!("--rho={rho}");
        let sigma = format!("--sigma={sigma}");
        refused(
            &[
                "pathsigma",
                "--stages",
                stages,
                &rho,
                "--mean",
                "100",
                &sigma,
            ],
            message,
        );
    };
    refused_plain("5", "1.01", "5", "rho 1.01 lies outside -1 to 1");
    refused_plain("5", "-1.01", "5", "rho -1.01 lies outside -1 to 1");
    refused_plain("5", "-0.26", "5", "lies below -1/(N-1)");
    refused_plain(
        "5",
        "0",
        "-0.1",
        "sigma -0.1 is not a number at or above zero",
    );
    refused_plain("0", "0", "5", "0 stages; a path needs at least 1");
    refused(
        &["pathsigma", "--stages", "5", "--rho", "0", "--sigma", "5"],
        "needs --mean",
    );
    let with = |extra: &[&'static str]| {
        let mut words = vec![
            "pathsigma",
            "--stages",
            "5",
            "--rho",
            "0",
            "--mean",
            "100",
            "--sigma",
            "5",
        ];
        words.extend(extra);
        words
    };
    refused(
        &with(&["--slew", "0.1"]),
        "pathsigma on plain numbers does not take --slew",
    );
    refused(
        &with(&["--chain", "x.chain"]),
        "--cell and --chain read an LVF library, named before them",
    );
}

fn sample(name: &str) -> String {
    root().join("samples").join(name).display().to_string()
}

#[test]
fn copies_of_one_arc_at_a_grid_point() {
    let text = run(&[
        "pathsigma",
        &sample("kelt_mos_tt_inv_1_lvf.lib"),
        "--stages",
        "4",
        "--rho",
        "0.5",
        "--cell",
        "sg13g2_inv_1",
        "--related-pin",
        "A",
        "--edge",
        "fall",
        "--slew",
        "0.0186",
        "--load",
        "0.001",
    ]);
    // samples/kelt_mos_tt_inv_1_lvf.lib at 0.0186 ns and 0.001 pF, read from the file: cell_fall
    // 0.0198919 ns, ocv_sigma_cell_fall early 0.000602268 ns and late 0.000595718 ns
    let stage = ((0.602268f64.powi(2) + 0.595718f64.powi(2)) / 2.0).sqrt();
    assert!(
        (figure(&text, "stage sigma") - stage).abs() < 1e-4,
        "{text}"
    );
    assert!(
        (figure(&text, "stage delay") - 19.8919).abs() < 1e-3,
        "{text}"
    );
    // 4 stages at rho 0.5: 4 sigma^2 + 12 * 0.5 sigma^2 = 10 sigma^2
    let path = 10f64.sqrt() * stage;
    assert!((figure(&text, "path sigma") - path).abs() < 1e-4, "{text}");
    assert!(
        (figure(&text, "path mean") - 4.0 * 19.8919).abs() < 1e-3,
        "{text}"
    );
}

fn copy_with_local(folder: &Path, local: Option<&str>) -> PathBuf {
    let library = folder.join("kelt_mos_tt_inv_1_lvf.lib");
    std::fs::copy(sample("kelt_mos_tt_inv_1_lvf.lib"), &library).unwrap();
    if let Some(text) = local {
        std::fs::write(folder.join("kelt_mos_tt_inv_1_lvf.local.csv"), text).unwrap();
    }
    library
}

fn chain_file(folder: &Path, text: &str) -> PathBuf {
    let chain = folder.join("two.chain");
    std::fs::write(&chain, text).unwrap();
    chain
}

fn chain_args(library: &Path, chain: &Path) -> Vec<String> {
    [
        "pathsigma",
        &library.display().to_string(),
        "--chain",
        &chain.display().to_string(),
        "--edge",
        "rise",
        "--slew",
        "0.1",
    ]
    .iter()
    .map(|word| word.to_string())
    .collect()
}

fn refused_words(words: &[String], message: &str) {
    let words: Vec<&str> = words.iter().map(String::as_str).collect();
    refused(&words, message);
}

const TWO_INVERTERS: &str = "u1 sg13g2_inv_1 A Y - 2\nu2 sg13g2_inv_1 A Y - 3\n";

#[test]
fn chains_that_cannot_be_read_fail() {
    let folder = scratch("pathsigma-refused");
    let local = std::fs::read_to_string(sample("kelt_mos_tt_inv_1_lvf.local.csv")).unwrap();

    let missing = copy_with_local(&folder, None);
    let chain = chain_file(&folder, TWO_INVERTERS);
    refused_words(
        &chain_args(&missing, &chain),
        "kelt_mos_tt_inv_1_lvf.local.csv: No such file",
    );

    let mut garbled = local.clone();
    garbled = garbled.replacen(",rise,", ",up,", 1);
    let library = copy_with_local(&folder, Some(&garbled));
    refused_words(
        &chain_args(&library, &chain),
        "local.csv:2: edge 'up' is not rise or fall",
    );

    let short: String = local
        .lines()
        .enumerate()
        .filter(|(index, _)| *index != 2)
        .map(|(_, line)| format!("{line}\n"))
        .collect();
    let library = copy_with_local(&folder, Some(&short));
    refused_words(&chain_args(&library, &chain), "do not form a grid");

    let library = copy_with_local(&folder, Some(&local));
    let lacking = chain_file(
        &folder,
        "u1 sg13g2_inv_1 A Y - 2\nu2 sg13g2_nand2_1 A Y B=1 3\n",
    );
    refused_words(
        &chain_args(&library, &lacking),
        "two.chain:2: no cell sg13g2_nand2_1",
    );

    let chain = chain_file(&folder, TWO_INVERTERS);
    refused_words(
        &chain_args(Path::new(&sample("kelt_mos_tt.lib")), &chain),
        "no ocv_sigma table in the library",
    );
    let mut with_rho = chain_args(&library, &chain);
    with_rho.extend(["--rho".to_string(), "0.5".to_string()]);
    refused_words(&with_rho, "pathsigma on a chain does not take --rho");
    let mut edge = chain_args(&library, &chain);
    edge[5] = "up".to_string();
    refused_words(&edge, "edge 'up' is not rise or fall");
    let mut samples = chain_args(&library, &chain);
    samples.extend(["--samples".to_string(), "49".to_string()]);
    refused_words(&samples, "49 samples asked for");
}

#[test]
fn two_inverters_by_hand() {
    let folder = scratch("pathsigma-hand");
    let library = sample("kelt_mos_tt_inv_1_lvf.lib");
    // 20.1776 fF of wire and the 3.2224 fF fall_capacitance of u2's A give 23.4 fF
    let chain = chain_file(
        &folder,
        "u1 sg13g2_inv_1 A Y - 20.1776\nu2 sg13g2_inv_1 A Y - 3.8\n",
    );
    let text = run(&[
        "pathsigma",
        &library,
        "--chain",
        &chain.display().to_string(),
        "--edge",
        "rise",
        "--slew",
        "0.0966",
    ]);

    // u1 falls at 0.0966 ns and 0.0234 pF, a point of every grid: cell_fall (line 195) 116.714 ps,
    // fall_transition (line 212) 88.9439 ps, ocv_sigma_cell_fall early and late (lines 301 and
    // 319) 3.49594 and 3.48778 ps, ocv_sigma_fall_transition early and late (lines 337 and 355)
    // 2.16168 and 2.13963 ps, and a correlation of 0.981717 on line 164 of the local file.
    let combined = |early: f64, late: f64| ((early * early + late * late) / 2.0).sqrt();
    let delay_1 = 116.714;
    let delay_sigma_1 = combined(3.49594, 3.48778);
    let transition_sigma_1 = combined(2.16168, 2.13963);
    let correlation_1 = 0.981717;

    // u2 rises at 88.9439 ps and 3.8 fF, between the slews 57.6 and 96.6 ps: cell_rise (line 161)
    // 46.1748 and 56.8915 ps, ocv_sigma_cell_rise early (line 229) 0.961856 and 1.25912 ps, late
    // (line 247) 0.945116 and 1.23555 ps.
    let share = (88.9439 - 57.6) / (96.6 - 57.6);
    let between = |low: f64, high: f64| low + share * (high - low);
    let delay_2 = between(46.1748, 56.8915);
    let delay_sigma_2 = combined(between(0.961856, 1.25912), between(0.945116, 1.23555));
    let slope = (56.8915 - 46.1748) / (96.6 - 57.6);

    let slew_term = slope * transition_sigma_1;
    let stage_1 = |sign: f64| {
        (delay_sigma_1.powi(2)
            + slew_term.powi(2)
            + sign * 2.0 * correlation_1 * delay_sigma_1 * slew_term)
            .sqrt()
    };
    let path = (stage_1(1.0).powi(2) + delay_sigma_2.powi(2)).sqrt();
    let without = (delay_sigma_1.powi(2) + delay_sigma_2.powi(2)).sqrt();
    let flipped = (stage_1(-1.0).powi(2) + delay_sigma_2.powi(2)).sqrt();
    assert!((path - without).abs() > 0.1 && (path - flipped).abs() > 0.1);

    assert!(
        (figure(&text, "path mean") - (delay_1 + delay_2)).abs() < 0.01,
        "{text}"
    );
    assert!(
        (figure(&text, "path sigma") - path).abs() < 0.01,
        "{path}\n{text}"
    );
    assert!(
        (figure(&text, "without slew term") - without).abs() < 0.01,
        "{text}"
    );
    let u1 = text.lines().find(|line| line.starts_with("u1 ")).unwrap();
    let words: Vec<f64> = u1
        .split_whitespace()
        .filter_map(|word| word.parse().ok())
        .collect();
    // slew, load, delay, transition, delay sigma, transition sigma, correlation, slope, slew term
    assert!((words[1] - 23.4).abs() < 1e-3, "{u1}");
    assert!((words[7] - slope).abs() < 1e-4, "{u1}");
    assert!((words[8] - slew_term).abs() < 0.01, "{u1}");
}

#[test]
fn a_stage_without_sigma_tables_is_refused_by_name() {
    let folder = scratch("pathsigma-no-sigma");
    // kelt sigma built the chain's groups only, so nand3b_1 from A_N has no ocv_sigma table
    let chain = chain_file(
        &folder,
        "u1 sg13g2_buf_8 A X - 3\nu2 sg13g2_nand3b_1 A_N Y B=1,C=1 3\n",
    );
    let library = PathBuf::from(sample("kelt_mos_tt_chain_lvf.lib"));
    refused_words(&chain_args(&library, &chain), "two.chain:2: stage u2: ");
    refused_words(
        &chain_args(&library, &chain),
        "has no ocv_sigma_cell_rise with sigma_type early",
    );
}

#[test]
fn copies_of_a_pin_with_two_groups_need_when() {
    let library = sample("kelt_mos_tt_chain_lvf.lib");
    let args = |when: Option<&'static str>| {
        let mut words = vec![
            "pathsigma",
            library.as_str(),
            "--stages",
            "3",
            "--rho",
            "0.2",
            "--cell",
            "sg13g2_xnor2_1",
            "--related-pin",
            "A",
            "--edge",
            "rise",
            "--slew",
            "0.1",
            "--load",
            "0.01",
        ];
        if let Some(when) = when {
            words.extend(["--when", when]);
        }
        words
    };
    refused(
        &args(None),
        "sg13g2_xnor2_1 has 2 combinational timing groups from A; name one with --when",
    );
    refused(
        &args(Some("A")),
        "has no combinational timing group from A when A",
    );
    let text = run(&args(Some("B")));
    assert!(
        text.contains("arc               sg13g2_xnor2_1 Y from A when B rise"),
        "{text}"
    );
}

fn global_case(name: &str) -> PathBuf {
    root().join("tests/cases/pathsigma_global").join(name)
}

// the chain's LVF sample with a global file beside it, or none
fn with_global(folder: &Path, global: Option<&str>) -> PathBuf {
    let library = folder.join("kelt_mos_tt_chain_lvf.lib");
    std::fs::copy(sample("kelt_mos_tt_chain_lvf.lib"), &library).unwrap();
    let path = folder.join("kelt_mos_tt_chain_lvf.global.csv");
    match global {
        Some(text) => std::fs::write(&path, text).unwrap(),
        None => {
            let _ = std::fs::remove_file(&path);
        }
    }
    library
}

fn global_args(library: &Path) -> Vec<String> {
    let chain = global_case("two.chain");
    let mut words = chain_args(library, &chain);
    words[7] = "0.0966".to_string();
    words.push("--global".to_string());
    words
}

#[test]
fn two_stages_under_global_variation_by_hand() {
    let folder = scratch("pathsigma-global-hand");
    let text = std::fs::read_to_string(global_case("two.global.csv")).unwrap();
    let library = with_global(&folder, Some(&text));
    let words = global_args(&library);
    let words: Vec<&str> = words.iter().map(String::as_str).collect();
    let report = run(&words);

    // u1, sg13g2_buf_8 from A rising, is read at 0.0966 ns and 24.275 fF (21.06786 fF of wire
    // and the 3.20714 fF rise_capacitance of sg13g2_nand3b_1 B), a point of its grid: cell_rise
    // (line 2235) 95.155 ps and rise_transition (line 2251) 24.8301 ps.
    let delay_1 = 95.155;
    // u2, sg13g2_nand3b_1 from B falling, is read at 24.8301 ps and 6.6 fF, between the slews
    // 18.6 and 57.6 ps of cell_fall (line 3517), 93.5023 and 109.208 ps. Its slope is u1's next
    // slope.
    let share_2 = (24.8301 - 18.6) / (57.6 - 18.6);
    let delay_2 = 93.5023 + share_2 * (109.208 - 93.5023);
    let slope = (109.208 - 93.5023) / (57.6 - 18.6);

    // Each change is interpolated between four rows of two.global.csv, given here as
    // [slew low and load low, slew low and load high, slew high and load low, both high].
    let bilinear = |slew: f64, load: f64, corners: [f64; 4]| {
        let low = corners[0] + load * (corners[1] - corners[0]);
        let high = corners[2] + load * (corners[3] - corners[2]);
        low + slew * (high - low)
    };
    // u1's rows lie at 0.0576 and 0.174 ns and at 0.001 and 0.04755 pF (lines 2 to 5), so u1
    // sits 0.039 / 0.1164 of the way in slew and half way in load.
    let u1 = |corners: [f64; 4]| bilinear(0.039 / 0.1164, 0.023275 / 0.04655, corners);
    // u2's rows lie at 0.0186 and 0.0576 ns and at 0.0038 and 0.0122 pF (lines 6 to 9).
    let u2 = |corners: [f64; 4]| bilinear(share_2, 2.8 / 8.4, corners);

    // sg13g2_lv_nmos_ctl: u1 delay plus and minus, transition plus and minus, then u2's delay
    // plus and minus; the last stage's transition moves no later stage.
    let ctl = [
        u1([1.2, 1.6, 1.4, 2.0]),
        u1([-1.1, -1.5, -1.3, -1.8]),
        u1([0.3, 0.5, 0.4, 0.7]),
        u1([-0.28, -0.46, -0.37, -0.65]),
        u2([2.1, 3.0, 2.4, 3.5]),
        u2([-2.0, -2.8, -2.2, -3.3]),
    ];
    // sg13g2_lv_pmos_dphibl moves u1's transition by 4 to 7.5 ps, the large slew term.
    let dphibl = [
        u1([0.8, 1.1, 0.9, 1.3]),
        u1([-0.7, -1.0, -0.85, -1.2]),
        u1([4.0, 6.0, 5.0, 7.5]),
        u1([-3.6, -5.5, -4.6, -7.0]),
        u2([0.1, 0.15, 0.12, 0.2]),
        u2([-0.09, -0.14, -0.11, -0.18]),
    ];
    // sg13g2_lv_nmos_vfbo is left out of u1's rows, so only u2 moves.
    let vfbo = [
        0.0,
        0.0,
        0.0,
        0.0,
        u2([-0.5, -0.7, -0.6, -0.9]),
        u2([0.45, 0.65, 0.55, 0.85]),
    ];

    // The path's change for a multiplier is u1's delay change plus the slope times u1's
    // transition change plus u2's delay change, on each side. The factor scales the slew term.
    let path_change = |changes: &[f64; 6], factor: f64| {
        (
            changes[0] + factor * slope * changes[2] + changes[4],
            changes[1] + factor * slope * changes[3] + changes[5],
        )
    };
    // late is the root sum of squares of the plus sides, early of the minus sides, and the path
    // sigma sqrt((early^2 + late^2) / 2)
    let sigmas = |factors: [f64; 3]| {
        let changes = [
            path_change(&ctl, factors[0]),
            path_change(&dphibl, factors[1]),
            path_change(&vfbo, factors[2]),
        ];
        let late = changes
            .iter()
            .map(|(plus, _)| plus * plus)
            .sum::<f64>()
            .sqrt();
        let early = changes
            .iter()
            .map(|(_, minus)| minus * minus)
            .sum::<f64>()
            .sqrt();
        (early, late, ((early * early + late * late) / 2.0).sqrt())
    };
    let (early, late, sigma) = sigmas([1.0; 3]);
    let (early_without, late_without, without) = sigmas([0.0; 3]);
    let (_, _, dphibl_left_out) = sigmas([1.0, 0.0, 1.0]);
    let (_, _, dphibl_flipped) = sigmas([1.0, -1.0, 1.0]);
    assert!(
        (sigma - dphibl_left_out).abs() > 0.01,
        "{sigma} {dphibl_left_out}"
    );
    assert!(
        (sigma - dphibl_flipped).abs() > 0.01,
        "{sigma} {dphibl_flipped}"
    );

    let close = |label: &str, value: f64| {
        let found = figure(&report, label);
        assert!(
            (found - value).abs() < 0.01,
            "{label} {found} against {value}\n{report}"
        );
    };
    close("path mean", delay_1 + delay_2);
    close("early sigma", early);
    close("late sigma", late);
    close("path sigma", sigma);
    close("without slew term", without);
    assert!(
        report.contains(&format!(
            "without slew term {without:.4} ps, early {early_without:.4} ps and late {late_without:.4} ps"
        )),
        "{report}"
    );

    // the stage table: slew, load, delay, transition, next slope
    let numbers = |start: &str| -> Vec<f64> {
        let line = report
            .lines()
            .find(|line| line.starts_with(start))
            .unwrap_or_else(|| panic!("no line {start} in:\n{report}"));
        line.split_whitespace()
            .filter_map(|word| word.trim_end_matches('%').parse().ok())
            .collect()
    };
    let stage = numbers("u1     sg13g2_buf_8");
    assert!((stage[1] - 24.275).abs() < 1e-3, "{stage:?}");
    assert!((stage[4] - slope).abs() < 1e-4, "{stage:?}");
    // the share of dphibl: u1's is the mean of its plus change and its negated minus change
    let (plus, minus) = path_change(&dphibl, 1.0);
    let row = numbers("sg13g2_lv_pmos_dphibl");
    let u1_share = (dphibl[0] + slope * dphibl[2] - dphibl[1] - slope * dphibl[3]) / 2.0;
    assert!((row[0] - u1_share).abs() < 1e-4, "{row:?}");
    assert!((row[2] - (plus - minus) / 2.0).abs() < 1e-4, "{row:?}");
    let variance = (plus * plus + minus * minus) / 2.0;
    assert!(
        (row[3] - 100.0 * variance / sigma.powi(2)).abs() < 0.01,
        "{row:?}"
    );
    assert!(
        report.contains("u1     kelt_mos_tt_chain_lvf.global.csv lines 2 to 5\n"),
        "{report}"
    );
    assert!(
        report.contains("variation         global, 3 multipliers, the stages' changes summed multiplier by multiplier\n"),
        "{report}"
    );
}

#[test]
fn global_files_that_cannot_be_used_fail() {
    let folder = scratch("pathsigma-global-refused");
    let text = std::fs::read_to_string(global_case("two.global.csv")).unwrap();
    let refused_global = |global: Option<&str>, message: &str| {
        let library = with_global(&folder, global);
        refused_words(&global_args(&library), message);
    };

    refused_global(
        None,
        "kelt_mos_tt_chain_lvf.global.csv: no global file beside",
    );
    refused_global(
        Some(&text.replacen("sg13g2_nand3b_1,Y,B,", "sg13g2_inv_1,Y,A,", 1)),
        "kelt_mos_tt_chain_lvf.global.csv:6: ",
    );
    refused_global(
        Some(&text.replacen("sg13g2_nand3b_1,Y,B,", "sg13g2_inv_1,Y,A,", 1)),
        "kelt_mos_tt_chain_lvf.lib has no cell sg13g2_inv_1",
    );
    // kelt sigma wrote no sigma tables for sg13g2_nand3b_1 from A_N
    refused_global(
        Some(&text.replacen("sg13g2_nand3b_1,Y,B,", "sg13g2_nand3b_1,Y,A_N,", 1)),
        "has no ocv_sigma table in the timing group sg13g2_nand3b_1 Y from A_N combinational fall at line 3410",
    );
    refused_global(
        Some(&text.replacen(",rise,0.0576,0.001,", ",rise,0.0577,0.001,", 1)),
        "global.csv:2: slew 0.0577 ns is not on index_1 of ocv_sigma_cell_rise early at line 2299",
    );
    refused_global(
        Some(&text.replacen(",rise,0.0576,0.04755,", ",rise,0.0576,0.0476,", 1)),
        "global.csv:3: load 0.0476 pF is not on index_2 of ocv_sigma_cell_rise early at line 2299",
    );
    refused_global(
        Some(&text.replacen(",1.2000,", ",1.2x,", 1)),
        "global.csv:2: sg13g2_lv_nmos_ctl_delay_plus_ps '1.2x' is not a number",
    );
    let short: String = text
        .lines()
        .enumerate()
        .filter(|(index, _)| *index != 2)
        .map(|(_, line)| format!("{line}\n"))
        .collect();
    refused_global(Some(&short), "two.chain:3: stage u1: ");
    refused_global(
        Some(&short),
        "the rows of sg13g2_buf_8 X from A rise do not form a grid, none at 0.0576 ns and 0.04755 pF",
    );
}

#[test]
fn global_belongs_to_chains() {
    refused(
        &[
            "pathsigma",
            "--stages",
            "5",
            "--rho",
            "0",
            "--mean",
            "100",
            "--sigma",
            "5",
            "--global",
        ],
        "pathsigma on plain numbers does not take --global",
    );
    refused(
        &[
            "pathsigma",
            &sample("kelt_mos_tt_chain_lvf.lib"),
            "--stages",
            "3",
            "--rho",
            "0.2",
            "--cell",
            "sg13g2_buf_8",
            "--related-pin",
            "A",
            "--edge",
            "rise",
            "--slew",
            "0.1",
            "--load",
            "0.01",
            "--global",
        ],
        "pathsigma on copies of one arc does not take --global",
    );
}

// the fields of the report line of a cell and input edge in the every-arc mode
fn every_arc_line<'a>(text: &'a str, cell: &str, edges: &str) -> Vec<&'a str> {
    let line = text
        .lines()
        .find(|line| line.starts_with(cell) && line.contains(edges))
        .unwrap_or_else(|| panic!("no line of {cell} {edges} in:\n{text}"));
    line.split_whitespace().collect()
}

// The statement of work's command, as typed, on the inv_1 sample.
#[test]
fn every_arc_of_the_inv_1_sample() {
    let text = run(&[
        "pathsigma",
        "--stages",
        "5",
        "--rho",
        "0.8",
        &sample("kelt_mos_tt_inv_1_lvf.lib"),
    ]);
    let rise = every_arc_line(&text, "sg13g2_inv_1", "rise to fall to rise");
    let fall = every_arc_line(&text, "sg13g2_inv_1", "fall to rise to fall");
    assert!(rise.ends_with(&["settled", "in", "3"]), "{text}");
    assert!(fall.ends_with(&["settled", "in", "3"]), "{text}");
    assert_eq!(
        text.lines()
            .filter(|line| line.starts_with("sg13g2_inv_1"))
            .count(),
        2
    );
}

// sg13g2_buf_8 A to X rising in samples/kelt_mos_tt_chain_lvf.lib drives a copy of itself, whose
// A has a rise_capacitance of 0.00828024 pF (line 2221). That load lies 0.00728024 / 0.023275 of
// the way from 0.001 to 0.024275 pF. The slews lie below the first index, 0.0186 ns, where
// rise_transition (line 2251) and cell_rise (line 2235) go on along their first interval, 0.0186
// to 0.0576 ns, straight in the slew.
#[test]
fn every_arc_line_by_hand() {
    let text = run(&[
        "pathsigma",
        "--stages",
        "5",
        "--rho",
        "0.8",
        &sample("kelt_mos_tt_chain_lvf.lib"),
        "--cell",
        "sg13g2_buf_8",
    ]);
    let share = 0.007436 / 0.023275;
    let along = |low: f64, high: f64| low + share * (high - low);
    // rise_transition at the load, at 0.0186 and at 0.0576 ns, and its slope in the slew
    let transition_low = along(0.0114736, 0.0218834);
    let transition_high = along(0.0133276, 0.0231491);
    let slope = (transition_high - transition_low) / 0.039;
    let transition = |slew: f64| transition_low + slope * (slew - 0.0186);
    // from the first slew index, three passes: 0.0147994, 0.0146370 and 0.0146301 ns, the
    // third moving the slew by 0.047%, under 0.1%
    let first = transition(0.0186);
    let second = transition(first);
    let third = transition(second);
    assert!((first - 0.0147994).abs() < 1e-7);
    assert!((second - 0.0146370).abs() < 1e-7);
    assert!((third - 0.0146301).abs() < 1e-7);
    assert!((third - second).abs() < 0.001 * third);
    assert!((second - first).abs() > 0.001 * second);
    // the straight line's own fixed point, s = a / (1 - b)
    let fixed = (transition_low - 0.0186 * slope) / (1.0 - slope);
    assert!((third - fixed).abs() < 1e-6);

    // cell_rise and the two ocv_sigma_cell_rise tables (lines 2299 and 2316) at the load, and
    // then at the third slew, in ps
    let at_slew = |low: f64, high: f64| low + (third - 0.0186) / 0.039 * (high - low);
    let delay = at_slew(along(0.0478642, 0.0596049), along(0.0673315, 0.0796004)) * 1e3;
    let early = at_slew(
        along(0.000783634, 0.000968243),
        along(0.0011536, 0.00131063),
    ) * 1e3;
    let late = at_slew(
        along(0.000724337, 0.000903205),
        along(0.00107713, 0.00120857),
    ) * 1e3;
    let sigma = ((early * early + late * late) / 2.0).sqrt();
    // five equal stages at rho 0.8: 5 + 2 * 10 * 0.8 = 21 times sigma^2
    let path_sigma = 21f64.sqrt() * sigma;

    let line = every_arc_line(&text, "sg13g2_buf_8", "rise to rise");
    let number = |position: usize| -> f64 { line[position].parse().unwrap() };
    // cell, arc (3 words), when, edges (3 words), slew, load, delay, sigma, mean, path sigma
    assert!((number(8) - third).abs() < 1e-4, "{line:?}");
    assert!((number(9) - 8.436).abs() < 1e-3, "{line:?}");
    assert!((number(10) - delay).abs() < 0.01, "{line:?} {delay}");
    assert!((number(11) - sigma).abs() < 0.01, "{line:?} {sigma}");
    assert!((number(12) - 5.0 * delay).abs() < 0.01, "{line:?}");
    assert!((number(13) - path_sigma).abs() < 0.01, "{line:?}");
    assert_eq!(
        text.lines()
            .filter(|line| line.starts_with("sg13g2_"))
            .count(),
        2,
        "{text}"
    );
}

// A transition table of sg13g2_inv_1 whose output slew is twice its input slew at every load
// never settles, and its line says so.
#[test]
fn a_fixed_point_that_does_not_settle_is_reported() {
    let folder = scratch("pathsigma-unsettled");
    let mut document =
        kelt::liberty::read(Path::new(&sample("kelt_mos_tt_inv_1_lvf.lib"))).unwrap();
    let mut grown = 0;
    let mut stack: Vec<&mut kelt::liberty::Group> = document
        .items
        .iter_mut()
        .filter_map(|statement| match statement {
            kelt::liberty::Statement::Group(group) => Some(group),
            _ => None,
        })
        .collect();
    while let Some(group) = stack.pop() {
        if group.name == "rise_transition" || group.name == "fall_transition" {
            let index = |name: &str| -> Vec<String> {
                let complex = group.complex(name).unwrap();
                complex.args[0]
                    .trim_matches('"')
                    .split(',')
                    .map(|value| value.trim().to_string())
                    .collect()
            };
            let (slews, loads) = (index("index_1"), index("index_2").len());
            let rows: Vec<String> = slews
                .iter()
                .map(|slew| {
                    let value: f64 = slew.parse().unwrap();
                    format!("\"{}\"", vec![format!("{}", 2.0 * value); loads].join(", "))
                })
                .collect();
            for statement in &mut group.body {
                if let kelt::liberty::Statement::Complex(complex) = statement {
                    if complex.name == "values" {
                        complex.args = rows.clone();
                    }
                }
            }
            grown += 1;
            continue;
        }
        for statement in &mut group.body {
            if let kelt::liberty::Statement::Group(child) = statement {
                stack.push(child);
            }
        }
    }
    assert_eq!(grown, 2);
    let library = folder.join("grown.lib");
    std::fs::write(&library, kelt::liberty::write(&document)).unwrap();
    let text = run(&[
        "pathsigma",
        "--stages",
        "3",
        "--rho",
        "0.5",
        &library.display().to_string(),
    ]);
    let rise = every_arc_line(&text, "sg13g2_inv_1", "rise to fall to rise");
    assert!(rise.ends_with(&["not", "settled", "after", "50"]), "{text}");
    let fall = every_arc_line(&text, "sg13g2_inv_1", "fall to rise to fall");
    assert!(fall.ends_with(&["not", "settled", "after", "50"]), "{text}");
}

#[test]
fn every_arc_refusals() {
    let inv = sample("kelt_mos_tt_inv_1_lvf.lib");
    refused(
        &["pathsigma", "--stages", "5", "--rho", "1.2", &inv],
        "rho 1.2 lies outside -1 to 1",
    );
    refused(
        &["pathsigma", "--stages", "0", "--rho", "0.8", &inv],
        "0 stages; a path needs at least 1",
    );
    refused(
        &[
            "pathsigma",
            "--stages",
            "5",
            "--rho",
            "0.8",
            &sample("kelt_mos_tt.lib"),
        ],
        "no ocv_sigma table in the library",
    );
    refused(
        &[
            "pathsigma",
            "--stages",
            "5",
            "--rho",
            "0.8",
            &inv,
            "--cell",
            "sg13g2_buf_8",
        ],
        "no timing group with sigma tables in cell sg13g2_buf_8",
    );
    refused(
        &[
            "pathsigma",
            "--stages",
            "5",
            "--rho",
            "0.8",
            &inv,
            "--slew",
            "0.1",
        ],
        "takes --slew and --load together",
    );
}
