mod common;

use std::fs;

use common::{sample, scratch};
use kelt::char::cell::Cell;
use kelt::char::corner;
use kelt::char::measure::{Edge, Timing};
use kelt::sigma::mc::{run_steps, shift_name, Alter, Change, Devices, SamplePoint, Setup};
use kelt::sigma::steps::stepped_subckt;
use kelt::spice::Simulator;

const CELL: &str = "sg13g2_inv_1";
const SLEW: f64 = 0.2e-9;
const LOAD: f64 = 0.05e-12;
// one sigma of the inverter's threshold and length from the kit's mismatch file
const NMOS_THRESHOLD: f64 = 0.0039 / 0.3101612483854165;
const PMOS_THRESHOLD: f64 = 0.0022 / 0.3815756805667783;
const LENGTH: f64 = 2e-9;

fn inverter() -> (Cell, String) {
    common::kit_cell(CELL)
}

fn point(output_edge: Edge, change: Change) -> SamplePoint {
    common::inverter_point(output_edge, SLEW, LOAD, change)
}

fn alter(transistor: &str, model: &str, parameter: &str, value: f64) -> Change {
    Change {
        alter: Some(Alter {
            device: format!("@n.xdut.{transistor}.n{model}"),
            parameter: parameter.to_string(),
            value,
        }),
        ..Change::default()
    }
}

fn shift(transistor: &str, value: f64) -> Change {
    Change {
        shift: Some((shift_name(transistor), value)),
        ..Change::default()
    }
}

// Runs each deck of points through the copy of the subckt given, and returns its timings.
fn run(
    name: &str,
    subckt: &str,
    shifts: &[String],
    decks: &[Vec<SamplePoint>],
) -> Vec<Vec<Timing>> {
    let build = scratch(name);
    let simulator = Simulator::new(&build).unwrap();
    let corner = corner::find("mos_tt").unwrap();
    let (cell, _) = inverter();
    let setup = Setup::new(&simulator, corner, sample().thresholds, 4);
    let timings = run_steps(&setup, &cell, decks, Devices::Copy { subckt, shifts }).unwrap();
    let _ = fs::remove_dir_all(&build);
    timings
}

// An alter of the nmos length after reset gives the delay of a netlist with that length
// written in, and a reset drops it again for the next point of the deck.
#[test]
fn alter_after_reset_matches_an_edited_netlist() {
    let (_, netlist) = inverter();
    let stepped = stepped_subckt(&netlist, "netlist", CELL).unwrap();
    let edited_text = netlist.replacen(
        "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n",
        "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=132.00n",
        1,
    );
    assert_ne!(edited_text, netlist);
    let edited = stepped_subckt(&edited_text, "netlist", CELL).unwrap();

    let altered = vec![
        point(
            Edge::Fall,
            alter("xn0", "sg13_lv_nmos", "l", 130e-9 + LENGTH),
        ),
        point(Edge::Fall, Change::default()),
    ];
    let stepped_runs = run(
        "sensitivity-alter",
        &stepped.subckt,
        &stepped.shifts,
        &[altered],
    );
    let edited_runs = run(
        "sensitivity-edited",
        &edited.subckt,
        &edited.shifts,
        &[vec![point(Edge::Fall, Change::default())]],
    );
    let (by_alter, nominal) = (stepped_runs[0][0].delay, stepped_runs[0][1].delay);
    let by_netlist = edited_runs[0][0].delay;
    eprintln!(
        "nominal {:.4} ps, alter l {:.4} ps, edited netlist {:.4} ps",
        nominal * 1e12,
        by_alter * 1e12,
        by_netlist * 1e12
    );
    assert!(
        (by_alter - by_netlist).abs() <= 0.01e-12,
        "alter {by_alter:e} s, edited netlist {by_netlist:e} s"
    );
    assert!(
        (by_alter - nominal).abs() > 0.1e-12,
        "a 2 nm longer nmos moved the fall delay from {nominal:e} to {by_alter:e} s"
    );
}

// The gate-series source and alter delvto are two ways of moving the same threshold by one
// sigma. They differ by overlap charge only, so a factor of 2 or a swapped sign is caught.
#[test]
fn gate_series_threshold_against_alter_delvto() {
    let (_, netlist) = inverter();
    let stepped = stepped_subckt(&netlist, "netlist", CELL).unwrap();
    let cases = [
        (Edge::Fall, "xn0", "sg13_lv_nmos", NMOS_THRESHOLD),
        (Edge::Rise, "xp0", "sg13_lv_pmos", PMOS_THRESHOLD),
    ];
    let decks: Vec<Vec<SamplePoint>> = cases
        .iter()
        .map(|&(edge, transistor, model, sigma)| {
            vec![
                point(edge, Change::default()),
                point(edge, shift(transistor, sigma)),
                point(edge, alter(transistor, model, "delvto", sigma)),
            ]
        })
        .collect();
    let runs = run(
        "sensitivity-threshold",
        &stepped.subckt,
        &stepped.shifts,
        &decks,
    );
    for ((edge, transistor, _, _), timings) in cases.iter().zip(&runs) {
        let by_source = timings[1].delay - timings[0].delay;
        let by_delvto = timings[2].delay - timings[0].delay;
        eprintln!(
            "{transistor} {}: source {:.4} ps, delvto {:.4} ps",
            edge.word(),
            by_source * 1e12,
            by_delvto * 1e12
        );
        assert!(
            by_delvto > 0.1e-12,
            "{transistor}: delvto moved {by_delvto:e} s"
        );
        assert!(
            (by_source / by_delvto - 1.0).abs() <= 0.1,
            "{transistor}: source {by_source:e} s against delvto {by_delvto:e} s"
        );
    }
}
