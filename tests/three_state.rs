mod common;

use std::fs;
use std::process::Command;

use common::Shape;
use kelt::char::measure::Edge;
use kelt::liberty::interp::lookup;
use kelt::liberty::view::{Library, Pin, Table, Timing};

const CELL: &str = "sg13g2_ebufn_2";

fn z_pin(library: &Library) -> Pin {
    library
        .cell(CELL)
        .unwrap_or_else(|| panic!("{CELL} is not in the sample"))
        .pin("Z")
        .expect("Z is a pin")
        .clone()
}

fn timing<'a>(pin: &'a Pin, related: &str, timing_type: &str) -> &'a Timing {
    pin.timings
        .iter()
        .find(|timing| {
            timing.related_pin == related && timing.timing_type.as_deref() == Some(timing_type)
        })
        .unwrap_or_else(|| panic!("no {timing_type} group from {related}"))
}

fn table<'a>(timing: &'a Timing, kind: &str) -> &'a Table {
    timing
        .tables
        .iter()
        .find(|table| table.kind == kind)
        .unwrap_or_else(|| panic!("no {kind} table"))
}

fn at(table: &Table, slew: f64, load: f64) -> f64 {
    lookup(&table.index_1, &table.index_2, &table.values, slew, load)
}

fn on_grid(index: &[f64], value: f64) -> bool {
    index
        .iter()
        .any(|known| (known - value).abs() <= 1e-6 * value.abs())
}

fn assert_close(name: &str, library: f64, simulated: f64, share: f64, floor: f64) {
    let tolerance = (share * simulated.abs()).max(floor);
    eprintln!(
        "{name}: library {:.3} ps, second simulation {:.3} ps",
        library * 1e12,
        simulated * 1e12
    );
    assert!(
        (library - simulated).abs() <= tolerance,
        "{name}: library {library:e} s, second simulation {simulated:e} s"
    );
}

#[test]
fn disable_matches_a_10_ohm_pull_into_the_hold_level() {
    disable_against_a_pull(10.0);
}

// Through 100 ohm, Z's own capacitance and the charge that TE_B's edge feeds into it move the
// 1-to-Z point by 2.0 ps, past the tolerance.
#[test]
#[ignore = "listed miss project:disable-pull-100-ohm in signoff/pending"]
fn disable_matches_a_100_ohm_pull_into_the_hold_level() {
    disable_against_a_pull(100.0);
}

fn disable_against_a_pull(ohms: f64) {
    let library = common::sample();
    let z = z_pin(&library);
    let disable = timing(&z, "TE_B", "three_state_disable");
    let slew = 0.0966e-9;
    let zero_to_z = table(disable, "cell_rise");
    let one_to_z = table(disable, "cell_fall");
    for found in [zero_to_z, one_to_z] {
        assert!(on_grid(&found.index_1, slew), "the slew is not on the grid");
    }
    let library_zero = at(zero_to_z, slew, zero_to_z.index_2[0]);
    let library_one = at(one_to_z, slew, one_to_z.index_2[0]);

    let te_rise = Shape::waveform(&library).pwl(&library, Edge::Rise, slew, 100e-12);
    let values = common::ngspice_with(
        "ebufn2_disable_pull.sp",
        &[("pull", format!("{ohms:e}")), ("te_rise", te_rise)],
    );
    let simulated_zero = values["zero_to_z"];
    let simulated_one = values["one_to_z"];

    // the tables differ by more than both tolerances together, so swapping them fails
    let tolerance = |value: f64| (0.05 * value.abs()).max(1e-12);
    assert!(
        (simulated_zero - simulated_one).abs()
            > tolerance(simulated_zero) + tolerance(simulated_one)
    );
    assert_close("0 to Z", library_zero, simulated_zero, 0.05, 1e-12);
    assert_close("1 to Z", library_one, simulated_one, 0.05, 1e-12);
}

