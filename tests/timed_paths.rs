mod common;

use std::path::Path;

use common::{kelt, root, scratch};
use kelt::char::measure::Edge;
use kelt::liberty::function::parse_function;
use kelt::liberty::interp::lookup;
use kelt::liberty::unquote;
use kelt::liberty::view::{Library, Pin, Table};
use kelt::path::chain::{self, Chain};
use kelt::path::timed;

fn sample_path() -> std::path::PathBuf {
    root().join("samples/kelt_mos_tt.lib")
}

fn table<'a>(
    pin: &'a Pin,
    input: &str,
    sides: &[(String, bool)],
    kind: &str,
    conditional: bool,
) -> &'a Table {
    let side = |name: &str| {
        sides
            .iter()
            .find(|(pin, _)| pin == name)
            .map(|(_, value)| *value)
            .unwrap_or(false)
    };
    // a group whose when the side inputs meet comes before the group without when, unless the
    // caller asks for the group that a tool without case analysis takes
    let met: Vec<_> = pin
        .timings
        .iter()
        .filter(|timing| unquote(&timing.related_pin) == input)
        .filter(|timing| match &timing.when {
            Some(_) if !conditional && other_group(pin, input, timing) => false,
            Some(when) => parse_function(&unquote(when))
                .unwrap()
                .eval(&|name| side(name)),
            None => true,
        })
        .collect();
    let timing = met
        .iter()
        .find(|timing| timing.when.is_some())
        .or_else(|| met.first())
        .unwrap_or_else(|| panic!("no timing group from {input}"));
    timing
        .tables
        .iter()
        .find(|table| table.kind == kind)
        .unwrap_or_else(|| panic!("no {kind} from {input}"))
}

// a group with when beside a group without when from the same input
fn other_group(pin: &Pin, input: &str, timing: &kelt::liberty::view::Timing) -> bool {
    timing.when.is_some()
        && pin
            .timings
            .iter()
            .any(|other| unquote(&other.related_pin) == input && other.when.is_none())
}

fn pin_capacitance(pin: &Pin, edge: Edge) -> f64 {
    let by_edge = match edge {
        Edge::Rise => pin.rise_capacitance,
        Edge::Fall => pin.fall_capacitance,
    };
    by_edge.or(pin.capacitance).unwrap_or(0.0)
}

// Each stage is looked up at its propagated slew and at its net's load: the wire, the input pins
// on the net at the net's edge, and the driving pin's own capacitance where it has one.
fn hand_arrival(
    chain: &Chain,
    library: &Library,
    slew: f64,
    input_edge: Edge,
    conditional: bool,
) -> f64 {
    let inverting = chain::check(chain, library).unwrap();
    let connections = chain::connections(chain);
    let nets = chain::nets(chain);
    let (mut arrival, mut slew, mut edge) = (0.0, slew, input_edge);
    let mut path_position = 0;
    for (stage, (_, output_net)) in chain.stages.iter().zip(&connections) {
        let Some(output) = &stage.output else {
            continue;
        };
        let out_edge = if inverting[path_position] {
            edge.opposite()
        } else {
            edge
        };
        let cell = library.cell(&stage.cell).unwrap();
        let driver = cell.pin(output).unwrap();
        let mut load = nets[path_position + 1].wire + pin_capacitance(driver, out_edge);
        for (other, (input_net, _)) in chain.stages.iter().zip(&connections) {
            if input_net == output_net {
                let pin = library
                    .cell(&other.cell)
                    .unwrap()
                    .pin(&other.input)
                    .unwrap();
                load += pin_capacitance(pin, out_edge);
            }
        }
        let (delay_kind, transition_kind) = match out_edge {
            Edge::Rise => ("cell_rise", "rise_transition"),
            Edge::Fall => ("cell_fall", "fall_transition"),
        };
        let delay = table(driver, &stage.input, &stage.sides, delay_kind, conditional);
        let transition = table(
            driver,
            &stage.input,
            &stage.sides,
            transition_kind,
            conditional,
        );
        arrival += lookup(&delay.index_1, &delay.index_2, &delay.values, slew, load);
        slew = lookup(
            &transition.index_1,
            &transition.index_2,
            &transition.values,
            slew,
            load,
        );
        edge = out_edge;
        path_position += 1;
    }
    arrival
}

