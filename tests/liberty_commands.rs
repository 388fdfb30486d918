mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use common::{kelt, pdk_root, root, scratch};
use kelt::liberty::{numbers, read, Document, Group, Statement};

const SIX: &str =
    "sg13g2_a221oi_1,sg13g2_mux2_2,sg13g2_xnor2_1,sg13g2_nand3b_1,sg13g2_buf_8,sg13g2_ebufn_2";

fn case(name: &str) -> PathBuf {
    let path = root().join("tests/cases/commands").join(name);
    assert!(path.is_file(), "tests/cases/commands/{name} is missing");
    path
}

fn typ() -> PathBuf {
    let path =
        pdk_root().join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    assert!(path.is_file(), "{} is missing", path.display());
    path
}

fn run(args: &[&str]) -> Output {
    kelt().args(args).output().expect("cannot run kelt")
}

fn text(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr)
}

fn passed(output: &Output) {
    assert_eq!(
        output.status.code(),
        Some(0),
        "kelt failed:\n{}",
        text(output)
    );
}

fn refused(output: &Output, code: i32, message: &str, out: &Path) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(code), "{stderr}");
    assert!(
        stderr.contains(message),
        "expected {message:?} in:\n{stderr}"
    );
    assert!(!out.exists(), "{} was written", out.display());
    let folder = out.parent().unwrap();
    for entry in fs::read_dir(folder).unwrap() {
        let name = entry.unwrap().file_name().to_string_lossy().to_string();
        assert!(!name.ends_with(".partial"), "{name} was left behind");
    }
}

fn load(path: &Path) -> Document {
    read(path).unwrap_or_else(|error| panic!("{error}"))
}

fn library(doc: &Document) -> &Group {
    doc.library().expect("no library group")
}

fn cell<'a>(group: &'a Group, name: &str) -> Option<&'a Group> {
    group
        .groups("cell")
        .find(|cell| cell.args.first().is_some_and(|arg| arg == name))
}

fn header(group: &Group) -> Vec<&Statement> {
    group
        .body
        .iter()
        .filter(|statement| !matches!(statement, Statement::Group(group) if group.name == "cell"))
        .collect()
}

fn cell_names(group: &Group) -> Vec<String> {
    group
        .groups("cell")
        .map(|cell| cell.args.join(","))
        .collect()
}

fn path_text(path: &Path) -> String {
    path.display().to_string()
}

// OpenSTA and Yosys must read the file with neither a warning nor an error.
fn read_by_tools(path: &Path, folder: &Path) {
    let script = folder.join("read.tcl");
    fs::write(&script, format!("read_liberty {}\n", path.display())).unwrap();
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .output()
        .expect("sta must be on PATH");
    let said = text(&output);
    assert!(
        output.status.success(),
        "sta failed on {}:\n{said}",
        path.display()
    );
    assert!(
        !said.contains("Warning") && !said.contains("Error"),
        "sta on {}:\n{said}",
        path.display()
    );

    let output = Command::new("yosys")
        .args(["-q", "-p"])
        .arg(format!("read_liberty -lib {}", path.display()))
        .output()
        .expect("yosys must be on PATH");
    let said = text(&output);
    assert!(
        output.status.success(),
        "yosys failed on {}:\n{said}",
        path.display()
    );
    assert!(
        !said.to_lowercase().contains("warning") && !said.contains("ERROR"),
        "yosys on {}:\n{said}",
        path.display()
    );
}

#[test]
fn subset_keeps_header_and_named_cell() {
    let folder = scratch("subset-case");
    let out = folder.join("buf.lib");
    passed(&run(&[
        "subset",
        &path_text(&case("base.lib")),
        "--cells",
        "buf_b",
        "-o",
        &path_text(&out),
    ]));

    let source = load(&case("base.lib"));
    let written = load(&out);
    assert_eq!(header(library(&written)), header(library(&source)));
    assert_eq!(cell_names(library(&written)), ["buf_b"]);
    assert_eq!(
        cell(library(&written), "buf_b"),
        cell(library(&source), "buf_b")
    );
    assert_eq!(
        written.items.first(),
        source.items.first(),
        "file comment lost"
    );
}

