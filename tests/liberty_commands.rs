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
    assert_eq!(ramp_only(&out)[0], 6);
    ramp_only(&typ());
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
    assert_eq!(ramp_only(&out), ramp_only(&typ()));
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
        ("index_1 (\"0.02, 0.20, 1.0\")", "index_1 (\"0.02, 0.25, 1.0\")", "cell (buf_b) differs between BASE:75 and OTHER:44: cell_rise at OTHER:56 takes index_1 from lu_table_template (delay_3x3): index_1 at BASE:34 against index_1 at OTHER:35"),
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

const TEMPLATE_2X2: &str = "  lu_table_template (delay_2x2) {\n    variable_1 : input_net_transition;\n    \
    variable_2 : total_output_net_capacitance;\n    index_1 (\"0.02, 0.5\");\n    index_2 (\"0.001, 0.1\");\n  }\n";

// base.lib with templates placed before its first cell, whose lines they take from 37 on
fn base_with(folder: &Path, name: &str, templates: &str) -> PathBuf {
    let base = fs::read_to_string(case("base.lib")).unwrap();
    assert_eq!(base.matches("  cell (inv_a) {").count(), 1);
    let path = folder.join(name);
    fs::write(
        &path,
        base.replacen(
            "  cell (inv_a) {",
            &format!("{templates}  cell (inv_a) {{"),
            1,
        ),
    )
    .unwrap();
    path
}

fn counts(path: &Path) -> [usize; 4] {
    let output = run(&["check", &path_text(path)]);
    passed(&output);
    let said = String::from_utf8_lossy(&output.stdout).to_string();
    let lines: Vec<&str> = said.lines().collect();
    ["cells", "pins", "timing", "tables"].map(|name| {
        lines
            .iter()
            .find_map(|line| line.strip_prefix(&format!("{name} ")))
            .unwrap_or_else(|| panic!("kelt check printed no {name}:\n{said}"))
            .parse()
            .unwrap()
    })
}

fn templates(path: &Path) -> Vec<String> {
    library(&load(path))
        .groups("lu_table_template")
        .map(|group| group.args.join(","))
        .collect()
}

fn table_templates(group: &Group, found: &mut Vec<String>) {
    for statement in &group.body {
        if let Statement::Group(inner) = statement {
            if inner.complex("values").is_some() {
                found.push(inner.args.join(","));
            }
            table_templates(inner, found);
        }
    }
}

// Every table of the input's cells is found under its cell in the output, with the same values
// and, for each axis, the same variable and index, a table's own index or else its template's.
// Gives the count of tables compared.
fn tables_kept(input: &Path, output: &Path) -> usize {
    let (input, output) = (load(input), load(output));
    let (input, output) = (library(&input), library(&output));
    let mut count = 0;
    for read in input.groups("cell") {
        let written = cell(output, &read.args[0])
            .unwrap_or_else(|| panic!("cell {} is not written", read.args[0]));
        count += same_tables(read, input, written, output);
    }
    count
}

fn same_tables(
    read: &Group,
    read_library: &Group,
    written: &Group,
    written_library: &Group,
) -> usize {
    fn groups(group: &Group) -> Vec<&Group> {
        group
            .body
            .iter()
            .filter_map(|statement| match statement {
                Statement::Group(inner) => Some(inner),
                _ => None,
            })
            .collect()
    }
    let (read_groups, written_groups) = (groups(read), groups(written));
    assert_eq!(
        read_groups.len(),
        written_groups.len(),
        "groups under {} at line {}",
        read.name,
        read.line
    );
    let mut count = 0;
    for (x, y) in read_groups.into_iter().zip(written_groups) {
        assert_eq!(x.name, y.name);
        if x.complex("values").is_some() {
            let place = format!("{} at line {}", x.name, x.line);
            assert_eq!(
                table_numbers(x.complex("values")),
                table_numbers(y.complex("values")),
                "{place}"
            );
            for number in 1..=3 {
                assert_eq!(
                    axis(x, read_library, number),
                    axis(y, written_library, number),
                    "{place} axis {number}"
                );
            }
            count += 1;
        } else {
            assert_eq!(x.args, y.args);
        }
        count += same_tables(x, read_library, y, written_library);
    }
    count
}

