mod common;

use std::fs;
use std::path::Path;
use std::process::Command;

use common::{root, scratch};
use kelt::liberty::view::Table;
use kelt::liberty::{library, parse, read, write};
use kelt::sigma::lvf::{self, GroupSigma, SigmaTable, TimingKey};
use kelt::sigma::stats::spread;

// One delay above the mean and four below: the upper squares add to four times the lower ones,
// so late is twice early. By hand, late is sqrt(2 x 16 / 4) = 2.828427 ps and early
// sqrt(2 x 4 / 4) = 1.414214 ps, times the scale of each entry.
const SKEWED_PS: [f64; 5] = [4.0, -1.0, -1.0, -1.0, -1.0];
const SCALES: [[f64; 2]; 2] = [[1.0, 1.5], [2.0, 3.0]];

fn skewed(scale: f64) -> Vec<f64> {
    SKEWED_PS
        .iter()
        .map(|offset| 50e-12 + offset * scale * 1e-12)
        .collect()
}

fn buf_key() -> TimingKey {
    TimingKey {
        cell: "sg13g2_buf_8".to_string(),
        pin: "X".to_string(),
        related_pin: "A".to_string(),
        timing_type: Some("combinational".to_string()),
        timing_sense: Some("positive_unate".to_string()),
        when: None,
    }
}

const SLEWS: [f64; 2] = [0.0966e-9, 1.263e-9];
const LOADS: [f64; 2] = [0.024275e-12, 0.5184e-12];

// the sample with the buf_8 delay sigma of the skewed sets, as kelt sigma would write it
fn written(folder: &Path) -> std::path::PathBuf {
    let mut early = vec![vec![0.0; 2]; 2];
    let mut late = vec![vec![0.0; 2]; 2];
    for (row, scales) in SCALES.iter().enumerate() {
        for (column, scale) in scales.iter().enumerate() {
            let spread = spread(&skewed(*scale)).unwrap();
            early[row][column] = spread.early;
            late[row][column] = spread.late;
        }
    }
    let tables = ["cell_rise", "cell_fall"]
        .into_iter()
        .map(|kind| SigmaTable {
            kind: kind.to_string(),
            index_1: SLEWS.to_vec(),
            index_2: LOADS.to_vec(),
            early: early.clone(),
            late: late.clone(),
        })
        .collect();
    let path = root().join("samples/kelt_mos_tt.lib");
    let mut doc = read(&path).unwrap_or_else(|error| panic!("{error}"));
    lvf::write(
        &mut doc,
        &path.display().to_string(),
        &[GroupSigma {
            key: buf_key(),
            tables,
        }],
    )
    .unwrap();
    let out = folder.join("lvf.lib");
    fs::write(&out, write(&doc)).unwrap();
    out
}

fn sigma_table(path: &Path, kind: &str, side: &str) -> Table {
    let doc = parse(&fs::read_to_string(path).unwrap(), "lvf.lib").unwrap();
    let view = library(&doc, "lvf.lib").unwrap();
    let timing = &view.cell("sg13g2_buf_8").unwrap().pin("X").unwrap().timings[0];
    timing
        .tables
        .iter()
        .find(|table| table.kind == kind && table.sigma_type.as_deref() == Some(side))
        .unwrap_or_else(|| panic!("no {kind} with sigma_type {side}"))
        .clone()
}

#[test]
fn early_and_late_read_back_by_sigma_type() {
    let folder = scratch("lvf-sides");
    let path = written(&folder);
    for kind in ["ocv_sigma_cell_rise", "ocv_sigma_cell_fall"] {
        let early = sigma_table(&path, kind, "early");
        let late = sigma_table(&path, kind, "late");
        for (row, scales) in SCALES.iter().enumerate() {
            for (column, scale) in scales.iter().enumerate() {
                let hand_early = 2f64.sqrt() * scale * 1e-12;
                let hand_late = 8f64.sqrt() * scale * 1e-12;
                let (read_early, read_late) = (early.values[row][column], late.values[row][column]);
                assert!(
                    (read_early - hand_early).abs() < 1e-17,
                    "early sigma of {kind} at row {row} column {column} reads {read_early:e} s, by hand {hand_early:e} s"
                );
                assert!(
                    (read_late - hand_late).abs() < 1e-17,
                    "late sigma of {kind} at row {row} column {column} reads {read_late:e} s, by hand {hand_late:e} s"
                );
                assert!(read_late > 1.9 * read_early);
            }
        }
    }
}

#[test]
fn written_entry_in_nanoseconds() {
    let folder = scratch("lvf-unit");
    let text = fs::read_to_string(written(&folder)).unwrap();
    // late on the last row: 2 and 3 times 2.828427 ps, in a library whose time_unit is 1ns
    assert!(
        text.contains("\"0.00565685, 0.00848528\""),
        "written late entry is not 0.00848528 ns:\n{}",
        text.lines()
            .filter(|line| line.contains("0.0084") || line.contains("8.48"))
            .collect::<Vec<_>>()
            .join("\n")
    );
}

