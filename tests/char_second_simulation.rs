mod common;

use common::Shape;
use kelt::char::measure::Edge;
use kelt::liberty::interp::lookup;
use kelt::liberty::view::{Library, Table};

fn table(library: &Library, cell: &str, related: &str, kind: &str) -> Table {
    let cell = library
        .cell(cell)
        .unwrap_or_else(|| panic!("{cell} is not in the sample"));
    cell.pins
        .iter()
        .flat_map(|pin| &pin.timings)
        .filter(|timing| timing.related_pin == related)
        .flat_map(|timing| &timing.tables)
        .find(|table| table.kind == kind)
        .unwrap_or_else(|| panic!("no {kind} from {related}"))
        .clone()
}

// The same point is also driven by a straight ramp of the same slew. Its delay lies outside
// twice the tolerance of the waveform deck's, so a library made from ramps fails this test.
#[test]
fn nand3b_delay_matches_a_second_deck() {
    let (slew, load) = (0.3294e-9, 0.039e-12);
    let library = common::sample();
    let rise = table(&library, "sg13g2_nand3b_1", "B", "cell_rise");
    let fall = table(&library, "sg13g2_nand3b_1", "B", "cell_fall");
    let on_grid = |index: &[f64], value: f64| {
        index
            .iter()
            .any(|known| (known - value).abs() < 1e-6 * value)
    };
    assert!(
        on_grid(&rise.index_1, slew) && on_grid(&rise.index_2, load),
        "the point is not on the sample's grid"
    );
    let library_rise = lookup(&rise.index_1, &rise.index_2, &rise.values, slew, load);
    let library_fall = lookup(&fall.index_1, &fall.index_2, &fall.values, slew, load);

    let waveform = Shape::waveform(&library);
    let ramp = Shape::ramp();
    let start = 100e-12;
    let values = common::ngspice_with(
        "nand3b_b_delay.sp",
        &[
            ("b_fall", waveform.pwl(&library, Edge::Fall, slew, start)),
            ("b_rise", waveform.pwl(&library, Edge::Rise, slew, start)),
            ("ramp_fall", ramp.pwl(&library, Edge::Fall, slew, start)),
            ("ramp_rise", ramp.pwl(&library, Edge::Rise, slew, start)),
        ],
    );
    let simulated_rise = values["rise_delay"];
    let simulated_fall = values["fall_delay"];
    let ramp_rise = values["ramp_rise_delay"];
    let ramp_fall = values["ramp_fall_delay"];

    // at this point rise and fall differ by far more than the tolerance, so a swapped edge fails
    assert!((simulated_rise - simulated_fall).abs() > 0.2 * simulated_fall);
    for (name, library, simulated, ramp) in [
        ("cell_rise", library_rise, simulated_rise, ramp_rise),
        ("cell_fall", library_fall, simulated_fall, ramp_fall),
    ] {
        let tolerance = (0.01 * simulated.abs()).max(0.5e-12);
        eprintln!(
            "{name}: library {:.3} ps, waveform deck {:.3} ps, ramp deck {:.3} ps",
            library * 1e12,
            simulated * 1e12,
            ramp * 1e12
        );
        assert!(
            (library - simulated).abs() <= tolerance,
            "{name}: library {library:e} s, waveform deck {simulated:e} s"
        );
        assert!(
            (ramp - simulated).abs() > 2.0 * tolerance,
            "{name}: the ramp deck's {ramp:e} s is within twice the tolerance of the waveform deck's {simulated:e} s"
        );
    }
}

// The step through 20 kohm takes the charge over the whole swing, which a window of the input
// edge need not hold, so the written values may lie up to a factor of 1.25 from it.
#[test]
fn buf8_capacitance_matches_a_resistor_step() {
    let library = common::sample();
    let pin = library
        .cell("sg13g2_buf_8")
        .unwrap()
        .pin("A")
        .unwrap()
        .clone();
    let capacitance = pin.capacitance.expect("A has a capacitance");

    let values = common::ngspice("buf8_input_rc.sp");
    assert!(
        values["v_rise"] > 1.19 && values["v_fall"] < 0.01,
        "the input did not settle within the window"
    );
    for (edge, charge, library) in [
        ("rise", -values["q_rise"], pin.rise_capacitance.unwrap()),
        ("fall", values["q_fall"], pin.fall_capacitance.unwrap()),
    ] {
        let simulated = charge / 1.2;
        let ratio = library / simulated;
        eprintln!(
            "{edge}_capacitance: library {:.3} fF, resistor step {:.3} fF",
            library * 1e15,
            simulated * 1e15
        );
        assert!(
            (0.8..1.25).contains(&ratio),
            "{edge}: library {library:e} F, resistor step {simulated:e} F"
        );
    }
    assert!(capacitance > 0.0);
}