fn table_numbers(complex: Option<&kelt::liberty::Complex>) -> Option<Vec<f64>> {
    complex.map(|complex| {
        complex
            .args
            .iter()
            .flat_map(|arg| numbers(arg).unwrap())
            .collect()
    })
}

fn axis(table: &Group, library: &Group, number: usize) -> (Option<String>, Option<Vec<f64>>) {
    let kind = if ["rise_power", "fall_power", "power"].contains(&table.name.as_str()) {
        "power_lut_template"
    } else {
        "lu_table_template"
    };
    let template = library
        .groups(kind)
        .find(|template| template.args == table.args);
    let index = format!("index_{number}");
    let variable = template
        .and_then(|template| template.simple(&format!("variable_{number}")))
        .map(|simple| simple.value.clone());
    let index = table
        .complex(&index)
        .or_else(|| template.and_then(|template| template.complex(&index)));
    (variable, table_numbers(index))
}

#[test]
fn merge_renames_a_template_that_the_first_holds_with_other_content() {
    let folder = scratch("merge-rename");
    let other = case("other.lib");
    let other_text = path_text(&other);
    for (name, held, renamed) in [
        ("one", TEMPLATE_2X2.to_string(), "delay_2x2_2"),
        (
            "two",
            format!(
                "{TEMPLATE_2X2}{}",
                TEMPLATE_2X2.replace("(delay_2x2)", "(delay_2x2_2)")
            ),
            "delay_2x2_3",
        ),
    ] {
        let first = base_with(&folder, &format!("base_{name}.lib"), &held);
        let first_text = path_text(&first);
        let out = folder.join(format!("merged_{name}.lib"));
        let output = run(&["merge", &first_text, &other_text, "-o", &path_text(&out)]);
        passed(&output);
        let note = format!(
            "kelt merge: note: lu_table_template (delay_2x2) differs between {first_text}:37 and {other_text}:38: \
             index_1 at {first_text}:40 against index_1 at {other_text}:41, and the second is written as \
             {renamed} with the 8 tables of {other_text} that name it\n"
        );
        assert!(text(&output).contains(&note), "{}", text(&output));

        let mut expected = templates(&first);
        expected.push(renamed.to_string());
        assert_eq!(templates(&out), expected);
        assert_eq!(
            templates(&out)
                .iter()
                .filter(|name| *name == "delay_3x3")
                .count(),
            1
        );
        let merged = load(&out);
        let written = merged
            .library()
            .unwrap()
            .groups("lu_table_template")
            .find(|group| group.args == [renamed])
            .unwrap();
        let source = load(&other);
        let source_template = library(&source)
            .groups("lu_table_template")
            .find(|group| group.args == ["delay_2x2"])
            .unwrap();
        assert_eq!(written.body, source_template.body);
        let mut named = Vec::new();
        table_templates(cell(library(&merged), "nand_c").unwrap(), &mut named);
        assert_eq!(named, vec![renamed.to_string(); 8]);
        let mut named = Vec::new();
        table_templates(cell(library(&merged), "inv_a").unwrap(), &mut named);
        assert_eq!(named, vec!["delay_3x3".to_string(); 4]);

        assert_eq!(tables_kept(&first, &out), counts(&first)[3]);
        assert_eq!(tables_kept(&other, &out), counts(&other)[3]);
        read_by_tools(&out, &folder);
    }
}

