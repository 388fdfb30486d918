mod common;

use std::sync::atomic::{AtomicU64, Ordering};
use std::sync::Mutex;

use common::{ngspice_in, root, sample, Shape};
use kelt::char::measure::Edge;
use kelt::liberty::{library, read};
use kelt::sigma::stats::spread;

const SEEDS: u64 = 200;

// sg13g2_inv_1 falling at 0.9519 ns and 0.0648 pF lies off the coarse grid of the rebased
// sample in both axes, in its last interval of both (0.4851 to 2.5074 ns, 0.0178 to 0.3 pF), so
// its entries are the sensitivity entries times the interpolated ratio. A deck written apart
// from kelt's templates runs seeds 1 to 200, the table's seeds, and each written entry must lie
// within the sigma gate's 2 ps of that run.
#[test]
fn rebased_entry_off_the_coarse_grid_matches_a_second_deck() {
    let (slew, load) = (0.9519e-9, 0.0648e-12);
    let path = root().join("samples/kelt_mos_tt_inv_1_mc_lvf.lib");
    let doc = read(&path).unwrap();
    let lvf = library(&doc, "inv_1_mc_lvf").unwrap();
    let timing = &lvf.cell("sg13g2_inv_1").unwrap().pin("Y").unwrap().timings[0];
    let entry = |kind: &str, side: &str| -> f64 {
        let table = timing
            .tables
            .iter()
            .find(|table| table.kind == kind && table.sigma_type.as_deref() == Some(side))
            .unwrap_or_else(|| panic!("no {kind} {side}"));
        let i = table
            .index_1
            .iter()
            .position(|value| (value - slew).abs() < 1e-15)
            .expect("0.9519 ns is a point of the sigma grid");
        let j = table
            .index_2
            .iter()
            .position(|value| (value - load).abs() < 1e-18)
            .expect("0.0648 pF is a point of the sigma grid");
        table.values[i][j]
    };

    let library = sample();
    let rise = Shape::waveform(&library).pwl(&library, Edge::Rise, slew, 20e-12);
    let next = AtomicU64::new(1);
    let found = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..2 {
            scope.spawn(|| loop {
                let seed = next.fetch_add(1, Ordering::SeqCst);
                if seed > SEEDS {
                    break;
                }
                let values = ngspice_in(
                    &format!("inv1_mismatch_{seed}"),
                    "inv1_mismatch_sample.sp",
                    &[("seed", seed.to_string()), ("a_rise", rise.clone())],
                );
                let get = |name: &str| {
                    *values
                        .get(name)
                        .unwrap_or_else(|| panic!("seed {seed}: no {name}"))
                };
                let delay = get("output") - get("input");
                let transition = (get("lower") - get("upper")) / library.thresholds.slew_derate;
                found.lock().unwrap().push((seed, delay, transition));
            });
        }
    });
    let mut runs = found.into_inner().unwrap();
    runs.sort_by_key(|run| run.0);
    assert_eq!(runs.len(), SEEDS as usize);
    let delays: Vec<f64> = runs.iter().map(|run| run.1).collect();
    let transitions: Vec<f64> = runs.iter().map(|run| run.2).collect();
    let (delay, transition) = (spread(&delays).unwrap(), spread(&transitions).unwrap());

    for (kind, side, written, direct) in [
        (
            "ocv_sigma_cell_fall",
            "early",
            entry("ocv_sigma_cell_fall", "early"),
            delay.early,
        ),
        (
            "ocv_sigma_cell_fall",
            "late",
            entry("ocv_sigma_cell_fall", "late"),
            delay.late,
        ),
        (
            "ocv_sigma_fall_transition",
            "early",
            entry("ocv_sigma_fall_transition", "early"),
            transition.early,
        ),
        (
            "ocv_sigma_fall_transition",
            "late",
            entry("ocv_sigma_fall_transition", "late"),
            transition.late,
        ),
    ] {
        eprintln!(
            "{kind} {side}: written {:.3} ps, second deck {:.3} ps",
            written * 1e12,
            direct * 1e12
        );
        assert!(
            direct > 4e-12,
            "{kind} {side} of {:.3} ps is too small to show a factor of 2 within 2 ps",
            direct * 1e12
        );
        assert!(
            (written - direct).abs() <= 2e-12,
            "{kind} {side} is {:.3} ps written and {:.3} ps in the second deck",
            written * 1e12,
            direct * 1e12
        );
    }
}
