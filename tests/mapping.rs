mod common;

use std::path::Path;
use std::process::{Command, Output};

use common::{root, scratch};

const EIGHT: &str = "sg13g2_buf_8,sg13g2_nand3b_1,sg13g2_a221oi_1,sg13g2_mux2_2,sg13g2_xnor2_1,sg13g2_ebufn_2,sg13g2_inv_1,sg13g2_nand2_1";

fn map(library: &Path, design: &str, wanted: &str, out: &Path) -> Output {
    Command::new(root().join("yosys/map.sh"))
        .arg(library)
        .arg(
            root()
                .join("tests/cases/designs")
                .join(format!("{design}.v")),
        )
        .arg(design)
        .arg(out)
        .arg(wanted)
        .output()
        .expect("cannot run yosys/map.sh")
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

#[test]
fn adder_maps_with_the_sample() {
    let folder = scratch("map-sample");
    let output = map(
        &root().join("samples/kelt_mos_tt.lib"),
        "adder4",
        EIGHT,
        &folder,
    );
    assert!(output.status.success(), "{}", stderr(&output));
    let said = String::from_utf8_lossy(&output.stdout);
    assert!(
        said.contains("sg13g2_xnor2_1") && said.contains("area"),
        "{said}"
    );
}

#[test]
fn unused_library_cells_fail() {
    let folder = scratch("map-unused");
    let output = map(
        &root().join("samples/kelt_mos_tt.lib"),
        "adder4",
        "sg13g2_buf_8,sg13g2_ebufn_2",
        &folder,
    );
    assert!(!output.status.success());
    assert!(
        stderr(&output).contains("no cell of sg13g2_buf_8,sg13g2_ebufn_2 is used"),
        "{}",
        stderr(&output)
    );
}

#[test]
fn cell_outside_the_library_fails() {
    let folder = scratch("map-register");
    let output = map(
        &root().join("samples/kelt_mos_tt.lib"),
        "register",
        EIGHT,
        &folder,
    );
    assert!(!output.status.success());
    assert!(
        stderr(&output).contains("not in the library remains"),
        "{}",
        stderr(&output)
    );
}

#[test]
fn missing_library_fails() {
    let folder = scratch("map-missing");
    let output = map(&folder.join("nofile.lib"), "adder4", EIGHT, &folder);
    assert!(!output.status.success());
    assert!(
        stderr(&output).contains("yosys failed"),
        "{}",
        stderr(&output)
    );
}

#[test]
fn garbled_library_fails() {
    let folder = scratch("map-garbled");
    let output = map(
        &root().join("tests/cases/garbled/missing_semicolon.lib"),
        "adder4",
        EIGHT,
        &folder,
    );
    assert!(!output.status.success());
    assert!(
        stderr(&output).contains("yosys failed"),
        "{}",
        stderr(&output)
    );
}

#[test]
fn yosys_warning_fails() {
    let folder = scratch("map-warning");
    let output = map(
        &root().join("samples/kelt_mos_tt.lib"),
        "implicit",
        "sg13g2_xnor2_1",
        &folder,
    );
    assert!(!output.status.success());
    assert!(
        stderr(&output).contains("yosys warned: "),
        "{}",
        stderr(&output)
    );
    assert!(
        stderr(&output).contains("implicitly declared"),
        "{}",
        stderr(&output)
    );
}