// buf_b of both libraries with its own indices on every table, or on all but the last
fn with_own_indices(text: &str, tables: usize) -> String {
    let mut text = text.to_string();
    for start in [
        "0.051, 0.072",
        "0.013, 0.049",
        "0.048, 0.066",
        "0.012, 0.040",
    ]
    .iter()
    .take(tables)
    {
        let from = format!("values (\"{start}");
        assert_eq!(text.matches(&from).count(), 1, "{from}");
        text = text.replacen(
            &from,
            &format!("index_1 (\"0.02, 0.2, 1.0\");\n          index_2 (\"0.001, 0.01, 0.1\");\n          {from}"),
            1,
        );
    }
    text
}

#[test]
fn merge_writes_a_cell_once_where_its_own_indices_hide_a_template_clash() {
    let folder = scratch("merge-own-indices");
    let base = fs::read_to_string(case("base.lib")).unwrap();
    let other = fs::read_to_string(case("other.lib")).unwrap().replacen(
        "index_1 (\"0.02, 0.20, 1.0\")",
        "index_1 (\"0.02, 0.25, 1.0\")",
        1,
    );
    let first = folder.join("base_own.lib");
    let second = folder.join("other_own.lib");
    let (first_text, second_text) = (path_text(&first), path_text(&second));

    fs::write(&first, with_own_indices(&base, 4)).unwrap();
    fs::write(&second, with_own_indices(&other, 4)).unwrap();
    let out = folder.join("merged.lib");
    let output = run(&["merge", &first_text, &second_text, "-o", &path_text(&out)]);
    passed(&output);
    let said = text(&output);
    assert!(said.contains(&format!(
        "kelt merge: note: lu_table_template (delay_3x3) differs between {first_text}:31 and {second_text}:32: \
         index_1 at {first_text}:34 against index_1 at {second_text}:35, and no table of {second_text} \
         that is written names it, so it is left out\n"
    )), "{said}");
    assert!(
        said.contains("kelt merge: note: cell buf_b is the same in both and is written once"),
        "{said}"
    );
    assert_eq!(templates(&out), ["delay_3x3", "delay_2x2"]);
    assert_eq!(tables_kept(&first, &out), counts(&first)[3]);
    assert_eq!(tables_kept(&second, &out), counts(&second)[3]);
    read_by_tools(&out, &folder);

    fs::write(&first, with_own_indices(&base, 3)).unwrap();
    fs::write(&second, with_own_indices(&other, 3)).unwrap();
    let out = folder.join("refused.lib");
    let output = run(&["merge", &first_text, &second_text, "-o", &path_text(&out)]);
    refused(
        &output,
        1,
        &format!(
            "kelt merge: cell (buf_b) differs between {first_text}:75 and {second_text}:44: fall_transition at \
             {second_text}:77 takes index_1 from lu_table_template (delay_3x3): index_1 at {first_text}:34 \
             against index_1 at {second_text}:35\nkelt merge: nothing written\n"
        ),
        &out,
    );
}