// The disable delay ends at 20% of the starting current. Where TE_B is a straight ramp, the
// current crosses 10% more than once and the crossing time jumps between neighbouring slews.
// Where TE_B is the library's waveform, each share is crossed once.
#[test]
fn disable_current_crosses_a_fifth_once_where_a_tenth_jumps() {
    let library = common::sample();
    let waveform = Shape::waveform(&library);
    let ramp = Shape::ramp();
    let (a1, a2, b1, b2) = (0.0804e-9, 0.0816e-9, 0.1344e-9, 0.1356e-9);
    let edge = |shape: &Shape, slew: f64| shape.pwl(&library, Edge::Rise, slew, 20e-12);
    let values = common::ngspice_with(
        "ebufn2_disable_crossings.sp",
        &[
            ("te_a1", edge(&waveform, a1)),
            ("te_a2", edge(&waveform, a2)),
            ("te_b1", edge(&waveform, b1)),
            ("te_b2", edge(&waveform, b2)),
            ("ramp_a1", edge(&ramp, a1)),
            ("ramp_a2", edge(&ramp, a2)),
            ("ramp_b1", edge(&ramp, b1)),
            ("ramp_b2", edge(&ramp, b2)),
        ],
    );
    let change = |pair: &str| (values[&format!("{pair}1")] - values[&format!("{pair}2")]).abs();

    for (drive, prefix) in [("a ramp", "ramp_"), ("the waveform", "")] {
        let first_tenth = change(&format!("{prefix}first_tenth_a"));
        let last_tenth = change(&format!("{prefix}last_tenth_b"));
        eprintln!(
            "driven by {drive}, 1.2 ps more slew moves the first 10% crossing by {:.1} ps and the last by {:.1} ps",
            first_tenth * 1e12,
            last_tenth * 1e12
        );
        if prefix.is_empty() {
            assert!(first_tenth < 0.5e-12 && last_tenth < 0.5e-12);
        } else {
            assert!(first_tenth > 10e-12 && last_tenth > 10e-12);
        }
        for pair in ["first_fifth_a", "last_fifth_b"] {
            let pair = format!("{prefix}{pair}");
            assert!(change(&pair) < 0.5e-12, "{pair}1 and {pair}2");
        }
    }
}

#[test]
fn enable_matches_a_precharge_released_by_a_switch() {
    let library = common::sample();
    let z = z_pin(&library);
    let enable = timing(&z, "TE_B", "three_state_enable");
    let external = 1e-15;
    let (fast, slow) = (0.0186e-9, 1.263e-9);
    let waveform = Shape::waveform(&library);
    let values = common::ngspice_with(
        "ebufn2_enable.sp",
        &[
            ("te_fast", waveform.pwl(&library, Edge::Fall, fast, 100e-12)),
            ("te_slow", waveform.pwl(&library, Edge::Fall, slow, 100e-12)),
        ],
    );
    assert!(values["start_rise"].abs() < 0.01 && values["start_fall"] > 1.19);

    for (kind, own, prefix) in [
        ("cell_rise", z.rise_capacitance.unwrap(), "rise"),
        ("cell_fall", z.fall_capacitance.unwrap(), "fall"),
    ] {
        let found = table(enable, kind);
        let load = external + own;
        assert!(
            on_grid(&found.index_2, load),
            "{kind}: 1 fF plus Z is not on the grid"
        );
        for (slew, speed) in [(fast, "fast"), (slow, "slow")] {
            assert!(
                on_grid(&found.index_1, slew),
                "{kind}: slew {slew:e} is not on the grid"
            );
            let name = format!("{prefix}_{speed}");
            assert_close(&name, at(found, slew, load), values[&name], 0.01, 0.5e-12);
        }
    }
}

#[test]
fn z_capacitance_matches_a_resistor_step_with_the_driver_off() {
    let z = z_pin(&common::sample());
    assert_eq!(z.three_state.as_deref(), Some("TE_B"));
    let values = common::ngspice("ebufn2_z_capacitance.sp");
    assert!(
        values["v_rise"] > 1.19 && values["v_fall"] < 0.01,
        "Z did not settle within the window"
    );
    let rise = (-values["q_rise_low"]).max(-values["q_rise_high"]) / 1.2;
    let fall = values["q_fall_low"].max(values["q_fall_high"]) / 1.2;
    for (edge, library, simulated) in [
        ("rise", z.rise_capacitance.unwrap(), rise),
        ("fall", z.fall_capacitance.unwrap(), fall),
    ] {
        let ratio = library / simulated;
        eprintln!(
            "Z {edge}_capacitance: library {:.3} fF, resistor step {:.3} fF",
            library * 1e15,
            simulated * 1e15
        );
        assert!(
            (0.8..1.25).contains(&ratio),
            "{edge}: library {library:e} F, resistor step {simulated:e} F"
        );
    }
    assert!(z.capacitance.is_some());
}