#[test]
fn subset_of_kit_typ_file() {
    let folder = scratch("subset-kit");
    let out = folder.join("six.lib");
    let output = run(&[
        "subset",
        &path_text(&typ()),
        "--cells",
        SIX,
        "-o",
        &path_text(&out),
    ]);
    passed(&output);
    assert!(text(&output).contains("with 6 cells"), "{}", text(&output));

    let source = load(&typ());
    let written = load(&out);
    assert_eq!(header(library(&written)), header(library(&source)));
    for name in SIX.split(',') {
        let kept = cell(library(&written), name).unwrap_or_else(|| panic!("{name} is missing"));
        assert_eq!(Some(kept), cell(library(&source), name), "{name} changed");
    }
    assert_eq!(library(&written).groups("cell").count(), 6);
    read_by_tools(&out, &folder);
}

#[test]
fn subset_refuses_unknown_cell() {
    let folder = scratch("subset-unknown");
    let out = folder.join("out.lib");
    let base = path_text(&case("base.lib"));
    refused(
        &run(&[
            "subset",
            &base,
            "--cells",
            "inv_a,nocell",
            "-o",
            &path_text(&out),
        ]),
        1,
        &format!("kelt subset: {base}: no cell named nocell in library base"),
        &out,
    );
}

// Every statement equals its source except values inside a group of the given name, which must
// be the source times the factor.
fn compare_scaled(
    source: &[Statement],
    written: &[Statement],
    inside: bool,
    name: &str,
    factor: f64,
) -> usize {
    assert_eq!(source.len(), written.len(), "statement count changed");
    let mut tables = 0;
    for (before, after) in source.iter().zip(written) {
        match (before, after) {
            (Statement::Group(before), Statement::Group(after)) => {
                assert_eq!((&before.name, &before.args), (&after.name, &after.args));
                tables += compare_scaled(
                    &before.body,
                    &after.body,
                    inside || before.name == name,
                    name,
                    factor,
                );
            }
            (Statement::Complex(before), Statement::Complex(after))
                if inside && before.name == "values" =>
            {
                assert_eq!(after.name, "values");
                assert_eq!(
                    before.args.len(),
                    after.args.len(),
                    "row count changed at line {}",
                    before.line
                );
                for (row, (old, new)) in before.args.iter().zip(&after.args).enumerate() {
                    let old = numbers(old).unwrap();
                    let new = numbers(new).unwrap();
                    assert_eq!(old.len(), new.len());
                    for (column, (x, y)) in old.iter().zip(&new).enumerate() {
                        let expected = x * factor;
                        assert!(
                            (y - expected).abs() <= 1e-14 * expected.abs(),
                            "values not scaled at line {} row {row} column {column}: {x} became {y}, expected {expected}",
                            before.line
                        );
                    }
                }
                tables += 1;
            }
            (Statement::Complex(before), Statement::Complex(after)) => {
                assert!(
                    before == after,
                    "{} changed at line {}: ({}) became ({})",
                    before.name,
                    before.line,
                    before.args.join(", "),
                    after.args.join(", ")
                );
            }
            _ => assert!(before == after, "{before:?} became {after:?}"),
        }
    }
    tables
}