// Every side state of a221oi_1 A1 is simulated at a point of the first grid that the state grid
// does not hold, so the table there carries only the states kept from the state grid's corners.
// The slowest rise is 17 ps above the next state's, so a table that lost the slowest state or
// took the wrong one fails.
#[test]
fn a221oi_table_takes_the_slowest_of_three_side_states() {
    let (slew, load) = (0.3294e-9, 0.0648e-12);
    let library = common::sample();
    let waveform = Shape::waveform(&library);
    let start = 100e-12;
    let values = common::ngspice_with(
        "a221oi_a1_states.sp",
        &[
            ("a1_fall", waveform.pwl(&library, Edge::Fall, slew, start)),
            ("a1_rise", waveform.pwl(&library, Edge::Rise, slew, start)),
        ],
    );
    for (kind, edge) in [("cell_rise", "rise"), ("cell_fall", "fall")] {
        let table = table(&library, "sg13g2_a221oi_1", "A1", kind);
        let tabled = lookup(&table.index_1, &table.index_2, &table.values, slew, load);
        let states: Vec<f64> = ["00", "01", "10"]
            .iter()
            .map(|state| values[&format!("{edge}_{state}")])
            .collect();
        let slowest = states.iter().copied().fold(f64::MIN, f64::max);
        let tolerance = (0.01 * slowest.abs()).max(0.5e-12);
        eprintln!(
            "{kind}: library {:.3} ps, states with B1 B2 at 00, 01 and 10 {:.3}, {:.3} and {:.3} ps",
            tabled * 1e12,
            states[0] * 1e12,
            states[1] * 1e12,
            states[2] * 1e12
        );
        assert!(
            (tabled - slowest).abs() <= tolerance,
            "{kind}: library {tabled:e} s, slowest state {slowest:e} s"
        );
    }
    let mut rises = ["00", "01", "10"].map(|state| values[&format!("rise_{state}")]);
    rises.sort_by(f64::total_cmp);
    assert!(rises[2] - rises[1] > 0.02 * rises[2]);
}

// Input capacitances at the char point, the written slew (0.3294 ns) and the first load of the
// cell's load index (1 fF), against a deck that takes each window's end from the waveform's own
// points rather than from a crossing found by ngspice. The whole edge lies above the written
// value on all five pins.
#[test]
fn input_capacitance_matches_a_second_deck_in_the_written_window() {
    use kelt::char::pins::{Window, WRITTEN_SLEW, WRITTEN_WINDOW};

    let slew = WRITTEN_SLEW;
    let library = common::sample();
    let waveform = Shape::waveform(&library);
    let start = 100e-12;
    let at = |edge: Edge, share: f64| waveform.crossing(&library, edge, slew, start, share);
    let whole = at(Edge::Rise, 1.0).max(at(Edge::Fall, 1.0));
    let number = |time: f64| format!("{time:e}");
    let cases = [
        ("sg13g2_inv_1", "A", "{o} {p} VDD VSS", "", "1f"),
        ("sg13g2_buf_8", "A", "{o} {p} VDD VSS", "", "1f"),
        (
            "sg13g2_nand2_1",
            "A",
            "{o} {p} SB VDD VSS",
            "vsb SB 0 1.2",
            "1f",
        ),
        (
            "sg13g2_nand3b_1",
            "A_N",
            "{o} {p} SB SC VDD VSS",
            "vsb SB 0 1.2\nvsc SC 0 1.2",
            "1f",
        ),
        (
            "sg13g2_ebufn_2",
            "A",
            "{o} {p} STE VDD VSS",
            "vste STE 0 0",
            "1f",
        ),
    ];
    for (cell, name, ports, sides, load) in cases {
        let pin = library.cell(cell).unwrap().pin(name).unwrap().clone();
        let instance = |label: &str, output: &str, input: &str| {
            format!(
                "x{label} {} {cell}",
                ports.replace("{o}", output).replace("{p}", input)
            )
        };
        let values = common::ngspice_with(
            "capacitance_windows.sp",
            &[
                ("sides", sides.to_string()),
                ("pin_rise", waveform.pwl(&library, Edge::Rise, slew, start)),
                ("pin_fall", waveform.pwl(&library, Edge::Fall, slew, start)),
                (
                    "instances",
                    format!(
                        "{}\n{}",
                        instance("rise", "OR", "PR"),
                        instance("fall", "OF", "PF")
                    ),
                ),
                ("load", load.to_string()),
                ("start", number(start)),
                ("stop", number(whole + 500e-12)),
                ("settled", number(whole + 400e-12)),
                ("rise_whole", number(at(Edge::Rise, 1.0))),
                ("rise_eighty", number(at(Edge::Rise, 0.8))),
                ("rise_half", number(at(Edge::Rise, 0.5))),
                ("fall_whole", number(at(Edge::Fall, 1.0))),
                ("fall_eighty", number(at(Edge::Fall, 0.8))),
                ("fall_half", number(at(Edge::Fall, 0.5))),
            ],
        );
        for output in ["v_rise", "v_fall"] {
            assert!(
                (values[output] - 0.6).abs() > 0.48,
                "{cell} {name}: {output} is {} V, so the output had not switched 400 ps after the input edges",
                values[output]
            );
        }
        let crossing = |label: &str, share: f64, edge: Edge| {
            let charge = values[&format!("q_{}_{label}", edge.word())];
            match edge {
                Edge::Rise => -charge / (share * 1.2),
                Edge::Fall => charge / (share * 1.2),
            }
        };
        let simulated = |window: Window, edge: Edge| match window {
            Window::WholeEdge => crossing("whole", 1.0, edge),
            Window::SlewEnd => crossing("eighty", 0.8, edge),
            Window::DelayThreshold => crossing("half", 0.5, edge),
            Window::DelayAndSlew(weight) => {
                let share = f64::from(weight) / 100.0;
                share * crossing("half", 0.5, edge) + (1.0 - share) * crossing("eighty", 0.8, edge)
            }
        };
        for window in Window::ALL {
            eprintln!(
                "{cell} {name} {}: rise {:.4} fF, fall {:.4} fF",
                window.tag(),
                simulated(window, Edge::Rise) * 1e15,
                simulated(window, Edge::Fall) * 1e15
            );
        }
        for (edge, written) in [
            (Edge::Rise, pin.rise_capacitance.unwrap()),
            (Edge::Fall, pin.fall_capacitance.unwrap()),
        ] {
            let second = simulated(WRITTEN_WINDOW, edge);
            eprintln!(
                "{cell} {name} {}_capacitance: library {:.4} fF, second deck {:.4} fF",
                edge.word(),
                written * 1e15,
                second * 1e15
            );
            assert!(
                (written - second).abs() <= 0.01 * second,
                "{cell} {name} {}: library {written:e} F, second deck {second:e} F",
                edge.word()
            );
        }
    }
}

