mod common;

use std::fs;

use common::{sample, scratch};
use kelt::char::arcs::Kind;
use kelt::char::cell::{subckt_transistors, Cell, Transistor};
use kelt::char::corner;
use kelt::char::engine::{policy_step, policy_stop};
use kelt::char::measure::{Edge, Timing};
use kelt::liberty::interp::lookup;
use kelt::sigma::mc::{
    run_direct, run_samples, sample_deck, Change, SamplePoint, Setup, DRAWN_PARAMETERS,
};
use kelt::sigma::stats::spread;
use kelt::spice::Simulator;

const SAMPLES: usize = 12;

fn points() -> Vec<SamplePoint> {
    let library = sample();
    let timing = &library
        .cell("sg13g2_buf_8")
        .unwrap()
        .pin("X")
        .unwrap()
        .timings[0];
    let table = |kind: &str| {
        timing
            .tables
            .iter()
            .find(|table| table.kind == kind)
            .unwrap()
            .clone()
    };
    let (delay, transition) = (table("cell_rise"), table("rise_transition"));
    [(0.0966e-9, 0.024275e-12), (1.263e-9, 0.5184e-12)]
        .into_iter()
        .map(|(slew, load)| {
            let d = lookup(&delay.index_1, &delay.index_2, &delay.values, slew, load);
            let t = lookup(
                &transition.index_1,
                &transition.index_2,
                &transition.values,
                slew,
                load,
            );
            SamplePoint {
                kind: Kind::Combinational,
                input: "A".to_string(),
                output: "X".to_string(),
                state: Vec::new(),
                input_edge: Edge::Rise,
                output_edge: Edge::Rise,
                slew,
                load,
                step: policy_step(t),
                stop: policy_stop(&library.thresholds, Edge::Rise, slew, d, t),
                change: Change::default(),
            }
        })
        .collect()
}

fn run(name: &str, seed: u64) -> (Vec<Vec<Timing>>, String) {
    run_points(name, seed, &points())
}

// a kit cell as kelt reads it, with the transistors of its netlist
fn kit_cell(name: &str) -> (Cell, Vec<Transistor>) {
    let (cell, netlist) = common::kit_cell(name);
    let transistors = subckt_transistors(&netlist, "netlist", name).unwrap();
    (cell, transistors)
}

fn run_points(name: &str, seed: u64, points: &[SamplePoint]) -> (Vec<Vec<Timing>>, String) {
    let build = scratch(name);
    let simulator = Simulator::new(&build).unwrap();
    let corner = corner::find("mos_tt").unwrap();
    let (cell, _) = kit_cell("sg13g2_buf_8");
    let setup = Setup::new(&simulator, corner, sample().thresholds, 4);
    let deck = sample_deck(&setup, &cell, points, Some(seed), &[]).unwrap();
    let timings = run_samples(&setup, &cell, points, SAMPLES, seed).unwrap();
    let _ = fs::remove_dir_all(&build);
    (timings, deck)
}