#[test]
fn scale_multiplies_values_and_leaves_indices() {
    let folder = scratch("scale-case");
    let out = folder.join("slow.lib");
    let source_path = case("base.lib");
    passed(&run(&[
        "scale",
        &path_text(&source_path),
        "--group",
        "cell_rise",
        "--factor",
        "1.1",
        "-o",
        &path_text(&out),
    ]));
    let source = load(&source_path);
    let written = load(&out);
    assert_eq!(
        compare_scaled(&source.items, &written.items, false, "cell_rise", 1.1),
        2
    );

    // the one table that carries its own indices
    let table = cell(library(&written), "inv_a")
        .unwrap()
        .groups("pin")
        .nth(1)
        .unwrap()
        .groups("timing")
        .next()
        .unwrap()
        .groups("cell_rise")
        .next()
        .unwrap();
    assert_eq!(
        table.complex("index_1").unwrap().args,
        ["\"0.02, 0.2, 1.0\""]
    );
    assert_eq!(
        table.complex("index_2").unwrap().args,
        ["\"0.001, 0.01, 0.1\""]
    );
    assert_eq!(
        numbers(&table.complex("values").unwrap().args[2]).unwrap(),
        [0.11374, 0.17325, 0.48543]
    );
}

#[test]
fn scale_by_one_keeps_every_value() {
    let folder = scratch("scale-one");
    for (path, group) in [(case("base.lib"), "timing"), (typ(), "cell")] {
        let out = folder.join("same.lib");
        passed(&run(&[
            "scale",
            &path_text(&path),
            "--group",
            group,
            "--factor",
            "1.0",
            "-o",
            &path_text(&out),
        ]));
        let source = load(&path);
        let written = load(&out);
        assert!(compare_scaled(&source.items, &written.items, false, group, 1.0) > 0);
        let mut source_values = Vec::new();
        let mut written_values = Vec::new();
        collect_values(&source.items, &mut source_values);
        collect_values(&written.items, &mut written_values);
        assert_eq!(source_values.len(), written_values.len());
        for (x, y) in source_values.iter().zip(&written_values) {
            assert_eq!(
                x.to_bits(),
                y.to_bits(),
                "{x} came back as {y} from {}",
                path.display()
            );
        }
    }
}

fn collect_values(items: &[Statement], found: &mut Vec<f64>) {
    for item in items {
        match item {
            Statement::Group(group) => collect_values(&group.body, found),
            Statement::Complex(complex) if complex.name == "values" => {
                for arg in &complex.args {
                    found.extend(numbers(arg).unwrap());
                }
            }
            _ => {}
        }
    }
}

#[test]
fn scale_kit_typ_file() {
    let folder = scratch("scale-kit");
    let out = folder.join("slow.lib");
    let output = run(&[
        "scale",
        &path_text(&typ()),
        "--group",
        "cell_rise",
        "--factor",
        "1.10",
        "-o",
        &path_text(&out),
    ]);
    passed(&output);
    let source = load(&typ());
    let written = load(&out);
    let tables = compare_scaled(&source.items, &written.items, false, "cell_rise", 1.10);
    let expected = library(&source)
        .groups("cell")
        .flat_map(|cell| cell.groups("pin"))
        .flat_map(|pin| pin.groups("timing"))
        .flat_map(|timing| timing.groups("cell_rise"))
        .count();
    assert_eq!(tables, expected);
    assert!(
        text(&output).contains(&format!("of {tables} tables in {tables} cell_rise groups")),
        "{}",
        text(&output)
    );
}

#[test]
fn scale_refuses_unknown_group_and_bad_factor() {
    let folder = scratch("scale-refused");
    let out = folder.join("out.lib");
    let base = path_text(&case("base.lib"));
    let out_text = path_text(&out);
    refused(
        &run(&[
            "scale",
            &base,
            "--group",
            "cell_rize",
            "--factor",
            "1.1",
            "-o",
            &out_text,
        ]),
        1,
        &format!("kelt scale: {base}: no group named cell_rize"),
        &out,
    );
    refused(
        &run(&[
            "scale",
            &base,
            "--group",
            "cell_rise",
            "--factor",
            "0",
            "-o",
            &out_text,
        ]),
        1,
        "kelt scale: factor 0 must be a positive number",
        &out,
    );
    refused(
        &run(&[
            "scale",
            &base,
            "--group",
            "cell_rise",
            "--factor",
            "fast",
            "-o",
            &out_text,
        ]),
        2,
        "invalid value 'fast' for '--factor <FACTOR>'",
        &out,
    );
    let bad = path_text(&case("bad_values.lib"));
    refused(
        &run(&[
            "scale",
            &bad,
            "--group",
            "cell_rise",
            "--factor",
            "1.1",
            "-o",
            &out_text,
        ]),
        1,
        &format!("kelt scale: {bad}:15: values: 0.0456x is not a number"),
        &out,
    );
}