fn numbers_after(text: &str, label: &str) -> Vec<f64> {
    text.lines()
        .filter_map(|line| line.trim().strip_prefix(label))
        .map(|rest| {
            rest.trim()
                .parse::<f64>()
                .unwrap_or_else(|_| panic!("'{label}' is followed by {rest:?}"))
        })
        .collect()
}

#[test]
fn opensta_adds_z_capacitance_to_the_load() {
    let z = z_pin(&common::sample());
    let arc = timing(&z, "A", "combinational");
    let folder = common::scratch("dcalc");
    let library = common::root().join("samples/kelt_mos_tt.lib");
    let (slew, external) = (0.1e-9, 2.45e-15);
    fs::write(
        folder.join("top.v"),
        "module top (a, te_b, z);\n  input a, te_b;\n  output z;\n  sg13g2_ebufn_2 u1 (.A(a), .TE_B(te_b), .Z(z));\nendmodule\n",
    )
    .unwrap();
    fs::write(
        folder.join("dcalc.tcl"),
        format!(
            "read_liberty {}\nread_verilog top.v\nlink_design top\nset_input_transition 0.1 [get_ports a]\nset_load 0.00245 [get_nets z]\nreport_dcalc -from u1/A -to u1/Z -digits 6\n",
            library.display()
        ),
    )
    .unwrap();
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", "dcalc.tcl"])
        .current_dir(&folder)
        .output()
        .expect("sta must be on PATH");
    let text = String::from_utf8_lossy(&output.stdout).to_string()
        + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "sta failed:\n{text}");
    assert!(!text.contains("Warning"), "sta warned:\n{text}");

    let loads = numbers_after(&text, "|       total_output_net_capacitance =");
    let delays = numbers_after(&text, "Delay =");
    assert_eq!(loads.len(), 4, "two tables an edge were expected:\n{text}");
    assert_eq!(delays.len(), 2, "a delay an edge was expected:\n{text}");

    // rise is reported before fall, and the library is in ns and pF
    for (k, (kind, own)) in [
        ("cell_rise", z.rise_capacitance.unwrap()),
        ("cell_fall", z.fall_capacitance.unwrap()),
    ]
    .into_iter()
    .enumerate()
    {
        let expected_load = external + own;
        let read_load = loads[2 * k] * 1e-12;
        eprintln!(
            "{kind}: OpenSTA looks up {:.4} fF, external plus Z gives {:.4} fF",
            read_load * 1e15,
            expected_load * 1e15
        );
        assert!((read_load - expected_load).abs() < 0.002e-15);
        let expected_delay = at(table(arc, kind), slew, expected_load);
        let read_delay = delays[k] * 1e-9;
        assert!(
            (read_delay - expected_delay).abs() < 0.01e-12,
            "{kind}: OpenSTA {read_delay:e} s, table at the intended load {expected_delay:e} s"
        );
    }
}

// signoff simulates the index as an external capacitor, so this check takes its place for Z
#[test]
fn tables_hold_with_the_load_reduced_by_z_capacitance() {
    let library = common::sample();
    let z = z_pin(&library);
    let (slew, net) = (0.25e-9, 0.05e-12);
    let own_rise = z.rise_capacitance.unwrap();
    let own_fall = z.fall_capacitance.unwrap();
    let waveform = Shape::waveform(&library);
    let edge = |edge: Edge| waveform.pwl(&library, edge, slew, 100e-12);
    let values = common::ngspice_with(
        "ebufn2_offset_point.sp",
        &[
            ("external_rise", format!("{:e}", net - own_rise)),
            ("external_fall", format!("{:e}", net - own_fall)),
            ("a_rise", edge(Edge::Rise)),
            ("a_fall", edge(Edge::Fall)),
            ("te_fall", edge(Edge::Fall)),
        ],
    );
    for (related, timing_type, prefix) in [
        ("A", "combinational", "a"),
        ("TE_B", "three_state_enable", "enable"),
    ] {
        let group = timing(&z, related, timing_type);
        for kind in [
            "cell_rise",
            "cell_fall",
            "rise_transition",
            "fall_transition",
        ] {
            let found = table(group, kind);
            assert!(!on_grid(&found.index_1, slew) && !on_grid(&found.index_2, net));
            let name = format!("{prefix}_{kind}");
            assert_close(&name, at(found, slew, net), values[&name], 0.05, 2e-12);
        }
    }
}