#[test]
fn seeds_fix_the_draws() {
    let (first, deck) = run("mc-first", 1);
    let (again, _) = run("mc-again", 1);
    let (other, _) = run("mc-other", 1001);

    assert_eq!(deck.matches(".option seed=1\n").count(), 1);
    assert_eq!(
        deck.lines()
            .filter(|line| line.starts_with("xdut "))
            .count(),
        1
    );
    assert!(deck.contains(".lib cornerMOSlv.lib mos_tt_mismatch"));

    let library = sample();
    let timing = &library
        .cell("sg13g2_buf_8")
        .unwrap()
        .pin("X")
        .unwrap()
        .timings[0];
    let nominal = timing
        .tables
        .iter()
        .find(|table| table.kind == "cell_rise")
        .unwrap();
    for (j, point) in points().iter().enumerate() {
        assert_eq!(first[j].len(), SAMPLES);
        let delays = |timings: &[Timing]| {
            timings
                .iter()
                .map(|timing| timing.delay)
                .collect::<Vec<f64>>()
        };
        assert_eq!(
            delays(&first[j]),
            delays(&again[j]),
            "the same seeds gave other delays"
        );
        assert_ne!(
            delays(&first[j]),
            delays(&other[j]),
            "other seeds gave the same delays"
        );

        let spread = spread(&delays(&first[j])).unwrap();
        let table = lookup(
            &nominal.index_1,
            &nominal.index_2,
            &nominal.values,
            point.slew,
            point.load,
        );
        eprintln!(
            "buf_8 rise at {:e} s, {:e} F: mean {:.3} ps against {:.3} ps nominal, sigma {:.3} ps, early {:.3} ps, late {:.3} ps",
            point.slew,
            point.load,
            spread.mean * 1e12,
            table * 1e12,
            spread.sigma * 1e12,
            spread.early * 1e12,
            spread.late * 1e12
        );
        assert!(
            (spread.mean - table).abs() < 0.05 * table,
            "the mean is far from nominal"
        );
        assert!(spread.sigma > 0.0 && spread.sigma < 0.1 * table);
    }
}

// A point keeps its draws in a deck that holds other points, so midpoints and gate points can
// share the seeds of the grid.
#[test]
fn a_point_alone_sees_the_same_draws() {
    let both = points();
    let (together, _) = run_points("mc-together", 7, &both);
    let (alone, _) = run_points("mc-alone", 7, &both[1..]);
    let delays = |timings: &[Timing]| {
        timings
            .iter()
            .map(|timing| timing.delay)
            .collect::<Vec<f64>>()
    };
    assert_eq!(delays(&together[1]), delays(&alone[0]));
}

// The draws are read back from the devices inside the kit's model subckts, so each
// transistor's drawn width lies near its width in the cell netlist.
#[test]
fn direct_runs_print_the_drawn_parameters() {
    let corner = corner::find("mos_tt").unwrap();
    let (cell, transistors) = kit_cell("sg13g2_buf_8");
    let names: Vec<&str> = transistors.iter().map(|t| t.name.as_str()).collect();
    assert_eq!(names, ["xn0", "xn1", "xp1", "xp0"]);
    let point = &points()[..1];

    let mut runs = Vec::new();
    for (name, seed) in [
        ("mc-draws-first", 1),
        ("mc-draws-again", 1),
        ("mc-draws-other", 1001),
    ] {
        let build = scratch(name);
        let simulator = Simulator::new(&build).unwrap();
        let setup = Setup::new(&simulator, corner, sample().thresholds, 4);
        let (timings, draws) = run_direct(&setup, &cell, point, 3, seed, &transistors).unwrap();
        assert!(run_direct(&setup, &cell, point, 3, seed, &[]).is_err());
        let _ = fs::remove_dir_all(&build);
        assert_eq!(timings[0].len(), 3);
        assert_eq!(draws.len(), 3);
        runs.push(draws);
    }
    assert_eq!(runs[0], runs[1], "the same seeds drew other parameters");
    assert_ne!(runs[0], runs[2], "other seeds drew the same parameters");

    let drawn_widths = [2.22e-6, 5.92e-6, 8.96e-6, 3.36e-6];
    for sample in &runs[0] {
        assert_eq!(sample.len(), 4 * DRAWN_PARAMETERS.len());
        for (k, width) in drawn_widths.iter().enumerate() {
            let at = |parameter: &str| {
                sample[k * DRAWN_PARAMETERS.len()
                    + DRAWN_PARAMETERS
                        .iter()
                        .position(|p| *p == parameter)
                        .unwrap()]
            };
            assert!(
                (at("w") - width).abs() < 0.01 * width,
                "w of {} is {}",
                names[k],
                at("w")
            );
            assert!(
                (at("l") - 130e-9).abs() < 0.05 * 130e-9,
                "l of {} is {}",
                names[k],
                at("l")
            );
            assert!(at("delvto").abs() < 0.05 && at("delvto") != 0.0);
            assert!((at("factuo") - 1.0).abs() < 0.1 && at("factuo") != 1.0);
        }
    }
}