// sg13g2_a221oi_1 C1 with A1, A2, B1 and B2 low has a timing group of its own. At 0.0966 ns and
// 0.0066 pF, a point of its grid, its delays agree with a deck of that state, and the rising
// output of the group without when, which holds the slowest state, lies more than the
// unseen-point bound above it.
#[test]
fn a221oi_c1_group_of_its_state_matches_a_second_deck() {
    let (slew, load) = (0.0966e-9, 0.0066e-12);
    let library = common::sample();
    let timings = &library
        .cell("sg13g2_a221oi_1")
        .unwrap()
        .pin("Y")
        .unwrap()
        .timings;
    let group = |when: Option<&str>| {
        timings
            .iter()
            .find(|timing| {
                timing.related_pin == "C1"
                    && timing
                        .when
                        .as_deref()
                        .map(kelt::liberty::unquote)
                        .as_deref()
                        == when
            })
            .unwrap_or_else(|| panic!("no group from C1 when {when:?}"))
    };
    let own = group(Some("!A1&!A2&!B1&!B2"));
    let slowest = group(None);
    let look = |timing: &kelt::liberty::view::Timing, kind: &str| {
        let table = timing
            .tables
            .iter()
            .find(|table| table.kind == kind && table.sigma_type.is_none())
            .unwrap();
        lookup(&table.index_1, &table.index_2, &table.values, slew, load)
    };

    let waveform = Shape::waveform(&library);
    let start = 100e-12;
    let values = common::ngspice_with(
        "a221oi_c1_state.sp",
        &[
            ("c1_fall", waveform.pwl(&library, Edge::Fall, slew, start)),
            ("c1_rise", waveform.pwl(&library, Edge::Rise, slew, start)),
        ],
    );
    for (kind, simulated) in [
        ("cell_rise", values["rise_delay"]),
        ("cell_fall", values["fall_delay"]),
    ] {
        let tabled = look(own, kind);
        let without = look(slowest, kind);
        eprintln!(
            "{kind}: group of the state {:.3} ps, second deck {:.3} ps, group without when {:.3} ps",
            tabled * 1e12,
            simulated * 1e12,
            without * 1e12
        );
        assert!(
            (tabled - simulated).abs() <= (0.01 * simulated).max(0.5e-12),
            "{kind}: {tabled:e} against {simulated:e}"
        );
        if kind == "cell_rise" {
            assert!(
                without - simulated > (0.05 * simulated).max(2e-12),
                "{without:e} against {simulated:e}"
            );
        }
    }
}