#[test]
fn sta_arrival_matches_hand_calculation() {
    let library = common::sample();
    let chain = chain::read(&root().join("tests/cases/paths/fanout.chain")).unwrap();
    let slews = [0.0966e-9, 0.9e-9];
    let folder = scratch("hand-arrival");
    let arrivals = timed::sta_arrivals(&chain, &library, &sample_path(), &folder, &slews).unwrap();
    let inverting = chain::check(&chain, &library).unwrap();

    for (index, slew) in slews.iter().enumerate() {
        for input_edge in [Edge::Rise, Edge::Fall] {
            let output_edge = chain::output_edge(&inverting, input_edge);
            let sta = arrivals[&(index, input_edge, output_edge)];
            let hand = hand_arrival(&chain, &library, *slew, input_edge, true);
            let swapped = hand_arrival(&chain, &library, *slew, input_edge.opposite(), true);
            eprintln!(
                "{} at {slew:e} s: OpenSTA {:.3} ps, by hand {:.3} ps, other edge {:.3} ps",
                input_edge.word(),
                sta * 1e12,
                hand * 1e12,
                swapped * 1e12
            );
            assert!(
                (sta - hand).abs() < 0.01e-12,
                "OpenSTA gives {sta:e} s and the tables {hand:e} s"
            );
            assert!(
                (swapped - hand).abs() > 1e-12,
                "the two edges are too close to tell apart"
            );
        }
    }
}

// OpenSTA takes the upper end of a pin's rise_capacitance_range and fall_capacitance_range in
// max analysis, which the kit's library gives and kelt's view does not read, so the hand
// calculation puts those ends in place of the pins' capacitances.
fn with_range_maxima(library: &mut Library, text: &str) {
    let (mut cell, mut pin) = (String::new(), String::new());
    for line in text.lines().map(str::trim) {
        let name = |line: &str| {
            line.split(['(', ')'])
                .nth(1)
                .unwrap_or("")
                .trim()
                .to_string()
        };
        if line.starts_with("cell (") {
            cell = name(line);
        } else if line.starts_with("pin (") {
            pin = name(line);
        } else if let Some(edge) = ["rise", "fall"]
            .into_iter()
            .find(|edge| line.starts_with(&format!("{edge}_capacitance_range")))
        {
            let Some(target) = library.cells.iter_mut().find(|c| c.name == cell) else {
                continue;
            };
            let upper: f64 = name(line)
                .split(',')
                .nth(1)
                .unwrap()
                .trim()
                .parse()
                .unwrap();
            let value = Some(upper * library.units.capacitance);
            let found = target.pins.iter_mut().find(|p| p.name == pin).unwrap();
            match edge {
                "rise" => found.rise_capacitance = value,
                _ => found.fall_capacitance = value,
            }
        }
    }
}