// The delay sigmas that OpenSTA's report_dcalc prints for sg13g2_buf_8 A to X: max rise and
// fall, then min rise and fall, with the text of the run.
fn opensta_sigmas(folder: &Path, library: &Path, slew_ns: f64, load_pf: f64) -> (Vec<f64>, String) {
    fs::write(
        folder.join("top.v"),
        "module top (a, x);\n  input a;\n  output x;\n  sg13g2_buf_8 u1 (.A(a), .X(x));\nendmodule\n",
    )
    .unwrap();
    let script = format!(
        "read_liberty {}\nread_verilog top.v\nlink_design top\nsta::set_pocv_mode normal\nset_input_transition {slew_ns} [get_ports a]\nset_load {load_pf} [get_nets x]\nreport_dcalc -from u1/A -to u1/X -digits 8\nreport_dcalc -min -from u1/A -to u1/X -digits 8\n",
        library.display()
    );
    fs::write(folder.join("lvf.tcl"), script).unwrap();
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", "lvf.tcl"])
        .current_dir(folder)
        .output()
        .expect("sta must be on PATH");
    let text = String::from_utf8_lossy(&output.stdout).to_string()
        + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "sta failed:\n{text}");
    assert!(
        !text.contains("Warning") && !text.contains("Error"),
        "sta warned:\n{text}"
    );
    let sigmas: Vec<f64> = text
        .lines()
        .filter(|line| line.starts_with("Delay sigma(late)"))
        .map(|line| line.rsplit('=').next().unwrap().trim().parse().unwrap())
        .collect();
    assert_eq!(sigmas.len(), 4, "four delay sigmas expected:\n{text}");
    (sigmas, text)
}

// OpenSTA takes the late table for max analysis and the early one for min.
#[test]
fn opensta_reads_the_sigma_tables() {
    let folder = scratch("lvf-opensta");
    let path = written(&folder);
    let (sigmas, text) = opensta_sigmas(&folder, &path, 1.263, 0.5184);
    let late = 3.0 * 8f64.sqrt() * 1e-3;
    let early = 3.0 * 2f64.sqrt() * 1e-3;
    for (position, expected) in [late, late, early, early].into_iter().enumerate() {
        assert!(
            (sigmas[position] - expected).abs() < 2e-8,
            "OpenSTA sigma {position} is {} ns, the table {expected} ns:\n{text}",
            sigmas[position]
        );
    }
}

// The committed LVF sample of sg13g2_buf_8, read by OpenSTA at a point of its sigma grid
#[test]
fn opensta_reads_the_committed_lvf_sample() {
    let path = root().join("samples/kelt_mos_tt_buf_8_lvf.lib");
    let doc = read(&path).unwrap();
    let sample = library(&doc, "sample").unwrap();
    let timing = &sample
        .cell("sg13g2_buf_8")
        .unwrap()
        .pin("X")
        .unwrap()
        .timings[0];
    let entry = |sigma_type: &str| {
        let table = timing
            .tables
            .iter()
            .find(|table| {
                table.kind == "ocv_sigma_cell_rise"
                    && table.sigma_type.as_deref() == Some(sigma_type)
            })
            .unwrap();
        let i = table
            .index_1
            .iter()
            .position(|s| (s - 0.174e-9).abs() < 1e-15)
            .unwrap();
        let j = table
            .index_2
            .iter()
            .position(|l| (l - 0.5184e-12).abs() < 1e-18)
            .unwrap();
        table.values[i][j] * 1e9
    };
    let (late, early) = (entry("late"), entry("early"));
    assert!(
        late != early,
        "the sample's early and late entries are equal"
    );

    let folder = scratch("lvf-sample-opensta");
    let (sigmas, text) = opensta_sigmas(&folder, &path, 0.174, 0.5184);
    for (position, expected) in [(0, late), (2, early)] {
        assert!(
            (sigmas[position] - expected).abs() < 1e-8,
            "OpenSTA rise sigma {position} is {} ns, the table {expected} ns:\n{text}",
            sigmas[position]
        );
    }
    let _ = fs::remove_dir_all(&folder);
}

// The samples that kelt sigma --method mc writes, built on samples/kelt_mos_tt.lib.
const MC_SAMPLES: [&str; 2] = [
    "samples/kelt_mos_tt_inv_1_mc_lvf.lib",
    "samples/kelt_mos_tt_buf_8_lvf.lib",
];