#[test]
fn merge_libraries_with_the_same_header() {
    let folder = scratch("merge-case");
    let out = folder.join("merged.lib");
    let base = path_text(&case("base.lib"));
    let other = path_text(&case("other.lib"));
    let output = run(&["merge", &base, &other, "-o", &path_text(&out)]);
    passed(&output);
    let said = text(&output);
    assert!(
        said.contains("note: default_max_transition is 2.5"),
        "{said}"
    );
    assert!(
        said.contains("note: cell buf_b is the same in both"),
        "{said}"
    );

    let first = load(&case("base.lib"));
    let second = load(&case("other.lib"));
    let merged = load(&out);
    let merged_library = library(&merged);
    assert_eq!(cell_names(merged_library), ["inv_a", "buf_b", "nand_c"]);
    assert_eq!(merged_library.args, ["base"]);
    for name in ["inv_a", "buf_b"] {
        assert_eq!(cell(merged_library, name), cell(library(&first), name));
    }
    assert_eq!(
        cell(merged_library, "nand_c"),
        cell(library(&second), "nand_c")
    );
    let templates: Vec<String> = merged_library
        .groups("lu_table_template")
        .map(|group| group.args.join(","))
        .collect();
    assert_eq!(templates, ["delay_3x3", "delay_2x2"]);
    assert_eq!(
        merged_library
            .simple("default_max_transition")
            .unwrap()
            .value,
        "2.5"
    );
    assert_eq!(
        merged_library.simple("default_max_fanout").unwrap().value,
        "8"
    );
    read_by_tools(&out, &folder);
}

#[test]
fn merge_refuses_each_clash() {
    let folder = scratch("merge-clash");
    let base = path_text(&case("base.lib"));
    let other = fs::read_to_string(case("other.lib")).unwrap();
    let clashes = [
        ("time_unit : \"1ns\"", "time_unit : \"1ps\"", "time_unit differs: \"1ns\" at BASE:5, \"1ps\" at OTHER:5"),
        ("current_unit : \"1uA\"", "current_unit : \"1mA\"", "current_unit differs: \"1uA\" at BASE:7, \"1mA\" at OTHER:7"),
        ("(1000, ff)", "(1, ff)", "capacitive_load_unit differs: (1, pf) at BASE:4, (1, ff) at OTHER:4"),
        ("output_threshold_pct_fall : 5e1", "output_threshold_pct_fall : 40", "output_threshold_pct_fall differs: 50 at BASE:13, 40 at OTHER:13"),
        ("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 70", "slew_upper_threshold_pct_rise differs: 80 at BASE:15, 70 at OTHER:15"),
        ("slew_derate_from_library : 1.0", "slew_derate_from_library : 0.5", "slew_derate_from_library differs: 1 at BASE:18, 0.5 at OTHER:18"),
        ("slew_derate_from_library : 1.0;\n", "", "slew_derate_from_library differs: 1 at BASE:18, absent from OTHER"),
        ("nom_voltage : 1.20", "nom_voltage : 1.5", "nom_voltage differs: 1.2 at BASE:21, 1.5 at OTHER:21"),
        ("temperature : 25.0", "temperature : 125", "operating_conditions (typical) differs between BASE:23 and OTHER:24: temperature : 25 at BASE:25 against temperature : 125 at OTHER:26"),
        ("operating_conditions (typical)", "operating_conditions (hot)", "operating_conditions (hot) of OTHER:24 is absent from BASE"),
        ("area : 5.4432;\n    pin (A) {\n      direction : input;\n      capacitance : 0.0024;", "area : 5.5;\n    pin (A) {\n      direction : input;\n      capacitance : 0.0024;", "cell (buf_b) differs between BASE:75 and OTHER:44: area : 5.4432 at BASE:76 against area : 5.5 at OTHER:45"),
        ("index_1 (\"0.02, 0.20, 1.0\")", "index_1 (\"0.02, 0.25, 1.0\")", "lu_table_template (delay_3x3) differs between BASE:31 and OTHER:32: index_1 at BASE:34 against index_1 at OTHER:35"),
    ];
    for (number, (from, to, message)) in clashes.iter().enumerate() {
        assert!(other.contains(from), "other.lib lacks {from:?}");
        let variant = folder.join(format!("other_{number}.lib"));
        fs::write(&variant, other.replacen(from, to, 1)).unwrap();
        let out = folder.join(format!("merged_{number}.lib"));
        let variant_text = path_text(&variant);
        let expected = message
            .replace("BASE", &base)
            .replace("OTHER", &variant_text);
        let output = run(&["merge", &base, &variant_text, "-o", &path_text(&out)]);
        refused(&output, 1, &format!("kelt merge: {expected}\n"), &out);
        assert!(text(&output).contains("kelt merge: nothing written"));
    }
}