// The first library is the committed sample without sg13g2_inv_1, and the second a run of
// sg13g2_inv_1 with a smaller load span, whose template of its size holds other indices.
#[test]
fn merge_grows_the_sample_by_a_char_run_of_a_smaller_load_span() {
    let folder = scratch("merge-char");
    let sample = root().join("samples/kelt_mos_tt.lib");
    let sample_text = path_text(&sample);
    let others: Vec<String> = cell_names(library(&load(&sample)))
        .into_iter()
        .filter(|name| name != "sg13g2_inv_1")
        .collect();
    assert_eq!(others.len(), 7);
    let first = folder.join("seven.lib");
    passed(&run(&[
        "subset",
        &sample_text,
        "--cells",
        &others.join(","),
        "-o",
        &path_text(&first),
    ]));
    let second = folder.join("inv_1.lib");
    passed(&run(&[
        "char",
        "--cells",
        "sg13g2_inv_1",
        "--corner",
        "mos_tt",
        "--max-load",
        "0.15",
        "--build",
        &path_text(&folder.join("build")),
        "-o",
        &path_text(&second),
    ]));
    let second_text = path_text(&second);

    let out = folder.join("merged.lib");
    let output = run(&["merge", &sample_text, &second_text, "-o", &path_text(&out)]);
    refused(
        &output,
        1,
        &format!("kelt merge: cell (sg13g2_inv_1) differs between {sample_text}:"),
        &out,
    );

    let output = run(&[
        "merge",
        &path_text(&first),
        &second_text,
        "-o",
        &path_text(&out),
    ]);
    passed(&output);
    let said = text(&output);
    assert!(
        said.contains(") differs between ")
            && said.contains(" and the second is written as delay_template_"),
        "no template was renamed:\n{said}"
    );
    // both inputs carry the one driver waveform, which the merge writes once
    let (a, b, merged) = (counts(&first), counts(&second), counts(&out));
    for item in 0..3 {
        assert_eq!(merged[item], a[item] + b[item], "{said}");
    }
    assert_eq!(merged[3], a[3] + b[3] - 1, "{said}");
    assert_eq!(tables_kept(&first, &out), a[3] - 1);
    assert_eq!(tables_kept(&second, &out), b[3] - 1);
    read_by_tools(&out, &folder);
}

const WAVEFORM_GROUPS: [&str; 2] = [
    "lu_table_template (driver_waveform_template)",
    "normalized_driver_waveform (driver_waveform_template)",
];

// the text of a library-level group, from its opening line to its closing brace
fn block(text: &str, opening: &str) -> String {
    let start = text
        .find(&format!("\n  {opening} {{\n"))
        .unwrap_or_else(|| panic!("no {opening} in:\n{text}"))
        + 1;
    let end = start + text[start..].find("\n  }\n").unwrap() + 5;
    text[start..end].to_string()
}

fn waveform_of(path: &Path) -> Option<kelt::liberty::waveform::Waveform> {
    let doc = load(path);
    let library = library(&doc);
    let unit = kelt::liberty::units::time_unit(library);
    kelt::liberty::waveform::read(library, unit, &path_text(path))
        .unwrap_or_else(|error| panic!("{error}"))
}

// a variant of a case file with each replacement made once
fn variant(folder: &Path, source: &str, name: &str, changes: &[(&str, &str)]) -> PathBuf {
    let mut text = fs::read_to_string(case(source)).unwrap();
    for (from, to) in changes {
        assert_eq!(text.matches(from).count(), 1, "{source}: {from}");
        text = text.replacen(from, to, 1);
    }
    let path = folder.join(name);
    fs::write(&path, text).unwrap();
    path
}

// A library without a driver waveform reads as a straight ramp and passes kelt check, whose
// counts are given.
fn ramp_only(path: &Path) -> [usize; 4] {
    assert!(!fs::read_to_string(path)
        .unwrap()
        .contains("normalized_driver_waveform"));
    assert_eq!(waveform_of(path), None);
    counts(path)
}