// Enable and disable points of sg13g2_ebufn_2 run in decks of their own kind, which draw the
// same devices as the A to Z decks of the same seed.
#[test]
fn three_state_kinds_share_the_draws() {
    let corner = corner::find("mos_tt").unwrap();
    let (cell, transistors) = kit_cell("sg13g2_ebufn_2");
    let library = sample();
    let z = library.cell("sg13g2_ebufn_2").unwrap().pin("Z").unwrap();
    let (slew, load) = (0.0966e-9, 0.0525226e-12);

    let point = |kind: Kind, input: &str, side: (&str, bool), timing_type: &str| {
        let timing = z
            .timings
            .iter()
            .find(|timing| timing.timing_type.as_deref() == Some(timing_type))
            .unwrap();
        let look = |name: &str| {
            let table = timing
                .tables
                .iter()
                .find(|table| table.kind == name)
                .unwrap();
            lookup(&table.index_1, &table.index_2, &table.values, slew, load)
        };
        let (delay, transition) = (look("cell_rise"), look("rise_transition"));
        let input_edge = match kind {
            Kind::Enable => Edge::Fall,
            _ => Edge::Rise,
        };
        let point = SamplePoint {
            kind,
            input: input.to_string(),
            output: "Z".to_string(),
            state: vec![(side.0.to_string(), side.1)],
            input_edge,
            output_edge: Edge::Rise,
            slew,
            load: load - z.rise_capacitance.unwrap(),
            step: policy_step(transition),
            stop: policy_stop(&library.thresholds, input_edge, slew, delay, transition),
            change: Change::default(),
        };
        (point, delay)
    };
    let runs = [
        point(Kind::Combinational, "A", ("TE_B", false), "combinational"),
        point(Kind::Enable, "TE_B", ("A", true), "three_state_enable"),
        point(Kind::Disable, "TE_B", ("A", false), "three_state_disable"),
    ];

    let build = scratch("mc-three-state");
    let simulator = Simulator::new(&build).unwrap();
    let setup = Setup::new(&simulator, corner, library.thresholds.clone(), 4);
    let mixed = [runs[0].0.clone(), runs[1].0.clone()];
    assert!(sample_deck(&setup, &cell, &mixed, Some(3), &[])
        .unwrap_err()
        .contains("one kind of arc"));
    let enable_deck = sample_deck(&setup, &cell, &[runs[1].0.clone()], Some(3), &[]).unwrap();
    assert!(enable_deck.contains(".ic v(Z)={precharge}"));
    assert!(enable_deck.contains("alterparam precharge=0e0\n"));
    let disable_deck = sample_deck(&setup, &cell, &[runs[2].0.clone()], Some(3), &[]).unwrap();
    assert!(disable_deck.contains("vhold Z 0 {hold}") && !disable_deck.contains("cload"));
    assert!(disable_deck.contains("alterparam hold=1.2e-1"));

    let mut draws = Vec::new();
    for (point, nominal) in &runs {
        let (timings, drawn) = run_direct(
            &setup,
            &cell,
            std::slice::from_ref(point),
            3,
            3,
            &transistors,
        )
        .unwrap();
        for timing in &timings[0] {
            eprintln!(
                "ebufn_2 {:?} rise: {:.3} ps against {:.3} ps nominal",
                point.kind,
                timing.delay * 1e12,
                nominal * 1e12
            );
            assert!(
                (timing.delay - nominal).abs() < 0.25 * nominal.abs() + 2e-12,
                "{:?} delay {} s is far from the table's {} s",
                point.kind,
                timing.delay,
                nominal
            );
        }
        draws.push(drawn);
    }
    let _ = fs::remove_dir_all(&build);
    assert_eq!(draws[0], draws[1], "the enable decks drew other devices");
    assert_eq!(draws[0], draws[2], "the disable decks drew other devices");
}