#[test]
fn merge_refuses_picosecond_library_against_typ() {
    let folder = scratch("merge-ps");
    let six = folder.join("six.lib");
    passed(&run(&[
        "subset",
        &path_text(&typ()),
        "--cells",
        SIX,
        "-o",
        &path_text(&six),
    ]));
    let text_ns = fs::read_to_string(&six).unwrap();
    assert_eq!(text_ns.matches("time_unit : \"1ns\";").count(), 1);
    let picosecond = folder.join("six_ps.lib");
    fs::write(
        &picosecond,
        text_ns.replace("time_unit : \"1ns\";", "time_unit : \"1ps\";"),
    )
    .unwrap();

    let out = folder.join("merged.lib");
    let kit = path_text(&typ());
    let ps = path_text(&picosecond);
    let output = run(&["merge", &kit, &ps, "-o", &path_text(&out)]);
    refused(
        &output,
        1,
        &format!("kelt merge: time_unit differs: \"1ns\" at {kit}:28, \"1ps\" at {ps}:27\nkelt merge: nothing written\n"),
        &out,
    );
}

#[test]
fn bad_input_for_each_command() {
    let folder = scratch("bad-input");
    let out = folder.join("out.lib");
    let out_text = path_text(&out);
    let base = path_text(&case("base.lib"));
    let missing = path_text(&folder.join("nofile.lib"));
    let garbled = path_text(&root().join("tests/cases/garbled/missing_semicolon.lib"));

    let commands: [(&str, Vec<&str>); 3] = [
        ("subset", vec!["--cells", "buf_b"]),
        ("scale", vec!["--group", "cell_rise", "--factor", "1.1"]),
        ("merge", vec![&base]),
    ];
    for (command, options) in &commands {
        for (input, message) in [
            (
                &missing,
                format!("kelt {command}: {missing}:0: cannot read file"),
            ),
            (
                &garbled,
                format!("kelt {command}: {garbled}:4: missing semicolon after area"),
            ),
        ] {
            let mut args = vec![*command, input.as_str()];
            args.extend(options);
            args.extend(["-o", &out_text]);
            refused(&run(&args), 1, &message, &out);
        }
    }

    refused(
        &run(&["subset", &base, "-o", &out_text]),
        2,
        "--cells <CELLS>",
        &out,
    );
    refused(
        &run(&["scale", &base, "--group", "cell_rise", "-o", &out_text]),
        2,
        "--factor <FACTOR>",
        &out,
    );
    refused(
        &run(&["scale", &base, "--factor", "1.1", "-o", &out_text]),
        2,
        "--group <GROUP>",
        &out,
    );
    refused(
        &run(&["merge", &base, "-o", &out_text]),
        2,
        "<SECOND>",
        &out,
    );
    refused(&run(&["merge", &base, &base]), 2, "--output <OUTPUT>", &out);
}