// Each timing group of a committed LVF sample with sigma tables, its tables in the file's order,
// and the same sigma tables written again by lvf::write into the library the sample was built on.
fn rewritten(sample: &str) -> Vec<(String, Vec<Table>, Vec<Table>)> {
    let path = root().join(sample);
    let doc = read(&path).unwrap();
    let view = library(&doc, sample).unwrap();
    let mut groups = Vec::new();
    let mut found = Vec::new();
    for cell in &view.cells {
        for pin in &cell.pins {
            for timing in &pin.timings {
                let sigmas: Vec<Table> = timing
                    .tables
                    .iter()
                    .filter(|table| table.sigma_type.is_some())
                    .cloned()
                    .collect();
                if sigmas.is_empty() {
                    continue;
                }
                let side = |kind: &str, side: &str| -> Vec<Vec<f64>> {
                    sigmas
                        .iter()
                        .find(|table| {
                            table.kind == format!("ocv_sigma_{kind}")
                                && table.sigma_type.as_deref() == Some(side)
                        })
                        .unwrap_or_else(|| panic!("{sample}: no ocv_sigma_{kind} {side}"))
                        .values
                        .clone()
                };
                let tables = lvf::KINDS
                    .iter()
                    .map(|kind| {
                        let early = sigmas
                            .iter()
                            .find(|table| table.kind == format!("ocv_sigma_{kind}"))
                            .unwrap();
                        SigmaTable {
                            kind: kind.to_string(),
                            index_1: early.index_1.clone(),
                            index_2: early.index_2.clone(),
                            early: side(kind, "early"),
                            late: side(kind, "late"),
                        }
                    })
                    .collect();
                groups.push(GroupSigma {
                    key: TimingKey {
                        cell: cell.name.clone(),
                        pin: pin.name.clone(),
                        related_pin: timing.related_pin.clone(),
                        timing_type: timing.timing_type.clone(),
                        timing_sense: timing.timing_sense.clone(),
                        when: timing.when.clone(),
                    },
                    tables,
                });
                found.push((cell.name.clone(), pin.name.clone(), timing.clone(), sigmas));
            }
        }
    }
    assert!(!groups.is_empty(), "{sample} has no sigma table");

    let base = root().join("samples/kelt_mos_tt.lib");
    let mut doc = read(&base).unwrap();
    lvf::write(&mut doc, &base.display().to_string(), &groups).unwrap();
    let text = write(&doc);
    let again = parse(&text, "rewritten.lib").unwrap();
    let view = library(&again, "rewritten.lib").unwrap();
    found
        .into_iter()
        .map(|(cell, pin, timing, sigmas)| {
            let written = view
                .cell(&cell)
                .unwrap()
                .pin(&pin)
                .unwrap()
                .timings
                .iter()
                .find(|other| {
                    other.related_pin == timing.related_pin
                        && other.timing_type == timing.timing_type
                        && other.when == timing.when
                })
                .unwrap()
                .tables
                .iter()
                .filter(|table| table.sigma_type.is_some())
                .cloned()
                .collect();
            (
                format!("{sample} {cell}/{pin} from {}", timing.related_pin),
                sigmas,
                written,
            )
        })
        .collect()
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-5 * a.abs().max(b.abs())
}

// Every sigma table of the Monte Carlo samples, written again, reads back under its own
// sigma_type, early as early and late as late.
#[test]
fn mc_samples_read_back_by_sigma_type() {
    for sample in MC_SAMPLES {
        for (label, sigmas, written) in rewritten(sample) {
            for table in &sigmas {
                let side = table.sigma_type.as_deref().unwrap();
                let again = written
                    .iter()
                    .find(|other| other.kind == table.kind && other.sigma_type == table.sigma_type)
                    .unwrap();
                for (row, values) in table.values.iter().enumerate() {
                    for (column, value) in values.iter().enumerate() {
                        let read = again.values[row][column];
                        assert!(
                            same(read, *value),
                            "{side} sigma of {} of {label} reads {read:e} s at row {row} column {column} written again, the sample {value:e} s",
                            table.kind
                        );
                    }
                }
            }
        }
    }
}

// Every sigma table of the Monte Carlo samples, written again in the library's time unit, holds
// the sample's numbers, whichever sigma_type they stand under.
#[test]
fn mc_samples_written_again_in_the_time_unit() {
    for sample in MC_SAMPLES {
        for (label, sigmas, written) in rewritten(sample) {
            for kind in sigmas.iter().map(|table| table.kind.clone()) {
                let sorted = |tables: &[Table]| -> Vec<f64> {
                    let mut values: Vec<f64> = tables
                        .iter()
                        .filter(|table| table.kind == kind)
                        .flat_map(|table| table.values.iter().flatten().copied())
                        .collect();
                    values.sort_by(f64::total_cmp);
                    values
                };
                let (sample_values, written_values) = (sorted(&sigmas), sorted(&written));
                assert_eq!(sample_values.len(), written_values.len(), "{label} {kind}");
                for (value, read) in sample_values.iter().zip(&written_values) {
                    assert!(
                        same(*read, *value),
                        "an entry of {kind} of {label} written again reads {read:e} s where the sample holds {value:e} s"
                    );
                }
            }
        }
    }
}