// The kit's typ library, read from PDK_ROOT, goes through the same OpenSTA flow as the second
// library of kelt paths, and its arrival must follow its own tables and not kelt's.
#[test]
fn sta_arrival_with_the_kit_library_matches_hand_calculation() {
    let kit_path = Path::new(&std::env::var("PDK_ROOT").expect("PDK_ROOT is set"))
        .join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    let kit = timed::read_library(&kit_path).unwrap();
    let mut ranged = kit.clone();
    with_range_maxima(&mut ranged, &std::fs::read_to_string(&kit_path).unwrap());
    let library = common::sample();
    let chain = chain::read(&root().join("tests/cases/paths/single_nand.chain")).unwrap();
    let slews = [0.174e-9];
    let folder = scratch("kit-arrival");
    let arrivals = timed::sta_arrivals(&chain, &kit, &kit_path, &folder, &slews).unwrap();
    let inverting = chain::check(&chain, &kit).unwrap();
    for input_edge in [Edge::Rise, Edge::Fall] {
        let output_edge = chain::output_edge(&inverting, input_edge);
        let sta = arrivals[&(0, input_edge, output_edge)];
        let hand = hand_arrival(&chain, &ranged, slews[0], input_edge, true);
        let plain = hand_arrival(&chain, &kit, slews[0], input_edge, true);
        let kelt = hand_arrival(&chain, &library, slews[0], input_edge, true);
        eprintln!(
            "{}: OpenSTA with the kit's library {:.3} ps, its tables by hand {:.3} ps, kelt's tables {:.3} ps",
            input_edge.word(),
            sta * 1e12,
            hand * 1e12,
            kelt * 1e12
        );
        assert!(
            (sta - hand).abs() < 0.01e-12,
            "OpenSTA gives {sta:e} s and the kit's tables {hand:e} s"
        );
        assert!(
            (kelt - hand).abs() > 1e-12,
            "kelt's and the kit's tables are too close to tell apart"
        );
        assert!(
            (plain - sta).abs() > 1e-12,
            "the kit's capacitances without their ranges give OpenSTA's arrival as well"
        );
    }
}

fn refused(name: &str, message: &str) {
    let folder = scratch(&format!("chain-{name}"));
    let report = folder.join("report.txt");
    let chain = root().join("tests/cases/paths_refused").join(name);
    assert!(chain.is_file(), "{} is missing", chain.display());
    let output = kelt()
        .args(["paths", "--lib"])
        .arg(sample_path())
        .args(["--corner", "mos_tt", "-o"])
        .arg(&report)
        .arg("--build")
        .arg(&folder)
        .arg(&chain)
        .output()
        .expect("cannot run kelt");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    let expected = format!("kelt paths: {}:{message}", chain.display());
    assert!(
        stderr.contains(&expected),
        "expected {expected:?} in:\n{stderr}"
    );
    assert!(!Path::new(&report).exists());
}

// One stage of sg13g2_a221oi_1 C1 with A1, A2, B1 and B2 low: with the side inputs set by case
// analysis OpenSTA takes the delay of the group of that state, and with the side inputs left free
// the delay of the group without when, which lies more than the unseen-point bound above it for
// the rising output.
#[test]
fn case_analysis_takes_the_group_of_the_side_state() {
    let library = common::sample();
    let chain = chain::read(&root().join("tests/cases/conditional/one.chain")).unwrap();
    let slews = [0.0966e-9];
    let folder = scratch("conditional-arrival");
    let arrivals = timed::sta_arrivals(&chain, &library, &sample_path(), &folder, &slews).unwrap();

    // the same run with no tie set by case analysis
    let script = std::fs::read_to_string(folder.join("run.tcl")).unwrap();
    let free: String = script
        .lines()
        .map(|line| {
            if line.starts_with("set ties ") {
                "set ties {}".to_string()
            } else {
                line.to_string()
            }
        })
        .collect::<Vec<_>>()
        .join("\n");
    std::fs::write(folder.join("free.tcl"), free).unwrap();
    let output = std::process::Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", "free.tcl"])
        .current_dir(&folder)
        .output()
        .unwrap();
    let free = timed::parse_arrivals(&String::from_utf8_lossy(&output.stdout)).unwrap();

    let inverting = chain::check(&chain, &library).unwrap();
    for input_edge in [Edge::Rise, Edge::Fall] {
        let output_edge = chain::output_edge(&inverting, input_edge);
        let sta = arrivals[&(0, input_edge, output_edge)];
        let unset = free
            .iter()
            .find(|((_, from, to), _)| *from == input_edge && *to == output_edge)
            .map(|(_, value)| value * library.units.time)
            .unwrap();
        let own = hand_arrival(&chain, &library, slews[0], input_edge, true);
        let slowest = hand_arrival(&chain, &library, slews[0], input_edge, false);
        eprintln!(
            "{} input: OpenSTA {:.3} ps with case analysis and {:.3} ps without, the state's group {:.3} ps, the group without when {:.3} ps",
            input_edge.word(),
            sta * 1e12,
            unset * 1e12,
            own * 1e12,
            slowest * 1e12
        );
        assert!((sta - own).abs() < 0.01e-12, "{sta:e} against {own:e}");
        assert!(
            (unset - slowest).abs() < 0.01e-12,
            "{unset:e} against {slowest:e}"
        );
        if input_edge == Edge::Fall {
            assert!(
                slowest - own > (0.05 * own).max(2e-12),
                "{slowest:e} {own:e}"
            );
        }
    }
}