#[test]
fn subset_and_scale_keep_the_waveform_as_written() {
    let folder = scratch("waveform-kept");
    let source = case("waveform_base.lib");
    let source_path = path_text(&source);
    let source_text = fs::read_to_string(&source).unwrap();
    let out = folder.join("out.lib");
    let out_text = path_text(&out);
    let runs: [[&str; 3]; 4] = [
        ["subset", "--cells", "buf_b"],
        ["scale", "--group", "cell_rise"],
        ["scale", "--group", "library"],
        ["scale", "--group", "timing"],
    ];
    for options in runs {
        let mut args = vec![options[0], &source_path, options[1], options[2]];
        if options[0] == "scale" {
            args.extend(["--factor", "1.1"]);
        }
        args.extend(["-o", &out_text]);
        passed(&run(&args));
        let written = fs::read_to_string(&out).unwrap();
        for opening in WAVEFORM_GROUPS {
            assert_eq!(
                block(&written, opening),
                block(&source_text, opening),
                "{options:?}"
            );
        }
        assert_eq!(written.matches("normalized_driver_waveform (").count(), 1);
        assert_eq!(waveform_of(&out), waveform_of(&source));
    }

    // a named waveform is scaled, and a garbled one passes as written for check to refuse
    passed(&run(&[
        "scale",
        &source_path,
        "--group",
        "normalized_driver_waveform",
        "--factor",
        "2",
        "-o",
        &out_text,
    ]));
    assert!(fs::read_to_string(&out)
        .unwrap()
        .contains("values (\"0, 0.042, 0.072, 0.166, 0.272, 0.324, 0.42\");"));
    let garbled = variant(
        &folder,
        "waveform_base.lib",
        "garbled.lib",
        &[("0.083, 0.136", "0.083, 0.083")],
    );
    let garbled_text = path_text(&garbled);
    passed(&run(&[
        "subset",
        &garbled_text,
        "--cells",
        "buf_b",
        "-o",
        &out_text,
    ]));
    let written = fs::read_to_string(&out).unwrap();
    for opening in WAVEFORM_GROUPS {
        assert_eq!(
            block(&written, opening),
            block(&fs::read_to_string(&garbled).unwrap(), opening)
        );
    }
    let output = run(&["check", &out_text]);
    assert_eq!(output.status.code(), Some(1));
    assert_eq!(
        String::from_utf8_lossy(&output.stderr),
        format!("kelt check: {out_text}:46: the times of normalized_driver_waveform do not rise with voltage\n")
    );

    // a library without the table gains none
    passed(&run(&[
        "subset",
        &path_text(&case("base.lib")),
        "--cells",
        "buf_b",
        "-o",
        &out_text,
    ]));
    assert!(!fs::read_to_string(&out)
        .unwrap()
        .contains("normalized_driver_waveform"));
    assert_eq!(waveform_of(&out), None);
}

#[test]
fn check_reads_the_driver_waveform() {
    let folder = scratch("waveform-check");
    let base = case("waveform_base.lib");
    let mut expected = counts(&case("base.lib"));
    expected[3] += 1;
    assert_eq!(counts(&base), expected);
    let barely = variant(
        &folder,
        "waveform_base.lib",
        "barely.lib",
        &[("0.083, 0.136", "0.083, 0.08300001")],
    );
    assert_eq!(counts(&barely), expected);

    for (number, (from, to, line, message)) in [
        ("0.083, 0.136", "0.083, 0.13x6", 46, "0.13x6 is not a number in \"0, 0.021, 0.036, 0.083, 0.13x6, 0.162, 0.21\""),
        ("0.083, 0.136", "0.083, 0.083", 46, "the times of normalized_driver_waveform do not rise with voltage"),
        ("0.9, 1\");\n    values", "0.9, 0.999\");\n    values", 45, "normalized_voltage must rise from 0 to 1"),
        ("(driver_waveform_template) {\n    index_1 (\"0.1\")", "(driver_waveform_template) {\n    index_1 (\"0.1, 0.2\")", 44, "normalized_driver_waveform has 2 slews in index_1, and kelt reads one row that every tool scales"),
    ]
    .into_iter()
    .enumerate()
    {
        let path = variant(&folder, "waveform_base.lib", &format!("garbled_{number}.lib"), &[(from, to)]);
        let output = run(&["check", &path_text(&path)]);
        assert_eq!(output.status.code(), Some(1), "{from}");
        assert_eq!(
            String::from_utf8_lossy(&output.stderr),
            format!("kelt check: {}:{line}: {message}\n", path_text(&path))
        );
        assert!(output.stdout.is_empty());
    }
}

