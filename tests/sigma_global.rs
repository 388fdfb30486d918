mod common;

use common::{root, sample, scratch};
use kelt::char::corner;
use kelt::char::measure::Edge;
use kelt::sigma::csv::{read_global_file, GlobalRow};
use kelt::sigma::global::Parameters;
use kelt::sigma::global_playback::predicted;
use kelt::sigma::mc::{run_global, Change, SamplePoint, Setup};
use kelt::sigma::mismatch::Form;
use kelt::spice::Simulator;

const CELL: &str = "sg13g2_inv_1";

fn global_file() -> std::path::PathBuf {
    root().join("samples/kelt_mos_tt_inv_1_lvf.global.csv")
}

// the kit's 34 multipliers against 200 seeds of ngspice's draws, as kelt sigma reads them
#[test]
fn kit_multipliers_and_their_draws() {
    let build = scratch("global-draws");
    let simulator = Simulator::new(&build).unwrap();
    let corner = corner::find("mos_tt").unwrap();
    let setup = Setup::new(&simulator, corner, sample().thresholds, 4);
    let parameters = Parameters::read(&setup, 1).unwrap();
    assert_eq!(parameters.section, "mos_tt_stat");
    assert_eq!(parameters.drawn.len(), 34);
    for device in ["nmos", "pmos"] {
        let count = parameters
            .drawn
            .iter()
            .filter(|drawn| drawn.multiplier.device == device)
            .count();
        assert_eq!(count, 17, "{device}");
    }

    let find = |name: &str| {
        parameters
            .drawn
            .iter()
            .find(|drawn| drawn.multiplier.name == name)
            .unwrap_or_else(|| panic!("no {name}"))
    };
    let dphibl = find("sg13g2_lv_nmos_dphibl");
    let sigma = dphibl.multiplier.sigma.as_ref().unwrap();
    assert_eq!(sigma.form, Form::Relative);
    assert!((sigma.value - 0.9693 * 0.1135).abs() < 1e-12);
    assert!((dphibl.nominal - 0.9693).abs() < 1e-12);
    assert!(dphibl.varied());

    let muew = find("sg13g2_lv_pmos_muew");
    assert!(!muew.varied());
    assert_eq!(muew.drawn, 0.0);
    assert!(muew.multiplier.sigma.is_err());
    assert_eq!(parameters.steps().len(), 33);
    let report = parameters.report();
    let line = report
        .lines()
        .find(|line| line.contains("sg13g2_lv_pmos_muew"))
        .unwrap();
    assert!(
        line.contains("not varied, drawn standard deviation 0e0, not stepped"),
        "{line}"
    );
    let _ = std::fs::remove_dir_all(&build);
}

fn row(rows: &[GlobalRow], edge: Edge, slew: f64, load: f64) -> &GlobalRow {
    rows.iter()
        .find(|row| {
            row.cell == CELL
                && row.edge == edge
                && (row.slew - slew).abs() < 1e-15
                && (row.load - load).abs() < 1e-18
        })
        .expect("a row of the committed global file")
}

fn point(output_edge: Edge, slew: f64, load: f64) -> SamplePoint {
    common::inverter_point(output_edge, slew, load, Change::default())
}

// Seed 5001 of the _stat section moves the delay of sg13g2_inv_1 at 0.174 ns and 0.0122 pF by
// +6.15 ps on the rise and -10.49 ps on the fall. The canonical form of the committed global file,
// evaluated on that sample's drawn multipliers, must land within a quarter of each move of
// delay and of transition, where twice the sensitivities or their sign flipped land a whole
// move or two away.
#[test]
fn canonical_form_against_one_stat_sample() {
    let global = read_global_file(&global_file()).unwrap();
    let (slew, load) = (0.174e-9, 0.0122e-12);
    let build = scratch("global-sample");
    let simulator = Simulator::new(&build).unwrap();
    let corner = corner::find("mos_tt").unwrap();
    let draws_setup = Setup::new(&simulator, corner, sample().thresholds, 4);
    let parameters = Parameters::read(&draws_setup, 1).unwrap();
    let steps = parameters.steps();
    let names: Vec<String> = steps.iter().map(|step| step.name.clone()).collect();
    let setup = Setup::new(&simulator, corner, sample().thresholds, 4).global(&names);
    let (cell, _) = common::kit_cell(CELL);

    for edge in [Edge::Rise, Edge::Fall] {
        let found = row(&global.rows, edge, slew, load);
        let (timings, draws) =
            run_global(&setup, &cell, &[point(edge, slew, load)], &[5001]).unwrap();
        let simulated = timings[0][0];
        let mut deviations = Vec::new();
        let mut delay_changes = Vec::new();
        let mut transition_changes = Vec::new();
        for (position, name) in global.multipliers.iter().enumerate() {
            let Some(change) = found.changes[position] else {
                continue;
            };
            let step = steps.iter().position(|step| step.name == *name).unwrap();
            deviations.push((draws[0][step] - steps[step].nominal) / steps[step].sigma);
            delay_changes.push((change.delay_plus, change.delay_minus));
            transition_changes.push((change.transition_plus, change.transition_minus));
        }
        let scaled = |changes: &[(f64, f64)], factor: f64| -> Vec<(f64, f64)> {
            changes
                .iter()
                .map(|(plus, minus)| (factor * plus, factor * minus))
                .collect()
        };
        for (name, nominal, changes, simulated) in [
            ("delay", found.delay, &delay_changes, simulated.delay),
            (
                "transition",
                found.transition,
                &transition_changes,
                simulated.transition,
            ),
        ] {
            let moved = simulated - nominal;
            assert!(moved.abs() > 1.5e-12, "{edge:?} {name} moved {moved:e}");
            let within = |factor: f64| {
                let value = predicted(nominal, &scaled(changes, factor), &deviations).unwrap();
                (value - simulated).abs() <= 0.25 * moved.abs()
            };
            assert!(within(1.0), "{edge:?} {name}");
            assert!(!within(2.0), "{edge:?} {name} twice");
            assert!(!within(-1.0), "{edge:?} {name} flipped");
        }
    }
    let _ = std::fs::remove_dir_all(&build);
}