// The stage after sg13g2_a221oi_1 C1 with A1, A2, B1 and B2 low must see the slew of the group
// of that state. OpenSTA 3.1 takes into an output's slew the arcs that it reports as disabled by
// constant, here the group without when (63.6 ps at Y for a rising input at 0.0966 ns into 7.7 fF,
// where the state's group gives 49.9 ps), so sta/timed_path.tcl disables those arcs outright.
#[test]
fn the_next_stage_sees_the_slew_of_the_side_state() {
    let library = common::sample();
    let chain = chain::read(&root().join("tests/cases/conditional/two.chain")).unwrap();
    let slews = [0.0966e-9];
    let folder = scratch("conditional-slew");
    let arrivals = timed::sta_arrivals(&chain, &library, &sample_path(), &folder, &slews).unwrap();
    let inverting = chain::check(&chain, &library).unwrap();
    for input_edge in [Edge::Rise, Edge::Fall] {
        let output_edge = chain::output_edge(&inverting, input_edge);
        let sta = arrivals[&(0, input_edge, output_edge)];
        let own = hand_arrival(&chain, &library, slews[0], input_edge, true);
        assert!((sta - own).abs() < 0.01e-12, "{sta:e} against {own:e}");
    }
}

#[test]
fn chain_with_garbled_slews_is_refused() {
    refused(
        "garbled_slews.chain",
        "2: slew fast is not a number of ns above zero",
    );
}

#[test]
fn a_missing_kit_library_fails_before_any_run() {
    let folder = scratch("missing-kit-library");
    let report = folder.join("report.txt");
    let output = kelt()
        .args(["paths", "--lib"])
        .arg(sample_path())
        .args(["--kit-lib", "nokit.lib", "--corner", "mos_tt", "-o"])
        .arg(&report)
        .arg("--build")
        .arg(&folder)
        .arg(root().join("tests/cases/paths/single_inv.chain"))
        .output()
        .expect("cannot run kelt");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("kelt paths: nokit.lib"), "{stderr}");
    assert!(!report.exists());
    assert!(!folder.join("paths").exists());
}

#[test]
fn chain_with_open_side_input_is_refused() {
    refused("open_side.chain", "3: side input C1 of u2 is left open");
}

#[test]
fn chain_with_unknown_cell_is_refused() {
    refused(
        "unknown_cell.chain",
        "2: no cell sg13g2_nand4_9 in library kelt_mos_tt",
    );
}

#[test]
fn chain_with_missing_pin_is_refused() {
    refused("missing_pin.chain", "3: sg13g2_mux2_2 has no output pin Y");
}

#[test]
fn chain_that_does_not_sensitise_is_refused() {
    refused(
        "blocked.chain",
        "2: Y of u2 does not follow A_N under these side inputs",
    );
}

#[test]
fn chain_with_disabled_three_state_is_refused() {
    refused(
        "disabled.chain",
        "3: Z of u2 is off under these side inputs",
    );
}