#[test]
fn merge_writes_an_equal_waveform_once() {
    let folder = scratch("waveform-merge");
    let same_name = folder.join("same_name.lib");
    fs::write(
        &same_name,
        fs::read_to_string(case("waveform_other.lib"))
            .unwrap()
            .replace("waveform_100ps", "driver_waveform_template"),
    )
    .unwrap();
    let other_template = variant(
        &folder,
        "waveform_other.lib",
        "other_template.lib",
        &[
            ("lu_table_template (waveform_100ps)", "lu_table_template (driver_waveform_template)"),
            ("index_2 (\"0.0, 0.10, 0.20, 0.50, 0.80, 0.90, 1.0\")", "index_2 (\"0, 1\")"),
            (
                "normalized_driver_waveform (waveform_100ps) {\n",
                "normalized_driver_waveform (driver_waveform_template) {\n    index_1 (\"0.1\");\n    \
                 index_2 (\"0, 0.1, 0.2, 0.5, 0.8, 0.9, 1\");\n",
            ),
        ],
    );
    let within = variant(
        &folder,
        "waveform_other.lib",
        "within.lib",
        &[("0.0830", "0.08300000000004")],
    );
    let base = case("waveform_base.lib");
    let other = case("waveform_other.lib");
    let pairs = [
        (&base, &other, "driver_waveform_template", "waveform_100ps"),
        (&base, &same_name, "driver_waveform_template", ""),
        (&base, &other_template, "driver_waveform_template", ""),
        (&base, &within, "driver_waveform_template", "waveform_100ps"),
        (&other, &base, "waveform_100ps", "driver_waveform_template"),
    ];
    for (number, (first, second, kept, left)) in pairs.into_iter().enumerate() {
        let out = folder.join(format!("merged_{number}.lib"));
        let output = run(&[
            "merge",
            &path_text(first),
            &path_text(second),
            "-o",
            &path_text(&out),
        ]);
        passed(&output);
        let said = text(&output);
        assert!(
            !said.contains("template (driver_waveform") && !said.contains("(waveform_100ps)"),
            "{said}"
        );

        let written = fs::read_to_string(&out).unwrap();
        let first_text = fs::read_to_string(first).unwrap();
        for opening in [
            format!("lu_table_template ({kept})"),
            format!("normalized_driver_waveform ({kept})"),
        ] {
            assert_eq!(
                block(&written, &opening),
                block(&first_text, &opening),
                "{said}"
            );
        }
        assert_eq!(written.matches("normalized_driver_waveform (").count(), 1);
        assert_eq!(
            written
                .matches(&format!("lu_table_template ({kept})"))
                .count(),
            1
        );
        if !left.is_empty() {
            assert!(!written.contains(left), "{left} is written");
        }
        assert_eq!(waveform_of(&out), waveform_of(first));
        let mut expected = templates(first);
        expected.extend(
            templates(second)
                .into_iter()
                .filter(|name| name == "delay_2x2"),
        );
        assert_eq!(templates(&out), expected);
        assert_eq!(tables_kept(second, &out), counts(second)[3] - 1);
    }
    read_by_tools(&folder.join("merged_0.lib"), &folder);
}

#[test]
fn merge_refuses_a_ramp_or_another_waveform() {
    let folder = scratch("waveform-refused");
    let out = folder.join("merged.lib");
    let (base, other) = (case("waveform_base.lib"), case("waveform_other.lib"));
    let (base_text, other_text) = (path_text(&base), path_text(&other));
    let plain_base = path_text(&case("base.lib"));
    let plain_other = path_text(&case("other.lib"));
    let ramp = |file: &str| {
        format!("{file} has no normalized_driver_waveform, so its edges are straight ramps")
    };
    let between = |first: &str, second: &str, difference: &str| {
        format!("kelt merge: normalized_driver_waveform differs between {first} and {second}: {difference}\nkelt merge: nothing written\n")
    };
    for (first, second, message) in [
        (
            base_text.clone(),
            plain_other.clone(),
            between(
                &format!("{base_text}:43"),
                &plain_other,
                &ramp(&plain_other),
            ),
        ),
        (
            plain_other.clone(),
            base_text.clone(),
            between(
                &plain_other,
                &format!("{base_text}:43"),
                &ramp(&plain_other),
            ),
        ),
        (
            plain_base.clone(),
            other_text.clone(),
            between(&plain_base, &format!("{other_text}:50"), &ramp(&plain_base)),
        ),
        (
            other_text.clone(),
            plain_base.clone(),
            between(&format!("{other_text}:50"), &plain_base, &ramp(&plain_base)),
        ),
    ] {
        refused(
            &run(&["merge", &first, &second, "-o", &path_text(&out)]),
            1,
            &message,
            &out,
        );
    }

    let changes: [(&str, &str, &str); 5] = [
        (
            "0.0830",
            "0.0840",
            "time at voltage 0.5 is 8.3e-11 s against 8.4e-11 s",
        ),
        (
            "0.0830",
            "0.0830000000002",
            "time at voltage 0.5 is 8.3e-11 s against 8.30000000002e-11 s",
        ),
        (
            "index_1 (\"0.100\")",
            "index_1 (\"0.101\")",
            "slew 1e-10 s against 1.01e-10 s",
        ),
        (
            "0.10, 0.20, 0.50",
            "0.10, 0.25, 0.50",
            "voltage 0.2 against 0.25 at point 3",
        ),
        ("0.1620, 0.2100\")", "0.2100\")", "7 voltages against 6"),
    ];
    for (number, (from, to, difference)) in changes.into_iter().enumerate() {
        let mut edits = vec![(from, to)];
        if number == 4 {
            edits.push(("0.80, 0.90, 1.0", "0.80, 1.0"));
        }
        let second = variant(
            &folder,
            "waveform_other.lib",
            &format!("other_{number}.lib"),
            &edits,
        );
        let second_text = path_text(&second);
        let message = between(
            &format!("{base_text}:43"),
            &format!("{second_text}:50"),
            difference,
        );
        refused(
            &run(&["merge", &base_text, &second_text, "-o", &path_text(&out)]),
            1,
            &message,
            &out,
        );
    }

    let same_name = folder.join("same_name.lib");
    fs::write(
        &same_name,
        fs::read_to_string(&other)
            .unwrap()
            .replace("waveform_100ps", "driver_waveform_template")
            .replacen("0.0830", "0.0840", 1),
    )
    .unwrap();
    let same_text = path_text(&same_name);
    refused(
        &run(&["merge", &base_text, &same_text, "-o", &path_text(&out)]),
        1,
        &between(
            &format!("{base_text}:43"),
            &format!("{same_text}:50"),
            "time at voltage 0.5 is 8.3e-11 s against 8.4e-11 s",
        ),
        &out,
    );

    let garbled = variant(
        &folder,
        "waveform_other.lib",
        "garbled.lib",
        &[("0.0830", "0.08x30")],
    );
    let garbled_text = path_text(&garbled);
    let message = format!(
        "kelt merge: {garbled_text}:51: 0.08x30 is not a number in \"0.0, 0.0210, 0.0360, 0.08x30, 0.1360, 0.1620, 0.2100\"\nkelt merge: nothing written\n"
    );
    refused(
        &run(&["merge", &base_text, &garbled_text, "-o", &path_text(&out)]),
        1,
        &message,
        &out,
    );
    refused(
        &run(&["merge", &garbled_text, &base_text, "-o", &path_text(&out)]),
        1,
        &message,
        &out,
    );
    let named = variant(
        &folder,
        "waveform_base.lib",
        "named.lib",
        &[(
            "(driver_waveform_template) {\n    index_1",
            "(driver_waveform_template) {\n    driver_waveform_name : slow;\n    index_1",
        )],
    );
    let named_text = path_text(&named);
    refused(
        &run(&["merge", &named_text, &other_text, "-o", &path_text(&out)]),
        1,
        &format!("kelt merge: {named_text}:44: normalized_driver_waveform names itself slow, and kelt reads only the unnamed waveform that drives every pin\n"),
        &out,
    );
}
